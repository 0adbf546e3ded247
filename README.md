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
| count_error_corners | at most 1 count | 0 at each of the five corners | transfer, every corner | met |
| count_error_mismatch | at most 1 count | 1 at most in each of the 25 samples; calibrated codes 6 to 12 | transfer, five samples a corner | met |
| calibration_cycles | at most 64 | 43 | transfer, every corner and sample | met |
| calibration_code | 1 to 14 | 9 (tt), 7 (slow), 9 (fast), 5 (sf), 8 (fs); 6 to 12 in the samples | transfer, every corner | met |
| checkerboard | 0 cells | 0 at each of the five corners (128 reads each), extracted core | checker, every corner | met |
| cycle_time | at most 50 ns | 45.15 ns, extracted core | cycle, slow | met |
| zero_column | code 0 | 0, a zero column converted right after a full-scale one | leak, fast | met |
| power | at most 0.40 mW | 0.341 mW; one shared tail bias line has since taken 25 uW off the converter (flash bench, tt), not yet seen by a power run | power, tt, fixed code 8 over one composed vector | met |
| model_agreement, model_dot_rms | | not built | | open |
| logic_bench, logic_reset, flow_* | | not built (the logic's own Icarus test passes 47 of 47 checks) | | open |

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
| slice_offset | at most 4 mV | 7.98 mV sigma over ten samples, 8.26 over thirty (`signoff sim` of this tree; 11.9 and 8.98 before the shared bias line, whose removed devices changed the mismatch draws) | slice, tt | open |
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
the bitline after the pulse. The counts are still exact at every corner without mismatch.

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
column 0 and keeps one step more. It raises `cal_fail` when code 0 already reads 16 or when the
shortest passing code is 14 or more, and the trim then saturates at 15 rather than wrapping.

The pixel bits arrive least significant bit first, and the host raises `start` in the cycle that
applies bit 0. `abecol_compose` weights each column's count by 2 to the power of the input bit plus
the weight bit, and the fourth column of the last bit, sampled as the next cycle begins, still
enters its own product, so vectors can follow each other without a gap.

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
devices make ngspice cut trtol to 1; the decks set it back to 3, which still runs through the
sixteen latches regenerating at a strobe, where 5 and 7 stopped on "timestep too small". A 200 ps
ceiling stopped two runs of a CI rehearsal the same way (the reasons are in `doc/failures.rst`).
The bench-side logic takes its clock from a sine through a threshold at half the supply, which
gives the solver no breakpoints: at a 200 ps ceiling the sine took 13 % fewer Newton iterations
than a pulse clock over 260 ns of the `power` deck at tt. With the pulse clock and the 100 ps
ceiling the same 260 ns took 21,823 iterations, about 4,200 for each input-bit cycle of the whole
circuit (about 1,430 MOSFETs and 90 poly resistors).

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

## Running it

The project needs the kit and tools of this machine (IHP SG13G2 under `PDK_ROOT`, ngspice 45,
xschem, Magic, Icarus Verilog) and the sign-off command `signoff`, which is not part of this repository.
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
calibrates to codes 7 to 10 with every count exact (`doc/failures.rst`, pulse generator).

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
