#!/usr/bin/env python3
"""Supply rejection against frequency at tt, slow and fast: plot_psrr.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy

import plot_run

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
ROWS = ((1e3, 70), (20e3, 50))


def rejection_at(frequency, rejection_db, hertz):
    """Rejection at one frequency, interpolated in log frequency."""
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise plot_run.BadData("frequency does not increase")
    if not frequency[0] <= hertz <= frequency[-1]:
        raise plot_run.BadData(f"{hertz:g} Hz is outside the sweep")
    return float(numpy.interp(numpy.log10(hertz), numpy.log10(frequency), rejection_db))


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_psrr.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    run, target = Path(arguments[0]), arguments[1]

    try:
        cases = {corner: run / "spec" / "psrr" / corner for corner in CORNERS}
        netlists = {plot_run.netlist(case) for case in cases.values()}
        if len(netlists) != 1:
            raise plot_run.BadData(f"the corners ran on different netlists: {', '.join(sorted(netlists))}")
        curves = {}
        for corner, case in cases.items():
            frequency, rejection = plot_run.read(case, "rejection.txt", "frequency", "rejection_db")
            points = [rejection_at(frequency, rejection, hertz) for hertz, _ in ROWS]
            curves[corner] = (frequency, rejection, points, plot_run.describe(case))
    except plot_run.BadData as error:
        print(f"plot_psrr.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4))
    for corner, (frequency, rejection, points, conditions) in curves.items():
        print(f"{corner}: " + ", ".join(f"{value:.1f} dB at {hertz:g} Hz" for (hertz, _), value in zip(ROWS, points)))
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=f"{corner} ({conditions})")
    for hertz, least in ROWS:
        axes.plot([hertz], [least], marker="v", color="grey", linestyle="none")
        axes.annotate(f"at least {least} dB", (hertz, least), xytext=(6, -12), textcoords="offset points", fontsize=8, color="grey")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDD to OUT rejection (dB)")
    axes.set_title(f"psrr bench, pad 0 at 1.65 V through 1 kOhm, {netlists.pop()}", fontsize=10)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
