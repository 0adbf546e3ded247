"""The logic through the kit's stock OpenROAD flow: worst slack at slow and fast, and violations."""

import json
import os
import shutil
import subprocess

from abecol.hostlog import MeasureError
from abecol.report import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
THREADS = 2
STAGES = os.path.join("logs", "ihp-sg13g2", "abecol_logic", "base")

# figure: (metrics file of the stage, key); slacks are over both corners, in ns
SLACKS = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}
VIOLATIONS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
]


def run_flow(work):
    """The stock flow from synthesis to the final report, in a work folder of its own."""
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise MeasureError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if shutil.which("make") is None:
        raise MeasureError("make is not installed")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    log = os.path.join(work, "flow.log")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={os.path.abspath(work)}",
               f"NUM_CORES={THREADS}"]
    # the flow's make must not take the flags or the job server of a make that called us
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise MeasureError(f"the flow exited with {result.returncode}, see {log}")


def metric(stages, name, key):
    path = os.path.join(stages, name)
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing, so the flow did not finish that stage") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    if key not in metrics:
        raise MeasureError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {key} is {value!r}, not a number")
    return value


def figures(work):
    """The three figures from the metrics that the flow wrote in work."""
    stages = os.path.join(work, STAGES)
    for name, (stage, key) in SLACKS.items():
        yield name, float(metric(stages, stage, key))
    counts = [metric(stages, stage, key) for stage, key in VIOLATIONS]
    if any(count < 0 or count != int(count) for count in counts):
        raise MeasureError(f"violation counts {counts} are not counts")
    yield "violations", int(sum(counts))


def measure(folder):
    work = os.path.join(folder, "orfs")
    run_flow(work)
    yield from figures(work)


if __name__ == "__main__":
    main(measure)
