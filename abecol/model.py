"""Model bench: the real-number model's parameters from block runs, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from abecol import sources, waves
from abecol.hostlog import MeasureError

# cycles of the cell bench: trim code of each; cycle 0 opens a row storing 0
CELL_CODES = (8, 0, 1, 2, 4, 8)
CELL_CYCLE = 12.5e-9
HOLD_AT = 6.25e-9
HELD_AT = 12.3e-9
QUIET = (1.0e-9, 5.0e-9)

# bitline levels of the model's tables, as shares of VDD; the cell bench holds these
GRID = (1.0, 0.95, 0.9, 0.85, 0.82, 0.79, 0.76, 0.73, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45, 0.4)

# bitline bench timing and its test currents per volt of supply
STEP_AT = 7.0e-9
DRAW_FROM, DRAW_TO = 12.5e-9, 26.5e-9
DRAW_AMPS_PER_VOLT = (64e-6, 40e-6, 64e-6, 16e-6)
COLUMN_ONES = (18, 18, 2, 2)
SELECT_AT = (28.125e-9, 34.375e-9, 40.625e-9, 46.875e-9)
STROBE_AFTER = 3.125e-9 - 20e-12
DUMMY_ONES = 2

# Offset of one comparator slice, input-referred: the slice bench's ten fixed-seed
# samples at tt on the schematic gave 11.9 mV sigma. No corner's own figure is run.
COMPARATOR_SIGMA = 11.9e-3

# timing of the model's code outputs: the logic samples therm a half-clock or more later
DECISION_DELAY = 1.0e-9

FULL_SCALE = 16 * 15 * 15
COUNTS = 17
COLUMN_CODE = 8          # the trim code of benches/model/column.sp
DOT_PARTS = 20
DOT_PRODUCTS = 100

# lines of an ngspice log after which its results are worthless; a wrong .ic is only a warning
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|[Tt]imestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Undefined parameter|^Warning: IC on non-existent node|"
                           r"^Warning from checkvalid", re.M)


# block runs

def integral(wave, name, start, stop):
    """Trapezoidal integral of a vector over [start, stop], ends interpolated."""
    time_points = wave.time
    inside = (time_points > start) & (time_points < stop)
    times = np.concatenate([[start], time_points[inside], [stop]])
    values = np.concatenate([[wave(name, start)], wave.column(name)[inside], [wave(name, stop)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def crossing(wave, name, level, start, stop, rising):
    """First time in [start, stop] at which a vector crosses level in the given direction."""
    time_points = wave.time
    inside = (time_points >= start) & (time_points <= stop)
    times, values = time_points[inside], wave.column(name)[inside]
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return float(times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (after - before))
    edge = "rise" if rising else "fall"
    raise MeasureError(f"{name} does not {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")


def grid_share(level, vdd):
    """The entry of GRID at which a held bitline sits."""
    share = min(GRID, key=lambda entry: abs(entry * vdd - level))
    if abs(share * vdd - level) > 1e-3:
        raise MeasureError(f"a held bitline at {level:.4f} V is on no level of the grid")
    return share


def log_value(text, name):
    """The number printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log has {len(found)} lines '{name} = value', not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"'{name} = {found[0]}' is not a number") from None


def log_vector(text, name, length):
    """The numbers printed as "name = a b c" by an ngspice echo."""
    found = re.findall(rf'^"?{name} = ([^"\n]*)"?\s*$', text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log has {len(found)} lines '{name} = ...', not one")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise MeasureError(f"'{name}' holds a word that is not a number") from None
    if len(values) != length:
        raise MeasureError(f"'{name}' holds {len(values)} values, not {length}")
    return values


def load_sweep(path, name):
    """A DC sweep written by wrdata: its swept source's values, rising, and one vector."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    if header != ["v-sweep", name]:
        raise MeasureError(f"{path} does not hold the sweep of {name}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise MeasureError(f"{path} does not hold two columns of a sweep")
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} repeats a sweep value")
    return data[:, 0], data[:, 1]


def cell_parameters(wave, log_text, sweep):
    """Pulse widths, read current and refill charge against bitline level, from the cell bench.

    The read current's shape against the bitline comes from the DC sweep. A cell read on a
    bitline held low starts with its read node low as well, while in the array every read
    starts from a precharged bitline, so the pulse charges at low levels serve only as a check.
    """
    vdd = wave("v(vdd)", 0.0)
    levels, currents = sweep
    if not levels[0] <= GRID[-1] * vdd or not levels[-1] >= vdd - 1e-6:
        raise MeasureError(f"the DC sweep covers {levels[0]:.3f} to {levels[-1]:.3f} V, not the grid")
    dc_current = log_value(log_text, "dc_current")
    dc_up = log_value(log_text, "dc_current_up")
    dc_down = log_value(log_text, "dc_current_down")
    if not 1e-7 < dc_current < 1e-3:
        raise MeasureError(f"the DC read current {dc_current:.4g} A is not a read current")

    # Every held bitline also carries the leak of its column's other cells, which the model
    # puts in the droop. It is taken in cycle 0's precharge, from the operating point on.
    quiet_from, quiet_to = QUIET
    background = [-integral(wave, f"i(vbl{line})", quiet_from, quiet_to) / (quiet_to - quiet_from)
                  for line in range(4)]

    def charge(line, start, stop):
        return -integral(wave, f"i(vbl{line})", start, stop) - background[line] * (stop - start)

    # cycle 0: an open row storing 0 on every bitline, all at VDD
    hold = crossing(wave, "v(hold)", vdd / 2, HOLD_AT - 0.5e-9, HELD_AT, True)
    zeros = [charge(line, hold - 0.1e-9, HELD_AT) for line in range(4)]
    crossing(wave, "v(rwl1)", vdd / 2, hold, HELD_AT, True)

    pulse_charge = {code: [] for code in CELL_CODES[1:]}
    ratios = {share: [] for share in GRID}
    refills = {share: [] for share in GRID}
    delays = []
    for cycle in range(1, len(CELL_CODES)):
        start = cycle * CELL_CYCLE
        hold = crossing(wave, "v(hold)", vdd / 2, start + HOLD_AT - 0.5e-9, start + HELD_AT, True)
        pulse = crossing(wave, "v(pulse)", vdd / 2, hold, start + HELD_AT, True)
        rise = crossing(wave, "v(rwl0)", vdd / 2, hold, start + HELD_AT, True)
        fall = crossing(wave, "v(rwl0)", vdd / 2, rise, start + HELD_AT, False)
        held = start + HELD_AT
        delays.append(pulse - hold)

        charges = [(charge(line, hold - 0.1e-9, fall), charge(line, fall, held)) for line in range(4)]
        reference = charges[0][0]
        if not reference > 0:
            raise MeasureError(f"cycle {cycle}: the cell on bitline 0 took no charge")
        pulse_charge[CELL_CODES[cycle]].append(reference)
        refills[1.0].append(charges[0][1])
        for line in (1, 2, 3):
            share = grid_share(wave(f"v(rbl{line})", hold), vdd)
            if share != 1.0:
                ratios[share].append(charges[line][0] / reference)
            refills[share].append(charges[line][1])

    missing = [share for share in GRID if share != 1.0 and not ratios[share]]
    if missing:
        raise MeasureError(f"the cell bench held no bitline at {missing} of VDD")

    # binary-weighted trim: each code's width is code 0's plus the steps of its bits
    width = {code: float(np.mean(charges)) / dc_current for code, charges in pulse_charge.items()}
    widths = [width[0] + sum(width[1 << bit] - width[0] for bit in range(4) if code >> bit & 1)
              for code in range(16)]
    return {
        "vdd": vdd,
        "dc_current": dc_current,
        "gm_over_id": (dc_up - dc_down) / 10e-3 / dc_current,
        "pulse_delay": float(np.mean(delays)),
        "pulse_width": widths,
        "cell_current": [float(np.interp(share * vdd, levels, currents)) for share in GRID],
        "held_ratio": [1.0 if share == 1.0 else float(np.mean(ratios[share])) for share in GRID],
        "refill_charge": [float(np.mean(refills[share])) for share in GRID],
        "zero_cell_charge": float(np.mean(zeros)),
        "background": float(np.mean(background)),
    }


def ramp_capacitance(wave, column, amps, vdd):
    """Capacitance of a bitline at each grid level, from its fall under a known current."""
    inside = (wave.time > DRAW_FROM + 0.1e-9) & (wave.time < DRAW_TO - 0.05e-9)
    times, levels = wave.time[inside], wave.column(f"v(rbl{column})")[inside]
    if np.any(np.diff(levels) >= 0):
        raise MeasureError(f"bitline {column} does not fall steadily under its test current")
    result = []
    for share in GRID:
        level = share * vdd
        near = np.abs(levels - level) <= 0.025 * vdd
        if not levels[-1] < level - 0.01 * vdd or np.count_nonzero(near) < 3:
            raise MeasureError(f"bitline {column} did not fall far enough past {level:.3f} V")
        slope = np.polyfit(times[near], levels[near], 1)[0]
        result.append(amps / -slope)
    return result


def shared_charge(top, bottom, capacitance_at):
    """Integral of a capacitance over [bottom, top], in 64 steps."""
    levels = np.linspace(bottom, top, 65)
    values = np.array([capacitance_at(level) for level in levels])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(levels)))


def table(levels, values):
    """Linear interpolation in a table whose levels fall, held beyond its ends."""
    order = np.argsort(levels)
    return lambda level: float(np.interp(level, np.asarray(levels)[order], np.asarray(values)[order]))


def bitline_parameters(wave):
    """Bitline capacitance, precharge step, droop, vin's capacitance and the taps, from the bitline bench."""
    vdd = wave("v(vdd)", 0.0)
    ones = ramp_capacitance(wave, 0, DRAW_AMPS_PER_VOLT[0] * vdd, vdd)
    none_stored = ramp_capacitance(wave, 2, DRAW_AMPS_PER_VOLT[2] * vdd, vdd)
    read_node = [(full - empty) / 16 for full, empty in zip(ones, none_stored)]
    bitline = [empty - DUMMY_ONES * node for empty, node in zip(none_stored, read_node)]
    levels = [share * vdd for share in GRID]
    cap_empty, cap_read = table(levels, bitline), table(levels, read_node)

    def capacitance(level, ones_in_column):
        return cap_empty(level) + ones_in_column * cap_read(level)

    # precharge step, and the droop to the held sample that follows it
    steps, leaks = [], []
    for column in range(4):
        after = wave(f"v(rbl{column})", STEP_AT)
        held = wave(f"v(rbl{column})", HELD_AT)
        steps.append(after - vdd)
        leaks.append(capacitance(held, COLUMN_ONES[column]) * (after - held) / (HELD_AT - STEP_AT))
    leak_ones, leak_none = np.mean(leaks[:2]), np.mean(leaks[2:])
    leak_cell = (leak_ones - leak_none) / 16

    # charge sharing: the bitline's charge into vin's capacitance, reset to VDD
    points, settles = [], []
    for column in range(4):
        select = SELECT_AT[column]
        level = wave(f"v(rbl{column})", select - 0.2e-9)
        vin = wave("v(vin)", select + STROBE_AFTER)
        charge = shared_charge(vin, level, lambda v: capacitance(v, COLUMN_ONES[column]))
        points.append((vdd - vin, charge))
        settles.append(crossing(wave, "v(vin)", vin + 1e-3, select, select + STROBE_AFTER, False) - select)
    # columns 1 and 3 end near the ends of the converter's range, 0 and 2 far below it
    (swing_a, charge_a), (swing_b, charge_b) = points[1], points[3]
    vin_cap = (charge_a - charge_b) / (swing_a - swing_b)
    if not vin_cap > 0:
        raise MeasureError(f"vin's capacitance came out {vin_cap:.4g} F")

    taps = [float(np.mean([wave(f"v(xflash.tap{k})", select + STROBE_AFTER) for select in SELECT_AT]))
            for k in range(1, 17)]
    return {
        "bitline_cap": bitline,
        "read_node_cap": read_node,
        "precharge_step": float(np.mean(steps)),
        "leak_base": float(leak_none - DUMMY_ONES * leak_cell),
        "leak_cell": float(leak_cell),
        "vin_cap": float(vin_cap),
        "connect_charge": float(charge_a - vin_cap * swing_a),
        "mux_delay": float(np.mean(settles)),
        "tap": taps,
    }


def read_device(netlist_text):
    """Width and length in um of the bitcell's read device, the one from rbl to its read node."""
    cell = re.search(r"(?ims)^\.subckt\s+abecol_bitcell\b(.*?)^\.ends", netlist_text)
    if not cell:
        raise MeasureError("the netlist has no abecol_bitcell")
    device = re.search(r"(?im)^x\S*\s+rbl\s+q\s+read\s+\S+\s+sg13_lv_nmos\b.*$", cell[1])
    if not device:
        raise MeasureError("abecol_bitcell has no read device from rbl to read")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([\d.]+)u", device[0]))
    if set(sizes) != {"w", "l"}:
        raise MeasureError(f"no w and l in um on the read device: {device[0]}")
    return float(sizes["w"]), float(sizes["l"])


def kit_mismatch(library_text):
    """The kit's mismatch parameters of the thin-oxide NMOS."""
    found = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"(?m)^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", library_text)
        if not match:
            raise MeasureError(f"the kit's mismatch library has no sg13g2_lv_nmos_{name}_mm")
        found[name] = float(match[1])
    return found


def current_sigma(mismatch, width_um, length_um, gm_over_id):
    """Read-current spread of one cell (share), Pelgrom's law on the read device alone."""
    area = width_um * length_um
    threshold = gm_over_id * mismatch["delvto"] / math.sqrt(area)
    mobility = mismatch["factuo"] / math.sqrt(area)
    return math.sqrt(threshold ** 2 + mobility ** 2 + (mismatch["dw"] * 1e6 / width_um) ** 2
                     + (mismatch["dl"] * 1e6 / length_um) ** 2)


def parameter_text(cell, bitline, cell_sigma, corner):
    """The model's parameter file."""
    vdd = cell["vdd"]
    lines = [f"# ABECOL model parameters at {corner}, written by python3 -m abecol.model from its block runs",
             f"vdd {vdd:.6g}", f"grid_points {len(GRID)}"]
    for k, share in enumerate(GRID):
        lines.append(f"bitline_volts {k} {share * vdd:.6g}")
    for name, values in (("cell_current", cell["cell_current"]), ("refill_charge", cell["refill_charge"]),
                         ("bitline_cap", bitline["bitline_cap"]), ("read_node_cap", bitline["read_node_cap"])):
        lines += [f"{name} {k} {value:.6e}" for k, value in enumerate(values)]
    for name in ("precharge_step", "leak_base", "leak_cell"):
        lines.append(f"{name} {bitline[name]:.6e}")
    lines += [f"zero_cell_charge {cell['zero_cell_charge']:.6e}", f"cell_sigma {cell_sigma:.6g}",
              f"pulse_delay {cell['pulse_delay']:.6e}"]
    lines += [f"pulse_width {code} {width:.6e}" for code, width in enumerate(cell["pulse_width"])]
    for name in ("vin_cap", "connect_charge", "mux_delay"):
        lines.append(f"{name} {bitline[name]:.6e}")
    lines += [f"tap {k} {level:.6f}" for k, level in enumerate(bitline["tap"])]
    lines += [f"comparator_sigma {COMPARATOR_SIGMA:.6g}", f"decision_delay {DECISION_DELAY:.6g}"]
    return "\n".join(lines) + "\n"


# model against transistors

def model_levels(text):
    """The 17 held levels that column_tb printed, in count order."""
    levels = {}
    for count, level in re.findall(r"^held (\d+) (\S+)$", text, re.M):
        levels[int(count)] = float(level)
    if sorted(levels) != list(range(COUNTS)) or "column_tb: done" not in text:
        raise MeasureError(f"the model printed held levels for counts {sorted(levels)}, not 0 to 16")
    if not all(math.isfinite(level) for level in levels.values()):
        raise MeasureError("the model held a level that is not a number")
    return [levels[count] for count in range(COUNTS)]


def gain(levels):
    """Least-squares drop per count, in volts."""
    return -float(np.polyfit(np.arange(len(levels)), levels, 1)[0])


def agreement(model, spice, vdd):
    """Largest distance between the model's and the transistors' held levels, and side figures."""
    if len(model) != COUNTS or len(spice) != COUNTS:
        raise MeasureError("both level lists must hold counts 0 to 16")
    errors = [1e3 * (m - s) for m, s in zip(model, spice)]
    worst = max(range(COUNTS), key=lambda count: abs(errors[count]))
    return {
        "vbl_error_mv": abs(errors[worst]),
        "vbl_error_count": worst,
        "model_drop16_mv": 1e3 * (vdd - model[-1]),
        "spice_drop16_mv": 1e3 * (vdd - spice[-1]),
        "model_gain_mv": 1e3 * gain(model),
        "spice_gain_mv": 1e3 * gain(spice),
    }


def dot_results(text, products):
    """(expected, composed) pairs and the calibration record of one dot_tb run."""
    calibration = re.findall(r"^cal (\d+) (\d+) (\d+)$", text, re.M)
    pairs = [(int(expected), int(got)) for expected, got in re.findall(r"^dot (\d+) (\d+)$", text, re.M)]
    if len(calibration) != 1 or len(pairs) != products or "dot_tb: done" not in text:
        raise MeasureError(f"dot_tb gave {len(calibration)} calibrations and {len(pairs)} of {products} products")
    clocks, code, failed = map(int, calibration[0])
    return pairs, code, bool(failed)


def dot_rms_pct(pairs):
    """RMS error of composed products, share of full scale in %."""
    if not pairs:
        raise MeasureError("no products to judge")
    errors = np.array([got - expected for expected, got in pairs], dtype=float)
    return 100.0 * float(np.sqrt(np.mean(errors ** 2))) / FULL_SCALE


# running it

MODEL_SOURCES = sources.MODEL
LOGIC_SOURCES = sources.LOGIC


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def run(command, folder, log_name):
    """Run a tool in the run folder, its output in a log; a non-zero exit is an error."""
    before = os.times()
    began = time.time()
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command[:2])} exited with {done.returncode}, see {log_path}")
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"  {log_name}: {time.time() - began:.1f} s, {cpu:.1f} s of CPU")
    return text


def ngspice_error(text):
    """The first line of an ngspice log that voids its run, or None."""
    found = NGSPICE_ERROR.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    return text[start:].split("\n", 1)[0].strip()


def ngspice(deck, folder, log_name):
    text = run(["ngspice", "-b", os.path.abspath(deck)], folder, log_name)
    error = ngspice_error(text)
    if error:
        raise MeasureError(f"{deck}: ngspice says '{error}', see {os.path.join(folder, log_name)}")
    return text


def core_is_extracted(netlist_path):
    """Whether the bench's cells hold the drawn core's extraction, with each cell's view printed."""
    with open(netlist_path) as handle:
        text = handle.read()
    extracted = re.search(r"(?m)^\* abecol_core, extracted", text) is not None
    views = ", ".join(f"{name} {'extracted' if name == 'abecol_core' and extracted else 'schematic'}"
                      for name in re.findall(r"(?im)^\.subckt\s+(abecol_\w+)", text)
                      if not name.startswith(("abecol_rows_row", "abecol_write_column")))
    print(f"views: {views}")
    return extracted


def deck_for_view(deck, folder, extracted):
    """A deck's .ic lines name the extracted core's flat nodes; on the schematic core they are hierarchical."""
    if extracted:
        return deck
    with open(deck) as handle:
        text = handle.read()
    text = re.sub(r"xcore\.(x_(?:r\d+_c\d+|dummy_\w+?_c\d+))_(q|qb)\b", r"xcore.\1.\2", text)
    copy = os.path.join(folder, os.path.basename(deck))
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def main():
    try:
        folder = environment_value("SIGNOFF_DIR")
        corner = environment_value("SIGNOFF_CORNER")
        netlist = environment_value("SIGNOFF_NETLIST")
        environment_value("SIGNOFF_HEADER")
        pdk = os.path.join(environment_value("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                           "sg13g2_moslv_mismatch.lib")
        root = os.getcwd()
        print(f"corner {corner}: process {os.environ.get('SIGNOFF_PROCESS')}, {os.environ.get('SIGNOFF_VDD')} V, "
              f"{os.environ.get('SIGNOFF_TEMP')} C")
        extracted = core_is_extracted(netlist)

        # blocks
        cell_log = ngspice(deck_for_view("benches/model/cell.sp", folder, extracted), folder, "cell.log")
        cell = cell_parameters(waves.load(os.path.join(folder, "cell.txt")), cell_log,
                               load_sweep(os.path.join(folder, "cell_dc.txt"), "read_current"))
        print("read current against VDD's, DC and from held-bitline pulses: "
              + " ".join(f"{share:.2f}:{current / cell['cell_current'][0]:.4f}/{held:.4f}"
                         for share, current, held in zip(GRID, cell["cell_current"], cell["held_ratio"])))
        ngspice(deck_for_view("benches/model/bitline.sp", folder, extracted), folder, "bitline.log")
        bitline = bitline_parameters(waves.load(os.path.join(folder, "bitline.txt")))
        with open(netlist) as handle:
            width, length = read_device(handle.read())
        try:
            with open(pdk) as handle:
                mismatch = kit_mismatch(handle.read())
        except FileNotFoundError:
            raise MeasureError(f"the kit's mismatch library {pdk} is missing") from None
        sigma = current_sigma(mismatch, width, length, cell["gm_over_id"])
        parameters = os.path.join(folder, "model.params")
        with open(parameters, "w") as handle:
            handle.write(parameter_text(cell, bitline, sigma, corner))

        # model
        sources = [os.path.join(root, name) for name in MODEL_SOURCES]
        run(["iverilog", "-g2012", "-o", "column_tb.vvp", *sources, os.path.join(root, "benches/model/column_tb.sv")],
            folder, "column_tb.build.log")
        column_text = run(["vvp", "-n", "column_tb.vvp", "+abecol_params=model.params", f"+code={COLUMN_CODE}"],
                          folder, "column_tb.log")
        predicted = model_levels(column_text)

        # transistors
        column_log = ngspice(deck_for_view("benches/model/column.sp", folder, extracted), folder, "column.log")
        measured = log_vector(column_log, "held_volts", COUNTS)
        figures = agreement(predicted, measured, cell["vdd"])

        # random products on mismatched parts, each calibrated by the logic
        run(["iverilog", "-g2012", "-o", "dot_tb.vvp", *sources,
             *(os.path.join(root, name) for name in LOGIC_SOURCES), os.path.join(root, "benches/model/dot_tb.sv")],
            folder, "dot_tb.build.log")
        pairs, codes, failed = [], [], 0
        for part in range(1, DOT_PARTS + 1):
            text = run(["vvp", "-n", "dot_tb.vvp", "+abecol_params=model.params", f"+abecol_seed={part}",
                        f"+products={DOT_PRODUCTS}", f"+data_seed={part}"], folder, f"dot_tb.{part}.log")
            part_pairs, code, fail = dot_results(text, DOT_PRODUCTS)
            pairs += part_pairs
            codes.append(code)
            failed += fail
        print(f"calibrated codes of the {DOT_PARTS} parts: {' '.join(map(str, codes))}, {failed} failed")
    except (MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"held rbl0, model:       {' '.join(f'{level:.4f}' for level in predicted)}")
    print(f"held rbl0, transistors: {' '.join(f'{level:.4f}' for level in measured)}")
    for name in ("vbl_error_mv", "model_drop16_mv", "spice_drop16_mv", "model_gain_mv", "spice_gain_mv"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"vbl_error_count = {figures['vbl_error_count']}")
    print(f"cell_sigma_pct = {100 * sigma:.3g}")
    print(f"dot_rms_pct = {dot_rms_pct(pairs):.4g}")
    print(f"dot_error_max = {max(abs(got - expected) for expected, got in pairs)}")
    print(f"cal_failures = {failed}")


if __name__ == "__main__":
    main()
