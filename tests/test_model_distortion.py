import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import distortion  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def quadratic(amplitude, a2, points=4096):
    x = amplitude * numpy.sin(2 * math.pi * numpy.arange(points) / points)
    return x + a2 * x**2


def test_second_harmonic_of_a_quadratic():
    amplitude, a2 = 0.5, 1e-3
    harmonics = distortion.harmonics(quadratic(amplitude, a2))
    assert harmonics[0] == pytest.approx(amplitude, rel=1e-9)
    assert harmonics[1] / harmonics[0] == pytest.approx(a2 * amplitude / 2, rel=1e-6)
    assert distortion.thd_db(quadratic(amplitude, a2)) == pytest.approx(20 * math.log10(a2 * amplitude / 2), abs=1e-6)


def test_twice_the_nonlinearity_reads_6_db_more():
    single = distortion.thd_db(quadratic(0.5, 1e-3))
    double = distortion.thd_db(quadratic(0.5, 2e-3))
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_third_harmonic_of_a_cubic():
    amplitude, a3 = 0.5, 1e-3
    x = amplitude * numpy.sin(2 * math.pi * numpy.arange(4096) / 4096)
    harmonics = distortion.harmonics(x + a3 * x**3)
    assert harmonics[2] / harmonics[0] == pytest.approx(a3 * amplitude**2 / 4, rel=1e-3)


def test_pure_tone_fails():
    with pytest.raises(SimulationError, match="no harmonic"):
        distortion.thd_db(quadratic(0.5, 0.0))


def test_too_few_samples_fail():
    with pytest.raises(SimulationError):
        distortion.thd_db(quadratic(0.5, 1e-3, points=16))


def constant(value):
    return lambda level: numpy.full_like(numpy.asarray(level, dtype=float), value)


def test_charging_current_makes_the_mux_lag_the_source():
    source, slope = distortion.tone(1.65, 0.5, 1e3, points=400)
    output = distortion.channel_output(
        source, slope, 10e3, constant(1e-12), constant(0.0), constant(2e3), constant(0.5e-12), lambda v: v
    )
    # RC = 10k * 1p + 2k * 0.5p = 11 ns, so the output is the source 11 ns late
    delay = 11e-9
    assert numpy.allclose(output, source - delay * slope, rtol=0, atol=1e-15)
    # at the rising zero crossing the lagging output sits below the source
    assert output[0] < source[0]


def test_pad_current_drops_across_the_source():
    source, slope = distortion.tone(1.65, 0.5, 1e3, points=400)
    output = distortion.channel_output(
        source, slope, 10e3, constant(0.0), constant(1e-9), constant(2e3), constant(0.0), lambda v: v
    )
    assert numpy.allclose(source - output, 10e-6, rtol=1e-9)


def test_buffer_transfer_applies_to_the_mux_node():
    source, slope = distortion.tone(1.65, 0.5, 1e3)
    output = distortion.channel_output(
        source, slope, 0.0, constant(0.0), constant(0.0), constant(0.0), constant(0.0), lambda v: v + 1e-3 * (v - 1.65) ** 2
    )
    assert distortion.thd_db(output) == pytest.approx(20 * math.log10(1e-3 * 0.5 / 2), abs=1e-3)


def test_falling_transfer_fails():
    level = numpy.linspace(1.0, 2.3, 131)
    with pytest.raises(SimulationError, match="monotonically"):
        distortion.transfer_function(level, 3.3 - level)


def test_short_sweep_fails_the_smoothing_fit():
    with pytest.raises(SimulationError):
        distortion.smooth([1.0, 1.5, 2.0], [0.0, 0.0, 0.0])


def test_level_dependent_lag_against_a_hand_value():
    # vout = v - tau(v) dv/dt with tau = tau0 + tau1 (v - 1.65): H2 / H1 = tau1 A w / 2
    amplitude, frequency, tau0, tau1 = 0.5, 1e3, 150e-9, -8e-9
    source, slope = distortion.tone(1.65, amplitude, frequency)
    output = distortion.channel_output(
        source,
        slope,
        0.0,
        constant(0.0),
        constant(0.0),
        constant(0.0),
        constant(0.0),
        lambda v: v,
        lambda v: tau0 + tau1 * (v - 1.65),
    )
    harmonics = distortion.harmonics(output)
    expected = abs(tau1) * amplitude * 2 * math.pi * frequency / 2
    assert harmonics[1] / harmonics[0] == pytest.approx(expected, rel=1e-6)
    assert distortion.thd_db(output) == pytest.approx(20 * math.log10(expected), abs=1e-4)
    assert expected == pytest.approx(1.2566e-5, rel=1e-4)


def test_lag_harmonic_grows_20_db_a_decade():
    def thd(frequency):
        source, slope = distortion.tone(1.65, 0.5, frequency)
        output = distortion.channel_output(
            source, slope, 0.0, constant(0.0), constant(0.0), constant(0.0), constant(0.0), lambda v: v,
            lambda v: 150e-9 - 8e-9 * (v - 1.65),
        )
        return distortion.thd_db(output)

    assert thd(10e3) - thd(1e3) == pytest.approx(20.0, abs=1e-3)


def test_constant_lag_adds_no_harmonic():
    source, slope = distortion.tone(1.65, 0.5, 1e3)
    output = distortion.channel_output(
        source, slope, 0.0, constant(0.0), constant(0.0), constant(0.0), constant(0.0), lambda v: v, constant(150e-9)
    )
    with pytest.raises(SimulationError, match="no harmonic"):
        distortion.thd_db(output)


def test_lag_from_the_closed_loop_phase():
    # a one-pole follower of 1 MHz lags by 1 / (2 pi 1 MHz) = 159.2 ns
    frequency = 1e3
    closed = 1 / (1 + 1j * frequency / 1e6)
    assert distortion.lag(numpy.array([closed]), frequency)[0] == pytest.approx(159.155e-9, rel=1e-5)
    faster = 1 / (1 + 1j * frequency / 2e6)
    assert distortion.lag(numpy.array([faster]), frequency)[0] == pytest.approx(159.155e-9 / 2, rel=1e-5)


def test_lag_of_an_inverting_or_dead_loop_fails():
    with pytest.raises(SimulationError, match="unity"):
        distortion.lag(numpy.array([-1.0 + 0j]), 1e3)
    with pytest.raises(SimulationError, match="unity"):
        distortion.lag(numpy.array([0.01 + 0j]), 1e3)
