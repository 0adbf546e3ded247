* ABECOL column mux, transmission gates with vin reset

* one column: NAND of its select and connect, then the pass gate
.subckt abecol_mux_column sel connect rbl vin VDD VSS
Xgate_p enable_n sel VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls the pass PMOS gate up within 100 ps, ahead of the reset
Xgate_q enable_n connect VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gate up while the reset is on
Xgate_n enable_n sel gate_stack VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked pair drives the pass PMOS gate
Xgate_m gate_stack connect VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdrive_p enable enable_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; drives the pass NMOS gate
Xdrive_n enable enable_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xpass_n vin enable rbl VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; helps the PMOS near 0.5 VDD
Xpass_p vin enable_n rbl VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; with the NMOS, R_on below 1 kohm from 0.5 VDD to VDD
.ends abecol_mux_column

.subckt abecol_mux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS

* any select, NOR4
* The four PMOS in series are slow on purpose, because their edge turns the reset on.
Xselect_p0 sel_stack1 sel0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xselect_p1 sel_stack2 sel1 sel_stack1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xselect_p2 sel_stack3 sel2 sel_stack2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xselect_p3 sel_none sel3 sel_stack3 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xselect_n0 sel_none sel0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the falling edge starts the connection
Xselect_n1 sel_none sel1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xselect_n2 sel_none sel2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xselect_n3 sel_none sel3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset release, then connect
Xrelease_p reset_gate sel_none VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns the reset off within 50 ps
Xrelease_n reset_gate sel_none VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so the reset turns on only after the pass gates are off
Xdelay_p connect_n reset_gate VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one stage of delay between reset release and connect
Xdelay_n connect_n reset_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xconnect_p connect connect_n VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives the dummy and four NAND inputs, about 60 fF
Xconnect_n connect connect_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; falling edge, not critical

* vin reset to VDD
Xreset vin reset_gate VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.3 pF back to VDD within 1 mV in one half-clock

* We turn a dummy PMOS off just as a pass PMOS turns on, so its channel charge replaces the
* holes that the pass channel draws from vin and the bitline. It is two thirds of a pass PMOS,
* because the NMOS overlap and the reset release add charge of the same sign.
Xdummy vin connect vin VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* columns
x_col0 sel0 connect rbl0 vin VDD VSS abecol_mux_column
x_col1 sel1 connect rbl1 vin VDD VSS abecol_mux_column
x_col2 sel2 connect rbl2 vin VDD VSS abecol_mux_column
x_col3 sel3 connect rbl3 vin VDD VSS abecol_mux_column

* estimated wire loads, length times 0.2 fF/um
cw_vin vin VSS 16f ; vin runs about 80 um from the four pass gates to the converter edge
cw_connect connect VSS 10f ; connect runs about 50 um to the four NAND gates and the dummy
.ends abecol_mux
