import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import injection
import wrdata
from bench_scripts import CASES, run, write_table

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("injection_deck", ROOT / "benches" / "injection_deck.py")
injection_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(injection_deck)

VDD = 3.3
# the cases' one change: code 0 to 1 at 2.15 V, 2 fC from the old source and -1.5 fC from the new one over
# 1 and 2 nA of leakage, MUX 30 mV up in the break and 20 mV when channel 1 conducts, OUT 3 mV up
CASE_LEVEL = 2.15
SPAN = 33e-6


def case(name):
    return {name: np.array(values) for name, values in wrdata.read(CASES / name).items()}


def measure(tmp_path, columns):
    write_table(tmp_path / "table.txt", columns)
    changes, _ = injection.measured(tmp_path / "table.txt")
    return changes


def swap(columns, first, second):
    swapped = dict(columns)
    for kind in ("v(pad{}src)", "i(vpad{})", "v(xdut.en{})", "v(xdut.enb{})"):
        swapped[kind.format(first)], swapped[kind.format(second)] = columns[kind.format(second)], columns[kind.format(first)]
    return swapped


class Run:
    """A whole run tiled from the one-change case: every one-bit change at every level, in the deck's order."""

    def __init__(self, channels=4, dummy=False, ends=False):
        template = case("injection_one_change_dummy.txt" if dummy else "injection_one_change.txt")
        codes = injection.ENDS_CODES if ends else injection_deck.walk(channels)
        levels = injection.ENDS_V if ends else injection.LEVELS_V
        self.channels = channels
        self.changes = [(level, old, new) for level in levels for old, new in zip(codes, codes[1:])]
        self.blocks = [self.block(template, index, *change) for index, change in enumerate(self.changes)]

    def block(self, template, index, level, old, new):
        role = {old: 0, new: 1}
        block = {"time": template["time"] + index * SPAN}
        fraction = template["v(s0src)"] / VDD
        for bit in range(self.channels.bit_length() - 1):
            before, after = VDD * (old >> bit & 1), VDD * (new >> bit & 1)
            block[f"v(s{bit}src)"] = before + (after - before) * fraction
        for k in range(self.channels):
            source = role.get(k, 2)
            block[f"v(pad{k}src)"] = np.full_like(block["time"], level)
            for kind in ("i(vpad{})", "v(xdut.en{})", "v(xdut.enb{})"):
                block[kind.format(k)] = template[kind.format(source)].copy()
        for name in ("v(xdut.mux)", "v(out)"):
            block[name] = template[name] - CASE_LEVEL + level
        for name in injection.DUMMY:
            if name in template:
                block[name] = template[name].copy()
        return block

    def find(self, level, old, new):
        return self.changes.index((level, old, new))

    def scale(self, index, name, factor):
        """Scales a column's move from its first value, or a source's whole current, in one change."""
        values = self.blocks[index][name]
        self.blocks[index][name] = factor * values if name.startswith("i(") else values[0] + factor * (values - values[0])

    def write(self, folder, drop=None):
        blocks = [block for index, block in enumerate(self.blocks) if index != drop]
        write_table(folder / injection.TABLE, {name: np.concatenate([block[name] for block in blocks])
                                               for name in blocks[0]})
        return folder


# one change, measured on the case tables

def test_one_change_known_answers(tmp_path):
    changes, count = injection.measured(CASES / "injection_one_change.txt")
    assert count == 4 and len(changes) == 1
    change = changes[0]
    assert (change.old, change.new) == (0, 1)
    assert change.level == pytest.approx(CASE_LEVEL)
    assert change.old_charge == pytest.approx(2e-15, abs=1e-18)
    assert change.new_charge == pytest.approx(-1.5e-15, abs=1e-18)
    assert change.peak == pytest.approx(0.030, abs=1e-6)
    assert change.residual == pytest.approx(0.020, abs=1e-6)
    assert change.out_move == pytest.approx(0.003, abs=1e-6)
    assert change.break_time == pytest.approx(3.31e-9, abs=0.02e-9)
    assert change.lag is None
    assert "lag_ns" not in injection.figures(changes)


def test_leakage_comes_out_of_the_charge(tmp_path):
    columns = case("injection_one_change.txt")
    # 10 nA more from the old pad is 300 fC over the window, all of it settled current
    columns["i(vpad0)"] = columns["i(vpad0)"] - 10e-9
    assert measure(tmp_path, columns)[0].old_charge == pytest.approx(2e-15, abs=1e-18)


def test_twice_the_charge(tmp_path):
    columns = case("injection_one_change.txt")
    columns["i(vpad0)"] = 2 * columns["i(vpad0)"]
    change = measure(tmp_path, columns)[0]
    assert change.old_charge == pytest.approx(4e-15, abs=1e-18)
    assert change.new_charge == pytest.approx(-1.5e-15, abs=1e-18)
    assert injection.figures([change])["source_fc"] == pytest.approx(4, abs=1e-3)


def test_swapped_edge_keeps_old_and_new_apart(tmp_path):
    columns = swap(case("injection_one_change.txt"), 0, 1)
    columns["v(s0src)"] = VDD - columns["v(s0src)"]
    change = measure(tmp_path, columns)[0]
    assert (change.old, change.new) == (1, 0)
    assert change.old_charge == pytest.approx(2e-15, abs=1e-18)
    assert change.new_charge == pytest.approx(-1.5e-15, abs=1e-18)


def test_select_swapped_against_the_channels_fails(tmp_path):
    columns = case("injection_one_change.txt")
    columns["v(s0src)"] = VDD - columns["v(s0src)"]
    with pytest.raises(wrdata.BadData, match="does not conduct before"):
        measure(tmp_path, columns)


def test_residual_of_either_sign(tmp_path):
    columns = case("injection_one_change.txt")
    columns["v(xdut.mux)"] = 2 * CASE_LEVEL - columns["v(xdut.mux)"]
    change = measure(tmp_path, columns)[0]
    assert change.residual == pytest.approx(-0.020, abs=1e-6)
    assert change.peak == pytest.approx(-0.030, abs=1e-6)
    figures = injection.figures([change])
    assert figures["residual_mv"] == pytest.approx(20, abs=1e-3)
    assert figures["peak_mv"] == pytest.approx(30, abs=1e-3)


def test_dummy_lag(tmp_path):
    changes, _ = injection.measured(CASES / "injection_one_change_dummy.txt")
    # the PMOS dummy reaches 0.3 V of drive 0.216 ns into the gates' edge, 1.094 ns after channel 0 stops
    assert changes[0].lag == pytest.approx(1.094e-9, abs=0.002e-9)
    assert injection.figures(changes)["lag_ns"] == pytest.approx(1.094, abs=0.002)


def test_dummy_that_never_conducts_fails(tmp_path):
    columns = case("injection_one_change_dummy.txt")
    columns["v(xdut.none)"] = np.zeros_like(columns["time"])
    columns["v(xdut.noneb)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(wrdata.BadData, match="never conducts"):
        measure(tmp_path, columns)


def test_one_dummy_column_alone_fails(tmp_path):
    columns = case("injection_one_change_dummy.txt")
    del columns["v(xdut.noneb)"]
    with pytest.raises(wrdata.BadData, match="without its complement"):
        measure(tmp_path, columns)


def test_pads_at_two_levels_fail(tmp_path):
    columns = case("injection_one_change.txt")
    columns["v(pad1src)"] = columns["v(pad1src)"] + 0.1
    with pytest.raises(wrdata.BadData, match="not at one level"):
        measure(tmp_path, columns)


def test_short_table_fails(tmp_path):
    columns = case("injection_one_change.txt")
    keep = columns["time"] < 30e-6
    with pytest.raises(wrdata.BadData, match="does not cover"):
        measure(tmp_path, {name: values[keep] for name, values in columns.items()})


# whole runs through the script

def test_whole_run(tmp_path):
    code, figures, output = run("injection.py", Run().write(tmp_path))
    assert code == 0, output
    assert figures["events"] == 40
    assert figures["source_fc"] == pytest.approx(2, abs=1e-3)
    assert figures["old_source_fc"] == pytest.approx(2, abs=1e-3)
    assert figures["new_source_fc"] == pytest.approx(1.5, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(20, abs=1e-3)
    assert figures["peak_mv"] == pytest.approx(30, abs=1e-3)
    assert figures["out_mv"] == pytest.approx(3, abs=1e-3)
    assert "lag_ns" not in figures and "lag" not in output
    lines = (tmp_path / injection.CHANGES).read_text().splitlines()
    assert len(lines) == 41
    assert lines[1].split()[:3] == ["0.30", "0", "1"]


def test_whole_run_of_eight_inputs(tmp_path):
    code, figures, output = run("injection.py", Run(8).write(tmp_path))
    assert code == 0, output
    assert figures["events"] == 120
    assert figures["source_fc"] == pytest.approx(2, abs=1e-3)


def test_whole_run_with_the_dummy(tmp_path):
    code, figures, output = run("injection.py", Run(dummy=True).write(tmp_path))
    assert code == 0, output
    # the old switch stops earliest and the dummy starts latest with both near mid-rail
    assert figures["lag_ns"] == pytest.approx(1.473, abs=0.003)
    assert "longest: code 0 to 1 at 1.65 V" in output


@pytest.mark.parametrize("first, second", [(3, 1.5), (1.5, 3)])
def test_worst_charge_in_either_order(tmp_path, first, second):
    bench = Run()
    bench.scale(bench.find(0.3, 1, 3), "i(vpad1)", first)
    bench.scale(bench.find(3.0, 2, 0), "i(vpad2)", second)
    code, figures, output = run("injection.py", bench.write(tmp_path))
    assert figures["source_fc"] == pytest.approx(6, abs=1e-3)
    level = 0.3 if first > second else 3.0
    assert f"at {level:.2f} V" in output.splitlines()[0]


@pytest.mark.parametrize("first, second", [(-1.5, 1.2), (1.2, -1.5)])
def test_worst_residual_in_either_order(tmp_path, first, second):
    bench = Run()
    bench.scale(bench.find(1.15, 0, 2), "v(xdut.mux)", first)
    bench.scale(bench.find(1.65, 3, 1), "v(xdut.mux)", second)
    code, figures, _ = run("injection.py", bench.write(tmp_path))
    assert figures["residual_mv"] == pytest.approx(30, abs=1e-3)
    assert figures["peak_mv"] == pytest.approx(45, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2, 1.5), (1.5, 2)])
def test_worst_out_move_in_either_order(tmp_path, first, second):
    bench = Run()
    bench.scale(bench.find(1.15, 1, 0), "v(out)", first)
    bench.scale(bench.find(2.15, 2, 3), "v(out)", second)
    code, figures, _ = run("injection.py", bench.write(tmp_path))
    assert figures["out_mv"] == pytest.approx(6, abs=1e-3)


def test_out_outside_the_signal_range_is_kept_out(tmp_path):
    bench = Run()
    bench.scale(bench.find(0.3, 0, 1), "v(out)", 20)
    bench.scale(bench.find(3.0, 3, 2), "v(out)", 20)
    bench.scale(bench.find(1.65, 0, 2), "v(out)", 1.5)
    code, figures, _ = run("injection.py", bench.write(tmp_path))
    assert code == 0
    assert figures["out_mv"] == pytest.approx(4.5, abs=1e-3)


def test_missing_change_fails(tmp_path):
    bench = Run()
    code, figures, output = run("injection.py", bench.write(tmp_path, drop=len(bench.changes) - 1))
    assert code != 0 and not figures
    assert "changes missing from the run: 2 to 0 at 3.0 V" in output


def test_missing_table_fails(tmp_path):
    code, figures, output = run("injection.py", tmp_path)
    assert code != 0 and not figures
    assert "no such file" in output


def test_garbled_table_fails(tmp_path):
    (tmp_path / injection.TABLE).write_text((CASES / "injection_garbled.txt").read_text())
    code, figures, output = run("injection.py", tmp_path)
    assert code != 0 and not figures
    assert "not a number" in output


# the decks

@pytest.mark.parametrize("channels, path", [(4, "injection.sp"), (8, "padmux8/injection.sp")])
def test_deck_matches_its_generator(channels, path):
    assert (ROOT / "benches" / path).read_text() == injection_deck.deck(channels)


def test_ends_deck_matches_its_generator():
    assert (ROOT / "benches" / "injection_ends.sp").read_text() == injection_deck.deck(4, ends=True)


@pytest.mark.parametrize("channels", [4, 8])
def test_walk_makes_every_one_bit_change_once_each_way(channels):
    codes = injection_deck.walk(channels)
    changes = sorted(zip(codes, codes[1:]))
    width = channels.bit_length() - 1
    assert changes == sorted((old, old ^ 1 << bit) for old in range(channels) for bit in range(width))
    assert codes[0] == codes[-1] == 0


def test_deck_saves_the_dummy_gates_only_where_the_channel_has_them():
    assert "v(xdut.none)" not in injection_deck.deck(4, dummy=False)
    with_dummy = injection_deck.deck(4, dummy=True)
    assert re.search(r"(?m)^wrdata injection\.txt .* v\(xdut\.none\) v\(xdut\.noneb\)$", with_dummy)


def test_dummy_read_from_the_channel_netlist(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "netlist" / "padmux.spice").write_text("* NONE and NONEB in a comment\n.subckt padmux A B\n.ends\n")
    monkeypatch.setattr(injection_deck, "BENCHES", tmp_path / "benches")
    assert not injection_deck.has_break_dummy(4)
    (tmp_path / "netlist" / "padmux.spice").write_text(".subckt padmux A B\nxdecoder A B NONE NONEB sel\n.ends\n")
    assert injection_deck.has_break_dummy(4)


def test_deck_windows_fit_between_edges():
    blocks, stop = injection_deck.schedule(injection_deck.walk(4))
    edges = [edge for _, _, block in blocks for edge in block]
    window = injection.WINDOW_S * 1e9
    assert np.all(np.diff(edges) > window)
    assert stop > edges[-1] + window
    assert [level for _, level, _ in blocks] == list(injection.LEVELS_V)


# one switch of the drawn mux opened onto 1 pF

def switch_run(tmp_path, columns=None):
    columns = columns if columns is not None else case("injection_switch_curve.txt")
    write_table(tmp_path / "tg_mux4_injection.txt", columns)
    return run("tg_mux4_injection.py", tmp_path)


def test_switch_curve_known_answers(tmp_path):
    code, figures, output = switch_run(tmp_path)
    assert code == 0, output
    assert figures["levels"] == 7
    # the case steps the 1 pF by 3 fC times (level - 1.65 V) / 1.35 V
    assert figures["charge_0v30_fc"] == pytest.approx(-3, abs=1e-3)
    assert figures["charge_1v65_fc"] == pytest.approx(0, abs=1e-3)
    assert figures["charge_2v55_fc"] == pytest.approx(2, abs=1e-3)
    assert figures["charge_fc"] == pytest.approx(3, abs=1e-3)


def test_switch_charge_twice_the_step(tmp_path):
    columns = case("injection_switch_curve.txt")
    columns["v(hold)"] = columns["v(source)"] + 2 * (columns["v(hold)"] - columns["v(source)"])
    code, figures, _ = switch_run(tmp_path, columns)
    assert figures["charge_3v00_fc"] == pytest.approx(6, abs=1e-3)
    assert figures["charge_fc"] == pytest.approx(6, abs=1e-3)


def test_switch_that_stays_closed_fails(tmp_path):
    columns = case("injection_switch_curve.txt")
    columns["v(en0)"] = np.full_like(columns["time"], VDD)
    code, figures, output = switch_run(tmp_path, columns)
    assert code != 0 and not figures
    assert "still conducts" in output


def test_switch_curve_with_too_few_levels_fails(tmp_path):
    columns = case("injection_switch_curve.txt")
    keep = columns["time"] < 6e-6
    code, figures, output = switch_run(tmp_path, {name: values[keep] for name, values in columns.items()})
    assert code != 0 and not figures
    assert "6 levels" in output


def test_switch_garbled_or_missing_table_fails(tmp_path):
    code, figures, _ = run("tg_mux4_injection.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "tg_mux4_injection.txt").write_text((CASES / "injection_garbled.txt").read_text())
    code, figures, output = run("tg_mux4_injection.py", tmp_path)
    assert code != 0 and not figures


def test_switch_deck_holds_what_the_script_divides_by():
    deck = (ROOT / "benches" / "tg_mux4_injection.sp").read_text()
    assert re.search(r"(?m)^chold hold 0 1p$", deck)
    spec = importlib.util.spec_from_file_location("tg_mux4_injection", ROOT / "benches" / "tg_mux4_injection.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.HOLD_F == 1e-12


def test_switch_deck_decoder_ports_match_the_schematic():
    netlist = ROOT / "build" / "xschem" / "sel_decoder.spice"
    schematic = next(line for line in netlist.read_text().splitlines() if line.startswith("**.subckt sel_decoder "))
    deck = (ROOT / "benches" / "tg_mux4_injection.sp").read_text()
    wrapper = next(line for line in deck.splitlines() if line.startswith(".subckt sel_decoder "))
    assert wrapper.split()[1:] == schematic.split()[1:]


# the short run at the ends of the pad range

def test_ends_run(tmp_path):
    code, figures, output = run("injection.py", Run(ends=True).write(tmp_path), "--ends")
    assert code == 0, output
    assert figures["events"] == 4
    assert figures["source_fc"] == pytest.approx(2, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(20, abs=1e-3)
    assert "out_mv" not in figures


def test_ends_run_twice_the_charge(tmp_path):
    bench = Run(ends=True)
    bench.scale(bench.find(0.3, 0, 1), "i(vpad0)", 2)
    code, figures, output = run("injection.py", bench.write(tmp_path), "--ends")
    assert code == 0, output
    assert figures["source_fc"] == pytest.approx(4, abs=1e-3)
    assert "from the old pad: code 0 to 1 at 0.30 V" in output


def test_ends_run_missing_a_change_fails(tmp_path):
    bench = Run(ends=True)
    code, figures, output = run("injection.py", bench.write(tmp_path, drop=bench.find(3.0, 1, 0)), "--ends")
    assert code != 0 and not figures
    assert "1 to 0 at 3.0 V" in output


def test_ends_run_is_not_a_whole_run(tmp_path):
    code, figures, output = run("injection.py", Run(ends=True).write(tmp_path))
    assert code != 0 and not figures
    assert "changes missing" in output


def test_unknown_option_fails(tmp_path):
    code, figures, _ = run("injection.py", Run(ends=True).write(tmp_path), "--end")
    assert code == 2 and not figures


def test_ends_deck_has_four_channels():
    with pytest.raises(ValueError):
        injection_deck.deck(8, ends=True)
