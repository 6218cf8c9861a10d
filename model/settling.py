"""Settling of the buffer after a channel switch: slew, then linear settling of the closed loop.

    SR rising = Itail / Cc
    SR falling = min(Itail / Cc, Isink / (CL + Cc))
    T(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)),  H(s) = T / (1 + T)

The output slews until the error is SR / wu, the largest error the input pair follows linearly, and
then settles as the step response of H, whose loop is taken at the level where the edge ends.
"""

import math

import numpy
from scipy import signal
from scipy.optimize import least_squares

from .spice import SimulationError


def positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise SimulationError(f"{name} of {value:g} is not positive")


def rising_slew_rate(tail_a, miller_f):
    """V/s of a rising edge: the first stage charging Cc, while the second stage sources what CL takes."""
    positive(tail=tail_a, Cc=miller_f)
    return tail_a / miller_f


def falling_slew_rate(tail_a, sink_a, miller_f, load_f):
    """V/s of a falling edge: the first stage, or the sink discharging CL and taking the current of Cc."""
    positive(tail=tail_a, sink=sink_a, Cc=miller_f, CL=load_f)
    return min(tail_a / miller_f, sink_a / (load_f + miller_f))


def crossover(frequency, loop):
    """Frequency where |T| first falls through 1, interpolated on a log scale."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.log(numpy.abs(numpy.asarray(loop)))
    below = numpy.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if magnitude[0] <= 0 or len(below) == 0:
        raise SimulationError("the loop gain never crosses unity")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return float(math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])))


def loop_model(log_parameters, frequency):
    gain, pole1, pole2, zero = 10.0 ** numpy.asarray(log_parameters)
    s = 1j * numpy.asarray(frequency, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def fit_loop(frequency, loop, gbw_hz, span=3.0):
    """A0, the two poles and the zero (Hz) of the loop gain, fitted below span times the crossover."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop)
    keep = frequency <= span * gbw_hz
    if keep.sum() < 8:
        raise SimulationError("too few loop gain points below the crossover")
    measured = numpy.log(loop[keep])

    def residual(log_parameters):
        difference = numpy.log(loop_model(log_parameters, frequency[keep])) - measured
        # unwrap-free phase error: compare on the unit circle
        return numpy.concatenate([difference.real, numpy.angle(numpy.exp(1j * difference.imag))])

    dc = float(numpy.abs(loop[0]))
    start = (math.log10(dc), math.log10(gbw_hz / dc), math.log10(3 * gbw_hz), math.log10(4 * gbw_hz))
    result = least_squares(residual, start)
    if not result.success:
        raise SimulationError(f"loop fit failed: {result.message}")
    gain, pole1, pole2, zero = 10.0 ** result.x
    error = float(numpy.max(numpy.abs(residual(result.x))))
    return {"gain": gain, "gbw_hz": gbw_hz, "pole1_hz": pole1, "pole2_hz": pole2, "zero_hz": zero, "fit_error": error}


def closed_loop(gain, pole1_hz, pole2_hz, zero_hz):
    """H(s) = T / (1 + T) as an LTI system in microseconds, to keep the polynomials well scaled."""
    w1, w2, wz = (2 * math.pi * f * 1e-6 for f in (pole1_hz, pole2_hz, zero_hz))
    numerator = numpy.array([gain / wz, gain])
    denominator = numpy.polyadd(numpy.polymul([1 / w1, 1], [1 / w2, 1]), numerator)
    return signal.lti(numerator, denominator)


def settle_time(time, response, final, window):
    """Time after which response stays within window of final; a response still outside at the end fails."""
    time = numpy.asarray(time, dtype=float)
    outside = numpy.abs(numpy.asarray(response, dtype=float) - final) > window
    if outside[-1]:
        raise SimulationError("the response has not settled by the end of its time span")
    if not outside.any():
        return 0.0
    last = int(numpy.flatnonzero(outside)[-1])
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(response[last] - final), abs(response[last + 1] - final)
    return float(t0 + (e0 - window) * (t1 - t0) / (e0 - e1)) if e0 != e1 else float(t1)


def settling(step_v, window_v, rate, loop, span_us=200.0, points=400001):
    """Slew and linear settling time in seconds, and the two parts."""
    gbw_hz = loop["gbw_hz"]
    linear_v = rate / (2 * math.pi * gbw_hz)
    slew_s = max(step_v - linear_v, 0.0) / rate
    residual_step = min(step_v, linear_v)
    time, response = closed_loop(loop["gain"], loop["pole1_hz"], loop["pole2_hz"], loop["zero_hz"]).step(
        T=numpy.linspace(0, span_us, points)
    )
    final = response[-1]
    linear_s = settle_time(time, residual_step * response / final, residual_step, window_v) * 1e-6
    return slew_s + linear_s, slew_s, linear_s
