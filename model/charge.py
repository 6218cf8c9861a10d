"""Charge kicked back into the new pad's source by a channel switch.

    Q = integral over the switch window of (i - i_settled) dt

with the settled current taken over the last part of the window, because the pad's leakage moves with
the selection. The buffer's part is the same integral of the current into its input.
"""

import numpy

from .spice import SimulationError


def kicked_charge(time, current, start, stop, settled_from):
    """Charge in C delivered from start to stop, less the current settled from settled_from to stop."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if len(time) != len(current) or len(time) < 3:
        raise SimulationError("current waveform is empty or ragged")
    if numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("time does not increase")
    if not time[0] <= start < settled_from < stop <= time[-1] * (1 + 1e-9):
        raise SimulationError(f"window {start:g} to {stop:g} s is not inside the run of {time[0]:g} to {time[-1]:g} s")
    window = (time >= start) & (time <= stop)
    tail = (time >= settled_from) & (time <= stop)
    if window.sum() < 3 or tail.sum() < 2:
        raise SimulationError("too few points in the kick-back window")
    settled = numpy.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    delivered = numpy.trapezoid(current[window], time[window])
    return float(delivered - settled * (time[window][-1] - time[window][0]))
