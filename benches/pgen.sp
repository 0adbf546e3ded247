ABECOL read-wordline pulse generator, pulse width against trim code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_pgen.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* supplies, the block alone on vvdd so that power_uw is its own
vvdd vdd 0 {vdd}
vvss vss 0 0
vbench vdd_bench 0 {vdd}

* phases as the timing controller drives them, one input-bit cycle per 50 ns
vpre pre_src 0 pulse({vdd} 0 6.225n 50p 50p 43.7n 50n)
vhold hold_src 0 pulse(0 {vdd} 6.25n 50p 50p 43.7n 50n)
rpre pre_src pre 500
rhold hold_src hold 500

* trim code counts up by one each cycle after a warm-up cycle at code 0, changing
* 1 ns into the precharge, then holds code 6 for eight cycles. The first cycle
* starts from the operating point, where the comparator's auto-zero node is
* exact, so we keep it out of the record.
vtrim0 trim0_src 0 pwl(0 0 101n 0 101.05n {vdd} 151n {vdd} 151.05n 0 201n 0 201.05n {vdd} 251n {vdd} 251.05n 0 301n 0 301.05n {vdd} 351n {vdd} 351.05n 0 401n 0 401.05n {vdd} 451n {vdd} 451.05n 0 501n 0 501.05n {vdd} 551n {vdd} 551.05n 0 601n 0 601.05n {vdd} 651n {vdd} 651.05n 0 701n 0 701.05n {vdd} 751n {vdd} 751.05n 0 801n 0 801.05n {vdd} 851n {vdd} 851.05n 0)
vtrim1 trim1_src 0 pwl(0 0 151n 0 151.05n {vdd} 251n {vdd} 251.05n 0 351n 0 351.05n {vdd} 451n {vdd} 451.05n 0 551n 0 551.05n {vdd} 651n {vdd} 651.05n 0 751n 0 751.05n {vdd})
vtrim2 trim2_src 0 pwl(0 0 251n 0 251.05n {vdd} 451n {vdd} 451.05n 0 651n 0 651.05n {vdd})
vtrim3 trim3_src 0 pwl(0 0 451n 0 451.05n {vdd} 851n {vdd} 851.05n 0)
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

xpgen hold pre trim0 trim1 trim2 trim3 pulse vdd vss abecol_pgen

* row-driver input as an inverter of 5 um gate, with 20 fF of estimated wire
xload_p load pulse vdd_bench vdd_bench sg13_lv_pmos w=3.3u l=0.13u ng=1 m=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u
xload_n load pulse vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
cw_pulse_route pulse vss 20f
cload load vss 5f

* I_cell estimate from one read stack with the bitline at 0.75 VDD, mid-swing
vcell cell_bl 0 {0.75*vdd}
xcell_top cell_bl vdd cell_mid vss sg13_lv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcell_word cell_mid vdd vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* one counted cell on a 1 pF bitline, its read wordline buffered from pulse as
* the row driver does, precharged by pre
xrwl_p rwl load vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrwl_n rwl load vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit_top bitline vdd bit_mid vss sg13_lv_nmos w=1u l=0.6u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit_word bit_mid rwl vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbit_cap bitline vss cap_cmim w=25.8u l=25.8u m=1
xpre_inv pre_b pre vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_inv_n pre_b pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprecharge bitline pre_b vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save v(pulse) v(vdd) v(bitline) i(vcell) i(vvdd)

.control
set num_threads=1
tran 20p 1250n

meas tran supply find v(vdd) at=5n
let half = supply / 2
meas tran icell avg i(vcell) from=5n to=45n
let icell_ua = -icell * 1e6
meas tran supply_avg avg i(vvdd) from=50n to=850n
let power_uw = -supply_avg * supply * 1e6

let widths = vector(24)
let drops = vector(24)
let ok = 1
let k = 0
while k < 24
  let t0 = k * 50n + 55n
  let t1 = k * 50n + 100n
  let t4 = k * 50n + 55n
  let t5 = k * 50n + 95n
  meas tran bl_start find v(bitline) at=$&t4
  meas tran bl_end find v(bitline) at=$&t5
  let drops[k] = (bl_start - bl_end) / supply * 100
  meas tran t_rise when v(pulse)=$&half rise=1 td=$&t0
  meas tran t_fall when v(pulse)=$&half fall=1 td=$&t0
  if t_rise < t0 or t_fall < t_rise or t_fall > t1
    echo "code $&k: no clean pulse in its cycle"
    let ok = 0
  end
  let widths[k] = (t_fall - t_rise) * 1e9
  let t2 = t_fall + 0.5n
  let t3 = t1 - 0.5n
  meas tran after_max max v(pulse) from=$&t2 to=$&t3
  if after_max > 0.1 * supply
    echo "code $&k: pulse rises again after its end"
    let ok = 0
  end
  let t_rise = 0
  let t_fall = 0
  let k = k + 1
end
echo "widths = $&widths"

* code 6 held, the first held cycle follows code 15 and is left out
let held = widths[17,23]
let width_spread_ps = (vecmax(held) - vecmin(held)) * 1e3

let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = (widths[k + 1] - widths[k]) / widths[15] * 100
  let k = k + 1
end
echo "steps = $&steps"

let pulse_ns_code0 = widths[0]
let pulse_ns_code8 = widths[8]
let pulse_ns_code15 = widths[15]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
* one cell's drop of a 1 pF bitline in the code-8 pulse, as a percentage of VDD
let full_scale_ratio_pct = drops[8]
let icell_ratio_pct = pulse_ns_code8 * 1e-9 * icell_ua * 1e-6 / (1p * supply) * 100
if ok = 0
  let step_min_pct = -100
  let pulse_ns_code8 = 0
  let width_spread_ps = 1000
end
echo "pulse_ns_code0 = $&pulse_ns_code0"
echo "pulse_ns_code8 = $&pulse_ns_code8"
echo "pulse_ns_code15 = $&pulse_ns_code15"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "full_scale_ratio_pct = $&full_scale_ratio_pct"
echo "icell_ua = $&icell_ua"
echo "icell_ratio_pct = $&icell_ratio_pct"
echo "drops = $&drops"
echo "power_uw = $&power_uw"
echo "width_spread_ps = $&width_spread_ps"
.endc
.end
