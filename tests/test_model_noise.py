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


def test_white_group_through_unity_gain_is_4ktr_over_the_band():
    frequency = grid()
    total, shares = noise.output_noise(
        frequency, numpy.ones_like(frequency), {"resistors": noise.thermal_density(2e3, 27)}, *BAND
    )
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 2e3 * (BAND[1] - BAND[0]))
    assert total == pytest.approx(expected, rel=1e-9)
    assert shares["resistors"] == pytest.approx(expected, rel=1e-9)


def test_groups_add_in_power_and_a_gain_of_two_doubles_them():
    frequency = grid()
    groups = {"first": 1e-16, "second": 3e-16}
    unity, shares = noise.output_noise(frequency, numpy.ones_like(frequency), groups, *BAND)
    double, _ = noise.output_noise(frequency, numpy.full(len(frequency), 2.0 + 0j), groups, *BAND)
    assert unity == pytest.approx(math.sqrt(4e-16 * (BAND[1] - BAND[0])), rel=1e-9)
    assert shares["second"] == pytest.approx(math.sqrt(3) * shares["first"], rel=1e-9)
    assert double == pytest.approx(2 * unity, rel=1e-9)


def test_a_group_left_out_reads_low():
    frequency = grid()
    groups = {"pair": 1e-16, "load": 1e-16}
    whole, _ = noise.output_noise(frequency, numpy.ones_like(frequency), groups, *BAND)
    part, _ = noise.output_noise(frequency, numpy.ones_like(frequency), {"pair": 1e-16}, *BAND)
    assert noise.error_pct(part, whole) == pytest.approx(100 * (1 - 1 / math.sqrt(2)), rel=1e-6)


def test_pair_thermal_against_a_hand_value():
    # 2 x 8kT/(3 gm) with gm = 50 uS at 300 K: 2 x 8 x 4.1419e-21 / 1.5e-4 = 4.418e-16 V^2/Hz
    assert noise.pair_thermal(50e-6, 26.85) == pytest.approx(4.418e-16, rel=1e-3)
    assert math.sqrt(noise.pair_thermal(50e-6, 26.85)) == pytest.approx(21.02e-9, rel=1e-3)


def test_load_thermal_scales_with_gm3_over_gm1():
    assert noise.load_thermal(50e-6, 35e-6, 27) == pytest.approx(0.7 * noise.pair_thermal(50e-6, 27), rel=1e-12)
    assert noise.load_thermal(50e-6, 70e-6, 27) == pytest.approx(2 * noise.load_thermal(50e-6, 35e-6, 27), rel=1e-12)


def test_twice_the_gm_halves_the_thermal_density():
    assert noise.pair_thermal(100e-6, 27) == pytest.approx(noise.pair_thermal(50e-6, 27) / 2, rel=1e-12)


def test_negative_gm_fails():
    with pytest.raises(SimulationError, match="not positive"):
        noise.pair_thermal(-50e-6, 27)
    with pytest.raises(SimulationError, match="not positive"):
        noise.load_thermal(50e-6, 0.0, 27)


def test_flicker_coefficient_recovers_kf_and_exponent():
    frequency = grid()
    cox, width, length = 4.65e-3, 48e-6, 1.5e-6
    density = 1.6e-24 / (cox * width * length * frequency**1.15)
    coefficient, exponent = noise.flicker_coefficient(frequency, density, cox, width, length)
    assert coefficient == pytest.approx(1.6e-24, rel=1e-6)
    assert exponent == pytest.approx(1.15, rel=1e-6)
    back = noise.flicker_density(coefficient, exponent, cox, width, length, 1e3)
    assert back == pytest.approx(1.6e-24 / (cox * width * length * 1e3**1.15), rel=1e-6)


def test_flicker_of_half_the_area_is_twice_the_density():
    whole = noise.flicker_density(1.6e-24, 1.0, 4.65e-3, 48e-6, 1.5e-6, 1e3)
    half = noise.flicker_density(1.6e-24, 1.0, 4.65e-3, 24e-6, 1.5e-6, 1e3)
    assert half == pytest.approx(2 * whole, rel=1e-12)


def test_flicker_part_drops_the_thermal_floor():
    frequency = grid()
    thermal = numpy.full_like(frequency, 1e-16)
    flicker = 1e-13 / frequency
    kept, part = noise.flicker_part(frequency, flicker + thermal, thermal)
    assert numpy.allclose(part, 1e-13 / kept, rtol=1e-9)
    # flicker stays a tenth of the total up to 9 kHz
    assert 8e3 < kept[-1] <= 9e3


def test_white_only_device_fails_the_flicker_fit():
    frequency = grid()
    thermal = numpy.full_like(frequency, 1e-16)
    with pytest.raises(SimulationError, match="fewer than 3"):
        noise.flicker_part(frequency, thermal * 1.01, thermal)


def test_density_rising_with_frequency_fails_the_flicker_fit():
    frequency = grid()
    with pytest.raises(SimulationError, match="not near 1/f"):
        noise.flicker_coefficient(frequency, 1e-20 * frequency, 4.65e-3, 48e-6, 1.5e-6)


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


def test_cascode_sink_thermal_against_a_hand_value():
    # 2 x 8kT/(3 gm1) x gms/gm1 with gm1 = 50 uS and gms = 17 uS at 300 K: 4.418e-16 x 0.34
    assert noise.load_thermal(50e-6, 17e-6, 26.85) == pytest.approx(1.502e-16, rel=1e-3)


def test_gate_thermal_of_one_device():
    # 8kT/(3 gm) is half the pair's two devices
    assert noise.gate_thermal(50e-6, 27) == pytest.approx(noise.pair_thermal(50e-6, 27) / 2, rel=1e-12)
    with pytest.raises(SimulationError, match="not positive"):
        noise.gate_thermal(0.0, 27)


def test_sink_flicker_is_referred_through_gms_over_gm1_squared():
    # a sink of a third of the pair's gm contributes a ninth of its own gate density
    gate = noise.flicker_density(2e-24, 1.0, 4.65e-3, 4e-6, 4e-6, 1e3)
    assert noise.referred(gate, 17e-6, 51e-6) == pytest.approx(gate / 9, rel=1e-12)
    assert noise.referred(gate, 34e-6, 51e-6) == pytest.approx(4 * noise.referred(gate, 17e-6, 51e-6), rel=1e-12)


def test_cascode_passes_half_when_its_source_admittance_equals_its_gm():
    assert noise.cascode_transfer(80e-6, 80e-6) == pytest.approx(40e-6)
    # a stiff cascode over a high-impedance source passes only the source's admittance
    assert noise.cascode_transfer(80e-6, 0.1e-6) == pytest.approx(0.1e-6, rel=2e-3)


def test_cascode_share_grows_with_cc_on_its_source():
    frequency = numpy.array([1e3, 2e3])
    admittance = 0.1e-6 + 1j * 2 * math.pi * frequency * 2e-12
    transfer = noise.cascode_transfer(80e-6, admittance)
    density = noise.referred(1e-12, transfer, 50e-6)
    # above the corner of gds and Cc the share rises as f^2
    high = 0.1e-6 + 1j * 2 * math.pi * numpy.array([1e5, 2e5]) * 2e-12
    rising = noise.referred(1e-12, noise.cascode_transfer(80e-6, high), 50e-6)
    assert density[1] > density[0]
    assert rising[1] / rising[0] == pytest.approx(4, rel=0.02)


def test_common_gate_noise_cancels_over_equal_sources():
    admittance = 0.1e-6 + 1j * 2 * math.pi * 1e3 * 5e-15
    difference = noise.cascode_transfer(80e-6, admittance) - noise.cascode_transfer(80e-6, admittance)
    assert noise.referred(1e-12, difference, 50e-6) == 0


def test_referred_with_no_pair_gm_fails():
    with pytest.raises(SimulationError, match="gm1"):
        noise.referred(1e-12, 1e-6, 0.0)
