* ABECOL row drivers

* one row: read wordline gate and write wordline buffer
.subckt abecol_rows_row x pulse_g hold_g pre_g wwl_in rwl wwl VDD VSS

* rwl = x and pulse and hold and not pre
XMna rsel pulse_g s1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series, pulse on top for the fastest edge
XMnb s1 hold_g s2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series
XMnc s2 pre_g s3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series
XMnd s3 x VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four in series
XMpa rsel pulse_g VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one pull-up at a time switches
XMpb rsel hold_g VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one pull-up at a time switches
XMpc rsel pre_g VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one pull-up at a time switches
XMpd rsel x VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one pull-up at a time switches
XMr1n r1 rsel VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; taper of about 3 from the NAND
XMr1p r1 rsel VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
XMr2n r2 r1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper of 3
XMr2p r2 r1 VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the NMOS
XMrn rwl r2 VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; rwl fall within 100 ps into 4 read gates (150 fF) and wire
XMrp rwl r2 VDD VDD sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u ; rwl rise within 100 ps

* write wordline buffer
XMwn wwlb wwl_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input stage, light load on the logic
XMwp wwlb wwl_in VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input stage
XMwdn wwl wwlb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 access gates and wire
XMwdp wwl wwlb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wordline rise far inside a half-clock
.ends abecol_rows_row

.subckt abecol_rows x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 pulse hold pre wwl_in0 wwl_in1 wwl_in2 wwl_in3 wwl_in4 wwl_in5 wwl_in6 wwl_in7 wwl_in8 wwl_in9 wwl_in10 wwl_in11 wwl_in12 wwl_in13 wwl_in14 wwl_in15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS

* shared phase buffers
XMpulse_n1 pulse_b pulse VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; first stage, light load on the pulse generator
XMpulse_p1 pulse_b pulse VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first stage
XMpulse_n2 pulse_g pulse_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 NAND inputs and wire
XMpulse_p2 pulse_g pulse_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges
XMhold_n1 hold_b hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; first stage
XMhold_p1 hold_b hold VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first stage
XMhold_n2 hold_g hold_b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 NAND inputs and wire
XMhold_p2 hold_g hold_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS
XMpre_n1 pre_g pre VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverts pre into 16 NAND inputs
XMpre_p1 pre_g pre VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS

* estimated wire loads, 16 rows at about 8 um pitch, 130 um x 0.2 fF/um
cw_pulse_g pulse_g VSS 26f
cw_hold_g hold_g VSS 26f
cw_pre_g pre_g VSS 26f

* rows
x_row0 x0 pulse_g hold_g pre_g wwl_in0 rwl0 wwl0 VDD VSS abecol_rows_row
x_row1 x1 pulse_g hold_g pre_g wwl_in1 rwl1 wwl1 VDD VSS abecol_rows_row
x_row2 x2 pulse_g hold_g pre_g wwl_in2 rwl2 wwl2 VDD VSS abecol_rows_row
x_row3 x3 pulse_g hold_g pre_g wwl_in3 rwl3 wwl3 VDD VSS abecol_rows_row
x_row4 x4 pulse_g hold_g pre_g wwl_in4 rwl4 wwl4 VDD VSS abecol_rows_row
x_row5 x5 pulse_g hold_g pre_g wwl_in5 rwl5 wwl5 VDD VSS abecol_rows_row
x_row6 x6 pulse_g hold_g pre_g wwl_in6 rwl6 wwl6 VDD VSS abecol_rows_row
x_row7 x7 pulse_g hold_g pre_g wwl_in7 rwl7 wwl7 VDD VSS abecol_rows_row
x_row8 x8 pulse_g hold_g pre_g wwl_in8 rwl8 wwl8 VDD VSS abecol_rows_row
x_row9 x9 pulse_g hold_g pre_g wwl_in9 rwl9 wwl9 VDD VSS abecol_rows_row
x_row10 x10 pulse_g hold_g pre_g wwl_in10 rwl10 wwl10 VDD VSS abecol_rows_row
x_row11 x11 pulse_g hold_g pre_g wwl_in11 rwl11 wwl11 VDD VSS abecol_rows_row
x_row12 x12 pulse_g hold_g pre_g wwl_in12 rwl12 wwl12 VDD VSS abecol_rows_row
x_row13 x13 pulse_g hold_g pre_g wwl_in13 rwl13 wwl13 VDD VSS abecol_rows_row
x_row14 x14 pulse_g hold_g pre_g wwl_in14 rwl14 wwl14 VDD VSS abecol_rows_row
x_row15 x15 pulse_g hold_g pre_g wwl_in15 rwl15 wwl15 VDD VSS abecol_rows_row

.ends abecol_rows
