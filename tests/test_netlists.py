"""What the sign-off of kind models leaves to the project: corners, transistor-level blocks, simulated figures."""

import re
import tomllib
from pathlib import Path

import pytest

from spice_numbers import number

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ["pad_clamp", "pad_series", "tg_mux4", "sel_decoder", "buffer_opamp", "bias_mirror"]
CELLS = CHANNEL + ["tg_mux8", "sel_decoder8"]
DRAWN = ["pad_clamp", "pad_series", "tg_mux4", "tg_mux8", "sel_decoder", "sel_decoder8", "buffer_opamp", "bias_mirror"]
SWITCHES = {"tg_mux4": 8, "tg_mux8": 16}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "cap_cmim", "cparasitic"}
FOLD_E = 0.38e-6


def devices(text):
    """(name, nodes, model, parameters) of each element line of a flattened-free netlist."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*." or words[0].lower() == ".end":
            continue
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append((words[0], positional[1:-1], positional[-1].lower(), parameters))
    return found


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    return path.read_text()


def test_corners_are_the_specification_ones():
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / "padmux.limits.toml").read_text())["corner"]}
    assert (corners["tt"]["process"], corners["tt"]["vdd"], corners["tt"]["temp"]) == ("tt", 3.3, 27)
    assert (corners["slow"]["process"], corners["slow"]["vdd"], corners["slow"]["temp"]) == ("ss", 3.0, -20)
    assert (corners["fast"]["process"], corners["fast"]["vdd"], corners["fast"]["temp"]) == ("ff", 3.6, 85)
    assert {corners["slow"][part] for part in ("res", "cap")} == {"wcs"}
    assert {corners["fast"][part] for part in ("res", "cap")} == {"bcs"}


@pytest.mark.parametrize("cell", CELLS)
def test_cells_hold_only_kit_devices(cell):
    text = netlist(cell)
    assert re.search(rf"(?m)^\*\*\.subckt {cell} ", text)
    for name, _, model, _ in devices(text):
        assert name[0].upper() == "X", f"{cell}: {name} is a primitive element, not a kit device"
        assert model in KIT_DEVICES, f"{cell}: {name} is a {model}"


@pytest.mark.parametrize("cell", CELLS)
def test_wire_loads_only_where_no_layout(cell):
    loads = [name for name, _, model, _ in devices(netlist(cell)) if model == "cparasitic"]
    if cell in DRAWN:
        assert not loads, f"{cell} is drawn, so its extraction carries its wiring: drop {loads}"
    else:
        assert loads, f"{cell} is not drawn and needs estimated wire loads"


@pytest.mark.parametrize("cell", SWITCHES)
def test_switches_are_folded(cell):
    # the switches are the devices between MUX and a pad under a channel's enable; the dummies are not
    switches = [device for device in devices(netlist(cell)) if device[2].startswith("sg13_hv_")
                and re.fullmatch(r"ENB?\d+", device[1][1]) and "MUX" in (device[1][0], device[1][2])]
    assert len(switches) == SWITCHES[cell]
    for name, (drain, _, source, _), _, parameters in switches:
        assert drain == "MUX" and source.startswith("IN"), f"{name}: the shared drain must be MUX"
        assert parameters["ng"] == "2", f"{name}: a fold is two fingers"
        half = number(parameters["w"]) / 2
        assert number(parameters["ad"]) == pytest.approx(half * FOLD_E, rel=1e-3)
        assert number(parameters["pd"]) == pytest.approx(2 * (half + FOLD_E), rel=1e-3)
        assert number(parameters["as"]) > number(parameters["ad"])


def test_top_level_uses_only_the_cells():
    text = (ROOT / "netlist" / "padmux.spice").read_text()
    routes = [device for device in devices(text) if device[2] == "cparasitic"]
    expected = {("MUX", "VSS"), ("VBN", "VSS"), ("NONE", "VSS"), ("NONEB", "VSS")}
    expected |= {(f"{net}{k}", "VSS") for net in ("PROT", "EN", "ENB") for k in range(4)}
    assert {tuple(nodes) for _, nodes, _, _ in routes} >= expected
    instances = [device for device in devices(text) if device[2] != "cparasitic"]
    assert {model for _, _, model, _ in instances} == set(CHANNEL)
    assert not any("m" in parameters for _, _, _, parameters in instances)
    counts = {cell: sum(model == cell for _, _, model, _ in instances) for cell in CHANNEL}
    assert counts == {"pad_clamp": 4, "pad_series": 4, "tg_mux4": 1, "sel_decoder": 1, "buffer_opamp": 1, "bias_mirror": 1}


def test_benches_are_simulations():
    config = tomllib.loads((ROOT / "signoff" / "padmux.toml").read_text())
    commands = {"rules": "layout/rules.py", "logic": "benches/logic.py", "flow": "flow/report.py"}
    for bench in config["bench"]:
        if bench["name"] in commands:
            assert commands[bench["name"]] in bench["command"] and "no_corners" in bench
            continue

        # the model simulates every leaf cell at each corner
        if bench["name"] == "model":
            assert sorted(bench["cell"]) == sorted(config["library"]["cells"])
            assert "no_corners" not in bench
            continue

        assert "command" not in bench, f"{bench['name']} must be a deck"
        deck = (ROOT / bench["deck"]).read_text()
        assert re.search(r"(?im)^\s*\.?(tran|ac|noise|dc|op|run)\b", deck), f"{bench['name']} runs no analysis"
        assert not re.search(r"(?im)^\s*\.(temp|lib)\b", deck), f"{bench['name']} sets its own temperature or models"
