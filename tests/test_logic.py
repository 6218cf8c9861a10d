import shutil
import subprocess
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def copy_project(tmp_path):
    for name in logic.SOURCES + logic.Select(8).sources + [logic.PATH] + [bench for bench, _ in logic.BENCHES.values()]:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(root, capsys, channels=4):
    logic.main(root, root / "run", logic.Select(channels))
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


def test_clean_rtl_eight(tmp_path, capsys):
    root = copy_project(tmp_path)
    assert figures(root, capsys, 8) == {"failures": 0, "unknown_outputs": 0}


def test_dropped_reset_eight(tmp_path, capsys):
    root = copy_project(tmp_path)
    patch = (CASES / "fault_dropped_reset8.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=root, check=True)
    result = figures(root, capsys, 8)
    # nineteen bits (state, en, enb) unknown after each of the first two resets, and the
    # third reset leaves channel 7 in place of 0, seven bits wrong
    assert result["unknown_outputs"] == 45
    assert result["failures"] > 0


def test_swapped_enables_for_one_code_eight(tmp_path, capsys):
    root = copy_project(tmp_path)
    decoder = root / "rtl/sel_decoder8.sv"
    decoder.write_text(decoder.read_text().replace("assign en[", "assign decoded["))
    edit(decoder, ");\n", ");\n  logic [7:0] decoded;\n")
    edit(decoder, "  assign enb = ~en;\n",
         "  assign en = decoded[5] ? ~decoded : decoded;\n"
         "  assign enb = decoded[5] ? decoded : ~decoded;\n")
    result = figures(root, capsys, 8)
    # code 5 after each of its sixteen loads, and held before the edge of the sixteen loads after them
    assert result["failures"] == 32
    assert result["unknown_outputs"] == 0


def test_four_input_decoder_fails_the_eight_input_bench(tmp_path):
    root = copy_project(tmp_path)
    select = logic.Select(8)
    select.sources = ["rtl/sel_decoder.sv", "rtl/sel_register8.sv"]
    with pytest.raises(logic.BenchError):
        logic.main(root, root / "run", select)


@pytest.mark.parametrize("argv, channels, netlist", [
    ([], 4, None),
    (["--channels", "8"], 8, None),
    (["--channels", "8", "--netlist", "final.v"], 8, "final.v"),
    (["--netlist", "final.v"], 4, "final.v"),
])
def test_arguments(argv, channels, netlist):
    select, given, _ = logic.arguments(argv)
    assert select.bits == channels.bit_length() - 1
    assert given == netlist


@pytest.mark.parametrize("argv", [["--channels"], ["--channels", "5"], ["--channels", "eight"], ["--pads", "8"],
                                  ["--netlist"]])
def test_arguments_refused(argv):
    with pytest.raises(logic.BenchError):
        logic.arguments(argv)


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


# the same testbenches on a gate netlist with the kit's cell models
GATES = CASES / "logic_gates_register.v"
GATES8 = CASES / "logic_gates_register8.v"
FINAL = ROOT / "build/flow/results/ihp-sg13g2/sel_register/base/6_final.v"
FINAL8 = ROOT / "build/flow8/results/ihp-sg13g2/sel_register8/base/6_final.v"


def gate_failures(netlist, root, capsys, channels=4):
    logic.gates(netlist, root, root / "gates", select=logic.Select(channels))
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("gate_failures = ")
    return int(printed[0].split(" = ")[1])


def test_ports_known_answer():
    assert logic.netlist_ports(GATES.read_text()) == logic.PORTS


def test_ports_swapped_direction():
    text = GATES.read_text().replace(" output [1:0] sel;", " input [1:0] sel;")
    assert logic.netlist_ports(text)["sel[1:0]"] == "input"


@pytest.mark.parametrize("old, new", [
    ("    select);", "    select,\n    en);"),
    ("module sel_register", "module sel_reg"),
    (" input write;\n", ""),
])
def test_ports_unreadable(old, new):
    with pytest.raises(logic.BenchError):
        logic.netlist_ports(GATES.read_text().replace(old, new))


def test_gates_clean(tmp_path, capsys):
    root = copy_project(tmp_path)
    assert gate_failures(GATES, root, capsys) == 0


def test_gates_dropped_reset(tmp_path, capsys):
    root = copy_project(tmp_path)
    netlist = tmp_path / "dropped_reset.v"
    netlist.write_text(GATES.read_text().replace(".A(reset)", ".A(1'b0)"))
    # the reset test's 26 bits as on the RTL, and the first check of the self-checking bench
    assert gate_failures(netlist, root, capsys) == 27


def test_gates_clean_eight(tmp_path, capsys):
    root = copy_project(tmp_path)
    assert gate_failures(GATES8, root, capsys, 8) == 0


def test_gates_dropped_reset_eight(tmp_path, capsys):
    root = copy_project(tmp_path)
    netlist = tmp_path / "dropped_reset.v"
    netlist.write_text(GATES8.read_text().replace(".A(reset)", ".A(1'b0)"))
    # the reset test's 45 bits as on the RTL, and the first check of the self-checking bench
    assert gate_failures(netlist, root, capsys, 8) == 46


def test_gates_four_input_register_refused_for_eight(tmp_path, capsys):
    with pytest.raises(logic.BenchError):
        logic.gates(GATES, copy_project(tmp_path), tmp_path / "gates", select=logic.Select(8))


def test_gates_wrong_ports(tmp_path, capsys):
    root = copy_project(tmp_path)
    netlist = tmp_path / "decoder_inside.v"
    netlist.write_text(GATES.read_text().replace(" output [1:0] sel;", " output [1:0] sel;\n output [3:0] en;")
                       .replace("    select);", "    select,\n    en);"))
    with pytest.raises(logic.BenchError):
        logic.gates(netlist, root, root / "gates")
    assert capsys.readouterr().out == ""


def test_gates_missing_netlist(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.gates(tmp_path / "6_final.v", copy_project(tmp_path), tmp_path / "gates")


def test_gates_missing_cell_models(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.gates(GATES, copy_project(tmp_path), tmp_path / "gates", models=tmp_path / "nokit")


def test_final_netlist_ports():
    assert logic.netlist_ports(FINAL.read_text()) == logic.PORTS


def test_final_netlist_ports_eight():
    select = logic.Select(8)
    assert logic.netlist_ports(FINAL8.read_text(), select.register) == select.ports
