* ABECOL flash converter, sixteen taps and comparators
.subckt abecol_flash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS

* strobe buffer, fans out 1 to 9
Xstrobe_p0 cmp_n cmp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the cmp line
Xstrobe_n0 cmp_n cmp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstrobe_p1 strobe cmp_n VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 0.12 pF of latch gates and wire in 50 ps
Xstrobe_n1 strobe cmp_n VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ladder of identical units of about 370 ohm, one unit per LSB, about 16 kohm in all
* The half units at both ends are two units in parallel, so every tap is a ratio of equal parts.
* The units are 3 um wide so that the taps recover from a column connection before the strobe.
Xtop VDD tap1 VSS rppd w=3u l=4.05u b=0 m=2 ; half unit above tap1
Xladder1 tap1 tap2 VSS rppd w=3u l=4.05u b=0
Xladder2 tap2 tap3 VSS rppd w=3u l=4.05u b=0
Xladder3 tap3 tap4 VSS rppd w=3u l=4.05u b=0
Xladder4 tap4 tap5 VSS rppd w=3u l=4.05u b=0
Xladder5 tap5 tap6 VSS rppd w=3u l=4.05u b=0
Xladder6 tap6 tap7 VSS rppd w=3u l=4.05u b=0
Xladder7 tap7 tap8 VSS rppd w=3u l=4.05u b=0
Xladder8 tap8 tap9 VSS rppd w=3u l=4.05u b=0
Xladder9 tap9 tap10 VSS rppd w=3u l=4.05u b=0
Xladder10 tap10 tap11 VSS rppd w=3u l=4.05u b=0
Xladder11 tap11 tap12 VSS rppd w=3u l=4.05u b=0
Xladder12 tap12 tap13 VSS rppd w=3u l=4.05u b=0
Xladder13 tap13 tap14 VSS rppd w=3u l=4.05u b=0
Xladder14 tap14 tap15 VSS rppd w=3u l=4.05u b=0
Xladder15 tap15 tap16 VSS rppd w=3u l=4.05u b=0

* 27.5 units below tap16
Xbottom1 tap16 bottom1 VSS rppd w=3u l=4.05u b=0
Xbottom2 bottom1 bottom2 VSS rppd w=3u l=4.05u b=0
Xbottom3 bottom2 bottom3 VSS rppd w=3u l=4.05u b=0
Xbottom4 bottom3 bottom4 VSS rppd w=3u l=4.05u b=0
Xbottom5 bottom4 bottom5 VSS rppd w=3u l=4.05u b=0
Xbottom6 bottom5 bottom6 VSS rppd w=3u l=4.05u b=0
Xbottom7 bottom6 bottom7 VSS rppd w=3u l=4.05u b=0
Xbottom8 bottom7 bottom8 VSS rppd w=3u l=4.05u b=0
Xbottom9 bottom8 bottom9 VSS rppd w=3u l=4.05u b=0
Xbottom10 bottom9 bottom10 VSS rppd w=3u l=4.05u b=0
Xbottom11 bottom10 bottom11 VSS rppd w=3u l=4.05u b=0
Xbottom12 bottom11 bottom12 VSS rppd w=3u l=4.05u b=0
Xbottom13 bottom12 bottom13 VSS rppd w=3u l=4.05u b=0
Xbottom14 bottom13 bottom14 VSS rppd w=3u l=4.05u b=0
Xbottom15 bottom14 bottom15 VSS rppd w=3u l=4.05u b=0
Xbottom16 bottom15 bottom16 VSS rppd w=3u l=4.05u b=0
Xbottom17 bottom16 bottom17 VSS rppd w=3u l=4.05u b=0
Xbottom18 bottom17 bottom18 VSS rppd w=3u l=4.05u b=0
Xbottom19 bottom18 bottom19 VSS rppd w=3u l=4.05u b=0
Xbottom20 bottom19 bottom20 VSS rppd w=3u l=4.05u b=0
Xbottom21 bottom20 bottom21 VSS rppd w=3u l=4.05u b=0
Xbottom22 bottom21 bottom22 VSS rppd w=3u l=4.05u b=0
Xbottom23 bottom22 bottom23 VSS rppd w=3u l=4.05u b=0
Xbottom24 bottom23 bottom24 VSS rppd w=3u l=4.05u b=0
Xbottom25 bottom24 bottom25 VSS rppd w=3u l=4.05u b=0
Xbottom26 bottom25 bottom26 VSS rppd w=3u l=4.05u b=0
Xbottom27 bottom26 bottom27 VSS rppd w=3u l=4.05u b=0
Xbottom28 bottom27 VSS VSS rppd w=3u l=4.05u b=0 m=2 ; last half unit

* comparators, slice k reads tap k
Xslice1 vin tap1 strobe therm0 VDD VSS abecol_cmp
Xslice2 vin tap2 strobe therm1 VDD VSS abecol_cmp
Xslice3 vin tap3 strobe therm2 VDD VSS abecol_cmp
Xslice4 vin tap4 strobe therm3 VDD VSS abecol_cmp
Xslice5 vin tap5 strobe therm4 VDD VSS abecol_cmp
Xslice6 vin tap6 strobe therm5 VDD VSS abecol_cmp
Xslice7 vin tap7 strobe therm6 VDD VSS abecol_cmp
Xslice8 vin tap8 strobe therm7 VDD VSS abecol_cmp
Xslice9 vin tap9 strobe therm8 VDD VSS abecol_cmp
Xslice10 vin tap10 strobe therm9 VDD VSS abecol_cmp
Xslice11 vin tap11 strobe therm10 VDD VSS abecol_cmp
Xslice12 vin tap12 strobe therm11 VDD VSS abecol_cmp
Xslice13 vin tap13 strobe therm12 VDD VSS abecol_cmp
Xslice14 vin tap14 strobe therm13 VDD VSS abecol_cmp
Xslice15 vin tap15 strobe therm14 VDD VSS abecol_cmp
Xslice16 vin tap16 strobe therm15 VDD VSS abecol_cmp

* estimated wire loads, length times 0.2 fF/um, each line about 200 um along the sixteen slices
cw_vin vin VSS 40f
cw_strobe strobe VSS 40f
.ends
