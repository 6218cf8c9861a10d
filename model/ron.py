"""On-resistance from pad to mux node: the pad's rppd in series with one switch's NMOS and PMOS in parallel.

Each device is a linear-region conductance beta * Vov / (1 + theta * Vov), with a soft turn-on at the
threshold and a threshold that rises linearly with the source-to-body voltage:

    NMOS  Vov = VDD - vin - (Vtn + an * vin)
    PMOS  Vov = vin - (Vtp + ap * (VDD - vin))
    Ron(vin) = Rseries + 1 / (gn(vin) + gp(vin))
"""

import numpy
from scipy.optimize import least_squares

from .spice import SimulationError

NAMES = ("beta_n", "vt_n", "body_n", "theta_n", "beta_p", "vt_p", "body_p", "theta_p", "softness")
START = (1e-3, 0.7, 0.2, 0.3, 5e-4, 0.7, 0.2, 0.3, 0.05)
LOWER = (0, -1, 0, 0, 0, -1, 0, 0, 0.005)
UPPER = (1, 3, 2, 10, 1, 3, 2, 10, 0.5)


def overdrive(vov, softness):
    return softness * numpy.logaddexp(0.0, vov / softness)


def device(beta, vov, theta, softness):
    x = overdrive(vov, softness)
    return beta * x / (1 + theta * x)


def switch_conductance(parameters, vin, vdd):
    beta_n, vt_n, body_n, theta_n, beta_p, vt_p, body_p, theta_p, softness = parameters
    vin = numpy.asarray(vin, dtype=float)
    g_n = device(beta_n, vdd - vin - (vt_n + body_n * vin), theta_n, softness)
    g_p = device(beta_p, vin - (vt_p + body_p * (vdd - vin)), theta_p, softness)
    return g_n + g_p


class Ron:
    """Fitted Ron(vin) of one channel, the series resistor taken as the mean of the sweep."""

    def __init__(self, series_ohm, parameters, vdd):
        self.series_ohm = series_ohm
        self.parameters = tuple(parameters)
        self.vdd = vdd

    def switch(self, vin):
        return 1.0 / switch_conductance(self.parameters, vin, self.vdd)

    def __call__(self, vin):
        return self.series_ohm + self.switch(vin)

    def worst(self, low, high, points=2701):
        """Largest Ron over low to high and the level where it is."""
        levels = numpy.linspace(low, high, points)
        values = self(levels)
        index = int(numpy.argmax(values))
        return float(values[index]), float(levels[index])


def fit(level, series_ohm, switch_ohm, vdd):
    """Ron fitted to a DC sweep of the pad's resistor and one switch; returns it and the worst relative error."""
    level = numpy.asarray(level, dtype=float)
    series_ohm = numpy.asarray(series_ohm, dtype=float)
    switch_ohm = numpy.asarray(switch_ohm, dtype=float)
    if len(level) < len(START) + 2 or len(level) != len(series_ohm) or len(level) != len(switch_ohm):
        raise SimulationError(f"Ron sweep of {len(level)} points is too short or ragged")
    if numpy.any(series_ohm <= 0) or numpy.any(switch_ohm <= 0):
        raise SimulationError("Ron sweep holds a resistance that is not positive")
    conductance = 1.0 / switch_ohm

    def residual(parameters):
        return switch_conductance(parameters, level, vdd) / conductance - 1.0

    result = least_squares(residual, START, bounds=(LOWER, UPPER), x_scale="jac", max_nfev=20000)
    if not result.success:
        raise SimulationError(f"Ron fit failed: {result.message}")
    model = Ron(float(numpy.mean(series_ohm)), result.x, vdd)
    measured = series_ohm + switch_ohm
    error = float(numpy.max(numpy.abs(model(level) / measured - 1.0)))
    return model, error
