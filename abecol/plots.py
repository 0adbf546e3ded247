"""Datasheet plots from the model and pgen benches' run folders (make plots writes doc/*.png)."""

import os
import re
import sys

from abecol.hostlog import MeasureError

CORNERS = ("tt", "slow", "fast", "sf", "fs")
COUNTS = 17
CODES = 16


def numbers(text, label, length):
    """The numbers after label on its one line of text, exactly length of them."""
    lines = [line for line in text.splitlines() if line.strip().strip('"').startswith(label)]
    if len(lines) != 1:
        raise MeasureError(f"expected one line starting '{label}', found {len(lines)}")
    fields = lines[0].strip().strip('"')[len(label):].replace("=", " ").split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"'{lines[0].strip()}' holds something that is not a number") from None
    if len(values) != length:
        raise MeasureError(f"'{label}' gives {len(values)} numbers, not {length}")
    return values


def held_levels(command_log):
    """Column 0's held bitline at counts 0 to 16, model and transistors, from a model run."""
    return (numbers(command_log, "held rbl0, model:", COUNTS),
            numbers(command_log, "held rbl0, transistors:", COUNTS))


def pulse_drops(run_log):
    """One cell's bitline drop at codes 0 to 15, share of VDD in %, from a pgen run."""
    return numbers(run_log, "drops", CODES)


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as source:
        return source.read()


def main(runs, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    counts = list(range(COUNTS))
    figure, (levels, errors) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        model, transistors = held_levels(read(os.path.join(runs, "model", "spec", "model", corner, "command.log")))
        line, = levels.plot(counts, transistors, marker="o", markersize=3, label=corner)
        levels.plot(counts, model, linestyle="--", color=line.get_color())
        errors.plot(counts, [1e3 * (m - t) for m, t in zip(model, transistors)], marker="o", markersize=3,
                    label=corner)
    levels.set_xlabel("open rows storing 1")
    levels.set_ylabel("held rbl0 (V)")
    levels.set_title("transistors (solid), model (dashed)", fontsize=9)
    levels.legend(fontsize=7)
    errors.set_xlabel("open rows storing 1")
    errors.set_ylabel("model less transistors (mV)")
    errors.axhline(10, color="grey", linewidth=0.8)
    errors.axhline(-10, color="grey", linewidth=0.8)
    for axes in (levels, errors):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(target, "held_bitline.png"))

    codes = list(range(CODES))
    figure, axes = pyplot.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        axes.plot(codes, pulse_drops(read(os.path.join(runs, "pgen", "spec", "pgen", corner, "run.log"))),
                  marker="o", markersize=3, label=corner)
    axes.errorbar([8], [2.80], yerr=[0.22], color="grey", capsize=4, linewidth=1.2, label="code 8 window")
    axes.set_xticks(range(0, CODES, 3))
    axes.set_xlabel("trim code")
    axes.set_ylabel("one cell's bitline drop (% of VDD)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(target, "pulse_trim.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m abecol.plots RUNS TARGET", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
