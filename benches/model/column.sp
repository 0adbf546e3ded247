ABECOL model bench: held bitline of column 0 at 0 to 16 open rows, transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* KLU gives the same waveforms in less time
.option klu

* Cycles of 4 half-clocks. Column 0 holds from the pulse to its connect in
* half-clock 4, which is where the next cycle's precharge starts here.
.param period=12.5n
.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

vvdd vdd 0 {vdd}
vvss vss 0 0

* phases
vpre pre_src 0 pulse({vdd} 0 6.225n 50p 50p {period - 6.3n} {period})
vhold hold_src 0 pulse(0 {vdd} 6.25n 50p 50p {period - 6.3n} {period})
rpre pre_src pre 500
rhold hold_src hold 500

vtrim0 trim0_src 0 {bit0 * vdd}
vtrim1 trim1_src 0 {bit1 * vdd}
vtrim2 trim2_src 0 {bit2 * vdd}
vtrim3 trim3_src 0 {bit3 * vdd}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

* write port idle
vidle idle_src 0 0
ridle idle_src idle 500

* Cycle k reads count k: row r opens from cycle r + 1 on, its input bit
* launched at the falling edge that starts half-clock 1.
.param t_x={period + 3.125n}
vx0 x_src0 0 pwl(0 0 {t_x + 0*period} 0 {t_x + 0*period + 50p} {vdd})
vx1 x_src1 0 pwl(0 0 {t_x + 1*period} 0 {t_x + 1*period + 50p} {vdd})
vx2 x_src2 0 pwl(0 0 {t_x + 2*period} 0 {t_x + 2*period + 50p} {vdd})
vx3 x_src3 0 pwl(0 0 {t_x + 3*period} 0 {t_x + 3*period + 50p} {vdd})
vx4 x_src4 0 pwl(0 0 {t_x + 4*period} 0 {t_x + 4*period + 50p} {vdd})
vx5 x_src5 0 pwl(0 0 {t_x + 5*period} 0 {t_x + 5*period + 50p} {vdd})
vx6 x_src6 0 pwl(0 0 {t_x + 6*period} 0 {t_x + 6*period + 50p} {vdd})
vx7 x_src7 0 pwl(0 0 {t_x + 7*period} 0 {t_x + 7*period + 50p} {vdd})
vx8 x_src8 0 pwl(0 0 {t_x + 8*period} 0 {t_x + 8*period + 50p} {vdd})
vx9 x_src9 0 pwl(0 0 {t_x + 9*period} 0 {t_x + 9*period + 50p} {vdd})
vx10 x_src10 0 pwl(0 0 {t_x + 10*period} 0 {t_x + 10*period + 50p} {vdd})
vx11 x_src11 0 pwl(0 0 {t_x + 11*period} 0 {t_x + 11*period + 50p} {vdd})
vx12 x_src12 0 pwl(0 0 {t_x + 12*period} 0 {t_x + 12*period + 50p} {vdd})
vx13 x_src13 0 pwl(0 0 {t_x + 13*period} 0 {t_x + 13*period + 50p} {vdd})
vx14 x_src14 0 pwl(0 0 {t_x + 14*period} 0 {t_x + 14*period + 50p} {vdd})
vx15 x_src15 0 pwl(0 0 {t_x + 15*period} 0 {t_x + 15*period + 50p} {vdd})
rx0 x_src0 x0 500
rx1 x_src1 x1 500
rx2 x_src2 x2 500
rx3 x_src3 x3 500
rx4 x_src4 x4 500
rx5 x_src5 x5 500
rx6 x_src6 x6 500
rx7 x_src7 x7 500
rx8 x_src8 x8 500
rx9 x_src9 x9 500
rx10 x_src10 x10 500
rx11 x_src11 x11 500
rx12 x_src12 x12 500
rx13 x_src13 x13 500
rx14 x_src14 x14 500
rx15 x_src15 x15 500

xpgen hold pre trim0 trim1 trim2 trim3 pulse vdd vss abecol_pgen

xrows x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 pulse hold pre
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss abecol_rows

xwrite idle idle idle idle idle wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 vdd vss abecol_write

xcore wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre vdd vss abecol_core

* every cell and both dummy rows start at 1
.ic v(xcore.x_r0_c0_q)={vdd} v(xcore.x_r0_c0_qb)=0
+ v(xcore.x_r0_c1_q)={vdd} v(xcore.x_r0_c1_qb)=0
+ v(xcore.x_r0_c2_q)={vdd} v(xcore.x_r0_c2_qb)=0
+ v(xcore.x_r0_c3_q)={vdd} v(xcore.x_r0_c3_qb)=0
+ v(xcore.x_r1_c0_q)={vdd} v(xcore.x_r1_c0_qb)=0
+ v(xcore.x_r1_c1_q)={vdd} v(xcore.x_r1_c1_qb)=0
+ v(xcore.x_r1_c2_q)={vdd} v(xcore.x_r1_c2_qb)=0
+ v(xcore.x_r1_c3_q)={vdd} v(xcore.x_r1_c3_qb)=0
+ v(xcore.x_r2_c0_q)={vdd} v(xcore.x_r2_c0_qb)=0
+ v(xcore.x_r2_c1_q)={vdd} v(xcore.x_r2_c1_qb)=0
+ v(xcore.x_r2_c2_q)={vdd} v(xcore.x_r2_c2_qb)=0
+ v(xcore.x_r2_c3_q)={vdd} v(xcore.x_r2_c3_qb)=0
+ v(xcore.x_r3_c0_q)={vdd} v(xcore.x_r3_c0_qb)=0
+ v(xcore.x_r3_c1_q)={vdd} v(xcore.x_r3_c1_qb)=0
+ v(xcore.x_r3_c2_q)={vdd} v(xcore.x_r3_c2_qb)=0
+ v(xcore.x_r3_c3_q)={vdd} v(xcore.x_r3_c3_qb)=0
+ v(xcore.x_r4_c0_q)={vdd} v(xcore.x_r4_c0_qb)=0
+ v(xcore.x_r4_c1_q)={vdd} v(xcore.x_r4_c1_qb)=0
+ v(xcore.x_r4_c2_q)={vdd} v(xcore.x_r4_c2_qb)=0
+ v(xcore.x_r4_c3_q)={vdd} v(xcore.x_r4_c3_qb)=0
+ v(xcore.x_r5_c0_q)={vdd} v(xcore.x_r5_c0_qb)=0
+ v(xcore.x_r5_c1_q)={vdd} v(xcore.x_r5_c1_qb)=0
+ v(xcore.x_r5_c2_q)={vdd} v(xcore.x_r5_c2_qb)=0
+ v(xcore.x_r5_c3_q)={vdd} v(xcore.x_r5_c3_qb)=0
+ v(xcore.x_r6_c0_q)={vdd} v(xcore.x_r6_c0_qb)=0
+ v(xcore.x_r6_c1_q)={vdd} v(xcore.x_r6_c1_qb)=0
+ v(xcore.x_r6_c2_q)={vdd} v(xcore.x_r6_c2_qb)=0
+ v(xcore.x_r6_c3_q)={vdd} v(xcore.x_r6_c3_qb)=0
+ v(xcore.x_r7_c0_q)={vdd} v(xcore.x_r7_c0_qb)=0
+ v(xcore.x_r7_c1_q)={vdd} v(xcore.x_r7_c1_qb)=0
+ v(xcore.x_r7_c2_q)={vdd} v(xcore.x_r7_c2_qb)=0
+ v(xcore.x_r7_c3_q)={vdd} v(xcore.x_r7_c3_qb)=0
+ v(xcore.x_r8_c0_q)={vdd} v(xcore.x_r8_c0_qb)=0
+ v(xcore.x_r8_c1_q)={vdd} v(xcore.x_r8_c1_qb)=0
+ v(xcore.x_r8_c2_q)={vdd} v(xcore.x_r8_c2_qb)=0
+ v(xcore.x_r8_c3_q)={vdd} v(xcore.x_r8_c3_qb)=0
+ v(xcore.x_r9_c0_q)={vdd} v(xcore.x_r9_c0_qb)=0
+ v(xcore.x_r9_c1_q)={vdd} v(xcore.x_r9_c1_qb)=0
+ v(xcore.x_r9_c2_q)={vdd} v(xcore.x_r9_c2_qb)=0
+ v(xcore.x_r9_c3_q)={vdd} v(xcore.x_r9_c3_qb)=0
+ v(xcore.x_r10_c0_q)={vdd} v(xcore.x_r10_c0_qb)=0
+ v(xcore.x_r10_c1_q)={vdd} v(xcore.x_r10_c1_qb)=0
+ v(xcore.x_r10_c2_q)={vdd} v(xcore.x_r10_c2_qb)=0
+ v(xcore.x_r10_c3_q)={vdd} v(xcore.x_r10_c3_qb)=0
+ v(xcore.x_r11_c0_q)={vdd} v(xcore.x_r11_c0_qb)=0
+ v(xcore.x_r11_c1_q)={vdd} v(xcore.x_r11_c1_qb)=0
+ v(xcore.x_r11_c2_q)={vdd} v(xcore.x_r11_c2_qb)=0
+ v(xcore.x_r11_c3_q)={vdd} v(xcore.x_r11_c3_qb)=0
+ v(xcore.x_r12_c0_q)={vdd} v(xcore.x_r12_c0_qb)=0
+ v(xcore.x_r12_c1_q)={vdd} v(xcore.x_r12_c1_qb)=0
+ v(xcore.x_r12_c2_q)={vdd} v(xcore.x_r12_c2_qb)=0
+ v(xcore.x_r12_c3_q)={vdd} v(xcore.x_r12_c3_qb)=0
+ v(xcore.x_r13_c0_q)={vdd} v(xcore.x_r13_c0_qb)=0
+ v(xcore.x_r13_c1_q)={vdd} v(xcore.x_r13_c1_qb)=0
+ v(xcore.x_r13_c2_q)={vdd} v(xcore.x_r13_c2_qb)=0
+ v(xcore.x_r13_c3_q)={vdd} v(xcore.x_r13_c3_qb)=0
+ v(xcore.x_r14_c0_q)={vdd} v(xcore.x_r14_c0_qb)=0
+ v(xcore.x_r14_c1_q)={vdd} v(xcore.x_r14_c1_qb)=0
+ v(xcore.x_r14_c2_q)={vdd} v(xcore.x_r14_c2_qb)=0
+ v(xcore.x_r14_c3_q)={vdd} v(xcore.x_r14_c3_qb)=0
+ v(xcore.x_r15_c0_q)={vdd} v(xcore.x_r15_c0_qb)=0
+ v(xcore.x_r15_c1_q)={vdd} v(xcore.x_r15_c1_qb)=0
+ v(xcore.x_r15_c2_q)={vdd} v(xcore.x_r15_c2_qb)=0
+ v(xcore.x_r15_c3_q)={vdd} v(xcore.x_r15_c3_qb)=0
+ v(xcore.x_dummy_bottom_c0_q)={vdd} v(xcore.x_dummy_bottom_c0_qb)=0
+ v(xcore.x_dummy_bottom_c1_q)={vdd} v(xcore.x_dummy_bottom_c1_qb)=0
+ v(xcore.x_dummy_bottom_c2_q)={vdd} v(xcore.x_dummy_bottom_c2_qb)=0
+ v(xcore.x_dummy_bottom_c3_q)={vdd} v(xcore.x_dummy_bottom_c3_qb)=0
+ v(xcore.x_dummy_top_c0_q)={vdd} v(xcore.x_dummy_top_c0_qb)=0
+ v(xcore.x_dummy_top_c1_q)={vdd} v(xcore.x_dummy_top_c1_qb)=0
+ v(xcore.x_dummy_top_c2_q)={vdd} v(xcore.x_dummy_top_c2_qb)=0
+ v(xcore.x_dummy_top_c3_q)={vdd} v(xcore.x_dummy_top_c3_qb)=0

* mux with no column selected, the converter's input as its load
xmux rbl0 rbl1 rbl2 rbl3 idle idle idle idle vin vdd vss abecol_mux
xload vin vss cap_cmim w=12u l=12u

.save v(vdd) v(rbl0) v(pulse)

.control
set num_threads=1
tran 20p 212.5n 0 100p

let ok = 1
let supply = -1
meas tran supply find v(vdd) at=5n
if supply < 0
  echo "error: supply measure failed"
  let ok = 0
end
let half = supply / 2
let period = 12.5n

* held rbl0 0.2 ns before column 0 would connect, and the pulse of each cycle
let held = vector(17)
let widths = vector(17)
let count = 0
while count < 17
  let t_start = count * period
  let t_pre = t_start + 6.2n
  let t_held = t_start + 12.3n
  let bl_pre = -1
  let bl_held = -1
  let t_rise = -1
  let t_fall = -1
  meas tran bl_pre find v(rbl0) at=$&t_pre
  meas tran bl_held find v(rbl0) at=$&t_held
  meas tran t_rise when v(pulse)=$&half rise=1 td=$&t_start
  meas tran t_fall when v(pulse)=$&half fall=1 td=$&t_start
  if bl_pre < 0 or bl_held < 0 or t_rise < t_start or t_fall < t_rise or t_fall > t_held
    echo "error: count $&count has no clean pulse or held level in its cycle"
    let ok = 0
  else
    if supply - bl_pre > 2m
      echo "error: count $&count: bitline precharged only to $&bl_pre"
      let ok = 0
    end
  end
  let held[count] = bl_held
  let widths[count] = t_fall - t_rise
  let count = count + 1
end

if ok = 1
  echo "supply_volts = $&supply"
  echo "held_volts = $&held"
  echo "pulse_seconds = $&widths"
end
.endc
.end
