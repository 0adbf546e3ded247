"""Power of the logic from its mapped netlist, with the power deck's sequence as activity."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from abecol.hostlog import MeasureError
from abecol.report import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "logic", "abecol_logic.v")
BENCH = os.path.join(ROOT, "benches", "power_logic.sv")
SCRIPT = os.path.join(ROOT, "benches", "power_logic.tcl")
CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(CELLS, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
MODELS = [os.path.join(CELLS, "verilog", "sg13g2_stdcell.v"), os.path.join(CELLS, "verilog", "sg13g2_udp.v")]

# the deck holds the trim here, where calibration lands at typical
TRIM = 8


@dataclass
class LogicLog:
    cal_code: int = None
    cal_fail: bool = None
    writes: dict = field(default_factory=dict)
    inputs: list = field(default_factory=list)
    window_ps: int = None
    end_ps: int = None
    dot: int = None
    dot_valid: bool = None
    dot_expected: int = None


def parse_log(text):
    """Records of the gate-level run: calibration, writes, inputs, the window and the product."""
    log = LogicLog()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        try:
            if kind == "cycle":
                continue
            elif kind == "cal" and len(rest) == 3:
                log.cal_code, fail = int(rest[0]), int(rest[1])
                log.cal_fail = bool(fail)
            elif kind == "write" and len(rest) == 3:
                log.writes[int(rest[0])] = int(rest[1], 16)
            elif kind == "input" and len(rest) == 3:
                log.inputs.append((int(rest[1], 16), bool(int(rest[2]))))
            elif kind == "window" and len(rest) == 2:
                log.window_ps = int(rest[1])
            elif kind == "end" and len(rest) == 1:
                log.end_ps = int(rest[0])
            elif kind == "dot" and len(rest) == 4:
                log.dot, valid, log.dot_expected = int(rest[0]), int(rest[1]), int(rest[2])
                log.dot_valid = bool(valid)
            elif kind == "timeout":
                raise MeasureError(f"the gate-level run timed out at {rest[0] if rest else '?'} ps")
            else:
                raise MeasureError(f"power_logic.log line {number}: cannot read '{line.strip()}'")
        except ValueError:
            raise MeasureError(f"power_logic.log line {number}: cannot read '{line.strip()}'") from None
    if log.cal_code is None:
        raise MeasureError("power_logic.log has no calibration record")
    if log.window_ps is None or log.end_ps is None:
        raise MeasureError("power_logic.log has no window, so the run stopped early")
    if log.dot is None:
        raise MeasureError("power_logic.log has no product record")
    return log


def check_run(log, host=None):
    """The logic calibrated, composed the right product and ran the deck's sequence."""
    if log.cal_fail or log.cal_code != TRIM:
        raise MeasureError(f"the logic calibrated to code {log.cal_code} (fail {int(log.cal_fail)}), not {TRIM}")
    if not log.dot_valid or log.dot != log.dot_expected:
        raise MeasureError(f"the logic composed {log.dot} (valid {int(log.dot_valid)}), not {log.dot_expected}")
    if host is not None:
        weights = {row: value for row, value, _ in host.writes}
        inputs = [host.inputs[cycle] for cycle in sorted(host.inputs)]
        if weights != log.writes or inputs != log.inputs:
            raise MeasureError("the gate-level run did not write the deck's weights or apply its inputs")


def clean_sdf(text):
    """Drop what Icarus cannot annotate: the top cell's zero wire delays and the header triples."""
    kept, top = [], False
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line == " (CELL" and number + 1 < len(lines) and 'CELLTYPE "abecol_logic"' in lines[number + 1]:
            top = True
        if not top and not re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE)\b", line):
            kept.append(line)
        if top and line == " )":
            top = False
    if not any("IOPATH" in line for line in kept):
        raise MeasureError("the SDF holds no cell delay")
    return "\n".join(kept) + "\n"


def cut_vcd(text, end_ps):
    """The VCD up to the end of the window, closed by a timestamp at that end."""
    kept, last = [], None
    for line in text.splitlines():
        if line.startswith("#"):
            try:
                stamp = int(line[1:])
            except ValueError:
                raise MeasureError(f"the VCD has a garbled time stamp '{line}'") from None
            if stamp > end_ps:
                break
            last = stamp
        kept.append(line)
    if not any(line.startswith("$enddefinitions") for line in kept):
        raise MeasureError("the VCD has no header")
    if last != end_ps:
        kept.append(f"#{end_ps}")
    return "\n".join(kept) + "\n"


POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.")


def parse_power(text):
    """Total power in W from OpenSTA's report_power, once the VCD has annotated pins."""
    annotated = [int(match.group(1)) for match in map(ANNOTATED.match, text.splitlines()) if match]
    if not annotated or annotated[-1] == 0:
        raise MeasureError("OpenSTA annotated no pin from the VCD")
    totals = [match for match in map(POWER_LINE.match, text.splitlines()) if match]
    if len(totals) != 1:
        raise MeasureError(f"OpenSTA's report has {len(totals)} total lines, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise MeasureError(f"OpenSTA's total line is not numbers: {totals[0].group(0)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasureError(f"OpenSTA's total of {total:.4g} W does not add up")
    return total


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's Liberty and cell models cannot be found")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    return path


def run(command, folder, name, env=None):
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **(env or {})))
    log = os.path.join(folder, f"power_logic.{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name} exited with {result.returncode}, see {log}")
    return result.stdout


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None


def simulate(folder, host=None):
    """Gate-level run in folder; returns the logic's power in W and the run's records."""
    for path in (NETLIST, BENCH, SCRIPT):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing (make logic-netlist builds the netlist)")
    liberty = kit_file(LIBERTY)
    models = [kit_file(model) for model in MODELS]
    tools = {"LIBERTY": liberty, "NETLIST": NETLIST}

    run(["sta", "-no_init", "-exit", SCRIPT], folder, "sdf", dict(tools, STEP="sdf"))
    sdf = os.path.join(folder, "abecol_logic.sdf")
    text = clean_sdf(read(sdf))
    with open(sdf, "w") as handle:
        handle.write(text)

    # the cells' specify blocks carry the SDF delays; without them the gated clocks race
    run(["iverilog", "-g2012", "-gspecify", "-o", "power_logic.vvp", BENCH, NETLIST, *models], folder, "iverilog")
    run(["vvp", "-n", "power_logic.vvp"], folder, "vvp")
    log = parse_log(read(os.path.join(folder, "power_logic.log")))
    check_run(log, host)

    window = os.path.join(folder, "power_logic.window.vcd")
    with open(window, "w") as handle:
        handle.write(cut_vcd(read(os.path.join(folder, "power_logic.vcd")), log.end_ps))
    report = run(["sta", "-no_init", "-exit", SCRIPT], folder, "sta", dict(tools, STEP="power", VCD=os.path.basename(window)))
    return parse_power(report), log


def measure(folder):
    watts, _ = simulate(folder)
    yield "logic_mw", 1e3 * watts


if __name__ == "__main__":
    main(measure)
