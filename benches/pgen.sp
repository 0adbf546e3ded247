ABECOL read-wordline pulse generator, one cell's bitline drop against trim code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_pgen.spice
.include build/xschem/abecol_bitcell.spice
.include spice/abecol_rows.sp
.param vdd=1.2
.option method=gear reltol=1e-4 num_threads=1

* supplies, the pulse generator alone on vvdd so that power_uw is its own
vvdd vdd 0 {vdd}
vvss vss 0 0
vbench vdd_bench 0 {vdd}

* phases as the timing controller drives them, one input-bit cycle per 50 ns
vpre pre_src 0 pulse({vdd} 0 6.225n 50p 50p 43.7n 50n)
vhold hold_src 0 pulse(0 {vdd} 6.25n 50p 50p 43.7n 50n)
rpre pre_src pre 500
rhold hold_src hold 500

* trim code k - 1 in cycle k, changing 1 ns into the precharge. Cycle 0 starts
* from the operating point, where the auto-zero is exact, so it stays out of
* the record.
vtrim0 trim0_src 0 pwl(0 0 101n 0 101.05n {vdd} 151n {vdd} 151.05n 0 201n 0 201.05n {vdd} 251n {vdd} 251.05n 0 301n 0 301.05n {vdd} 351n {vdd} 351.05n 0 401n 0 401.05n {vdd} 451n {vdd} 451.05n 0 501n 0 501.05n {vdd} 551n {vdd} 551.05n 0 601n 0 601.05n {vdd} 651n {vdd} 651.05n 0 701n 0 701.05n {vdd} 751n {vdd} 751.05n 0 801n 0 801.05n {vdd})
vtrim1 trim1_src 0 pwl(0 0 151n 0 151.05n {vdd} 251n {vdd} 251.05n 0 351n 0 351.05n {vdd} 451n {vdd} 451.05n 0 551n 0 551.05n {vdd} 651n {vdd} 651.05n 0 751n 0 751.05n {vdd})
vtrim2 trim2_src 0 pwl(0 0 251n 0 251.05n {vdd} 451n {vdd} 451.05n 0 651n 0 651.05n {vdd})
vtrim3 trim3_src 0 pwl(0 0 451n 0 451.05n {vdd})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

xpgen hold pre trim0 trim1 trim2 trim3 pulse vdd vss abecol_pgen

* row drivers, input bit of row 0 set, the other fifteen rows idle
vx x_src 0 {vdd}
rx x_src x0 500
xrows x0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pulse hold pre
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd_bench vss abecol_rows

* row 0 of the array, all four cells storing 1, column 0 measured
xcell0 wwl0 vdd_bench vdd_bench rwl0 rbl0 vdd_bench vss abecol_bitcell
xcell1 wwl0 vdd_bench vdd_bench rwl0 rbl1 vdd_bench vss abecol_bitcell
xcell2 wwl0 vdd_bench vdd_bench rwl0 rbl2 vdd_bench vss abecol_bitcell
xcell3 wwl0 vdd_bench vdd_bench rwl0 rbl3 vdd_bench vss abecol_bitcell
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
cw_rwl0 rwl0 vss 10f

* precharge and bitline capacitors as in the array
xpre_n pre_b pre vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_p pre_b pre vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc0 rbl0 pre_b vdd_bench vdd_bench sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpc1 rbl1 pre_b vdd_bench vdd_bench sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpc2 rbl2 pre_b vdd_bench vdd_bench sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpc3 rbl3 pre_b vdd_bench vdd_bench sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc0 rbl0 vss cap_cmim w=25.8u l=25.8u
xc1 rbl1 vss cap_cmim w=25.8u l=25.8u
xc2 rbl2 vss cap_cmim w=25.8u l=25.8u
xc3 rbl3 vss cap_cmim w=25.8u l=25.8u
cw_rbl0 rbl0 vss 28f
cw_rbl1 rbl1 vss 28f
cw_rbl2 rbl2 vss 28f
cw_rbl3 rbl3 vss 28f
cw_pre_b pre_b vss 10f

.save v(pulse) v(vdd) v(rbl0) i(vvdd)

.control
set num_threads=1
* the trim steps are about 40 ps, so the step ceiling stays at 50 ps
tran 20p 860n 0 50p

* a failed meas keeps the value set before it, so each starts from a value
* that no run can give and is tested before use
let ok = 1
let supply = -1
let supply_avg = 1
let idle_avg = 1
meas tran supply find v(vdd) at=5n
meas tran supply_avg avg i(vvdd) from=50n to=850n
meas tran idle_avg avg i(vvdd) from=812.5n to=845n
if supply < 0 or supply_avg > 0.5 or idle_avg > 0.5
  echo "supply measures failed"
  let ok = 0
end
let half = supply / 2
let power_uw = -supply_avg * supply * 1e6
let idle_na = -idle_avg * 1e9

* drop of rbl0 from the end of the precharge to the start of half-clock 4,
* when column 0 connects to the converter
let widths = vector(16)
let drops = vector(16)
let ends = vector(16)
let code = 0
while code < 16
  let t_pre = code * 50n + 56.2n
  let t_hold = code * 50n + 56.25n
  let t_col = code * 50n + 62.5n
  let t_next = code * 50n + 99.9n
  let bl_start = -1
  let bl_end = -1
  let t_rise = -1
  let t_fall = -1
  meas tran bl_start find v(rbl0) at=$&t_pre
  meas tran bl_end find v(rbl0) at=$&t_col
  meas tran t_rise when v(pulse)=$&half rise=1 td=$&t_pre
  meas tran t_fall when v(pulse)=$&half fall=1 td=$&t_pre
  if bl_start < 0 or bl_end < 0 or t_rise < t_pre or t_fall < t_rise or t_fall > t_col
    echo "code $&code: no clean pulse in its cycle"
    let ok = 0
  else
    let after = t_fall + 0.5n
    let after_max = 2 * supply
    meas tran after_max max v(pulse) from=$&after to=$&t_next
    if after_max > 0.1 * supply
      echo "code $&code: pulse rises again after its end"
      let ok = 0
    end
  end
  let widths[code] = (t_fall - t_rise) * 1e9
  let ends[code] = (t_fall - t_hold) * 1e9
  let drops[code] = (bl_start - bl_end) / supply * 100
  let code = code + 1
end

let steps = vector(15)
let code = 0
while code < 15
  let steps[code] = (widths[code + 1] - widths[code]) / widths[15] * 100
  let code = code + 1
end
let drop_steps = vector(15)
let code = 0
while code < 15
  let drop_steps[code] = (drops[code + 1] - drops[code]) / drops[15] * 100
  let code = code + 1
end
echo "widths = $&widths"
echo "drops = $&drops"
echo "steps = $&steps"
echo "drop_steps = $&drop_steps"

if ok = 1
  let pulse_ns_code0 = widths[0]
  let pulse_ns_code8 = widths[8]
  let pulse_ns_code15 = widths[15]
  let end_ns_code15 = ends[15]
  let step_max_pct = vecmax(steps)
  let step_min_pct = vecmin(steps)
  let full_scale_ratio_pct = drops[8]
  echo "pulse_ns_code0 = $&pulse_ns_code0"
  echo "pulse_ns_code8 = $&pulse_ns_code8"
  echo "pulse_ns_code15 = $&pulse_ns_code15"
  echo "end_ns_code15 = $&end_ns_code15"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "full_scale_ratio_pct = $&full_scale_ratio_pct"
  echo "power_uw = $&power_uw"
  echo "idle_na = $&idle_na"
end
.endc
.end
