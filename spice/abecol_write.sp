* ABECOL write drivers

* one column: wbl = nand(we, not wd), wblb = nand(we, wd)
.subckt abecol_write_column wd we_g wbl wblb VDD VSS
XMin wdb wd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; data inverter
XMip wdb wd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; data inverter

* true side
XMtna tn we_g ts VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-down, two in series
XMtnb ts wdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-down
XMtpa tn we_g VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMtpb tn wdb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMtmn tm tn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; predriver, fanout 4
XMtmp tm tn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; predriver
XMtdn wbl tm VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks 16 access devices when all rows write at sf
XMtdp wbl tm VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds wbl at VDD against 16 cells

* complement side
XMcna cn we_g cs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-down, two in series
XMcnb cs wd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-down
XMcpa cn we_g VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMcpb cn wd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMcmn cm cn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; predriver, fanout 4
XMcmp cm cn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; predriver
XMcdn wblb cm VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks 16 access devices when all rows write at sf
XMcdp wblb cm VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds wblb at VDD against 16 cells
.ends abecol_write_column

.subckt abecol_write wd0 wd1 wd2 wd3 we wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 VDD VSS

* write enable buffer
XMwe_n1 we_b we VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; first stage
XMwe_p1 we_b we VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first stage
XMwe_n2 we_g we_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 NAND inputs
XMwe_p2 we_g we_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS
cw_we_g we_g VSS 10f ; estimated wire load, 4 columns at about 12 um pitch, 50 um x 0.2 fF/um

* columns
x_col0 wd0 we_g wbl0 wblb0 VDD VSS abecol_write_column
x_col1 wd1 we_g wbl1 wblb1 VDD VSS abecol_write_column
x_col2 wd2 we_g wbl2 wblb2 VDD VSS abecol_write_column
x_col3 wd3 we_g wbl3 wblb3 VDD VSS abecol_write_column

.ends abecol_write
