#!/usr/bin/env python3
"""H2, H3 and THD of OUT over the last whole periods of the tone transient."""

import math
import sys
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

TONE_HZ = 1e3
AMPLITUDE_V = 0.5
PERIODS = 4
SAMPLES = 4096
HARMONICS = 10


def spectrum(time, out, periods=PERIODS, tone_hz=TONE_HZ):
    """Amplitudes of the tone and its harmonics over the last whole periods, resampled uniformly."""
    time = numpy.asarray(time, dtype=float)
    out = numpy.asarray(out, dtype=float)
    if len(time) != len(out) or len(time) < 4:
        raise wrdata.BadData("the waveform is empty or ragged")
    if numpy.any(numpy.diff(time) <= 0):
        raise wrdata.BadData("time does not increase")
    span = periods / tone_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise wrdata.BadData(f"the run holds {(time[-1] - time[0]) * tone_hz:.2f} periods, {periods} needed")
    grid = time[-1] - span + numpy.arange(periods * SAMPLES) * span / (periods * SAMPLES)
    resampled = CubicSpline(time, out)(grid)
    amplitudes = numpy.abs(numpy.fft.rfft(resampled)) * 2 / len(resampled)
    return amplitudes[periods : periods * (HARMONICS + 1) : periods]


def measure(columns):
    time = wrdata.column(columns, "time")
    amplitudes = spectrum(time, wrdata.column(columns, "v(out)"))
    source = spectrum(time, wrdata.column(columns, "v(source0)"))
    for name, found in (("source", source[0]), ("OUT", amplitudes[0])):
        if abs(found / AMPLITUDE_V - 1) > 0.05:
            raise wrdata.BadData(f"the tone at {name} is {found:.4f} V, not {AMPLITUDE_V} V")
    harmonics = amplitudes[1:] / amplitudes[0]
    if not numpy.any(harmonics > 1e-12):
        raise wrdata.BadData("no harmonic above the rounding floor")
    return {
        "fundamental_v": float(amplitudes[0]),
        "h2_db": 20 * math.log10(harmonics[0]),
        "h3_db": 20 * math.log10(harmonics[1]),
        "thd_db": 10 * math.log10(float(numpy.sum(harmonics**2))),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: thd.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = measure(wrdata.read(Path(arguments[0]) / "thd.txt"))
    except (wrdata.BadData, ValueError) as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
