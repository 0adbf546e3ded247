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
               rppd tap end)  │ 16x4 8T cells │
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

RESULTS_TABLE

## Running it

The project needs the kit and tools of this machine (IHP SG13G2 under `PDK_ROOT`, ngspice 45,
xschem, Icarus Verilog) and the sign-off command `signoff`, which is not part of this repository.
Only a run whose last line reads `SIGNOFF PASS` is signed off.

The whole circuit at typical, with the calibration logic running beside the transistors, prints
the calibration code, the count error, the composed dot product's error and the held bitlines:

    make all
    signoff sim signoff/abecol.toml transfer --corner tt

The codes read in each conversion are in `build/signoff/abecol.sim.transfer/spec/transfer/tt/host.log`.

All tests, as CI runs them (netlists and logic, the logic's unit test, the measurement tests, and
`signoff run` on every configuration in `signoff/`):

    make check

Rows of the specification that are not met yet, and parts not built yet, are listed with their
figures in `signoff/pending`, which `make check` prints at the end.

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
