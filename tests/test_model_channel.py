import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel, netlist  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "model_buffer_units.spice").read_text()
ROLES = netlist.buffer_roles(CELLS)


def test_operating_point_sums_every_unit():
    lines = channel.point_lines(ROLES)
    terms = " + ".join(f"@n.xbuffer.xm2{unit}.nsg13_hv_nmos[gm]" for unit in "abcd")
    assert f"let pair_input_gm = {terms}" in lines
    assert "echo sink_ids = $&sink_ids" in lines
    assert "let cascode_sink_drain_v = v(xbuffer.c1)" in lines
    assert "let pair_bulk_v = 0" in lines


def test_input_charge_sums_every_unit_on_inp():
    lines = channel.input_lines(ROLES, "low")
    assert "xm2d.nsg13_hv_nmos[cgdol]" in lines
    assert "xm1a" not in lines
    assert "let input_low_vgd = v(inp) - v(xbuffer.c2)" in lines
    assert "let second_gate_low_v = v(xbuffer.x)" in lines


def test_noise_groups_list_each_unit_once():
    groups = channel.noise_groups(CELLS)
    assert len(groups["pair"]) == 8
    assert len(groups["cascode_sink"]) == 4
    assert "xbuffer.xmpb.nsg13_hv_pmos" in groups["cascode_bias"]
    assert groups["bias"] == ["xbias.xmb.nsg13_hv_nmos", "xbias.xmg.nsg13_hv_nmos"]
    listed = [name for names in groups.values() for name in names]
    assert len(listed) == len(set(listed))


def test_one_device_runs_hold_each_unit_at_its_bias():
    bias = {f"cascode_sink_{terminal}_v": value for terminal, value in zip(channel.TERMINALS, (1.71, 0.83, 0.0, 0.0))}
    lines = channel.device_lines("cascode_sink", ROLES["cascode_sink_inverting"].unit, bias)
    assert "vdrain_cascode_sink drain_cascode_sink 0 dc 1.71" in lines
    assert "vgate_cascode_sink gate_cascode_sink 0 dc 0.83 ac 1" in lines
    assert "sg13_hv_nmos w=2e-06 l=4e-06" in lines
    runs = channel.device_runs(ROLES)
    assert [line for line in runs.splitlines() if line.startswith("setplot")] == [f"setplot noise{n}" for n in (1, 3, 5, 7)]


def test_cc_adds_to_the_source_admittance_of_its_own_side_alone():
    values = {"cc_f": 2e-12}
    for side in netlist.SIDES:
        values[f"pair_{side}_gds"] = 30e-9
        values[f"cascode_sink_{side}_gds"] = 20e-9
    admittances = channel.cascode_admittances(CELLS, ROLES, values, [1e3])
    difference = admittances["input"] - admittances["inverting"]
    assert difference.real == pytest.approx(0.0, abs=1e-15)
    assert difference.imag == pytest.approx(2 * math.pi * 1e3 * 2e-12, rel=1e-9)
    assert admittances["inverting"].real == pytest.approx(50e-9)


def write_gate(folder, conductance, capacitance):
    frequency = numpy.logspace(3, 6, 31)
    rows = [f"{f:.6e} {conductance:.6e} {2 * math.pi * f * capacitance:.6e}" for f in frequency]
    (folder / "buffer_cascode_gate_y.txt").write_text("frequency gate_y_re gate_y_im\n" + "\n".join(rows) + "\n")
    return channel.Corner(folder, folder / "header.spice", folder / "cells.spice", 3.3, 27)


def test_gate_admittance_from_its_run(tmp_path):
    corner = write_gate(tmp_path, 0.49e-6, 149e-15)
    conductance, capacitance = channel.cascode_gate_admittance(corner)
    assert conductance == pytest.approx(0.49e-6, rel=1e-5)
    assert capacitance == pytest.approx(149e-15, rel=1e-5)
    assert capacitance / conductance == pytest.approx(0.304e-6, rel=1e-3)


def test_gate_with_no_conductance_fails(tmp_path):
    with pytest.raises(SimulationError, match="no positive conductance"):
        channel.cascode_gate_admittance(write_gate(tmp_path, -0.49e-6, 149e-15))


def test_gate_noise_short_of_the_band_fails(tmp_path):
    frequency = numpy.logspace(2, 4, 21)
    rows = [f"{f:.6e} 1e-6" for f in frequency]
    (tmp_path / "buffer_cascode_gate.txt").write_text("frequency cascode_gate_noise\n" + "\n".join(rows) + "\n")
    corner = channel.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3.3, 27)
    with pytest.raises(SimulationError, match="does not span"):
        channel.cascode_gate_noise(corner, numpy.logspace(math.log10(20), math.log10(20e3), 151))


def buffer_values(sink_a):
    values = {
        "cc_f": 1.95e-12,
        "tail_a": 4e-6,
        "sink_a": sink_a,
        "gm1": 51.2e-6,
        "gm_cascode": 87.6e-6,
        "cascode_gate_s": 0.49e-6,
        "cascode_gate_f": 149e-15,
        "cascode_coupling_f": 9.2e-15,
        "second_gate_low_v": 2.55,
        "cascode_sink_inverting_ids": 2e-6,
        "cascode_sink_input_ids": 2e-6,
    }
    return values


def fast_loop(gbw_hz):
    far = 1e12
    return {"gain": 1e6, "pole1_hz": gbw_hz / 1e6, "pair_hz": far, "pair_q": 0.5, "pole3_hz": far, "zero_hz": far, "gbw_hz": gbw_hz, "fit_error": 0.0}


def test_sink_limited_fall_kicks_the_cascode_gate():
    shapes = {"low": fast_loop(4.2e6), "high": fast_loop(4.2e6)}
    found = channel.settling_figures(buffer_values(5e-6), shapes, 3.3)
    assert found["slew_fall_sink_limited"] == 1
    assert found["slew_fall_v_per_us"] == pytest.approx(5 / 6.95, rel=1e-6)
    assert found["gate_kick_fall_mv"] == pytest.approx(9.2 / 149 * 0.75e3, rel=1e-6)
    assert found["gate_kick_rise_mv"] == 0
    assert found["settle_fall_us"] > found["settle_fall_slew_us"] + 0.3 * math.log(found["gate_tail_fall_mv"])


def test_fall_within_the_sink_is_tail_limited_and_kicks_nothing():
    shapes = {"low": fast_loop(4.2e6), "high": fast_loop(4.2e6)}
    found = channel.settling_figures(buffer_values(40e-6), shapes, 3.3)
    assert found["slew_fall_sink_limited"] == 0
    assert found["slew_fall_v_per_us"] == pytest.approx(found["slew_rise_v_per_us"])
    assert found["gate_kick_fall_mv"] == 0
    assert found["settle_fall_us"] == pytest.approx(found["settle_rise_us"], rel=1e-6)


def test_channel_that_never_settles_fails(tmp_path):
    # OUT rings about the new level and never reaches the selected source
    time = numpy.linspace(0, 90e-6, 9001)
    select = numpy.where((time > 30e-6) & (time < 60e-6), 3.3, 0.0)
    out = numpy.where(select > 0, 2.16, 1.15) + 0.05 * numpy.sin(2 * math.pi * 2e6 * time)
    rows = [f"{t:.6e} 1e-12 0 {v:.6e} {s:.3f} 1.15 2.15" for t, v, s in zip(time, out, select)]
    header = "time source_a buffer_a v(out) v(s0) v(source0) v(source1)\n"
    (tmp_path / "kick.txt").write_text(header + "\n".join(rows) + "\n")
    corner = channel.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3.3, 27)
    with pytest.raises(SimulationError, match="kick.txt: OUT ends at"):
        channel.kick_run(corner)


EIGHT = netlist.Channel(Path(__file__).resolve().parents[1] / "netlist" / "padmux8.spice")


def test_eight_input_mux_holds_seven_channels_off():
    pins = channel.mux_pins(EIGHT, [f"in{pad}" for pad in range(8)], "en0", "enb0").split()
    assert pins[:9] == [f"in{pad}" for pad in range(8)] + ["en0"]
    assert pins[9:16] == ["0"] * 7
    assert pins[16:] == ["enb0"] + ["vdd"] * 7
    four = channel.mux_pins(netlist.Channel(), ["prot", "middle", "middle", "middle"], "vdd", "0")
    assert four == "prot middle middle middle vdd 0 0 0 0 vdd vdd vdd"


def test_eight_input_pads_and_selects():
    lines = channel.pad_lines(EIGHT, 2, 1.65, 1e3).splitlines()
    assert len(lines) == 12
    assert lines[0] == "vsource2 source2 0 dc 1.65"
    assert lines[-1] == "rsource7 source7 pad7 1000.0"
    assert channel.select_lines(EIGHT, 1).splitlines() == [
        "vselect1 select1 0 dc 0", "rselect1 select1 s1 1k", "vselect2 select2 0 dc 0", "rselect2 select2 s2 1k"]
    assert channel.select_lines(netlist.Channel(), 2) == ""
