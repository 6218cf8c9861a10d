import math

import numpy
import pytest

import thd
import wrdata
from bench_scripts import run, write_table


def tone(h2_db=-98.0, h3_db=-110.0, amplitude=0.5, periods=5, points=20001, jitter=False, phase=0.3):
    time = numpy.linspace(1e-3, 1e-3 + periods * 1e-3, points)
    if jitter:
        # uneven steps, as the solver takes them
        time[1:-1] += numpy.random.default_rng(1).uniform(-0.2, 0.2, points - 2) * (time[1] - time[0])
    angle = 2 * math.pi * 1e3 * time
    out = 1.65 + amplitude * numpy.sin(angle + phase)
    out += amplitude * 10 ** (h2_db / 20) * numpy.sin(2 * angle + 1.0)
    out += amplitude * 10 ** (h3_db / 20) * numpy.sin(3 * angle + 2.0)
    source = 1.65 + 0.5 * numpy.sin(angle)
    return {"time": list(time), "v(out)": list(out), "v(source0)": list(source)}


def test_known_harmonics():
    figures = thd.measure(tone())
    assert figures["h2_db"] == pytest.approx(-98.0, abs=0.05)
    assert figures["h3_db"] == pytest.approx(-110.0, abs=0.05)
    expected = 10 * math.log10(10 ** (-9.8) + 10 ** (-11.0))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)
    assert figures["fundamental_v"] == pytest.approx(0.5, rel=1e-6)


def test_uneven_time_steps_read_the_same():
    figures = thd.measure(tone(jitter=True))
    assert figures["h2_db"] == pytest.approx(-98.0, abs=0.1)


def test_twice_the_second_harmonic_reads_6_db_more():
    single = thd.measure(tone(h2_db=-98.0))["h2_db"]
    double = thd.measure(tone(h2_db=-98.0 + 20 * math.log10(2)))["h2_db"]
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_swapped_harmonics_are_told_apart():
    figures = thd.measure(tone(h2_db=-110.0, h3_db=-98.0))
    assert figures["h2_db"] == pytest.approx(-110.0, abs=0.05)
    assert figures["h3_db"] == pytest.approx(-98.0, abs=0.05)


def test_run_shorter_than_the_periods_fails():
    with pytest.raises(wrdata.BadData, match="periods"):
        thd.measure(tone(periods=3, points=12001))


def test_wrong_tone_fails():
    with pytest.raises(wrdata.BadData, match="not 0.5 V"):
        thd.measure(tone(amplitude=0.25))


def test_missing_output_column_fails():
    columns = tone()
    del columns["v(out)"]
    with pytest.raises(wrdata.BadData, match="no column"):
        thd.measure(columns)


def test_script_prints_the_figures(tmp_path):
    write_table(tmp_path / "thd.txt", tone())
    code, figures, _ = run("thd.py", tmp_path)
    assert code == 0
    assert figures["h2_db"] == pytest.approx(-98.0, abs=0.05)


def test_garbled_table_fails(tmp_path):
    write_table(tmp_path / "thd.txt", tone())
    text = (tmp_path / "thd.txt").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "thd.txt").write_text("\n".join(text) + "\n")
    code, figures, output = run("thd.py", tmp_path)
    assert code == 1
    assert not figures
    assert "not a number" in output


def test_missing_table_fails(tmp_path):
    code, figures, output = run("thd.py", tmp_path)
    assert code == 1
    assert "no such file" in output
