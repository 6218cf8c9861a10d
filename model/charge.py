"""Charge kicked back into the new pad's source by a channel switch from V1 to V2.

    Q = Qmux + Qbuffer + Qswitch
    Qmux = sum over the drains on MUX of the junction charge from V1 to V2 + (Coverlap + Croute) (V2 - V1)
    drain junction per finger pair: (W/2)E Cj + 2(W/2 + E) Cjsw, unfolded W E Cj + 2(W + E) Cjsw
    Qbuffer = (Cgb + Cwire)(V2 - V1) + Cgd dVGD + Cgs dVGS
    Qswitch = Qp(V2) - Qn(V2) - (Qp(V1) - Qn(V1)) / 2 + VDD (Cov,p Wp - Cov,n Wn)

The junction capacitance falls with reverse bias as Cj0 (1 + V/Vbi)^-P, so its charge over the step is
the integral of that. The cascodes hold the input pair's drains, so VGD follows nearly the whole step,
while VGS rises only by the body effect on the tail node. The gate edges of the old and new switch
cancel on MUX, because the four gates are alike, and leave the new switch's overlap on its pad side.
The old switch leaves half its channel on MUX.
"""

import numpy

from .spice import SimulationError

DIFFUSION_LENGTH_M = 0.38e-6


def folded_drain(width, length=DIFFUSION_LENGTH_M):
    """Area and perimeter of the drain that two fingers of width/2 share."""
    return (width / 2) * length, 2 * (width / 2 + length)


def unfolded_drain(width, length=DIFFUSION_LENGTH_M):
    return width * length, 2 * (width + length)


def graded_charge(capacitance, built_in, grading, low, high):
    """Charge in C on a junction of zero-bias capacitance C0 as its reverse bias goes from low to high."""
    if not built_in > 0 or not 0 <= grading < 1:
        raise SimulationError(f"junction of Vbi {built_in:g} V and grading {grading:g} is not physical")
    if low <= -built_in or high <= -built_in:
        raise SimulationError("junction forward beyond its built-in voltage")
    exponent = 1 - grading
    return capacitance * built_in / exponent * ((1 + high / built_in) ** exponent - (1 + low / built_in) ** exponent)


def junction_capacitance(card, area, perimeter, gate_edge):
    """Zero-bias capacitance of a drain: bottom, isolation sidewall and gate-edge sidewall."""
    if area < 0 or perimeter < gate_edge or gate_edge < 0:
        raise SimulationError(f"drain of {area:g} m2 and {perimeter:g} m with {gate_edge:g} m of gate edge")
    return {
        "bottom": area * card.cj,
        "sidewall": (perimeter - gate_edge) * card.cjsw,
        "gate": gate_edge * card.cjgate,
    }


def junction_charge(card, area, perimeter, gate_edge, low, high):
    parts = junction_capacitance(card, area, perimeter, gate_edge)
    return sum(graded_charge(parts[key], card.built_in[key], card.grading[key], low, high) for key in parts)


def drain_charge(card, width, reverse_low, reverse_high, folded=True):
    """Junction charge of one switch device's drain on MUX, folded or unfolded."""
    area, perimeter = (folded_drain if folded else unfolded_drain)(width)
    return junction_charge(card, area, perimeter, width, reverse_low, reverse_high)


def channel_charge(card, width, length, overdrive):
    """Inversion charge Cox W L (VGS - VT) of an on device, zero below threshold."""
    return card.cox * width * length * max(overdrive, 0.0)


def switch_charge(vdd, nmos, pmos, old_overdrive, new_overdrive):
    """Qswitch; nmos and pmos are (card, W, L), the overdrives (n, p) at V1 for the old switch and V2 for the new."""
    (card_n, width_n, length_n), (card_p, width_p, length_p) = nmos, pmos

    def channel(overdrive):
        return channel_charge(card_p, width_p, length_p, overdrive[1]) - channel_charge(
            card_n, width_n, length_n, overdrive[0]
        )

    edge = vdd * (card_p.overlap_per_width * width_p - card_n.overlap_per_width * width_n)
    return channel(new_overdrive) - channel(old_overdrive) / 2 + edge


def buffer_charge(gate_bulk_f, gate_drain_f, gate_source_f, wire_f, step_v, gate_source_rise_v, gate_drain_rise_v):
    """Net charge into the input devices' gates once OUT has settled."""
    for name, value in (("Cgb", gate_bulk_f), ("Cgd", gate_drain_f), ("Cgs", gate_source_f), ("wire", wire_f)):
        if value < 0:
            raise SimulationError(f"{name} of {value:g} F is negative")
    return (gate_bulk_f + wire_f) * step_v + gate_drain_f * gate_drain_rise_v + gate_source_f * gate_source_rise_v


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
