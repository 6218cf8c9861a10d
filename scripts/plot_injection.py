#!/usr/bin/env python3
"""Charge injected against the pad level, before and after the cancellation, at tt, slow and fast:
plot_injection.py SWITCH_BEFORE SWITCH_AFTER CHANNEL_BEFORE CHANNEL_AFTER OUT.png

SWITCH_* are tg_mux4_injection bench folders and CHANNEL_* injection bench folders (each holding tt, slow
and fast), the first of each pair from the channel without the dummies.
"""

import re
import sys
from pathlib import Path

import numpy

import plot_run

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
LEAST_LEVELS = 7


def switch_curve(text):
    """(levels, charges in fC) from the charge_XvYY_fc lines that the one-switch bench prints."""
    points = sorted((int(volts) + int(hundredths) / 100, float(value))
                    for volts, hundredths, value in re.findall(r"(?m)^charge_(\d+)v(\d\d)_fc = (\S+)$", text))
    if len(points) < LEAST_LEVELS:
        raise plot_run.BadData(f"{len(points)} levels of the one-switch curve, fewer than {LEAST_LEVELS}")
    levels, charges = (numpy.array(values) for values in zip(*points))
    if not numpy.all(numpy.isfinite(charges)):
        raise plot_run.BadData("a charge of the one-switch curve is not a number")
    return levels, charges


def source_curve(text):
    """(levels, largest source charge in fC at each level) from the injection bench's table of changes."""
    lines = text.splitlines()
    if not lines or lines[0].split()[:6] != ["level_v", "old", "new", "time_us", "old_fc", "new_fc"]:
        raise plot_run.BadData("not a table of the injection bench's changes")
    worst = {}
    for line in lines[1:]:
        words = line.split()
        try:
            level, old, new = float(words[0]), float(words[4]), float(words[5])
        except (IndexError, ValueError):
            raise plot_run.BadData(f"garbled line: {line}") from None
        charge = max(old, new, key=abs)
        if level not in worst or abs(charge) > abs(worst[level]):
            worst[level] = charge
    if len(worst) < 2:
        raise plot_run.BadData("fewer than two levels in the table of changes")
    levels = sorted(worst)
    return numpy.array(levels), numpy.array([worst[level] for level in levels])


def read(folder, name, parse):
    path = Path(folder) / name
    if not path.is_file():
        raise plot_run.BadData(f"missing {path}")
    return parse(path.read_text())


def main(arguments):
    if len(arguments) != 5:
        print(__doc__.splitlines()[1], file=sys.stderr)
        return 2
    folders, target = [Path(argument) for argument in arguments[:4]], arguments[4]
    try:
        curves = {}
        for key, folder in zip(("switch_before", "switch_after", "channel_before", "channel_after"), folders):
            name, parse = (("post.log", switch_curve) if key.startswith("switch")
                           else ("injection_changes.txt", source_curve))
            curves[key] = {corner: read(folder / corner, name, parse) for corner in CORNERS}
    except plot_run.BadData as error:
        print(f"plot_injection.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4))
    for axes, kind, label in ((left, "switch", "one switch opened onto 1 pF (fC)"),
                              (right, "channel", "largest source charge at one level (fC)")):
        for corner in CORNERS:
            for state, style in (("before", "--"), ("after", "-")):
                level, charge = curves[f"{kind}_{state}"][corner]
                axes.plot(level, charge, style, marker="o", markersize=3, color=COLOURS[corner],
                          label=f"{corner}, {'without' if state == 'before' else 'with'} dummies")
        axes.axhline(0, color="grey", linewidth=0.6)
        axes.set_xlim(0.3, 3.0)
        axes.set_xlabel("pad level (V)")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    left.set_title("tg_mux4 switch, extracted", fontsize=10)
    right.set_title("channel, select change between pads at one level, extracted", fontsize=10)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
