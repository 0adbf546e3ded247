"""All-zero column with every row open: the code and the drop of vin at each strobe."""

import os

from abecol import hostlog, waves
from abecol.hostlog import MeasureError
from abecol.report import HALF_CLOCK, main

STROBE_HALF_CLOCKS = (5, 8, 11, 14)


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    wave = waves.load(os.path.join(folder, "vin.txt"))
    reads = log.input_reads()
    if not reads:
        raise MeasureError("the host drove no input cycle")
    if any(log.expected_count(read) != 0 for read in reads):
        raise MeasureError("the bench did not hold an all-zero column")
    drops = []
    for read in reads:
        time = log.cycle_start_ps[read.cycle] * 1e-12 + STROBE_HALF_CLOCKS[read.column] * HALF_CLOCK - 50e-12
        drops.append(wave("vdd", time) - wave("vin", time))
    yield "code_max", max(read.count for read in reads)
    yield "vin_drop_mv", 1e3 * max(drops)


if __name__ == "__main__":
    main(measure)
