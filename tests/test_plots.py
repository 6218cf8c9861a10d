import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bench_scripts import CASES, write_table

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import plot_injection  # noqa: E402
import plot_noise  # noqa: E402
import plot_psrr  # noqa: E402
import plot_ron  # noqa: E402
import plot_run  # noqa: E402
import plot_settling  # noqa: E402
import plot_stability  # noqa: E402


def write_deck(folder, first_line):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(first_line + "\n.end\n")


# run conditions and netlist


def test_conditions_typical(tmp_path):
    write_deck(tmp_path, "* run at tt, 3.3 V, 85 C")
    assert plot_run.conditions(tmp_path) == {"process": "tt", "vdd": 3.3, "temp": 85.0}
    assert plot_run.describe(tmp_path) == "tt, 3.3 V, 85 C"


def test_conditions_with_passives(tmp_path):
    write_deck(tmp_path, "* run at ss, 3 V, -20 C, res wcs, cap wcs, hbt wcs")
    found = plot_run.conditions(tmp_path)
    assert found["temp"] == -20.0 and found["res"] == "wcs" and found["hbt"] == "wcs"
    assert plot_run.describe(tmp_path) == "ss, 3 V, -20 C, res wcs, cap wcs, hbt wcs"


@pytest.mark.parametrize("line", ["* run at tt, 3.3V, 27 C", "run at tt, 3.3 V, 27 C", "* ron bench", ""])
def test_garbled_conditions_fail(tmp_path, line):
    write_deck(tmp_path, line)
    with pytest.raises(plot_run.BadData):
        plot_run.conditions(tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(plot_run.BadData, match="no such file"):
        plot_run.conditions(tmp_path)


@pytest.mark.parametrize(
    "case, label",
    [
        ("plot_cells_every_extracted.spice", "every cell extracted"),
        ("plot_cells_extracted.spice", "extracted pad_clamp, pad_series, tg_mux4, other cells schematic"),
        ("plot_cells_schematic.spice", "schematic"),
        ("plot_cells_partly_extracted.spice", "extracted tg_mux4, other cells schematic"),
    ],
)
def test_netlist_label(tmp_path, case, label):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert plot_run.netlist(tmp_path) == label


def test_unlabelled_cell_fails(tmp_path):
    shutil.copy(CASES / "plot_cells_garbled.spice", tmp_path / "cells.spice")
    with pytest.raises(plot_run.BadData, match="tg_mux4"):
        plot_run.netlist(tmp_path)


def test_missing_cells_fail(tmp_path):
    with pytest.raises(plot_run.BadData, match="no such file"):
        plot_run.netlist(tmp_path)
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(plot_run.BadData, match="no subcircuit"):
        plot_run.netlist(tmp_path)


# Ron


def ron_sweep(ron_of_level, leak=2e-9, offset=1e-3):
    """The ron bench's sweep: pad levels twice, test current -1 uA then +1 uA, with leakage and offset."""
    level = numpy.tile(numpy.arange(0.3, 3.0001, 0.05), 2)
    test = numpy.repeat([-1e-6, 1e-6], len(level) // 2)
    current = test + leak
    pad = level + 1e-3 * test
    mux = pad - ron_of_level(level) * current - offset
    return level, pad, mux, -current


def test_ron_known_curve():
    level, ron = plot_ron.ron_curve(*ron_sweep(lambda v: 1000 + 500 * v))
    assert len(level) == 55
    assert ron == pytest.approx(1000 + 500 * level, rel=1e-6)


def test_ron_factor_of_two():
    _, ron = plot_ron.ron_curve(*ron_sweep(lambda v: 2 * (1000 + 0 * v)))
    assert ron == pytest.approx(2000, rel=1e-6)


def test_ron_swapped_current_sign_fails():
    level, pad, mux, source_current = ron_sweep(lambda v: 1000 + 0 * v)
    with pytest.raises(plot_run.BadData, match="not positive"):
        plot_ron.ron_curve(level, pad, mux, -source_current)


def test_ron_unequal_halves_fail():
    level, pad, mux, source_current = ron_sweep(lambda v: 1000 + 0 * v)
    with pytest.raises(plot_run.BadData, match="two equal halves"):
        plot_ron.ron_curve(level[:-1], pad[:-1], mux[:-1], source_current[:-1])
    shifted = level.copy()
    shifted[len(level) // 2 :] += 0.05
    with pytest.raises(plot_run.BadData, match="same levels"):
        plot_ron.ron_curve(shifted, pad, mux, source_current)


def test_worst_channel_both_orders():
    level = numpy.linspace(0.3, 3.0, 10)
    low = (level, numpy.full(10, 1500.0))
    high = (level, numpy.where(level > 2, 2300.0, 1400.0))
    assert plot_ron.worst_channel({0: low, 1: high}) == 1
    assert plot_ron.worst_channel({0: high, 1: low}) == 0


def test_ron_table_missing_column_fails(tmp_path):
    level, pad, mux, current = ron_sweep(lambda v: 1000 + 0 * v)
    for channel in range(4):
        columns = {"v-sweep": level, f"v(pad{channel})": pad, "v(xdut.mux)": mux, f"i(vsource{channel})": current}
        if channel == 3:
            del columns["v(xdut.mux)"]
        write_table(tmp_path / f"ron_pad{channel}.txt", columns)
    with pytest.raises(plot_run.BadData, match="no column v"):
        plot_ron.corner_curves(tmp_path)


# loop gain


def two_pole_loop(gain=1e5, first_hz=10.0, second_hz=3e6):
    frequency = numpy.logspace(-1, 8, 361)
    loop = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return frequency, 20 * numpy.log10(abs(loop)), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def exact_crossover(gain=1e5, first_hz=10.0, second_hz=3e6):
    # |L|^2 = 1 is a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz**2 + 1 / second_hz**2
    square = (-b + math.sqrt(b * b + 4 * a * (gain**2 - 1))) / (2 * a)
    hertz = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(hertz / first_hz) + math.atan(hertz / second_hz))
    return hertz, margin


def test_crossover_known_answer():
    hertz, phase, margin = plot_stability.crossover(*two_pole_loop())
    expected_hertz, expected_margin = exact_crossover()
    assert hertz == pytest.approx(expected_hertz, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert phase == pytest.approx(margin - 180)


def test_crossover_factor_of_two():
    hertz, _, margin = plot_stability.crossover(*two_pole_loop(gain=2e5))
    expected_hertz, expected_margin = exact_crossover(gain=2e5)
    assert hertz == pytest.approx(expected_hertz, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert hertz > 1.3 * plot_stability.crossover(*two_pole_loop())[0]


def test_inverted_loop_fails():
    frequency, gain_db, phase_deg = two_pole_loop()
    with pytest.raises(plot_run.BadData, match="not near 0"):
        plot_stability.crossover(frequency, gain_db, phase_deg + 180)


def test_no_crossover_fails():
    frequency, gain_db, phase_deg = two_pole_loop()
    with pytest.raises(plot_run.BadData, match="never falls"):
        plot_stability.crossover(frequency, gain_db + 200, phase_deg)
    with pytest.raises(plot_run.BadData, match="below 0 dB"):
        plot_stability.crossover(frequency, gain_db - 200, phase_deg)


def test_frequency_out_of_order_fails():
    frequency, gain_db, phase_deg = two_pole_loop()
    with pytest.raises(plot_run.BadData, match="does not increase"):
        plot_stability.crossover(frequency[::-1], gain_db, phase_deg)


# noise


def test_white_noise_rms():
    frequency = numpy.logspace(math.log10(20), math.log10(20e3), 16)
    density = numpy.full(16, 10e-9)
    assert plot_noise.integrated_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-9)
    assert plot_noise.integrated_rms(frequency, 2 * density) == pytest.approx(20e-9 * math.sqrt(20e3 - 20), rel=1e-9)


def test_flicker_noise_rms():
    frequency = numpy.logspace(math.log10(20), math.log10(20e3), 7)
    density = 1e-6 / numpy.sqrt(frequency / 20)
    expected = math.sqrt(1e-12 * 20 * math.log(1000))
    assert plot_noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_noise_garbled_fails():
    frequency = numpy.logspace(math.log10(20), math.log10(20e3), 16)
    with pytest.raises(plot_run.BadData, match="does not increase"):
        plot_noise.integrated_rms(frequency[::-1], numpy.full(16, 1e-8))
    with pytest.raises(plot_run.BadData, match="not positive"):
        plot_noise.integrated_rms(frequency, numpy.full(16, -1e-8))


def test_noise_band_checked():
    plot_noise.check_band(numpy.array([20.0, 200.0, 20e3]))
    with pytest.raises(plot_run.BadData, match="not over the band"):
        plot_noise.check_band(numpy.array([20.0, 200.0, 2e3]))
    with pytest.raises(plot_run.BadData, match="not over the band"):
        plot_noise.check_band(numpy.array([2.0, 200.0, 20e3]))


# settling step


def settling_wave(falling_first=False):
    time = numpy.linspace(0, 90e-6, 9001)
    high = (time > 30e-6) & (time < 60e-6)
    if falling_first:
        high = ~high
    select = numpy.where(high, 3.3, 0.0)
    levels = numpy.where(high, 2.15, 1.15)
    return time, levels.copy(), select


def test_rising_step_found():
    time, out, select = settling_wave()
    start, stop, final = plot_settling.rising_step(time, out, select)
    assert start == pytest.approx(30e-6, abs=1e-8)
    assert stop == pytest.approx(60e-6, abs=1e-8)
    assert final == pytest.approx(2.15)


def test_rising_step_after_a_falling_one():
    time, out, select = settling_wave(falling_first=True)
    start, stop, final = plot_settling.rising_step(time, out, select)
    assert start == pytest.approx(60e-6, abs=1e-8)
    assert stop == pytest.approx(90e-6)
    assert final == pytest.approx(2.15)


def test_no_rising_step_fails():
    time, out, select = settling_wave()
    with pytest.raises(plot_run.BadData, match="no rising"):
        plot_settling.rising_step(time, out, numpy.where(time > 30e-6, 0.0, 3.3))


# scripts


@pytest.mark.parametrize("script", ["plot_ron.py", "plot_settling.py", "plot_stability.py", "plot_noise.py", "plot_psrr.py"])
def test_script_fails_on_missing_run(tmp_path, script):
    done = subprocess.run(
        [sys.executable, str(SCRIPTS / script), str(tmp_path / "absent"), str(tmp_path / "out.png")],
        capture_output=True, text=True,
    )
    assert done.returncode == 1, done.stdout + done.stderr
    assert "no such file" in done.stderr
    assert not (tmp_path / "out.png").exists()


# supply rejection


def test_rejection_known_slope():
    frequency = numpy.logspace(1, 7, 121)
    rejection = 120 - 20 * numpy.log10(frequency / 10)
    assert plot_psrr.rejection_at(frequency, rejection, 1e3) == pytest.approx(80, abs=1e-6)
    assert plot_psrr.rejection_at(frequency, rejection, 2e3) == pytest.approx(80 - 20 * math.log10(2), abs=0.01)


def test_rejection_outside_sweep_fails():
    frequency = numpy.logspace(3, 7, 81)
    with pytest.raises(plot_run.BadData, match="outside"):
        plot_psrr.rejection_at(frequency, numpy.zeros_like(frequency), 100)
    with pytest.raises(plot_run.BadData, match="does not increase"):
        plot_psrr.rejection_at(frequency[::-1], numpy.zeros_like(frequency), 1e4)


def test_bench_of_two_cells_both_extracted(tmp_path):
    lines = ["* buffer_opamp, extracted by Magic", ".subckt buffer_opamp INP INN OUT VBN VDD VSS", ".ends",
             "* bias_mirror, extracted by Magic", ".subckt bias_mirror IBIAS VBN VDD VSS", ".ends"]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    assert plot_run.netlist(tmp_path) == "every cell extracted"
    (tmp_path / "cells.spice").write_text("\n".join(lines[:3] + ["* bias_mirror"] + lines[4:]) + "\n")
    assert plot_run.netlist(tmp_path) == "extracted buffer_opamp, other cells schematic"


# charge injection before and after the dummies

SWITCH_LOG = "".join(f"charge_{int(level)}v{round(level * 100) % 100:02d}_fc = {charge}\n"
                     for level, charge in ((0.3, -9.0), (0.6, -7.5), (0.9, -6.0), (1.15, -5.0), (1.65, -1.5),
                                           (2.15, 3.0), (3.0, 9.0)))
CHANGES = """level_v old new time_us old_fc new_fc break_ns peak_mv residual_mv out_mv lag_ns
0.30 0 1 30.005 7.07 -7.22 3.148 -26.39 -20.72 - -
0.30 1 0 61.005 7.20 -7.06 3.301 -26.70 -20.72 - -
1.65 0 1 586.005 0.57 -0.71 4.279 9.92 9.14 0.749 -
1.65 1 0 617.005 0.69 -0.57 4.445 10.06 9.04 0.771 -
"""


def test_switch_curve_known_answer():
    level, charge = plot_injection.switch_curve(SWITCH_LOG)
    assert list(level) == [0.3, 0.6, 0.9, 1.15, 1.65, 2.15, 3.0]
    assert charge[0] == -9.0 and charge[-1] == 9.0


def test_switch_curve_with_few_levels_fails():
    with pytest.raises(plot_run.BadData):
        plot_injection.switch_curve("".join(SWITCH_LOG.splitlines(keepends=True)[:5]))


def test_source_curve_takes_the_largest_magnitude():
    level, charge = plot_injection.source_curve(CHANGES)
    assert list(level) == [0.3, 1.65]
    assert charge[0] == pytest.approx(-7.22) and charge[1] == pytest.approx(-0.71)


def test_source_curve_in_either_order():
    lines = CHANGES.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1], lines[4], lines[3]]) + "\n"
    assert list(plot_injection.source_curve(swapped)[1]) == list(plot_injection.source_curve(CHANGES)[1])


@pytest.mark.parametrize("text", ["", "level old new\n0.3 0 1\n", CHANGES + "0.30 0 1 30.005 x 1.0\n"])
def test_source_curve_garbled_fails(text):
    with pytest.raises(plot_run.BadData):
        plot_injection.source_curve(text)


def test_injection_plot_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPTS / "plot_injection.py"), *[str(tmp_path)] * 4,
                           str(tmp_path / "out.png")], capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr
