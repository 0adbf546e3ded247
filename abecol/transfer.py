"""Count transfer: counts and the composed product against the exact integers, held bitlines."""

import os

import numpy as np

from abecol import hostlog, waves
from abecol.hostlog import MeasureError
from abecol.report import HALF_CLOCK, main

# each held bitline is taken just before the mux connects its column (half-clocks 4, 7, 10, 13)
CONNECT_HALF_CLOCKS = (4, 7, 10, 13)


def held_at(column):
    return CONNECT_HALF_CLOCKS[column] * HALF_CLOCK - 0.2e-9


def composed_expected(log):
    starts = [cycle for cycle, (_, first) in log.inputs.items() if first]
    if len(starts) != 1:
        raise MeasureError(f"expected one composed product, the host started {len(starts)}")
    first = starts[0]
    cycles = [first + bit for bit in range(4)]
    if any(cycle not in log.inputs for cycle in cycles):
        raise MeasureError("the composed product lacks one of its four input bits")
    weights = log.weights_at(log.cycle_start_ps[first] if first in log.cycle_start_ps else 0)
    pixels = [sum(((log.inputs[cycles[bit]][0] >> row) & 1) << bit for bit in range(4)) for row in range(16)]
    return sum(pixel * weight for pixel, weight in zip(pixels, weights))


def held_bitlines(log, wave, reads):
    """(count, column, held volts) for every conversion of the host's input cycles."""
    points = []
    for read in reads:
        if read.cycle not in log.cycle_start_ps:
            raise MeasureError(f"no start time for cycle {read.cycle}")
        time = log.cycle_start_ps[read.cycle] * 1e-12 + held_at(read.column)
        points.append((log.expected_count(read), read.column, wave(f"rbl{read.column}", time)))
    return points


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    log.require_calibration()
    wave = waves.load(os.path.join(folder, "bitlines.txt"))
    reads = log.input_reads()
    if not reads:
        raise MeasureError("the host drove no input cycle")

    errors = [abs(read.count - log.expected_count(read)) for read in reads]
    if len(log.dots) != 1:
        raise MeasureError(f"expected one composed product, got {len(log.dots)}")
    dot_error = abs(log.dots[0][0] - composed_expected(log))

    points = held_bitlines(log, wave, reads)
    vdd = wave("vdd", log.cycle_start_ps[reads[0].cycle] * 1e-12 + held_at(0))

    yield "count_error_max", max(errors)
    yield "dot_error", dot_error
    yield "cal_cycles", log.cal_clocks
    yield "cal_code", log.cal_code
    yield "cal_fail", int(log.cal_fail)
    yield "bitline_floor_mv", 1e3 * min(volts for _, _, volts in points)

    # gain and integral nonlinearity of each column against its own straight line
    inl = []
    for column in range(4):
        mine = [(count, vdd - volts) for count, col, volts in points if col == column]
        counts = np.array([count for count, _ in mine], dtype=float)
        drops = np.array([drop for _, drop in mine])
        if len(set(counts)) < 3:
            raise MeasureError(f"column {column} saw fewer than three counts")
        slope, offset = np.polyfit(counts, drops, 1)
        if slope <= 0:
            raise MeasureError(f"column {column}: the bitline drop does not grow with the count")
        inl.append(float(np.max(np.abs(drops - (offset + slope * counts))) / slope))
        yield f"gain_c{column}_mv", 1e3 * slope
        yield f"vbl_c{column}_mv", 1e3 * (vdd - drops.max())
        yield f"inl_c{column}_lsb", inl[-1]
    yield "inl_lsb", max(inl)
    yield "full_scale_min", min(read.count for read in reads if log.expected_count(read) == 16)
    if log.rotation is not None:
        yield "rotation", log.rotation

if __name__ == "__main__":
    main(measure)
