* ABECOL row drivers

* one row: read wordline gate and write wordline buffer
.subckt abecol_rows_row x open wwl_in rwl wwl VDD VSS

* rwl = x and open
XMna rsel open s1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; two in series, open next to the output because x settles first
XMnb s1 x VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; two in series, light load on x
XMpa rsel x VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives the rwl inverter (16 um of gate), sharp input edge at slow
XMpb rsel open VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same
XMrn rwl rsel VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rwl fall about 70 ps at slow into 4 read gates (40 fF) and wire
XMrp rwl rsel VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; rwl rise about 65 ps at slow, close to the fall

* write wordline buffer
XMwn wwlb wwl_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input stage, light load on the logic
XMwp wwlb wwl_in VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input stage
XMwdn wwl wwlb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 access gates and wire
XMwdp wwl wwlb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wordline rise far inside a half-clock
.ends abecol_rows_row

.subckt abecol_rows x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 pulse hold pre wwl_in0 wwl_in1 wwl_in2 wwl_in3 wwl_in4 wwl_in5 wwl_in6 wwl_in7 wwl_in8 wwl_in9 wwl_in10 wwl_in11 wwl_in12 wwl_in13 wwl_in14 wwl_in15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS

* open = pulse and hold and not pre, shared by all rows
XMpre_n pre_b pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pre settles long before hold
XMpre_p pre_b pre VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XMon_a open_b pulse s1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series, pulse next to the output for the fastest edge
XMon_b s1 hold s2 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series
XMon_c s2 pre_b VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series drive the 30 um open buffer
XMop_a open_b pulse VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 um of gate on the pulse generator's 2 um output stage
XMop_b open_b hold VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one pull-up at a time switches
XMop_c open_b pre_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one pull-up at a time switches
XMo_n open open_b VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 16 NAND inputs (220 fF) and wire, 170 ps edges at slow
XMo_p open open_b VDD VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; twice the NMOS for equal edges

* estimated wire load, 16 rows at about 8 um pitch, 130 um x 0.2 fF/um
cw_open open VSS 26f

* rows
x_row0 x0 open wwl_in0 rwl0 wwl0 VDD VSS abecol_rows_row
x_row1 x1 open wwl_in1 rwl1 wwl1 VDD VSS abecol_rows_row
x_row2 x2 open wwl_in2 rwl2 wwl2 VDD VSS abecol_rows_row
x_row3 x3 open wwl_in3 rwl3 wwl3 VDD VSS abecol_rows_row
x_row4 x4 open wwl_in4 rwl4 wwl4 VDD VSS abecol_rows_row
x_row5 x5 open wwl_in5 rwl5 wwl5 VDD VSS abecol_rows_row
x_row6 x6 open wwl_in6 rwl6 wwl6 VDD VSS abecol_rows_row
x_row7 x7 open wwl_in7 rwl7 wwl7 VDD VSS abecol_rows_row
x_row8 x8 open wwl_in8 rwl8 wwl8 VDD VSS abecol_rows_row
x_row9 x9 open wwl_in9 rwl9 wwl9 VDD VSS abecol_rows_row
x_row10 x10 open wwl_in10 rwl10 wwl10 VDD VSS abecol_rows_row
x_row11 x11 open wwl_in11 rwl11 wwl11 VDD VSS abecol_rows_row
x_row12 x12 open wwl_in12 rwl12 wwl12 VDD VSS abecol_rows_row
x_row13 x13 open wwl_in13 rwl13 wwl13 VDD VSS abecol_rows_row
x_row14 x14 open wwl_in14 rwl14 wwl14 VDD VSS abecol_rows_row
x_row15 x15 open wwl_in15 rwl15 wwl15 VDD VSS abecol_rows_row

.ends abecol_rows
