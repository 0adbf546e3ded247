v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Min 1.9 um2 of gate for 2.8 mV offset sigma, wide for gm in weak inversion} -60 60 0 0 0.2 0.2 {}
T {Mref matches Min} 240 60 0 0 0.2 0.2 {}
T {Rbias 500 kohm sets 1.8 uA} 540 60 0 0 0.2 0.2 {}
T {Mbias mirror reference, moderate inversion} 840 60 0 0 0.2 0.2 {}
T {Mtail_amp about 5 uA tail, a small tail node that slews in 0.3 ns} 1140 60 0 0 0.2 0.2 {}
T {Rvin 55 kohm, gain near 3.5 with an output pole near 0.6 ns} 1440 60 0 0 0.2 0.2 {}
T {Rref matches Rvin} -60 360 0 0 0.2 0.2 {}
T {Mtail strobe switch} 240 360 0 0 0.2 0.2 {}
T {Ma latch offset over preamp gain below 2 mV} 540 360 0 0 0.2 0.2 {}
T {Mb matches Ma} 840 360 0 0 0.2 0.2 {}
T {Mna regeneration} 1140 360 0 0 0.2 0.2 {}
T {Mnb regeneration} 1440 360 0 0 0.2 0.2 {}
T {Mpa regeneration} -60 660 0 0 0.2 0.2 {}
T {Mpb regeneration} 240 660 0 0 0.2 0.2 {}
T {Mra output reset} 540 660 0 0 0.2 0.2 {}
T {Mrb output reset} 840 660 0 0 0.2 0.2 {}
T {Mrc internal reset} 1140 660 0 0 0.2 0.2 {}
T {Mrd internal reset} 1440 660 0 0 0.2 0.2 {}
T {Mq1p NAND, small load on the latch} -60 960 0 0 0.2 0.2 {}
T {Mq2p NAND} 240 960 0 0 0.2 0.2 {}
T {Mq1n NAND} 540 960 0 0 0.2 0.2 {}
T {Mq2n NAND} 840 960 0 0 0.2 0.2 {}
T {Mn1p NAND} 1140 960 0 0 0.2 0.2 {}
T {Mn2p NAND} 1440 960 0 0 0.2 0.2 {}
T {Mn1n NAND} -60 1260 0 0 0.2 0.2 {}
T {Mn2n NAND} 240 1260 0 0 0.2 0.2 {}
T {Mop drives the output wire} 540 1260 0 0 0.2 0.2 {}
T {Mon drives the output wire} 840 1260 0 0 0.2 0.2 {}
T {preamplifier, biased from a resistor through a mirror} -400 -600 0 0 0.3 0.3 {}
T {StrongARM latch, strobed by cmp} -400 -570 0 0 0.3 0.3 {}
T {SR latch and output buffer} -400 -540 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=cmp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min
l=0.48u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l13 sig_type=std_logic lab=amp_vin}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mref
l=0.48u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l18 sig_type=std_logic lab=amp_ref}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 30 2 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbias
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 2 0 {name=l24 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mbias
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 2 0 {name=l26 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 0 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 30 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mtail_amp
l=1u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rvin
w=0.5u
l=107u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 30 2 0 {name=l37 sig_type=std_logic lab=amp_vin}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rref
w=0.5u
l=107u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 330 2 0 {name=l40 sig_type=std_logic lab=amp_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mtail
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 2 0 {name=l42 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 280 300 0 0 {name=l43 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 320 330 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Ma
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 2 0 {name=l47 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 580 300 0 0 {name=l48 sig_type=std_logic lab=amp_vin}
C {lab_pin.sym} 620 330 2 0 {name=l49 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 620 300 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 2 0 {name=l52 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 880 300 0 0 {name=l53 sig_type=std_logic lab=amp_ref}
C {lab_pin.sym} 920 330 2 0 {name=l54 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 920 300 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mna
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l57 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1220 330 2 0 {name=l59 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1220 300 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=Mnb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 2 0 {name=l62 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1480 300 0 0 {name=l63 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1520 330 2 0 {name=l64 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1520 300 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpa
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 2 0 {name=l67 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 570 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mpb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 2 0 {name=l72 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 280 600 0 0 {name=l73 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 320 570 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 600 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mra
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 2 0 {name=l77 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 580 600 0 0 {name=l78 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 620 570 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mrb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 2 0 {name=l82 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 880 600 0 0 {name=l83 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 920 570 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 600 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mrc
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 2 0 {name=l87 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1180 600 0 0 {name=l88 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1220 570 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mrd
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 2 0 {name=l92 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1480 600 0 0 {name=l93 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1520 570 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 600 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mq1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 870 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=Mq2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 930 2 0 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 900 0 0 {name=l103 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 320 870 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 900 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Mq1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 2 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 900 0 0 {name=l108 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 620 930 2 0 {name=l109 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 620 900 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mq2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 870 2 0 {name=l112 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 880 900 0 0 {name=l113 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 920 930 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mn1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 2 0 {name=l117 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1180 900 0 0 {name=l118 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1220 870 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mn2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 930 2 0 {name=l122 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1480 900 0 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 870 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 900 2 0 {name=l125 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mn1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l127 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 1200 0 0 {name=l128 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 1230 2 0 {name=l129 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 20 1200 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mn2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1170 2 0 {name=l132 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 280 1200 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 1230 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mop
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 2 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 1200 0 0 {name=l138 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 620 1170 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mon
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1170 2 0 {name=l142 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 1200 0 0 {name=l143 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 920 1230 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 2 0 {name=l145 sig_type=std_logic lab=VSS}
