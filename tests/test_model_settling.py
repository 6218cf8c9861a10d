import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import settling  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def test_first_order_step_settles_in_tau_ln_one_over_window():
    tau = 1e-6
    time = numpy.linspace(0, 20e-6, 200001)
    response = 1 - numpy.exp(-time / tau)
    assert settling.settle_time(time, response, 1.0, 1e-3) == pytest.approx(tau * math.log(1000), rel=1e-4)


def test_twice_the_time_constant_is_caught():
    time = numpy.linspace(0, 40e-6, 400001)
    fast = settling.settle_time(time, 1 - numpy.exp(-time / 1e-6), 1.0, 1e-3)
    slow = settling.settle_time(time, 1 - numpy.exp(-time / 2e-6), 1.0, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=1e-4)


def test_falling_step_settles_alike():
    time = numpy.linspace(0, 20e-6, 200001)
    response = numpy.exp(-time / 1e-6)
    assert settling.settle_time(time, response, 0.0, 1e-3) == pytest.approx(1e-6 * math.log(1000), rel=1e-4)


def test_unsettled_response_fails():
    time = numpy.linspace(0, 2e-6, 2001)
    with pytest.raises(SimulationError, match="not settled"):
        settling.settle_time(time, 1 - numpy.exp(-time / 1e-6), 1.0, 1e-3)


def test_rising_slew_is_the_first_stage_alone():
    # 4 uA / 8 pF = 0.5 V/us, however small the sink
    assert settling.rising_slew_rate(4e-6, 8e-12) == pytest.approx(0.5e6)


def test_falling_slew_takes_the_smaller_in_both_orders():
    # tail-limited: 4 uA / 8 pF = 0.5 V/us against 10 uA / 13 pF
    assert settling.falling_slew_rate(4e-6, 10e-6, 8e-12, 5e-12) == pytest.approx(0.5e6)
    # sink-limited: 4 uA / 1 pF = 4 V/us against 3 uA / 6 pF = 0.5 V/us
    assert settling.falling_slew_rate(4e-6, 3e-6, 1e-12, 5e-12) == pytest.approx(0.5e6)


def test_sink_at_the_limit_of_review_finding_9():
    # Cc = CL = 5 pF and an 8 uA sink equal Itail (1 + CL/Cc) with 4 uA: both limits are 0.8 V/us
    assert settling.falling_slew_rate(4e-6, 8e-6, 5e-12, 5e-12) == pytest.approx(0.8e6)
    assert settling.falling_slew_rate(4e-6, 6e-6, 5e-12, 5e-12) == pytest.approx(0.6e6)


def test_slew_rate_of_a_negative_current_fails():
    with pytest.raises(SimulationError):
        settling.falling_slew_rate(-4e-6, 10e-6, 8e-12, 5e-12)
    with pytest.raises(SimulationError):
        settling.rising_slew_rate(4e-6, 0.0)


def test_sink_slew_takes_cl_and_cc():
    # 5 uA into 5 pF and 1.95 pF: 0.7194 V/us, below 4 uA / 1.95 pF = 2.05 V/us, so the sink limits
    assert settling.sink_slew_rate(5e-6, 1.95e-12, 5e-12) == pytest.approx(0.7194e6, rel=1e-4)
    assert settling.falling_slew_rate(4e-6, 5e-6, 1.95e-12, 5e-12) == pytest.approx(0.7194e6, rel=1e-4)
    assert settling.rising_slew_rate(4e-6, 1.95e-12) == pytest.approx(2.0513e6, rel=1e-4)


SHAPE = {"gain": 5e5, "pole1_hz": 8.0, "pair_hz": 13e6, "pair_q": 1.0, "pole3_hz": 7e6, "zero_hz": 5.5e6}


def loop(frequency, shape=SHAPE):
    parameters = [math.log10(shape[key]) for key in ("gain", "pole1_hz", "pair_hz")]
    parameters += [shape["pair_q"], math.log10(shape["pole3_hz"]), math.log10(shape["zero_hz"])]
    return settling.loop_model(parameters, frequency)


def test_crossover_of_a_one_pole_loop():
    frequency = numpy.logspace(0, 8, 321)
    one_pole = 1e5 / (1 + 1j * frequency / 10.0)
    assert settling.crossover(frequency, one_pole) == pytest.approx(1e6, rel=1e-3)


def test_loop_that_never_crosses_fails():
    frequency = numpy.logspace(0, 8, 321)
    with pytest.raises(SimulationError, match="never crosses"):
        settling.crossover(frequency, numpy.full(len(frequency), 10.0 + 0j))


def test_loop_fit_recovers_the_pole_pair_and_the_zero():
    frequency = numpy.logspace(0, 8, 321)
    data = loop(frequency)
    shape = settling.fit_loop(frequency, data, settling.crossover(frequency, data))
    assert shape["fit_error"] < 1e-6
    for key in ("gain", "pole1_hz", "pair_hz", "pair_q", "pole3_hz", "zero_hz"):
        assert shape[key] == pytest.approx(SHAPE[key], rel=1e-3)


def test_loop_fit_tells_a_peaking_pair_apart():
    frequency = numpy.logspace(0, 8, 321)
    data = loop(frequency, {**SHAPE, "pair_q": 2.0})
    assert settling.fit_loop(frequency, data, settling.crossover(frequency, data))["pair_q"] == pytest.approx(2.0, rel=1e-3)


def one_pole_shape(gbw_hz):
    # poles and a zero far above leave a first-order closed loop of tau = 1 / (2 pi GBW)
    far = 1e12
    return {"gain": 1e6, "pole1_hz": gbw_hz / 1e6, "pair_hz": far, "pair_q": 0.5, "pole3_hz": far, "zero_hz": far, "gbw_hz": gbw_hz}


def test_linear_settling_of_a_first_order_loop():
    tau = 1 / (2 * math.pi * 1e6)
    total, slew, linear = settling.settling(1e-2, 1e-3, 1e12, one_pole_shape(1e6))
    assert slew == 0
    assert linear == pytest.approx(tau * math.log(10), rel=1e-3)


def test_slew_then_linear():
    rate = 0.5e6
    gbw = 1e6
    edge = rate / (2 * math.pi * gbw)
    total, slew, linear = settling.settling(1.0, 1e-3, rate, one_pole_shape(gbw))
    assert slew == pytest.approx((1.0 - edge) / rate, rel=1e-6)
    assert linear == pytest.approx(math.log(edge / 1e-3) / (2 * math.pi * gbw), rel=1e-3)
    assert total == pytest.approx(slew + linear)
    halved = settling.settling(1.0, 1e-3, rate / 2, one_pole_shape(gbw))[1]
    assert halved > 1.9 * slew


def test_slow_tail_sets_the_settling_time():
    # a fast loop leaves the tail alone: 4 mV falling with 0.3 us crosses 1 mV after 0.3 ln 4 us
    total, slew, linear = settling.settling(1e-2, 1e-3, 1e12, one_pole_shape(100e6), (4e-3, 0.3e-6))
    assert linear == pytest.approx(0.3e-6 * math.log(4), rel=2e-3)
    doubled = settling.settling(1e-2, 1e-3, 1e12, one_pole_shape(100e6), (8e-3, 0.3e-6))[2]
    assert doubled - linear == pytest.approx(0.3e-6 * math.log(2), rel=2e-3)


def test_gate_kick_against_a_hand_value():
    # 9.2 fF of gate-drain coupling into a 149 fF gate node, X swinging 0.75 V: 46.3 mV
    assert settling.gate_kick(9.2e-15, 149e-15, 0.75) == pytest.approx(46.31e-3, rel=1e-3)
    assert settling.gate_kick(9.2e-15, 149e-15, -0.75) == pytest.approx(-46.31e-3, rel=1e-3)


def test_coupling_larger_than_the_gate_node_fails():
    with pytest.raises(SimulationError, match="not physical"):
        settling.gate_kick(200e-15, 149e-15, 0.75)


def test_gate_tail_is_the_kick_over_the_ratio_of_time_constants():
    # 46 mV recovering in 0.3 us seen through a loop of 38 ns: 5.83 mV, whichever the kick's sign
    assert settling.gate_tail(46e-3, 0.3e-6, 38e-9) == pytest.approx(5.827e-3, rel=1e-3)
    assert settling.gate_tail(-46e-3, 0.3e-6, 38e-9) == pytest.approx(5.827e-3, rel=1e-3)
    assert settling.gate_tail(46e-3, 0.6e-6, 38e-9) == pytest.approx(5.827e-3 / 2, rel=1e-3)
