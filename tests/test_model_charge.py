import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import charge  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def pulse(area, baseline=7e-12, sign=1.0):
    """A triangle of the given charge 100 ns wide after the switch at 30 us, on a steady leak."""
    time = numpy.linspace(0, 60e-6, 60001)
    height = 2 * area / 100e-9
    shape = numpy.clip(1 - numpy.abs(time - 30.05e-6) / 50e-9, 0, None)
    return time, baseline + sign * height * shape


def test_known_charge_on_a_steady_leak():
    time, current = pulse(130e-15)
    assert charge.kicked_charge(time, current, 30e-6, 60e-6, 55e-6) == pytest.approx(130e-15, rel=1e-3)


def test_twice_the_charge_is_caught():
    single = charge.kicked_charge(*pulse(65e-15), 30e-6, 60e-6, 55e-6)
    double = charge.kicked_charge(*pulse(130e-15), 30e-6, 60e-6, 55e-6)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_swapped_sign_reads_negative():
    time, current = pulse(130e-15, sign=-1.0)
    assert charge.kicked_charge(time, current, 30e-6, 60e-6, 55e-6) == pytest.approx(-130e-15, rel=1e-3)


def test_leak_alone_reads_zero():
    time = numpy.linspace(0, 60e-6, 60001)
    assert abs(charge.kicked_charge(time, numpy.full_like(time, 1e-9), 30e-6, 60e-6, 55e-6)) < 1e-20


def test_window_beyond_the_run_fails():
    time, current = pulse(130e-15)
    with pytest.raises(SimulationError, match="not inside"):
        charge.kicked_charge(time, current, 30e-6, 90e-6, 85e-6)


def test_time_out_of_order_fails():
    time, current = pulse(130e-15)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(SimulationError, match="increase"):
        charge.kicked_charge(time, current, 30e-6, 60e-6, 55e-6)


class Card:
    """A hand card: Cj 1 fF/um2, Cjsw and the gate edge 0.1 fF/um, no grading unless asked."""

    def __init__(self, grading=0.0, gate=1e-10):
        self.cj = 1e-3
        self.cjsw = 1e-10
        self.cjgate = gate
        self.built_in = {"bottom": 0.7, "sidewall": 0.7, "gate": 0.7}
        self.grading = {"bottom": grading, "sidewall": grading, "gate": grading}
        self.cox = 5e-3
        self.overlap_per_width = 2e-10


def test_fold_geometry_of_one_finger_pair():
    area, perimeter = charge.folded_drain(6e-6)
    assert area == pytest.approx(3e-6 * 0.38e-6)
    assert perimeter == pytest.approx(2 * (3e-6 + 0.38e-6))


def test_junction_of_one_finger_pair_against_a_hand_value():
    # (W/2)E Cj + 2(W/2 + E) Cjsw with W = 6 um: 1.14 um2 x 1 fF/um2 + 6.76 um x 0.1 fF/um = 1.816 fF
    area, perimeter = charge.folded_drain(6e-6)
    parts = charge.junction_capacitance(Card(), area, perimeter, 6e-6)
    assert sum(parts.values()) == pytest.approx(1.816e-15, rel=1e-9)
    # a 1 V step on an ungraded junction carries C dV
    assert charge.drain_charge(Card(), 6e-6, 1.15, 2.15) == pytest.approx(1.816e-15, rel=1e-9)


def test_unfolded_against_folded_formula():
    # the fold saves (W/2)E Cj + W Cjsw: 1.14 fF + 0.6 fF for W = 6 um
    folded = charge.drain_charge(Card(), 6e-6, 1.15, 2.15)
    unfolded = charge.drain_charge(Card(), 6e-6, 1.15, 2.15, folded=False)
    assert unfolded == pytest.approx(2.28e-15 + 1.276e-15, rel=1e-9)
    assert unfolded - folded == pytest.approx(1.14e-15 + 0.6e-15, rel=1e-9)


def test_gate_edge_takes_its_own_capacitance():
    area, perimeter = charge.folded_drain(6e-6)
    parts = charge.junction_capacitance(Card(gate=0.0), area, perimeter, 6e-6)
    assert parts["gate"] == 0
    assert parts["sidewall"] == pytest.approx(2 * 0.38e-6 * 1e-10)


def test_graded_junction_charge_against_a_hand_value():
    # C0 Vbi / (1 - P) ((1 + V2/Vbi)^(1 - P) - (1 + V1/Vbi)^(1 - P)) with C0 1 fF, Vbi 0.7 V, P 0.5
    expected = 1e-15 * 0.7 / 0.5 * ((1 + 2.15 / 0.7) ** 0.5 - (1 + 1.15 / 0.7) ** 0.5)
    assert charge.graded_charge(1e-15, 0.7, 0.5, 1.15, 2.15) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.5917e-15, rel=1e-3)


def test_graded_charge_changes_sign_with_the_step():
    up = charge.graded_charge(1e-15, 0.7, 0.3, 1.15, 2.15)
    down = charge.graded_charge(1e-15, 0.7, 0.3, 2.15, 1.15)
    assert up > 0
    assert down == pytest.approx(-up, rel=1e-12)


def test_forward_junction_fails():
    with pytest.raises(SimulationError, match="forward"):
        charge.graded_charge(1e-15, 0.7, 0.3, -1.0, 1.0)


def test_buffer_charge_against_the_hand_check():
    # 45 fF gate-bulk and 18 fF gate-drain over 1 V, 79 fF over a 0.19 V rise of VGS, 10 fF of wire
    assert charge.buffer_charge(45e-15, 18e-15, 79e-15, 10e-15, 1.0, 0.19, 1.0) == pytest.approx(88.01e-15, rel=1e-9)


def test_drain_that_follows_the_gate_takes_no_gate_drain_charge():
    held = charge.buffer_charge(45e-15, 18e-15, 79e-15, 10e-15, 1.0, 0.19, 1.0)
    following = charge.buffer_charge(45e-15, 18e-15, 79e-15, 10e-15, 1.0, 0.19, 0.0)
    assert held - following == pytest.approx(18e-15, rel=1e-9)


def test_buffer_charge_of_a_falling_step_is_negative():
    assert charge.buffer_charge(45e-15, 18e-15, 79e-15, 10e-15, -1.0, -0.19, -1.0) == pytest.approx(-88.01e-15, rel=1e-9)


def test_negative_capacitance_fails():
    with pytest.raises(SimulationError, match="negative"):
        charge.buffer_charge(45e-15, -18e-15, 79e-15, 10e-15, 1.0, 0.19, 1.0)


def test_channel_charge_against_a_hand_value():
    # 5 fF/um2 x 6 um x 0.4 um x 1 V = 12 fC, and none below threshold
    assert charge.channel_charge(Card(), 6e-6, 0.4e-6, 1.0) == pytest.approx(12e-15, rel=1e-12)
    assert charge.channel_charge(Card(), 6e-6, 0.4e-6, -0.2) == 0


def test_switch_charge_signs():
    card = Card()
    nmos, pmos = (card, 3e-6, 0.45e-6), (card, 6e-6, 0.4e-6)
    # the gate edges alone: 3.3 V x 0.2 fF/um x (6 - 3) um
    edges = charge.switch_charge(3.3, nmos, pmos, (0.0, 0.0), (0.0, 0.0))
    assert edges == pytest.approx(1.98e-15, rel=1e-9)
    # a new PMOS channel draws holes from the source, a new NMOS channel electrons
    holes = charge.switch_charge(3.3, nmos, pmos, (0.0, 0.0), (0.0, 1.0))
    electrons = charge.switch_charge(3.3, nmos, pmos, (0.0, 0.0), (1.0, 0.0))
    assert holes - edges == pytest.approx(12e-15, rel=1e-9)
    assert electrons - edges == pytest.approx(-6.75e-15, rel=1e-9)
    # the old switch leaves half its channel on MUX
    old = charge.switch_charge(3.3, nmos, pmos, (0.0, 1.0), (0.0, 0.0))
    assert old - edges == pytest.approx(-6e-15, rel=1e-9)
