# ABECOL

ABECOL is a compute-in-memory column group for IHP SG13G2. A 16-row by 4-column array of 8T SRAM
cells holds sixteen 4-bit kernel weights, one weight bit per column, and computes the dot product of
those weights with sixteen 4-bit pixel codes. The pixels arrive one bit at a time as read-wordline
pulses, one input bit every 50 ns. Each open row whose stored bit is 1 takes one charge packet off
its read bitline, a flash converter turns each held bitline into a count from 0 to 16, and the logic
shifts and adds the sixteen counts of a pixel vector into the product. This is the input and synapse
composing of PRIME (Chi et al., "PRIME: A Novel Processing-in-Memory Architecture for Neural Network
Computation in ReRAM-Based Main Memory", ISCA 2016, introduced in section I), carried from a ReRAM crossbar to
binary SRAM cells.

```
 x[15:0] ─► abecol_rows ─ rwl[15:0] ─┐      wwl[15:0], wd[3:0], we ─► abecol_write
                ▲                    ▼                                     │
 hold, pre ─► abecol_pgen     ┌──────────────┐   wbl/wblb[3:0]             │
 trim[3:0] ─┘ (replica ramp,  │ abecol_core   │◄────────────────────────────┘
               MIM ratio end) │ 16x4 8T cells │
                              │ + dummy rows  │  rbl[3:0], 1 pF cap_cmim each,
                              └──────┬───────┘  precharged by pre
 sel[3:0] ─► abecol_mux (vin reset to VDD between columns)
                                     ▼ vin
 cmp ─► abecol_flash: rppd ladder, 16 x abecol_cmp (preamp, StrongARM, SR latch) ─► therm[15:0]
                                     ▼
 clk, rst_n ─► abecol_ctrl (calibration, host path) and abecol_compose (SystemVerilog)
```

What changed from PRIME, and why:

- Multi-level ReRAM cells became binary 8T cells with a decoupled read stack, because the kit has
  no resistive memory and a separate read port keeps a read from disturbing the stored bit.
- Voltage input drivers became bit-serial read-wordline pulses of a trimmed width.
- The current sense amplifier became integration onto a bitline capacitor, followed by a shared
  flash converter.

## Results

All figures below are from the schematic (no layout is drawn yet), from one `make check` run in a
clean clone of commit c59afbf, whose circuits and benches are the ones in this tree. Each names the
bench and corner that made it; `signoff/pending` lists every row still open, with its reason.

| Row | Limit | Figure | Bench, corner | Status |
| --- | --- | --- | --- | --- |
| count_exact_typical | 0 counts | 1 count | transfer, tt | open |
| dot_exact_typical | 0 | 10 | transfer, tt | open |
| count_error_corners | at most 1 count | 1 (tt, slow, sf, fs), 2 (fast) | transfer, every corner | open |
| count_error_mismatch | at most 1 count | up to 2; 5 of 25 samples stopped on "timestep too small" | transfer, 5 samples a corner | open |
| calibration_cycles | at most 64 | 43 (11 where code 0 already reads 16) | transfer, every corner | met |
| calibration_code | 1 to 14 | 5 (tt), 0 with cal_fail (slow), 14 (fast), 2 (sf), 5 (fs) | transfer, every corner | open |
| checkerboard | 0 cells | 0 (slow, sf), 21 (fs); tt and fast stopped on "timestep too small" | checker, every corner | open |
| cycle_time | at most 50 ns | 45.2 ns | cycle, slow | met |
| zero_column | code 0 | 0 (vin 0.6 mV below VDD at the strobe) | leak, fast | met |
| power | at most 0.40 mW | 0.31 mW | power, tt | met |
| model_agreement, model_dot_rms | | not built | | open |
| logic_bench, logic_reset, flow_* | | not built (the calibration's own Icarus test passes 35 of 35 checks) | | open |

Project rows (design review, findings 1 and 4):

| Row | Limit | Figure | Bench, corner | Status |
| --- | --- | --- | --- | --- |
| pulse_step | at most 2.2 % | 1.55 to 1.89 % | pgen, every corner | met |
| pulse_monotonic | above 0 % | 1.43 to 1.89 % | pgen, every corner | met |
| pulse_full_scale | 2.25 to 2.65 % | 2.46 (tt), 2.85 (slow), 2.40 (fast), 2.64 (sf), 2.37 (fs) | pgen, every corner | open |
| flash_kickback | at most 0.1 LSB | 0.82 (fast), 0.64 (slow) | flash | open |
| flash_decision | at most 1.5 ns | no decision for 1 mV (reads 15); the run of commit c59afbf printed -1 for this and was wrongly judged a pass, so the bench now prints no figure | flash, slow | open |

At tt the calibrated transfer has a gain of 33.5 mV per count on column 0 (34.4, 35.6 and 36.2 mV
on columns 1 to 3), an integral nonlinearity of 0.31 LSB and a bitline floor of 662 mV, all from the
held bitlines of the transfer bench.

## How it works

Each input-bit cycle is 50 ns, sixteen half-clocks of the 160 MHz clock. The sensor's timing
controller precharges the read bitlines (`pre`, half-clocks 0 and 1), then raises `hold`. The pulse
generator then makes one read-wordline pulse whose width is set by `trim`, and every row whose input
bit is 1 opens for that long. A cell that stores 1 sinks its read current for the width of the pulse,
so its bitline falls by one packet, and the 1 pF cap_cmim on the bitline holds the result. The mux
then presents the four columns in turn (half-clocks 4, 7, 10 and 13), resetting `vin` to VDD between
them, and the flash converter strobes each one (`cmp` in half-clocks 5, 8, 11 and 14). The count is
the number of its sixteen comparators that fire.

The pulse generator discharges a MIM ramp with four replicas of the cell's read stack and ends the
pulse when the ramp has fallen by a fixed share of VDD, about 0.35 VDD, set by the ratio of two MIM
capacitors on an auto-zeroed sense node. The packet is then set by capacitor ratios and the replica
current rather than by an inverter threshold. The end-point stage takes its load current from a
replica stack too, so its delay follows the cell current, and eight inverters after it stand in for
the charge a cell loses at its wordline edges. Its 4-bit trim adds binary-weighted MIM units to the
ramp, about 1.6 % of full scale per step at tt. The calibration in `abecol_ctrl` writes 1 into
every cell, tries code 0, then searches the shortest code at which sixteen open rows read 16 on
column 0 and keeps one step more.

| Pin | Direction | Function |
| --- | --- | --- |
| `pre`, `hold`, `sel[3:0]`, `cmp` | in | phases from the sensor's timing controller |
| `x[15:0]` | in | input bits, one per row, launched in half-clock 1 |
| `wwl[15:0]`, `wd[3:0]`, `we` | in | write port: wordlines on rising clock edges, data on falling edges |
| `trim[3:0]` | in | pulse-width trim, from the calibration |
| `therm[15:0]` | out | thermometer code of the column being converted |
| `VDD`, `VSS` | supply | 1.2 V (1.08 to 1.32 V) |

The whole-circuit benches start from a supply ramped from zero in 1 ns and run ngspice's gear
integration at its default charge tolerance, with KLU and a 100 ps ceiling on the step. XSPICE
devices make ngspice cut trtol to 1; the decks set it back to 3, which saves a quarter of the
Newton iterations and still runs through the sixteen latches regenerating at a strobe, where 7
stopped on "timestep too small" (the reasons are in `doc/failures.rst`). One input-bit cycle of
the whole circuit (about 1,350 MOSFETs) takes about 4,000 Newton iterations: ngspice's `rusage`
counted 12,914 transient iterations over the first 160 ns of the `transfer` deck at tt.

## Running it

The project needs the kit and tools of this machine (IHP SG13G2 under `PDK_ROOT`, ngspice 45,
xschem, Icarus Verilog) and the sign-off command `signoff`, which is not part of this repository.
Only a run whose last line reads `SIGNOFF PASS` is signed off.

The whole circuit at typical, with the calibration logic running beside the transistors, prints
the calibration code, the count error, the composed dot product's error and the held bitlines:

    make all
    signoff sim signoff/abecol.toml transfer --corner tt --samples 0

It takes about 15 minutes on one core. Without `--samples 0` the command also runs the five
mismatch samples of the typical corner.

The codes read in each conversion are in `build/signoff/abecol.sim.transfer/spec/transfer/tt/host.log`.

All tests, as CI runs them (netlists and logic, the logic's unit test, the measurement tests, and
`signoff run` on every configuration in `signoff/`):

    make check

Rows of the specification that are not met yet, and parts not built yet, are listed with their
figures in `signoff/pending`, which `make check` prints at the end.

`make check` took 1 h 25 min of wall time on this machine (8 cores) in a clean clone with an empty
HOME, almost all of it in `signoff run`. The checker bench costs most: 50 input-bit cycles at each
of five corners, about 50 minutes a run. The 30 transfer runs (five corners, 25 mismatch samples)
come next, at 10 to 20 minutes each. That run ended in SIGNOFF FAIL only because the pending list of
its commit lacked the checkerboard row and the planted fault whose run stopped; both are listed now.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf cells: bitcell, pulse generator, comparator slice |
| `spice/` | Hand-written blocks: core, row drivers, write drivers, mux, flash converter, top |
| `rtl/` | Calibration and host path (`abecol_ctrl`), composing (`abecol_compose`) |
| `benches/` | ngspice decks, the shared whole-circuit rig and the bench-side logic |
| `abecol/` | Python measurements that read the benches' records |
| `tests/` | pytest tests, the logic's unit test, planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures |
