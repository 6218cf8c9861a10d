import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import run as run_script
from bench_scripts import write_table

ROOT = Path(__file__).resolve().parents[1]
CODES = [3, 0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3]
# the eight-input bench's walk over every directed change, as switching_deck.py types it
spec = importlib.util.spec_from_file_location("switching_deck", ROOT / "benches" / "switching_deck.py")
switching_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switching_deck)
VDD = 3.3
SLOT = 300e-9
STEP = 0.5e-9
STEADY = 0.5e-6


def pulse(time, center, charge, width=3e-9):
    """Gaussian current pulse that carries charge."""
    return charge / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - center) / width) ** 2)


def ramp(time, start, before, after, length=10e-9):
    return before + (after - before) * np.clip((time - start) / length, 0, 1)


class Bench:
    """A switching table of the bench's events (24 of four channels, 56 of eight) with clean edges and a
    steady pad current."""

    def __init__(self, channels=4, halves=False):
        codes = switching_deck.HALVES if halves else CODES if channels == 4 else switching_deck.sequence(channels)
        bits = channels.bit_length() - 1
        self.channels = channels
        self.events = []
        if channels == 4:
            for low_first in (True, False):
                for old, new in zip(codes, codes[1:]):
                    self.events.append((old, new, low_first))
        else:
            for old, new, selected, other in switching_deck.changes(channels, halves):
                self.events.append((old, new, selected < other))
        self.time = np.arange(0, (len(self.events) + 1) * SLOT, STEP)
        self.columns = {"time": self.time}
        for bit in range(bits):
            self.columns[f"v(s{bit}src)"] = np.zeros_like(self.time)
        for k in range(channels):
            self.columns[f"v(pad{k}src)"] = np.zeros_like(self.time)
            self.columns[f"i(vpad{k})"] = np.full_like(self.time, -STEADY)
            self.columns[f"v(xdut.en{k})"] = np.zeros_like(self.time)
            self.columns[f"v(xdut.enb{k})"] = np.full_like(self.time, VDD)
        self.columns["v(xdut.mux)"] = np.zeros_like(self.time)

        first = codes[0]
        for bit in range(bits):
            self.columns[f"v(s{bit}src)"][:] = VDD * (first >> bit & 1)
        self.columns[f"v(xdut.en{first})"][:] = VDD
        self.columns[f"v(xdut.enb{first})"][:] = 0
        for index, (old, new, low_first) in enumerate(self.events):
            start = (index + 0.5) * SLOT
            edge = self.edge(index)
            selected, other = (0.3, 3.0) if low_first else (3.0, 0.3)
            for k in range(channels):
                level = selected if k == old else other
                column = self.columns[f"v(pad{k}src)"]
                column[:] = np.where(self.time >= start, ramp(self.time, start, column, level), column)
                # the pad moves a large charge through every source at the slot start
                self.columns[f"i(vpad{k})"] -= pulse(self.time, start + 12e-9, 2e-12, 2e-9)
            for bit in range(bits):
                column = self.columns[f"v(s{bit}src)"]
                column[:] = np.where(self.time >= edge, ramp(self.time, edge, column, VDD * (new >> bit & 1)), column)
            # break before make: the old channel is off 1 ns before the new one starts
            for k, on, switch in ((old, False, edge + 15e-9), (new, True, edge + 17e-9)):
                enable = self.columns[f"v(xdut.en{k})"]
                inverse = self.columns[f"v(xdut.enb{k})"]
                enable[:] = np.where(self.time >= switch, ramp(self.time, switch, enable, VDD if on else 0, 1e-9), enable)
                inverse[:] = np.where(self.time >= switch, ramp(self.time, switch, inverse, 0 if on else VDD, 1e-9),
                                      inverse)
            mux = self.columns["v(xdut.mux)"]
            mux[:] = np.where(self.time >= start, ramp(self.time, start, mux, selected), mux)
            mux[:] = np.where(self.time >= edge + 17e-9, ramp(self.time, edge + 17e-9, mux, other, 1e-9), mux)

    def edge(self, index):
        return (index + 1) * SLOT

    def find(self, old, new, low_first):
        return self.events.index((old, new, low_first))

    def delivered(self, index, pad, charge):
        """The pad's source delivers charge from 20 ns after the edge of an event."""
        self.columns[f"i(vpad{pad})"] -= pulse(self.time, self.edge(index) + 20e-9, charge)

    def bump(self, index, net, move):
        sign = -1 if net.startswith("enb") else 1
        self.columns[f"v(xdut.{net})"] += sign * pulse(self.time, self.edge(index) + 18e-9, move * 2e-9 * np.sqrt(2 * np.pi),
                                                       2e-9)

    def made_early(self, index, lead, current):
        """The new channel of an event turns on lead seconds before the old one is off, and current flows
        from the old pad for as long as both are fully on."""
        old, new, _ = self.events[index]
        switch = self.edge(index) + 15e-9 - lead
        for net, level in ((f"en{new}", VDD), (f"enb{new}", 0.0)):
            column = self.columns[f"v(xdut.{net})"]
            later = (self.time >= switch) & (self.time < self.edge(index) + 17e-9)
            column[later] = ramp(self.time[later], switch, VDD - level, level, 1e-9)
        both = (self.time >= switch + 1e-9) & (self.time < self.edge(index) + 15e-9)
        self.columns[f"i(vpad{old})"][both] -= current

    def write(self, folder, events=None):
        """The table, cut a quarter slot before the edge of event number events where that is given."""
        keep = np.full(self.time.shape, True) if events is None else self.time < self.edge(events) - 0.25 * SLOT
        write_table(folder / "switching.txt", {name: values[keep] for name, values in self.columns.items()})
        return folder


def run(folder, *options):
    return run_script("switching.py", folder, *options)


def test_clean_table(tmp_path):
    code, figures, _ = run(Bench().write(tmp_path))
    assert code == 0
    assert figures["events"] == 24
    assert figures["wrong_selections"] == 0
    assert figures["through_fc"] < 0.5
    assert figures["glitch_v"] < 1e-3
    assert figures["overlap_fc"] < 0.01


def test_known_charge(tmp_path):
    bench = Bench()
    index = bench.find(1, 2, False)
    bench.delivered(index, 1, 40e-15)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["through_fc"] == pytest.approx(40, abs=0.5)
    assert "code 1 to 2, pads 3.0 to 0.3 V" in output


def test_charge_on_the_new_pad_is_not_counted(tmp_path):
    bench = Bench()
    bench.delivered(bench.find(0, 3, True), 3, 80e-15)
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["through_fc"] < 0.5


def test_charge_before_the_edge_is_not_counted(tmp_path):
    bench = Bench()
    index = bench.find(2, 0, True)
    bench.columns["i(vpad2)"] -= pulse(bench.time, bench.edge(index) - 100e-9, 80e-15)
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["through_fc"] < 0.5


def test_largest_charge_negative(tmp_path):
    bench = Bench()
    bench.delivered(bench.find(0, 1, True), 0, 30e-15)
    bench.delivered(bench.find(3, 1, False), 3, -70e-15)
    code, figures, output = run(bench.write(tmp_path))
    assert figures["through_fc"] == pytest.approx(70, abs=0.5)
    assert "-70" in output


@pytest.mark.parametrize("first, second", [(60e-15, 25e-15), (25e-15, 60e-15)])
def test_worst_charge_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.delivered(bench.find(1, 3, True), 1, first)
    bench.delivered(bench.find(3, 2, True), 3, second)
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["through_fc"] == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.2, 0.08), (0.08, 0.2)])
def test_worst_glitch_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.bump(bench.find(1, 2, True), "en0", first)
    bench.bump(bench.find(2, 1, False), "enb3", second)
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["glitch_v"] == pytest.approx(0.2, abs=0.005)


def test_known_overlap(tmp_path):
    bench = Bench()
    bench.made_early(bench.find(0, 2, True), 5e-9, 20e-6)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["overlap_fc"] == pytest.approx(80, abs=4)
    assert "worst overlap" in output and "code 0 to 2, pads 0.3 to 3.0 V" in output


def test_overlap_of_either_sign(tmp_path):
    bench = Bench()
    bench.made_early(bench.find(3, 1, False), 5e-9, -20e-6)
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["overlap_fc"] == pytest.approx(80, abs=4)


def test_charge_after_the_overlap_is_not_counted(tmp_path):
    bench = Bench()
    index = bench.find(1, 2, False)
    bench.delivered(index, 1, 40e-15)
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["through_fc"] == pytest.approx(40, abs=0.5)
    assert figures["overlap_fc"] < 0.01


@pytest.mark.parametrize("first, second", [(30e-6, 10e-6), (10e-6, 30e-6)])
def test_worst_overlap_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.made_early(bench.find(1, 3, True), 5e-9, first)
    bench.made_early(bench.find(2, 0, False), 5e-9, second)
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["overlap_fc"] == pytest.approx(120, abs=6)


def test_wrong_selection_is_counted(tmp_path):
    bench = Bench()
    index = bench.find(0, 2, False)
    bench.columns["v(xdut.en3)"][bench.time > bench.edge(index) + 30e-9] = VDD
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["wrong_selections"] >= 1


def test_missing_event(tmp_path):
    code, figures, _ = run(Bench().write(tmp_path, events=20))
    assert code != 0
    assert not figures


def test_time_going_back(tmp_path):
    bench = Bench()
    bench.time[5000], bench.time[5001] = bench.time[5001], bench.time[5000]
    code, figures, _ = run(bench.write(tmp_path))
    assert code != 0
    assert not figures


def generator(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_matches_its_generator():
    deck = generator(ROOT / "benches" / "switching_deck.py")
    assert (ROOT / "benches" / "switching.sp").read_text() == deck.deck()


def test_schematic_matches_its_generator():
    cell = generator(ROOT / "cells" / "sel_decoder.py")
    assert (ROOT / "cells" / "sel_decoder.sch").read_text() == cell.schematic()


def test_eight_channels_clean(tmp_path):
    code, figures, _ = run(Bench(8).write(tmp_path))
    assert code == 0
    assert figures["events"] == 56
    assert figures["wrong_selections"] == 0
    assert figures["overlap_fc"] < 0.01


def test_eight_channels_three_bit_overlap(tmp_path):
    bench = Bench(8)
    low_first = next(low for old, new, low in bench.events if (old, new) == (7, 0))
    bench.made_early(bench.find(7, 0, low_first), 5e-9, 20e-6)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["overlap_fc"] == pytest.approx(80, abs=4)
    assert "code 7 to 0, pads" in output


def test_eight_channels_glitch_on_a_high_channel(tmp_path):
    bench = Bench(8)
    low_first = next(low for old, new, low in bench.events if (old, new) == (5, 2))
    bench.bump(bench.find(5, 2, low_first), "en6", 0.15)
    code, figures, output = run(bench.write(tmp_path))
    assert figures["glitch_v"] == pytest.approx(0.15, abs=0.005)
    assert "EN6" in output


def test_eight_channels_missing_change_fails(tmp_path):
    bench = Bench(8)
    code, _, output = run(bench.write(tmp_path, events=50))
    assert code != 0
    assert "changes missing" in output


def test_odd_channel_count_fails(tmp_path):
    bench = Bench()
    bench.columns["v(pad4src)"] = bench.columns["v(pad3src)"]
    code, _, output = run(bench.write(tmp_path))
    assert code != 0
    assert "not channels" in output


def test_deck_walk_makes_every_change_once():
    for channels in (4, 8):
        codes = switching_deck.sequence(channels)
        changes = list(zip(codes, codes[1:]))
        assert sorted(changes) == [(old, new) for old in range(channels) for new in range(channels) if old != new]
        assert codes[0] == codes[-1] == channels - 1


def test_eight_channel_walk_turns_every_channel_on_and_off_at_both_ends():
    roles = set()
    for old, new, selected, other in switching_deck.changes(8):
        assert {selected, other} == {0.3, 3.0}
        roles |= {(old, "off", selected), (new, "on", other)}
    assert len(roles) == 8 * 2 * 2


def test_eight_channels_at_one_level_are_not_covered():
    spec = importlib.util.spec_from_file_location("switching", ROOT / "benches" / "switching.py")
    switching = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(switching)
    every = [(old, new) for old in range(8) for new in range(8) if old != new]
    one_level = [switching.Event(0, old, new, [0.3, 3.0]) for old, new in every]
    missing = switching.uncovered(one_level, 8)
    assert len(missing) == 16 and all("with its pad" in item for item in missing)
    both = [switching.Event(0, old, new, [0.3, 3.0] if (old, new, 0.3, 3.0) in switching_deck.changes(8)
                            else [3.0, 0.3]) for old, new in every]
    assert switching.uncovered(both, 8) == []
    assert switching.uncovered(both[1:], 8)[0] == f"{every[0][0]} to {every[0][1]}"


def test_halves_deck_matches_its_generator():
    deck = generator(ROOT / "benches" / "switching_deck.py")
    assert (ROOT / "benches" / "padmux8" / "switching_halves.sp").read_text() == deck.deck(8, halves=True)


def test_halves_walk_crosses_the_halves_and_turns_every_channel_off_and_on():
    slots = switching_deck.changes(8, halves=True)
    assert all((old < 4) != (new < 4) for old, new, _, _ in slots)
    assert sorted(old for old, *_ in slots) == sorted(new for _, new, *_ in slots) == list(range(8))
    assert {selected for _, _, selected, _ in slots} == {0.3, 3.0}


def test_halves_clean(tmp_path):
    code, figures, _ = run(Bench(8, halves=True).write(tmp_path), "--halves")
    assert code == 0
    assert figures["events"] == 8
    assert figures["overlap_fc"] < 0.01


def test_halves_overlap(tmp_path):
    bench = Bench(8, halves=True)
    bench.made_early(bench.find(0, 4, False), 5e-9, 20e-6)
    code, figures, output = run(bench.write(tmp_path), "--halves")
    assert code == 0
    assert figures["overlap_fc"] == pytest.approx(80, abs=4)
    assert "code 0 to 4, pads" in output


def test_halves_run_is_not_the_whole_walk(tmp_path):
    code, _, output = run(Bench(8, halves=True).write(tmp_path))
    assert code != 0
    assert "changes missing" in output


def test_whole_walk_is_not_a_halves_run(tmp_path):
    code, _, output = run(Bench(8).write(tmp_path), "--halves")
    assert code != 0
    assert "within a half" in output


def test_halves_cut_short_fails(tmp_path):
    code, _, output = run(Bench(8, halves=True).write(tmp_path, events=6), "--halves")
    assert code != 0
    assert "channel 3 off" in output and "channel 7 on" in output


def test_halves_of_four_channels_fail(tmp_path):
    code, _, output = run(Bench().write(tmp_path), "--halves")
    assert code != 0
    assert "no halves" in output


def test_unknown_option_fails(tmp_path):
    code, figures, _ = run(Bench(8, halves=True).write(tmp_path), "--half")
    assert code == 2
    assert not figures
