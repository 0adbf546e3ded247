* ABECOL write drivers

* one column: wbl = nand(we, not wd), wblb = nand(we, wd)
* We feed the true side from its own wd inverter and never from wblb. With all sixteen rows
* open the cells pull the high bitline down far enough to reach a following gate's threshold.
.subckt abecol_write_column wd we wbl wblb VDD VSS
XMin wdb wd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; data inverter into one 10 um NAND input
XMip wdb wd VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; data inverter

* true side
XMtna wbl wdb ts VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series sink 16 access devices when all rows write at sf, data next to the output
XMtnb ts we VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series
XMtpa wbl we VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds wbl near VDD against 16 cells
XMtpb wbl wdb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same

* complement side
XMcna wblb wd cs VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series sink 16 access devices when all rows write at sf, data next to the output
XMcnb cs we VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series
XMcpa wblb we VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds wblb near VDD against 16 cells
XMcpb wblb wd VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same
.ends abecol_write_column

.subckt abecol_write wd0 wd1 wd2 wd3 we wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 VDD VSS

* The logic drives we straight into the eight NAND inputs (about 0.15 pF). Its edge is not
* critical because we changes half a clock before any write wordline rises.
cw_we we VSS 10f ; estimated wire load, 4 columns at about 12 um pitch, 50 um x 0.2 fF/um

* columns
x_col0 wd0 we wbl0 wblb0 VDD VSS abecol_write_column
x_col1 wd1 we wbl1 wblb1 VDD VSS abecol_write_column
x_col2 wd2 we wbl2 wblb2 VDD VSS abecol_write_column
x_col3 wd3 we wbl3 wblb3 VDD VSS abecol_write_column

.ends abecol_write
