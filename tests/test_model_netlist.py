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
