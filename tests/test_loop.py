import math

import numpy
import pytest

import loop
import wrdata
from bench_scripts import CASES, run, write_table

FREQUENCY = numpy.logspace(-1, 9, 2001)


def response(gain=1e5, poles=(10.0, 3e6, 30e6), zeros=()):
    """Loop gain in dB and phase in degrees of gain * prod(1 + s/z) / prod(1 + s/p)."""
    s = 1j * FREQUENCY
    value = gain * numpy.ones_like(s)
    for zero in zeros:
        value *= 1 + s / zero
    for pole in poles:
        value /= 1 + s / pole
    return FREQUENCY, 20 * numpy.log10(numpy.abs(value)), numpy.degrees(numpy.angle(value))


def exact(gain=1e5, poles=(10.0, 3e6, 30e6)):
    """Unity crossing, its phase margin, the -180 deg crossing and its gain margin, by root finding."""
    magnitude = lambda f: gain / math.prod(math.hypot(1, f / p) for p in poles)
    lag = lambda f: sum(math.degrees(math.atan(f / p)) for p in poles)
    unity = bisect(lambda f: magnitude(f) - 1)
    turn = bisect(lambda f: 180 - lag(f))
    return unity, 180 - lag(unity), turn, -20 * math.log10(magnitude(turn))


def bisect(function, low=1.0, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return low


def test_three_pole_known_answer():
    unity, crossings, dc_gain = loop.margins(*response())
    hertz, phase_margin, turn, gain_margin = exact()
    assert len(unity) == 1 and len(crossings) == 1
    assert unity[0][0] == pytest.approx(hertz, rel=0.01)
    assert unity[0][1] == pytest.approx(phase_margin, abs=0.3)
    assert crossings[0][0] == pytest.approx(turn, rel=0.01)
    assert crossings[0][1] == pytest.approx(gain_margin, abs=0.1)
    assert dc_gain == pytest.approx(100, abs=0.01)


def test_gain_doubled_costs_six_db_of_margin():
    _, crossings, _ = loop.margins(*response())
    _, doubled, _ = loop.margins(*response(gain=2e5))
    assert doubled[0][1] == pytest.approx(crossings[0][1] - 20 * math.log10(2), abs=0.05)


def test_every_unity_crossing_counts():
    # a resonance at 5 MHz with a Q of 10 lifts the loop back through unity above its first crossing
    s = 1j * FREQUENCY / 5e6
    value = 1e5 / (1 + 1j * FREQUENCY / 10.0) / (1 + s / 10 + s * s)
    unity, _, _ = loop.margins(FREQUENCY, 20 * numpy.log10(numpy.abs(value)), numpy.degrees(numpy.angle(value)))
    assert len(unity) == 3
    assert unity[0][1] == pytest.approx(90, abs=2)
    assert min(margin for _, margin in unity[1:]) < 0


def test_margin_beyond_a_turn_is_negative():
    frequency, gain_db, phase_deg = response(gain=1e5, poles=(10.0, 1e5, 2e5, 3e5))
    unity, crossings, _ = loop.margins(frequency, gain_db, phase_deg)
    assert unity[0][1] < 0
    assert crossings[0][1] < 0


def test_inverted_or_flat_loop_fails():
    frequency, gain_db, phase_deg = response()
    with pytest.raises(wrdata.BadData, match="not near 0"):
        loop.margins(frequency, gain_db, phase_deg + 180)
    with pytest.raises(wrdata.BadData, match="never crosses"):
        loop.margins(frequency, gain_db + 300, phase_deg)
    with pytest.raises(wrdata.BadData, match="below 0 dB"):
        loop.margins(frequency, gain_db - 300, phase_deg)
    two_pole = response(poles=(10.0, 3e6))
    with pytest.raises(wrdata.BadData, match="never reaches -180"):
        loop.margins(*two_pole)
    with pytest.raises(wrdata.BadData, match="does not increase"):
        loop.margins(frequency[::-1], gain_db, phase_deg)


def write_levels(folder, levels=loop.LEVELS, gains=None):
    for index, level in enumerate(levels):
        frequency, gain_db, phase_deg = response(gain=(gains or {}).get(level, 1e5))
        write_table(folder / f"loop_{level}.txt", {"frequency": frequency, "loop_db": gain_db, "loop_deg": phase_deg})


def test_script_takes_the_worst_level_in_either_order(tmp_path):
    write_levels(tmp_path, gains={"1.15": 2e5})
    code, low_worst, _ = run("loop.py", tmp_path)
    assert code == 0
    write_levels(tmp_path, gains={"2.15": 2e5})
    code, high_worst, _ = run("loop.py", tmp_path)
    assert code == 0
    _, phase_margin, _, gain_margin = exact()
    for figures in (low_worst, high_worst):
        assert figures["gm_db"] == pytest.approx(gain_margin - 20 * math.log10(2), abs=0.1)
        assert figures["pm_deg"] < phase_margin
        assert figures["pm_every_deg"] == pytest.approx(figures["pm_deg"])
    assert low_worst["gm_db"] == pytest.approx(high_worst["gm_db"], abs=1e-6)
    assert low_worst["gbw_mhz"] == pytest.approx(exact()[0] / 1e6, rel=0.01)


def test_missing_level_fails(tmp_path):
    write_levels(tmp_path, levels=("1.15", "1.65"))
    code, figures, output = run("loop.py", tmp_path)
    assert code != 0 and not figures
    assert "loop_2.15.txt" in output


def test_garbled_table_fails(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "loop_1.65.txt").write_text((CASES / "loop_garbled.txt").read_text())
    code, figures, _ = run("loop.py", tmp_path)
    assert code != 0 and not figures
