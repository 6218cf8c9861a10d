"""Output noise of the channel from the buffer's devices and the resistors in front of it.

    pair thermal          2 (8kT / (3 gm1))
    load thermal          2 (8kT / (3 gm1)) (gm3 / gm1)
    cascode sink thermal  2 (8kT / (3 gm1)) (gms / gm1)
    pair flicker          2 KFn / (Coxn W1 L1 f^efn)
    load flicker          2 KFp / (Coxp W3 L3 f^efp) (gm3 / gm1)^2
    cascode sink flicker  2 KFs / (Coxn Ws Ls f^efs) (gms / gm1)^2
    cascode               sum over both sides of Svc |gmc Y / (gmc + Y)|^2 / gm1^2
    cascode gate          Svcn |gmc Yx / (gmc + Yx) - gmc Yn / (gmc + Yn)|^2 / gm1^2
    resistors             4kT (Rsource + Rrppd + Ron)
    vout = sqrt(integral of |H(f)|^2 (sum of the above) from 20 Hz to 20 kHz)

A cascode sink's drain noise enters the cascode's source node and passes the cascode into the mirror
as the pair's own does, so it is referred to the input through gms/gm1. Y is the admittance from a
cascode's source to ground (the pair's and the sink's gds, the wire, and Cc where it lands), which sets
how much of the cascode's own gate noise reaches its drain.

The cascodes and their gate branch add little. A cascode over a source of high impedance passes to its
drain only that admittance times its gate noise, which is well below gm1. The gate branch moves both
cascodes at once, and the mirror cancels what they pass except the part that Cc on one side adds, so
that noise reaches the input only as (w Cc / gm1) squared.

KF and ef of each device group come from the gate-referred flicker density of one of its units alone at
its own bias: KF = Svg(f) Cox W L f^ef. The cascode sinks get a run of their own rather than the pair's KF
scaled by area, because the kit's flicker model depends on the inversion level, and the sinks run in
moderate inversion where the pair runs in weak inversion.
"""

import math

import numpy

from .spice import SimulationError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS


def thermal_density(resistance_ohm, temp_c):
    """4kTR in V^2/Hz."""
    if resistance_ohm < 0:
        raise SimulationError(f"resistance of {resistance_ohm:g} Ohm is negative")
    return 4 * BOLTZMANN * kelvin(temp_c) * resistance_ohm


def pair_thermal(gm1, temp_c):
    """Both input devices, 8kT/(3 gm) each, in V^2/Hz at the input."""
    if not gm1 > 0:
        raise SimulationError(f"gm1 of {gm1:g} S is not positive")
    return 2 * 8 * BOLTZMANN * kelvin(temp_c) / (3 * gm1)


def load_thermal(gm1, gm, temp_c):
    """Two devices of transconductance gm whose drain noise adds to the pair's output current, at the input."""
    if not gm > 0:
        raise SimulationError(f"gm of {gm:g} S is not positive")
    return pair_thermal(gm1, temp_c) * gm / gm1


def gate_thermal(gm, temp_c):
    """8kT/(3 gm) of one device at its gate, in V^2/Hz."""
    if not gm > 0:
        raise SimulationError(f"gm of {gm:g} S is not positive")
    return 8 * BOLTZMANN * kelvin(temp_c) / (3 * gm)


def cascode_transfer(gm_cascode, admittance):
    """Drain current per volt at a cascode's gate, with its source on an admittance to ground."""
    if not gm_cascode > 0:
        raise SimulationError(f"cascode gm of {gm_cascode:g} S is not positive")
    admittance = numpy.asarray(admittance)
    return gm_cascode * admittance / (gm_cascode + admittance)


def referred(density, transfer, gm1):
    """A gate density that reaches the pair's output current through transfer (S), at the input."""
    if not gm1 > 0:
        raise SimulationError(f"gm1 of {gm1:g} S is not positive")
    return numpy.asarray(density, dtype=float) * numpy.abs(numpy.asarray(transfer)) ** 2 / gm1**2


def flicker_coefficient(frequency, density, cox, width, length):
    """KF and ef fitted to a gate-referred flicker density (V^2/Hz) of one device."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 3:
        raise SimulationError("flicker spectrum is too short or ragged")
    if numpy.any(density <= 0):
        raise SimulationError("flicker density is not positive over the band")
    slope, intercept = numpy.polyfit(numpy.log(frequency), numpy.log(density), 1)
    exponent = -slope
    if not 0.5 < exponent < 1.5:
        raise SimulationError(f"flicker density falls as f^-{exponent:.2f}, not near 1/f")
    return math.exp(intercept) * cox * width * length, exponent


def flicker_density(coefficient, exponent, cox, width, length, frequency):
    return coefficient / (cox * width * length * numpy.asarray(frequency, dtype=float) ** exponent)


def flicker_part(frequency, total, thermal, share=0.1):
    """The flicker part of a device's gate-referred density where it is at least share of the total."""
    frequency = numpy.asarray(frequency, dtype=float)
    total = numpy.asarray(total, dtype=float)
    flicker = total - numpy.asarray(thermal, dtype=float)
    keep = flicker >= share * total
    if keep.sum() < 3:
        raise SimulationError("the device's flicker noise stands out of its thermal noise at fewer than 3 points")
    return frequency[keep], flicker[keep]


def integrate(frequency, density, low, high):
    """Integral of a power density (per Hz) from low to high by trapezoids; the points must cover the band."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise SimulationError("noise spectrum is empty or ragged")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise SimulationError("noise frequencies do not increase")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SimulationError(f"noise spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if numpy.any(density < 0):
        raise SimulationError("noise density is negative")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(numpy.trapezoid(density[keep], frequency[keep]))


def output_noise(frequency, closed_loop, groups, low, high):
    """Vrms at the output of each group (input densities in V^2/Hz) through the closed loop, and their total."""
    gain = numpy.abs(numpy.asarray(closed_loop)) ** 2
    shares = {}
    for name, density in groups.items():
        density = numpy.broadcast_to(numpy.asarray(density, dtype=float), gain.shape)
        shares[name] = math.sqrt(integrate(frequency, gain * density, low, high))
    total = math.sqrt(sum(value**2 for value in shares.values()))
    return total, shares


def error_pct(model, reference):
    if not reference > 0:
        raise SimulationError(f"reference noise of {reference:g} is not positive")
    return abs(model - reference) / reference * 100
