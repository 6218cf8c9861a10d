import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import netlist  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BUFFER = (CASES / "model_buffer_units.spice").read_text()


def names(group):
    return sorted(group.names())


def test_roles_of_the_cascoded_buffer():
    roles = netlist.buffer_roles(BUFFER)
    assert names(roles["pair_inverting"]) == ["xm1a", "xm1b", "xm1c", "xm1d"]
    assert names(roles["pair_input"]) == ["xm2a", "xm2b", "xm2c", "xm2d"]
    assert names(roles["cascode_inverting"]) == ["xmc1a", "xmc1b"]
    assert names(roles["cascode_input"]) == ["xmc2a", "xmc2b"]
    assert names(roles["cascode_sink_inverting"]) == ["xms1a", "xms1b"]
    assert names(roles["cascode_sink_input"]) == ["xms2a", "xms2b"]
    assert names(roles["diode"]) == ["xm3a", "xm3b"]
    assert names(roles["mirror"]) == ["xm4a", "xm4b"]
    assert names(roles["second"]) == ["xm6"]
    assert names(roles["tail"]) == ["xm5a", "xm5b", "xm5c", "xm5d"]
    assert names(roles["sink"]) == ["xm7a", "xm7b", "xm7c", "xm7d", "xm7e"]
    assert sorted(device.name for device in roles["cascode_bias"]) == ["xmda", "xmdb", "xmpb", "xmpd", "xms3"]


def test_units_add_their_widths():
    roles = netlist.buffer_roles(BUFFER)
    assert roles["pair_input"].width == pytest.approx(48e-6)
    assert roles["pair_input"].length == pytest.approx(1.5e-6)
    assert roles["diode"].width == pytest.approx(30e-6)
    assert roles["cascode_sink_input"].width == pytest.approx(4e-6)
    assert roles["sink"].width == pytest.approx(10e-6)
    assert roles["pair_input"].unit.size() == "w=1.2e-05 l=1.5e-06"


def test_a_device_split_later_keeps_its_width():
    split = BUFFER.replace(
        "XM6 OUT X VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1",
        "XM6a OUT X VDD VDD sg13_hv_pmos w=10u l=1.5u ng=1 m=1\n"
        "XM6b OUT X VDD VDD sg13_hv_pmos w=10u l=1.5u ng=1 m=1\n"
        "XM6c OUT X VDD VDD sg13_hv_pmos w=10u l=1.5u ng=1 m=1",
    )
    second = netlist.buffer_roles(split)["second"]
    assert names(second) == ["xm6a", "xm6b", "xm6c"]
    assert second.width == pytest.approx(30e-6)


def test_inner_node_names_do_not_matter():
    renamed = BUFFER
    for old, new in (("N1", "a_7#"), ("X", "a_8#"), ("C1", "a_9#"), ("C2", "a_10#"), ("TAIL", "a_11#"), ("VCN", "a_12#")):
        renamed = re.sub(rf"(?<= ){old}(?= )", new, renamed)
    roles = netlist.buffer_roles(renamed)
    assert names(roles["cascode_input"]) == ["xmc2a", "xmc2b"]
    assert names(roles["mirror"]) == ["xm4a", "xm4b"]
    assert roles["compensation"].node == "A_10#"


def test_dummy_is_left_out():
    dummy = BUFFER.replace(".ends buffer_opamp", "XMX1 C2 VSS C2 VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1\n.ends buffer_opamp")
    roles = netlist.buffer_roles(dummy)
    assert names(roles["cascode_sink_input"]) == ["xms2a", "xms2b"]


def test_device_of_no_role_fails():
    stray = BUFFER.replace(".ends buffer_opamp", "XSTRAY OUT INP VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends buffer_opamp")
    with pytest.raises(SimulationError, match="no role for xstray"):
        netlist.buffer_roles(stray)


def test_units_of_unequal_length_fail():
    uneven = BUFFER.replace("XM2d C2 INP TAIL VSS sg13_hv_nmos w=12u l=1.5u", "XM2d C2 INP TAIL VSS sg13_hv_nmos w=12u l=2u")
    roles = netlist.buffer_roles(uneven)
    with pytest.raises(SimulationError, match="differ in length"):
        roles["pair_input"].length
    assert roles["pair_inverting"].length == pytest.approx(1.5e-6)


def test_buffer_without_cascode_sinks_fails():
    bare = "\n".join(line for line in BUFFER.splitlines() if not line.startswith("XMS1"))
    with pytest.raises(SimulationError, match="no cascode sink on the inverting side"):
        netlist.buffer_roles(bare)


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError, match="no subcircuit buffer_opamp"):
        netlist.buffer_roles(BUFFER.replace("buffer_opamp", "other"))


def test_compensation_lands_on_the_cascode_source():
    compensation = netlist.buffer_roles(BUFFER)["compensation"]
    assert compensation.node == "C2"
    assert compensation.lines == ["cap_cmim w=36.0e-6 l=36.0e-6 m=1"]


def test_compensation_split_in_two_keeps_both_units():
    split = BUFFER.replace(
        "XCC C2 OUT cap_cmim w=36.0e-6 l=36.0e-6 m=1",
        "XCCa C2 OUT cap_cmim w=36.0e-6 l=18.0e-6 m=1\nXCCb OUT C2 cap_cmim w=36.0e-6 l=18.0e-6 m=1",
    )
    compensation = netlist.Compensation(split)
    assert compensation.node == "C2"
    assert len(compensation.lines) == 2


def test_second_capacitor_elsewhere_fails():
    doubled = BUFFER.replace(".ends buffer_opamp", "XCD X OUT cap_cmim w=10e-6 l=10e-6 m=1\n.ends buffer_opamp")
    with pytest.raises(SimulationError, match="not all between OUT"):
        netlist.buffer_roles(doubled)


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


def test_drain_and_source_written_either_way():
    swapped = BUFFER.replace("XM6 OUT X VDD VDD", "XM6 VDD X OUT VDD").replace("XMC2a X VCN C2 VSS", "XMC2a C2 VCN X VSS")
    roles = netlist.buffer_roles(swapped)
    assert names(roles["second"]) == ["xm6"]
    assert roles["second"].node("drain") == "OUT"
    assert names(roles["cascode_input"]) == ["xmc2a", "xmc2b"]
    assert roles["cascode_input"].node("source") == "C2"


def test_extracted_capacitors_count_except_to_nodes_that_move():
    extracted = OPAMP.replace(".ends", "Cw0 INN INP 2f\nCw1 INP VSS 8f\nCw2 c2 INP 1.5f\nCw3 INP INP 5f\n.ends", 1)
    assert netlist.wire_capacitance(extracted, "buffer_opamp", "INP") == pytest.approx(21.5e-15)
    assert netlist.wire_capacitance(extracted, "buffer_opamp", "inp", moving=("INN",)) == pytest.approx(19.5e-15)
    assert netlist.wire_capacitance(extracted, "buffer_opamp", "INP", moving=("INN", "C2")) == pytest.approx(18e-15)


EIGHT = Path(__file__).resolve().parents[1] / "netlist" / "padmux8.spice"


def test_four_input_channel_read_from_its_netlist():
    four = netlist.Channel()
    assert (four.name, four.pads, four.bits, four.mux) == ("padmux", 4, 2, "tg_mux4")
    assert four.pins() == "pad0 pad1 pad2 pad3 s0 s1"
    assert four.route() == pytest.approx(20e-15)


def test_eight_input_channel_read_from_its_netlist():
    eight = netlist.Channel(EIGHT)
    assert (eight.name, eight.pads, eight.bits, eight.mux) == ("padmux8", 8, 3, "tg_mux8")
    assert eight.pins() == "pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2"


def write_channel(tmp_path, text):
    path = tmp_path / "channel.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("PAD6 PAD7 S0", "PAD7 PAD6 S0", "out of order"),
        ("PAD6 PAD7 S0 S1 S2", "PAD6 PAD7 S0 S1", "8 pads for 2 select pins"),
        ("xmux ", "xswitches ", "no xmux"),
        ("ENB7 NONE NONEB MUX VDD VSS tg_mux8", "ENB7 MUX VDD VSS tg_mux8", "not a mux of 8 channels"),
    ],
)
def test_garbled_channel_fails(tmp_path, old, new, message):
    text = EIGHT.read_text()
    assert old in text
    with pytest.raises(SimulationError, match=message):
        netlist.Channel(write_channel(tmp_path, text.replace(old, new, 1)))


def test_missing_channel_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        netlist.Channel(tmp_path / "padmux8.spice")
