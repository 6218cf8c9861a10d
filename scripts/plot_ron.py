#!/usr/bin/env python3
"""Ron against the pad level at tt, slow and fast: plot_ron.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy

import plot_run

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
CHANNELS = 4
LIMIT_OHM = 3000


def ron_curve(level, pad, mux, source_current):
    """Pad level and Ron of one channel from the ron bench's sweep, test current at -1 uA then +1 uA.

    The two halves are differenced as the bench does, so leakage and offset drop out.
    """
    if len(level) % 2 or len(level) < 4:
        raise plot_run.BadData(f"{len(level)} sweep points, not two equal halves")
    half = len(level) // 2
    if not numpy.allclose(level[:half], level[half:]):
        raise plot_run.BadData("the two halves of the sweep are not at the same levels")
    drop = pad - mux
    current = -source_current
    ron = (drop[half:] - drop[:half]) / (current[half:] - current[:half])
    if not numpy.all(numpy.isfinite(ron)) or numpy.any(ron <= 0):
        raise plot_run.BadData("Ron is not positive over the sweep")
    return level[:half], ron


def worst_channel(curves):
    """The channel whose Ron peaks highest, from a dict of channel to (level, ron)."""
    if not curves:
        raise plot_run.BadData("no channel")
    return max(curves, key=lambda channel: curves[channel][1].max())


def corner_curves(case):
    curves = {}
    for channel in range(CHANNELS):
        level, pad, mux, current = plot_run.read(
            case, f"ron_pad{channel}.txt", "v-sweep", f"v(pad{channel})", "v(xdut.mux)", f"i(vsource{channel})"
        )
        curves[channel] = ron_curve(level, pad, mux, current)
    return curves


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_ron.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    run, target = Path(arguments[0]), arguments[1]

    try:
        cases = {corner: run / "spec" / "ron" / corner for corner in CORNERS}
        netlists = {plot_run.netlist(case) for case in cases.values()}
        if len(netlists) != 1:
            raise plot_run.BadData(f"the corners ran on different netlists: {', '.join(sorted(netlists))}")
        worst = {}
        for corner, case in cases.items():
            curves = corner_curves(case)
            channel = worst_channel(curves)
            worst[corner] = (channel, *curves[channel], plot_run.describe(case))
    except plot_run.BadData as error:
        print(f"plot_ron.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4))
    for corner, (channel, level, ron, conditions) in worst.items():
        peak = ron.max()
        print(f"{corner}: worst PAD{channel}, {peak:.1f} Ohm at {level[ron.argmax()]:.2f} V")
        axes.plot(level, ron, color=COLOURS[corner], label=f"{corner} ({conditions}): PAD{channel}, worst {peak:.0f} Ohm")
    axes.axhline(LIMIT_OHM, color="grey", linestyle="--", linewidth=0.8, label="limit at slow, 3000 Ohm")
    axes.set_xlim(0.3, 3.0)
    axes.set_ylim(0, max([LIMIT_OHM] + [ron.max() for _, _, ron, _ in worst.values()]) * 1.1)
    axes.set_xlabel("pad level (V)")
    axes.set_ylabel("Ron, pad to MUX (Ohm)")
    axes.set_title(f"ron bench, tt, slow and fast, {netlists.pop()}", fontsize=10)
    axes.legend(loc="lower center", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
