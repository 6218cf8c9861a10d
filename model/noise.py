"""Output noise of the channel: the buffer's own input noise plus the thermal noise of the source, the pad's
rppd and the switch, all through the closed loop.

    Sout(f) = |H(f)|^2 (Sbuffer(f) + 4 k T (Rsource + Rrppd + Rswitch))
    vout = sqrt(integral of Sout from 20 Hz to 20 kHz)
"""

import numpy

from .spice import SimulationError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def thermal_density(resistance_ohm, temp_c):
    """4kTR in V^2/Hz."""
    if resistance_ohm < 0:
        raise SimulationError(f"resistance of {resistance_ohm:g} Ohm is negative")
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance_ohm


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


def output_noise(frequency, output_density, input_density, resistance_ohm, temp_c, low, high):
    """Model output noise in Vrms, from the buffer's .noise run (densities in V/sqrt(Hz)) and the resistors."""
    output_density = numpy.asarray(output_density, dtype=float)
    input_density = numpy.asarray(input_density, dtype=float)
    if numpy.any(input_density <= 0):
        raise SimulationError("input-referred noise density is not positive")
    closed_loop = (output_density / input_density) ** 2
    total = closed_loop * (input_density**2 + thermal_density(resistance_ohm, temp_c))
    return float(numpy.sqrt(integrate(frequency, total, low, high)))


def error_pct(model, reference):
    if not reference > 0:
        raise SimulationError(f"reference noise of {reference:g} is not positive")
    return abs(model - reference) / reference * 100
