v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier, biased from a resistor through a mirror} -400 -600 0 0 0.3 0.3 {}
T {StrongARM latch, strobed by cmp} -400 -570 0 0 0.3 0.3 {}
T {buffers, NOR latch and output} -400 -540 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=amp_vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {Min 1.9 um2, weak inversion for gm} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mref
l=0.48u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=amp_ref}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {Mref matches Min} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbias
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 2 0 {name=l10 sig_type=std_logic lab=bias}
T {Rbias 500 kohm sets 1.5 uA} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mbias
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 2 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 30 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {Mbias mirror reference} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mtail_amp
l=1u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {Mtail_amp 3.6 uA, long for output resistance} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=Rvin
w=0.5u
l=20u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 30 2 0 {name=l20 sig_type=std_logic lab=amp_vin}
T {Rvin 55 kohm rhigh, gain near 3 with little parasitic load} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rref
w=0.5u
l=20u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 330 2 0 {name=l22 sig_type=std_logic lab=amp_ref}
T {Rref matches Rvin} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mtail
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 2 0 {name=l23 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 320 330 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {Mtail strobe switch} 240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Ma
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 2 0 {name=l27 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 580 300 0 0 {name=l28 sig_type=std_logic lab=amp_vin}
C {lab_pin.sym} 620 330 2 0 {name=l29 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 620 300 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {Ma small, to keep the strobe kick off the preamplifier} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 2 0 {name=l31 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 880 300 0 0 {name=l32 sig_type=std_logic lab=amp_ref}
C {lab_pin.sym} 920 330 2 0 {name=l33 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 920 300 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {Mb matches Ma} 840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mna
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l35 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1220 330 2 0 {name=l37 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1220 300 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {Mna regeneration} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=Mnb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 2 0 {name=l39 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1480 300 0 0 {name=l40 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1520 330 2 0 {name=l41 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1520 300 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {Mnb regeneration} 1440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpa
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 2 0 {name=l43 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 570 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {Mpa regeneration} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mpb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 2 0 {name=l47 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 280 600 0 0 {name=l48 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 320 570 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 600 2 0 {name=l50 sig_type=std_logic lab=VDD}
T {Mpb regeneration} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mra
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 2 0 {name=l51 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 620 570 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 2 0 {name=l54 sig_type=std_logic lab=VDD}
T {Mra output reset} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mrb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 2 0 {name=l55 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 880 600 0 0 {name=l56 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 920 570 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 600 2 0 {name=l58 sig_type=std_logic lab=VDD}
T {Mrb output reset} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mrc
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 2 0 {name=l59 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1180 600 0 0 {name=l60 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1220 570 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 2 0 {name=l62 sig_type=std_logic lab=VDD}
T {Mrc internal reset} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mrd
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 2 0 {name=l63 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1480 600 0 0 {name=l64 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1520 570 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 600 2 0 {name=l66 sig_type=std_logic lab=VDD}
T {Mrd internal reset} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Msp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l67 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 900 0 0 {name=l68 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 870 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {Msp buffer, same load on both latch outputs in every state} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Msn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 870 2 0 {name=l71 sig_type=std_logic lab=set}
C {lab_pin.sym} 280 900 0 0 {name=l72 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 320 930 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 900 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {Msn buffer} 240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mtp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 930 2 0 {name=l75 sig_type=std_logic lab=reset}
C {lab_pin.sym} 580 900 0 0 {name=l76 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 870 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 900 2 0 {name=l78 sig_type=std_logic lab=VDD}
T {Mtp buffer, matches Msp} 540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mtn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 870 2 0 {name=l79 sig_type=std_logic lab=reset}
C {lab_pin.sym} 880 900 0 0 {name=l80 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 920 930 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {Mtn buffer} 840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mq1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 2 0 {name=l83 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1180 900 0 0 {name=l84 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 870 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {Mq1p NOR, stacked PMOS twice as wide} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mq2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 930 2 0 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 900 0 0 {name=l88 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1520 870 2 0 {name=l89 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1520 900 2 0 {name=l90 sig_type=std_logic lab=VDD}
T {Mq2p NOR} 1440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mq1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1200 0 0 {name=l92 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 1230 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {Mq1n NOR} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mq2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1170 2 0 {name=l95 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 1200 0 0 {name=l96 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 320 1230 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {Mq2n NOR} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mn1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 2 0 {name=l99 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 580 1200 0 0 {name=l100 sig_type=std_logic lab=set}
C {lab_pin.sym} 620 1170 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 2 0 {name=l102 sig_type=std_logic lab=VDD}
T {Mn1p NOR} 540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mn2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1230 2 0 {name=l103 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 880 1200 0 0 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1170 2 0 {name=l105 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 920 1200 2 0 {name=l106 sig_type=std_logic lab=VDD}
T {Mn2p NOR} 840 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mn1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 2 0 {name=l107 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l108 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 1230 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {Mn1n NOR} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mn2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1170 2 0 {name=l111 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l112 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 1230 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1200 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {Mn2n NOR} 1440 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mop
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 2 0 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1500 0 0 {name=l116 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 20 1470 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 2 0 {name=l118 sig_type=std_logic lab=VDD}
T {Mop drives the output wire} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=Mon
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1470 2 0 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 1500 0 0 {name=l120 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 320 1530 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 2 0 {name=l122 sig_type=std_logic lab=VSS}
T {Mon drives the output wire} 240 1560 0 0 0.2 0.2 {}
