import shutil
import subprocess
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def copy_project(tmp_path):
    for name in logic.SOURCES + [bench for bench, _ in logic.BENCHES.values()]:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(root, capsys):
    logic.main(root, root / "run")
    printed = capsys.readouterr().out.splitlines()
    return dict((name, int(value)) for name, value in (line.split(" = ") for line in printed))


# reading the printed counts
def test_count_known_answer():
    text = (CASES / "logic_transcript.txt").read_text()
    assert logic.read_count(text, "failures") == 2


@pytest.mark.parametrize("case", ["logic_stopped.txt", "logic_garbled.txt", "logic_no_checks.txt"])
def test_count_unreadable(case):
    with pytest.raises(logic.BenchError):
        logic.read_count((CASES / case).read_text(), "failures")


def test_count_twice():
    text = (CASES / "logic_transcript.txt").read_text()
    with pytest.raises(logic.BenchError):
        logic.read_count(text + "failures = 0\n", "failures")


# the testbenches on the RTL and on slips of it
def test_clean_rtl(tmp_path, capsys):
    root = copy_project(tmp_path)
    assert figures(root, capsys) == {"failures": 0, "unknown_outputs": 0}


def test_dropped_reset(tmp_path, capsys):
    root = copy_project(tmp_path)
    patch = (CASES / "fault_dropped_reset.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=root, check=True)
    result = figures(root, capsys)
    # ten bits (state, en, enb) unknown after each of the first two resets, and the
    # third reset leaves channel 3 in place of 0, six bits wrong
    assert result["unknown_outputs"] == 26
    assert result["failures"] > 0


def test_swapped_enables_for_one_code(tmp_path, capsys):
    root = copy_project(tmp_path)
    decoder = root / "rtl/sel_decoder.sv"
    decoder.write_text(decoder.read_text().replace("assign en[", "assign decoded["))
    edit(decoder, ");\n", ");\n  logic [3:0] decoded;\n")
    edit(decoder, "  assign enb = ~en;\n",
         "  assign en = decoded[2] ? ~decoded : decoded;\n"
         "  assign enb = decoded[2] ? decoded : ~decoded;\n")
    result = figures(root, capsys)
    # code 2 after each of its eight loads, and held before the edge of the eight loads after them
    assert result["failures"] == 16
    assert result["unknown_outputs"] == 0


def test_register_on_the_wrong_edge(tmp_path, capsys):
    root = copy_project(tmp_path)
    edit(root / "rtl/sel_register.sv", "posedge clk", "negedge clk")
    assert figures(root, capsys)["failures"] > 0


def test_compile_failure_prints_nothing(tmp_path, capsys):
    root = copy_project(tmp_path)
    edit(root / "rtl/sel_register.sv", "endmodule", "")
    with pytest.raises(logic.BenchError):
        logic.main(root, root / "run")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench, top", [("logic_syntax_tb.sv", "logic_syntax_tb"),
                                        ("logic_fatal_tb.sv", "logic_fatal_tb")])
def test_broken_testbench(tmp_path, bench, top):
    root = copy_project(tmp_path)
    shutil.copy(CASES / bench, root / bench)
    with pytest.raises(logic.BenchError):
        logic.simulate(root, bench, top, tmp_path)
