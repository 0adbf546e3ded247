ABECOL supply power with seeded random weights and inputs, one input bit per 50 ns
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_bitcell.spice
.include build/xschem/abecol_pgen.spice
.include build/xschem/abecol_cmp.spice
.include spice/abecol_rows.sp
.include spice/abecol_write.sp
.include spice/abecol_mux.sp
.include spice/abecol_core.sp
.include spice/abecol_flash.sp
.include spice/abecol.sp
.include benches/rig.sp

* the phases follow the clock without skew
vclk_early clk_early_pin clk_pin 0
vclk_late clk_late_pin clk_pin 0

* logic outputs move 100 ps after their edge, as a flip-flop's would
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/host_POWER.vvp"] delay=100p

.save v(vdd) i(vdd)
* Gear at ngspice's default charge tolerance: at 0.1 pC the solver stepped across the
* sixteen latches regenerating together and stopped on "timestep too small".
.option method=gear reltol=1e-3 klu
.tran 100p 360n 0 100p uic

.control
set num_threads=1
* XSPICE devices would force trtol to 1, which costs a third more Newton iterations;
* trtol 3 is the largest that ran through the latches regenerating (5 and 7 stopped on
* "timestep too small" at a strobe)
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
let ivdd = i(vdd)
wrdata supply.txt vdd ivdd
.endc
.end
