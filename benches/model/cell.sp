ABECOL model bench: one row of the drawn core on held bitlines, packet and refill against bitline level and trim code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* KLU gives the same waveforms in less time
.option klu

vvdd vdd 0 {vdd}
vvss vss 0 0

* Cycles of 4 half-clocks: precharge in half-clocks 0 and 1, hold in 2 and 3.
* Cycle 0 starts from the operating point and opens row 1, which stores 0, for
* the small charge of an open zero. Cycles 1 to 5 open row 0, which stores 1,
* at trim codes 0, 1, 2, 4 and 8: the trim is binary-weighted, so the other
* codes follow from these. Codes and bitline levels change 1 ns into the
* precharge, input bits at the falling edge that starts half-clock 1.
vpre pre_src 0 pulse({vdd} 0 6.225n 50p 50p 6.2n 12.5n)
vhold hold_src 0 pulse(0 {vdd} 6.25n 50p 50p 6.2n 12.5n)
rpre pre_src pre 500
rhold hold_src hold 500

vtrim0 trim0_src 0 pwl(0 0 26n 0 26.05n {vdd} 38.5n {vdd} 38.55n 0)
vtrim1 trim1_src 0 pwl(0 0 38.5n 0 38.55n {vdd} 51n {vdd} 51.05n 0)
vtrim2 trim2_src 0 pwl(0 0 51n 0 51.05n {vdd} 63.5n {vdd} 63.55n 0)
vtrim3 trim3_src 0 pwl(0 {vdd} 13.5n {vdd} 13.55n 0 63.5n 0 63.55n {vdd})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

vx0 x0_src 0 pwl(0 0 15.625n 0 15.675n {vdd})
vx1 x1_src 0 pwl(0 {vdd} 15.625n {vdd} 15.675n 0)
rx0 x0_src x0 500
rx1 x1_src x1 500

xpgen hold pre trim0 trim1 trim2 trim3 pulse vdd vss abecol_pgen

* write port idle, the precharge held off: the bitline sources do its work
vidle idle_src 0 0
ridle idle_src idle 500
xrows x0 x1 idle idle idle idle idle idle idle idle idle idle idle idle idle idle pulse hold pre
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss abecol_rows
xwrite idle idle idle idle idle wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 vdd vss abecol_write

* row 0 stores 1 and every other row 0, the dummy rows 1
xcore wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 idle vdd vss abecol_core
.ic v(xcore.x_r0_c0_q)={vdd} v(xcore.x_r0_c0_qb)=0
+ v(xcore.x_r0_c1_q)={vdd} v(xcore.x_r0_c1_qb)=0
+ v(xcore.x_r0_c2_q)={vdd} v(xcore.x_r0_c2_qb)=0
+ v(xcore.x_r0_c3_q)={vdd} v(xcore.x_r0_c3_qb)=0
+ v(xcore.x_r1_c0_q)=0 v(xcore.x_r1_c0_qb)={vdd}
+ v(xcore.x_r1_c1_q)=0 v(xcore.x_r1_c1_qb)={vdd}
+ v(xcore.x_r1_c2_q)=0 v(xcore.x_r1_c2_qb)={vdd}
+ v(xcore.x_r1_c3_q)=0 v(xcore.x_r1_c3_qb)={vdd}
+ v(xcore.x_r2_c0_q)=0 v(xcore.x_r2_c0_qb)={vdd}
+ v(xcore.x_r2_c1_q)=0 v(xcore.x_r2_c1_qb)={vdd}
+ v(xcore.x_r2_c2_q)=0 v(xcore.x_r2_c2_qb)={vdd}
+ v(xcore.x_r2_c3_q)=0 v(xcore.x_r2_c3_qb)={vdd}
+ v(xcore.x_r3_c0_q)=0 v(xcore.x_r3_c0_qb)={vdd}
+ v(xcore.x_r3_c1_q)=0 v(xcore.x_r3_c1_qb)={vdd}
+ v(xcore.x_r3_c2_q)=0 v(xcore.x_r3_c2_qb)={vdd}
+ v(xcore.x_r3_c3_q)=0 v(xcore.x_r3_c3_qb)={vdd}
+ v(xcore.x_r4_c0_q)=0 v(xcore.x_r4_c0_qb)={vdd}
+ v(xcore.x_r4_c1_q)=0 v(xcore.x_r4_c1_qb)={vdd}
+ v(xcore.x_r4_c2_q)=0 v(xcore.x_r4_c2_qb)={vdd}
+ v(xcore.x_r4_c3_q)=0 v(xcore.x_r4_c3_qb)={vdd}
+ v(xcore.x_r5_c0_q)=0 v(xcore.x_r5_c0_qb)={vdd}
+ v(xcore.x_r5_c1_q)=0 v(xcore.x_r5_c1_qb)={vdd}
+ v(xcore.x_r5_c2_q)=0 v(xcore.x_r5_c2_qb)={vdd}
+ v(xcore.x_r5_c3_q)=0 v(xcore.x_r5_c3_qb)={vdd}
+ v(xcore.x_r6_c0_q)=0 v(xcore.x_r6_c0_qb)={vdd}
+ v(xcore.x_r6_c1_q)=0 v(xcore.x_r6_c1_qb)={vdd}
+ v(xcore.x_r6_c2_q)=0 v(xcore.x_r6_c2_qb)={vdd}
+ v(xcore.x_r6_c3_q)=0 v(xcore.x_r6_c3_qb)={vdd}
+ v(xcore.x_r7_c0_q)=0 v(xcore.x_r7_c0_qb)={vdd}
+ v(xcore.x_r7_c1_q)=0 v(xcore.x_r7_c1_qb)={vdd}
+ v(xcore.x_r7_c2_q)=0 v(xcore.x_r7_c2_qb)={vdd}
+ v(xcore.x_r7_c3_q)=0 v(xcore.x_r7_c3_qb)={vdd}
+ v(xcore.x_r8_c0_q)=0 v(xcore.x_r8_c0_qb)={vdd}
+ v(xcore.x_r8_c1_q)=0 v(xcore.x_r8_c1_qb)={vdd}
+ v(xcore.x_r8_c2_q)=0 v(xcore.x_r8_c2_qb)={vdd}
+ v(xcore.x_r8_c3_q)=0 v(xcore.x_r8_c3_qb)={vdd}
+ v(xcore.x_r9_c0_q)=0 v(xcore.x_r9_c0_qb)={vdd}
+ v(xcore.x_r9_c1_q)=0 v(xcore.x_r9_c1_qb)={vdd}
+ v(xcore.x_r9_c2_q)=0 v(xcore.x_r9_c2_qb)={vdd}
+ v(xcore.x_r9_c3_q)=0 v(xcore.x_r9_c3_qb)={vdd}
+ v(xcore.x_r10_c0_q)=0 v(xcore.x_r10_c0_qb)={vdd}
+ v(xcore.x_r10_c1_q)=0 v(xcore.x_r10_c1_qb)={vdd}
+ v(xcore.x_r10_c2_q)=0 v(xcore.x_r10_c2_qb)={vdd}
+ v(xcore.x_r10_c3_q)=0 v(xcore.x_r10_c3_qb)={vdd}
+ v(xcore.x_r11_c0_q)=0 v(xcore.x_r11_c0_qb)={vdd}
+ v(xcore.x_r11_c1_q)=0 v(xcore.x_r11_c1_qb)={vdd}
+ v(xcore.x_r11_c2_q)=0 v(xcore.x_r11_c2_qb)={vdd}
+ v(xcore.x_r11_c3_q)=0 v(xcore.x_r11_c3_qb)={vdd}
+ v(xcore.x_r12_c0_q)=0 v(xcore.x_r12_c0_qb)={vdd}
+ v(xcore.x_r12_c1_q)=0 v(xcore.x_r12_c1_qb)={vdd}
+ v(xcore.x_r12_c2_q)=0 v(xcore.x_r12_c2_qb)={vdd}
+ v(xcore.x_r12_c3_q)=0 v(xcore.x_r12_c3_qb)={vdd}
+ v(xcore.x_r13_c0_q)=0 v(xcore.x_r13_c0_qb)={vdd}
+ v(xcore.x_r13_c1_q)=0 v(xcore.x_r13_c1_qb)={vdd}
+ v(xcore.x_r13_c2_q)=0 v(xcore.x_r13_c2_qb)={vdd}
+ v(xcore.x_r13_c3_q)=0 v(xcore.x_r13_c3_qb)={vdd}
+ v(xcore.x_r14_c0_q)=0 v(xcore.x_r14_c0_qb)={vdd}
+ v(xcore.x_r14_c1_q)=0 v(xcore.x_r14_c1_qb)={vdd}
+ v(xcore.x_r14_c2_q)=0 v(xcore.x_r14_c2_qb)={vdd}
+ v(xcore.x_r14_c3_q)=0 v(xcore.x_r14_c3_qb)={vdd}
+ v(xcore.x_r15_c0_q)=0 v(xcore.x_r15_c0_qb)={vdd}
+ v(xcore.x_r15_c1_q)=0 v(xcore.x_r15_c1_qb)={vdd}
+ v(xcore.x_r15_c2_q)=0 v(xcore.x_r15_c2_qb)={vdd}
+ v(xcore.x_r15_c3_q)=0 v(xcore.x_r15_c3_qb)={vdd}
+ v(xcore.x_dummy_bottom_c0_q)={vdd} v(xcore.x_dummy_bottom_c0_qb)=0
+ v(xcore.x_dummy_bottom_c1_q)={vdd} v(xcore.x_dummy_bottom_c1_qb)=0
+ v(xcore.x_dummy_bottom_c2_q)={vdd} v(xcore.x_dummy_bottom_c2_qb)=0
+ v(xcore.x_dummy_bottom_c3_q)={vdd} v(xcore.x_dummy_bottom_c3_qb)=0
+ v(xcore.x_dummy_top_c0_q)={vdd} v(xcore.x_dummy_top_c0_qb)=0
+ v(xcore.x_dummy_top_c1_q)={vdd} v(xcore.x_dummy_top_c1_qb)=0
+ v(xcore.x_dummy_top_c2_q)={vdd} v(xcore.x_dummy_top_c2_qb)=0
+ v(xcore.x_dummy_top_c3_q)={vdd} v(xcore.x_dummy_top_c3_qb)=0

* Each bitline is held by a source, which measures the charge its cells take.
* Bitline 0 stays at VDD as the reference for the others.
vbl0 rbl0 0 {vdd}
vbl1 rbl1 0 pwl(0 {vdd} 13.5n {vdd} 13.55n {0.95*vdd} 26n {0.95*vdd} 26.05n {0.9*vdd} 38.5n {0.9*vdd} 38.55n {0.85*vdd} 51n {0.85*vdd} 51.05n {0.82*vdd} 63.5n {0.82*vdd} 63.55n {0.79*vdd})
vbl2 rbl2 0 pwl(0 {vdd} 13.5n {vdd} 13.55n {0.76*vdd} 26n {0.76*vdd} 26.05n {0.73*vdd} 38.5n {0.73*vdd} 38.55n {0.7*vdd} 51n {0.7*vdd} 51.05n {0.65*vdd} 63.5n {0.65*vdd} 63.55n {0.6*vdd})
vbl3 rbl3 0 pwl(0 {vdd} 13.5n {vdd} 13.55n {0.55*vdd} 26n {0.55*vdd} 26.05n {0.5*vdd} 38.5n {0.5*vdd} 38.55n {0.45*vdd} 51n {0.45*vdd} 51.05n {0.4*vdd} 63.5n {0.4*vdd} 63.55n {0.82*vdd})

* A bitcell with its read wordline held open and its own supply, for the DC
* read current and its sensitivity to the stored level. Its write wordline
* stays open on wbl high and wblb low, so the operating point can't find the
* other state or the latch's balance point.
vcell vdd_cell 0 {vdd}
vword word_src 0 {vdd}
rword word_src word 500
vbl_dc rbl_dc 0 {vdd}
xcell_dc word vdd_cell vss word rbl_dc vdd_cell vss abecol_bitcell

.save v(vdd) v(hold) v(pulse) v(rwl0) v(rwl1) v(rbl1) v(rbl2) v(rbl3) i(vbl0) i(vbl1) i(vbl2) i(vbl3) i(vbl_dc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC read current at VDD, and with the stored level 5 mV either side; each
* operating point is a new plot, so every figure is printed at once
op
let dc_current = -i(vbl_dc)
echo "dc_current = $&dc_current"
let up = v(vdd) + 5m
let down = v(vdd) - 5m
set supply_volts = "$&v(vdd)"
set up_volts = "$&up"
set down_volts = "$&down"
alter vcell dc = $up_volts
op
let dc_up = -i(vbl_dc)
echo "dc_current_up = $&dc_up"
alter vcell dc = $down_volts
op
let dc_down = -i(vbl_dc)
echo "dc_current_down = $&dc_down"
alter vcell dc = $supply_volts

* read current against the bitline level, wordline open
let low = 0.35 * v(vdd)
set low_volts = "$&low"
dc vbl_dc $supply_volts $low_volts -5m
let read_current = -i(vbl_dc)
wrdata cell_dc.txt read_current

tran 20p 75n 0 100p
wrdata cell.txt v(vdd) v(hold) v(pulse) v(rwl0) v(rwl1) v(rbl1) v(rbl2) v(rbl3) i(vbl0) i(vbl1) i(vbl2) i(vbl3)
.endc
.end
