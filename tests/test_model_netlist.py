import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import netlist  # noqa: E402
from model.spice import SimulationError  # noqa: E402

BUFFER = """\
.subckt buffer_opamp INP INN OUT VBN VDD VSS
XM1 N1 INN TAIL VSS sg13_hv_nmos w=48u l=1.5u ng=1 m=1
XM5a TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM5b TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7a OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM6a OUT X VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1
XCC NZ OUT cap_cmim w=73.0e-6 l=73.0e-6 m=1
.ends
"""


def test_tail_and_sink_devices():
    tail, sink = netlist.bias_devices(BUFFER)
    assert tail == ["xm5a", "xm5b"]
    assert sink == ["xm7a"]


def test_sink_missing_fails():
    with pytest.raises(SimulationError, match="0 sink"):
        netlist.bias_devices(BUFFER.replace("XM7a OUT VBN", "XM7a OUT X"))


def test_miller_capacitor_line():
    assert netlist.miller_capacitor(BUFFER) == "cap_cmim w=73.0e-6 l=73.0e-6 m=1"


def test_second_miller_capacitor_fails():
    doubled = BUFFER.replace(".ends", "XCD NZ OUT cap_cmim w=10e-6 l=10e-6 m=1\n.ends")
    with pytest.raises(SimulationError, match="2 cap_cmim"):
        netlist.miller_capacitor(doubled)


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError, match="no subcircuit buffer_opamp"):
        netlist.bias_devices(BUFFER.replace("buffer_opamp", "other"))


def test_current_lines_sum_every_device():
    lines = netlist.current_lines(["xm5a", "xm5b"], ["xm7a"])
    assert "let tail_a = @n.xbuffer.xm5a.nsg13_hv_nmos[ids] + @n.xbuffer.xm5b.nsg13_hv_nmos[ids]" in lines
    assert "echo sink_a = $&sink_a" in lines


def test_probes_go_in_front_of_the_buffer_and_the_switch():
    probed = netlist.probed_channel(netlist.CHANNEL.read_text())
    assert "xbuffer MUX_BUFFER OUT OUT VBN VDD VSS buffer_opamp" in probed
    assert "vprobe_buffer MUX MUX_BUFFER 0" in probed
    assert "xmux PROT0_SWITCH PROT1" in probed
    assert "vprobe_switch0 PROT0 PROT0_SWITCH 0" in probed


def test_channel_without_a_buffer_fails():
    text = netlist.CHANNEL.read_text().replace("xbuffer", "xother")
    with pytest.raises(SimulationError, match="no xbuffer"):
        netlist.probed_channel(text)


OPAMP = """\
.subckt buffer_opamp INP INN OUT VBN VDD VSS
XM3 N1 N1 VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1
XM4 X N1 VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1
XM6a OUT X VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1
XM1 N1 INN TAIL VSS sg13_hv_nmos w=48u l=1.5u ng=1 m=1
XM2 X INP TAIL VSS sg13_hv_nmos w=48u l=1.5u ng=1 m=1
XM5a TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7a OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XCI INP VSS cparasitic C=10f
.ends
"""

MUX = """\
.subckt tg_mux4 IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 MUX VDD VSS
X0 MUX EN0 IN0 VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X1 IN0 EN0 MUX VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u pre_layout=0
X2 MUX ENB0 IN0 VDD sg13_hv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.4u pre_layout=0
X3 IN0 ENB0 MUX VDD sg13_hv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.4u pre_layout=0
X4 MUX EN1 IN1 VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
.ends
"""


def test_buffer_roles_by_connection():
    roles = netlist.buffer_roles(OPAMP)
    assert roles["input"].name == "xm2"
    assert roles["inverting"].name == "xm1"
    assert roles["diode"].name == "xm3"
    assert [device.name for device in roles["load"]] == ["xm3", "xm4"]
    assert roles["input"].width == pytest.approx(48e-6)
    assert roles["diode"].size() == "w=3e-05 l=1.5e-06"


def test_buffer_without_its_mirror_fails():
    with pytest.raises(SimulationError, match="0 mirror"):
        netlist.buffer_roles(OPAMP.replace("XM3 N1 N1", "XM3 N1 X").replace("XM4 X N1", "XM4 X X"))


def test_input_wire_load():
    assert netlist.wire_capacitance(OPAMP, "buffer_opamp", "INP") == pytest.approx(10e-15)
    assert netlist.wire_capacitance(OPAMP, "buffer_opamp", "OUT") == 0


def test_switch_fingers_add_up_to_the_schematic_width():
    nmos, pmos, on_mux = netlist.switch_devices(MUX)
    assert [device.name for device in nmos] == ["x0", "x1"]
    widths = netlist.switch_widths(on_mux)
    assert widths[("nmos", "EN0")] == pytest.approx(3e-6)
    assert widths[("pmos", "ENB0")] == pytest.approx(6e-6)
    assert widths[("nmos", "EN1")] == pytest.approx(3e-6)


def test_switch_missing_its_pmos_fails():
    with pytest.raises(SimulationError, match="0 PMOS"):
        netlist.switch_devices(MUX, channel=1)


def test_mixed_pre_layout_fails():
    with pytest.raises(SimulationError, match="mixes"):
        netlist.pre_layout(MUX, "tg_mux4")
    assert netlist.pre_layout(MUX.replace("X4 MUX EN1 IN1 VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1\n", ""), "tg_mux4") == 0
