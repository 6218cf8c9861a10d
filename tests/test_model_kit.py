import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import kit  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CORNERS = """\
.LIB mos_tt
  .param sg13g2_hv_nmos_toxo   = 1.0000
  .param sg13g2_hv_nmos_cjorbot= 1.0000
  .include sg13g2_moshv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_hv_nmos_toxo   = 1.0400
  .param sg13g2_hv_nmos_cjorbot= 1.0800
  .include sg13g2_moshv_mod.lib
.ENDL mos_ss
"""

CARD = """\
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'                                         epsroxo       =  3.9
+ toxovo        =  7.4256e-09   lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.00085856*sg13g2_hv_nmos_cjorbot'
+ cjorsti       =  2.4557e-11   cjorgat       =  1.3846e-11   vbirbot       =  0.74373
+ vbirsti       =  1.597        vbirgat       =  0.6629       pbot          =  0.27424
+ psti          =  0.16571      pgat          =  0.1451
"""


def write_kit(folder, card=CARD):
    lines = []
    for line in CORNERS.splitlines():
        lines.append(line)
        if "_nmos_" in line:
            lines.append(line.replace("_nmos_", "_pmos_"))
    (folder / "cornerMOShv.lib").write_text("\n".join(lines) + "\n")
    (folder / "sg13g2_moshv_parm.lib").write_text(card + card.replace("nmos", "pmos"))
    header = folder / "header.spice"
    return header


def test_corner_scales_the_card(tmp_path):
    header = write_kit(tmp_path)
    header.write_text(f"* ss\n.lib {tmp_path}/cornerMOShv.lib mos_ss\n.temp -20\n")
    card = kit.cards(header)["nmos"]
    assert card.cj == pytest.approx(0.00085856 * 1.08)
    assert card.cox == pytest.approx(8.8541878128e-12 * 3.9 / (7.4256e-09 * 1.04))
    header.write_text(f"* tt\n.lib {tmp_path}/cornerMOShv.lib mos_tt\n")
    assert kit.cards(header)["nmos"].cj == pytest.approx(0.00085856)


def test_overlap_follows_pre_layout(tmp_path):
    header = write_kit(tmp_path)
    header.write_text(f".lib {tmp_path}/cornerMOShv.lib mos_tt\n")
    drawn = kit.cards(header, pre_layout=1.0)["nmos"].overlap_per_width
    extracted = kit.cards(header, pre_layout=0.0)["nmos"].overlap_per_width
    assert drawn / extracted == pytest.approx(6.3866e-08 / 5.3866e-08)


def test_header_without_the_hv_library_fails(tmp_path):
    header = write_kit(tmp_path)
    header.write_text(".temp 27\n")
    with pytest.raises(SimulationError, match="no cornerMOShv"):
        kit.cards(header)


def test_unknown_section_fails(tmp_path):
    header = write_kit(tmp_path)
    header.write_text(f".lib {tmp_path}/cornerMOShv.lib mos_sf\n")
    with pytest.raises(SimulationError, match="no section mos_sf"):
        kit.cards(header)


def test_card_missing_a_junction_value_fails(tmp_path):
    header = write_kit(tmp_path, CARD.replace("cjorsti       =  2.4557e-11", ""))
    header.write_text(f".lib {tmp_path}/cornerMOShv.lib mos_tt\n")
    with pytest.raises(SimulationError, match="no cjorsti"):
        kit.cards(header)


def test_expression_with_an_unknown_name_fails():
    with pytest.raises(SimulationError, match="unknown name"):
        kit.evaluate("0.00085856*sg13g2_hv_nmos_cjorbot", {})
    with pytest.raises(SimulationError, match="unknown name"):
        kit.evaluate("__import__('os')", {})
