"""The eight-input channel: its netlist, its decks and its configuration beside the four-input ones."""

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PADS = range(8)
CELLS = ["pad_clamp", "pad_series", "tg_mux8", "sel_decoder8", "buffer_opamp", "bias_mirror"]
# decks of the buffer alone, the same for both channels
SHARED = {"stability": "benches/stability.sp"}


def instances(text):
    """(name, nodes, model) of each instance line."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x":
            found.append((words[0], words[1:-1], words[-1]))
    return found


def generator():
    path = ROOT / "benches" / "padmux8_decks.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def config():
    return tomllib.loads((ROOT / "signoff" / "padmux8.toml").read_text())


def test_netlist_places_eight_pad_chains_and_the_eight_input_cells():
    text = (ROOT / "netlist" / "padmux8.spice").read_text()
    header = re.search(r"(?m)^\.subckt padmux8 (.*)$", text)[1].split()
    assert header == [f"PAD{k}" for k in PADS] + ["S0", "S1", "S2", "OUT", "IBIAS", "VDD", "VSS"]
    found = instances(text)
    cells = [model for _, _, model in found if model != "cparasitic"]
    assert {cell: cells.count(cell) for cell in CELLS} == {
        "pad_clamp": 8, "pad_series": 8, "tg_mux8": 1, "sel_decoder8": 1, "buffer_opamp": 1, "bias_mirror": 1}
    assert len(cells) == 20
    nodes = {name: nodes for name, nodes, _ in found}
    assert nodes["xmux"] == ([f"PROT{k}" for k in PADS] + [f"EN{k}" for k in PADS] + [f"ENB{k}" for k in PADS]
                             + ["NONE", "NONEB", "MUX", "VDD", "VSS"])
    assert nodes["xdecoder"] == (["S0", "S1", "S2"] + [f"EN{k}" for k in PADS] + [f"ENB{k}" for k in PADS]
                                 + ["NONE", "NONEB", "VDD", "VSS"])


def test_netlist_routes_carry_the_four_input_loads():
    four = {tuple(nodes): name for name, nodes, model in instances((ROOT / "netlist" / "padmux.spice").read_text())
            if model == "cparasitic"}
    eight = {tuple(nodes) for _, nodes, model in instances((ROOT / "netlist" / "padmux8.spice").read_text())
             if model == "cparasitic"}
    expected = {("MUX", "VSS"), ("VBN", "VSS"), ("NONE", "VSS"), ("NONEB", "VSS")}
    expected |= {(f"{net}{k}", "VSS") for net in ("PROT", "EN", "ENB") for k in PADS}
    assert eight == expected
    assert set(four) < eight


@pytest.mark.parametrize("name", list(generator().LEVELS))
def test_typed_decks_match_their_generator(name):
    assert (ROOT / "benches" / "padmux8" / f"{name}.sp").read_text() == generator().deck(name)


def test_generator_fails_on_a_deck_it_can_not_widen(tmp_path, monkeypatch):
    module = generator()
    text = (ROOT / "benches" / "supply.sp").read_text().replace("rselect1 select1 s1 1k\n", "")
    (tmp_path / "supply.sp").write_text(text)
    monkeypatch.setattr(module, "BENCHES", tmp_path)
    with pytest.raises(module.DeckError, match="rselect1"):
        module.deck("supply")


def test_every_deck_drives_eight_pads_and_three_select_pins():
    for bench in config()["bench"]:
        if "deck" not in bench or bench["name"] in SHARED:
            continue
        text = (ROOT / bench["deck"]).read_text()
        assert bench["deck"].startswith("benches/padmux8/"), bench["name"]
        assert ".include ../../netlist/padmux8.spice" in text
        pads = re.search(r"(?m)^xdut (.*) padmux8$", text)[1].split()
        assert pads[:11] == [f"pad{k}" for k in PADS] + ["s0", "s1", "s2"]
        for k in PADS:
            assert re.search(rf"(?m)^r\S* \S+ pad{k} 1k$", text), f"{bench['name']}: pad {k} has no 1 kOhm source"
        for bit in range(3):
            assert re.search(rf"(?m)^r\S* \S+ s{bit} 1k$", text), f"{bench['name']}: S{bit} is not driven through 1 kOhm"


def test_configuration_holds_the_eight_input_cells():
    found = config()
    assert found["include"] == "signoff/padmux.limits.toml"
    assert found["library"]["cells"] == CELLS
    assert sorted(cell["name"] for cell in found["cell"]) == sorted(CELLS)
    benches = {bench["name"]: bench for bench in found["bench"]}
    assert sorted(benches["model"]["cell"]) == sorted(CELLS)
    assert "--channel netlist/padmux8.spice" in benches["model"]["command"]
    for name, deck in SHARED.items():
        assert benches[name]["deck"] == deck
    four = {bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "padmux.toml").read_text())["bench"]}
    assert set(benches) - {"switching_halves"} <= four
    typed = {path.stem for path in (ROOT / "benches" / "padmux8").glob("*.sp")}
    assert typed == {name for name, bench in benches.items() if bench.get("deck", "").startswith("benches/padmux8/")}


def test_switching_deck_matches_its_generator():
    path = ROOT / "benches" / "switching_deck.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "padmux8" / "switching.sp").read_text() == module.deck(8)
