#!/usr/bin/env python3
"""Output noise density of the channel, 20 Hz to 20 kHz: plot_noise.py CASE_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy

import plot_run

BAND_HZ = (20.0, 20e3)


def integrated_rms(frequency, density):
    """RMS of a density in units per root hertz over the whole sweep.

    Each interval is integrated as a power law through its two ends, as ngspice integrates its own
    noise, so a sweep of a few points a decade still gives the exact figure for white and 1/f noise.
    """
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise plot_run.BadData("frequency does not increase")
    if frequency[0] <= 0 or numpy.any(density <= 0):
        raise plot_run.BadData("frequency or density is not positive")
    power = density**2
    ratio = frequency[1:] / frequency[:-1]
    exponent = numpy.log(power[1:] / power[:-1]) / numpy.log(ratio)
    total = 0.0
    for start, span, slope, level in zip(frequency[:-1], ratio, exponent, power[:-1]):
        if abs(slope + 1) < 1e-9:
            total += level * start * numpy.log(span)
        else:
            total += level * start * (span ** (slope + 1) - 1) / (slope + 1)
    return float(numpy.sqrt(total))


def check_band(frequency):
    for edge, found in zip(BAND_HZ, (frequency[0], frequency[-1])):
        if abs(found / edge - 1) > 0.01:
            raise plot_run.BadData(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not over the band")


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_noise.py CASE_FOLDER OUT.png", file=sys.stderr)
        return 2
    case, target = Path(arguments[0]), arguments[1]

    try:
        frequency, density = plot_run.read(case, "noise_density.txt", "frequency", "noise1.onoise_spectrum")
        check_band(frequency)
        rms = integrated_rms(frequency, density)
        title = f"noise bench, {plot_run.describe(case)}, {plot_run.netlist(case)}"
    except plot_run.BadData as error:
        print(f"plot_noise.py: {error}", file=sys.stderr)
        return 1

    # imported only once the data is read, so that the tests run where matplotlib is not installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    print(f"integrated output noise {rms * 1e6:.3f} uVrms")

    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.loglog(frequency, density * 1e9, color="black")
    axes.set_xlim(*BAND_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.set_title(f"{title}\nintegrated 20 Hz to 20 kHz: {rms * 1e6:.1f} uVrms", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
