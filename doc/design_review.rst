Design review
=============

The plan was reviewed before any circuit was drawn, by readers who saw only the
specification and the plan and worked cases through it by hand. Each fault they
could show is listed below with what the design does about it and where it is
tested now. A test marked "not yet" is still open and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Sixteen StrongARM input pairs sit on the floating ``vin`` and draw their
       inversion charge at every strobe, so an all-zero column reads 1 or 2 at
       fast and count 0 fails at typical.
     - Blocks zero_column, count_exact_typical, checkerboard
     - Each comparator slice has a static NMOS-input preamplifier (about 4 uA)
       ahead of the latch, so the latch never touches ``vin``.
     - ``flash`` bench (kickback at count 0 and 16), rows zero_column and
       count_exact_typical
   * - About 0.3 pF of comparator gates on ``vin`` scales the bitline signal
       by 0.77, so the bitline must fall to half the supply and calibration at
       typical runs out of codes.
     - Blocks calibration_code
     - The swing is budgeted on the bitline with the share factor. The read
       stack keeps its current within 10 % down to 0.5 VDD, the mux stays
       under 1 kohm there, and the pulse is centred so that mid code gives one
       LSB at the converter.
     - ``transfer`` prints the bitline floor and the integral nonlinearity at
       every corner
   * - Only column 0 is calibrated, so the cell sums of columns 1 to 3 and the
       offset of comparator 16 enter as gain errors, and count 15 of column 3
       at slow can miss by more than one count.
     - Row count_error_mismatch passes only on lucky seeds
     - Read devices of at least 0.6 um2 each, trim step of at most 2.2 %,
       precharge under 0.7 kohm.
     - Row count_error_mismatch; ``transfer`` prints each column's gain.
       The longer mismatch sweep is not built yet.
   * - A pulse that ends at an inverter threshold moves by about 8 % at the
       skewed corners, and calibration ends near code 15 at sf.
     - Costs calibration_code margin
     - The pulse ends where a replica-discharged MIM node crosses an rppd tap
       of VDD in a small comparator enabled by ``hold``.
     - ``pgen`` bench at every corner, row calibration_code
   * - Four trials cannot tell "code 0 is the first to read 16" from "every
       code reads 16", and both end at code 1 with no flag.
     - Hides a failed calibration
     - Code 0 is tried first and raises ``cal_fail`` if it reads 16. Valid
       final codes are 2 to 14, in five trials.
     - Icarus test ``make rtl-test`` (code 0 reads 16, no code reads 16,
       ordinary searches), the ``logic`` bench around the model (a strong
       and a weak part, reset released at a cycle boundary and in mid-cycle),
       rows calibration_cycles and logic_bench
   * - The logic sampled ``therm`` and followed the phases on rising edges
       where they move, so a few ps of skew shifted data by one column.
     - Blocks the count rows at some skews
     - A half-clock counter is aligned to ``pre`` sampled on falling edges,
       ``therm`` is sampled as half-clocks 6, 10, 12 and 0 begin, and inputs
       are launched on a falling edge.
     - ``cycle`` bench with the phases 0.5 ns late and early, ``make rtl-test``
   * - Row writes launched the wordline and the next row's data on one edge,
       so a row could take its neighbour's data.
     - Blocks checkerboard at some corner
     - Write wordlines move on rising edges, ``wd`` and ``we`` on falling
       edges, and each row takes two clocks.
     - Row checkerboard at every corner
   * - The plan's own CPU budget came to about 300 minutes, over the CI aim.
     - Misses the 30-minute aim
     - The iteration count of one whole-circuit cycle is measured and the
       benches are held to it; faults are aimed at single-run rows.
     - CI wall time and the iteration count in the README

Review of the first cut
-----------------------

The first cut was read netlist by netlist and rerun at typical. These are the
faults found there, with the test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Column 0 read 11 for 12, 14 for 15 and 15 for 16. The taps dipped
       57 mV when a column connected, the latch tail kicked ``vin`` by 0.6 to
       0.8 LSB, and the latch pair added about 5.5 mV of offset behind a
       preamplifier gain near 2.
     - Blocks count_exact_typical, dot_exact_typical
     - The SR latch now sits behind equal inverter buffers and is a NOR latch,
       which took its hysteresis from 7 mV to 0.5 mV, and the ladder is
       16 kohm. Counts 0 to 16 are exact at typical. Kickback (about 1 LSB),
       the slice offset (10 mV sigma), 1 mV at tap 16 at slow and four of
       the sixteen tap probes at slow and at fast are still open and listed.
     - ``flash`` bench: a zero column, 1 mV below tap 16, count 8 and full
       scale, then taps 1, 8, 15 and 16 each 0.1 LSB above and below as
       ``vin`` lands at the strobe, once right after a zero column and once
       right after a full-scale column (rows flash_taps at slow and fast,
       flash_kickback and flash_decision); ``slice`` mismatch run
   * - The drop per count fell from 35.9 mV at count 5 to 33.6 mV at 16, an
       integral nonlinearity of 0.31 LSB against a typical budget of 0.5.
     - Blocks count_exact_typical at some counts
     - Not fixed. The read device leaves saturation as the bitline nears
       0.7 V and each counted cell refills its read node from the bitline
       after the pulse, so the drop per count falls from about 36 mV to 34 mV
       at typical. The counts stay exact at typical with at least 0.17 LSB of
       margin; the nonlinearity rows are listed as open.
     - ``transfer`` prints each column's nonlinearity; project rows
       transfer_inl_typical and transfer_inl_corners
   * - Calibration saw 16 at code 4 (held bitline 528 mV below VDD), yet at
       code 5 (538 mV) column 0 read 15 in later cycles: the converter kept a
       memory of the previous conversion.
     - Blocks every count row
     - The converter repair above removes the memory. Every nominal corner
       now reads 16 on every column; in one mismatch sample (tt sample 5 on
       the extracted core) an uncalibrated column still reads 15, which
       stays listed.
     - ``transfer`` reads sixteen open rows on every column right after
       calibration and again in the composed product; project rows
       full_scale_holds and full_scale_holds_mismatch
   * - The pulse's full scale was 16 % higher at slow than at typical, so
       slow calibrated to code 0 with ``cal_fail``. The ``pgen`` bench
       measured a stand-in stack.
     - Blocks calibration_code, count_error_corners
     - The pulse now ends when the ramp has fallen by a capacitor ratio of
       VDD, sensed by an auto-zeroed NMOS stage whose load current comes from
       a replica read stack, and eight inverters stand in for the cell's
       wordline-edge losses. The untrimmed full scale stays within -1.3 % and
       +1.8 % of typical over the five corners.
     - ``pgen`` bench with the array's cell and row driver at every corner;
       row calibration_code
   * - ``q`` of a stored 1 fell to 0.70 V at fs during an all-rows read, and
       the checkerboard had 21 wrong cells at fs.
     - Blocks checkerboard
     - No change was needed in the cell. The dip lasts about 0.4 ns and
       leaves at least 216 mV to the switching point at every corner and
       180 mV in mismatch samples at sf. The block benches did not reproduce
       the fs errors, which came from the whole-circuit run of the first cut.
     - ``array`` bench rows cell_read_margin at every corner and
       cell_read_margin_mismatch in five samples at fs (20 samples with
       ``make array-mismatch``); row checkerboard
   * - One whole-circuit run in five stopped on "timestep too small", every
       one while the sixteen latches regenerated together.
     - Voids any row on that run
     - The decks run at ngspice's default charge tolerance. At 0.1 pC the
       solver stepped 46 ps across latch nodes moving 12 V/ns. The mismatch
       sample that stopped at 94.2 ns now runs through.
     - Every bench at every corner and sample in ``signoff run``
   * - CI took 85 of its 120 minutes before the extracted core and the model
       were in.
     - Landing refused later
     - The checker and leak benches need no calibration and run at a fixed
       code, the transfer writes its patterns in four row groups, every bench
       ends after its last conversion, and the decks use KLU and trtol 3. A
       sine logic clock saves about an eighth of the Newton iterations; a
       200 ps ceiling saved more but stopped two runs. The 75 minutes aimed
       at are not reached.
     - CI wall time and each whole-circuit bench's cycles in the README

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - No run used the extracted array, and nothing checked its DRC or LVS,
       so a layout that shorts two read bitlines would still pass.
     - Ships a faulty layout
     - The core is drawn by a Magic script and has its own configuration of
       kind analog, with DRC in the kit's deck and LVS against the core's
       netlist. Every whole-circuit bench and the ``array`` bench simulate
       its extraction. The planted layout fault leaves out the via between
       each bitline and its capacitor; a short between two bitlines was not
       planted, but it would merge two nets that LVS matches one to one.
     - ``signoff/abecol_core.toml`` (drc, lvs, the ``core`` bench and the
       fault ``capacitor_via_missing``); checker, cycle and transfer on the
       extracted core
   * - The transfer bench never put columns 1 to 3 at high counts, so a
       column with 8 % too much gain read 9 for 8 in use while every row
       passed.
     - Hides a count error at typical
     - Every column now reads 16 and 15 right after calibration, and nested
       patterns of 16, 15, 14 and 13 ones give each column four more counts.
       Mismatch samples rotate the patterns among the columns by their seed.
     - ``transfer`` at every corner and sample
   * - The order of the input bits and the cycle that ``start`` marks were
       not defined.
     - A product off by a factor of 8
     - The least significant input bit comes first, and ``start`` marks the
       cycle that applies bit 0. The last column of a vector is sampled at
       the first edge of the next cycle and still enters its own product.
     - ``make rtl-test``: a lone 1 in bit 0 gives 1, and two vectors back to
       back give both products; the ``logic`` bench composes eight vectors
       back to back on the model, full scale and zero among them
   * - A part whose shortest passing code is 15 would get code 16, which
       wraps to 0, without ``cal_fail``.
     - Hides a failed calibration
     - Already handled: ``cal_fail`` rises whenever the shortest passing
       code is 14 or more, and the trim then saturates at 15.
     - ``make rtl-test`` cases with shortest codes 14, 15 and none

Review of the corners work
--------------------------

The corners work was rerun and read again: the transfer at typical, ten
held-out dot products through the whole circuit (three of them in mismatch
samples with seeds that CI does not use), the flash bench at slow, the slice's
mismatch run, the core's own sign-off and a Yosys and OpenSTA run of the logic.
Of 240 held-out conversions one was wrong, at fs, where a count of 2 read 3.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The ``power`` bench integrated only the transistors' supply. The logic
       ran in Icarus and cost nothing, yet mapped to the kit's cells it was
       93 flip-flops and 449 gates on the 160 MHz clock, about 0.83 mW at the
       typical Liberty with no data activity.
     - The power row was not shown met
     - The power bench now counts the whole block: the transistors from the
       deck, and the logic from its mapped netlist run at gate level with the
       deck's own sequence and priced by OpenSTA. The logic shares one phase
       counter and runs its register groups on the kit's clock gate, which
       took it from 1.154 mW to 0.342 mW in that run. The row is still
       missed (0.683 mW) and stays listed.
     - ``power`` bench (``analog_mw``, ``logic_mw``, ``power_mw``), row power
   * - At slow, 1 mV below tap 16 read 15. After the ``vin`` reset every
       preamplifier is fully steered, and its output node needs about 2.4 ns
       to recover in a 3.1 ns window that starts only once ``vin`` settles.
     - Blocks flash_decision
     - Not fixed yet. A lighter preamplifier load (0.5/10 um instead of
       0.5/20 um) decided in 1.27 ns at slow in a run made for the review,
       but it halves the preamplifier's gain and so raises the slice offset.
       The row already has three recorded attempts and stays listed.
     - ``flash`` bench at slow, row flash_decision
   * - This table claimed that the ``flash`` bench converts 0.1 LSB beyond
       each tap after a column at 0 and at 16. It converted only tap 16, and
       only after a zero column.
     - A claim with no run behind it
     - The ``flash`` bench now converts taps 1, 8, 15 and 16 each 0.1 LSB
       above and below as ``vin`` lands at the strobe, once right after a
       zero column and once right after a full-scale column, and counts the
       wrong conversions. Four of the sixteen are wrong at slow (taps 15 and
       16 from below, still recovering from the column's connection) and four
       at fast (tap 1 from below and tap 8 from above, kicked by the latch
       tails), so the row is listed.
     - ``flash`` bench, row flash_taps at slow and fast
   * - The slice offset of 11.9 mV sigma cannot be sized away. The input pair
       alone gives about 4 mV, and the latch and regeneration pairs add about
       15 and 22 mV behind a preamplifier gain of 2.5 to 3. At 1.08 V a 1
       sigma slice misreads a count that sits half an LSB from its tap.
     - Count errors of 1 are common under mismatch
     - Not fixed yet. A start-up offset trim of each slice (sign and three
       bits of preamplifier current, searched against its own tap) would
       leave about 1.2 mV. The row slice_offset stays listed.
     - ``slice`` mismatch run, ``transfer`` mismatch samples
   * - The read nonlinearity of 0.27 LSB at typical is set by a threshold:
       the thin-oxide read device's node refills only while the bitline
       stays above about VDD minus a threshold, so no size of that device
       moves the knee near count 7.
     - Blocks the nonlinearity rows
     - Not fixed yet. A thick-oxide read device with the pulse generator's
       replicas matched and its ramp re-centred is the next attempt. The
       first one took the untrimmed full scale out of its window at slow
       (Design failures, "Read compresses near the floor"). The rows stay listed.
     - ``column`` and ``transfer`` benches, rows transfer_inl_typical and
       transfer_inl_corners
   * - Fast, extracted core, code 9: column 2 read 9 for 8 and 8 for 7;
       the latch tails' kick pulled ``vin`` below the tap.
     - Within one count
     - Not fixed
     - No CI run; the mechanism is in rows flash_kickback and flash_taps
       at fast, listed

The review also confirmed the core's DRC and LVS, the capacitor-via fault, the
kickback of 1.04 LSB at slow, the hold droop of 10.7 mV at fast, the slice
offset and the transfer at typical, and no run stopped in ten whole-circuit
runs.
