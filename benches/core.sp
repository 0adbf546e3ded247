ABECOL core alone: hold droop of the precharged read bitlines, precharge on resistance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/abecol_bitcell.spice
.include spice/abecol_core.sp
.include spice/abecol_rows.sp
.include spice/abecol_write.sp
.include spice/abecol_mux.sp
.param vdd=1.2
.option method=gear reltol=1e-4 num_threads=1

vvdd VDD 0 {vdd}
vvss VSS 0 0

* Every cell is written to 1, which leaves M7 on and the full bitline
* voltage across the wordline device, the largest leak of the read stack.
* The dummy rows can't be written, so they start at 1 as well: 1 V on q is
* above the latch's trip point at every corner and avoids a parameter in .ic.
.ic v(xdut.x_dummy_bottom_c0.q)=1 v(xdut.x_dummy_bottom_c0.qb)=0
+ v(xdut.x_dummy_bottom_c1.q)=1 v(xdut.x_dummy_bottom_c1.qb)=0
+ v(xdut.x_dummy_bottom_c2.q)=1 v(xdut.x_dummy_bottom_c2.qb)=0
+ v(xdut.x_dummy_bottom_c3.q)=1 v(xdut.x_dummy_bottom_c3.qb)=0
+ v(xdut.x_dummy_top_c0.q)=1 v(xdut.x_dummy_top_c0.qb)=0
+ v(xdut.x_dummy_top_c1.q)=1 v(xdut.x_dummy_top_c1.qb)=0
+ v(xdut.x_dummy_top_c2.q)=1 v(xdut.x_dummy_top_c2.qb)=0
+ v(xdut.x_dummy_top_c3.q)=1 v(xdut.x_dummy_top_c3.qb)=0

* phases: all rows write 1 in half-clocks 1 and 2, precharge until 9.375 ns,
* then a 45 ns hold with every read wordline low
vpre pre_s 0 pwl(0 {vdd} 9.375n {vdd} 9.425n 0)
vhold hold_s 0 pwl(0 0 9.375n 0 9.425n {vdd})
vwe we_s 0 pwl(0 0 1.5625n 0 1.6125n {vdd} 7.8125n {vdd} 7.8625n 0)
vwd wd_s 0 pwl(0 0 1.5625n 0 1.6125n {vdd})
vwwl wwl_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 6.25n {vdd} 6.3n 0)
vlow low_s 0 0

* source impedance of the logic
rpre pre_s pre 500
rhold hold_s hold 500
rwe we_s we 500
rwd wd_s wd 500
rwwl wwl_s wwl_in 500
rlow low_s low 500

* row drivers, write drivers and the column mux (no column selected)
xrows low low low low low low low low low low low low low low low low low hold pre
+ wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in wwl_in
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS abecol_rows
xwrite wd wd wd wd we wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 VDD VSS abecol_write
xmux rbl0 rbl1 rbl2 rbl3 low low low low vin VDD VSS abecol_mux
xload vin VSS cap_cmim w=12u l=12u

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre VDD VSS abecol_core

* Second core with the precharge held on and 20 kohm drawn from each bitline,
* about 55 uA, for the on resistance near VDD. Its cells are idle.
xron VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD ron_bl0 ron_bl1 ron_bl2 ron_bl3 VDD VDD VSS abecol_core
rdraw0 ron_bl0 VSS 20k
rdraw1 ron_bl1 VSS 20k
rdraw2 ron_bl2 VSS 20k
rdraw3 ron_bl3 VSS 20k

.save v(VDD) v(pre) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(ron_bl0) v(ron_bl1) v(ron_bl2) v(ron_bl3)
+ v(xdut.x_r0_c0.q) v(xdut.x_r15_c3.q) v(xdut.x_dummy_top_c0.q)

.control
set num_threads=1
tran 20p 56n
meas tran vsup find v(VDD) at=1n
let half = vsup/2

* every cell must hold 1 through the hold, or the droop is not the worst case
let q_low = 0
meas tran q_first find v(xdut.x_r0_c0.q) at=55n
meas tran q_last find v(xdut.x_r15_c3.q) at=55n
meas tran q_dummy find v(xdut.x_dummy_top_c0.q) at=55n
let q_min = q_first
if q_last < q_min
  let q_min = q_last
end
if q_dummy < q_min
  let q_min = q_dummy
end
if q_min < 0.9*vsup
  echo "cells lost their 1 (lowest q $&q_min V), droop not printed"
  quit 1
end

* droop from 1 ns after pre falls to 45 ns later, worst column
let t_pre = -1
meas tran t_pre when v(pre)=$&half fall=1
if t_pre < 0
  echo "pre never fell, droop not printed"
  quit 1
end
let t_start = t_pre + 1n
let t_end = t_start + 45n
let droop_mv = -1
foreach column 0 1 2 3
  let v_start = -1
  let v_end = -1
  meas tran v_start find v(rbl$column) at=$&t_start
  meas tran v_end find v(rbl$column) at=$&t_end
  if v_start < 0 or v_end < 0
    echo "bitline $column not measured, droop not printed"
    quit 1
  end
  let drop = 1000*(v_start - v_end)
  echo "droop_rbl$column = $&drop mV"
  if drop > droop_mv
    let droop_mv = drop
  end
end
echo "droop_mv = $&droop_mv"

* on resistance of the precharge, worst column
let ron_kohm = -1
foreach column 0 1 2 3
  let v_bl = -1
  meas tran v_bl find v(ron_bl$column) at=5n
  if v_bl <= 0
    echo "precharge bitline $column not measured, on resistance not printed"
    quit 1
  end
  let ron = (vsup - v_bl)/(v_bl/20)
  echo "ron_rbl$column = $&ron kohm"
  if ron > ron_kohm
    let ron_kohm = ron
  end
end
echo "precharge_ron_kohm = $&ron_kohm"
.endc
.end
