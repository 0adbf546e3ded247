ABECOL column mux, on resistance, settling and charge sharing into the converter
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_cmp.spice
.include spice/abecol_mux.sp
.include spice/abecol_flash.sp

.param vdd=1.2
.param lsb={0.0233*vdd}

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* column 0 bitline, 1 pF MIM and 150 um of wire, starts at the count 16 level, 16 LSB over a share gain of 0.77
xcap0 rbl0 VSS cap_cmim w=25.75u l=25.75u
cw0 rbl0 VSS 30f
.ic v(rbl0)={vdd*0.5158}

* idle columns at VDD
vbl1 rbl1 0 {vdd}
vbl2 rbl2 0 {vdd}
vbl3 rbl3 0 {vdd}

* select 0 for 10 ns from 3.125 ns, 50 ps edges through 300 ohm
vsel0 sel0_src 0 pwl(0 0 3.125n 0 3.175n {vdd} 13.125n {vdd} 13.175n 0)
rsel0 sel0_src sel0 300
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* converter as the load, strobe held low
vcmp cmp 0 0
xmux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS abecol_mux
xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS abecol_flash

* second mux for the on resistance, sel0 held high, 10 uA drawn from its output
xmux_dc bl_dc VSS VSS VSS VDD VSS VSS VSS vin_dc VDD VSS abecol_mux
vbl_dc bl_dc 0 {vdd}
idraw vin_dc 0 10u

.save v(VDD) v(vin) v(rbl0) v(sel0) v(bl_dc) v(vin_dc)

.control
set num_threads=1

* settling and charge sharing
tran 10p 14n
meas tran vsup find v(VDD) at=1n
meas tran bl_start find v(rbl0) at=3n
meas tran vin_start find v(vin) at=3n
meas tran vin_final find v(vin) at=13n
let band = vin_final + 1m
let half = vsup/2
meas tran t_sel when v(sel0)=$&half rise=1
let t_settle = -1
meas tran t_settle when v(vin)=$&band cross=last from=3n to=13n
let settle_ns = (t_settle - t_sel)*1e9
let share_gain = (vin_start - vin_final)/(vin_start - bl_start)
echo "settle_ns = $&settle_ns"
echo "share_gain = $&share_gain"

* on resistance from 0.5 VDD to VDD
dc vbl_dc 0.5 1.35 0.01
let ron = (v(bl_dc) - v(vin_dc))/10u
let vsup = v(VDD)[0]
let low = 0.5*vsup - 1m
let high = vsup + 1m
let ron_max_ohm = -1
meas dc ron_max_ohm max ron from=$&low to=$&high
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
