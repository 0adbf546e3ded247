"""Reader of host.log, the record that the bench-side logic writes during a d_cosim run."""

from dataclasses import dataclass, field


# the read-wordline pulse starts as half-clock 2 begins
PULSE_PS = 6250


class MeasureError(Exception):
    """A run whose records cannot give the figure."""


@dataclass
class Read:
    cycle: int
    column: int
    x: int
    therm: int
    trim: int
    time_ps: int

    @property
    def count(self):
        return bin(self.therm).count("1")


@dataclass
class HostLog:
    cal_clocks: int = None
    cal_code: int = None
    cal_fail: bool = None
    cycle_start_ps: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)
    inputs: dict = field(default_factory=dict)
    reads: list = field(default_factory=list)
    dots: list = field(default_factory=list)
    window: int = None
    end_ps: int = None
    fixed_trim: int = None
    rotation: int = None

    def require_calibration(self):
        if self.cal_clocks is None:
            raise MeasureError("host.log has no calibration record")

    def weights_at(self, time_ps):
        """Row weights (bit j is column j) after every write up to time_ps; calibration fills ones."""
        weights = [0xF] * 16
        for row, value, when in self.writes:
            if when <= time_ps:
                weights[row] = value
        return weights

    def expected_count(self, read):
        """Rows whose input bit and weight bit are both 1 when the cycle's pulse opens them."""
        if read.cycle not in self.cycle_start_ps:
            raise MeasureError(f"no start time for cycle {read.cycle}")
        weights = self.weights_at(self.cycle_start_ps[read.cycle] + PULSE_PS)
        return sum(1 for row in range(16) if (read.x >> row) & 1 and (weights[row] >> read.column) & 1)

    def input_reads(self):
        """Reads of the cycles that the host drove, four per cycle, in order."""
        reads = [read for read in self.reads if read.cycle in self.inputs]
        for cycle in self.inputs:
            columns = sorted(read.column for read in reads if read.cycle == cycle)
            if columns != [0, 1, 2, 3]:
                raise MeasureError(f"cycle {cycle} has conversions of columns {columns}, not 0 to 3")
        return reads


def _ints(words, line_number, count, bases):
    if len(words) != count:
        raise MeasureError(f"host.log line {line_number}: expected {count} fields, got {len(words)}")
    try:
        return [int(word, base) for word, base in zip(words, bases)]
    except ValueError as error:
        raise MeasureError(f"host.log line {line_number}: {error}") from None


def parse(text):
    log = HostLog()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        if kind == "cal":
            clocks, code, fail, _ = _ints(rest, number, 4, (10, 10, 10, 10))
            log.cal_clocks, log.cal_code, log.cal_fail = clocks, code, bool(fail)
        elif kind == "cycle":
            cycle, when = _ints(rest, number, 2, (10, 10))
            log.cycle_start_ps[cycle] = when
        elif kind == "write":
            row, value, when = _ints(rest, number, 3, (10, 16, 10))
            log.writes.append((row, value, when))
        elif kind == "input":
            cycle, bits, first = _ints(rest, number, 3, (10, 16, 10))
            log.inputs[cycle] = (bits, bool(first))
        elif kind == "read":
            log.reads.append(Read(*_ints(rest, number, 6, (10, 10, 16, 16, 16, 10))))
        elif kind == "dot":
            log.dots.append(tuple(_ints(rest, number, 2, (10, 10))))
        elif kind == "trim":
            log.fixed_trim, _ = _ints(rest, number, 2, (10, 10))
        elif kind == "rotation":
            log.rotation, _ = _ints(rest, number, 2, (10, 10))
        elif kind == "window":
            (log.window,) = _ints(rest, number, 1, (10,))
        elif kind == "end":
            (log.end_ps,) = _ints(rest, number, 1, (10,))
        else:
            raise MeasureError(f"host.log line {number}: unknown record '{kind}'")
    if log.end_ps is None:
        raise MeasureError("host.log has no end record, so the run stopped early")
    if log.cal_clocks is None and log.fixed_trim is None:
        raise MeasureError("host.log has neither a calibration nor a fixed trim record")
    return log


def load(path):
    try:
        with open(path) as handle:
            return parse(handle.read())
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
