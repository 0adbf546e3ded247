ABECOL model bench: read bitlines of the drawn core, their capacitance, precharge step, droop and charge sharing into vin
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/abecol_flash.sp
* KLU gives the same waveforms in less time
.option klu

vvdd vdd 0 {vdd}
vvss vss 0 0

* Precharge until 6.225 ns, then hold. Columns 0 and 1 store 1 in every row and
* columns 2 and 3 store 0; the dummy rows hold 1 in every column.
vpre pre_src 0 pwl(0 {vdd} 6.225n {vdd} 6.275n 0)
vhold hold_src 0 pwl(0 0 6.25n 0 6.3n {vdd})
rpre pre_src pre 500
rhold hold_src hold 500

* row drivers and write drivers idle
vidle idle_src 0 0
ridle idle_src idle 500
xrows idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle hold pre
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss abecol_rows
xwrite idle idle idle idle idle wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 vdd vss abecol_write

xcore wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre vdd vss abecol_core

.ic v(xcore.x_r0_c0_q)={vdd} v(xcore.x_r0_c0_qb)=0
+ v(xcore.x_r0_c1_q)={vdd} v(xcore.x_r0_c1_qb)=0
+ v(xcore.x_r0_c2_q)=0 v(xcore.x_r0_c2_qb)={vdd}
+ v(xcore.x_r0_c3_q)=0 v(xcore.x_r0_c3_qb)={vdd}
+ v(xcore.x_r1_c0_q)={vdd} v(xcore.x_r1_c0_qb)=0
+ v(xcore.x_r1_c1_q)={vdd} v(xcore.x_r1_c1_qb)=0
+ v(xcore.x_r1_c2_q)=0 v(xcore.x_r1_c2_qb)={vdd}
+ v(xcore.x_r1_c3_q)=0 v(xcore.x_r1_c3_qb)={vdd}
+ v(xcore.x_r2_c0_q)={vdd} v(xcore.x_r2_c0_qb)=0
+ v(xcore.x_r2_c1_q)={vdd} v(xcore.x_r2_c1_qb)=0
+ v(xcore.x_r2_c2_q)=0 v(xcore.x_r2_c2_qb)={vdd}
+ v(xcore.x_r2_c3_q)=0 v(xcore.x_r2_c3_qb)={vdd}
+ v(xcore.x_r3_c0_q)={vdd} v(xcore.x_r3_c0_qb)=0
+ v(xcore.x_r3_c1_q)={vdd} v(xcore.x_r3_c1_qb)=0
+ v(xcore.x_r3_c2_q)=0 v(xcore.x_r3_c2_qb)={vdd}
+ v(xcore.x_r3_c3_q)=0 v(xcore.x_r3_c3_qb)={vdd}
+ v(xcore.x_r4_c0_q)={vdd} v(xcore.x_r4_c0_qb)=0
+ v(xcore.x_r4_c1_q)={vdd} v(xcore.x_r4_c1_qb)=0
+ v(xcore.x_r4_c2_q)=0 v(xcore.x_r4_c2_qb)={vdd}
+ v(xcore.x_r4_c3_q)=0 v(xcore.x_r4_c3_qb)={vdd}
+ v(xcore.x_r5_c0_q)={vdd} v(xcore.x_r5_c0_qb)=0
+ v(xcore.x_r5_c1_q)={vdd} v(xcore.x_r5_c1_qb)=0
+ v(xcore.x_r5_c2_q)=0 v(xcore.x_r5_c2_qb)={vdd}
+ v(xcore.x_r5_c3_q)=0 v(xcore.x_r5_c3_qb)={vdd}
+ v(xcore.x_r6_c0_q)={vdd} v(xcore.x_r6_c0_qb)=0
+ v(xcore.x_r6_c1_q)={vdd} v(xcore.x_r6_c1_qb)=0
+ v(xcore.x_r6_c2_q)=0 v(xcore.x_r6_c2_qb)={vdd}
+ v(xcore.x_r6_c3_q)=0 v(xcore.x_r6_c3_qb)={vdd}
+ v(xcore.x_r7_c0_q)={vdd} v(xcore.x_r7_c0_qb)=0
+ v(xcore.x_r7_c1_q)={vdd} v(xcore.x_r7_c1_qb)=0
+ v(xcore.x_r7_c2_q)=0 v(xcore.x_r7_c2_qb)={vdd}
+ v(xcore.x_r7_c3_q)=0 v(xcore.x_r7_c3_qb)={vdd}
+ v(xcore.x_r8_c0_q)={vdd} v(xcore.x_r8_c0_qb)=0
+ v(xcore.x_r8_c1_q)={vdd} v(xcore.x_r8_c1_qb)=0
+ v(xcore.x_r8_c2_q)=0 v(xcore.x_r8_c2_qb)={vdd}
+ v(xcore.x_r8_c3_q)=0 v(xcore.x_r8_c3_qb)={vdd}
+ v(xcore.x_r9_c0_q)={vdd} v(xcore.x_r9_c0_qb)=0
+ v(xcore.x_r9_c1_q)={vdd} v(xcore.x_r9_c1_qb)=0
+ v(xcore.x_r9_c2_q)=0 v(xcore.x_r9_c2_qb)={vdd}
+ v(xcore.x_r9_c3_q)=0 v(xcore.x_r9_c3_qb)={vdd}
+ v(xcore.x_r10_c0_q)={vdd} v(xcore.x_r10_c0_qb)=0
+ v(xcore.x_r10_c1_q)={vdd} v(xcore.x_r10_c1_qb)=0
+ v(xcore.x_r10_c2_q)=0 v(xcore.x_r10_c2_qb)={vdd}
+ v(xcore.x_r10_c3_q)=0 v(xcore.x_r10_c3_qb)={vdd}
+ v(xcore.x_r11_c0_q)={vdd} v(xcore.x_r11_c0_qb)=0
+ v(xcore.x_r11_c1_q)={vdd} v(xcore.x_r11_c1_qb)=0
+ v(xcore.x_r11_c2_q)=0 v(xcore.x_r11_c2_qb)={vdd}
+ v(xcore.x_r11_c3_q)=0 v(xcore.x_r11_c3_qb)={vdd}
+ v(xcore.x_r12_c0_q)={vdd} v(xcore.x_r12_c0_qb)=0
+ v(xcore.x_r12_c1_q)={vdd} v(xcore.x_r12_c1_qb)=0
+ v(xcore.x_r12_c2_q)=0 v(xcore.x_r12_c2_qb)={vdd}
+ v(xcore.x_r12_c3_q)=0 v(xcore.x_r12_c3_qb)={vdd}
+ v(xcore.x_r13_c0_q)={vdd} v(xcore.x_r13_c0_qb)=0
+ v(xcore.x_r13_c1_q)={vdd} v(xcore.x_r13_c1_qb)=0
+ v(xcore.x_r13_c2_q)=0 v(xcore.x_r13_c2_qb)={vdd}
+ v(xcore.x_r13_c3_q)=0 v(xcore.x_r13_c3_qb)={vdd}
+ v(xcore.x_r14_c0_q)={vdd} v(xcore.x_r14_c0_qb)=0
+ v(xcore.x_r14_c1_q)={vdd} v(xcore.x_r14_c1_qb)=0
+ v(xcore.x_r14_c2_q)=0 v(xcore.x_r14_c2_qb)={vdd}
+ v(xcore.x_r14_c3_q)=0 v(xcore.x_r14_c3_qb)={vdd}
+ v(xcore.x_r15_c0_q)={vdd} v(xcore.x_r15_c0_qb)=0
+ v(xcore.x_r15_c1_q)={vdd} v(xcore.x_r15_c1_qb)=0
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

* Test currents from 12.5 ns for 14 ns, proportional to the supply. Columns 0
* and 2 fall past 0.4 VDD at every corner, for the capacitance; columns 1 and 3
* stop just past count 16 and near count 7, for the charge sharing.
idraw0 rbl0 0 pwl(0 0 12.5n 0 12.55n {vdd*64u} 26.5n {vdd*64u} 26.55n 0)
idraw1 rbl1 0 pwl(0 0 12.5n 0 12.55n {vdd*40u} 26.5n {vdd*40u} 26.55n 0)
idraw2 rbl2 0 pwl(0 0 12.5n 0 12.55n {vdd*64u} 26.5n {vdd*64u} 26.55n 0)
idraw3 rbl3 0 pwl(0 0 12.5n 0 12.55n {vdd*16u} 26.5n {vdd*16u} 26.55n 0)

* Columns connected in turn from 28.125 ns, each for one half-clock after a
* half-clock of vin reset, the comparators left unstrobed. vin is read where
* the strobe would rise.
vsel0 sel0_src 0 pwl(0 0 28.125n 0 28.175n {vdd} 31.25n {vdd} 31.3n 0)
vsel1 sel1_src 0 pwl(0 0 34.375n 0 34.425n {vdd} 37.5n {vdd} 37.55n 0)
vsel2 sel2_src 0 pwl(0 0 40.625n 0 40.675n {vdd} 43.75n {vdd} 43.8n 0)
vsel3 sel3_src 0 pwl(0 0 46.875n 0 46.925n {vdd} 50n {vdd} 50.05n 0)
rsel0 sel0_src sel0 300
rsel1 sel1_src sel1 300
rsel2 sel2_src sel2 300
rsel3 sel3_src sel3 300
vcmp cmp_src 0 0
rcmp cmp_src cmp 300

xmux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin vdd vss abecol_mux
xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 vdd vss abecol_flash

* logic inputs and 50 um of wire on each code line
ctherm0 therm0 vss 12f
ctherm1 therm1 vss 12f
ctherm2 therm2 vss 12f
ctherm3 therm3 vss 12f
ctherm4 therm4 vss 12f
ctherm5 therm5 vss 12f
ctherm6 therm6 vss 12f
ctherm7 therm7 vss 12f
ctherm8 therm8 vss 12f
ctherm9 therm9 vss 12f
ctherm10 therm10 vss 12f
ctherm11 therm11 vss 12f
ctherm12 therm12 vss 12f
ctherm13 therm13 vss 12f
ctherm14 therm14 vss 12f
ctherm15 therm15 vss 12f

.save v(vdd) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(vin) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3)
+ v(xflash.tap4) v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(xflash.tap8) v(xflash.tap9)
+ v(xflash.tap10) v(xflash.tap11) v(xflash.tap12) v(xflash.tap13) v(xflash.tap14) v(xflash.tap15)
+ v(xflash.tap16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 50n 0 100p
wrdata bitline.txt v(vdd) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(vin) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3)
+ v(xflash.tap4) v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(xflash.tap8) v(xflash.tap9)
+ v(xflash.tap10) v(xflash.tap11) v(xflash.tap12) v(xflash.tap13) v(xflash.tap14) v(xflash.tap15)
+ v(xflash.tap16)
.endc
.end
