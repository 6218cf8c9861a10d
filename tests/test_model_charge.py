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
