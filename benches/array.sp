ABECOL array: row-by-row write, one read, hold and precharge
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

* weights, columns of 12, 8, 4 and 0 ones
* Row r takes wd on the falling edge at (2r + 0.5) T and wwl from (2r + 1) T to (2r + 2) T, T = 6.25 ns.
vwd0 wd0_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 153.125n {vdd} 153.175n 0)
vwd1 wd1_s 0 pwl(0 0 15.625n 0 15.675n {vdd} 28.125n {vdd} 28.175n 0 40.625n 0 40.675n {vdd}
+ 53.125n {vdd} 53.175n 0 65.625n 0 65.675n {vdd} 78.125n {vdd} 78.175n 0 90.625n 0 90.675n {vdd}
+ 103.125n {vdd} 103.175n 0 115.625n 0 115.675n {vdd} 128.125n {vdd} 128.175n 0 140.625n 0 140.675n {vdd}
+ 153.125n {vdd} 153.175n 0 165.625n 0 165.675n {vdd} 178.125n {vdd} 178.175n 0 190.625n 0 190.675n {vdd})
vwd2 wd2_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 15.625n {vdd} 15.675n 0 53.125n 0 53.175n {vdd}
+ 65.625n {vdd} 65.675n 0 103.125n 0 103.175n {vdd} 115.625n {vdd} 115.675n 0 153.125n 0 153.175n {vdd}
+ 165.625n {vdd} 165.675n 0)
vwd3 wd3_s 0 0
vwe we_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 203.125n {vdd} 203.175n 0)
vwwl0 wwl_in0_s 0 pwl(0 0 6.25n 0 6.3n {vdd} 12.5n {vdd} 12.55n 0)
vwwl1 wwl_in1_s 0 pwl(0 0 18.75n 0 18.8n {vdd} 25n {vdd} 25.05n 0)
vwwl2 wwl_in2_s 0 pwl(0 0 31.25n 0 31.3n {vdd} 37.5n {vdd} 37.55n 0)
vwwl3 wwl_in3_s 0 pwl(0 0 43.75n 0 43.8n {vdd} 50n {vdd} 50.05n 0)
vwwl4 wwl_in4_s 0 pwl(0 0 56.25n 0 56.3n {vdd} 62.5n {vdd} 62.55n 0)
vwwl5 wwl_in5_s 0 pwl(0 0 68.75n 0 68.8n {vdd} 75n {vdd} 75.05n 0)
vwwl6 wwl_in6_s 0 pwl(0 0 81.25n 0 81.3n {vdd} 87.5n {vdd} 87.55n 0)
vwwl7 wwl_in7_s 0 pwl(0 0 93.75n 0 93.8n {vdd} 100n {vdd} 100.05n 0)
vwwl8 wwl_in8_s 0 pwl(0 0 106.25n 0 106.3n {vdd} 112.5n {vdd} 112.55n 0)
vwwl9 wwl_in9_s 0 pwl(0 0 118.75n 0 118.8n {vdd} 125n {vdd} 125.05n 0)
vwwl10 wwl_in10_s 0 pwl(0 0 131.25n 0 131.3n {vdd} 137.5n {vdd} 137.55n 0)
vwwl11 wwl_in11_s 0 pwl(0 0 143.75n 0 143.8n {vdd} 150n {vdd} 150.05n 0)
vwwl12 wwl_in12_s 0 pwl(0 0 156.25n 0 156.3n {vdd} 162.5n {vdd} 162.55n 0)
vwwl13 wwl_in13_s 0 pwl(0 0 168.75n 0 168.8n {vdd} 175n {vdd} 175.05n 0)
vwwl14 wwl_in14_s 0 pwl(0 0 181.25n 0 181.3n {vdd} 187.5n {vdd} 187.55n 0)
vwwl15 wwl_in15_s 0 pwl(0 0 193.75n 0 193.8n {vdd} 200n {vdd} 200.05n 0)

* read cycle at 33 T with all sixteen rows open, then a second precharge at 42 T
vpre pre_s 0 pwl(0 {vdd} 212.5n {vdd} 212.55n 0 262.5n 0 262.55n {vdd})
vhold hold_s 0 pwl(0 0 212.5n 0 212.55n {vdd} 262.5n {vdd} 262.55n 0)
vx x_s 0 pwl(0 0 209.375n 0 209.425n {vdd})
vpulse pulse_s 0 pwl(0 0 213n 0 213.05n {vdd} 216.2n {vdd} 216.25n 0)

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

* each cell starts opposite to its weight, so every write flips it
.ic v(xcore.x_r0_c0.q)=0 v(xcore.x_r0_c0.qb)={vdd} v(xcore.x_r0_c1.q)={vdd} v(xcore.x_r0_c1.qb)=0 v(xcore.x_r0_c2.q)=0 v(xcore.x_r0_c2.qb)={vdd} v(xcore.x_r0_c3.q)={vdd} v(xcore.x_r0_c3.qb)=0
.ic v(xcore.x_r1_c0.q)=0 v(xcore.x_r1_c0.qb)={vdd} v(xcore.x_r1_c1.q)=0 v(xcore.x_r1_c1.qb)={vdd} v(xcore.x_r1_c2.q)={vdd} v(xcore.x_r1_c2.qb)=0 v(xcore.x_r1_c3.q)={vdd} v(xcore.x_r1_c3.qb)=0
.ic v(xcore.x_r2_c0.q)=0 v(xcore.x_r2_c0.qb)={vdd} v(xcore.x_r2_c1.q)={vdd} v(xcore.x_r2_c1.qb)=0 v(xcore.x_r2_c2.q)={vdd} v(xcore.x_r2_c2.qb)=0 v(xcore.x_r2_c3.q)={vdd} v(xcore.x_r2_c3.qb)=0
.ic v(xcore.x_r3_c0.q)=0 v(xcore.x_r3_c0.qb)={vdd} v(xcore.x_r3_c1.q)=0 v(xcore.x_r3_c1.qb)={vdd} v(xcore.x_r3_c2.q)={vdd} v(xcore.x_r3_c2.qb)=0 v(xcore.x_r3_c3.q)={vdd} v(xcore.x_r3_c3.qb)=0
.ic v(xcore.x_r4_c0.q)=0 v(xcore.x_r4_c0.qb)={vdd} v(xcore.x_r4_c1.q)={vdd} v(xcore.x_r4_c1.qb)=0 v(xcore.x_r4_c2.q)=0 v(xcore.x_r4_c2.qb)={vdd} v(xcore.x_r4_c3.q)={vdd} v(xcore.x_r4_c3.qb)=0
.ic v(xcore.x_r5_c0.q)=0 v(xcore.x_r5_c0.qb)={vdd} v(xcore.x_r5_c1.q)=0 v(xcore.x_r5_c1.qb)={vdd} v(xcore.x_r5_c2.q)={vdd} v(xcore.x_r5_c2.qb)=0 v(xcore.x_r5_c3.q)={vdd} v(xcore.x_r5_c3.qb)=0
.ic v(xcore.x_r6_c0.q)=0 v(xcore.x_r6_c0.qb)={vdd} v(xcore.x_r6_c1.q)={vdd} v(xcore.x_r6_c1.qb)=0 v(xcore.x_r6_c2.q)={vdd} v(xcore.x_r6_c2.qb)=0 v(xcore.x_r6_c3.q)={vdd} v(xcore.x_r6_c3.qb)=0
.ic v(xcore.x_r7_c0.q)=0 v(xcore.x_r7_c0.qb)={vdd} v(xcore.x_r7_c1.q)=0 v(xcore.x_r7_c1.qb)={vdd} v(xcore.x_r7_c2.q)={vdd} v(xcore.x_r7_c2.qb)=0 v(xcore.x_r7_c3.q)={vdd} v(xcore.x_r7_c3.qb)=0
.ic v(xcore.x_r8_c0.q)=0 v(xcore.x_r8_c0.qb)={vdd} v(xcore.x_r8_c1.q)={vdd} v(xcore.x_r8_c1.qb)=0 v(xcore.x_r8_c2.q)=0 v(xcore.x_r8_c2.qb)={vdd} v(xcore.x_r8_c3.q)={vdd} v(xcore.x_r8_c3.qb)=0
.ic v(xcore.x_r9_c0.q)=0 v(xcore.x_r9_c0.qb)={vdd} v(xcore.x_r9_c1.q)=0 v(xcore.x_r9_c1.qb)={vdd} v(xcore.x_r9_c2.q)={vdd} v(xcore.x_r9_c2.qb)=0 v(xcore.x_r9_c3.q)={vdd} v(xcore.x_r9_c3.qb)=0
.ic v(xcore.x_r10_c0.q)=0 v(xcore.x_r10_c0.qb)={vdd} v(xcore.x_r10_c1.q)={vdd} v(xcore.x_r10_c1.qb)=0 v(xcore.x_r10_c2.q)={vdd} v(xcore.x_r10_c2.qb)=0 v(xcore.x_r10_c3.q)={vdd} v(xcore.x_r10_c3.qb)=0
.ic v(xcore.x_r11_c0.q)=0 v(xcore.x_r11_c0.qb)={vdd} v(xcore.x_r11_c1.q)=0 v(xcore.x_r11_c1.qb)={vdd} v(xcore.x_r11_c2.q)={vdd} v(xcore.x_r11_c2.qb)=0 v(xcore.x_r11_c3.q)={vdd} v(xcore.x_r11_c3.qb)=0
.ic v(xcore.x_r12_c0.q)={vdd} v(xcore.x_r12_c0.qb)=0 v(xcore.x_r12_c1.q)={vdd} v(xcore.x_r12_c1.qb)=0 v(xcore.x_r12_c2.q)=0 v(xcore.x_r12_c2.qb)={vdd} v(xcore.x_r12_c3.q)={vdd} v(xcore.x_r12_c3.qb)=0
.ic v(xcore.x_r13_c0.q)={vdd} v(xcore.x_r13_c0.qb)=0 v(xcore.x_r13_c1.q)=0 v(xcore.x_r13_c1.qb)={vdd} v(xcore.x_r13_c2.q)={vdd} v(xcore.x_r13_c2.qb)=0 v(xcore.x_r13_c3.q)={vdd} v(xcore.x_r13_c3.qb)=0
.ic v(xcore.x_r14_c0.q)={vdd} v(xcore.x_r14_c0.qb)=0 v(xcore.x_r14_c1.q)={vdd} v(xcore.x_r14_c1.qb)=0 v(xcore.x_r14_c2.q)={vdd} v(xcore.x_r14_c2.qb)=0 v(xcore.x_r14_c3.q)={vdd} v(xcore.x_r14_c3.qb)=0
.ic v(xcore.x_r15_c0.q)={vdd} v(xcore.x_r15_c0.qb)=0 v(xcore.x_r15_c1.q)=0 v(xcore.x_r15_c1.qb)={vdd} v(xcore.x_r15_c2.q)={vdd} v(xcore.x_r15_c2.qb)=0 v(xcore.x_r15_c3.q)={vdd} v(xcore.x_r15_c3.qb)=0

.save v(VDD) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rwl0) v(rwl15)
.save v(xcore.x_r0_c0.q) v(xcore.x_r0_c1.q) v(xcore.x_r0_c2.q) v(xcore.x_r0_c3.q)
.save v(xcore.x_r1_c0.q) v(xcore.x_r1_c1.q) v(xcore.x_r1_c2.q) v(xcore.x_r1_c3.q)
.save v(xcore.x_r2_c0.q) v(xcore.x_r2_c1.q) v(xcore.x_r2_c2.q) v(xcore.x_r2_c3.q)
.save v(xcore.x_r3_c0.q) v(xcore.x_r3_c1.q) v(xcore.x_r3_c2.q) v(xcore.x_r3_c3.q)
.save v(xcore.x_r4_c0.q) v(xcore.x_r4_c1.q) v(xcore.x_r4_c2.q) v(xcore.x_r4_c3.q)
.save v(xcore.x_r5_c0.q) v(xcore.x_r5_c1.q) v(xcore.x_r5_c2.q) v(xcore.x_r5_c3.q)
.save v(xcore.x_r6_c0.q) v(xcore.x_r6_c1.q) v(xcore.x_r6_c2.q) v(xcore.x_r6_c3.q)
.save v(xcore.x_r7_c0.q) v(xcore.x_r7_c1.q) v(xcore.x_r7_c2.q) v(xcore.x_r7_c3.q)
.save v(xcore.x_r8_c0.q) v(xcore.x_r8_c1.q) v(xcore.x_r8_c2.q) v(xcore.x_r8_c3.q)
.save v(xcore.x_r9_c0.q) v(xcore.x_r9_c1.q) v(xcore.x_r9_c2.q) v(xcore.x_r9_c3.q)
.save v(xcore.x_r10_c0.q) v(xcore.x_r10_c1.q) v(xcore.x_r10_c2.q) v(xcore.x_r10_c3.q)
.save v(xcore.x_r11_c0.q) v(xcore.x_r11_c1.q) v(xcore.x_r11_c2.q) v(xcore.x_r11_c3.q)
.save v(xcore.x_r12_c0.q) v(xcore.x_r12_c1.q) v(xcore.x_r12_c2.q) v(xcore.x_r12_c3.q)
.save v(xcore.x_r13_c0.q) v(xcore.x_r13_c1.q) v(xcore.x_r13_c2.q) v(xcore.x_r13_c3.q)
.save v(xcore.x_r14_c0.q) v(xcore.x_r14_c1.q) v(xcore.x_r14_c2.q) v(xcore.x_r14_c3.q)
.save v(xcore.x_r15_c0.q) v(xcore.x_r15_c1.q) v(xcore.x_r15_c2.q) v(xcore.x_r15_c3.q)

.control
tran 50p 268.75n
let vdd_run = v(VDD)[0]
let v10 = 0.1 * vdd_run
let v50 = 0.5 * vdd_run
let v90 = 0.9 * vdd_run

* bitlines before and after the pulse, after the hold and after the next precharge
* We take the read point 4 ns after the pulse ends, because the cells storing 1 recharge
* their read node from the bitline for about 3 ns after rwl falls, and that charge is part
* of the packet, not droop.
meas tran top0 find v(rbl0) at=212.9n
meas tran read0 find v(rbl0) at=220.3n
meas tran held0 find v(rbl0) at=262.3n
meas tran again0 find v(rbl0) at=268.7n
meas tran top1 find v(rbl1) at=212.9n
meas tran read1 find v(rbl1) at=220.3n
meas tran held1 find v(rbl1) at=262.3n
meas tran again1 find v(rbl1) at=268.7n
meas tran top2 find v(rbl2) at=212.9n
meas tran read2 find v(rbl2) at=220.3n
meas tran held2 find v(rbl2) at=262.3n
meas tran again2 find v(rbl2) at=268.7n
meas tran top3 find v(rbl3) at=212.9n
meas tran read3 find v(rbl3) at=220.3n
meas tran held3 find v(rbl3) at=262.3n
meas tran again3 find v(rbl3) at=268.7n

* read wordline edges, 10 to 90 percent
meas tran rise0 trig v(rwl0) val=$&v10 rise=1 targ v(rwl0) val=$&v90 rise=1
meas tran fall0 trig v(rwl0) val=$&v90 fall=1 targ v(rwl0) val=$&v10 fall=1
meas tran rise15 trig v(rwl15) val=$&v10 rise=1 targ v(rwl15) val=$&v90 rise=1
meas tran fall15 trig v(rwl15) val=$&v90 fall=1 targ v(rwl15) val=$&v10 fall=1

* stored bits at the end
let last = length(time) - 1
let bit_errors = 0
let bit_errors = bit_errors + (v(xcore.x_r0_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r0_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r0_c2.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r0_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r1_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r1_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r1_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r1_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r2_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r2_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r2_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r2_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r3_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r3_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r3_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r3_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r4_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r4_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r4_c2.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r4_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r5_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r5_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r5_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r5_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r6_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r6_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r6_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r6_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r7_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r7_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r7_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r7_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r8_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r8_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r8_c2.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r8_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r9_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r9_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r9_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r9_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r10_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r10_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r10_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r10_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r11_c0.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r11_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r11_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r11_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r12_c0.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r12_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r12_c2.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r12_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r13_c0.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r13_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r13_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r13_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r14_c0.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r14_c1.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r14_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r14_c3.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r15_c0.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r15_c1.q)[last] lt v50)
let bit_errors = bit_errors + (v(xcore.x_r15_c2.q)[last] gt v50)
let bit_errors = bit_errors + (v(xcore.x_r15_c3.q)[last] gt v50)

let dv_cell_mv0 = 1000 * (top0 - read0) / 12
let dv_cell_mv1 = 1000 * (top1 - read1) / 8
let dv_cell_mv2 = 1000 * (top2 - read2) / 4
let zero_drop_mv = 1000 * (top3 - read3)
let droop_mv = 1000 * max(max(abs(read0 - held0), abs(read1 - held1)), max(abs(read2 - held2), abs(read3 - held3)))
let precharge_residual_mv = 1000 * (vdd_run - again0)
let rwl_rise_ps = 1e12 * max(rise0, rise15)
let rwl_fall_ps = 1e12 * max(fall0, fall15)
echo "dv_cell_mv0 = $&dv_cell_mv0"
echo "dv_cell_mv1 = $&dv_cell_mv1"
echo "dv_cell_mv2 = $&dv_cell_mv2"
echo "zero_drop_mv = $&zero_drop_mv"
echo "droop_mv = $&droop_mv"
echo "bit_errors = $&bit_errors"
echo "precharge_residual_mv = $&precharge_residual_mv"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "rwl_fall_ps = $&rwl_fall_ps"
.endc
.end
