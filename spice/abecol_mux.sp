* ABECOL column mux, transmission gates with vin reset
.subckt abecol_mux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS

* any select, NOR4
Xselect_p0 sel_stack1 sel0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* four in series, rises in about 100 ps
Xselect_p1 sel_stack2 sel1 sel_stack1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as select_p0
Xselect_p2 sel_stack3 sel2 sel_stack2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as select_p0
Xselect_p3 sel_none sel3 sel_stack3 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as select_p0
Xselect_n0 sel_none sel0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* small, the falling edge is the fast one
Xselect_n1 sel_none sel1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as select_n0
Xselect_n2 sel_none sel2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as select_n0
Xselect_n3 sel_none sel3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as select_n0

* any enable, NOR4
Xenable_p0 enable_stack1 enable0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* four in series, this edge releases the reset
Xenable_p1 enable_stack2 enable1 enable_stack1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as enable_p0
Xenable_p2 enable_stack3 enable2 enable_stack2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as enable_p0
Xenable_p3 enable_none enable3 enable_stack3 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as enable_p0
Xenable_n0 enable_none enable0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* small, only gates the reset
Xenable_n1 enable_none enable1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as enable_n0
Xenable_n2 enable_none enable2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as enable_n0
Xenable_n3 enable_none enable3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as enable_n0

* reset gate, high while a select or an enable is high
Xhold_p0 reset_gate sel_none VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the reset switch gate
Xhold_p1 reset_gate enable_none VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the reset switch gate
Xhold_n0 reset_gate sel_none hold_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stacked pair, reset turns on within 150 ps
Xhold_n1 hold_stack enable_none VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stacked pair

* vin reset to VDD
Xreset vin reset_gate VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3 pF back to VDD within 1 mV in one half-clock

* column 0, enabled only once the reset gate is high
Xgate_p0 enable0_n sel0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, drives the pass PMOS
Xgate_q0 enable0_n reset_gate VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND
Xgate_n0 enable0_n sel0 gate_stack0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked, drives the pass PMOS
Xgate_m0 gate_stack0 reset_gate VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked
Xdrive_p0 enable0 enable0_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* drives the pass NMOS
Xdrive_n0 enable0 enable0_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the pass NMOS
Xpass_n0 vin enable0 rbl0 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* carries the low half of the range
Xpass_p0 vin enable0_n rbl0 VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* with the NMOS, R_on below 1 kohm from 0.5 VDD to VDD

* column 1, enabled only once the reset gate is high
Xgate_p1 enable1_n sel1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, drives the pass PMOS
Xgate_q1 enable1_n reset_gate VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND
Xgate_n1 enable1_n sel1 gate_stack1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked, drives the pass PMOS
Xgate_m1 gate_stack1 reset_gate VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked
Xdrive_p1 enable1 enable1_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* drives the pass NMOS
Xdrive_n1 enable1 enable1_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the pass NMOS
Xpass_n1 vin enable1 rbl1 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* carries the low half of the range
Xpass_p1 vin enable1_n rbl1 VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* with the NMOS, R_on below 1 kohm from 0.5 VDD to VDD

* column 2, enabled only once the reset gate is high
Xgate_p2 enable2_n sel2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, drives the pass PMOS
Xgate_q2 enable2_n reset_gate VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND
Xgate_n2 enable2_n sel2 gate_stack2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked, drives the pass PMOS
Xgate_m2 gate_stack2 reset_gate VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked
Xdrive_p2 enable2 enable2_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* drives the pass NMOS
Xdrive_n2 enable2 enable2_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the pass NMOS
Xpass_n2 vin enable2 rbl2 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* carries the low half of the range
Xpass_p2 vin enable2_n rbl2 VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* with the NMOS, R_on below 1 kohm from 0.5 VDD to VDD

* column 3, enabled only once the reset gate is high
Xgate_p3 enable3_n sel3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, drives the pass PMOS
Xgate_q3 enable3_n reset_gate VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND
Xgate_n3 enable3_n sel3 gate_stack3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked, drives the pass PMOS
Xgate_m3 gate_stack3 reset_gate VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND, stacked
Xdrive_p3 enable3 enable3_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* drives the pass NMOS
Xdrive_n3 enable3 enable3_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the pass NMOS
Xpass_n3 vin enable3 rbl3 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* carries the low half of the range
Xpass_p3 vin enable3_n rbl3 VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* with the NMOS, R_on below 1 kohm from 0.5 VDD to VDD

* estimated wire loads, length times 0.2 fF/um
cw_vin vin VSS 16f
* vin runs about 80 um from the four pass gates to the converter edge
cw_reset_gate reset_gate VSS 10f
* reset gate runs about 50 um to the four NAND gates and the reset switch
.ends
