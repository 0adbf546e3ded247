ABECOL array: checkerboard and complement written row by row, each disturbed by two all-rows-open reads
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_bitcell.spice
.include spice/abecol_core.sp
.include spice/abecol_rows.sp
.include spice/abecol_write.sp
.param vdd=1.2
.option method=gear reltol=1e-4 num_threads=1

vvdd VDD 0 {vdd}
vvss VSS 0 0

* write sequence of the whole circuit, T = 6.25 ns
* Row r of a pattern takes wd on the falling edge at (2r + 0.5) T and wwl from (2r + 1) T to
* (2r + 2) T. The checkerboard (cell r, c holds 1 where r + c is even) starts at 0, its
* complement at 50 T. The cells start opposite to the checkerboard, so every write flips.
vwd0 wd0_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 15.625n {vdd} 15.675n 0 28.125n 0 28.175n {vdd}
+ 40.625n {vdd} 40.675n 0 53.125n 0 53.175n {vdd} 65.625n {vdd} 65.675n 0 78.125n 0 78.175n {vdd}
+ 90.625n {vdd} 90.675n 0 103.125n 0 103.175n {vdd} 115.625n {vdd} 115.675n 0 128.125n 0
+ 128.175n {vdd} 140.625n {vdd} 140.675n 0 153.125n 0 153.175n {vdd} 165.625n {vdd} 165.675n 0
+ 178.125n 0 178.175n {vdd} 190.625n {vdd} 190.675n 0 328.125n 0 328.175n {vdd} 340.625n {vdd}
+ 340.675n 0 353.125n 0 353.175n {vdd} 365.625n {vdd} 365.675n 0 378.125n 0 378.175n {vdd}
+ 390.625n {vdd} 390.675n 0 403.125n 0 403.175n {vdd} 415.625n {vdd} 415.675n 0 428.125n 0
+ 428.175n {vdd} 440.625n {vdd} 440.675n 0 453.125n 0 453.175n {vdd} 465.625n {vdd} 465.675n 0
+ 478.125n 0 478.175n {vdd} 490.625n {vdd} 490.675n 0 503.125n 0 503.175n {vdd} 515.625n {vdd}
+ 515.675n 0)
vwd1 wd1_s 0 pwl(0 0 15.625n 0 15.675n {vdd} 28.125n {vdd} 28.175n 0 40.625n 0 40.675n {vdd}
+ 53.125n {vdd} 53.175n 0 65.625n 0 65.675n {vdd} 78.125n {vdd} 78.175n 0 90.625n 0 90.675n {vdd}
+ 103.125n {vdd} 103.175n 0 115.625n 0 115.675n {vdd} 128.125n {vdd} 128.175n 0 140.625n 0
+ 140.675n {vdd} 153.125n {vdd} 153.175n 0 165.625n 0 165.675n {vdd} 178.125n {vdd} 178.175n 0
+ 190.625n 0 190.675n {vdd} 203.125n {vdd} 203.175n 0 315.625n 0 315.675n {vdd} 328.125n {vdd}
+ 328.175n 0 340.625n 0 340.675n {vdd} 353.125n {vdd} 353.175n 0 365.625n 0 365.675n {vdd}
+ 378.125n {vdd} 378.175n 0 390.625n 0 390.675n {vdd} 403.125n {vdd} 403.175n 0 415.625n 0
+ 415.675n {vdd} 428.125n {vdd} 428.175n 0 440.625n 0 440.675n {vdd} 453.125n {vdd} 453.175n 0
+ 465.625n 0 465.675n {vdd} 478.125n {vdd} 478.175n 0 490.625n 0 490.675n {vdd} 503.125n {vdd}
+ 503.175n 0)
vwd2 wd2_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 15.625n {vdd} 15.675n 0 28.125n 0 28.175n {vdd}
+ 40.625n {vdd} 40.675n 0 53.125n 0 53.175n {vdd} 65.625n {vdd} 65.675n 0 78.125n 0 78.175n {vdd}
+ 90.625n {vdd} 90.675n 0 103.125n 0 103.175n {vdd} 115.625n {vdd} 115.675n 0 128.125n 0
+ 128.175n {vdd} 140.625n {vdd} 140.675n 0 153.125n 0 153.175n {vdd} 165.625n {vdd} 165.675n 0
+ 178.125n 0 178.175n {vdd} 190.625n {vdd} 190.675n 0 328.125n 0 328.175n {vdd} 340.625n {vdd}
+ 340.675n 0 353.125n 0 353.175n {vdd} 365.625n {vdd} 365.675n 0 378.125n 0 378.175n {vdd}
+ 390.625n {vdd} 390.675n 0 403.125n 0 403.175n {vdd} 415.625n {vdd} 415.675n 0 428.125n 0
+ 428.175n {vdd} 440.625n {vdd} 440.675n 0 453.125n 0 453.175n {vdd} 465.625n {vdd} 465.675n 0
+ 478.125n 0 478.175n {vdd} 490.625n {vdd} 490.675n 0 503.125n 0 503.175n {vdd} 515.625n {vdd}
+ 515.675n 0)
vwd3 wd3_s 0 pwl(0 0 15.625n 0 15.675n {vdd} 28.125n {vdd} 28.175n 0 40.625n 0 40.675n {vdd}
+ 53.125n {vdd} 53.175n 0 65.625n 0 65.675n {vdd} 78.125n {vdd} 78.175n 0 90.625n 0 90.675n {vdd}
+ 103.125n {vdd} 103.175n 0 115.625n 0 115.675n {vdd} 128.125n {vdd} 128.175n 0 140.625n 0
+ 140.675n {vdd} 153.125n {vdd} 153.175n 0 165.625n 0 165.675n {vdd} 178.125n {vdd} 178.175n 0
+ 190.625n 0 190.675n {vdd} 203.125n {vdd} 203.175n 0 315.625n 0 315.675n {vdd} 328.125n {vdd}
+ 328.175n 0 340.625n 0 340.675n {vdd} 353.125n {vdd} 353.175n 0 365.625n 0 365.675n {vdd}
+ 378.125n {vdd} 378.175n 0 390.625n 0 390.675n {vdd} 403.125n {vdd} 403.175n 0 415.625n 0
+ 415.675n {vdd} 428.125n {vdd} 428.175n 0 440.625n 0 440.675n {vdd} 453.125n {vdd} 453.175n 0
+ 465.625n 0 465.675n {vdd} 478.125n {vdd} 478.175n 0 490.625n 0 490.675n {vdd} 503.125n {vdd}
+ 503.175n 0)
vwe we_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 203.125n {vdd} 203.175n 0 315.625n 0 315.675n {vdd}
+ 515.625n {vdd} 515.675n 0)
vwwl0 wwl_in0_s 0 pwl(0 0 6.25n 0 6.3n {vdd} 12.5n {vdd} 12.55n 0 318.75n 0 318.8n {vdd} 325n {vdd}
+ 325.05n 0)
vwwl1 wwl_in1_s 0 pwl(0 0 18.75n 0 18.8n {vdd} 25n {vdd} 25.05n 0 331.25n 0 331.3n {vdd}
+ 337.5n {vdd} 337.55n 0)
vwwl2 wwl_in2_s 0 pwl(0 0 31.25n 0 31.3n {vdd} 37.5n {vdd} 37.55n 0 343.75n 0 343.8n {vdd}
+ 350n {vdd} 350.05n 0)
vwwl3 wwl_in3_s 0 pwl(0 0 43.75n 0 43.8n {vdd} 50n {vdd} 50.05n 0 356.25n 0 356.3n {vdd}
+ 362.5n {vdd} 362.55n 0)
vwwl4 wwl_in4_s 0 pwl(0 0 56.25n 0 56.3n {vdd} 62.5n {vdd} 62.55n 0 368.75n 0 368.8n {vdd}
+ 375n {vdd} 375.05n 0)
vwwl5 wwl_in5_s 0 pwl(0 0 68.75n 0 68.8n {vdd} 75n {vdd} 75.05n 0 381.25n 0 381.3n {vdd}
+ 387.5n {vdd} 387.55n 0)
vwwl6 wwl_in6_s 0 pwl(0 0 81.25n 0 81.3n {vdd} 87.5n {vdd} 87.55n 0 393.75n 0 393.8n {vdd}
+ 400n {vdd} 400.05n 0)
vwwl7 wwl_in7_s 0 pwl(0 0 93.75n 0 93.8n {vdd} 100n {vdd} 100.05n 0 406.25n 0 406.3n {vdd}
+ 412.5n {vdd} 412.55n 0)
vwwl8 wwl_in8_s 0 pwl(0 0 106.25n 0 106.3n {vdd} 112.5n {vdd} 112.55n 0 418.75n 0 418.8n {vdd}
+ 425n {vdd} 425.05n 0)
vwwl9 wwl_in9_s 0 pwl(0 0 118.75n 0 118.8n {vdd} 125n {vdd} 125.05n 0 431.25n 0 431.3n {vdd}
+ 437.5n {vdd} 437.55n 0)
vwwl10 wwl_in10_s 0 pwl(0 0 131.25n 0 131.3n {vdd} 137.5n {vdd} 137.55n 0 443.75n 0 443.8n {vdd}
+ 450n {vdd} 450.05n 0)
vwwl11 wwl_in11_s 0 pwl(0 0 143.75n 0 143.8n {vdd} 150n {vdd} 150.05n 0 456.25n 0 456.3n {vdd}
+ 462.5n {vdd} 462.55n 0)
vwwl12 wwl_in12_s 0 pwl(0 0 156.25n 0 156.3n {vdd} 162.5n {vdd} 162.55n 0 468.75n 0 468.8n {vdd}
+ 475n {vdd} 475.05n 0)
vwwl13 wwl_in13_s 0 pwl(0 0 168.75n 0 168.8n {vdd} 175n {vdd} 175.05n 0 481.25n 0 481.3n {vdd}
+ 487.5n {vdd} 487.55n 0)
vwwl14 wwl_in14_s 0 pwl(0 0 181.25n 0 181.3n {vdd} 187.5n {vdd} 187.55n 0 493.75n 0 493.8n {vdd}
+ 500n {vdd} 500.05n 0)
vwwl15 wwl_in15_s 0 pwl(0 0 193.75n 0 193.8n {vdd} 200n {vdd} 200.05n 0 506.25n 0 506.3n {vdd}
+ 512.5n {vdd} 512.55n 0)

* two all-rows-open read cycles after each pattern, each with a 4.5 ns pulse (code 15 at slow)
vpre pre_s 0 pwl(0 {vdd} 212.5n {vdd} 212.55n 0 256.25n 0 256.3n {vdd} 262.5n {vdd} 262.55n 0
+ 306.25n 0 306.3n {vdd} 525n {vdd} 525.05n 0 568.75n 0 568.8n {vdd} 575n {vdd} 575.05n 0 618.75n 0
+ 618.8n {vdd})
vhold hold_s 0 pwl(0 0 212.5n 0 212.55n {vdd} 256.25n {vdd} 256.3n 0 262.5n 0 262.55n {vdd}
+ 306.25n {vdd} 306.3n 0 525n 0 525.05n {vdd} 568.75n {vdd} 568.8n 0 575n 0 575.05n {vdd}
+ 618.75n {vdd} 618.8n 0)
vpulse pulse_s 0 pwl(0 0 213n 0 213.05n {vdd} 217.5n {vdd} 217.55n 0 263n 0 263.05n {vdd}
+ 267.5n {vdd} 267.55n 0 525.5n 0 525.55n {vdd} 530n {vdd} 530.05n 0 575.5n 0 575.55n {vdd}
+ 580n {vdd} 580.05n 0)
vx x_s 0 pwl(0 0 209.375n 0 209.425n {vdd} 306.25n {vdd} 306.3n 0 521.875n 0 521.925n {vdd}
+ 618.75n {vdd} 618.8n 0)

* source impedance of the logic and the pulse generator
rwd0 wd0_s wd0 500
rwd1 wd1_s wd1 500
rwd2 wd2_s wd2 500
rwd3 wd3_s wd3 500
rwe we_s we 500
rwwl0 wwl_in0_s wwl_in0 500
rwwl1 wwl_in1_s wwl_in1 500
rwwl2 wwl_in2_s wwl_in2 500
rwwl3 wwl_in3_s wwl_in3 500
rwwl4 wwl_in4_s wwl_in4 500
rwwl5 wwl_in5_s wwl_in5 500
rwwl6 wwl_in6_s wwl_in6 500
rwwl7 wwl_in7_s wwl_in7 500
rwwl8 wwl_in8_s wwl_in8 500
rwwl9 wwl_in9_s wwl_in9 500
rwwl10 wwl_in10_s wwl_in10 500
rwwl11 wwl_in11_s wwl_in11 500
rwwl12 wwl_in12_s wwl_in12 500
rwwl13 wwl_in13_s wwl_in13 500
rwwl14 wwl_in14_s wwl_in14 500
rwwl15 wwl_in15_s wwl_in15 500
rx0 x_s x0 500
rx1 x_s x1 500
rx2 x_s x2 500
rx3 x_s x3 500
rx4 x_s x4 500
rx5 x_s x5 500
rx6 x_s x6 500
rx7 x_s x7 500
rx8 x_s x8 500
rx9 x_s x9 500
rx10 x_s x10 500
rx11 x_s x11 500
rx12 x_s x12 500
rx13 x_s x13 500
rx14 x_s x14 500
rx15 x_s x15 500
rpre pre_s pre 500
rhold hold_s hold 500
rpulse pulse_s pulse 500

xrows x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 pulse hold pre
+ wwl_in0 wwl_in1 wwl_in2 wwl_in3 wwl_in4 wwl_in5 wwl_in6 wwl_in7 wwl_in8 wwl_in9 wwl_in10 wwl_in11 wwl_in12 wwl_in13 wwl_in14 wwl_in15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS abecol_rows
xwrite wd0 wd1 wd2 wd3 we wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 VDD VSS abecol_write
xcore wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre VDD VSS abecol_core

* capacitive model of the mux on each bitline
cmux0 rbl0 VSS 20f
cmux1 rbl1 VSS 20f
cmux2 rbl2 VSS 20f
cmux3 rbl3 VSS 20f

* the cell's inverter alone, for its switching point
* In a mismatch run it draws its own offsets, like one more cell of the array.
vsweep sweep_in VSS 0
xinv_p sweep_out sweep_in VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv_n sweep_out sweep_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The core is simulated from its flat extraction, where cell r0_c0's q is x_r0_c0_q;
* with --schematic these names are missing and the bench prints no figure.
.ic v(xcore.x_r0_c0_q)=0 v(xcore.x_r0_c0_qb)={vdd} v(xcore.x_r0_c1_q)={vdd} v(xcore.x_r0_c1_qb)=0 v(xcore.x_r0_c2_q)=0 v(xcore.x_r0_c2_qb)={vdd} v(xcore.x_r0_c3_q)={vdd} v(xcore.x_r0_c3_qb)=0
.ic v(xcore.x_r1_c0_q)={vdd} v(xcore.x_r1_c0_qb)=0 v(xcore.x_r1_c1_q)=0 v(xcore.x_r1_c1_qb)={vdd} v(xcore.x_r1_c2_q)={vdd} v(xcore.x_r1_c2_qb)=0 v(xcore.x_r1_c3_q)=0 v(xcore.x_r1_c3_qb)={vdd}
.ic v(xcore.x_r2_c0_q)=0 v(xcore.x_r2_c0_qb)={vdd} v(xcore.x_r2_c1_q)={vdd} v(xcore.x_r2_c1_qb)=0 v(xcore.x_r2_c2_q)=0 v(xcore.x_r2_c2_qb)={vdd} v(xcore.x_r2_c3_q)={vdd} v(xcore.x_r2_c3_qb)=0
.ic v(xcore.x_r3_c0_q)={vdd} v(xcore.x_r3_c0_qb)=0 v(xcore.x_r3_c1_q)=0 v(xcore.x_r3_c1_qb)={vdd} v(xcore.x_r3_c2_q)={vdd} v(xcore.x_r3_c2_qb)=0 v(xcore.x_r3_c3_q)=0 v(xcore.x_r3_c3_qb)={vdd}
.ic v(xcore.x_r4_c0_q)=0 v(xcore.x_r4_c0_qb)={vdd} v(xcore.x_r4_c1_q)={vdd} v(xcore.x_r4_c1_qb)=0 v(xcore.x_r4_c2_q)=0 v(xcore.x_r4_c2_qb)={vdd} v(xcore.x_r4_c3_q)={vdd} v(xcore.x_r4_c3_qb)=0
.ic v(xcore.x_r5_c0_q)={vdd} v(xcore.x_r5_c0_qb)=0 v(xcore.x_r5_c1_q)=0 v(xcore.x_r5_c1_qb)={vdd} v(xcore.x_r5_c2_q)={vdd} v(xcore.x_r5_c2_qb)=0 v(xcore.x_r5_c3_q)=0 v(xcore.x_r5_c3_qb)={vdd}
.ic v(xcore.x_r6_c0_q)=0 v(xcore.x_r6_c0_qb)={vdd} v(xcore.x_r6_c1_q)={vdd} v(xcore.x_r6_c1_qb)=0 v(xcore.x_r6_c2_q)=0 v(xcore.x_r6_c2_qb)={vdd} v(xcore.x_r6_c3_q)={vdd} v(xcore.x_r6_c3_qb)=0
.ic v(xcore.x_r7_c0_q)={vdd} v(xcore.x_r7_c0_qb)=0 v(xcore.x_r7_c1_q)=0 v(xcore.x_r7_c1_qb)={vdd} v(xcore.x_r7_c2_q)={vdd} v(xcore.x_r7_c2_qb)=0 v(xcore.x_r7_c3_q)=0 v(xcore.x_r7_c3_qb)={vdd}
.ic v(xcore.x_r8_c0_q)=0 v(xcore.x_r8_c0_qb)={vdd} v(xcore.x_r8_c1_q)={vdd} v(xcore.x_r8_c1_qb)=0 v(xcore.x_r8_c2_q)=0 v(xcore.x_r8_c2_qb)={vdd} v(xcore.x_r8_c3_q)={vdd} v(xcore.x_r8_c3_qb)=0
.ic v(xcore.x_r9_c0_q)={vdd} v(xcore.x_r9_c0_qb)=0 v(xcore.x_r9_c1_q)=0 v(xcore.x_r9_c1_qb)={vdd} v(xcore.x_r9_c2_q)={vdd} v(xcore.x_r9_c2_qb)=0 v(xcore.x_r9_c3_q)=0 v(xcore.x_r9_c3_qb)={vdd}
.ic v(xcore.x_r10_c0_q)=0 v(xcore.x_r10_c0_qb)={vdd} v(xcore.x_r10_c1_q)={vdd} v(xcore.x_r10_c1_qb)=0 v(xcore.x_r10_c2_q)=0 v(xcore.x_r10_c2_qb)={vdd} v(xcore.x_r10_c3_q)={vdd} v(xcore.x_r10_c3_qb)=0
.ic v(xcore.x_r11_c0_q)={vdd} v(xcore.x_r11_c0_qb)=0 v(xcore.x_r11_c1_q)=0 v(xcore.x_r11_c1_qb)={vdd} v(xcore.x_r11_c2_q)={vdd} v(xcore.x_r11_c2_qb)=0 v(xcore.x_r11_c3_q)=0 v(xcore.x_r11_c3_qb)={vdd}
.ic v(xcore.x_r12_c0_q)=0 v(xcore.x_r12_c0_qb)={vdd} v(xcore.x_r12_c1_q)={vdd} v(xcore.x_r12_c1_qb)=0 v(xcore.x_r12_c2_q)=0 v(xcore.x_r12_c2_qb)={vdd} v(xcore.x_r12_c3_q)={vdd} v(xcore.x_r12_c3_qb)=0
.ic v(xcore.x_r13_c0_q)={vdd} v(xcore.x_r13_c0_qb)=0 v(xcore.x_r13_c1_q)=0 v(xcore.x_r13_c1_qb)={vdd} v(xcore.x_r13_c2_q)={vdd} v(xcore.x_r13_c2_qb)=0 v(xcore.x_r13_c3_q)=0 v(xcore.x_r13_c3_qb)={vdd}
.ic v(xcore.x_r14_c0_q)=0 v(xcore.x_r14_c0_qb)={vdd} v(xcore.x_r14_c1_q)={vdd} v(xcore.x_r14_c1_qb)=0 v(xcore.x_r14_c2_q)=0 v(xcore.x_r14_c2_qb)={vdd} v(xcore.x_r14_c3_q)={vdd} v(xcore.x_r14_c3_qb)=0
.ic v(xcore.x_r15_c0_q)={vdd} v(xcore.x_r15_c0_qb)=0 v(xcore.x_r15_c1_q)=0 v(xcore.x_r15_c1_qb)={vdd} v(xcore.x_r15_c2_q)={vdd} v(xcore.x_r15_c2_qb)=0 v(xcore.x_r15_c3_q)=0 v(xcore.x_r15_c3_qb)={vdd}

.save v(VDD) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rwl0) v(rwl15) v(sweep_in) v(sweep_out)
.save v(xcore.x_r0_c0_q) v(xcore.x_r0_c0_qb) v(xcore.x_r0_c1_q) v(xcore.x_r0_c1_qb) v(xcore.x_r0_c2_q) v(xcore.x_r0_c2_qb) v(xcore.x_r0_c3_q) v(xcore.x_r0_c3_qb)
.save v(xcore.x_r1_c0_q) v(xcore.x_r1_c0_qb) v(xcore.x_r1_c1_q) v(xcore.x_r1_c1_qb) v(xcore.x_r1_c2_q) v(xcore.x_r1_c2_qb) v(xcore.x_r1_c3_q) v(xcore.x_r1_c3_qb)
.save v(xcore.x_r2_c0_q) v(xcore.x_r2_c0_qb) v(xcore.x_r2_c1_q) v(xcore.x_r2_c1_qb) v(xcore.x_r2_c2_q) v(xcore.x_r2_c2_qb) v(xcore.x_r2_c3_q) v(xcore.x_r2_c3_qb)
.save v(xcore.x_r3_c0_q) v(xcore.x_r3_c0_qb) v(xcore.x_r3_c1_q) v(xcore.x_r3_c1_qb) v(xcore.x_r3_c2_q) v(xcore.x_r3_c2_qb) v(xcore.x_r3_c3_q) v(xcore.x_r3_c3_qb)
.save v(xcore.x_r4_c0_q) v(xcore.x_r4_c0_qb) v(xcore.x_r4_c1_q) v(xcore.x_r4_c1_qb) v(xcore.x_r4_c2_q) v(xcore.x_r4_c2_qb) v(xcore.x_r4_c3_q) v(xcore.x_r4_c3_qb)
.save v(xcore.x_r5_c0_q) v(xcore.x_r5_c0_qb) v(xcore.x_r5_c1_q) v(xcore.x_r5_c1_qb) v(xcore.x_r5_c2_q) v(xcore.x_r5_c2_qb) v(xcore.x_r5_c3_q) v(xcore.x_r5_c3_qb)
.save v(xcore.x_r6_c0_q) v(xcore.x_r6_c0_qb) v(xcore.x_r6_c1_q) v(xcore.x_r6_c1_qb) v(xcore.x_r6_c2_q) v(xcore.x_r6_c2_qb) v(xcore.x_r6_c3_q) v(xcore.x_r6_c3_qb)
.save v(xcore.x_r7_c0_q) v(xcore.x_r7_c0_qb) v(xcore.x_r7_c1_q) v(xcore.x_r7_c1_qb) v(xcore.x_r7_c2_q) v(xcore.x_r7_c2_qb) v(xcore.x_r7_c3_q) v(xcore.x_r7_c3_qb)
.save v(xcore.x_r8_c0_q) v(xcore.x_r8_c0_qb) v(xcore.x_r8_c1_q) v(xcore.x_r8_c1_qb) v(xcore.x_r8_c2_q) v(xcore.x_r8_c2_qb) v(xcore.x_r8_c3_q) v(xcore.x_r8_c3_qb)
.save v(xcore.x_r9_c0_q) v(xcore.x_r9_c0_qb) v(xcore.x_r9_c1_q) v(xcore.x_r9_c1_qb) v(xcore.x_r9_c2_q) v(xcore.x_r9_c2_qb) v(xcore.x_r9_c3_q) v(xcore.x_r9_c3_qb)
.save v(xcore.x_r10_c0_q) v(xcore.x_r10_c0_qb) v(xcore.x_r10_c1_q) v(xcore.x_r10_c1_qb) v(xcore.x_r10_c2_q) v(xcore.x_r10_c2_qb) v(xcore.x_r10_c3_q) v(xcore.x_r10_c3_qb)
.save v(xcore.x_r11_c0_q) v(xcore.x_r11_c0_qb) v(xcore.x_r11_c1_q) v(xcore.x_r11_c1_qb) v(xcore.x_r11_c2_q) v(xcore.x_r11_c2_qb) v(xcore.x_r11_c3_q) v(xcore.x_r11_c3_qb)
.save v(xcore.x_r12_c0_q) v(xcore.x_r12_c0_qb) v(xcore.x_r12_c1_q) v(xcore.x_r12_c1_qb) v(xcore.x_r12_c2_q) v(xcore.x_r12_c2_qb) v(xcore.x_r12_c3_q) v(xcore.x_r12_c3_qb)
.save v(xcore.x_r13_c0_q) v(xcore.x_r13_c0_qb) v(xcore.x_r13_c1_q) v(xcore.x_r13_c1_qb) v(xcore.x_r13_c2_q) v(xcore.x_r13_c2_qb) v(xcore.x_r13_c3_q) v(xcore.x_r13_c3_qb)
.save v(xcore.x_r14_c0_q) v(xcore.x_r14_c0_qb) v(xcore.x_r14_c1_q) v(xcore.x_r14_c1_qb) v(xcore.x_r14_c2_q) v(xcore.x_r14_c2_qb) v(xcore.x_r14_c3_q) v(xcore.x_r14_c3_qb)
.save v(xcore.x_r15_c0_q) v(xcore.x_r15_c0_qb) v(xcore.x_r15_c1_q) v(xcore.x_r15_c1_qb) v(xcore.x_r15_c2_q) v(xcore.x_r15_c2_qb) v(xcore.x_r15_c3_q) v(xcore.x_r15_c3_qb)

.control
dc vsweep 0 1.4 1m
let switch_point = -1
meas dc switch_point when v(sweep_out)=v(sweep_in)
set switch_point = "$&switch_point"
* A 250 ps step ceiling finds the lowest q within 3 mV of a 50 ps run, in half the time.
tran 50p 625n 0 250p
let vdd_run = v(VDD)[0]
let v10 = 0.1 * vdd_run
let v50 = 0.5 * vdd_run
let v90 = 0.9 * vdd_run
let missing = 0
let switch_point = $switch_point
let missing = missing + (switch_point lt 0)

set ones = ( r0_c0 r0_c2 r1_c1 r1_c3 r2_c0 r2_c2 r3_c1 r3_c3 r4_c0 r4_c2 r5_c1 r5_c3 r6_c0 r6_c2
+ r7_c1 r7_c3 r8_c0 r8_c2 r9_c1 r9_c3 r10_c0 r10_c2 r11_c1 r11_c3 r12_c0 r12_c2 r13_c1 r13_c3
+ r14_c0 r14_c2 r15_c1 r15_c3 )
set zeros = ( r0_c1 r0_c3 r1_c0 r1_c2 r2_c1 r2_c3 r3_c0 r3_c2 r4_c1 r4_c3 r5_c0 r5_c2 r6_c1 r6_c3
+ r7_c0 r7_c2 r8_c1 r8_c3 r9_c0 r9_c2 r10_c1 r10_c3 r11_c0 r11_c2 r12_c1 r12_c3 r13_c0 r13_c2
+ r14_c1 r14_c3 r15_c0 r15_c2 )

* stored levels while the rows are open: ones first hold 1, then 0
let q_one_low = vdd_run
let q_zero_high = 0
foreach cell $ones
  let level = -1
  meas tran level min v(xcore.x_{$cell}_q) from=212.5n to=306.25n
  let missing = missing + (level lt 0)
  let q_one_low = min(q_one_low, level)
  let level = -1
  meas tran level max v(xcore.x_{$cell}_q) from=525n to=618.75n
  let missing = missing + (level lt 0)
  let q_zero_high = max(q_zero_high, level)
end
foreach cell $zeros
  let level = -1
  meas tran level max v(xcore.x_{$cell}_q) from=212.5n to=306.25n
  let missing = missing + (level lt 0)
  let q_zero_high = max(q_zero_high, level)
  let level = -1
  meas tran level min v(xcore.x_{$cell}_q) from=525n to=618.75n
  let missing = missing + (level lt 0)
  let q_one_low = min(q_one_low, level)
end

* cell states after each pattern's writes and after its reads, q and qb both
let write_errors = 0
let bit_errors = 0
foreach cell $ones
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=206n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=206n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let write_errors = write_errors + ((q_now lt v50) | (qb_now gt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=310n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=310n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let bit_errors = bit_errors + ((q_now lt v50) | (qb_now gt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=518n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=518n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let write_errors = write_errors + ((q_now gt v50) | (qb_now lt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=622n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=622n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let bit_errors = bit_errors + ((q_now gt v50) | (qb_now lt v50))
end
foreach cell $zeros
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=206n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=206n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let write_errors = write_errors + ((q_now gt v50) | (qb_now lt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=310n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=310n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let bit_errors = bit_errors + ((q_now gt v50) | (qb_now lt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=518n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=518n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let write_errors = write_errors + ((q_now lt v50) | (qb_now gt v50))
  let q_now = -1
  let qb_now = -1
  meas tran q_now find v(xcore.x_{$cell}_q) at=622n
  meas tran qb_now find v(xcore.x_{$cell}_qb) at=622n
  let missing = missing + (q_now lt -0.5) + (qb_now lt -0.5)
  let bit_errors = bit_errors + ((q_now lt v50) | (qb_now gt v50))
end

* bitlines before and after the first pulse, at the end of its hold and after the next precharge
* The read point is 4 ns after the pulse ends, because cells storing 1 recharge their read
* node from the bitline for about 3 ns after rwl falls, and that charge belongs to the packet.
let dv_cell_mv = 0
let droop_mv = 0
let precharge_residual_mv = 0
foreach column 0 1 2 3
  let top = -1
  let read = -1
  let held = -1
  let again = -1
  meas tran top find v(rbl{$column}) at=212.9n
  meas tran read find v(rbl{$column}) at=221.5n
  meas tran held find v(rbl{$column}) at=256.0n
  meas tran again find v(rbl{$column}) at=262.4n
  let missing = missing + (top lt 0) + (read lt 0) + (held lt 0) + (again lt 0)
  let dv_cell_mv = max(dv_cell_mv, 1000 * (top - read) / 8)
  let droop_mv = max(droop_mv, 1000 * abs(read - held))
  let precharge_residual_mv = max(precharge_residual_mv, 1000 * (vdd_run - again))
end

* read wordline edges, 10 to 90 percent
let rise0 = -1
let fall0 = -1
let rise15 = -1
let fall15 = -1
meas tran rise0 trig v(rwl0) val=$&v10 rise=1 targ v(rwl0) val=$&v90 rise=1
meas tran fall0 trig v(rwl0) val=$&v90 fall=1 targ v(rwl0) val=$&v10 fall=1
meas tran rise15 trig v(rwl15) val=$&v10 rise=1 targ v(rwl15) val=$&v90 rise=1
meas tran fall15 trig v(rwl15) val=$&v90 fall=1 targ v(rwl15) val=$&v10 fall=1
let missing = missing + (rise0 lt 0) + (fall0 lt 0) + (rise15 lt 0) + (fall15 lt 0)
let rwl_rise_ps = 1e12 * max(rise0, rise15)
let rwl_fall_ps = 1e12 * max(fall0, fall15)

* margins to the switching point, printed only when every measure above succeeded
echo "missing_measures = $&missing"
if missing eq 0
  let q_one_low_mv = 1000 * q_one_low
  let q_zero_high_mv = 1000 * q_zero_high
  let switch_point_mv = 1000 * switch_point
  let margin_one_mv = 1000 * (q_one_low - switch_point)
  let margin_zero_mv = 1000 * (switch_point - q_zero_high)
  let read_margin_mv = min(margin_one_mv, margin_zero_mv)
  echo "q_one_low_mv = $&q_one_low_mv"
  echo "q_zero_high_mv = $&q_zero_high_mv"
  echo "switch_point_mv = $&switch_point_mv"
  echo "margin_one_mv = $&margin_one_mv"
  echo "margin_zero_mv = $&margin_zero_mv"
  echo "read_margin_mv = $&read_margin_mv"
  echo "write_errors = $&write_errors"
  echo "bit_errors = $&bit_errors"
  echo "dv_cell_mv = $&dv_cell_mv"
  echo "droop_mv = $&droop_mv"
  echo "precharge_residual_mv = $&precharge_residual_mv"
  echo "rwl_rise_ps = $&rwl_rise_ps"
  echo "rwl_fall_ps = $&rwl_fall_ps"
end
.endc
.end
