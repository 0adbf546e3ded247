"""Checkerboard and complement read back row by row: wrong cells of 128 reads."""

import os

from abecol import hostlog
from abecol.hostlog import MeasureError
from abecol.report import main

READS = 128
DISTURB_READS = 8


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    reads = [read for read in log.input_reads() if bin(read.x).count("1") == 1]
    if len(reads) != READS:
        raise MeasureError(f"expected {READS} single-row reads, got {len(reads)}")
    wrong = sum(1 for read in reads if read.count != log.expected_count(read))

    # The disturbing reads run at the longest pulse, so each column must count at least its
    # stored ones; fewer means a lost cell or a read that did not take place.
    disturb = [read for read in log.input_reads() if read.x == 0xFFFF]
    if len(disturb) != DISTURB_READS:
        raise MeasureError(f"expected {DISTURB_READS} all-rows-open conversions, got {len(disturb)}")
    short = sum(1 for read in disturb if read.count < log.expected_count(read))
    yield "bit_errors", wrong
    yield "reads", len(reads)
    yield "disturb_short", short


if __name__ == "__main__":
    main(measure)
