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
       ordinary searches), row calibration_cycles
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
