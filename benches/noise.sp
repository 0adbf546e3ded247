ABECOL noise estimate: bitline kT/C after precharge and the comparator's input-referred noise
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_bitcell.spice
.include build/xschem/abecol_cmp.spice
.include spice/abecol_core.sp
.include spice/abecol_mux.sp
.include spice/abecol_flash.sp

* ngspice's devices are silent in transient, so the noise of this clocked circuit is an
* estimate from .noise at two operating points: the bitline at the end of its precharge, and
* the converter's top comparator balanced at its tap with column 0 connected.
.param vdd=1.2
.param lsb={0.0233*vdd}

vdd VDD 0 {vdd}
vss VSS 0 0

* core precharging, every wordline low
vpre pre_src 0 {vdd}
rpre pre_src pre 300
xcore VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD rbl0 rbl1 rbl2 rbl3 pre VDD VSS abecol_core

* held bitline of column 0 at tap 16, noiseless here because its sampled kT/C is counted
* from the core above
vsig held 0 dc {vdd-15.5*lsb} ac 1

* converter with column 0 selected and the strobe low
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0 300
vcmp cmp_src 0 0
rcmp cmp_src cmp 300
xmux held VSS VSS VSS sel0 VSS VSS VSS vin VDD VSS abecol_mux
xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS abecol_flash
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

.control
set num_threads=1

* balance the top slice: vin onto its tap, as the ladder sets it
op
set supply = "$&v(vdd)"
let target = v(xflash.tap16)
alter vsig dc = $&target
op
let balance_mv = 1000*(v(vin) - v(xflash.tap16))
if abs(balance_mv) > 0.5
  echo "error: vin sits $&balance_mv mV from tap 16 after balancing"
  quit 1
end

* preamplifier gain from vin, well below its output pole
ac lin 1 100k 100k
let gain = mag(v(xflash.xslice16.amp_vin) - v(xflash.xslice16.amp_ref)) / mag(v(vin))
let preamp_gain = real(gain)
set preamp_gain = "$&preamp_gain"

* Each noise analysis leaves its integrated plot current, so the totals are read there and
* carried between plots as variables.
noise v(xflash.xslice16.amp_vin, xflash.xslice16.amp_ref) vsig dec 10 1k 100G
let comparator_uv = 1e6 * onoise_total / $preamp_gain
set comparator_uv = "$&comparator_uv"
noise v(rbl0) vsig dec 10 1 100G
let bitline_ktc_uv = 1e6 * onoise_total

let lsb_uv = 1e6 * 0.0233 * $supply
let total_uv = sqrt($comparator_uv^2 + bitline_ktc_uv^2)
let noise_3sigma_lsb = 3 * total_uv / lsb_uv
echo "preamp_gain = $preamp_gain"
echo "comparator_noise_uv = $comparator_uv"
echo "bitline_ktc_uv = $&bitline_ktc_uv"
echo "noise_total_uv = $&total_uv"
echo "noise_3sigma_lsb = $&noise_3sigma_lsb"
.endc
.end
