import numpy as np
import pytest

from abecol import checker, cycle, hostlog, leak, power, transfer, waves
from abecol.hostlog import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CYCLE_PS = 50000
VDD = 1.2


class Bench:
    """A synthetic run: host.log records and waveforms with known answers."""

    def __init__(self, folder):
        self.folder = folder
        self.lines = ["cal 44 7 0 325000"]
        self.weights = [0xF] * 16

    def cycles(self, last):
        self.lines += [f"cycle {c} {c * CYCLE_PS}" for c in range(last + 1)]

    def write(self, row, value, when=330000):
        self.weights[row] = value
        self.lines.append(f"write {row} {value:x} {when}")

    def count(self, x, column):
        return sum(1 for row in range(16) if (x >> row) & 1 and (self.weights[row] >> column) & 1)

    def cycle_reads(self, cycle, x, first=False, miss=None):
        self.lines.append(f"input {cycle} {x:04x} {int(first)}")
        for column in range(4):
            count = self.count(x, column)
            if miss and miss[0] == column:
                count += miss[1]
            therm = (1 << count) - 1
            self.lines.append(f"read {cycle} {column} {x:04x} {therm:04x} 7 {cycle * CYCLE_PS + 20000}")

    def save(self, name, header, rows):
        np.savetxt(self.folder / name, rows, header=" ".join(header), comments="")

    def close(self, end_ps):
        self.lines.append(f"end {end_ps}")
        (self.folder / "host.log").write_text("\n".join(self.lines) + "\n")


def figures(module, folder):
    return dict(module.measure(str(folder)))


# transfer

def transfer_bench(tmp_path, gain=0.03, dot_offset=0, miss=None, bow=0.0, settle_ns=11):
    bench = Bench(tmp_path)
    bench.cycles(16)
    columns = [0xFFFF, 0xFFED, 0xD2F5, 0x8530]
    for row in range(16):
        bench.write(row, sum(((columns[column] >> row) & 1) << column for column in range(4)))
    inputs = [0xE1F1, 0x7DAF, 0x1002, 0xFFDF, 0xFFFF]
    for bit, x in enumerate(inputs):
        bench.cycle_reads(11 + bit, x, first=bit == 0, miss=miss if bit == 1 else None)
    pixels = [sum(((inputs[bit] >> row) & 1) << bit for bit in range(4)) for row in range(16)]
    bench.lines.append(f"dot {sum(p * w for p, w in zip(pixels, bench.weights)) + dot_offset} 800000")
    times = np.arange(0, 860e-9, 0.1e-9)
    columns = []
    for column in range(4):
        level = np.full_like(times, VDD)
        for bit, x in enumerate(inputs):
            count = bench.count(x, column)
            start = (11 + bit) * CYCLE_PS * 1e-12
            held = (times >= start + (11e-9 if column < 3 else settle_ns * 1e-9)) & (times < start + 49e-9)
            level[held] = VDD - gain * count - bow * count * (16 - count)
        columns.append(level)
    bench.save("bitlines.txt", ["time", "vdd", "rbl0", "rbl1", "rbl2", "rbl3"],
               np.column_stack([times, np.full_like(times, VDD)] + columns))
    bench.close(855000)
    return tmp_path


def test_transfer_exact(tmp_path):
    result = figures(transfer, transfer_bench(tmp_path))
    assert result["count_error_max"] == 0
    assert result["dot_error"] == 0
    assert result["cal_cycles"] == 44 and result["cal_code"] == 7
    assert result["gain_c0_mv"] == pytest.approx(30.0, rel=1e-3)
    assert result["vbl_c0_mv"] == pytest.approx(1e3 * (VDD - 16 * 0.03), abs=0.1)
    assert result["bitline_floor_mv"] == pytest.approx(1e3 * (VDD - 16 * 0.03), abs=0.1)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_takes_each_bitline_before_its_own_connect(tmp_path):
    # column 3 settles at 38 ns, after column 0 connects (12.5 ns) but before its own (40.6 ns)
    result = figures(transfer, transfer_bench(tmp_path, settle_ns=38))
    assert result["gain_c3_mv"] == pytest.approx(30.0, rel=1e-3)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_full_scale_is_the_lowest_count_of_sixteen(tmp_path):
    assert figures(transfer, transfer_bench(tmp_path))["full_scale_min"] == 16
    folder = tmp_path / "short"
    folder.mkdir()
    log = transfer_bench(folder) / "host.log"
    # column 0 of the all-ones input reads 15
    log.write_text(log.read_text().replace("read 15 0 ffff ffff", "read 15 0 ffff 7fff"))
    assert figures(transfer, folder)["full_scale_min"] == 15


def test_transfer_without_calibration_fails(tmp_path):
    folder = transfer_bench(tmp_path)
    log = folder / "host.log"
    log.write_text(log.read_text().replace("cal 44 7 0 325000", "trim 15 0"))
    with pytest.raises(MeasureError, match="calibration"):
        figures(transfer, folder)


def test_transfer_finds_count_and_dot_errors(tmp_path):
    result = figures(transfer, transfer_bench(tmp_path, miss=(2, -2), dot_offset=-3))
    assert result["count_error_max"] == 2
    assert result["dot_error"] == 3


def test_transfer_inl_of_a_bowed_line(tmp_path):
    # a bow of 1 mV x n(16-n) peaks at 64 mV against a 30 mV step
    result = figures(transfer, transfer_bench(tmp_path, bow=0.001))
    assert 1.0 < result["inl_lsb"] < 2.0


def test_transfer_without_waveforms_fails(tmp_path):
    folder = transfer_bench(tmp_path)
    (folder / "bitlines.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(transfer, folder)


# host.log reader

def test_garbled_log_fails():
    with pytest.raises(MeasureError, match="line 3"):
        hostlog.load(CASES / "garbled_host.log")


def test_unfinished_log_fails():
    with pytest.raises(MeasureError, match="no end record"):
        hostlog.load(CASES / "unfinished_host.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        hostlog.load(tmp_path / "host.log")


def test_fixed_trim_log_and_rotation_are_read(tmp_path):
    (tmp_path / "host.log").write_text("rotation 2 6\ntrim 15 0\ncycle 0 0\nend 1000\n")
    log = hostlog.load(tmp_path / "host.log")
    assert (log.fixed_trim, log.rotation, log.cal_code) == (15, 2, None)


def test_log_without_calibration_or_trim_fails(tmp_path):
    (tmp_path / "host.log").write_text("cycle 0 0\nend 1000\n")
    with pytest.raises(MeasureError, match="neither"):
        hostlog.load(tmp_path / "host.log")


def test_waves_without_header_fail():
    with pytest.raises(MeasureError, match="header"):
        waves.load(CASES / "no_header_waves.txt")


def test_expected_count_takes_the_weights_at_the_pulse(tmp_path):
    bench = Bench(tmp_path)
    bench.cycles(8)
    bench.cycle_reads(7, 0xFFFF)
    # a write logged after cycle 7's pulse (half-clock 2) does not change what cycle 7 read
    bench.lines.append(f"write 3 0 {7 * CYCLE_PS + 20000}")
    bench.close(400000)
    log = hostlog.load(tmp_path / "host.log")
    assert [log.expected_count(read) for read in log.input_reads()] == [16, 16, 16, 16]


def test_missing_column_of_a_cycle_fails(tmp_path):
    bench = Bench(tmp_path)
    bench.cycles(8)
    bench.cycle_reads(7, 0xFFFF)
    bench.lines.pop()
    bench.close(400000)
    with pytest.raises(MeasureError, match="columns"):
        hostlog.load(tmp_path / "host.log").input_reads()


# checker

def checker_bench(tmp_path, flips=(), short=None):
    bench = Bench(tmp_path)
    bench.lines[0] = "trim 15 0"
    bench.cycles(80)
    cycle = 7
    for pattern in range(2):
        for row in range(16):
            bench.write(row, 0b0101 if row % 2 == pattern else 0b1010, when=cycle * CYCLE_PS)
        bench.cycle_reads(cycle, 0xFFFF, miss=short if pattern == 1 else None)
        cycle += 1
        for row in range(16):
            miss = (row % 4, 1 if bench.count(1 << row, row % 4) == 0 else -1) if (pattern, row) in flips else None
            bench.cycle_reads(cycle, 1 << row, miss=miss)
            cycle += 1
    bench.close(81 * CYCLE_PS)
    return tmp_path


def test_checker_clean(tmp_path):
    assert figures(checker, checker_bench(tmp_path)) == {"bit_errors": 0, "reads": 128, "disturb_short": 0}


def test_checker_counts_short_disturbing_reads(tmp_path):
    result = figures(checker, checker_bench(tmp_path, short=(2, -1)))
    assert (result["disturb_short"], result["bit_errors"]) == (1, 0)
    folder = tmp_path / "long"
    folder.mkdir()
    assert figures(checker, checker_bench(folder, short=(2, 3)))["disturb_short"] == 0


def test_checker_counts_flipped_cells(tmp_path):
    assert figures(checker, checker_bench(tmp_path, flips={(0, 3), (1, 10), (1, 11)}))["bit_errors"] == 3


def test_checker_short_run_fails(tmp_path):
    bench = Bench(tmp_path)
    bench.cycles(8)
    bench.cycle_reads(7, 0x0001)
    bench.close(400000)
    with pytest.raises(MeasureError, match="128"):
        figures(checker, tmp_path)


# leak

def leak_bench(tmp_path, drops_mv, codes=(0, 0), weight=0b0101):
    bench = Bench(tmp_path)
    bench.lines[0] = "trim 15 0"
    bench.cycles(8)
    for row in range(16):
        bench.write(row, weight)
    bench.lines.append("input 7 ffff 0")
    zero_codes = iter(codes)
    for column in range(4):
        code = 16 if (weight >> column) & 1 else next(zero_codes)
        bench.lines.append(f"read 7 {column} ffff {(1 << code) - 1:04x} f {7 * CYCLE_PS + 20000}")
    times = np.arange(0, 420e-9, 0.05e-9)
    vin = np.full_like(times, VDD)
    for column, drop in enumerate(drops_mv):
        strobe = 7 * CYCLE_PS * 1e-12 + (5, 8, 11, 14)[column] * 3.125e-9
        vin[(times > strobe - 2e-9) & (times < strobe + 2e-9)] = VDD - drop * 1e-3
    bench.save("vin.txt", ["time", "vdd", "vin"], np.column_stack([times, np.full_like(times, VDD), vin]))
    bench.close(410000)
    return tmp_path


def test_leak_picks_worst_drop_of_the_zero_columns_either_order(tmp_path):
    # columns 0 and 2 hold full scale and drop far more; only columns 1 and 3 count
    for name, drops in (("a", [500.0, 1.0, 500.0, 4.0]), ("b", [500.0, 4.0, 500.0, 1.0])):
        (tmp_path / name).mkdir()
        assert figures(leak, leak_bench(tmp_path / name, drops))["vin_drop_mv"] == pytest.approx(4.0, abs=0.01)


def test_leak_reports_highest_code_of_a_zero_column(tmp_path):
    result = figures(leak, leak_bench(tmp_path, [0, 0, 0, 0], codes=(0, 2)))
    assert (result["code_max"], result["full_code_min"]) == (2, 16)


def test_leak_without_a_full_column_before_fails(tmp_path):
    with pytest.raises(MeasureError, match="full-scale"):
        figures(leak, leak_bench(tmp_path, [0, 0, 0, 0], codes=(0, 0, 0, 0), weight=0))


# cycle time

def cycle_bench(tmp_path, decisions_ns, wrong=False):
    bench = Bench(tmp_path)
    bench.cycles(12)
    for row in range(16):
        bench.write(row, 0b1010)
    times = np.arange(0, 660e-9, 0.02e-9)
    therm = np.zeros((len(times), 16))
    level = np.zeros(len(times))
    for index, decision in enumerate(decisions_ns):
        cycle = 7 + index
        bench.cycle_reads(cycle, 0xFFFF, miss=(3, -1) if wrong and index == 1 else None)
        start = cycle * CYCLE_PS * 1e-12
        # columns read 0, 16, 0, 16: the last move is column 3's decision
        for column, at in enumerate((16.6e-9, 26e-9, 35.4e-9, decision * 1e-9)):
            level[times >= start + at] = VDD if column % 2 else 0.0
    therm[:] = level[:, None]
    bench.save("therm.txt", ["time", "vdd"] + [f"therm{bit}" for bit in range(16)],
               np.column_stack([times, np.full_like(times, VDD), therm]))
    bench.close(12 * CYCLE_PS)
    return tmp_path


def test_cycle_takes_the_latest_decision_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    assert figures(cycle, cycle_bench(tmp_path / "a", [44.8, 46.1]))["cycle_ns"] == pytest.approx(46.1, abs=0.05)
    assert figures(cycle, cycle_bench(tmp_path / "b", [46.1, 44.8]))["cycle_ns"] == pytest.approx(46.1, abs=0.05)


def test_cycle_with_a_wrong_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="codes wrong"):
        figures(cycle, cycle_bench(tmp_path, [44.8, 44.8], wrong=True))


# power

def test_power_of_a_known_current(tmp_path, monkeypatch):
    bench = Bench(tmp_path)
    bench.cycles(20)
    bench.lines.append("window 11")
    times = np.arange(0, 1000e-9, 0.1e-9)
    # 250 uA at 1.2 V is 0.3 mW; a burst outside the window must not count
    current = np.where((times > 100e-9) & (times < 200e-9), -2e-3, -250e-6)
    bench.save("supply.txt", ["time", "vdd", "ivdd"], np.column_stack([times, np.full_like(times, VDD), current]))
    bench.close(1000000)
    # the logic's gate-level run stands in with 45 uW
    monkeypatch.setattr(power.logic_power, "simulate", lambda folder, host: (45e-6, None))
    result = figures(power, tmp_path)
    assert result["analog_mw"] == pytest.approx(0.3, rel=1e-3)
    assert result["logic_mw"] == pytest.approx(0.045, rel=1e-6)
    assert result["power_mw"] == pytest.approx(0.345, rel=1e-3)


def test_power_with_wrong_current_sign_fails(tmp_path):
    bench = Bench(tmp_path)
    bench.cycles(20)
    bench.lines.append("window 11")
    times = np.arange(0, 1000e-9, 0.1e-9)
    bench.save("supply.txt", ["time", "vdd", "ivdd"],
               np.column_stack([times, np.full_like(times, VDD), np.full_like(times, 250e-6)]))
    bench.close(1000000)
    with pytest.raises(MeasureError, match="sign"):
        figures(power, tmp_path)
