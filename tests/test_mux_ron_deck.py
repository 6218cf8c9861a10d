import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mux_ron_deck", ROOT / "benches" / "mux_ron_deck.py")
mux_ron_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mux_ron_deck)


@pytest.mark.parametrize("channels, cell", [(4, "tg_mux4"), (8, "tg_mux8")])
def test_deck_matches_its_generator(channels, cell):
    assert (ROOT / "benches" / f"{cell}_ron.sp").read_text() == mux_ron_deck.deck(channels)


@pytest.mark.parametrize("channels", [4, 8])
def test_every_pad_has_its_series_stage(channels):
    deck = mux_ron_deck.deck(channels)
    assert len(re.findall(r"^xseries\d+ pad(\d+) in\1 vdd 0 pad_series$", deck, re.MULTILINE)) == channels


@pytest.mark.parametrize("channels", [4, 8])
def test_decoder_selects_channel_zero(channels):
    deck = mux_ron_deck.deck(channels)
    decoder = next(line for line in deck.splitlines() if line.startswith("xdecoder "))
    bits = channels.bit_length() - 1
    assert decoder.split()[1:1 + bits] == ["0"] * bits
    assert decoder.split()[-1] == mux_ron_deck.CELLS[channels][1]


@pytest.mark.parametrize("name", ["pad_series", "buffer_opamp", "bias_mirror", "sel_decoder"])
def test_wrapper_ports_match_the_schematic(name):
    netlist = ROOT / "build" / "xschem" / f"{name}.spice"
    schematic = next(line for line in netlist.read_text().splitlines() if line.startswith(f"**.subckt {name} "))
    wrapper = next(line for line in mux_ron_deck.deck(4).splitlines() if line.startswith(f".subckt {name} "))
    assert wrapper.split()[1:] == schematic.split()[1:]
