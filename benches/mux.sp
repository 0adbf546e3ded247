ABECOL column mux, connect offset, on resistance, settling and charge sharing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/abecol_mux.sp

.param vdd=1.2

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* bitlines of mux a, 1 pF MIM and 150 um of wire each, column 1 held at 0.6 VDD
xcap_a0 rbl_a0 VSS cap_cmim w=25.75u l=25.75u
xcap_a1 rbl_a1 VSS cap_cmim w=25.75u l=25.75u
xcap_a2 rbl_a2 VSS cap_cmim w=25.75u l=25.75u
xcap_a3 rbl_a3 VSS cap_cmim w=25.75u l=25.75u
cw_a0 rbl_a0 VSS 30f
cw_a1 rbl_a1 VSS 30f
cw_a2 rbl_a2 VSS 30f
cw_a3 rbl_a3 VSS 30f

* bitlines of mux b at twice the capacitance, which separates injected charge from charge sharing
xcap_b0 rbl_b0 VSS cap_cmim w=25.75u l=25.75u m=2
xcap_b1 rbl_b1 VSS cap_cmim w=25.75u l=25.75u m=2
cw_b0 rbl_b0 VSS 60f
cw_b1 rbl_b1 VSS 60f
vbl_b2 rbl_b2 0 {vdd}
vbl_b3 rbl_b3 0 {vdd}
.ic v(rbl_a0)={vdd} v(rbl_a1)={0.6*vdd} v(rbl_a2)={vdd} v(rbl_a3)={vdd}
+ v(rbl_b0)={vdd} v(rbl_b1)={0.6*vdd}

* select 0 then select 1 for one clock each, one half-clock apart, 50 ps edges through 300 ohm
vsel0 sel0_src 0 pwl(0 0 3.125n 0 3.175n {vdd} 9.375n {vdd} 9.425n 0)
vsel1 sel1_src 0 pwl(0 0 12.5n 0 12.55n {vdd} 18.75n {vdd} 18.8n 0)
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300
vsel2 sel2 0 0
vsel3 sel3 0 0

* converter inputs as 0.22 pF MIM each, 16 preamplifier gates and 200 um of wire, kept linear
* so that the two bitline sizes separate the injected charge cleanly
xload_a vin_a VSS cap_cmim w=12u l=12u
xload_b vin_b VSS cap_cmim w=12u l=12u
xmux_a rbl_a0 rbl_a1 rbl_a2 rbl_a3 sel0 sel1 sel2 sel3 vin_a VDD VSS abecol_mux
xmux_b rbl_b0 rbl_b1 rbl_b2 rbl_b3 sel0 sel1 sel2 sel3 vin_b VDD VSS abecol_mux

* third mux for the on resistance, sel0 held high, 10 uA drawn from its output
xmux_dc bl_dc VSS VSS VSS VDD VSS VSS VSS vin_dc VDD VSS abecol_mux
vbl_dc bl_dc 0 {vdd}
idraw vin_dc 0 10u

.save v(VDD) v(vin_a) v(vin_b) v(rbl_a0) v(rbl_a1) v(rbl_b0) v(rbl_b1) v(sel0) v(sel1)
+ v(bl_dc) v(vin_dc)

.control
set num_threads=1
tran 10p 19n
meas tran vsup find v(VDD) at=1n
let lsb = 0.0233*vsup
let half = vsup/2

* column 0 at VDD, strobe one half-clock after the select
meas tran t_sel0 when v(sel0)=$&half rise=1
let at = t_sel0 + 3.125n
meas tran bl_a0 find v(rbl_a0) at=3n
meas tran x_a0 find v(vin_a) at=$&at
let offset_top = 1000*(x_a0 - bl_a0)

* column 1 at 0.6 VDD, injected charge over the total from the two bitline sizes
meas tran t_sel1 when v(sel1)=$&half rise=1
let at = t_sel1 + 3.125n
meas tran bl_a1 find v(rbl_a1) at=12.4n
meas tran bl_b1 find v(rbl_b1) at=12.4n
meas tran x_a1 find v(vin_a) at=$&at
meas tran x_b1 find v(vin_b) at=$&at
meas tran top_a1 find v(vin_a) at=12.4n
meas tran top_b1 find v(vin_b) at=12.4n
let ratio = (2*(bl_b1 - x_b1) - (bl_a1 - x_a1))/((top_a1 - x_a1) - (top_b1 - x_b1))
let charge = -(bl_a1 - x_a1) - ratio*(top_a1 - x_a1)
let offset_low = 1000*charge/(1 + ratio)
let share_gain = 1/(1 + ratio)
echo "connect_offset_top_mv = $&offset_top"
echo "connect_offset_low_mv = $&offset_low"
echo "share_gain = $&share_gain"

* settling of column 1 to 1 mV of its level at the end of the select
meas tran x_end find v(vin_a) at=18.7n
let band = x_end + 1m
let t_settle = -1
meas tran t_settle when v(vin_a)=$&band cross=last from=12.5n to=18.7n
let settle_ns = (t_settle - t_sel1)*1e9
echo "settle_ns = $&settle_ns"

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
