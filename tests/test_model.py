import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from abecol import model
from abecol.hostlog import MeasureError
from abecol.waves import Waves

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.2


def waves(times, columns):
    return Waves(["time"] + list(columns), np.column_stack([times] + list(columns.values())))


# small readers

def test_integral_of_a_square_pulse():
    times = np.linspace(0, 10e-9, 1001)
    current = np.where((times >= 2e-9) & (times < 4e-9), 3e-6, 0.0)
    wave = waves(times, {"i(v1)": current})
    assert model.integral(wave, "i(v1)", 0, 10e-9) == pytest.approx(6e-15, rel=1e-2)
    assert model.integral(wave, "i(v1)", 3e-9, 10e-9) == pytest.approx(3e-15, rel=1e-2)


def test_crossing_direction_and_absence():
    times = np.linspace(0, 4e-9, 401)
    level = np.where(times < 1e-9, 0.0, np.where(times < 3e-9, 1.2, 0.0))
    wave = waves(times, {"v(a)": level})
    assert model.crossing(wave, "v(a)", 0.6, 0, 4e-9, True) == pytest.approx(1e-9, abs=2e-11)
    assert model.crossing(wave, "v(a)", 0.6, 0, 4e-9, False) == pytest.approx(3e-9, abs=2e-11)
    with pytest.raises(MeasureError):
        model.crossing(wave, "v(a)", 0.6, 1.5e-9, 2.5e-9, True)


def test_grid_share():
    assert model.grid_share(0.82 * VDD, VDD) == 0.82
    assert model.grid_share(0.79 * VDD + 0.5e-3, VDD) == 0.79
    with pytest.raises(MeasureError):
        model.grid_share(0.805 * VDD, VDD)


def test_log_readers():
    text = 'dc_current = 1.5E-05\n"held_volts = 1.2 1.1 1.0"\n'
    assert model.log_value(text, "dc_current") == 1.5e-5
    assert model.log_vector(text, "held_volts", 3) == [1.2, 1.1, 1.0]
    with pytest.raises(MeasureError):
        model.log_value(text, "dc_current_up")
    with pytest.raises(MeasureError):
        model.log_value(text + "dc_current = 2\n", "dc_current")
    with pytest.raises(MeasureError):
        model.log_value("dc_current = nan1\n", "dc_current")
    with pytest.raises(MeasureError):
        model.log_vector(text, "held_volts", 17)
    with pytest.raises(MeasureError):
        model.log_vector('"held_volts = 1.2 x 1.0"\n', "held_volts", 3)


def test_sweep_reader(tmp_path):
    good = tmp_path / "sweep.txt"
    good.write_text(" v-sweep read_current\n 0.4 1e-5\n 0.5 1.1e-5\n 1.2 1.6e-5\n")
    levels, currents = model.load_sweep(good, "read_current")
    assert list(levels) == [0.4, 0.5, 1.2] and currents[-1] == 1.6e-5
    with pytest.raises(MeasureError):
        model.load_sweep(tmp_path / "none.txt", "read_current")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep read_current\n 0.4 1e-5\n 0.5 abc\n")
    with pytest.raises(MeasureError):
        model.load_sweep(garbled, "read_current")
    with pytest.raises(MeasureError):
        model.load_sweep(good, "other")
    falling = tmp_path / "falling.txt"
    falling.write_text(" v-sweep read_current\n 1.2 1.6e-5\n 0.5 1.1e-5\n 0.4 1e-5\n")
    levels, currents = model.load_sweep(falling, "read_current")
    assert list(levels) == [0.4, 0.5, 1.2] and list(currents) == [1e-5, 1.1e-5, 1.6e-5]


def test_ngspice_errors():
    assert model.ngspice_error("Circuit: x\nDoing analysis at TEMP = 25\n") is None
    assert model.ngspice_error("a\nError: no such vector v(x)\nb\n") == "Error: no such vector v(x)"
    assert model.ngspice_error("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n").startswith("doAnalyses")
    assert model.ngspice_error("Warning: IC on non-existent node xcore.x_r0_c0_q\n") is not None
    assert model.ngspice_error('error: count 3 has no clean pulse or held level in its cycle\n') is not None


# the cell bench

def cell_bench(width_of, current=16e-6, refill=7e-15, background=5e-9, zero=0.3e-15):
    """Rectangular read and refill currents on held bitlines, with a steady background."""
    cycles = len(model.CELL_CODES)
    times = np.linspace(0, cycles * model.CELL_CYCLE, cycles * 12500 + 1)
    hold = np.zeros_like(times)
    pulse = np.zeros_like(times)
    rwl0 = np.zeros_like(times)
    rwl1 = np.zeros_like(times)
    lines = [np.full_like(times, -background) for _ in range(4)]
    levels = [np.full_like(times, VDD) for _ in range(4)]
    shares = {1: [0.95, 0.9, 0.85, 0.82, 0.79], 2: [0.76, 0.73, 0.7, 0.65, 0.6], 3: [0.55, 0.5, 0.45, 0.4, 0.82]}
    for cycle, code in enumerate(model.CELL_CODES):
        start = cycle * model.CELL_CYCLE
        held = (times >= start + model.HOLD_AT) & (times < start + model.CELL_CYCLE)
        hold[held] = VDD
        rise = start + model.HOLD_AT + 0.2e-9
        fall = rise + width_of(code)
        pulse[(times >= start + model.HOLD_AT + 0.1e-9) & (times < fall)] = VDD
        open_row = (times >= rise) & (times < fall)
        refilling = (times >= fall + 0.1e-9) & (times < fall + 1.1e-9)
        if cycle == 0:
            rwl1[open_row] = VDD
            for line in lines:
                line[refilling] -= zero / 1e-9
            continue
        rwl0[open_row] = VDD
        inside = (times >= start + 1.05e-9) & (times < start + model.CELL_CYCLE + 1.05e-9)
        for line in (1, 2, 3):
            levels[line][inside] = shares[line][cycle - 1] * VDD
        for line in range(4):
            scale = 1.0 if line == 0 else 0.9
            lines[line][open_row] -= current * scale
            lines[line][refilling] -= refill / 1e-9
    columns = {"v(vdd)": np.full_like(times, VDD), "v(hold)": hold, "v(pulse)": pulse, "v(rwl0)": rwl0,
               "v(rwl1)": rwl1}
    columns |= {f"v(rbl{line})": levels[line] for line in (1, 2, 3)}
    columns |= {f"i(vbl{line})": lines[line] for line in range(4)}
    return waves(times, columns)


def cell_log(current=16e-6):
    return f"dc_current = {current}\ndc_current_up = {current * 1.01}\ndc_current_down = {current * 0.99}\n"


def sweep(current=16e-6):
    levels = np.linspace(0.35 * VDD, VDD, 131)
    return levels, current * (0.8 + 0.2 * levels / VDD)


def test_cell_parameters_known_widths_and_charges():
    wave = cell_bench(lambda code: 1.6e-9 + code * 0.03e-9)
    found = model.cell_parameters(wave, cell_log(), sweep())
    # the bench's read current equals the DC current, so the widths are the open times
    assert found["pulse_width"][0] == pytest.approx(1.6e-9, rel=2e-3)
    assert found["pulse_width"][15] == pytest.approx(1.6e-9 + 15 * 0.03e-9, rel=2e-3)
    assert found["pulse_width"][7] < found["pulse_width"][8]
    assert found["cell_current"][0] == pytest.approx(16e-6, rel=1e-3)
    assert found["cell_current"][-1] == pytest.approx(16e-6 * (0.8 + 0.2 * 0.4), rel=1e-3)
    assert found["refill_charge"][0] == pytest.approx(7e-15, rel=1e-2)
    assert found["refill_charge"][-1] == pytest.approx(7e-15, rel=1e-2)
    assert found["zero_cell_charge"] == pytest.approx(0.3e-15, rel=3e-2)
    assert found["background"] == pytest.approx(5e-9, rel=1e-3)
    assert found["held_ratio"][1] == pytest.approx(0.9, rel=1e-3)
    assert found["gm_over_id"] == pytest.approx(2.0, rel=1e-6)
    assert found["pulse_delay"] == pytest.approx(0.1e-9, abs=1e-11)


def test_cell_parameters_half_the_current_doubles_no_width():
    wave = cell_bench(lambda code: 1.6e-9 + code * 0.03e-9, current=8e-6)
    found = model.cell_parameters(wave, cell_log(16e-6), sweep())
    assert found["pulse_width"][8] == pytest.approx(0.5 * (1.6e-9 + 8 * 0.03e-9), rel=2e-3)


def test_cell_parameters_missing_pulse_fails():
    wave = cell_bench(lambda code: 1.6e-9)
    wave.data[:, wave.names.index("v(rwl0)")] = 0.0
    with pytest.raises(MeasureError):
        model.cell_parameters(wave, cell_log(), sweep())


def test_cell_parameters_needs_the_dc_figures():
    wave = cell_bench(lambda code: 1.6e-9)
    with pytest.raises(MeasureError):
        model.cell_parameters(wave, "dc_current = 1.6e-05\n", sweep())
    with pytest.raises(MeasureError):
        model.cell_parameters(wave, cell_log(), (np.array([0.7, 1.2]), np.array([1e-5, 1.6e-5])))


# the bitline bench

def bitline_bench(cap_ones=1.3e-12, cap_none=1.0e-12, vin_cap=0.3e-12, connect=2e-15, step=3e-3,
                  droop_ones=2e-3, droop_none=0.5e-3):
    times = np.arange(0, 50e-9, 10e-12)
    caps = (cap_ones, cap_ones, cap_none, cap_none)
    droops = (droop_ones, droop_ones, droop_none, droop_none)
    columns = {"v(vdd)": np.full_like(times, VDD)}
    settled = []
    for column in range(4):
        level = np.full_like(times, VDD)
        after = VDD + step
        released = times >= 6.5e-9
        level[released] = after - droops[column] * (times[released] - model.STEP_AT) / (model.HELD_AT - model.STEP_AT)
        top = after - droops[column] * (model.DRAW_FROM - model.STEP_AT) / (model.HELD_AT - model.STEP_AT)
        amps = model.DRAW_AMPS_PER_VOLT[column] * VDD
        drawing = (times >= model.DRAW_FROM) & (times < model.DRAW_TO)
        level[drawing] = top - amps * (times[drawing] - model.DRAW_FROM) / caps[column]
        bottom = top - amps * (model.DRAW_TO - model.DRAW_FROM) / caps[column]
        level[times >= model.DRAW_TO] = bottom
        columns[f"v(rbl{column})"] = level
        settled.append(bottom)
    vin = np.full_like(times, VDD)
    for column, select in enumerate(model.SELECT_AT):
        bitline, cap = settled[column], caps[column]
        shared = (cap * bitline + vin_cap * VDD + connect) / (cap + vin_cap)
        window = (times >= select) & (times < select + 3.125e-9)
        ramp = np.clip((times[window] - select) / 1e-9, 0, 1)
        vin[window] = VDD + (shared - VDD) * ramp
    columns["v(vin)"] = vin
    for k in range(1, 17):
        columns[f"v(xflash.tap{k})"] = np.full_like(times, VDD * (1 - (k - 0.5) / 43))
    return waves(times, columns)


def test_bitline_parameters_known_capacitances():
    found = model.bitline_parameters(bitline_bench())
    node = (1.3e-12 - 1.0e-12) / 16
    assert found["read_node_cap"][0] == pytest.approx(node, rel=1e-3)
    assert found["bitline_cap"][-1] == pytest.approx(1.0e-12 - 2 * node, rel=1e-3)
    assert found["precharge_step"] == pytest.approx(3e-3, rel=1e-3)
    leak_ones = 1.3e-12 * 2e-3 / (model.HELD_AT - model.STEP_AT)
    leak_none = 1.0e-12 * 0.5e-3 / (model.HELD_AT - model.STEP_AT)
    assert found["leak_cell"] == pytest.approx((leak_ones - leak_none) / 16, rel=1e-2)
    assert found["leak_base"] == pytest.approx(leak_none - 2 * (leak_ones - leak_none) / 16, rel=1e-2)
    assert found["vin_cap"] == pytest.approx(0.3e-12, rel=1e-2)
    assert found["connect_charge"] == pytest.approx(2e-15, rel=5e-2)
    assert found["tap"][15] == pytest.approx(VDD * (1 - 15.5 / 43))
    assert 0.5e-9 < found["mux_delay"] < 1.0e-9


def test_bitline_parameters_swapped_columns_give_negative_read_nodes():
    found = model.bitline_parameters(bitline_bench(cap_ones=1.0e-12, cap_none=1.3e-12))
    assert found["read_node_cap"][0] < 0


def test_bitline_parameters_short_draw_fails():
    wave = bitline_bench()
    column = wave.names.index("v(rbl0)")
    wave.data[:, column] = np.maximum(wave.data[:, column], 0.7 * VDD)
    with pytest.raises(MeasureError):
        model.bitline_parameters(wave)


# mismatch from the kit

NETLIST = """.subckt abecol_bitcell wwl wbl wblb rwl rbl VDD VSS
XM1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM7 rbl q read VSS sg13_lv_nmos w=0.3u l=2.5u ng=1 m=1
XM8 read rwl VSS VSS sg13_lv_nmos w=1u l=0.6u ng=1 m=1
.ends
"""

KIT = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


def test_read_device_and_kit_mismatch():
    assert model.read_device(NETLIST) == (0.3, 2.5)
    with pytest.raises(MeasureError):
        model.read_device(NETLIST.replace("rbl q read", "rbl qb read"))
    found = model.kit_mismatch(KIT)
    assert found == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    with pytest.raises(MeasureError):
        model.kit_mismatch(KIT.replace("dw_mm", "dx_mm"))


def test_current_sigma_known_answer():
    mismatch = {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
    assert model.current_sigma(mismatch, 1.0, 1.0, 2.0) == pytest.approx(0.008)
    assert model.current_sigma(mismatch, 2.0, 2.0, 2.0) == pytest.approx(0.004)
    mismatch = {"delvto": 0.0, "factuo": 0.0, "dw": 3e-9, "dl": 4e-9}
    assert model.current_sigma(mismatch, 0.3, 0.4, 2.0) == pytest.approx(np.hypot(0.01, 0.01))


# the model against the transistors

def test_agreement_picks_the_largest_distance_in_either_direction():
    spice = [VDD - 0.035 * count for count in range(17)]
    model_levels = list(spice)
    model_levels[5] += 3e-3
    model_levels[12] -= 7e-3
    found = model.agreement(model_levels, spice, VDD)
    assert found["vbl_error_mv"] == pytest.approx(7.0)
    assert found["vbl_error_count"] == 12
    model_levels[5] += 6e-3
    assert model.agreement(model_levels, spice, VDD)["vbl_error_count"] == 5
    assert found["spice_gain_mv"] == pytest.approx(35.0)
    assert found["spice_drop16_mv"] == pytest.approx(560.0)
    with pytest.raises(MeasureError):
        model.agreement(model_levels[:16], spice, VDD)


def test_model_levels_reader():
    text = "".join(f"held {count} {VDD - 0.03 * count:.9f}\n" for count in range(17)) + "column_tb: done\n"
    assert model.model_levels(text)[16] == pytest.approx(VDD - 0.48)
    with pytest.raises(MeasureError):
        model.model_levels(text.replace("held 7 ", "held 77 "))
    with pytest.raises(MeasureError):
        model.model_levels(text.replace("column_tb: done\n", ""))
    with pytest.raises(MeasureError):
        model.model_levels(text.replace("held 3 1.110000000", "held 3 nan"))


def test_dot_figures():
    products = ((100, 100), (200, 236), (3000, 2964))
    text = "cal 43 9 0\n" + "".join(f"dot {e} {g}\n" for e, g in products) + "dot_tb: done\n"
    pairs, code, failed = model.dot_results(text, 3)
    assert code == 9 and not failed
    assert model.dot_rms_pct(pairs) == pytest.approx(100 * np.sqrt(2 * 36 ** 2 / 3) / 3600)
    with pytest.raises(MeasureError):
        model.dot_results(text, 4)
    with pytest.raises(MeasureError):
        model.dot_results(text.replace("dot_tb: done\n", ""), 3)
    with pytest.raises(MeasureError):
        model.dot_rms_pct([])


# the model in Icarus

@pytest.fixture(scope="module")
def column_bench(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model's tests")
    folder = tmp_path_factory.mktemp("model")
    sources = [str(ROOT / name) for name in model.MODEL_SOURCES] + [str(ROOT / "benches/model/column_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "column_tb.vvp"), *sources], check=True)
    return folder / "column_tb.vvp"


def run_column(bench, *arguments):
    return subprocess.run(["vvp", "-n", str(bench), "+code=8", *arguments], capture_output=True, text=True)


def test_model_runs_on_hand_written_parameters(column_bench):
    done = run_column(column_bench, f"+abecol_params={CASES / 'model_params.txt'}")
    assert done.returncode == 0
    levels = model.model_levels(done.stdout)
    assert levels[0] == pytest.approx(VDD + 0.002)
    assert all(later < earlier for earlier, later in zip(levels, levels[1:]))


def test_model_mismatch_follows_its_seed(column_bench):
    params = f"+abecol_params={CASES / 'model_params.txt'}"
    nominal = model.model_levels(run_column(column_bench, params).stdout)
    first = model.model_levels(run_column(column_bench, params, "+abecol_seed=3").stdout)
    again = model.model_levels(run_column(column_bench, params, "+abecol_seed=3").stdout)
    other = model.model_levels(run_column(column_bench, params, "+abecol_seed=4").stdout)
    assert first == again
    assert first[0] == nominal[0]
    assert first[16] != nominal[16] and other[16] != first[16]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vin_cap 0.3e-12", "vin_cap 0.3e-12x"), "is not 'vin_cap value'"),
    (lambda text: text.replace("tap 7 ", "tap seven "), "is not 'tap index value'"),
    (lambda text: text.replace("pulse_width 8 ", "# pulse_width 8 "), "has no pulse_width 8"),
    (lambda text: text + "precharge_step 0.001\n", "gives precharge_step -1 twice"),
    (lambda text: text.replace("grid_points 3", "grid_points 2.5"), "grid_points must be a whole number"),
])
def test_model_refuses_a_garbled_parameter_file(column_bench, tmp_path, change, message):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(change((CASES / "model_params.txt").read_text()))
    done = run_column(column_bench, f"+abecol_params={garbled}")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_model_refuses_a_missing_parameter_file(column_bench, tmp_path):
    done = run_column(column_bench, f"+abecol_params={tmp_path / 'none.txt'}")
    assert done.returncode != 0 and "cannot be opened" in done.stdout + done.stderr
    done = run_column(column_bench)
    assert done.returncode != 0 and "no parameter file" in done.stdout + done.stderr
