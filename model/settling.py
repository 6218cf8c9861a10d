"""Settling of the buffer after a channel switch: slew, then linear settling of the closed loop.

    SR rising = Itail / Cc
    SR falling = min(Itail / Cc, Isink / (CL + Cc))
    GBW = gm1 / Cc,  zero near gm_cascode / Cc
    T(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/(Q w0) + s^2/w0^2)(1 + s/w3)),  H(s) = T / (1 + T)
    sink-limited fall: dVcn = Cgd,c (VDD - VX) / Ccn,  tail at OUT = (Cc/gm1) dVcn / (Rcn Ccn) e^(-t / Rcn Ccn)

The output slews until the error is SR / wu, the largest error the input pair follows linearly, and
then settles as the step response of H, whose loop is taken at the level where the edge ends.
Cc lands on the cascode's source, so whichever way the output moves, the first stage charges it with
the whole tail current. A falling output also takes the current of CL and Cc from the sink alone.

When the sink limits, the second stage is cut off and X rises to VDD. Its return at the end of the
slew pulls the cascodes' gate down through the X-side cascodes' gate-drain capacitance. That gate
recovers through its own bias branch (Rcn Ccn, a few tenths of a microsecond), and the cascodes' sources
follow it. Cc turns the slope of the X-side source into a current at X, which the loop cancels with an
input error of Cc/gm1 times that slope, so OUT creeps in on the side it came from.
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


def rising_slew_rate(tail_a, compensation_f):
    """V/s of a rising edge: the first stage charging Cc, while the second stage sources what CL takes."""
    positive(tail=tail_a, Cc=compensation_f)
    return tail_a / compensation_f


def sink_slew_rate(sink_a, compensation_f, load_f):
    """V/s at which the sink alone discharges CL and Cc with the second stage off."""
    positive(sink=sink_a, Cc=compensation_f, CL=load_f)
    return sink_a / (load_f + compensation_f)


def falling_slew_rate(tail_a, sink_a, compensation_f, load_f):
    """V/s of a falling edge: the first stage, or the sink discharging CL and taking the current of Cc."""
    return min(rising_slew_rate(tail_a, compensation_f), sink_slew_rate(sink_a, compensation_f, load_f))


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


def loop_model(parameters, frequency):
    """T(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/(Q w0) + s^2/w0^2)(1 + s/w3)), frequencies in log10 Hz."""
    gain, pole1, pair, quality, pole3, zero = parameters
    gain, pole1, pair, pole3, zero = 10.0 ** numpy.array([gain, pole1, pair, pole3, zero])
    s = 1j * numpy.asarray(frequency, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / (quality * pair) + (s / pair) ** 2) * (1 + s / pole3))


def fit_loop(frequency, loop, gbw_hz, span=3.0):
    """A0, the dominant pole, the pole pair (frequency and Q), the third pole and the zero (Hz) of the loop gain.

    Indirect compensation leaves the two poles above the crossover complex, so a pair takes them; the
    fit runs below span times the crossover, where the step response is decided.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop)
    keep = frequency <= span * gbw_hz
    if keep.sum() < 12:
        raise SimulationError("too few loop gain points below the crossover")
    measured = numpy.log(loop[keep])

    def residual(parameters):
        difference = numpy.log(loop_model(parameters, frequency[keep])) - measured
        # unwrap-free phase error: compare on the unit circle
        return numpy.concatenate([difference.real, numpy.angle(numpy.exp(1j * difference.imag))])

    dc = float(numpy.abs(loop[0]))
    log_gbw = math.log10(gbw_hz)
    start = (math.log10(dc), log_gbw - math.log10(dc), log_gbw + 0.4, 0.7, log_gbw + 0.5, log_gbw + 0.2)
    lower = (-numpy.inf, -numpy.inf, -numpy.inf, 0.05, -numpy.inf, -numpy.inf)
    upper = (numpy.inf, numpy.inf, numpy.inf, 20.0, numpy.inf, numpy.inf)
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise SimulationError(f"loop fit failed: {result.message}")
    gain, pole1, pair, quality, pole3, zero = result.x
    error = float(numpy.max(numpy.abs(residual(result.x))))
    return {
        "gain": 10.0**gain,
        "gbw_hz": gbw_hz,
        "pole1_hz": 10.0**pole1,
        "pair_hz": 10.0**pair,
        "pair_q": quality,
        "pole3_hz": 10.0**pole3,
        "zero_hz": 10.0**zero,
        "fit_error": error,
    }


def closed_loop(loop):
    """H(s) = T / (1 + T) as an LTI system in microseconds, to keep the polynomials well scaled."""
    w1, w0, w3, wz = (2 * math.pi * loop[key] * 1e-6 for key in ("pole1_hz", "pair_hz", "pole3_hz", "zero_hz"))
    gain = loop["gain"]
    numerator = numpy.array([gain / wz, gain])
    denominator = numpy.polymul(numpy.polymul([1 / w1, 1], [1 / w0**2, 1 / (loop["pair_q"] * w0), 1]), [1 / w3, 1])
    return signal.lti(numerator, numpy.polyadd(denominator, numerator))


def gate_kick(coupling_f, gate_f, swing_v):
    """Step on the cascodes' gate when X swings by swing_v, with gate_f the gate node's whole capacitance."""
    if coupling_f < 0 or not gate_f > coupling_f:
        raise SimulationError(f"coupling of {coupling_f:g} F into a gate of {gate_f:g} F is not physical")
    return coupling_f * swing_v / gate_f


def gate_tail(kick_v, gate_tau_s, unity_tau_s):
    """Error at OUT as the cascodes' gate recovers: Cc passes its slope, so the loop answers with (Cc/gm1) dV/dt."""
    positive(gate_tau=gate_tau_s, unity_tau=unity_tau_s)
    return abs(kick_v) * unity_tau_s / gate_tau_s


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


def settling(step_v, window_v, rate, loop, tail=(0.0, 1e-6), span_us=200.0, points=400001):
    """Slew and linear settling time in seconds, and the two parts.

    tail is the error (V) and time constant (s) of a slow recovery that starts with the linear part and
    holds OUT on the side it came from.
    """
    gbw_hz = loop["gbw_hz"]
    linear_v = rate / (2 * math.pi * gbw_hz)
    slew_s = max(step_v - linear_v, 0.0) / rate
    residual_step = min(step_v, linear_v)
    time, response = closed_loop(loop).step(T=numpy.linspace(0, span_us, points))
    final = response[-1]
    tail_v, tail_s = tail
    approach = residual_step * response / final - tail_v * numpy.exp(-time / (tail_s * 1e6))
    linear_s = settle_time(time, approach, residual_step, window_v) * 1e-6
    return slew_s + linear_s, slew_s, linear_s
