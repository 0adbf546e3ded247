"""Supply power over the host's window of random input-bit cycles: transistors and logic."""

import os

import numpy as np

from abecol import hostlog, logic_power, waves
from abecol.hostlog import MeasureError
from abecol.report import main

CYCLES = 4


def analog_mw(folder, log):
    """Mean power drawn from the deck's supply over the window, in mW."""
    wave = waves.load(os.path.join(folder, "supply.txt"))
    if log.window is None:
        raise MeasureError("host.log names no power window")
    first, last = log.window, log.window + CYCLES
    if first not in log.cycle_start_ps or last not in log.cycle_start_ps:
        raise MeasureError(f"cycles {first} to {last} are not all in host.log")
    start, stop = log.cycle_start_ps[first] * 1e-12, log.cycle_start_ps[last] * 1e-12
    inside = (wave.time >= start) & (wave.time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples in the power window")
    time = wave.time[inside]
    power = wave.column("vdd")[inside] * -wave.column("ivdd")[inside]
    mean = np.trapezoid(power, time) / (time[-1] - time[0])
    if mean <= 0:
        raise MeasureError(f"supply power came out {mean:.3g} W, so the current's sign is wrong")
    return 1e3 * mean


def measure(folder):
    log = hostlog.load(os.path.join(folder, "host.log"))
    analog = analog_mw(folder, log)

    # the logic runs in Icarus under the deck and draws nothing from its supply
    watts, _ = logic_power.simulate(folder, host=log)
    logic = 1e3 * watts

    yield "analog_mw", analog
    yield "logic_mw", logic
    yield "power_mw", analog + logic


if __name__ == "__main__":
    main(measure)
