ABECOL comparator slice, input-referred offset from a slow ramp of vin across tap 16
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_cmp.spice

.param vdd=1.2
.param lsb={0.0233*vdd}
.param tap={vdd-15.5*lsb}
.param period=6.25n
.param strobes=80

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* tap 16 through the ladder's Thevenin resistance
vtap tap_src 0 {tap}
rtap tap_src vref 2.9k

* We sweep vin from 40 mV above the tap to 40 mV below it, 1 mV a strobe, so the slice
* sees an almost static input at every decision.
vramp vin_src 0 pwl(0 {tap+40m} 10n {tap+40m} {10n+strobes*period} {tap-40m})
rvin vin_src vin 1k
cw_vin vin VSS 0.3p

* strobe buffer as in the converter, driven through 300 ohm with 50 ps edges
vcmp cmp_src 0 pulse(0 {vdd} {10n+period/2} 50p 50p {period/2-50p} {period})
rcmp cmp_src cmp 300
xstrobe_p0 cmp_n cmp VDD VDD sg13_lv_pmos w=1u l=0.13u
xstrobe_n0 cmp_n cmp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xstrobe_p1 strobe cmp_n VDD VDD sg13_lv_pmos w=6u l=0.13u
xstrobe_n1 strobe cmp_n VSS VSS sg13_lv_nmos w=3u l=0.13u
cw_strobe strobe VSS 0.12p

xslice vin vref strobe out VDD VSS abecol_cmp
cload out VSS 12f

.save v(VDD) v(vin) v(vref) v(out)

.control
set num_threads=1
option method=gear reltol=1e-3
let stop = 10n + (80 + 1)*6.25n
tran 20p $&stop

* the first strobe must leave out low, or the ramp started inside the offset range
meas tran vsup find v(VDD) at=1n
let half = vsup/2
let start = -1
meas tran start find v(out) at=15.5n
let flip = -1
meas tran flip when v(out)=$&half rise=1 from=15.5n
if start > half
  echo "error: out is high at the first strobe"
else
  if flip < 0
    echo "error: out never rises within the ramp"
  else
    * the deciding strobe rose about a strobe buffer delay before the output moved
    let strobe_edge = 10n + 6.25n/2 + 6.25n*floor((flip - 10n - 6.25n/2)/6.25n)
    let before = strobe_edge - 6.25n
    let vd = v(vin) - v(vref)
    meas tran vd_at find vd at=$&strobe_edge
    meas tran vd_before find vd at=$&before
    let offset_mv = 500*(vd_at + vd_before)
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
