* ABECOL 16 x 4 array with precharge and bitline capacitors

.subckt abecol_core wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre VDD VSS

* cells, row i column j
x_r0_c0 wwl0 wbl0 wblb0 rwl0 rbl0 VDD VSS abecol_bitcell
x_r0_c1 wwl0 wbl1 wblb1 rwl0 rbl1 VDD VSS abecol_bitcell
x_r0_c2 wwl0 wbl2 wblb2 rwl0 rbl2 VDD VSS abecol_bitcell
x_r0_c3 wwl0 wbl3 wblb3 rwl0 rbl3 VDD VSS abecol_bitcell

x_r1_c0 wwl1 wbl0 wblb0 rwl1 rbl0 VDD VSS abecol_bitcell
x_r1_c1 wwl1 wbl1 wblb1 rwl1 rbl1 VDD VSS abecol_bitcell
x_r1_c2 wwl1 wbl2 wblb2 rwl1 rbl2 VDD VSS abecol_bitcell
x_r1_c3 wwl1 wbl3 wblb3 rwl1 rbl3 VDD VSS abecol_bitcell

x_r2_c0 wwl2 wbl0 wblb0 rwl2 rbl0 VDD VSS abecol_bitcell
x_r2_c1 wwl2 wbl1 wblb1 rwl2 rbl1 VDD VSS abecol_bitcell
x_r2_c2 wwl2 wbl2 wblb2 rwl2 rbl2 VDD VSS abecol_bitcell
x_r2_c3 wwl2 wbl3 wblb3 rwl2 rbl3 VDD VSS abecol_bitcell

x_r3_c0 wwl3 wbl0 wblb0 rwl3 rbl0 VDD VSS abecol_bitcell
x_r3_c1 wwl3 wbl1 wblb1 rwl3 rbl1 VDD VSS abecol_bitcell
x_r3_c2 wwl3 wbl2 wblb2 rwl3 rbl2 VDD VSS abecol_bitcell
x_r3_c3 wwl3 wbl3 wblb3 rwl3 rbl3 VDD VSS abecol_bitcell

x_r4_c0 wwl4 wbl0 wblb0 rwl4 rbl0 VDD VSS abecol_bitcell
x_r4_c1 wwl4 wbl1 wblb1 rwl4 rbl1 VDD VSS abecol_bitcell
x_r4_c2 wwl4 wbl2 wblb2 rwl4 rbl2 VDD VSS abecol_bitcell
x_r4_c3 wwl4 wbl3 wblb3 rwl4 rbl3 VDD VSS abecol_bitcell

x_r5_c0 wwl5 wbl0 wblb0 rwl5 rbl0 VDD VSS abecol_bitcell
x_r5_c1 wwl5 wbl1 wblb1 rwl5 rbl1 VDD VSS abecol_bitcell
x_r5_c2 wwl5 wbl2 wblb2 rwl5 rbl2 VDD VSS abecol_bitcell
x_r5_c3 wwl5 wbl3 wblb3 rwl5 rbl3 VDD VSS abecol_bitcell

x_r6_c0 wwl6 wbl0 wblb0 rwl6 rbl0 VDD VSS abecol_bitcell
x_r6_c1 wwl6 wbl1 wblb1 rwl6 rbl1 VDD VSS abecol_bitcell
x_r6_c2 wwl6 wbl2 wblb2 rwl6 rbl2 VDD VSS abecol_bitcell
x_r6_c3 wwl6 wbl3 wblb3 rwl6 rbl3 VDD VSS abecol_bitcell

x_r7_c0 wwl7 wbl0 wblb0 rwl7 rbl0 VDD VSS abecol_bitcell
x_r7_c1 wwl7 wbl1 wblb1 rwl7 rbl1 VDD VSS abecol_bitcell
x_r7_c2 wwl7 wbl2 wblb2 rwl7 rbl2 VDD VSS abecol_bitcell
x_r7_c3 wwl7 wbl3 wblb3 rwl7 rbl3 VDD VSS abecol_bitcell

x_r8_c0 wwl8 wbl0 wblb0 rwl8 rbl0 VDD VSS abecol_bitcell
x_r8_c1 wwl8 wbl1 wblb1 rwl8 rbl1 VDD VSS abecol_bitcell
x_r8_c2 wwl8 wbl2 wblb2 rwl8 rbl2 VDD VSS abecol_bitcell
x_r8_c3 wwl8 wbl3 wblb3 rwl8 rbl3 VDD VSS abecol_bitcell

x_r9_c0 wwl9 wbl0 wblb0 rwl9 rbl0 VDD VSS abecol_bitcell
x_r9_c1 wwl9 wbl1 wblb1 rwl9 rbl1 VDD VSS abecol_bitcell
x_r9_c2 wwl9 wbl2 wblb2 rwl9 rbl2 VDD VSS abecol_bitcell
x_r9_c3 wwl9 wbl3 wblb3 rwl9 rbl3 VDD VSS abecol_bitcell

x_r10_c0 wwl10 wbl0 wblb0 rwl10 rbl0 VDD VSS abecol_bitcell
x_r10_c1 wwl10 wbl1 wblb1 rwl10 rbl1 VDD VSS abecol_bitcell
x_r10_c2 wwl10 wbl2 wblb2 rwl10 rbl2 VDD VSS abecol_bitcell
x_r10_c3 wwl10 wbl3 wblb3 rwl10 rbl3 VDD VSS abecol_bitcell

x_r11_c0 wwl11 wbl0 wblb0 rwl11 rbl0 VDD VSS abecol_bitcell
x_r11_c1 wwl11 wbl1 wblb1 rwl11 rbl1 VDD VSS abecol_bitcell
x_r11_c2 wwl11 wbl2 wblb2 rwl11 rbl2 VDD VSS abecol_bitcell
x_r11_c3 wwl11 wbl3 wblb3 rwl11 rbl3 VDD VSS abecol_bitcell

x_r12_c0 wwl12 wbl0 wblb0 rwl12 rbl0 VDD VSS abecol_bitcell
x_r12_c1 wwl12 wbl1 wblb1 rwl12 rbl1 VDD VSS abecol_bitcell
x_r12_c2 wwl12 wbl2 wblb2 rwl12 rbl2 VDD VSS abecol_bitcell
x_r12_c3 wwl12 wbl3 wblb3 rwl12 rbl3 VDD VSS abecol_bitcell

x_r13_c0 wwl13 wbl0 wblb0 rwl13 rbl0 VDD VSS abecol_bitcell
x_r13_c1 wwl13 wbl1 wblb1 rwl13 rbl1 VDD VSS abecol_bitcell
x_r13_c2 wwl13 wbl2 wblb2 rwl13 rbl2 VDD VSS abecol_bitcell
x_r13_c3 wwl13 wbl3 wblb3 rwl13 rbl3 VDD VSS abecol_bitcell

x_r14_c0 wwl14 wbl0 wblb0 rwl14 rbl0 VDD VSS abecol_bitcell
x_r14_c1 wwl14 wbl1 wblb1 rwl14 rbl1 VDD VSS abecol_bitcell
x_r14_c2 wwl14 wbl2 wblb2 rwl14 rbl2 VDD VSS abecol_bitcell
x_r14_c3 wwl14 wbl3 wblb3 rwl14 rbl3 VDD VSS abecol_bitcell

x_r15_c0 wwl15 wbl0 wblb0 rwl15 rbl0 VDD VSS abecol_bitcell
x_r15_c1 wwl15 wbl1 wblb1 rwl15 rbl1 VDD VSS abecol_bitcell
x_r15_c2 wwl15 wbl2 wblb2 rwl15 rbl2 VDD VSS abecol_bitcell
x_r15_c3 wwl15 wbl3 wblb3 rwl15 rbl3 VDD VSS abecol_bitcell

* dummy edge rows, wordlines tied off
x_dummy_bottom_c0 VSS wbl0 wblb0 VSS rbl0 VDD VSS abecol_bitcell
x_dummy_bottom_c1 VSS wbl1 wblb1 VSS rbl1 VDD VSS abecol_bitcell
x_dummy_bottom_c2 VSS wbl2 wblb2 VSS rbl2 VDD VSS abecol_bitcell
x_dummy_bottom_c3 VSS wbl3 wblb3 VSS rbl3 VDD VSS abecol_bitcell
x_dummy_top_c0 VSS wbl0 wblb0 VSS rbl0 VDD VSS abecol_bitcell
x_dummy_top_c1 VSS wbl1 wblb1 VSS rbl1 VDD VSS abecol_bitcell
x_dummy_top_c2 VSS wbl2 wblb2 VSS rbl2 VDD VSS abecol_bitcell
x_dummy_top_c3 VSS wbl3 wblb3 VSS rbl3 VDD VSS abecol_bitcell

* precharge, pre is active high
XMpre_n pre_b pre VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns the four precharge devices off
XMpre_p pre_b pre VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns them on, about 0.2 ns into 25 fF
XMpc0 rbl0 pre_b VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; R_on 0.53 kohm at slow, under the 0.7 kohm budget
XMpc1 rbl1 pre_b VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; R_on 0.53 kohm at slow, under the 0.7 kohm budget
XMpc2 rbl2 pre_b VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; R_on 0.53 kohm at slow, under the 0.7 kohm budget
XMpc3 rbl3 pre_b VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; R_on 0.53 kohm at slow, under the 0.7 kohm budget

* integrating capacitors, about 1 pF each
XC0 rbl0 VSS cap_cmim w=25.8u l=25.8u
XC1 rbl1 VSS cap_cmim w=25.8u l=25.8u
XC2 rbl2 VSS cap_cmim w=25.8u l=25.8u
XC3 rbl3 VSS cap_cmim w=25.8u l=25.8u

.ends abecol_core
