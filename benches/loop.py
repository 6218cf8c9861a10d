#!/usr/bin/env python3
"""Margins of the stability bench: phase margin at every unity crossing and gain margin at every phase crossing."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

LEVELS = ("1.15", "1.65", "2.15")


def interpolate(frequency, values, index, share):
    """Value share of the way from point index to the next, with frequency taken on a log scale."""
    hertz = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    return hertz, values[index] + share * (values[index + 1] - values[index])


def margins(frequency, gain_db, phase_deg):
    """(unity crossings as (Hz, phase margin), phase crossings as (Hz, gain margin), DC gain) of one loop.

    The phase is unwrapped from its low-frequency value near 0, so a crossing that lags by more than a turn
    reads as a negative margin. Every odd multiple of -180 deg counts as a phase crossing.
    """
    frequency, gain_db, phase_deg = (numpy.asarray(column, dtype=float) for column in (frequency, gain_db, phase_deg))
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise wrdata.BadData("frequency does not increase")
    phase = numpy.degrees(numpy.unwrap(numpy.radians(phase_deg)))
    if abs(phase[0]) > 45:
        raise wrdata.BadData(f"loop phase is {phase[0]:.1f} deg at the lowest frequency, not near 0")
    if gain_db[0] <= 0:
        raise wrdata.BadData("loop gain is below 0 dB at the lowest frequency")

    unity = []
    for index in numpy.flatnonzero((gain_db[:-1] > 0) != (gain_db[1:] > 0)):
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        hertz, lag = interpolate(frequency, phase, index, share)
        unity.append((hertz, 180 + lag))
    if not unity:
        raise wrdata.BadData("loop gain never crosses 0 dB")

    turns = (phase + 180) / 360
    crossings = []
    for index in numpy.flatnonzero(numpy.floor(turns[:-1]) != numpy.floor(turns[1:])):
        level = 360 * max(numpy.floor(turns[index]), numpy.floor(turns[index + 1])) - 180
        share = (phase[index] - level) / (phase[index] - phase[index + 1])
        hertz, gain = interpolate(frequency, gain_db, index, share)
        crossings.append((hertz, -gain))
    if not crossings:
        raise wrdata.BadData(f"loop phase never reaches -180 deg below {frequency[-1]:g} Hz")
    return unity, crossings, gain_db[0]


def measure(folder):
    figures = {"pm_deg": 360.0, "pm_every_deg": 360.0, "gm_db": 1000.0, "dc_gain_db": 1000.0}
    lines = []
    for level in LEVELS:
        columns = wrdata.read(Path(folder) / f"loop_{level}.txt")
        unity, crossings, dc_gain = margins(*(wrdata.column(columns, name) for name in ("frequency", "loop_db", "loop_deg")))
        figures["pm_deg"] = min(figures["pm_deg"], unity[0][1])
        figures["pm_every_deg"] = min([figures["pm_every_deg"]] + [margin for _, margin in unity])
        figures["gm_db"] = min([figures["gm_db"]] + [margin for _, margin in crossings])
        figures["dc_gain_db"] = min(figures["dc_gain_db"], dc_gain)
        if level == "1.65":
            figures["gbw_mhz"] = unity[0][0] / 1e6
        lines += [f"at {level} V: unity crossing at {hertz / 1e6:.4g} MHz, phase margin {margin:.2f} deg" for hertz, margin in unity]
        lines += [f"at {level} V: phase crossing at {hertz / 1e6:.4g} MHz, gain margin {margin:.2f} dB" for hertz, margin in crossings]
    return figures, lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: loop.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, lines = measure(arguments[0])
    except (wrdata.BadData, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
