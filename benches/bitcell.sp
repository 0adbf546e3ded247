ABECOL bitcell: read current and write time
.lib cornerMOSlv.lib mos_tt
.include build/xschem/abecol_bitcell.spice
.include spice/abecol_rows.sp
.include spice/abecol_write.sp
.param vdd=1.2
.option method=gear reltol=1e-4 num_threads=1

vvdd VDD 0 {vdd}
vvss VSS 0 0

* control sources, 500 ohm and 50 ps edges, 160 MHz clock
* write 1 (wwl 6.25 to 12.5 ns), write 0 (18.75 to 25 ns), write 1 (31.25 to 37.5 ns), read from 44 ns
vwd wd_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 15.625n {vdd} 15.675n 0 28.125n 0 28.175n {vdd})
vwe we_s 0 pwl(0 0 3.125n 0 3.175n {vdd} 40.625n {vdd} 40.675n 0)
vwwl wwl_s 0 pwl(0 0 6.25n 0 6.3n {vdd} 12.5n {vdd} 12.55n 0 18.75n 0 18.8n {vdd} 25n {vdd} 25.05n 0
+ 31.25n 0 31.3n {vdd} 37.5n {vdd} 37.55n 0)
vx x_s 0 pwl(0 0 41n 0 41.05n {vdd})
vhold hold_s 0 pwl(0 0 44n 0 44.05n {vdd})
vpulse pulse_s 0 pwl(0 0 44n 0 44.05n {vdd})
rwd wd_s wd 500
rwe we_s we 500
rwwl wwl_s wwl_in 500
rx x_s x 500
rhold hold_s hold 500
rpulse pulse_s pulse 500

* drivers, one row and one column used
xrows x VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pulse hold VSS
+ wwl_in VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ rwl rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS abecol_rows
xwrite wd VSS VSS VSS we wbl wbl1 wbl2 wbl3 wblb wblb1 wblb2 wblb3 VDD VSS abecol_write

* cell under test with its row and bitline loads
xcell wwl wbl wblb rwl rbl VDD VSS abecol_bitcell
cwl_wwl wwl VSS 12f ; capacitive model of 3 more access gates and the row wire
cwl_rwl rwl VSS 37f ; capacitive model of 3 more read gates (w=1u l=0.6u, 9 fF each) and the row wire
cwl_wbl wbl VSS 28f ; capacitive model of 17 unselected access junctions and the column wire
cwl_wblb wblb VSS 28f ; same on the complement

* rbl held at VDD, then stepped to the 0.5 VDD floor
vrbl rbl 0 pwl(0 {vdd} 52n {vdd} 53n {vdd/2})

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.save v(xcell.q) v(xcell.qb) v(wwl) i(vrbl) v(VDD)

.control
tran 20p 60n
let vhalf = 0.5 * v(VDD)[0]
let v10 = 0.1 * v(VDD)[0]
let v90 = 0.9 * v(VDD)[0]

* flip at half supply, and settled with both nodes within 10 % of their rails
let t_w1 = -1
let t_w0 = -1
let t_s1 = -1
let t_s0 = -1
let t_sb1 = -1
let t_sb0 = -1
meas tran t_w1 trig v(wwl) val=$&vhalf rise=1 targ v(xcell.q) val=$&vhalf rise=1
meas tran t_w0 trig v(wwl) val=$&vhalf rise=2 targ v(xcell.q) val=$&vhalf fall=1
meas tran t_s1 trig v(wwl) val=$&vhalf rise=1 targ v(xcell.q) val=$&v90 rise=1
meas tran t_sb1 trig v(wwl) val=$&vhalf rise=1 targ v(xcell.qb) val=$&v10 fall=1
meas tran t_s0 trig v(wwl) val=$&vhalf rise=2 targ v(xcell.q) val=$&v10 fall=1
meas tran t_sb0 trig v(wwl) val=$&vhalf rise=2 targ v(xcell.qb) val=$&v90 rise=1

* read current at the precharge level and at the 0.5 VDD floor
let i_top = 1
let i_floor = 1
meas tran i_top avg i(vrbl) from=49n to=51n
meas tran i_floor avg i(vrbl) from=57n to=59n

let failed = (t_w1 le 0) + (t_w0 le 0) + (t_s1 le 0) + (t_s0 le 0) + (t_sb1 le 0) + (t_sb0 le 0)
let failed = failed + (i_top ge 0) + (i_floor ge 0)
echo "failed_measures = $&failed"
if failed eq 0
  let write_ns = 1e9 * max(t_w1, t_w0)
  let write_settle_ns = 1e9 * max(max(t_s1, t_sb1), max(t_s0, t_sb0))
  let i_cell_ua = -1e6 * i_top
  let i_cell_floor_pct = 100 * i_floor / i_top
  echo "write_ns = $&write_ns"
  echo "write_settle_ns = $&write_settle_ns"
  echo "i_cell_ua = $&i_cell_ua"
  echo "i_cell_floor_pct = $&i_cell_floor_pct"
end
.endc
.end
