"""Command-line plumbing shared by the bench measurements."""

import os
import sys

from abecol.hostlog import MeasureError

HALF_CLOCK = 3.125e-9


def run_folder(argv):
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give the run folder as an argument or in SIGNOFF_DIR")
    return folder


def figure(name, value, digits=4):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Run measure(folder) and turn a MeasureError into a message and exit status 1."""
    try:
        for name, value in measure(run_folder(sys.argv)):
            figure(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
