"""Input-bit cycle time: from the cycle's first edge to the last move of any converter output."""

import os

import numpy as np

from abecol import hostlog, waves
from abecol.hostlog import MeasureError
from abecol.report import HALF_CLOCK, main


def last_crossing(time, values, level, start, stop):
    """Time of the last crossing of level in [start, stop], or None."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside] - level
    sign_change = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    if len(sign_change) == 0:
        return None
    k = sign_change[-1]
    return t[k] + (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1])


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    log.require_calibration()
    wave = waves.load(os.path.join(folder, "therm.txt"))
    reads = log.input_reads()
    if not reads:
        raise MeasureError("the host drove no input cycle")
    wrong = [read for read in reads if read.count != log.expected_count(read)]
    if wrong:
        first = wrong[0]
        raise MeasureError(f"{len(wrong)} codes wrong, first in cycle {first.cycle} column {first.column}: "
                           f"read {first.count}, expected {log.expected_count(first)}")
    worst = 0.0
    for cycle in sorted(log.inputs):
        start = log.cycle_start_ps[cycle] * 1e-12
        stop = start + 17 * HALF_CLOCK
        level = 0.5 * wave("vdd", start)
        moves = [last_crossing(wave.time, wave.column(f"therm{bit}"), level, start, stop) for bit in range(16)]
        moves = [time for time in moves if time is not None]
        if not moves:
            raise MeasureError(f"no converter output moved in cycle {cycle}")
        worst = max(worst, max(moves) - start)
    yield "cycle_ns", worst * 1e9
    yield "codes", len(reads)


if __name__ == "__main__":
    main(measure)
