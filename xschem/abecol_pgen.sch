v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_pre
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=pre_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pre}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum logic} -60 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN_pre
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=pre_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pre}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP_reset
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pre_b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {restores 0.25 pF by 0.5 V well inside the precharge phase} 740 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_cell0
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=stack0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {same as the bitcell read device, gate at VDD for a stored 1} 1140 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_word0
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=stack0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=discharge}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {same as the bitcell wordline device} 1540 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN_cell1
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=stack1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {same as the bitcell read device, gate at VDD for a stored 1} 1940 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN_word1
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l25 lab=stack1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=discharge}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {same as the bitcell wordline device} 2340 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN_cell2
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l29 lab=ramp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=stack2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {same as the bitcell read device, gate at VDD for a stored 1} 2740 55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN_word2
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 lab=stack2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=discharge}
C {devices/lab_pin.sym} 20 280 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {same as the bitcell wordline device} -60 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN_cell3
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l37 lab=ramp}
C {devices/lab_pin.sym} 380 250 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 420 280 0 1 {name=l39 lab=stack3}
C {devices/lab_pin.sym} 420 250 0 1 {name=l40 lab=VSS}
T {same as the bitcell read device, gate at VDD for a stored 1} 340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN_word3
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 220 0 1 {name=l41 lab=stack3}
C {devices/lab_pin.sym} 780 250 0 0 {name=l42 lab=discharge}
C {devices/lab_pin.sym} 820 280 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 250 0 1 {name=l44 lab=VSS}
T {same as the bitcell wordline device} 740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C_ramp
model=cap_cmim
w=9.3u
l=9.3u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l45 lab=ramp}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l46 lab=VSS}
T {fixed part, puts the whole circuit's calibration near mid code at tt} 1140 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MP_unit0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l47 lab=trim_cap0}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l48 lab=trim0_b}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l49 lab=ramp}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l50 lab=VDD}
T {a few ps of RC with the unit capacitor} 1540 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=C_unit0
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l51 lab=trim_cap0}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l52 lab=VSS}
T {trim0 unit, 2 % of code 15 with its switch junction} 1940 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MP_unit1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l53 lab=trim_cap1}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l54 lab=trim1_b}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l55 lab=ramp}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l56 lab=VDD}
T {a few ps of RC with the unit capacitor} 2340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 250 0 0 {name=C_unit1
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 220 0 1 {name=l57 lab=trim_cap1}
C {devices/lab_pin.sym} 2800 280 0 1 {name=l58 lab=VSS}
T {trim1 unit, 2 % of code 15 with its switch junction} 2740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP_unit2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=trim_cap2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l60 lab=trim1_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l61 lab=ramp}
C {devices/lab_pin.sym} 20 500 0 1 {name=l62 lab=VDD}
T {a few ps of RC with the unit capacitor} -60 555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C_unit2
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 470 0 1 {name=l63 lab=trim_cap2}
C {devices/lab_pin.sym} 400 530 0 1 {name=l64 lab=VSS}
T {trim1 unit, 2 % of code 15 with its switch junction} 340 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MP_unit3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 530 0 1 {name=l65 lab=trim_cap3}
C {devices/lab_pin.sym} 780 500 0 0 {name=l66 lab=trim2_b}
C {devices/lab_pin.sym} 820 470 0 1 {name=l67 lab=ramp}
C {devices/lab_pin.sym} 820 500 0 1 {name=l68 lab=VDD}
T {a few ps of RC with the unit capacitor} 740 555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C_unit3
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l69 lab=trim_cap3}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l70 lab=VSS}
T {trim2 unit, 2 % of code 15 with its switch junction} 1140 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP_unit4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l71 lab=trim_cap4}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l72 lab=trim2_b}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l73 lab=ramp}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l74 lab=VDD}
T {a few ps of RC with the unit capacitor} 1540 555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 500 0 0 {name=C_unit4
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l75 lab=trim_cap4}
C {devices/lab_pin.sym} 2000 530 0 1 {name=l76 lab=VSS}
T {trim2 unit, 2 % of code 15 with its switch junction} 1940 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP_unit5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l77 lab=trim_cap5}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l78 lab=trim2_b}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l79 lab=ramp}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l80 lab=VDD}
T {a few ps of RC with the unit capacitor} 2340 555 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 500 0 0 {name=C_unit5
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l81 lab=trim_cap5}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l82 lab=VSS}
T {trim2 unit, 2 % of code 15 with its switch junction} 2740 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP_unit6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 780 0 1 {name=l83 lab=trim_cap6}
C {devices/lab_pin.sym} -20 750 0 0 {name=l84 lab=trim2_b}
C {devices/lab_pin.sym} 20 720 0 1 {name=l85 lab=ramp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l86 lab=VDD}
T {a few ps of RC with the unit capacitor} -60 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=C_unit6
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 720 0 1 {name=l87 lab=trim_cap6}
C {devices/lab_pin.sym} 400 780 0 1 {name=l88 lab=VSS}
T {trim2 unit, 2 % of code 15 with its switch junction} 340 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MP_unit7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 780 0 1 {name=l89 lab=trim_cap7}
C {devices/lab_pin.sym} 780 750 0 0 {name=l90 lab=trim3_b}
C {devices/lab_pin.sym} 820 720 0 1 {name=l91 lab=ramp}
C {devices/lab_pin.sym} 820 750 0 1 {name=l92 lab=VDD}
T {a few ps of RC with the unit capacitor} 740 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=C_unit7
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l93 lab=trim_cap7}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l94 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 1140 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=MP_unit8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l95 lab=trim_cap8}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l96 lab=trim3_b}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l97 lab=ramp}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l98 lab=VDD}
T {a few ps of RC with the unit capacitor} 1540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 750 0 0 {name=C_unit8
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 720 0 1 {name=l99 lab=trim_cap8}
C {devices/lab_pin.sym} 2000 780 0 1 {name=l100 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 1940 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MP_unit9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l101 lab=trim_cap9}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l102 lab=trim3_b}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l103 lab=ramp}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l104 lab=VDD}
T {a few ps of RC with the unit capacitor} 2340 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 750 0 0 {name=C_unit9
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 720 0 1 {name=l105 lab=trim_cap9}
C {devices/lab_pin.sym} 2800 780 0 1 {name=l106 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 2740 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_unit10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l107 lab=trim_cap10}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l108 lab=trim3_b}
C {devices/lab_pin.sym} 20 970 0 1 {name=l109 lab=ramp}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l110 lab=VDD}
T {a few ps of RC with the unit capacitor} -60 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C_unit10
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 970 0 1 {name=l111 lab=trim_cap10}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l112 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 340 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP_unit11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l113 lab=trim_cap11}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l114 lab=trim3_b}
C {devices/lab_pin.sym} 820 970 0 1 {name=l115 lab=ramp}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l116 lab=VDD}
T {a few ps of RC with the unit capacitor} 740 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C_unit11
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l117 lab=trim_cap11}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l118 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 1140 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MP_unit12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l119 lab=trim_cap12}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l120 lab=trim3_b}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l121 lab=ramp}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l122 lab=VDD}
T {a few ps of RC with the unit capacitor} 1540 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=C_unit12
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l123 lab=trim_cap12}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l124 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 1940 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MP_unit13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l125 lab=trim_cap13}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l126 lab=trim3_b}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l127 lab=ramp}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l128 lab=VDD}
T {a few ps of RC with the unit capacitor} 2340 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=C_unit13
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 970 0 1 {name=l129 lab=trim_cap13}
C {devices/lab_pin.sym} 2800 1030 0 1 {name=l130 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 2740 1055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MP_unit14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l131 lab=trim_cap14}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l132 lab=trim3_b}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l133 lab=ramp}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l134 lab=VDD}
T {a few ps of RC with the unit capacitor} -60 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1250 0 0 {name=C_unit14
model=cap_cmim
w=1.92u
l=1.92u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1220 0 1 {name=l135 lab=trim_cap14}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l136 lab=VSS}
T {trim3 unit, 2 % of code 15 with its switch junction} 340 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=MP_trim_inv0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l137 lab=trim0_b}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l138 lab=trim0}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l140 lab=VDD}
T {minimum logic} 740 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MN_trim_inv0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l141 lab=trim0_b}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l142 lab=trim0}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=MP_trim_inv1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l145 lab=trim1_b}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l146 lab=trim1}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l148 lab=VDD}
T {minimum logic} 1540 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=MN_trim_inv1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l149 lab=trim1_b}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l150 lab=trim1}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MP_trim_inv2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1280 0 1 {name=l153 lab=trim2_b}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l154 lab=trim2}
C {devices/lab_pin.sym} 2420 1220 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l156 lab=VDD}
T {minimum logic} 2340 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1250 0 0 {name=MN_trim_inv2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1220 0 1 {name=l157 lab=trim2_b}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l158 lab=trim2}
C {devices/lab_pin.sym} 2820 1280 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2820 1250 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP_trim_inv3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l161 lab=trim3_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=trim3}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l164 lab=VDD}
T {minimum logic} -60 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN_trim_inv3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l165 lab=trim3_b}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l166 lab=trim3}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R_div0
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l170 lab=div1}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 740 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R_div1
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l171 lab=div1}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l172 lab=div2}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1140 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R_div2
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l173 lab=div2}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l174 lab=div3}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1540 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R_div3
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l175 lab=div3}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l176 lab=div4}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1940 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=R_div4
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l177 lab=div4}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l178 lab=div5}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 2340 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=R_div5
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 1470 0 1 {name=l179 lab=div5}
C {devices/lab_pin.sym} 2800 1530 0 1 {name=l180 lab=div6}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 2740 1555 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=R_div6
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l181 lab=div6}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l182 lab=tap}
T {5 kOhm unit, tap at 0.65 VDD after seven units} -60 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1750 0 0 {name=R_div7
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 1720 0 1 {name=l183 lab=tap}
C {devices/lab_pin.sym} 400 1780 0 1 {name=l184 lab=div8}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 340 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1750 0 0 {name=R_div8
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 1720 0 1 {name=l185 lab=div8}
C {devices/lab_pin.sym} 800 1780 0 1 {name=l186 lab=div9}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 740 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=R_div9
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 1720 0 1 {name=l187 lab=div9}
C {devices/lab_pin.sym} 1200 1780 0 1 {name=l188 lab=div10}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1140 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1750 0 0 {name=R_div10
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 1720 0 1 {name=l189 lab=div10}
C {devices/lab_pin.sym} 1600 1780 0 1 {name=l190 lab=div11}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1540 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1750 0 0 {name=R_div11
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 1720 0 1 {name=l191 lab=div11}
C {devices/lab_pin.sym} 2000 1780 0 1 {name=l192 lab=div12}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1940 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1750 0 0 {name=R_div12
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 1720 0 1 {name=l193 lab=div12}
C {devices/lab_pin.sym} 2400 1780 0 1 {name=l194 lab=div13}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 2340 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1750 0 0 {name=R_div13
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2800 1720 0 1 {name=l195 lab=div13}
C {devices/lab_pin.sym} 2800 1780 0 1 {name=l196 lab=div14}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 2740 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R_div14
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l197 lab=div14}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l198 lab=div15}
T {5 kOhm unit, tap at 0.65 VDD after seven units} -60 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=R_div15
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l199 lab=div15}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l200 lab=div16}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 340 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=R_div16
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l201 lab=div16}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l202 lab=div17}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 740 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=R_div17
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l203 lab=div17}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l204 lab=div18}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1140 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=R_div18
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 1970 0 1 {name=l205 lab=div18}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l206 lab=div19}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1540 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2000 0 0 {name=R_div19
w=0.5u
l=9.46u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l207 lab=div19}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l208 lab=div_foot}
T {5 kOhm unit, tap at 0.65 VDD after seven units} 1940 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MN_div
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l209 lab=div_foot}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l210 lab=pre}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l212 lab=VSS}
T {on-resistance near 1 % of the lower leg} 2340 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MP_sample
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l213 lab=sample}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l214 lab=pre_b}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l215 lab=tap}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l216 lab=VDD}
T {charges 25 fF from the tap well within the precharge phase} 2740 2055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MP_connect
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l217 lab=sample}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l218 lab=pulse_b}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l219 lab=ramp}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l220 lab=VDD}
T {ramp follows onto the coupling capacitor in tens of ps} -60 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2250 0 0 {name=C_couple
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l221 lab=sense}
C {devices/lab_pin.sym} 400 2280 0 1 {name=l222 lab=sample}
T {several times the sense node, top plate on the high-impedance side} 340 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=MN_zero
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l223 lab=sense}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l224 lab=pre}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l225 lab=stage1}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l226 lab=VSS}
T {with MP_zero, opposite charge injections mostly cancel} 740 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MP_zero
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l227 lab=sense}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l228 lab=pre_b}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l229 lab=stage1}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l230 lab=VDD}
T {matches MN_zero} 1140 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2250 0 0 {name=MN_park
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2220 0 1 {name=l231 lab=sense}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l232 lab=done}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l234 lab=VSS}
T {parks the stage-1 input low for the rest of the hold} 1540 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2250 0 0 {name=MP_stage1
l=0.2u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2280 0 1 {name=l235 lab=stage1}
C {devices/lab_pin.sym} 1980 2250 0 0 {name=l236 lab=sense}
C {devices/lab_pin.sym} 2020 2220 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2020 2250 0 1 {name=l238 lab=VDD}
T {long channel limits the auto-zero current and raises the gain} 1940 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2250 0 0 {name=MN_stage1
l=0.2u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2220 0 1 {name=l239 lab=stage1}
C {devices/lab_pin.sym} 2380 2250 0 0 {name=l240 lab=sense}
C {devices/lab_pin.sym} 2420 2280 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2250 0 0 {name=MP_stage2_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2280 0 1 {name=l243 lab=stage2_p}
C {devices/lab_pin.sym} 2780 2250 0 0 {name=l244 lab=pre}
C {devices/lab_pin.sym} 2820 2220 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 2820 2250 0 1 {name=l246 lab=VDD}
T {NOR2 with pre, so stage 2 draws no current while stage 1 auto-zeroes} 2740 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MP_stage2_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l247 lab=stage2}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l248 lab=stage1}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l249 lab=stage2_p}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MN_stage2_a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l251 lab=stage2}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l252 lab=pre}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MN_stage2_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2470 0 1 {name=l255 lab=stage2}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l256 lab=stage1}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l258 lab=VSS}
T {light load on stage 1} 740 2555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=MP_discharge_inv
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l259 lab=discharge_b}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l260 lab=discharge}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l262 lab=VDD}
T {minimum logic} 1140 2555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MN_discharge_inv
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2470 0 1 {name=l263 lab=discharge_b}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l264 lab=discharge}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1620 2500 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MP_cross_a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l267 lab=cross_p}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l268 lab=discharge_b}
C {devices/lab_pin.sym} 2020 2470 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 2020 2500 0 1 {name=l270 lab=VDD}
T {series pair of a NOR2} 1940 2555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2500 0 0 {name=MP_cross_b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2530 0 1 {name=l271 lab=crossed}
C {devices/lab_pin.sym} 2380 2500 0 0 {name=l272 lab=stage2}
C {devices/lab_pin.sym} 2420 2470 0 1 {name=l273 lab=cross_p}
C {devices/lab_pin.sym} 2420 2500 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2500 0 0 {name=MN_cross_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2470 0 1 {name=l275 lab=crossed}
C {devices/lab_pin.sym} 2780 2500 0 0 {name=l276 lab=discharge_b}
C {devices/lab_pin.sym} 2820 2530 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 2820 2500 0 1 {name=l278 lab=VSS}
T {minimum logic} 2740 2555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=MN_cross_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l279 lab=crossed}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l280 lab=stage2}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2750 0 0 {name=MP_set_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2780 0 1 {name=l283 lab=set_p}
C {devices/lab_pin.sym} 380 2750 0 0 {name=l284 lab=pre}
C {devices/lab_pin.sym} 420 2720 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 420 2750 0 1 {name=l286 lab=VDD}
T {series pair of a NOR2} 340 2805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2750 0 0 {name=MP_set_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2780 0 1 {name=l287 lab=done}
C {devices/lab_pin.sym} 780 2750 0 0 {name=l288 lab=latch_b}
C {devices/lab_pin.sym} 820 2720 0 1 {name=l289 lab=set_p}
C {devices/lab_pin.sym} 820 2750 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2750 0 0 {name=MN_set_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2720 0 1 {name=l291 lab=done}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l292 lab=pre}
C {devices/lab_pin.sym} 1220 2780 0 1 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 1220 2750 0 1 {name=l294 lab=VSS}
T {minimum logic} 1140 2805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2750 0 0 {name=MN_set_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2720 0 1 {name=l295 lab=done}
C {devices/lab_pin.sym} 1580 2750 0 0 {name=l296 lab=latch_b}
C {devices/lab_pin.sym} 1620 2780 0 1 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 1620 2750 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2750 0 0 {name=MP_hold_a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2780 0 1 {name=l299 lab=hold_p}
C {devices/lab_pin.sym} 1980 2750 0 0 {name=l300 lab=crossed}
C {devices/lab_pin.sym} 2020 2720 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 2020 2750 0 1 {name=l302 lab=VDD}
T {series pair of a NOR2} 1940 2805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2750 0 0 {name=MP_hold_b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2780 0 1 {name=l303 lab=latch_b}
C {devices/lab_pin.sym} 2380 2750 0 0 {name=l304 lab=done}
C {devices/lab_pin.sym} 2420 2720 0 1 {name=l305 lab=hold_p}
C {devices/lab_pin.sym} 2420 2750 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2750 0 0 {name=MN_hold_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2720 0 1 {name=l307 lab=latch_b}
C {devices/lab_pin.sym} 2780 2750 0 0 {name=l308 lab=crossed}
C {devices/lab_pin.sym} 2820 2780 0 1 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 2820 2750 0 1 {name=l310 lab=VSS}
T {drives the NAND3 on the end path} 2740 2805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN_hold_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l311 lab=latch_b}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l312 lab=done}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MP_gate_a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l315 lab=pulse_b}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l316 lab=hold}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l318 lab=VDD}
T {NAND3 driving 12 um of inverter gate} 340 3055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MP_gate_b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l319 lab=pulse_b}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l320 lab=pre_b}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MP_gate_c
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l323 lab=pulse_b}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l324 lab=latch_b}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l326 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MN_gate_a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l327 lab=pulse_b}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l328 lab=hold}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l329 lab=gate_n1}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l330 lab=VSS}
T {three in series} 1540 3055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MN_gate_b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l331 lab=gate_n1}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l332 lab=pre_b}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l333 lab=gate_n2}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=MN_gate_c
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2970 0 1 {name=l335 lab=gate_n2}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l336 lab=latch_b}
C {devices/lab_pin.sym} 2420 3030 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 2420 3000 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MP_pulse
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l339 lab=pulse}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l340 lab=pulse_b}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l342 lab=VDD}
T {row-driver input and wire in about 50 ps} 2740 3055 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=MN_pulse
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l343 lab=pulse}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l344 lab=pulse_b}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3250 0 0 {name=MP_discharge
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3280 0 1 {name=l347 lab=discharge}
C {devices/lab_pin.sym} 380 3250 0 0 {name=l348 lab=pulse_b}
C {devices/lab_pin.sym} 420 3220 0 1 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 420 3250 0 1 {name=l350 lab=VDD}
T {replica wordline gates, about 80 fF} 340 3305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3250 0 0 {name=MN_discharge
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 3220 0 1 {name=l351 lab=discharge}
C {devices/lab_pin.sym} 780 3250 0 0 {name=l352 lab=pulse_b}
C {devices/lab_pin.sym} 820 3280 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 820 3250 0 1 {name=l354 lab=VSS}
C {devices/capa.sym} 1200 3250 0 0 {name=cw_ramp
value=12f
m=1
}
C {devices/lab_pin.sym} 1200 3220 0 1 {name=l355 lab=ramp}
C {devices/lab_pin.sym} 1200 3280 0 1 {name=l356 lab=VSS}
T {estimated wire load, 60 um at 0.2 fF/um} 1140 3305 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 3250 0 0 {name=cw_tap
value=4f
m=1
}
C {devices/lab_pin.sym} 1600 3220 0 1 {name=l357 lab=tap}
C {devices/lab_pin.sym} 1600 3280 0 1 {name=l358 lab=VSS}
T {estimated wire load, 20 um at 0.2 fF/um} 1540 3305 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 3250 0 0 {name=cw_discharge
value=8f
m=1
}
C {devices/lab_pin.sym} 2000 3220 0 1 {name=l359 lab=discharge}
C {devices/lab_pin.sym} 2000 3280 0 1 {name=l360 lab=VSS}
T {estimated wire load, 40 um at 0.2 fF/um} 1940 3305 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 3250 0 0 {name=cw_sample
value=2f
m=1
}
C {devices/lab_pin.sym} 2400 3220 0 1 {name=l361 lab=sample}
C {devices/lab_pin.sym} 2400 3280 0 1 {name=l362 lab=VSS}
T {estimated wire load, 10 um at 0.2 fF/um} 2340 3305 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 3250 0 0 {name=cw_pulse_b
value=4f
m=1
}
C {devices/lab_pin.sym} 2800 3220 0 1 {name=l363 lab=pulse_b}
C {devices/lab_pin.sym} 2800 3280 0 1 {name=l364 lab=VSS}
T {estimated wire load, 20 um at 0.2 fF/um} 2740 3305 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 3500 0 0 {name=cw_pulse
value=4f
m=1
}
C {devices/lab_pin.sym} 0 3470 0 1 {name=l365 lab=pulse}
C {devices/lab_pin.sym} 0 3530 0 1 {name=l366 lab=VSS}
T {estimated wire load, 20 um at 0.2 fF/um} -60 3555 0 0 0.15 0.15 {}
T {Read-wordline pulse generator} -400 -500 0 0 0.4 0.4 {}
T {Four copies of the bitcell read stack discharge the ramp from VDD, so the width scales with C over I_cell.} -400 -460 0 0 0.25 0.25 {}
T {We trim with binary-weighted MIM units switched onto the ramp. The width is then linear in the code and} -400 -420 0 0 0.25 0.25 {}
T {monotonic by construction, and each step is a capacitor ratio at every corner. Switching replicas off would} -400 -380 0 0 0.25 0.25 {}
T {make the width go as 1/(N + code), and moving the tap would need a resistor DAC.} -400 -340 0 0 0.25 0.25 {}
T {Stage 1 is auto-zeroed on the divider tap while pre is high, so the pulse ends where the ramp crosses the tap} -400 -300 0 0 0.25 0.25 {}
T {whatever the inverter threshold. The divider and the auto-zero current flow only during pre, and the sense} -400 -260 0 0 0.25 0.25 {}
T {node is parked low after the end so that stage 1 draws nothing for the rest of the hold.} -400 -220 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=pre}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=trim3}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=pulse}
C {devices/iopin.sym} -400 420 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 480 0 0 {name=p9 lab=VSS}
