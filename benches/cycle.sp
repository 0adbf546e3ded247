ABECOL cycle time: full scale, zero and full scale back to back with the phases skewed 0.5 ns late, then early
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

* the clock 0.5 ns early and 0.5 ns late, for the timing controller's skewed phases; the
* rig's sine first rises through half the supply at 0.521 ns, and the early clock starts
* a period later because the phase counters need its first edge to be a rise
vclk_early clk_early_pin 0 pulse(0 {vdd} 6.2458n 50p 50p 3.075n 6.25n)
vclk_late clk_late_pin 0 pulse(0 {vdd} 0.9958n 50p 50p 3.075n 6.25n)

* logic outputs move 100 ps after their edge, as a flip-flop's would
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/host_CYCLE.vvp"] delay=100p

.save v(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) 
* Gear at ngspice's default charge tolerance: at 0.1 pC the solver stepped across the
* sixteen latches regenerating together and stopped on "timestep too small".
.option method=gear reltol=1e-3 klu
.tran 100p 610n 0 100p uic

.control
set num_threads=1
* XSPICE devices would force trtol to 1, which costs a third more Newton iterations;
* trtol 3 is the largest that ran through the latches regenerating (5 and 7 stopped on
* "timestep too small" at a strobe)
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata therm.txt vdd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 
.endc
.end
