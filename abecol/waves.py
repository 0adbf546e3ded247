"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np

from abecol.hostlog import MeasureError


class Waves:
    def __init__(self, names, data):
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def __call__(self, name, time):
        """Value of a vector at a time (s), linearly interpolated."""
        if name not in self.names:
            raise MeasureError(f"vector {name} is not in the waveform file (has {', '.join(self.names[1:])})")
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasureError(f"time {time:.4g} s lies outside the waveform ({self.time[-1]:.4g} s long)")
        return float(np.interp(time, self.time, self.data[:, self.names.index(name)]))

    def column(self, name):
        if name not in self.names:
            raise MeasureError(f"vector {name} is not in the waveform file")
        return self.data[:, self.names.index(name)]


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path} does not hold {len(header)} columns of samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time going backwards")
    return Waves(header, data)
