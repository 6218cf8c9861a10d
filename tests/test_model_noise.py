import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402
from model.spice import SimulationError  # noqa: E402

BAND = (20.0, 20e3)


def grid(points_per_decade=50):
    decades = math.log10(BAND[1] / BAND[0])
    return numpy.logspace(math.log10(BAND[0]), math.log10(BAND[1]), int(decades * points_per_decade) + 1)


def test_white_density_against_4ktr_times_bandwidth():
    frequency = grid()
    density = numpy.full_like(frequency, noise.thermal_density(1e3, 27))
    expected = 4 * 1.380649e-23 * 300.15 * 1e3 * (BAND[1] - BAND[0])
    assert noise.integrate(frequency, density, *BAND) == pytest.approx(expected, rel=1e-9)


def test_thermal_density_of_one_kilohm():
    # 4 nV/sqrt(Hz) for 1 kOhm near room temperature
    assert math.sqrt(noise.thermal_density(1e3, 17)) == pytest.approx(4.0e-9, rel=0.01)


def test_flicker_density_integrates_to_a_logarithm():
    frequency = grid(200)
    density = 1e-12 / frequency
    assert noise.integrate(frequency, density, *BAND) == pytest.approx(1e-12 * math.log(1000), rel=1e-4)


def test_output_noise_adds_resistors_through_the_loop():
    frequency = grid()
    buffer_in = numpy.full_like(frequency, 10e-9)
    gain = numpy.full_like(frequency, 1.0)
    alone = noise.output_noise(frequency, gain * buffer_in, buffer_in, 0.0, 27, *BAND)
    with_source = noise.output_noise(frequency, gain * buffer_in, buffer_in, 2e3, 27, *BAND)
    bandwidth = BAND[1] - BAND[0]
    assert alone == pytest.approx(10e-9 * math.sqrt(bandwidth), rel=1e-9)
    expected = math.sqrt((100e-18 + noise.thermal_density(2e3, 27)) * bandwidth)
    assert with_source == pytest.approx(expected, rel=1e-9)


def test_closed_loop_gain_of_two_doubles_the_noise():
    frequency = grid()
    buffer_in = numpy.full_like(frequency, 10e-9)
    unity = noise.output_noise(frequency, buffer_in, buffer_in, 1e3, 27, *BAND)
    double = noise.output_noise(frequency, 2 * buffer_in, buffer_in, 1e3, 27, *BAND)
    assert double == pytest.approx(2 * unity, rel=1e-9)


def test_error_in_both_orders():
    assert noise.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert noise.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert noise.error_pct(20.0, 10.0) == pytest.approx(100.0)


def test_spectrum_short_of_the_band_fails():
    frequency = numpy.logspace(2, 4, 50)
    with pytest.raises(SimulationError, match="not 20"):
        noise.integrate(frequency, numpy.ones_like(frequency), *BAND)


def test_negative_density_fails():
    frequency = grid()
    density = numpy.full_like(frequency, 1e-17)
    density[10] = -1e-17
    with pytest.raises(SimulationError, match="negative"):
        noise.integrate(frequency, density, *BAND)


def test_frequencies_out_of_order_fail():
    frequency = grid()[::-1]
    with pytest.raises(SimulationError, match="increase"):
        noise.integrate(frequency, numpy.ones_like(frequency), *BAND)


def test_zero_reference_fails():
    with pytest.raises(SimulationError):
        noise.error_pct(10.0, 0.0)
