#!/usr/bin/env python3
"""OUT and the pads across the switch from 1.15 V to 2.15 V: plot_settling.py CASE_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy

import plot_run
import settle

BEFORE_S = 1e-6
AFTER_S = 8e-6
ZOOM_MV = 5


def rising_step(time, out, select):
    """Select edge, the next edge and OUT's final value before it, for the first rising select edge."""
    found = settle.edges(time, select, (select.min() + select.max()) / 2)
    starts = [index for index, (_, rising) in enumerate(found) if rising]
    if not starts:
        raise plot_run.BadData("no rising select edge")
    index = starts[0]
    start = found[index][0]
    stop = found[index + 1][0] if index + 1 < len(found) else time[-1]
    tail = (time >= stop - settle.FINAL_SPAN_S) & (time <= stop)
    if tail.sum() < 2:
        raise plot_run.BadData(f"too few points before {stop:g} s")
    return start, stop, float(out[tail].mean())


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_settling.py CASE_FOLDER OUT.png", file=sys.stderr)
        return 2
    case, target = Path(arguments[0]), arguments[1]

    try:
        linear = plot_run.wrdata.read(case / "settling.txt")
        select = plot_run.wrdata.column(linear, "v(s0)")
        figures = settle.measure(linear, (min(select) + max(select)) / 2)
        time, out, deselected, selected, select = plot_run.read(
            case, "settling_pads.txt", "time", "v(out)", "v(pad0)", "v(pad1)", "v(s0)"
        )
        start, stop, final = rising_step(time, out, select)
        title = f"settling bench, {plot_run.describe(case)}, {plot_run.netlist(case)}"
    except (plot_run.BadData, ValueError) as error:
        print(f"plot_settling.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    settle_us = figures["settle_rise_us"]
    print(f"rising step settles in {settle_us:.3f} us to {final:.4f} V")

    shown = (time >= start - BEFORE_S) & (time <= min(stop, start + AFTER_S))
    microseconds = (time[shown] - start) * 1e6
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5), height_ratios=[3, 2])
    top.plot(microseconds, selected[shown], color="tab:blue", linewidth=1, label="PAD1 (selected)")
    top.plot(microseconds, deselected[shown], color="tab:orange", linewidth=1, linestyle="--", label="PAD0")
    top.plot(microseconds, out[shown], color="black", linewidth=1.4, label="OUT")
    top.set_ylabel("V")
    top.set_ylim(1.0, 2.3)
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)

    bottom.plot(microseconds, (out[shown] - final) * 1e3, color="black", linewidth=1.2, label="OUT - final")
    bottom.axhspan(-1, 1, color="tab:green", alpha=0.15, label="1 mV window")
    bottom.axvline(settle_us, color="tab:green", linestyle="--", linewidth=0.8)
    bottom.annotate(f"settled {settle_us:.2f} us", (settle_us, ZOOM_MV * 0.6), xytext=(6, 0),
                    textcoords="offset points", fontsize=8, color="tab:green")
    bottom.set_ylim(-ZOOM_MV, ZOOM_MV)
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel("time after the select edge (us)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)

    top.set_title(f"{title}\nchannel 0 to 1 at 1.15 to 2.15 V, settled to 1 mV in {settle_us:.2f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
