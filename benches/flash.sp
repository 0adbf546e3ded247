ABECOL flash converter with the column mux, kickback, counts and decision time
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_cmp.spice
.include spice/abecol_mux.sp
.include spice/abecol_flash.sp

* the whole-circuit solver settings with the default chgtol, so sixteen latches regenerating at once are resolved
.option method=gear reltol=1e-3

.param vdd=1.2
.param lsb={0.0233*vdd}
.param share=0.77

* supplies
vdd VDD 0 {vdd}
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

* bitline levels: count 0, tap16 less 1 mV, count 8, count 16
* The control section corrects these after a first run so that vin lands on its target.
vset0 set0 0 {vdd}
vset1 set1 0 {vdd-15.5*lsb/share}
vset2 set2 0 {vdd-8*lsb/share}
vset3 set3 0 {vdd-16*lsb/share}

* bitline set switches, open in half-clocks 0 and 1
vload load 0 pwl(0 {vdd} 6.2n {vdd} 6.25n 0)
vload_n load_n 0 pwl(0 0 6.2n 0 6.25n {vdd})
xset_n0 rbl0 load set0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p0 rbl0 load_n set0 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n1 rbl1 load set1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p1 rbl1 load_n set1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n2 rbl2 load set2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p2 rbl2 load_n set2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_n3 rbl3 load set3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_p3 rbl3 load_n set3 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phases, 3.125 ns half-clocks, 50 ps edges through 300 ohm
vsel0 sel0_src 0 pwl(0 0 12.5n 0 12.55n {vdd} 18.75n {vdd} 18.8n 0)
vsel1 sel1_src 0 pwl(0 0 21.875n 0 21.925n {vdd} 28.125n {vdd} 28.175n 0)
vsel2 sel2_src 0 pwl(0 0 31.25n 0 31.3n {vdd} 37.5n {vdd} 37.55n 0)
vsel3 sel3_src 0 pwl(0 0 40.625n 0 40.675n {vdd} 46.875n {vdd} 46.925n 0)
vcmp cmp_src 0 pwl(0 0 15.625n 0 15.675n {vdd} 18.75n {vdd} 18.8n 0
+ 25n 0 25.05n {vdd} 28.125n {vdd} 28.175n 0
+ 34.375n 0 34.425n {vdd} 37.5n {vdd} 37.55n 0
+ 43.75n 0 43.8n {vdd} 46.875n {vdd} 46.925n 0)
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300
rsel2 sel2_src sel2 300
rsel3 sel3_src sel3 300
rcmp cmp_src cmp 300

* device under test
xmux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS abecol_mux
xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS abecol_flash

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

.save v(VDD) v(vin) v(cmp) v(xflash.tap16)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)

.control
set num_threads=1
let rise = vector(4)
let rise[0] = 15.625n
let rise[1] = 25n
let rise[2] = 34.375n
let rise[3] = 43.75n
let level = vector(4)
let target = vector(4)
let vin_strobe = vector(4)

* first run finds where vin lands for each bitline level
tran 20p 48n
meas tran vsup find v(VDD) at=1n
meas tran tap16 find v(xflash.tap16) at=12n
let lsb = 0.0233*vsup
let target[0] = vsup
let target[2] = vsup - 8*lsb
let target[3] = vsup - 16*lsb
let level[0] = vsup
let level[1] = vsup - 15.5*lsb/0.77
let level[2] = vsup - 8*lsb/0.77
let level[3] = vsup - 16*lsb/0.77
foreach j 0 1 2 3
  let at = rise[$j] - 20p
  meas tran vstrobe find v(vin) at=$&at
  let vin_strobe[$j] = vstrobe
end

* the overdrive column aims at tap16 as it stands at its strobe
let at = rise[1] - 20p
meas tran tap_strobe find v(xflash.tap16) at=$&at
let target[1] = tap_strobe - 1m

* second run with the levels corrected through each column's own share gain
foreach j 1 2 3
  let gain = (vsup - vin_strobe[$j])/(vsup - level[$j])
  let level[$j] = level[$j] + (target[$j] - vin_strobe[$j])/gain
  let value = level[$j]
  alter vset$j dc = $&value
end
tran 20p 48n
meas tran vsup find v(VDD) at=1n
meas tran tap16 find v(xflash.tap16) at=12n
let lsb = 0.0233*vsup

* vin before each strobe and its largest excursion while the strobe is high
let kick = vector(4)
let drift = vector(4)
let settled = vector(4)
foreach j 0 1 2 3
  let at = rise[$j] - 20p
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
let count = 0*vector(4)
foreach j 0 1 2 3
  let at = rise[$j] + 4.125n
  set pattern = ""
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = -1
    meas tran bit find v(therm$k) at=$&at
    if bit > vsup/2
      let count[$j] = count[$j] + 1
      set pattern = "$pattern"1
    else
      set pattern = "$pattern"0
    end
    if bit < -0.5
      echo "error: therm$k not measured"
    end
  end
  echo "column $j therm0 to therm15: $pattern"
end

* decision at 1 mV below tap16
let decision = -1
let half = vsup/2
let after = rise[1] - 0.1n
meas tran decision trig v(cmp) val=$&half rise=1 from=$&after targ v(therm15) val=$&half rise=1 from=$&after
let decision_ns = decision*1e9

* a decision later than the strobe half-clock is no decision
if decision_ns > 3.125
  let decision_ns = -1
end
let at = rise[1] - 20p
meas tran tap_strobe find v(xflash.tap16) at=$&at
let overdrive_mv = 1000*(tap_strobe - settled[1])
let tap_error_mv = 1000*(tap_strobe - tap16)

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
.endc
.end
