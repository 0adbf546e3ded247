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

Unless a row says otherwise, every figure below comes from one CI rehearsal, `make check` in a clean
clone of commit 5cd62b0 with an empty HOME on 8 cores (called "the rehearsal" below). The whole
circuit runs with its blocks as schematics and the drawn core as its extracted netlist (capacitance
only); the block rows are schematic except `array`, which uses the extracted core. `signoff/pending`
lists every row still open, with its reason.

Rows of the specification:

| Row | Limit | Figure | Bench, corner | Status |
| --- | --- | --- | --- | --- |
| count_exact_typical | 0 counts | 0 | transfer, tt | met |
| dot_exact_typical | 0 | 0 | transfer, tt | met |
| count_error_corners | at most 1 count | at most 1; 0 on the counts that the transfer bench applies, but counts near mid-scale were seen one high at fast | transfer, every corner | met |
| count_error_mismatch | at most 1 count | 1 at most in each of the 25 samples; calibrated codes 6 to 12 | transfer, five samples a corner | met |
| calibration_cycles | at most 64 | 43 | transfer, every corner and sample | met |
| calibration_code | 1 to 14 | 9 (tt), 7 (slow), 9 (fast), 5 (sf), 8 (fs); 6 to 12 in the samples | transfer, every corner | met |
| checkerboard | 0 cells | 0 at each of the five corners (128 reads each), extracted core | checker, every corner | met |
| cycle_time | at most 50 ns | 45.15 ns, extracted core | cycle, slow | met |
| zero_column | code 0 | 0, a zero column converted right after a full-scale one | leak, fast | met |
| power | at most 0.40 mW | 0.683 mW: 0.341 mW of transistors and 0.342 mW of logic (run of e9974b1, see Logic) | power, tt, fixed code 8 over one composed vector | open |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.384 ns and 0.131 ns, worst of slow and fast, 5 % derate (run of f325179) | flow | met |
| flow_violations | 0 | 0 routing and antenna violations (run of f325179) | flow | met |
| model_agreement | at most 10 mV | 3.15 (tt), 3.39 (slow), 4.24 (fast), 2.34 (sf), 4.33 mV (fs), model against the extracted core (not the rehearsal: `signoff sim` of d860612) | model, every corner | met |
| model_dot_rms (stretch) | at most 1.5 % | 1.83 % (tt) to 2.02 % (fast), 2,000 products on 20 mismatched parts of the model (`signoff sim` of d860612) | model, every corner | missed, gates nothing |
| logic_bench, logic_reset | 0 checks, 0 bits | 0 of 44 checks failed, no output bit unknown after reset (RTL around the model, `signoff sim` of 1f4e775) | logic | met |

Project rows of the whole circuit and the blocks:

| Row | Limit | Figure | Bench, corner | Status |
| --- | --- | --- | --- | --- |
| full_scale_holds | 16 | 16 at each of the five corners, every column | transfer | met |
| full_scale_holds_mismatch | 16 | 15 in tt sample 5, where column 2 held 4.8 mV less drop than the calibrated column 0 and the 100 ps step ceiling shortened the code-9 pulse by 26 ps (16 on every column at 50 ps, run by hand); 16 in the other samples | transfer, five samples a corner | open |
| transfer_inl_typical | at most 0.15 | 0.27; a thick-oxide read device gives 0.041 on the `column` bench (schematic core, run by hand) but takes the pulse's full scale out of its window at slow and sf, so it is not kept | transfer, tt | open |
| transfer_inl_corners | at most 0.25 | 0.27 (tt), 0.16 (slow), 0.31 (fast), 0.18 (sf), 0.22 (fs) | transfer, every corner | open |
| checker_disturb | 0 | 0 at every corner | checker | met |
| pulse_step, pulse_monotonic | at most 2.2 %, above 0 | 1.38 % to 1.56 % largest, 1.14 % to 1.43 % smallest | pgen, every corner | met |
| pulse_full_scale | 2.58 to 3.02 % | 2.78 % (slow) to 2.85 % (fast) | pgen, every corner | met |
| pulse_end, pulse_power | at most 4.5 ns, 20 uW (tt) | 2.19 to 3.21 ns (fs); 17.6 uW | pgen | met |
| flash_kickback | at most 0.1 LSB | 1.03 (fast), 1.03 (slow), from `signoff sim` of the flash bench in this tree (the rehearsal's deck gave 0.96 and 1.04) | flash | open |
| flash_decision | at most 1.5 ns | 1 mV below tap 16 reads 15 at slow, so no time is printed | flash, slow | open |
| flash_taps | 0 conversions | 4 of 16 at slow (taps 15 and 16, 0.1 LSB below) and 4 at fast (tap 1 below, tap 8 above); 0 at tt, sf and fs run by hand; `signoff sim` of the flash bench in this tree | flash, slow and fast | open |
| slice_offset | at most 4 mV | 11.9 mV sigma over ten samples | slice, tt | open |
| noise_3sigma | at most 0.12 LSB | 0.065 (slow) to 0.114 (fs): 3 sigma of the bitline's kT/C and the top comparator's input-referred noise, an estimate from .noise (`signoff sim` of f87128a) | noise, every corner | met |
| cell_write | at most 3.125 ns | 0.12 to 0.25 ns | bitcell, every corner | met |
| cell_read_margin | at least 150 mV | 252 (sf) to 342 mV, extracted core | array, every corner | met |
| array_write_errors, array_read_disturb | 0 cells | 0, extracted core | array, every corner | met |

Rows of the drawn core (`signoff/abecol_core.toml`, extracted netlist, a run of 6f9286e):

| Row | Limit | Figure | Status |
| --- | --- | --- | --- |
| DRC, LVS | 0 errors, a match | 0; 586 devices and 47 ports match | met |
| hold_droop | at most 2 mV | 1.19 (tt), 0.92 (slow), 10.74 (fast), 0.85 (sf), 4.92 mV (fs); a thick-oxide wordline device meets it (1.62 mV at fast) but lets zero cells take four times the charge, so it waits for whole-circuit runs | open |
| precharge_ron | at most 0.7 kohm | 0.41 (tt), 0.53 (slow), 0.31 (fast), 0.40 (sf), 0.55 kohm (fs) | met |

At tt the calibrated transfer has a gain of 34.6 mV per count on column 0 (33.9, 34.2 and 34.4 mV
on columns 1 to 3) and a bitline floor of 646 mV, from the held bitlines of the transfer bench on
the extracted core. The drop per count falls from about 36 mV at low counts to 34 mV at 16, because
the read device leaves saturation near the floor and each counted cell refills its read node from
the bitline after the pulse. Without mismatch, a count near mid-scale can read one high at fast.

ngspice's devices are silent in transient, so the noise is an estimate from `.noise` at two
operating points (the `noise` bench). One is the bitline at the end of its precharge, where `pre`
falling freezes its kT/C. The other is the top comparator balanced at its tap, with column 0
connected and the strobe low: its preamplifier's output noise from 1 kHz to 100 GHz, referred to
`vin` by the preamplifier's gain. The latch's own noise at its decision is not counted. Figures
from `signoff sim signoff/abecol.toml noise` of f87128a, schematic converter and mux, extracted core:

| Corner | Preamplifier gain | Comparator, input-referred | Bitline kT/C | 3 sigma |
| --- | --- | --- | --- | --- |
| tt | 3.41 | 675 uV | 87 uV | 0.073 LSB |
| slow | 4.22 | 536 uV | 76 uV | 0.065 LSB |
| fast | 2.41 | 955 uV | 100 uV | 0.094 LSB |
| sf | 3.73 | 582 uV | 80 uV | 0.070 LSB |
| fs | 2.35 | 951 uV | 96 uV | 0.114 LSB |

The bitline's figure is above the 63 uV of an ideal switch on 1.06 pF. Its spectrum at tt is flat
at 3.5 nV/sqrt(Hz) up to the precharge pole, the thermal noise of about 0.75 kohm, where the
precharge device's on-resistance is 0.41 kohm with 55 uA drawn (core bench).

![Trim](doc/pulse_trim.png)

One cell's bitline drop through its row driver against the trim code, untrimmed, at the five
corners (`pgen` bench, schematic, `make plots` of 5c34468). The bar marks the window of the
row pulse_full_scale at code 8.

## How it works

Each input-bit cycle is 50 ns, sixteen half-clocks of the 160 MHz clock. The sensor's timing
controller precharges the read bitlines (`pre`, half-clocks 0 and 1), then raises `hold`. The pulse
generator then makes one read-wordline pulse whose width is set by `trim`, and every row whose input
bit is 1 opens for that long. A cell that stores 1 sinks its read current for the width of the pulse,
so its bitline falls by one packet, and the 1 pF cap_cmim on the bitline holds the result. The mux
then presents the four columns in turn (half-clocks 4, 7, 10 and 13), resetting `vin` to VDD between
them, and the flash converter strobes each one (`cmp` in half-clocks 5, 8, 11 and 14). `hold` stays
high from half-clock 2 to the end of the cycle, each select stays high through its strobe (`sel0` in
half-clocks 4 and 5, `sel1` in 7 and 8, `sel2` in 10 and 11, `sel3` in 13 and 14), and `cmp` is high
for one half-clock. A select that falls starts the `vin` reset. The count is the number of its
sixteen comparators that fire.

The pulse generator discharges a MIM ramp with four replicas of the cell's read stack and ends the
pulse when the ramp has fallen by a fixed share of VDD, about 0.35 VDD, set by the ratio of two MIM
capacitors on an auto-zeroed sense node. The packet is then set by capacitor ratios and the replica
current rather than by an inverter threshold. The end-point stage takes its load current from a
replica stack too, so its delay follows the cell current, and eight inverters after it stand in for
the charge a cell loses at its wordline edges. Its 4-bit trim adds binary-weighted MIM units to the
ramp, about 1.6 % of full scale per step at tt. The calibration in `abecol_ctrl` writes 1 into
every cell, tries code 0, then searches the shortest code at which sixteen open rows read 16 on
column 0 and keeps one step more. It raises `cal_fail` when code 0 already reads 16 or when the
shortest passing code is 14 or more, and the trim then saturates at 15 rather than wrapping.

The pixel bits arrive least significant bit first, and the host raises `start` in the cycle that
applies bit 0. `abecol_compose` weights each column's count by 2 to the power of the input bit plus
the weight bit, and the fourth column of the last bit, sampled as the next cycle begins, still
enters its own product, so vectors can follow each other without a gap.

| Pin | Direction | Function |
| --- | --- | --- |
| `pre`, `hold`, `sel[3:0]`, `cmp` | in | phases from the sensor's timing controller; `hold` stays high from half-clock 2 to the end of the cycle, each select stays high through its strobe (`sel0` in half-clocks 4 and 5, `sel1` in 7 and 8, `sel2` in 10 and 11, `sel3` in 13 and 14), and `cmp` is high for one half-clock. A select that falls starts the `vin` reset. |
| `x[15:0]` | in | input bits, one per row, launched in half-clock 1 |
| `wwl[15:0]`, `wd[3:0]`, `we` | in | write port: wordlines on rising clock edges, data on falling edges |
| `trim[3:0]` | in | pulse-width trim, from the calibration |
| `therm[15:0]` | out | thermometer code of the column being converted |
| `VDD`, `VSS` | supply | 1.2 V (1.08 to 1.32 V) |

The whole-circuit benches start from a supply ramped from zero in 1 ns and run ngspice's gear
integration at its default charge tolerance, with KLU and a 100 ps ceiling on the step. XSPICE
devices make ngspice cut trtol to 1; the decks set it back to 3, which still runs through the
sixteen latches regenerating at a strobe, where 5 and 7 stopped on "timestep too small". A 200 ps
ceiling stopped two runs of a CI rehearsal the same way (the reasons are in `doc/failures.rst`).
The bench-side logic takes its clock from a sine through a threshold at half the supply, which
gives the solver no breakpoints: at a 200 ps ceiling the sine took 13 % fewer Newton iterations
than a pulse clock over 260 ns of the `power` deck at tt. With the pulse clock and the 100 ps
ceiling the same 260 ns took 21,823 iterations, about 4,200 for each input-bit cycle of the whole
circuit (about 1,430 MOSFETs and 90 poly resistors).

## Logic

The logic runs beside the array on both edges of the 160 MHz clock, and `abecol_logic` holds all
of it: one phase counter (`abecol_phase`), hold registers for the codes of columns 0 and 2
(`abecol_hold`), the calibration and host path (`abecol_ctrl`) and the composing
(`abecol_compose`). The counter restarts at the one falling edge of each cycle that sees `pre`
high, and every other part reads the cycle's position from it. Columns 0 and 2 are strobed only
half a clock before the edges that take them (half-clocks 6 and 12), less time than a count of
sixteen bits needs at the flow's slow corner, so the hold registers take their codes as they
stand and we count them later. Columns 1 and 3 have a full clock and are counted straight from
`therm`. Each cycle's four counts form its partial product (count 0, plus twice count 1, and so
on), which enters an accumulator least significant input bit first. The product still comes out
as the next cycle begins, as before.

Every register group that loads on a few edges only runs on the kit's clock gate
(`sg13g2_lgcp_1`, a latch and an AND in simulation):

| Registers | Edge | Clocked |
| --- | --- | --- |
| phase counter (3, Gray code) | falling | always |
| `x`, `start` as taken at launch | falling | at launch, and at the end of a calibration trial |
| search, `trim`, `wd`, `we` | falling | during calibration, and when the host changes `wd` or `we` |
| `wwl` | rising | during calibration, and while the host or `wwl` holds a wordline |
| hold registers (16) | rising | half-clocks 6 and 12 of a trial or a vector |
| partial product (6) | rising | half-clock 10 of a vector |
| accumulator, low bits, bit count | rising | half-clocks 14 and 0 of a vector, and its start |
| `dot`, `valid` | rising | a vector's start and end |

| Port | Direction | Function |
| --- | --- | --- |
| `clk`, `rst_n` | in | 160 MHz clock, asynchronous reset |
| `pre` | in | precharge phase from the timing controller |
| `therm[15:0]` | in | the flash's code |
| `host_x[15:0]`, `start` | in | the host's input bits and the mark of bit 0, taken at launch |
| `host_wwl[15:0]`, `host_wd[3:0]`, `host_we` | in | the host's writes, passed on once calibration is done |
| `x`, `wwl`, `wd`, `we`, `trim` | out | to the IP's pins of the same names |
| `cal_done`, `cal_fail` | out | end and result of calibration |
| `dot[11:0]`, `valid` | out | composed product of the last vector |

`make logic-netlist` maps the logic with Yosys at the kit's typical Liberty to 615 cells: 109
flip-flops, 7 clock gates, one clock buffer and 498 gates (10,654 um^2). The kit's stock
OpenROAD-flow-scripts flow places and routes it at the platform's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty with a 5 % derate. Its constraints (`flow/abecol_logic.sdc`) follow the
timing table, with the flash's code settled 1.5 ns after its strobe. `make flow`, or the `flow`
bench, runs it in a work folder of its own in about 3.5 CPU-minutes on two threads (2.4 minutes of
wall time), and prints the worst slacks and violations from the flow's own reports:

| Figure | Value |
| --- | --- |
| worst setup slack, slow and fast | 0.384 ns |
| worst hold slack, slow and fast | 0.131 ns |
| routing and antenna violations | 0 |
| cells, fill aside | 1,199, of them 29 clock buffers and 239 repair buffers (16,477 um^2) |

These come from `signoff sim signoff/abecol.toml flow` on f325179.

The `power` bench counts the whole block. The deck gives the transistors' share, and its post runs
the mapped netlist at gate level in Icarus with the kit's cell models and the SDF of OpenSTA
(typical), through a calibration against a behavioural array and then the deck's own seeded
weights and vector. OpenSTA's `report_power` with the run's VCD over the deck's four-cycle window
gives the logic's share. The run of e9974b1 (tt, schematic blocks and the extracted core) printed:

| Figure | Value |
| --- | --- |
| `analog_mw` | 0.341 mW |
| `logic_mw` | 0.342 mW |
| `power_mw` | 0.683 mW, against 0.40 |

The logic as it was before (two phase counters, every register on the free-running clock) drew
1.154 mW in the same gate-level run. The row stays open: the phase counter, the clock root and
`x` alone take about 83 uW, more than the 59 uW left beside the transistors. A converter with one
shared tail bias branch drew 25 uW less (0.658 mW in all, `signoff sim` of f6304ec) but is not
kept (`doc/failures.rst`, "A bias branch in every slice"). Run by hand on the
routed netlist of f325179 with its extracted wiring and clock tree, the same sequence draws
0.635 mW, so the mapped netlist's figure is low. The attempts and the reasons are in `doc/failures.rst`.

## Drawn core

The array, its dummy rows, the precharge and the four integrating capacitors are drawn by a Magic
Tcl script (`layout/`, run by `make layout`), which writes `build/layout/abecol_core.gds`. The core
measures 29.4 by 117.6 um (3,457 um^2), and the bitcell pitch is 4.30 um across by 4.92 um along
the bitline. Every cell is a translated copy, so the read stacks share one orientation. The four
1 pF capacitors are stacked over the array as identical copies, with a grounded dummy plate above
the top one and below the bottom one, and every bitline reaches its capacitor through a Metal3 line
of the same length. Each read bitline carries 28.8 to 28.9 fF of extracted wiring, against the 28 fF
estimated for the schematic.

![Drawn core](doc/abecol_core.png)

`signoff/abecol_core.toml` checks the core alone: DRC in the kit's KLayout deck, LVS against
`spice/abecol_core.sp`, and the `core` bench on the extracted netlist (hold droop and precharge
on-resistance). Every whole-circuit bench and the `array` bench simulate the extracted core.

## Model

`model/` holds a real-number SystemVerilog model of the whole IP, one block a file, with the pins
of the transistor top `abecol` (`abecol_model`, with `therm[15:0]` out and every other pin in). The
calibration and composing logic and a timing controller drive it as they drive the transistors,
and it runs in Icarus 13 (`iverilog -g2012`). Its parameters come from block runs that the model
bench makes at each corner.

| Block | File | What it does |
| --- | --- | --- |
| Pulse generator | `abecol_pgen_model.sv` | opens the wordline `pulse_delay` after `hold` rises, for `pulse_width` of the trim code |
| Row drivers | `abecol_rows_model.sv` | `rwl = x` while `pulse` and `hold` are high and `pre` is low |
| Write drivers | `abecol_write_model.sv` | with `we` low both write bitlines stay high and nothing is written |
| Array and bitlines | `abecol_core_model.sv` | precharge, read, refill and droop of the four read bitlines |
| Column mux | `abecol_mux_model.sv` | `vin` reset to VDD, charge sharing with the selected bitline |
| Flash converter | `abecol_flash_model.sv` | sixteen decisions against the taps at each `cmp` rise |

The pulse width is a charge-equivalent one: a cell's packet at VDD is its DC read current times
the width, so the wordline edges are inside it. Precharge holds a bitline at VDD, and it is left
`precharge_step` above VDD when `pre` falls. While a row is open, every stored 1 in it sinks the
read current I(V), so the bitline falls as dV/dt = -n I(V) / C(V). Here C(V) is the bitline's own
capacitance plus `read_node_cap` for every stored 1 that is not being read (dummy rows too),
because such a cell's read node follows the bitline down through its read device. The model solves
this in closed form: the integral of C/I over the fall equals the counted cells' summed open time.
After the pulse each counted cell refills its read node from the bitline, which takes
`refill_charge` at the level where the bitline ends, and each open row storing 0 takes
`zero_cell_charge`. In the hold every stored 1 leaks `leak_cell` and the column `leak_base`. When
a column is selected, `vin` and the bitline settle where the bitline's charge, `vin`'s at VDD and
`connect_charge` meet: the integral of the bitline's capacitance from its level up to `vin` equals
`vin_cap` times (VDD - `vin`) plus `connect_charge`. Comparator k fires when `vin` is below tap k
plus its offset.

A part with mismatch is drawn with `+abecol_seed=N` (N from 1; 0, the default, is the nominal
part): each cell's read current is scaled by 1 + `cell_sigma` times a normal draw, and each
comparator gets an offset of `comparator_sigma` times one, through `$dist_normal`. `cell_sigma` is
Pelgrom's law on the read device (0.3/2.5 um) with the kit's mismatch parameters of the thin-oxide
NMOS (3.9 mV um for the threshold, 0.5 % um for the mobility, 4 nm of width, 2 nm of length) and
the cell run's gm/I (1.71 /V at tt). It comes to 1.65 % at tt and 1.58 % to 1.77 % over the
corners; the wordline device's share is left out. `comparator_sigma` is 11.9 mV at every corner,
the slice bench's offset at tt (schematic, ten samples); no corner has its own record.

The parameter file is named by the `PARAMS` parameter or by `+abecol_params=PATH`. It holds
`name value` and `name index value` lines, with `#` comments. A missing file, name or index, a
repeated entry or a line that does not parse stops the simulation with `$fatal`. Tables run over
`grid_points` bitline levels (`bitline_volts`, falling from VDD) and are linear between them.

| Name | Unit | From |
| --- | --- | --- |
| `vdd` | V | the corner |
| `grid_points`, `bitline_volts` | V | 15 fixed shares of VDD, from 1 down to 0.4 |
| `cell_current` | A | DC sweep of a bitcell's read current against its bitline |
| `pulse_width` 0 to 15, `pulse_delay` | s | the drawn core's row 0 on a bitline held at VDD, codes 0, 1, 2, 4 and 8 |
| `refill_charge` | C | the same row on bitlines held at 14 levels, charge after the pulse |
| `zero_cell_charge` | C | an open row storing 0 |
| `bitline_cap`, `read_node_cap` | F | the drawn core's bitlines falling under a test current, all ones and all zeros |
| `precharge_step`, `leak_base`, `leak_cell` | V, A | the same bitlines after `pre` falls |
| `vin_cap`, `connect_charge`, `mux_delay` | F, C, s | two of them connected through the mux to the flash converter |
| `tap` 0 to 15 | V | the ladder at the strobe time of those conversions; entry 0 is tap 1, next to VDD |
| `cell_sigma`, `comparator_sigma` | share, V | see above |
| `decision_delay` | s | fixed at 1 ns; the logic samples `therm` a half-clock later or more |

The model's own test, on the hand-written parameters of `tests/cases/model_params.txt`, checks
every count on every column, the held level against its closed form, open rows storing 0 and an
unknown trim (`make model-test`). The pytest tests check that a missing or garbled parameter file
stops the model. To run the model by hand against a bench's parameters:

    iverilog -g2012 -o column_tb.vvp model/abecol_model_params.sv model/abecol_*_model.sv \
      model/abecol_model.sv benches/abecol_timing.sv benches/model/column_tb.sv
    vvp -n column_tb.vvp +abecol_params=RUN/spec/model/tt/model.params +code=8

where RUN is the folder of a model bench run (`--out` of `signoff sim`).

The `model` bench runs `python3 -m abecol.model` once per corner:

    signoff sim signoff/abecol.toml model --corner tt --samples 0

It runs the cell and bitline decks (`benches/model/cell.sp`, `benches/model/bitline.sp`), writes
`model.params` in its run folder and runs the model's column bench (`benches/model/column_tb.sv`),
which prints column 0's held bitline after 0 to 16 open rows at code 8. A transistor run
(`benches/model/column.sp`: pulse generator, row drivers, write drivers, the core and the mux as
load) gives the same 17 levels, and `vbl_error_mv` is the largest distance between them. The
decks take the drawn core's extracted netlist; the pulse generator, row and write drivers, mux,
flash converter and the DC bitcell are schematics. The cell runs and the transistor run use
cycles of 4 half-clocks, precharge in half-clocks 0 and 1, and take column 0 0.2 ns before it
would connect in half-clock 4; the model's benches use the architecture's 16. Last, 20 parts with
mismatch (seeds 1 to 20) each calibrate and compute 100 random dot products through
`abecol_logic` (`benches/model/dot_tb.sv`), and `dot_rms_pct` is the RMS error of the
2,000 against their integer answers, in % of 3,600.

Figures of the model against the extracted core, from `signoff sim signoff/abecol.toml model
--samples 0` of commit d860612 at each corner, trim code 8:

| Corner | vbl_error_mv (at count 16) | Drop at 16, model / transistors | Gain, model / transistors | dot_rms_pct | Calibrated codes of the 20 parts |
| --- | --- | --- | --- | --- | --- |
| tt | 3.15 | 547.1 / 544.0 mV | 34.55 / 34.33 mV | 1.83 % | 3 to 12 |
| slow | 3.39 | 499.4 / 496.0 mV | 31.55 / 31.37 mV | 1.99 % | 2 to 11 |
| fast | 4.24 | 595.6 / 591.3 mV | 37.23 / 36.96 mV | 2.02 % | 5 to 13 |
| sf | 2.34 | 508.8 / 506.4 mV | 32.22 / 32.07 mV | 1.87 % | 0 to 10, one `cal_fail` |
| fs | 4.33 | 489.5 / 485.2 mV | 30.77 / 30.51 mV | 1.98 % | 3 to 12 |

Up to count 4 the model and the transistors agree within 0.5 mV at every corner. Once the
bitline falls below its read nodes' precharged level (near count 5 at fast and fs, count 9 at
tt) the model falls further, by up to 4.3 mV at count 16. The bitline deck takes the bitline's
capacitance during a fall under a test current, while the read nodes of the stored 1s follow the
bitline with a lag, so part of their charge is missed (`doc/failures.rst`, real-number model).

![Held bitline, model and transistors](doc/held_bitline.png)

Column 0's held bitline against the number of open rows storing 1 at trim code 8, model (dashed)
and transistors (solid, extracted core), and their difference, at the five corners (`make plots`,
runs of 5c34468; the plot script is in 9c303e6).

`model_dot_rms` is a stretch row and misses. With a comparator offset of 11.9 mV sigma (0.43
LSB at 1.2 V) a conversion is often one count off, and a count of column 3 in the fourth input
bit weighs 64 of 3,600; with the read-current spread alone every product comes out exact. On the
nominal part (seed 0, run by hand on each corner's parameters) the model composes 20 random
products exactly at every corner. It calibrates to code 7 at tt, 6 at slow, 9 at fast, 6 at sf
and 8 at fs, against 9, 7, 9, 5 and 8 in the transistor transfer bench. The model's comparators
decide exactly at their taps, and the transistor converter's kickback and preamplifier recovery
are not modelled, so the two need not calibrate alike.

Each corner of the model bench took 3.5 to 3.9 minutes of one core in these runs (cell deck 46
to 54 s, bitline deck 24 to 32 s, transistor run 122 to 136 s, Icarus 13 to 15 s), about 19
core-minutes for the five corners in CI. The planted fault `tests/faults/row9_on_x8.patch` (row
9's read wordline on row 8's input bit) reruns the bench at tt alone, through the project row
`model_agreement_typical`. On a patched copy it gave `vbl_error_mv` = 32.2 at tt and 30.9 at slow, both at count 9,
with the model's parameter files unchanged. The model's own test and the new pytest tests take
about 2 s.

## Running it

The project needs the kit and tools of this machine (IHP SG13G2 under `PDK_ROOT`, ngspice 45,
xschem, Magic, Icarus Verilog, Yosys, OpenSTA, and OpenROAD-flow-scripts under `FLOW_HOME`) and the
sign-off command `signoff`, which is not part of this repository.
Only a run whose last line reads `SIGNOFF PASS` is signed off.

The whole circuit at typical, with the calibration logic running beside the transistors, prints
the calibration code, the count error, the composed dot product's error and the held bitlines:

    make all
    signoff sim signoff/abecol.toml transfer --corner tt --samples 0

It takes about 15 minutes on one core. Without `--samples 0` the command also runs the five
mismatch samples of the typical corner.

The codes read in each conversion are in `build/signoff/abecol.sim.transfer/spec/transfer/tt/host.log`.

All tests, as CI runs them (netlists and logic, the logic's unit test, the model's own test, the
measurement tests, and `signoff run` on every configuration in `signoff/`):

    make check

Rows of the specification that are not met yet, and parts not built yet, are listed with their
figures in `signoff/pending`, which `make check` prints at the end.

CI of commit e26c1e0 (the rehearsal's tree with this list and the documents updated) passed in 5,430 s,
about 91 minutes on 8 cores, over the 75 minutes aimed at and inside the 120 that CI allows; a
clean-clone `.ci/run` of b1848e2 on this machine's 8 cores, with nothing beside it, took 101 minutes
47 seconds, and its circuits and decks are those of e26c1e0. The
rehearsal of 5cd62b0 (a clean clone with an empty HOME, 8 cores, a few of our own simulations beside
it) ran `make check` in 99 minutes, 716 core-minutes. A checker run takes about 50 minutes and a
transfer run 13 to 18 minutes with eight runs side by side.

Each whole-circuit bench, its simulated input-bit cycles and its runs:

| Bench | Cycles a run | Runs | Rows |
| --- | --- | --- | --- |
| `checker` | 42 (no calibration, fixed code 15) | 5 | checkerboard, checker_disturb |
| `transfer` | 13 (5.4 of them calibration) | 30 (5 corners, 25 mismatch samples) | count, product, calibration, full-scale and linearity rows |
| `cycle` | 12 | 1 | cycle_time |
| `power` | 7 (fixed code 8) | 1 | power |
| `leak` | 2 (fixed code 15) | 1, and 1 for the planted fault | zero_column |

The `flow` bench adds about 3.5 CPU-minutes on two threads and simulates no cycle of the circuit.
The logic's gate-level run in the `power` bench's post takes about a second.
Of the block benches `flash` is the longest. It converts 36 columns in nine cycles after a
four-cycle calibration run, about 100 to 115 s of one core a corner (`signoff sim`, two runs side
by side), against about 40 s before it probed the taps, and CI runs it at slow and fast.

The `column` bench reads one column at a fixed trim code with 0 to 16 open rows, one pulse each, and
prints the held drop per count and its nonlinearity on the transfer's definition. Through `signoff
sim signoff/abecol.toml column --corner tt --samples 0` (about 7 minutes) it runs on the extracted
core and gives 0.32 LSB at tt and code 8, with steps of 36.5 mV at the first count falling to 30.5 mV
at the sixteenth (a run of b1848e2). Run by hand on the schematic core it gives 0.34 at tt, 0.25 at
slow, 0.40 at fast (code 9), 0.33 at sf and 0.31 at fs. No row judges it, so CI does not run it. It
reads higher than the transfer, which sees fewer counts near the top: fitted over only the counts
that the transfer gives column 0, the schematic-core figure at tt is 0.31, against 0.26 from a
transfer run on the schematic core before the core lost its wire loads.

Records longer than CI carries are make targets. `make array-mismatch` runs the array bench in
20 fixed-seed mismatch samples at fs. Its record predates the drawn core: on the schematic core,
seeds 1 and 2 through `signoff sim` and seeds 3 to 20 through signoff's sample deck with only the
seed changed gave read margins of 218.9 to 261.7 mV and no wrong cell, against the 150 mV of the
project row.

The locked corners pair slow transistors with cold and wcs passives and fast ones with hot and bcs
passives. `make crossed` runs every block bench once at five crossings of the specification's
ranges, outside CI, through `signoff/crossed/abecol_crossed.toml`, and exits 1 while a row misses
there. Its run of this tree (schematic blocks, about 81 core-minutes) gave:

| Crossing | Process, supply, temperature, passives | Rows missed there beyond the locked corners' |
| --- | --- | --- |
| slow hot | ss, 1.08 V, 85 C, wcs | pulse_full_scale 2.550 % |
| fast cold | ff, 1.32 V, -20 C, bcs | pulse_full_scale 3.027 % |
| fast hot, low supply | ff, 1.08 V, 85 C, bcs | none |
| slow, bcs passives | ss, 1.08 V, -20 C, bcs | pulse_full_scale 3.144 % |
| fast, wcs passives | ff, 1.32 V, 85 C, wcs | pulse_full_scale 2.543 % |

Every other block row behaves there as at the locked corners: cell_write, array_write_errors,
array_read_disturb, cell_read_margin (232 mV or more), pulse_step, pulse_monotonic, pulse_end (4.12 ns
at slow hot) and flash_decision are met, and flash_kickback (0.91 to 1.01 LSB) and slice_offset (11.6
to 18.7 mV sigma, ten samples) miss as they do at the locked corners. No run stopped. The
block runs predate the drawn core, so `array` ran there on the schematic core.

One whole-circuit run shows what the full-scale excess at ss with bcs passives does: there the
calibration already reads 16 at code 0 and ends with `cal_fail` after 11 clocks, although every
count and the composed product stay exact at code 0 (`transfer` at that crossing, blocks as
schematics, extracted core). Both misses are listed in `signoff/pending`. A pulse generator that
starts the wordline from the replicas' own wordline gate and has no end inverters holds the full
scale within 2.606 % to 2.981 % over all ten corners on its own bench, but it has not been through
the whole circuit's mismatch samples yet and is not in this tree. At the five locked corners it
calibrates to codes 7 to 10 with every count that the transfer bench applies exact
(`doc/failures.rst`, pulse generator).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf cells: bitcell, pulse generator, comparator slice |
| `spice/` | Hand-written blocks: core, row drivers, write drivers, mux, flash converter, top |
| `rtl/` | The logic (`abecol_logic`): phase counter, hold registers, calibration and host path, composing, clock gate |
| `flow/` | The logic's flow configuration and constraints, and its synthesis for the power bench |
| `model/` | Real-number SystemVerilog model, one block a file |
| `benches/` | ngspice decks, the shared whole-circuit rig and the bench-side logic; `benches/model/` holds the model bench's decks and testbenches |
| `abecol/` | Python measurements that read the benches' records |
| `tests/` | pytest tests, the logic's unit test, planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures |
