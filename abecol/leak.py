"""All-zero columns converted right after full-scale ones, every row open: code and vin drop."""

import os

from abecol import hostlog, waves
from abecol.hostlog import MeasureError
from abecol.report import HALF_CLOCK, main

STROBE_HALF_CLOCKS = (5, 8, 11, 14)


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    wave = waves.load(os.path.join(folder, "vin.txt"))
    reads = log.input_reads()
    zero = [read for read in reads if log.expected_count(read) == 0]
    if not zero:
        raise MeasureError("the bench held no all-zero column")
    for read in zero:
        before = [other for other in reads if other.cycle == read.cycle and other.column == read.column - 1]
        if not before or log.expected_count(before[0]) != 16:
            raise MeasureError(f"zero column {read.column} of cycle {read.cycle} does not follow a full-scale column")
    drops = []
    for read in zero:
        time = log.cycle_start_ps[read.cycle] * 1e-12 + STROBE_HALF_CLOCKS[read.column] * HALF_CLOCK - 50e-12
        drops.append(wave("vdd", time) - wave("vin", time))
    yield "code_max", max(read.count for read in zero)
    yield "vin_drop_mv", 1e3 * max(drops)
    yield "full_code_min", min(read.count for read in reads if log.expected_count(read) == 16)

if __name__ == "__main__":
    main(measure)
