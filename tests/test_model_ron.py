import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ron  # noqa: E402
from model.spice import SimulationError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# a switch of the shape that the fit assumes, near the mux at typical
KNOWN = (1.2e-3, 0.15, 0.38, 0.26, 0.87e-3, 1.24, 0.03, 0.17, 0.06)


def sweep(parameters=KNOWN, series=496.5, vdd=3.3):
    level = numpy.arange(0.3, 3.0001, 0.05)
    return level, numpy.full_like(level, series), 1 / ron.switch_conductance(parameters, level, vdd)


def test_fit_recovers_a_known_switch():
    level, series, switch = sweep()
    model, error = ron.fit(level, series, switch, 3.3)
    assert error < 1e-3
    assert model.series_ohm == pytest.approx(496.5)
    assert model(1.65) == pytest.approx(496.5 + switch[27], rel=1e-3)


def test_worst_is_the_peak_near_the_crossover():
    level, series, switch = sweep()
    model, _ = ron.fit(level, series, switch, 3.3)
    worst, where = model.worst(0.3, 3.0)
    assert worst == pytest.approx(float(numpy.max(series + switch)), rel=2e-3)
    assert 1.5 < where < 2.8


def test_worst_in_both_orders():
    # only the NMOS: Ron rises with level, worst at the top
    rising = ron.Ron(500.0, (1e-3, 0.5, 0.3, 0.2, 0.0, 1.0, 0.0, 0.0, 0.05), 3.3)
    # only the PMOS: Ron falls with level, worst at the bottom
    falling = ron.Ron(500.0, (0.0, 0.5, 0.3, 0.2, 1e-3, 0.5, 0.1, 0.2, 0.05), 3.3)
    assert rising.worst(0.3, 1.5)[1] == pytest.approx(1.5)
    assert falling.worst(0.3, 1.5)[1] == pytest.approx(0.3)


def test_twice_the_series_resistor_is_caught():
    level, series, switch = sweep()
    single, _ = ron.fit(level, series, switch, 3.3)
    double, _ = ron.fit(level, 2 * series, switch, 3.3)
    assert double(1.65) - single(1.65) == pytest.approx(496.5, rel=1e-3)


def test_negative_resistance_fails():
    level, series, switch = sweep()
    with pytest.raises(SimulationError, match="not positive"):
        ron.fit(level, series, -switch, 3.3)


def test_short_sweep_fails():
    level, series, switch = sweep()
    with pytest.raises(SimulationError, match="too short"):
        ron.fit(level[:5], series[:5], switch[:5], 3.3)


def test_garbled_sweep_fails():
    with pytest.raises(SimulationError, match="not finite"):
        read_table(CASES / "model_ron_garbled.txt", ("level", "resistor_ohm", "switch_ohm"))


def test_ragged_sweep_fails():
    with pytest.raises(SimulationError, match="2 values for 3 columns"):
        read_table(CASES / "model_ron_ragged.txt", ("level", "resistor_ohm", "switch_ohm"))
