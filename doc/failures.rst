Design failures
===============

Each failure met while building ABECOL, with its cause and the fix. Figures are
from schematic simulations unless a line says otherwise.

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
   24 kohm, which leaves 2 to 4 mV.

Preamplifier recovered too slowly
   With 70 kohm loads the output pole sat near 0.9 ns and the preamplifier had
   not left saturation (``vin`` reset to VDD) by the strobe. The input pair was
   widened and the loads cut to 55 kohm, for a pole near 0.6 ns.

Bitline started at 0 V
   ``.ic`` with ``uic`` on a cap_cmim started the bitline at 0.04 V, because
   the model's inner node starts at zero. The benches no longer use ``uic``.

Logic and benches
-----------------

One clock edge seen twice
   An adc_bridge with separate low and high thresholds passes through the
   unknown state, and Icarus counts 0 to X and X to 1 as two rising edges, so
   every counter ran at twice the rate. Every bridge into the logic now has one
   threshold, at half the supply.
