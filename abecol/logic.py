"""Self-checking logic bench: the calibration and composing RTL around the real-number model."""

import os
import re
import subprocess
import sys

from abecol import sources
from abecol.hostlog import MeasureError
from abecol.report import figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_params.txt")
SOURCES = [*sources.MODEL, *sources.LOGIC, "benches/logic_tb.sv"]

# name, mode, cell current factor, half-clock of the reset release. The strong part reads 16
# already at code 0 and the weak one at no code, so both must end with cal_fail.
CASES = [
    ("nominal", "nominal", 1.0, 0),
    ("nominal_mid_cycle", "nominal", 1.0, 7),
    ("strong", "strong", 1.25, 0),
    ("weak", "weak", 0.75, 0),
]

SUMMARY = re.compile(r"^logic_tb: (\d+) passed, (\d+) failed$", re.M)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)


def scaled_parameters(text, factor):
    """The parameter file with every cell_current entry multiplied by factor."""
    lines, scaled = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "cell_current":
            if len(words) != 3:
                raise MeasureError(f"cell_current line '{line}' is not 'cell_current index value'")
            try:
                value = float(words[2])
            except ValueError:
                raise MeasureError(f"cell_current line '{line}' has no number") from None
            line = f"cell_current {words[1]} {value * factor:.6e}"
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise MeasureError("the parameter file has no cell_current entry")
    return "\n".join(lines) + "\n"


def read_result(output):
    """Checks passed and failed, and unknown output bits, from one run's output."""
    summaries = SUMMARY.findall(output)
    unknowns = UNKNOWNS.findall(output)
    if len(summaries) != 1 or len(unknowns) != 1:
        raise MeasureError("the run printed no single summary and reset_unknowns line")
    passed, failed = (int(value) for value in summaries[0])
    if passed + failed == 0:
        raise MeasureError("the run made no checks")
    return passed, failed, int(unknowns[0])


def run(folder):
    if not os.path.isfile(PARAMETERS):
        raise MeasureError(f"no parameter file {PARAMETERS}")
    with open(PARAMETERS) as source:
        nominal = source.read()

    binary = os.path.join(folder, "logic_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, name) for name in SOURCES]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError("iverilog failed:\n" + built.stderr)

    failures = unknowns = checks = 0
    for name, mode, factor, release in CASES:
        parameters = os.path.join(folder, f"{name}.params")
        with open(parameters, "w") as target:
            target.write(scaled_parameters(nominal, factor))
        result = subprocess.run(
            ["vvp", "-n", binary, f"+abecol_params={parameters}", f"+mode={mode}", f"+release={release}"],
            capture_output=True, text=True)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"case {name}: vvp exited with {result.returncode}")
        passed, failed, unknown = read_result(result.stdout)
        for line in result.stdout.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        failures += failed
        unknowns += unknown
        checks += passed + failed

    yield "failures", failures
    yield "reset_unknowns", unknowns
    yield "checks", checks


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("give the run folder as an argument or in SIGNOFF_DIR")
        os.makedirs(folder, exist_ok=True)
        for name, value in run(folder):
            figure(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
