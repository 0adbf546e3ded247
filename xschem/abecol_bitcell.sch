v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -230 20 -260 {lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 -170 20 -140 {lab=q}
C {lab_pin.sym} 20 -140 0 0 {name=l5 sig_type=std_logic lab=q}
N -20 -200 -60 -200 {lab=qb}
C {lab_pin.sym} -60 -200 0 0 {name=l7 sig_type=std_logic lab=qb}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {weakest pull-up, loses to the access device in a write at sf} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=q}
C {lab_pin.sym} 20 -60 0 0 {name=l13 sig_type=std_logic lab=q}
N 20 30 20 60 {lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=qb}
C {lab_pin.sym} -60 0 0 0 {name=l17 sig_type=std_logic lab=qb}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {beta 1.7 over access, keeps q low when wwl opens on held bitlines} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -230 620 -260 {lab=VDD}
C {lab_pin.sym} 620 -260 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 620 -170 620 -140 {lab=qb}
C {lab_pin.sym} 620 -140 0 0 {name=l25 sig_type=std_logic lab=qb}
N 580 -200 540 -200 {lab=q}
C {lab_pin.sym} 540 -200 0 0 {name=l27 sig_type=std_logic lab=q}
N 620 -200 660 -200 {lab=VDD}
C {lab_pin.sym} 660 -200 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {weakest pull-up, loses to the access device in a write at sf} 670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -30 620 -60 {lab=qb}
C {lab_pin.sym} 620 -60 0 0 {name=l33 sig_type=std_logic lab=qb}
N 620 30 620 60 {lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 580 0 540 0 {lab=q}
C {lab_pin.sym} 540 0 0 0 {name=l37 sig_type=std_logic lab=q}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {beta 1.7 over access, keeps q low when wwl opens on held bitlines} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=wbl}
C {lab_pin.sym} 20 140 0 0 {name=l43 sig_type=std_logic lab=wbl}
N 20 230 20 260 {lab=q}
C {lab_pin.sym} 20 260 0 0 {name=l45 sig_type=std_logic lab=q}
N -20 200 -60 200 {lab=wwl}
C {lab_pin.sym} -60 200 0 0 {name=l47 sig_type=std_logic lab=wwl}
N 20 200 60 200 {lab=VSS}
C {lab_pin.sym} 60 200 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {writes in half a clock at sf, 1.08 V, -20 C} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 140 {lab=wblb}
C {lab_pin.sym} 620 140 0 0 {name=l53 sig_type=std_logic lab=wblb}
N 620 230 620 260 {lab=qb}
C {lab_pin.sym} 620 260 0 0 {name=l55 sig_type=std_logic lab=qb}
N 580 200 540 200 {lab=wwl}
C {lab_pin.sym} 540 200 0 0 {name=l57 sig_type=std_logic lab=wwl}
N 620 200 660 200 {lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {writes in half a clock at sf, 1.08 V, -20 C} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M7
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -130 1220 -160 {lab=rbl}
C {lab_pin.sym} 1220 -160 0 0 {name=l63 sig_type=std_logic lab=rbl}
N 1220 -70 1220 -40 {lab=read}
C {lab_pin.sym} 1220 -40 0 0 {name=l65 sig_type=std_logic lab=read}
N 1180 -100 1140 -100 {lab=q}
C {lab_pin.sym} 1140 -100 0 0 {name=l67 sig_type=std_logic lab=q}
N 1220 -100 1260 -100 {lab=VSS}
C {lab_pin.sym} 1260 -100 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {sets about 16 uA at tt; 0.75 um2 for the 2 % sigma, small gate so q and the read node settle fast; replicated by the pulse generator} 1270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M8
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 70 1220 40 {lab=read}
C {lab_pin.sym} 1220 40 0 0 {name=l73 sig_type=std_logic lab=read}
N 1220 130 1220 160 {lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 1180 100 1140 100 {lab=rwl}
C {lab_pin.sym} 1140 100 0 0 {name=l77 sig_type=std_logic lab=rwl}
N 1220 100 1260 100 {lab=VSS}
C {lab_pin.sym} 1260 100 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {short switch with little channel charge, so rwl falling barely kicks the read node} 1270 90 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=wwl}
N -400 -300 -340 -300 {lab=wwl}
C {lab_pin.sym} -340 -300 0 0 {name=l83 sig_type=std_logic lab=wwl}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=wbl}
N -400 -240 -340 -240 {lab=wbl}
C {lab_pin.sym} -340 -240 0 0 {name=l86 sig_type=std_logic lab=wbl}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=wblb}
N -400 -180 -340 -180 {lab=wblb}
C {lab_pin.sym} -340 -180 0 0 {name=l89 sig_type=std_logic lab=wblb}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=rwl}
N -400 -120 -340 -120 {lab=rwl}
C {lab_pin.sym} -340 -120 0 0 {name=l92 sig_type=std_logic lab=rwl}
C {iopin.sym} -400 -60 0 0 {name=p5 lab=rbl}
N -400 -60 -340 -60 {lab=rbl}
C {lab_pin.sym} -340 -60 0 0 {name=l95 sig_type=std_logic lab=rbl}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
N -400 0 -340 0 {lab=VDD}
C {lab_pin.sym} -340 0 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
N -400 60 -340 60 {lab=VSS}
C {lab_pin.sym} -340 60 0 0 {name=l101 sig_type=std_logic lab=VSS}
