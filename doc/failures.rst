Design failures
===============

Each failure met while building ABECOL, with its cause and the fix. Figures are
from schematic simulations unless a line says otherwise.

Array
-----

Zero column dropped 175 mV
   In the first cell the wordline-gated device was the long one (0.5/5 um)
   and sat under a short weight-gated device. When the read wordline fell, its
   channel charge (about 15 fC) pushed the node between the two devices to
   about -0.7 V, so the weight-gated device of a cell storing 0 turned on and
   refilled that node from the bitline. Sixteen open zero cells took 175 mV at
   tt and 226 mV at fast, and the held bitline drooped 15 to 19 mV. Slower
   wordline edges did not help. The sizes were swapped: the weight-gated
   device at the bitline is now the long one that sets the current (0.5/5 um)
   and the wordline device is a short switch (1/0.6 um) with a quarter of the
   channel charge. Sixteen zero cells now take about 7 mV at tt in a
   stand-alone stack bench, and the all-zero column reads 0 at fast.

Read-wordline edges of 154 ps
   The first row driver under-counted the load of four read gates. A
   three-inverter taper brought the edges under 100 ps.

Read node recharged for 8 ns after the pulse
   With a 0.5/5 um weight-gated device, each cell storing 1 kept drawing
   charge from the bitline for about 8 ns after its wordline fell, as its
   read node (25 fF of gate) recharged and kicked the weak storage node.
   Columns converted later saw up to two counts more, and the calibrated
   column 0 could not stand for the others. The device is now 0.3/2.5 um
   (0.75 um2), whose read node settles within about 3 ns, before the first
   column connects.

Write driver fed back through the array
   A write driver that took ``wbl`` from a NAND of ``we`` and ``wblb`` failed
   the write of zeros into sixteen rows at once at sf: sixteen cells storing 1
   pulled ``wblb`` down to 0.13 V through their access devices, so ``wbl``
   stayed high. Each bitline now has its own gate on ``wd``.

Row drivers too slow after slimming
   The first slim row driver (2u/4u wordline inverter after a 1u NAND2 and a
   3u/6u buffer of the shared enable) gave 134 ps edges at slow. Wider NAND2s,
   a 4u/12u wordline inverter and a 10u/20u enable buffer give 65 to 75 ps.

Checkerboard errors at fs in the first cut
   The first cut's checker run had 21 wrong cells at fs. The ``array`` bench,
   which writes the checkerboard and its complement row by row with the whole
   circuit's timing and reads all rows at the longest pulse, finds no
   mis-write and no flip at any corner or in 20 mismatch samples at fs, and a
   stand-alone read path (pulse generator, rows, core, mux, converter) read
   every cell right at fs. The lowest ``q`` of a stored 1 stays at least
   216 mV above the inverter's switching point. The errors therefore came
   from the whole-circuit run of that commit, whose converter had a 7 mV
   hysteresis and whose solver settings stopped runs; the rebuilt whole
   circuit's checker result is in the README.

Read compresses near the floor (open)
   The drop per count is flat at about 37.7 mV up to count 7 and falls to
   31.2 mV at count 16 (``column`` bench, tt, schematic core, code 8), an
   INL of 0.34 LSB there and 0.25 to 0.40 over the corners; the transfer
   gives 0.27 at tt and 0.31 at fast on the extracted core. Single-stack
   runs at tt show both causes: with ``q`` at VDD a cell's packet falls
   8.4 % from a bitline at 1.2 V to one at 0.65 V, because M7's current
   falls from 16.5 to 15.3 uA and the read node, which refills from the
   bitline after the pulse to about 0.95 V, takes 6.2 instead of 7.7 fC once
   the bitline is below that (near count 8). Three attempts:

   1. The converter repair took the transfer's figure from 0.31 to 0.21 on
      the schematic core, by removing the converter's memory from the held
      bitlines; the compression itself stayed.
   2. A thick-oxide PMOS gate capacitor on each bitline (7.6 um square,
      gate at VSS) with the cap_cmim cut to a 22.3 um square, so that the
      bitline's capacitance falls as it falls: 0.34 to 0.23 at tt and 0.40
      to 0.35 at fast (``column``). The gate capacitance only drops below
      about 0.7 V, so it flattens counts 13 to 16 but not the knee near
      count 8, and it takes the integrating capacitor under the 1 pF of the
      specification. Not kept.
   3. A thick-oxide read device M7 (sg13_hv_nmos 1.2/1.35 um, with the pulse
      generator's five replicas matched and its ramp capacitor enlarged to a
      7.3 um square) stays saturated down to the floor, and its read node
      refills only to about 0.52 V, below the floor, so the refill no longer
      depends on the bitline: 0.041 at tt, 0.106 at fast and 0.040 at slow
      (``column``). A zero column still reads 0 at fast (leak, schematic).
      But the thick-oxide current moves more over the corners (0.6 of tt at
      slow against 0.78 for the thin device), the pulse generator's fixed
      end delays do not follow it, and the untrimmed full scale fell to
      2.49 % at slow and 2.55 % at sf against 2.58 %; a larger ramp
      capacitor would push the slow code-15 end (4.41 ns) past 4.5 ns. Its
      current mismatch is estimated at 1.74 % sigma against about 1.0 % now
      (no mismatch run), and M7 would need its own thick-oxide island in the
      drawn cell. Not kept.

   A PMOS that refills the read node from VDD instead of the bitline was
   screened in a single-stack run and is worse (the packet falls 17 % at
   0.65 V), because M7 then conducts backward into any bitline below VDD
   minus a threshold.

Drawn core
----------

Gate too close to the n-strip jog
   The first drawn cell widened its n-strip to 0.5 um only 0.04 um from the
   access gate, which the kit's deck flags (Gat.d). The wide part now starts
   0.14 um from that gate.

Substrate taps too small
   The first 0.3 by 0.5 um p-taps were under the kit's smallest p-implant
   area (pSD.k, 0.25 um^2). They are now 0.6 by 0.45 um and 0.5 by 0.6 um.

Dummy storage nodes had no names
   Magic gave the dummy rows' ``q`` and ``qb`` names from their location, so
   a bench's ``.ic`` could not reach them. The script labels them (for
   example ``x_dummy_top_c0_q``); Magic refuses ``/`` in a label, hence the
   underscores.

Array bench probed the schematic's names
   The ``array`` bench measured ``q`` of each cell as
   ``xcore.x_r0_c0.q``. On the flat extraction that node is
   ``xcore.x_r0_c0_q``, and signoff renames the probes of ``.ic`` and
   ``.save`` lines but not those built in a ``.control`` loop, so every
   measure would have failed. The bench now uses the extracted names.

Core configuration listed unlaid neighbours
   The core's own configuration first listed the row drivers, write drivers
   and mux as cells because its bench uses them as the core's neighbours. In
   a configuration of kind analog every listed cell needs a layout, so both
   core rows failed with "has no layout yet" although their figures were
   fine. The bench now includes those netlists itself, and only the core and
   its bitcell are cells there.

Hold droop over budget at fast and fs (open)
   With every cell storing 1, the read device M7 is on and the off wordline
   device M8 (1/0.6 um) carries the whole bitline voltage, about 12 nA a cell
   at ff, 85 C and 1.32 V. Eighteen cells then take 10.7 mV off a bitline in
   45 ns at fast and 4.9 mV at fs, against the 2 mV of the architecture's
   budget (core bench, extracted core; the schematic core gives 11.3 mV at
   fast). Operating points of one read stack at fast (bitline at VDD,
   wordline low, then open at VDD and at half of it) show the choices: M8 at
   0.5/2 um leaks 4.9 nA and loses 27 % of the cell current, and two
   0.7/0.3 um devices in series leak 1.7 nA and lose 4 %, but each is then
   under the 0.6 um^2 that the architecture's current-mismatch budget asks
   of a read device. Three attempts followed, each on the schematic core
   first (11.29 mV at fast and 5.36 mV at fs with the present cell):

   1. A thick-oxide M8 (sg13_hv_nmos 2.5/0.45 um, one finger) cut a stack's
      leak from 12.3 nA to 0.02 nA at fast with the cell current within 3 %,
      yet the droop was still 3.34 and 2.77 mV. After the write, each read
      node keeps charging from the bitline through M7 below threshold, so
      the rest of the droop scales with the read node's capacitance.
   2. The same device as 1.34/0.45 um in two fingers on one drain (0.60
      um^2), with the pulse generator's replicas matched and its ramp and
      trim capacitors enlarged (7.0 um square, 1.56 um units) to restore the
      full scale, which the 5 % lower cell current had taken from 2.805 % to
      2.616 % of VDD at tt. Droop on the extracted core: 0.97 mV tt, 0.76
      slow, 1.62 fast, 0.66 sf, 1.32 fs, with DRC clean, LVS matched and the
      row pitch grown from 4.92 to 5.75 um (the first drawn thick-oxide
      island failed M1.c1 144 times, a source contact 0.01 um past its VSS
      line and the read contact at a line end, both moved or widened); the
      pgen rows stay met (steps
      up to 1.74 %, end up to 3.65 ns). But a stored-0 read node no longer
      leaks to VSS, so it floats up to about 0.19 V at fast and refills from
      the bitline after every pulse, and a zero column converted after a
      full-scale one lost 6.44 mV of ``vin`` instead of 1.47 mV (leak, fast,
      still code 0). That charge depends on how many open rows store 0, so
      it lands on the counts as the droop did. The whole circuit has not
      been run with this cell, and it is not merged.
   3. Attempt 2 with a 0.15/0.45 um thick-oxide clamp from the read node to
      VSS gated by ``qb``: a stored 0's charge in a 16-cell stand-alone test
      fell from 12.2 to 2.9 mV (8.1 with the present cell), but the core's
      droop rose to 2.08 mV at fast (1.99 mV with the clamp's drain merged
      into M8's). Not kept. A thin always-off leaker on the read node
      instead brought the stored-0 charge back but raised a cell's droop
      from 2.38 to 5.60 mV in the same test.

   The cell is unchanged. In this stack order the droop needs an off M8
   leaking well under 1 nA, and the zero cells then need their read node
   held some other way.

Pulse generator
---------------

Slow end-point comparator
   A 10 uA differential pair ended the pulse 1.4 ns after the ramp crossed the
   tap, because its output slewed slowly against a 0.15 V/ns ramp. It was
   replaced by an auto-zeroed inverter comparator, which ends the pulse 0.5 to
   0.6 ns after the crossing at tt.

Tap disturbed by the comparator
   Switching the pair's tail kicked the divider tap by up to 100 mV, and a tap
   capacitor carried the disturbance into the next cycle. The tap is now
   sampled onto the coupling capacitor only while ``pre`` is high.

Operating point failed
   The auto-zero and sample nodes float when ``pre`` is low at time zero, and
   the operating point stopped with "timestep too small". Every bench starts
   with ``pre`` high, as the timing controller's cycle does.

First cycle differed
   The first pulse, taken from the operating point, was 0.2 % off the later
   ones because auto-zero is exact only there. A paired NMOS and PMOS
   auto-zero switch fixed most of it, and the ``pgen`` bench discards its
   first cycle.

Fixed overheads dominate the width
   The replicas' inner nodes discharge first (about 0.5 ns) and the comparator
   and logic add 0.5 to 0.9 ns, so the ramp itself is under half of the pulse.
   The ramp capacitor was resized, and the bench judges the bitline drop that
   a real cell gives rather than I_cell times the width.

Pulse width moved from cycle to cycle in the whole circuit
   With the same trim code, the whole circuit gave pulses of 1.0 to 3.2 ns in
   consecutive cycles, while the block alone repeated within 1 ps. The whole-
   circuit decks had a 1 ns ceiling on the time step and a 1 pC charge
   tolerance, so the solver stepped across the slow switching of the end-point
   comparator. The ceiling is now 100 ps, which repeats within 12 ps of a gear
   run at 20 ps. The comparator's own delay (0.67 ns at tt, 1.29 ns at slow)
   is what makes the width this sensitive, and it also sets the spread of the
   untrimmed full scale over the corners.

Tap sampled while floating
   The divider's foot turned off one gate before the sample switch opened, so
   the tap rose 40 to 50 mV while it was still sampled, and the ramp had to
   fall about 150 ps further at typical, by an amount set by gate timing. The
   end point is now a capacitor ratio: the sense node is auto-zeroed during
   ``pre``, and an offset capacitor stepped by VDD after the reset sets how
   far the ramp must fall, about 0.35 VDD. No divider or tap remains.

Inverter comparator starved at slow
   At 1.08 V, -20 C and ss, the auto-zeroed inverter sat in weak inversion
   and took 0.74 ns against 0.21 ns at typical, which made the full scale
   16 % higher at slow than at typical. It was replaced by an NMOS stage whose
   load current is mirrored from a replica read stack, so the stage's speed
   follows the cell current.

Ramp kicked above VDD
   The offset step coupled 50 to 85 mV onto the ramp while a weak reset was
   still fighting it. The reset now releases before the step, so the kick is a
   fixed capacitor ratio of VDD.

Operating point failed at slow
   Unused trim units floated behind open transmission gates and the operating
   point went to NaN. Each idle unit is now held at VDD by a small PMOS.

Wordline edges left a corner residual
   With a fast end point the packet was 4.8 % short at slow, because a cell
   loses charge time at its wordline edges and the ramp does not. Eight
   inverters (about 0.2 ns at typical) now delay the end, and the untrimmed
   full scale stays within -1.3 % and +1.8 % of typical over the five corners
   (pgen bench).

Large low-code steps at fast
   The comparator's delay goes as the square root of the ramp slope, so the
   step from code 0 to 1 was 2.34 % at fast with 4.4 fF units. The units are
   now 1.4 um squares, and the largest step is 2.10 % at fast.

The packet still moves with the time step (open)
   With the whole-circuit settings (gear, reltol 1e-3, trtol 3, default
   charge tolerance) the code-8 packet moves by 0.3 % between a 100 ps and a
   500 ps ceiling, but single steps between codes range from 0.5 % to 2.5 %
   at a 100 ps ceiling, against 1.6 % at 20 ps, because the end snaps to the
   solver's steps. At 0.1 pC charge tolerance a 500 ps ceiling moved the
   packet by 19 %. The whole-circuit decks keep the 100 ps ceiling.

Full scale off at the crossed corners (open)
   At the locked corners slow pairs ss with cold and wcs passives and fast
   pairs ff with hot and bcs, and the untrimmed full scale stays within
   2.78 % to 2.85 % of VDD. Crossing them (``make crossed``) gives 3.144 % at
   ss, -20 C with bcs passives and 2.543 % at ff, 85 C with wcs passives,
   outside 2.58 % to 3.02 %. The width follows the MIM capacitance by only
   about 40 % and 1/I_cell by about 80 %, because the eight-inverter end
   delay, the ramp's junction and wire loads and the row driver are neither
   MIM nor read stack. A current-starved end delay fed from the replica
   mirror into a small MIM load would track both.

   At ss, -20 C with bcs passives the whole circuit reads 16 at code 0, so
   calibration ends with ``cal_fail`` (transfer, one run). Wider trim units
   (1.55 um squares and a 6 um ramp capacitor, which keep code 8 at 2.80 %
   at tt) widened the span from code 0 to code 8 to 14 % at tt but only 11.9 %
   there, so code 0 still gave 2.76 % of VDD per cell, within the 2.73 % to
   2.77 % at which typical first reads 16. The steps grew to 1.67 % at tt and
   1.79 % at fast, against 2.2 %, and every calibration would be coarser, so
   the change was not kept (attempt 1).

   Probe runs of the pgen bench's circuit at code 8 and tt showed where the
   width goes: of a 2.1 ns wordline only 0.93 ns tracked the MIM, about
   0.47 ns was ramp time spent on junction and wire load, and 0.9 ns was
   gate delay (comparator, NAND, the eight end inverters and the output
   path, less the start path).

   Attempt 2 removed the eight end inverters, delayed only the wordline's
   rise by four inverters from ``hold``, narrowed the trim gates to 0.3 um,
   grew the units to 1.6 um squares and the ramp capacitor to an 8.85 um
   square. pulse_full_scale then held at all ten corners (2.618 % at slow
   hot to 2.978 % at fast cold), but the one whole-circuit transfer at tt
   calibrated to code 7 instead of 9: the whole circuit gave 2.866 % per
   cell at code 8 against the bench's 2.818 %, because a start delay taken
   from ``hold`` moved the width by 1 % for the 25 ps by which ``pre``
   trails ``hold`` in the whole circuit, while the ramp waits for both.
   Giving each trim bit one gate instead of one per unit removed 19 fF of
   junction but made the trim non-binary (code 7 to 8 stepped -0.38 % at tt).

   Attempt 3 starts the wordline from ``discharge``, the replicas' own
   wordline gate, with no start inverters and an 8.8 um ramp capacitor, and
   the same skew no longer moves the width. On the pgen bench (schematic) the
   full scale is 2.813 % tt, 2.646 slow, 2.959 fast, 2.738 sf, 2.828 fs,
   2.606 slow hot, 2.981 fast cold, 2.948 fast low hot, 2.849 slow bcs and
   2.739 % fast wcs, every one inside 2.58 % to 3.02 %; the largest step is
   1.50 %, the smallest 1.28 %, the code-15 end 3.42 ns at fs (4.45 ns at
   slow hot) and the power 18.2 uW at tt. One transfer run at each locked
   corner (extracted core, no mismatch samples) calibrates to codes 8 (tt),
   10 (slow), 7 (fast), 8 (sf) and 8 (fs), with every count that the
   transfer bench applies and every product exact and sixteen open rows
   reading 16; INL is 0.26, 0.14, 0.31, 0.21
   and 0.25 LSB. The 25 mismatch samples and the crossing where calibration
   failed have not been run with it, so it is not merged yet; the margins
   at slow hot (1.0 %) and fast cold (1.3 %) are thin.

Full scale set for the stand-in stack
   The new ``pgen`` bench reads a real bitcell through the row driver, which
   gives 2.91 % of VDD per cell at code 8 with the old block, not the 2.46 %
   of the stand-in stack. The first rebuilt block was centred on 2.45 % and
   would have calibrated to the top of the trim range, so the ramp capacitor
   was enlarged from a 3.9 um to a 6.3 um square. At 5.5 um and 6 um the
   whole circuit calibrated to codes 11 and 9 at typical (transfer, tt).

Comparator and converter
------------------------

Resistor tail too slow
   With an rppd tail the tail node took about 2 ns to follow a step of
   ``vin``, its current moved 2.5 times with common mode, and the input device
   left saturation at ``vin`` = VDD. The tail is now a mirror biased by an
   rppd branch.

Ladder recovered too slowly
   Sixteen input gates pull the taps down by about 70 mV when ``vin`` steps,
   and a 48 kohm ladder recovers with a 1 ns time constant, so tap 16 was 9 to
   14 mV low at the strobe and count 16 read 15. The ladder was halved to
   24 kohm, which leaves 2 to 4 mV, and later taken to 16 kohm with 3 um
   units, which leaves 0.3 to 2.6 mV (flash bench, five corners). A 96 fF
   cap_cmim on each tap made it worse (8.6 mV at typical), because the
   ladder then recharges the capacitors too.

Preamplifier recovered too slowly
   With 70 kohm loads the output pole sat near 0.9 ns and the preamplifier had
   not left saturation (``vin`` reset to VDD) by the strobe. The input pair was
   widened and the loads cut to 55 kohm, for a pole near 0.6 ns.

A 1 mV overdrive resolves the wrong way (open)
   When a column connects, ``vin`` steps by up to 450 mV and the sixteen
   reference-side input devices draw charge from the ladder, so tap 16 dips by
   57 mV and needs about 2.5 ns to recover, while the preamplifier output is
   still recovering from saturation at the strobe. A 1 mV overdrive at tap 16
   therefore reads 15 at every corner. Not fixed yet: a faster preamplifier,
   a stiffer ladder or a later strobe each cost power or timing. The row
   flash_decision stands in the pending list.

Strobe kickback of 0.65 LSB (open)
   While the strobe is high, the latch's tail pulls both preamplifier outputs
   down by about 130 mV, which reaches ``vin`` and the taps through the input
   devices' gate-drain capacitance. Not fixed yet; the row flash_kickback
   stands in the pending list.

Taps missed 0.1 LSB at slow and fast (open)
   The ``flash`` bench converts taps 1, 8, 15 and 16 each 0.1 LSB above and
   below as ``vin`` lands at the strobe, right after a zero column and right
   after a full-scale column. At tt, sf and fs all sixteen read right. At
   slow, taps 15 and 16 probed below read one low after either column,
   because those taps still sit 2.0 to 2.3 mV low at the strobe (2.2 to
   2.5 mV at a 20 ps step ceiling) while they recover from the column's
   connection. This is the recovery that keeps 1 mV at tap 16 from resolving.
   At fast, tap 1 probed below reads 0 and tap 8 probed above reads 8, after
   either column, although both taps are within 0.1 mV of their static value
   at the strobe. Within 0.2 ns of the strobe edge the latch tails kick tap 8
   down by about 59 mV and ``vin`` by 23 mV, and tap 1 by 10 mV against
   28 mV on ``vin``, so each 3 mV input is decided inside a differential swing
   ten times larger. Both are the open kickback and recovery rows seen from
   the taps; the row flash_taps stands in the pending list.

A bias branch in every slice (attempt, not kept)
   Each slice biased its preamplifier tail from its own 500 kohm rppd and
   1u/1u diode, 1.7 uA a branch at tt, so the sixteen branches took about
   33 uW of the converter's 280 uW. One branch of four such units, four rppd
   and four diodes in parallel, now sets the gate voltage of all sixteen
   tails over one line. It gives the same voltage as the unit branch at every
   corner, so the tails keep their current. The converter's own supply on the
   ``flash`` bench (schematic) fell from 280.4 to 255.0 uW at tt, 200.0 to
   183.3 at slow, 383.6 to 346.7 at fast, 217.7 to 198.8 at sf and 225.6 to
   204.7 at fs. The line dips by up to 8 mV when a column connects, 5 mV are
   left at the strobe and the strobe itself moves it by 0.1 mV, alike in every
   slice. Kickback moved by at most 0.05 mV, the decision time by at most 7 ps,
   and every probe read as before. The ``leak`` bench at fast still reads 0
   (1.46 mV drop against 1.66), and the ``slice`` bench gives 8.26 mV sigma
   over thirty samples against 8.98 (7.98 and 11.9 over ten; removing two
   devices from the slice changed the mismatch draws). From power-up the line
   settles to 0.01 mV within 60 ns at slow, against 30 ns for a slice's own
   node, which is still before the first conversion the logic samples.

   The whole circuit lost a binding row with it. In the CI run of 6030dbf
   the fixed-seed transfer sample fast 1 calibrated to code 12 and read up to
   two counts high on the uncalibrated columns (count_error_mismatch 2 against
   1, count 10 read as 12 on column 2), while the other 24 samples held 1 or
   less. With two devices fewer in every slice each sample draws a different
   mismatch, and this draw gave comparator 16 enough offset to pull column
   0's calibration a step long (the offset of comparator 16 through the
   calibrated gain, in ABECOL architecture, "Error budget"). The slice offset itself is the open row
   slice_offset. The per-slice branches are back, with which the same sample
   reads within one count (`signoff sim` of the transfer at fast, samples 1
   and 2, on the tree that restores them), and the shared line waits for an
   offset trim.

   Also not kept: two units (250.7 uW at tt, 16.9 mV of ripple, 0.5 mV still off
   60 ns after power-up at slow; three units left 0.06 mV there), and four
   units with a 12 um cap_cmim square (0.22 pF) on the line, which cut the
   ripple from 13.6 to 9.6 mV peak to peak but slowed the start-up and moved
   no figure of the ``flash`` bench at tt.

Mux on-resistance at slow (open)
   The pass gates reach 6.6 kohm near 0.5 VDD at slow, against 1 kohm. The
   column still settles to 1 mV in 1.45 ns there, so no count depends on it
   yet, but the budget of the architecture is not met.

Latch hysteresis of 7 mV
   The SR latch's NAND inputs loaded ``set_n`` and ``reset_n`` differently
   depending on the stored state, so each decision moved the next threshold
   by about 7 mV. This was the converter's memory: at typical, calibration
   read 16 at a held bitline 528 mV below VDD after a full-scale cycle, while
   a later cycle at 538 mV read 15 (transfer, tt). Equal inverter buffers on
   both latch outputs and a NOR latch behind them bring the hysteresis to
   0.5 mV (slice bench, tt).

Two-stage preamplifier too slow
   A second resistor-loaded stage meant two saturated stages to recover after
   the ``vin`` reset, and its larger input pair took the share factor from
   0.77 to about 0.68. Count 16 read 15 at typical, so it was dropped.

Kickback grows with light preamplifier outputs
   rhigh loads of the same 55 kohm cut the output nodes' capacitance, which
   lets 1 mV at tap 16 resolve at typical, but the latch tail's pull on those
   nodes now reaches ``vin`` as about 1 LSB. Input switches between the
   preamplifier and the latch cut it to 0.21 LSB, but froze the last of the
   preamplifier's settling, and 1 mV at tap 16 read 15 at typical.

Auto-zeroed comparator remembered the previous column (attempt, not kept)
   A slice with 27 fF input capacitors auto-zeroed after each strobe, a PMOS
   preamplifier and a PMOS StrongARM (43 MOSFETs) cut the kickback to 0.3 to
   0.55 LSB, but its auto-zero loop (about 1.5 ns) did not settle in the 2 ns
   window, so an input 0.1 LSB beside a tap read one low after a full-scale
   column and one high after a zero column: 29 of 64 wrong at typical, 32 at
   slow. Its offset was still 11.2 mV sigma, because the latch's offset is
   divided by only about 1.35. The slice stays as it was.

Latch decisions and the time step
   In a single-slice bench at ngspice's default trtol with a 100 ps ceiling
   the solver stepped 40 to 80 ps across a StrongARM's regeneration, and a
   25 mV preamplifier difference resolved the wrong way; trtol 1 gave the
   result of a 10 ps ceiling. The whole-circuit decks run at trtol 3, where
   every count at typical came out exact in four transfer runs, but a
   decision near a tap has not been compared against trtol 1 there.

Bitline started at 0 V
   ``.ic`` with ``uic`` on a cap_cmim started the bitline at 0.04 V, because
   the model's inner node starts at zero. The benches no longer use ``uic``.

Column mux connected with an offset
   When a column connected, ``vin`` fell 8 to 17 mV below the bitline, because
   the pass PMOS drew its channel charge from ``vin`` and the bitline and the
   NMOS had no channel to cancel it near VDD. In the whole circuit at tt every
   nonzero count then read one high. A shared dummy PMOS on ``vin`` that turns
   off as the pass gates turn on now returns the charge. A full-size (12 um)
   dummy overshot by 7 mV, because the NMOS overlap and the reset release add
   charge of the same sign, so the dummy is 8 um.

Calibration at the bottom of the trim range
   With the mux offset above and the row driver's delay, the whole circuit
   calibrated to code 2 or 3 at tt, although the pulse generator alone sat
   near mid code. After the mux and read-stack fixes the pulse was short
   instead, and calibration ran off the top. The ramp capacitors were resized
   against whole-circuit runs (now a 9.3 um square and 1.92 um units), and
   the whole circuit calibrates to code 5 at tt.

Whole circuit
-------------

An uncalibrated column read 15 for 16 (open)
   Calibration trims on column 0 alone and keeps one code above the shortest
   passing one, so every other column relies on that step. In the CI
   rehearsal column 2 of tt sample 5 read 15 at sixteen open rows with the
   calibrated code 9, while holding 4.8 mV less drop than column 0. Three
   attempts so far:

   1. The converter repair (no latch memory) made every nominal corner read
      16 on every column, but slow sample 2 still read 15 in the CI run of
      e157648 (schematic core).
   2. The pulse generator's capacitor-ratio end point with a tracking end
      stage moved the miss to tt sample 5 (the rehearsal of 5cd62b0).
   3. The held bitlines of that sample show why the step does not cover 4.8
      mV. At the decks' 100 ps step ceiling the code-9 pulse came out only
      14 ps longer than the code-8 one (2071.7 against 2057.5 ps), and the
      calibration's trial codes gave bitline drops of 533.2, 540.2, 547.2
      and 550.2 mV for codes 6 to 9 on column 0, so the last step was 3 mV
      instead of about 8. Rerun by hand at a 50 ps ceiling (same sample and
      netlist), the code-9 pulse is 2097.7 ps, column 2 holds 551.0 mV and
      every column reads 16; the code-8 pulse hardly moves (2057.1 ps). So
      the miss is the solver placing the pulse end, not the design. The
      50 ps ceiling costs 1.26 times the CPU time of a transfer run (1,038
      against 821 s), about 14 more minutes of CI, so it was not kept.

Logic and benches
-----------------

Bench bitlines stopped short of their level at slow
   The first multi-cycle ``flash`` bench set every bitline through a 2u/4u
   transmission gate driven from the rails and open for 6 ns a cycle. At slow
   (1.08 V, -20 C) the two devices barely conduct at mid supply, so a bitline
   moving from 0.69 V to 0.57 V stopped 15 to 25 mV short, by an amount that
   depended on its previous level. The probe landings then moved with the
   column before them by up to 8 mV, which looked like a converter memory.
   Each bitline is now set for 25 ns or more between its own conversions,
   with its switch gates driven 0.6 V beyond the rails while closed, and the
   landings after a zero column and after a full-scale column agree within
   0.2 mV at slow; at tt they stay about 0.6 mV apart.

Probe landings missed their aim
   A probe must land 0.1 LSB from its tap, and one correction through a
   first run does not get there everywhere. A first run at a 1 ns ceiling put
   landings up to 2 mV off, because ``vin`` still settles at the strobe and
   the solver integrates that settling coarsely; 400 ps still gave 0.4 mV. At
   trtol 7 the first run stopped on "timestep too small" at a strobe at sf.
   A first run of cycle 0 alone missed by 0.8 mV at tt and fast, since after a
   full-scale column ``vin`` lands about 0.6 mV higher at tt and the landing
   bends near the supply, and one of cycles 0 to 2 still missed by 0.6 mV at
   tap 15 once the tails shared one bias line. Calibrating all nine cycles
   met the aim within 0.003 LSB but took about 2.5 minutes a corner. The
   bench now calibrates cycles 0 to 3 at trtol 3, which hold the probes of
   taps 8, 1 and 15 after both kinds of column, and sets the later probes from
   straight lines through those landings. The worst probe then lands 0.005
   LSB from its aim (slow), and the deck gives no probe_errors figure past
   0.02 LSB. It takes 98 to 114 s of one core a corner (``signoff sim``, two
   runs side by side with other work on the machine), against 43 s for the
   deck before the probes, run beside it at slow.

Model benches' clock started on the wrong edge
   The timing controller of the model benches counted its clock leaving x at
   time zero as an edge, so half-clock 0 began at a falling edge and every
   phase moved half a clock against the architecture's table. The logic still
   composed right, because it aligns itself to ``pre``, but it then sampled
   ``pre`` at the edges where ``pre`` moves. The logic bench found it: its
   record of the counts that the logic takes was empty, because it looked for
   them on rising edges. The controller now ignores time zero.

Noise bench's bitline fed through 1 Gohm
   The first noise bench held the bitline at tap 16 through 1 Gohm, to put
   that resistor's own kT/C below the band. The leakage of the mux and the
   input gates then dropped about 0.3 V across it, and the operating point
   missed the tap by 312 mV (tt). The held bitline is now a noiseless source,
   and its sampled kT/C is taken from the core at the end of its precharge.

A comparison inside a function argument
   ngspice rejects ``max(a lt b, c gt d)`` with "no function as max with that
   arity". The benches write ``(a lt b) | (c gt d)`` instead.

Whole-circuit runs stopped on "timestep too small"
   One whole-circuit run in five stopped with "timestep too small", each a
   few tenths of a nanosecond after a strobe rose, when the sixteen latches
   regenerate together. The decks ran at a charge tolerance of 0.1 pC to save
   time, which leaves a femtofarad latch node's error hardly bounded, so the
   solver stepped 46 ps across nodes moving 12 V/ns. At ngspice's default
   tolerance (0.01 pC) the mismatch sample that stopped at 94.2 ns runs
   through (transfer, tt, sample 4). It costs about 1.5 times the time
   points, and KLU and trtol 3 win most of that back.

trtol 7 stopped at a strobe
   With XSPICE devices in the deck ngspice cuts trtol to 1. Setting it back
   to 7 saved a third of the iterations and moved no held bitline by more
   than 1 mV, but runs with the rebuilt comparator stopped on "timestep too
   small" 0.4 ns after a strobe (transfer, tt, at 125.4 ns, and at 84.8 ns
   with 1 fF estimated on every latch node). trtol 3 runs through, so the
   decks use 3.

CI took 119 minutes
   The clean-clone CI run of the commit before this change passed in 7,151 s,
   one minute inside the limit, with about 630 whole-circuit cycles at about
   4,200 Newton iterations each. After every edge the step grew back slowly
   while the preamplifiers and the logic pins settled, and the pulse clock's
   four corners a period were breakpoints of their own. Over 260 ns of the
   ``power`` deck at tt a sine logic clock and a 200 ps ceiling cut the
   iterations from 21,823 to 17,340 and moved no held bitline by more than
   0.5 mV, with every code the same (the pulse clock alone at 200 ps gave
   20,016). trtol 5 on top cut them to 14,819, but fs mismatch sample 1 then
   stopped on "timestep too small" at 416.7 ns, at a strobe in the cycle whose
   weights were being written. With trtol 3 and the 200 ps ceiling, two runs
   of the next CI rehearsal stopped the same way, the checker at fast at
   1116.45 ns (a strobe, again in a write cycle) and the transfer's sf sample
   2 at 208.6 ns (just after ``pre`` fell). ngspice had cut the step to
   2.5e-22 s there, so the state itself would not converge, and the checker
   stopped at the same instant with ``itl4=100`` and without KLU, but ran
   through at a 100 ps ceiling. The decks keep the sine clock and go back to
   100 ps.

CI still over 75 minutes (open)
   CI of e26c1e0 passed in 5,430 s with the extracted core in, against the
   75 minutes aimed at. Three attempts so far: fewer simulated cycles (the
   checker at a fixed code without calibration, the transfer's weights
   written in row groups, every bench ending half a clock after its last
   sample) with KLU and trtol 3; the sine logic clock, which is kept; and a
   200 ps step ceiling with trtol 5, which stopped runs and was reverted.
   The 30 transfer runs (13 cycles each, 5.4 of them calibration) and the
   five checker runs (42 cycles each) take about 700 core-minutes, so eight
   cores need about 90 minutes. The pulse end needs the 100 ps ceiling or
   finer (see "An uncalibrated column read 15 for 16"), so a longer step is no way
   out either.

Weights written while a cycle was being converted
   The first version of the new transfer sequence wrote its patterns right
   after the launch of the last all-ones cycle, while that cycle's columns
   were still held and converted, so the measurement expected 14 and 13 from
   columns that had integrated 15. The host now writes only after the last
   conversion of that cycle is taken, and a count is expected from the
   weights at the cycle's pulse. A later trial that wrote during the held
   cycle to save one cycle of simulation showed why: each written cell's read
   device put its channel charge on the held bitline, and the columns
   converted after the writes read 0.9 to 1.8 mV lower (transfer, tt).

Phases lost in the co-simulation
   The first timing controller moved its phases with delays inside the
   Verilog (for the skew of the cycle bench). Under d_cosim some of these
   events were lost, so a select stayed low for a whole cycle or two selects
   were high at once, and columns read 0 at random. The controller now follows
   three copies of the clock that ngspice makes (on time, 0.5 ns early, 0.5 ns
   late) and changes no output between clock edges.

Mismatch samples found no operating point
   With mismatch, ngspice's operating point and its transient fallback both
   stopped with "timestep too small". The whole-circuit benches now start
   without one, from a supply ramped from zero in 1 ns, and the first cycle
   (precharge, then the calibration's write of ones) defines every stored
   node.

One clock edge seen twice
   An adc_bridge with separate low and high thresholds passes through the
   unknown state, and Icarus counts 0 to X and X to 1 as two rising edges, so
   every counter ran at twice the rate. Every bridge into the logic now has one
   threshold, at half the supply.

The logic's power was left out of the power row (open)
   The ``power`` deck integrated only the transistors' supply, while the logic
   ran in Icarus beside them and cost nothing. The power bench now adds the
   logic from its mapped netlist (Yosys, typical Liberty), run at gate level
   with the deck's sequence and priced by OpenSTA over the deck's window. The
   logic as it was, with two phase counters and every register on the
   free-running clock, drew 1.154 mW there, against the 0.059 mW left beside
   the 0.341 mW of the transistors. Every figure below is from that gate-level
   run, without wiring:

   - one phase counter, the kit's clock gate on every register group that
     loads on a few edges only, ``start`` taken with ``x``, columns 0 and 2 held
     in latches and the partial products added least significant bit first:
     0.345 mW, but the flow failed (see the entries below),
   - hold registers in place of the latches, the full flag from kit cells and
     the search's next code prepared for either outcome: 0.351 mW, flow clean,
   - the phase counter in Gray code, one flip-flop toggling a clock instead of
     nearly two: 0.341 mW, and 0.342 mW with the launch taken straight from
     ``pre`` (kept, run of e9974b1).

   Of the kept 0.342 mW, OpenSTA gives the phase counter 37 uW, the clock
   root buffer 16 uW, ``x`` and ``start`` 31 uW, the hold registers 42 uW, the
   composing registers 72 uW, the seven clock gates 34 uW and the gates
   111 uW. The counter, the clock root and ``x`` alone are 83 uW, more than is
   left, before a count is taken. OpenSTA also charges each flip-flop's clock
   pin the Liberty's unconditioned table on top of the table of its state,
   about 53 fJ a clock where the tables give 21 to 32 fJ. With that table
   taken out of a copy of the Liberty, by hand, the same run gives 0.270 mW,
   still more than four times what is left. On the routed netlist with its extracted
   wiring, clock tree and repair buffers the same sequence draws 0.635 mW (by
   hand, run of f325179), so the mapped netlist's figure is low.

Counts of columns 0 and 2 missed the half-clock at slow
   The flow's slow corner (1.08 V, 125 C) leaves 1.6 ns from the flash's code,
   settled 1.5 ns after its strobe, to the edges that take columns 0 and 2
   (half-clocks 6 and 12). A count of sixteen bits alone took 2.57 ns there,
   and the logic as it was, which counted and added in that half-clock, had
   -3.9 ns of slack on its mapped netlist. Columns 0 and 2 are now taken as
   they stand by hold registers and counted a clock later. Columns 1 and 3
   have a full clock after their strobe and are counted straight from
   ``therm``. The SDC says which strobe edge feeds which register.

Hold latches borrowed their whole slack (attempt, not kept)
   The first hold stage was sixteen latches open in the strobe half-clock and
   closed at the sampling edge. Without exceptions the flow paired each
   latch's opening with the next rising edge and reported -2.58 ns of setup
   slack (latches to the accumulator) and -0.45 ns of hold slack (``therm`` to
   the latches), in a flow run of the tree before d09695d. With the true cycle
   counts the latches still report exactly zero slack, because the code
   arrives 1.5 ns after they open and borrows. Registers at the same edges
   give positive slack at 8 uW more (0.347 mW with latches, 0.356 mW with
   registers, before the later changes).

The full flag folded into the count's carry
   The search takes the trial's full flag half a clock after the hold
   registers, 2.8 ns at slow after setup and uncertainty. Synthesis noticed
   that sixteen ones ANDed equal the carry of the count of the same bits and
   took the flag from the count's tree, about 2 ns, so the next code missed by
   1.1 ns, and a keep attribute did not stop it. In synthesis the AND is now five
   ``sg13g2_and4_1`` cells, and the search prepares its next code for either
   outcome so that the flag only selects.

The unit test raced the gated clocks
   ``make rtl-test`` changed the host's requests at the edges where the logic
   takes them, and its converter followed the half-clock counter, so that
   ``therm`` changed at the very edge that samples column 1. Behind a clock
   gate the logic saw the new value and composed 1800 for 560. The test now
   changes its requests half a clock away, as the whole-circuit host does, and
   holds each column's code from its strobe until the next strobe. The logic
   as it was passes the changed test too.

The bench-side phase counter never left reset
   The host's own copy of the phase counter (for the benches without
   calibration) has no reset pulse. The first counter launched only where its
   count was not 0, so an unknown count stayed unknown and ``x`` stayed 0 in
   the checker, leak and power sequences (an Icarus run of the host against a
   behavioural array). The launch is now ``pre`` itself, as the architecture's
   alignment says, and the host's records of every sequence equal those of the
   logic as it was, edge for edge, in that run.

Gate-level run of the logic
   Icarus compiles the kit's cell models only with ``-gspecify``, and then only
   with an SDF, because the clock gates add delay that the models do not: at
   zero delay the gated registers took data that their ungated sources had
   already moved. OpenSTA's SDF needs the typical triple, plain instance
   names (Icarus cannot find escaped hierarchical ones) and no top-level wire
   delays. A clock gate's latch holds an unknown value until its clock first
   opens it, so the run keeps reset over the first rising edge, as the
   whole-circuit benches do.
Real-number model
-----------------

Figures here are the model bench's (``signoff sim signoff/abecol.toml model``)
unless a line says otherwise: the model's held bitline of column 0 against a
transistor run on the extracted core, trim code 8, counts 0 to 16.

Packets taken from a schematic bitcell (attempt, not kept)
   The first cell runs read four schematic bitcells (xschem) on held
   bitlines, while the transistor run uses the drawn core. The model then
   dropped 7.3 mV more than the transistors at count 16 at tt (551.2 against
   544.0 mV), and the error grew from the first count on. The same run on
   row 0 of the extracted core gave a pulse charge 0.4 % larger and a refill
   charge 5 % smaller (7.55 against 7.93 fC at VDD): the drawn read node has
   less junction than the schematic's devices get from their widths. The cell
   runs now use the drawn core, which costs about 50 s a corner instead of 21 s.

A held bitline carries its column's leakage
   At fast the model dropped 14.1 mV more than the transistors at count 16,
   and about 0.5 mV more at every count. A held bitline's source also feeds
   the leak of the column's other cells, about 70 nA at fast against 1 nA at
   tt, and the cell run booked it as cell charge, which the model then counted
   once per open row besides its own droop. Each bitline's background, taken
   in cycle 0's precharge straight from the operating point, is now taken off
   the cell charges: 7.8 mV at fast, the rest below the knee (the same run's
   records analysed again).

Read current from held bitlines overstated low levels
   On a bitline held below the read node's precharged level (about VDD less a
   threshold) the read node starts the pulse low, so the cell conducts from
   the first picoseconds. In the array every read starts from a precharged
   bitline, and the bitline only falls while the pulse runs. The held runs
   gave 0.849 of the VDD charge at 0.4 VDD at tt, where the DC read current
   gives 0.799. The model now takes I(V) from a DC sweep of a bitcell's
   read current and the pulse width from the charge at VDD: 4.1 to 3.2 mV at
   tt and 7.8 to 4.2 mV at fast.

The bitline's capacitance misses late charge (open)
   The model still drops more than the transistors once the bitline falls
   below its read nodes' precharged level, by up to 4.3 mV at count 16 (from
   count 5 at fast and fs, count 9 at tt). The bitline's capacitance is taken
   during a 14 ns fall under a test current, and the read nodes of the stored
   1s follow the bitline through their read devices with a lag, so part of
   their charge arrives only after the fall. A 2 ns fall of 500 fC on a column
   storing 1 in every row settled 5 mV above what that capacitance predicts,
   1.5 ns after the current stopped, while a column storing 0 settled within
   1.8 mV (bitline bench with a step in place of the ramp, tt, run by hand).
   In the same step the storage node of a stored 1 dipped 7.8 mV through its
   read device; a cell being read would lose some current that way while the
   pulse runs, which a held bitline can't show either. A staircase of fast
   steps in the bitline bench would measure the settled charge directly, for
   about 15 s more a corner; it has not been tried.

The model took 20 s for 100 products
   The first model updated every bitline's droop every 500 ps and integrated
   each pulse in 40 Runge-Kutta steps, and Icarus took 20 s for 100 random
   products, which put the 2,000 of the bench at 7 minutes. The pulse now
   inverts a table of the integral of C(V)/I(V), built once from the
   parameters, each bitline is passed on as a level and a droop rate, and the
   stored bits are held as one word per column: 0.6 s for 100 products.

Random products miss by 1.8 to 2.0 % of full scale (open, stretch row)
   The 2,000 random products on 20 mismatched parts of the model have an RMS
   error of 1.83 % of 3,600 at tt and up to 2.02 % at fast, against the
   1.5 % of the stretch row. All of it is the comparators' offset: at tt the
   same parts with the read-current spread alone (1.65 % sigma) give every
   product exact, and with the comparator offsets alone (11.9 mV sigma, 0.43
   LSB at 1.2 V) 1.82 % (model bench parameters, Icarus, run by hand). A
   count one off in column 3 of the fourth input bit weighs 64 of 3,600. The
   per-slice offset trim that the architecture's error budget asks for is not
   built, and the row slice_offset stays in the pending list.
