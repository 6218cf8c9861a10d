"""Harmonic distortion of the channel for a tone from a high-impedance source.

The RC products are far below the tone's period, so the mux node lags the source by the charging
currents alone (first order in w R C):

    vmux = vs - Rs (Ctotal(vs) dvs/dt + Ipad(vs)) - Ron(vs) Cmux(vs) dvs/dt
    vout = f(vmux) - tau(vmux) dvmux/dt

f is the buffer's DC transfer and tau(v) its closed-loop lag at level v, -arg H(j w) / w from an AC run
at each level. The input pair's gm follows the common-mode level, so tau does too, and the product
tau(v) dv/dt gives a second harmonic of tau' A w / 2 relative to the tone.
"""

import math

import numpy
from scipy.interpolate import CubicSpline

from .spice import SimulationError


def harmonics(samples, count=10):
    """Amplitudes of the fundamental and its harmonics from one period sampled uniformly."""
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 4 * (count + 1):
        raise SimulationError(f"{len(samples)} samples are too few for {count} harmonics")
    spectrum = numpy.fft.rfft(samples) * 2 / len(samples)
    return numpy.abs(spectrum[1 : count + 1])


def thd_db(samples, count=10):
    amplitudes = harmonics(samples, count)
    if not amplitudes[0] > 0:
        raise SimulationError("the tone has no fundamental")
    distortion = math.sqrt(float(numpy.sum(amplitudes[1:] ** 2)))
    # a pure tone to rounding means the nonlinear parts never reached the signal
    if distortion < 1e-12 * amplitudes[0]:
        raise SimulationError("no harmonic above the rounding floor")
    return 20 * math.log10(distortion / amplitudes[0])


def smooth(level, value, degree=6):
    """A polynomial through a swept figure, to keep the solver's last digits out of the harmonics."""
    level = numpy.asarray(level, dtype=float)
    if len(level) < degree + 3:
        raise SimulationError(f"sweep of {len(level)} points is too short for a fit of degree {degree}")
    return numpy.polynomial.Polynomial.fit(level, value, degree)


def tone(centre_v, amplitude_v, frequency_hz, points=4096):
    phase = 2 * math.pi * numpy.arange(points) / points
    return centre_v + amplitude_v * numpy.sin(phase), amplitude_v * 2 * math.pi * frequency_hz * numpy.cos(phase)


def lag(closed_loop, frequency_hz):
    """Closed-loop lag in s of a follower, from H(j w) at a frequency far below its bandwidth."""
    closed_loop = numpy.asarray(closed_loop)
    if numpy.any(numpy.abs(closed_loop) < 0.5) or numpy.any(closed_loop.real <= 0):
        raise SimulationError("the closed loop is not near unity gain at the lag's frequency")
    return -numpy.angle(closed_loop) / (2 * math.pi * frequency_hz)


def channel_output(source_v, slope_v_s, source_ohm, total_f, pad_a, ron_ohm, mux_f, transfer, lag_s=None):
    """Buffer output for the source waveform, each of total_f, pad_a, ron_ohm, mux_f, transfer and lag_s a function of level."""
    mux_v = (
        source_v
        - source_ohm * (total_f(source_v) * slope_v_s + pad_a(source_v))
        - ron_ohm(source_v) * mux_f(source_v) * slope_v_s
    )
    output = transfer(mux_v)
    if lag_s is not None:
        output = output - lag_s(mux_v) * slope_v_s
    return output


def transfer_function(level, output):
    """The buffer's DC transfer as a spline; the sweep must rise monotonically."""
    level = numpy.asarray(level, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if len(level) < 4 or numpy.any(numpy.diff(level) <= 0):
        raise SimulationError("the transfer sweep is too short or not increasing")
    if numpy.any(numpy.diff(output) <= 0):
        raise SimulationError("the buffer's DC transfer does not rise monotonically")
    return CubicSpline(level, output)
