import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import unfold  # noqa: E402

FOLDED = "XMN0 MUX EN0 IN0 VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1 ad=0.57p as=1.02p pd=3.76u ps=7.36u"


def test_unfolded_drain_is_twice_the_area():
    line = unfold.unfold(FOLDED)
    assert "ad=1.14p" in line and "pd=6.76u" in line
    assert "as=1.02p" in line and "ps=7.36u" in line


def test_other_lines_are_kept():
    for line in ("XCPAD PAD VSS cparasitic C=10f", "* XMN0 sg13_hv_nmos w=3u ad=0.57p", ".ends"):
        assert unfold.unfold(line) == line


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        unfold.unfold(FOLDED.replace("w=3u", "w=3x"))


def test_wrong_switch_count_fails(tmp_path):
    source = tmp_path / "tg_mux4.spice"
    source.write_text(FOLDED + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "unfold.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def run(tmp_path, text):
    source = tmp_path / "mux.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "unfold.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


EIGHT = ("**.subckt tg_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2\n"
         "*+ ENB3 ENB4 ENB5 ENB6 ENB7 MUX VDD VSS\n")


def test_count_follows_the_inputs(tmp_path):
    assert run(tmp_path, EIGHT + (FOLDED + "\n") * 16).returncode == 0
    assert (tmp_path / "out.spice").read_text().count("ad=1.14p") == 16


def test_eight_inputs_with_four_gates_fail(tmp_path):
    done = run(tmp_path, EIGHT + (FOLDED + "\n") * 8)
    assert done.returncode != 0 and "16 expected" in done.stderr
