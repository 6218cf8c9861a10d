#!/usr/bin/env python3
"""Loop gain and phase of the buffer at 1.65 V: plot_stability.py CASE_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy

import plot_run

LEVEL_V = 1.65


def crossover(frequency, gain_db, phase_deg):
    """Crossover frequency, phase there and phase margin, at the first fall of the loop gain through 0 dB.

    The gain is interpolated in log frequency and the phase linearly between the same two points.
    """
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise plot_run.BadData("frequency does not increase")
    if abs(phase_deg[0]) > 45:
        raise plot_run.BadData(f"loop phase is {phase_deg[0]:.1f} deg at the lowest frequency, not near 0")
    if gain_db[0] <= 0:
        raise plot_run.BadData("loop gain is below 0 dB at the lowest frequency")
    falls = numpy.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if not len(falls):
        raise plot_run.BadData("loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = numpy.log10(frequency[index : index + 2])
    hertz = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return hertz, phase, 180 + phase


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_stability.py CASE_FOLDER OUT.png", file=sys.stderr)
        return 2
    case, target = Path(arguments[0]), arguments[1]

    try:
        frequency, gain_db, phase_deg = plot_run.read(case, "loop_1.65.txt", "frequency", "loop_db", "loop_deg")
        hertz, phase, margin = crossover(frequency, gain_db, phase_deg)
        title = f"stability bench, {plot_run.describe(case)}, {plot_run.netlist(case)}, input at {LEVEL_V} V"
    except plot_run.BadData as error:
        print(f"plot_stability.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    print(f"crossover {hertz / 1e6:.4f} MHz, phase {phase:.2f} deg, phase margin {margin:.2f} deg")

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.semilogx(frequency, gain_db, color="black")
    top.axhline(0, color="grey", linewidth=0.8)
    top.axvline(hertz, color="tab:blue", linestyle="--", linewidth=0.8)
    top.annotate(f"crossover {hertz / 1e6:.2f} MHz", (hertz, 0), xytext=(8, 12), textcoords="offset points",
                 fontsize=8, color="tab:blue")
    top.set_ylabel("loop gain (dB)")
    top.grid(alpha=0.3, which="both")

    bottom.semilogx(frequency, phase_deg, color="black")
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.axvline(hertz, color="tab:blue", linestyle="--", linewidth=0.8)
    bottom.annotate("", xy=(hertz, -180), xytext=(hertz, phase),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    bottom.annotate(f"phase margin {margin:.1f} deg", (hertz, (phase - 180) / 2), xytext=(8, 0),
                    textcoords="offset points", fontsize=8, color="tab:red", va="center")
    bottom.set_ylim(-200, 20)
    bottom.set_yticks(range(-180, 1, 45))
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")

    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
