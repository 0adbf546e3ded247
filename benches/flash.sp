ABECOL flash converter with the column mux, kickback, counts, decision time and taps probed after zero and full-scale columns
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_cmp.spice
.include spice/abecol_mux.sp
.include spice/abecol_flash.sp

* the whole-circuit solver settings with the default chgtol, so sixteen latches regenerating at once are resolved
.option method=gear reltol=1e-3 klu

.param vdd=1.2

* supplies, the converter on its own source for its supply current
vdd VDD 0 {vdd}
vdd_flash VDD_flash 0 {vdd}
vss VSS 0 0

* bitlines, 1 pF MIM and 150 um of wire each
xcap0 rbl0 VSS cap_cmim w=25.75u l=25.75u
xcap1 rbl1 VSS cap_cmim w=25.75u l=25.75u
xcap2 rbl2 VSS cap_cmim w=25.75u l=25.75u
xcap3 rbl3 VSS cap_cmim w=25.75u l=25.75u
cw0 rbl0 VSS 30f
cw1 rbl1 VSS 30f
cw2 rbl2 VSS 30f
cw3 rbl3 VSS 30f

* bitline levels, one a cycle, written by the control section
vset0 set0 0 pwl(0 {vdd}
+ 21.875n {vdd} 21.925n {vdd} 71.875n {vdd} 71.925n {vdd} 121.875n {vdd} 121.925n {vdd} 171.875n {vdd} 171.925n {vdd}
+ 221.875n {vdd} 221.925n {vdd} 271.875n {vdd} 271.925n {vdd} 321.875n {vdd} 321.925n {vdd} 371.875n {vdd} 371.925n {vdd})
vset1 set1 0 pwl(0 {vdd}
+ 31.25n {vdd} 31.3n {vdd} 81.25n {vdd} 81.3n {vdd} 131.25n {vdd} 131.3n {vdd} 181.25n {vdd} 181.3n {vdd}
+ 231.25n {vdd} 231.3n {vdd} 281.25n {vdd} 281.3n {vdd} 331.25n {vdd} 331.3n {vdd} 381.25n {vdd} 381.3n {vdd})
vset2 set2 0 pwl(0 {vdd}
+ 40.625n {vdd} 40.675n {vdd} 90.625n {vdd} 90.675n {vdd} 140.625n {vdd} 140.675n {vdd} 190.625n {vdd} 190.675n {vdd}
+ 240.625n {vdd} 240.675n {vdd} 290.625n {vdd} 290.675n {vdd} 340.625n {vdd} 340.675n {vdd} 390.625n {vdd} 390.675n {vdd})
vset3 set3 0 pwl(0 {vdd}
+ 62.5n {vdd} 62.55n {vdd} 112.5n {vdd} 112.55n {vdd} 162.5n {vdd} 162.55n {vdd} 212.5n {vdd} 212.55n {vdd}
+ 262.5n {vdd} 262.55n {vdd} 312.5n {vdd} 312.55n {vdd} 362.5n {vdd} 362.55n {vdd} 412.5n {vdd} 412.55n {vdd})

* Each bitline is set through its switches from the select edge after its own conversion until
* a half-clock before its next one, so it settles for 25 ns or more; the edges share the
* selects' times, which saves the solver breakpoints of its own. The gates are driven 0.6 V
* beyond the rails while closed, because at slow the two devices barely conduct at mid supply
* and a bitline stopped tens of mV short of its level.
vload0 load0 0 pulse({vdd+0.6} 0 9.375n 50p 50p 12.45n 50n)
vload_n0 load_n0 0 pulse(-0.6 {vdd} 9.375n 50p 50p 12.45n 50n)
vload1 load1 0 pulse({vdd+0.6} 0 18.75n 50p 50p 12.45n 50n)
vload_n1 load_n1 0 pulse(-0.6 {vdd} 18.75n 50p 50p 12.45n 50n)
vload2 load2 0 pulse({vdd+0.6} 0 28.125n 50p 50p 12.45n 50n)
vload_n2 load_n2 0 pulse(-0.6 {vdd} 28.125n 50p 50p 12.45n 50n)
vload3 load3 0 pulse({vdd+0.6} 0 37.5n 50p 50p 24.95n 50n)
vload_n3 load_n3 0 pulse(-0.6 {vdd} 37.5n 50p 50p 24.95n 50n)
xset_n0 rbl0 load0 set0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p0 rbl0 load_n0 set0 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n1 rbl1 load1 set1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p1 rbl1 load_n1 set1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n2 rbl2 load2 set2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p2 rbl2 load_n2 set2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n3 rbl3 load3 set3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p3 rbl3 load_n3 set3 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phases, 3.125 ns half-clocks, 50 ps edges through 300 ohm, every 50 ns
vsel0 sel0_src 0 pulse(0 {vdd} 12.5n 50p 50p 6.2n 50n)
vsel1 sel1_src 0 pulse(0 {vdd} 21.875n 50p 50p 6.2n 50n)
vsel2 sel2_src 0 pulse(0 {vdd} 31.25n 50p 50p 6.2n 50n)
vsel3 sel3_src 0 pulse(0 {vdd} 40.625n 50p 50p 6.2n 50n)
vcmp cmp_src 0 pwl(0 0 15.625n 0 15.675n {vdd} 18.75n {vdd} 18.8n 0
+ 25n 0 25.05n {vdd} 28.125n {vdd} 28.175n 0
+ 34.375n 0 34.425n {vdd} 37.5n {vdd} 37.55n 0
+ 43.75n 0 43.8n {vdd} 46.875n {vdd} 46.925n 0 50n 0) r=0
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300
rsel2 sel2_src sel2 300
rsel3 sel3_src sel3 300
rcmp cmp_src cmp 300

* device under test
xmux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS abecol_mux
xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD_flash VSS abecol_flash

* logic inputs and 50 um of wire on each code line
c0 therm0 VSS 12f
c1 therm1 VSS 12f
c2 therm2 VSS 12f
c3 therm3 VSS 12f
c4 therm4 VSS 12f
c5 therm5 VSS 12f
c6 therm6 VSS 12f
c7 therm7 VSS 12f
c8 therm8 VSS 12f
c9 therm9 VSS 12f
c10 therm10 VSS 12f
c11 therm11 VSS 12f
c12 therm12 VSS 12f
c13 therm13 VSS 12f
c14 therm14 VSS 12f
c15 therm15 VSS 12f

.save v(VDD) v(vin) v(cmp) i(vdd_flash) v(rbl0) v(rbl1) v(rbl2) v(rbl3)
+ v(xflash.tap1) v(xflash.tap8) v(xflash.tap15) v(xflash.tap16)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)

.control
set num_threads=1

* Nine cycles of four columns, slot 4c+j for column j of cycle c. Cycle 0 holds a zero column,
* 1 mV below tap 16, count 8 and full scale. Each later cycle probes one tap and side twice,
* in columns 1 and 3, right after a zero column and right after a full-scale column: taps 8,
* 1 and 15 above, the same below, then tap 16 above and below.
* kind: 0 zero, 1 tap 16 less 1 mV, 2 count 8, 3 full scale, 4 probe 0.1 LSB beside its tap
compose kind values 0 1 2 3 0 4 3 4 0 4 3 4 0 4 3 4 0 4 3 4 0 4 3 4 0 4 3 4 0 4 3 4 0 4 3 4
compose tap values 0 16 0 0 0 8 0 8 0 1 0 1 0 15 0 15 0 8 0 8 0 1 0 1 0 15 0 15 0 16 0 16 0 16 0 16
compose above values 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0
compose release values 21.875n 31.25n 40.625n 62.5n
let slot = vector(36)
let rise = 50n*floor(slot/4) + 15.625n + 9.375n*(slot - 4*floor(slot/4))
let level = 0*slot
let target = 0*slot
let landed = 0*slot
let count = 0*slot
let expect = 0*slot
let tapv = 0*vector(17)

* first guess through a share gain of 0.77, from the ideal taps
let vsup = @vdd[dc]
let lsb = 0.0233*vsup
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let k = tap[$s]
  let target[$s] = vsup
  if kind[$s] = 1
    let target[$s] = vsup - 15.5*lsb - 1m
  end
  if kind[$s] = 2
    let target[$s] = vsup - 8*lsb
  end
  if kind[$s] = 3
    let target[$s] = vsup - 16*lsb
  end
  if kind[$s] = 4
    let target[$s] = vsup - ($&k - 0.5)*lsb + 0.1*(2*above[$s] - 1)*lsb
  end
  let level[$s] = vsup - (vsup - target[$s])/0.77
end

* The set sources take the levels with the same point count as the netlist's, or alter
* leaves them unchanged.
foreach j 0 1 2 3
  let first = level[$j]
  set points = "0 $&first"
  foreach c 1 2 3 4 5 6 7 8
    let s = 4*$c + $j
    let previous = s - 4
    let before = 50n*($c - 1) + release[$j]
    let after = before + 50p
    let old = level[$&previous]
    let new = level[$&s]
    set points = "$points $&before $&old $&after $&new"
  end
  alter @vset{$j}[pwl] = [ $points ]
end

* Calibration run, cycles 0 to 3, for where vin lands at their sixteen strobes. Landings are
* read at the strobe's own breakpoint, where the solver has a point. At trtol 3 they agree
* with the measured run within 0.1 mV at two thirds of its cost; trtol 7 stopped on
* "timestep too small" at a strobe at sf, and a ceiling of 400 ps or more moved landings by
* 0.4 to 2 mV.
option trtol=3
tran 20p 194n 0 200p
meas tran vsup find v(VDD) at=1n
let lsb = 0.0233*vsup
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at = rise[$s]
  let vstrobe = -1
  meas tran vstrobe find v(vin) at=$&at
  let landed[$s] = vstrobe
end
let at = rise[1]
meas tran tap_strobe find v(xflash.tap16) at=$&at
foreach k 1 8 15 16
  let vtap = -1
  meas tran vtap find v(xflash.tap$k) at=12n
  let tapv[$k] = vtap
end
foreach s 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let k = tap[$s]
  if kind[$s] = 4
    let target[$s] = tapv[$&k] + 0.1*(2*above[$s] - 1)*lsb
  end
end

* Later slots take their level from straight lines through the landings after a zero column
* (zero, the probes of taps 1, 8 and 15, and tap 16 less 1 mV, with full scale below them).
* The line from the tap 1 probe to zero serves down to 1 LSB below that probe, since the mux
* offset bends the curve near the supply. After a full-scale column vin lands 0.1 to 0.6 mV
* higher, which the probe pairs of cycles 1 to 3 give at taps 8, 1 and 15; a slot takes the
* value of the nearest of them.
let full_top = landed[11] - landed[9]
let full_mid = landed[7] - landed[5]
let full_low = landed[15] - landed[13]
foreach s 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  if kind[$s] > 0
    let aim = target[$s]
    if kind[$s - 1] = 3
      let aim = target[$s] - full_low
      if target[$s] > (landed[5] + landed[13])/2
        let aim = target[$s] - full_mid
      end
      if target[$s] > (landed[9] + landed[5])/2
        let aim = target[$s] - full_top
      end
    end
    let low = 3
    let high = 1
    if aim > landed[1]
      let low = 1
      let high = 13
    end
    if aim > landed[13]
      let low = 13
      let high = 5
    end
    if aim > landed[5]
      let low = 5
      let high = 9
    end
    if aim > landed[9] - lsb
      let low = 9
      let high = 0
    end
    let slope = (level[$&high] - level[$&low])/(landed[$&high] - landed[$&low])
    let level[$s] = level[$&low] + (aim - landed[$&low])*slope
  end
end

* Cycle 0 is corrected through each column's own share gain, and the probes of cycles 1 to 3
* through the mean slope, or near the supply through the slope from the tap 1 probe to zero.
let target[1] = tap_strobe - 1m
let mean_gain = (landed[0] - landed[1])/(level[0] - level[1])
let top_gain = (landed[0] - landed[9])/(level[0] - level[9])
foreach s 1 2 3
  let gain = (vsup - landed[$s])/(vsup - level[$s])
  let level[$s] = level[$s] + (target[$s] - landed[$s])/gain
end
foreach s 5 6 7 10 13 14 15
  let level[$s] = level[$s] + (target[$s] - landed[$s])/mean_gain
end
foreach s 9 11
  let level[$s] = level[$s] + (target[$s] - landed[$s])/top_gain
end
foreach j 0 1 2 3
  let first = level[$j]
  set points = "0 $&first"
  foreach c 1 2 3 4 5 6 7 8
    let s = 4*$c + $j
    let previous = s - 4
    let before = 50n*($c - 1) + release[$j]
    let after = before + 50p
    let old = level[$&previous]
    let new = level[$&s]
    set points = "$points $&before $&old $&after $&new"
  end
  alter @vset{$j}[pwl] = [ $points ]
end

* Measured run. At trtol 1 a 200 ps ceiling gives the same 36 codes as a 20 ps one at slow and
* fast, in half the time.
option trtol=1
tran 20p 448n 0 200p
meas tran vsup find v(VDD) at=1n
meas tran tap16 find v(xflash.tap16) at=12n
let lsb = 0.0233*vsup
let half = vsup/2

* vin before each strobe of cycle 0 and its largest excursion while the strobe is high
let kick = 0*vector(4)
let drift = 0*vector(4)
let settled = 0*vector(4)
foreach j 0 1 2 3
  let at = rise[$j]
  let stop = rise[$j] + 3n
  let late = -1
  let vstrobe = -1
  let vhigh = -1
  let vlow = -1
  meas tran vstrobe find v(vin) at=$&at
  meas tran vhigh max v(vin) from=$&at to=$&stop
  meas tran vlow min v(vin) from=$&at to=$&stop
  meas tran late find v(vin) at=$&stop
  let settled[$j] = vstrobe
  let kick[$j] = vhigh - vstrobe
  if vstrobe - vlow > kick[$j]
    let kick[$j] = vstrobe - vlow
  end
  let drift[$j] = abs(late - vstrobe)
end
let kickback_mv = 1000*vecmax(kick)
let kick_drift_mv = 1000*vecmax(drift)
let kickback_lsb = kickback_mv/(1000*lsb)

* codes one half-clock after each strobe ends, held by the SR latches
let ones = (v(therm0) gt half) + (v(therm1) gt half) + (v(therm2) gt half) + (v(therm3) gt half)
+ + (v(therm4) gt half) + (v(therm5) gt half) + (v(therm6) gt half) + (v(therm7) gt half)
+ + (v(therm8) gt half) + (v(therm9) gt half) + (v(therm10) gt half) + (v(therm11) gt half)
+ + (v(therm12) gt half) + (v(therm13) gt half) + (v(therm14) gt half) + (v(therm15) gt half)
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let at = rise[$s]
  let vstrobe = -1
  meas tran vstrobe find v(vin) at=$&at
  let landed[$s] = vstrobe
  let at = rise[$s] + 4.125n
  let code = -1
  meas tran code find ones at=$&at
  let count[$s] = code
end

* decision at 1 mV below tap 16
let decision = -1
let after = rise[1] - 0.1n
meas tran decision trig v(cmp) val=$&half rise=1 from=$&after targ v(therm15) val=$&half rise=1 from=$&after
let decision_ns = decision*1e9

* a decision later than the strobe half-clock is no decision
if decision_ns > 3.125
  let decision_ns = -1
end
let at = rise[1]
meas tran tap_strobe find v(xflash.tap16) at=$&at
let overdrive_mv = 1000*(tap_strobe - settled[1])
let tap_error_mv = 1000*(tap_strobe - tap16)

* probes against the count their side of the tap gives
let probe_errors = 0
let column_errors = 0
let aim_worst = 0
foreach s 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let k = tap[$s]
  let expect[$s] = 0
  if kind[$s] = 3
    let expect[$s] = 16
  end
  if kind[$s] = 4
    let expect[$s] = k - above[$s]
    let aim = abs(landed[$s] - target[$s])/lsb
    if aim > aim_worst
      let aim_worst = aim
    end
  end
  if count[$s] <> expect[$s]
    let n = count[$s]
    let e = expect[$s]
    let c = floor($s/4)
    let j = $s - 4*c
    let overdrive = 1000*(landed[$s] - tapv[$&k])
    if kind[$s] = 4
      let probe_errors = probe_errors + 1
      let at = rise[$s]
      let vtap = -1
      meas tran vtap find v(xflash.tap$&k) at=$&at
      let sag = 1000*(tapv[$&k] - vtap)
      set previous = "zero"
      if kind[$s - 1] = 3
        set previous = "full-scale"
      end
      echo "wrong: tap $&k, vin $&overdrive mV from it after a $previous column (cycle $&c, column $&j), read $&n for $&e, tap $&sag mV low at the strobe"
    else
      let column_errors = column_errors + 1
      echo "wrong: column $&j of cycle $&c read $&n for $&e"
    end
  end
end
let probe_aim_lsb = aim_worst
let unmeasured = (vecmin(landed) lt 0) | (vecmin(count) lt 0)

* thermometer codes of cycle 0
foreach j 0 1 2 3
  let at = rise[$j] + 4.125n
  set pattern = ( )
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = -1
    meas tran bit find v(therm$k) at=$&at
    if bit > half
      set pattern = ( $pattern 1 )
    else
      set pattern = ( $pattern 0 )
    end
  end
  echo "column $j therm0 to therm15: $pattern"
end

* the converter's own supply over eight cycles
let supply = 0
meas tran supply avg i(vdd_flash) from=0 to=400n
let flash_power_uw = -1e6*vsup*supply

let count_zero = count[0]
let count_overdrive = count[1]
let count_mid = count[2]
let count_full = count[3]
let vin_full_mv = 1000*(vsup - settled[3])
let zero_offset_mv = 1000*(settled[0] - vsup)
echo "kickback_mv = $&kickback_mv"
echo "kickback_lsb = $&kickback_lsb"
echo "kick_drift_mv = $&kick_drift_mv"
echo "count_zero = $&count_zero"
echo "count_overdrive = $&count_overdrive"
echo "count_mid = $&count_mid"
echo "count_full = $&count_full"
if decision_ns < 0
  echo "no decision within the strobe half-clock for 1 mV at tap 16"
else
  echo "decision_ns = $&decision_ns"
end
echo "overdrive_mv = $&overdrive_mv"
echo "tap16_error_mv = $&tap_error_mv"
echo "vin_full_drop_mv = $&vin_full_mv"
echo "zero_offset_mv = $&zero_offset_mv"
echo "column_errors = $&column_errors"
echo "probe_aim_lsb = $&probe_aim_lsb"
if unmeasured
  echo "a landing or a code was not measured, so probe_errors is not given"
else
  if probe_aim_lsb > 0.02
    echo "a probe landed more than 0.02 LSB from its aim, so probe_errors is not given"
  else
    echo "probe_errors = $&probe_errors"
  end
end
echo "flash_power_uw = $&flash_power_uw"
.endc
.end
