import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import CASES, write_table
from bench_scripts import run as run_script

ROOT = Path(__file__).resolve().parents[1]
CODES = [3, 0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3]
# the eight-input deck's walk over every directed change, as switching_deck.py types it
spec = importlib.util.spec_from_file_location("switching_deck", ROOT / "benches" / "switching_deck.py")
switching_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switching_deck)
VDD = 3.3
SLOT = 200e-9
STEP = 0.05e-9
# a 1 ns enable ramp at 3.3 V leaves a switch between 0.3 and 3.0 V 0.818 ns after it starts,
# and brings the next one into conduction 0.182 ns after its own starts
OFF_DELAY = 1 - 0.6 / 3.3
ON_DELAY = 0.6 / 3.3


def ramp(time, start, before, after, length=1e-9):
    return before + (after - before) * np.clip((time - start) / length, 0, 1)


class Bench:
    """A break table of the bench's events (24 of four channels, 56 of eight): the old channel's enables
    start to fall 15 ns after the select edge and the new channel's start to rise 2 ns later."""

    def __init__(self, channels=4, step=STEP):
        codes = CODES if channels == 4 else switching_deck.sequence(channels)
        self.channels, self.codes = channels, codes
        if channels == 4:
            self.events = [(old, new, low_first) for low_first in (True, False) for old, new in zip(codes, codes[1:])]
        else:
            self.events = [(old, new, selected < other) for old, new, selected, other in switching_deck.changes(channels)]
        self.time = np.arange(0, (len(self.events) + 1) * SLOT, step)
        self.off = [15e-9] * len(self.events)
        self.on = [17e-9] * len(self.events)
        self.none = [0.2e-9] * len(self.events)
        self.noneb = [0.4e-9] * len(self.events)
        self.hold = [1.5e-9] * len(self.events)
        self.silent = set()
        self.stuck = set()
        self.bumps = []

    def edge(self, index):
        return (index + 1) * SLOT

    def find(self, old, new, low_first):
        return self.events.index((old, new, low_first))

    def bump(self, index, net, move):
        """A triangle of move volts on a third channel's enable net, 18 ns after the edge of an event."""
        self.bumps.append((index, net, move))

    def columns(self):
        time = self.time
        bits = self.channels.bit_length() - 1
        columns = {"time": time}
        first = self.codes[0]
        for bit in range(bits):
            columns[f"v(s{bit}src)"] = np.full_like(time, VDD * (first >> bit & 1))
        for k in range(self.channels):
            columns[f"v(in{k}src)"] = np.zeros_like(time)
            columns[f"v(en{k})"] = np.full_like(time, VDD if k == first else 0.0)
            columns[f"v(enb{k})"] = np.full_like(time, 0.0 if k == first else VDD)
        columns["v(mux)"] = np.zeros_like(time)
        columns["v(none)"] = np.zeros_like(time)
        columns["v(noneb)"] = np.full_like(time, VDD)

        for index, (old, new, low_first) in enumerate(self.events):
            start, edge = self.edge(index) - SLOT / 2, self.edge(index)
            selected, other = (0.3, 3.0) if low_first else (3.0, 0.3)
            for k in range(self.channels):
                column = columns[f"v(in{k}src)"]
                column[:] = np.where(time >= start, ramp(time, start, column, selected if k == old else other, 10e-9),
                                     column)
            for bit in range(bits):
                column = columns[f"v(s{bit}src)"]
                column[:] = np.where(time >= edge, ramp(time, edge, column, VDD * (new >> bit & 1), 10e-9), column)
            mux = columns["v(mux)"]
            mux[:] = np.where(time >= start, ramp(time, start, mux, selected, 10e-9), mux)
            switches = [(old, False, edge + self.off[index])]
            if index not in self.silent:
                switches.append((new, True, edge + self.on[index]))
                mux[:] = np.where(time >= edge + self.on[index] + 1e-9,
                                  ramp(time, edge + self.on[index] + 1e-9, mux, other), mux)
            for k, on, switch in switches:
                for net, level in ((f"v(en{k})", VDD if on else 0.0), (f"v(enb{k})", 0.0 if on else VDD)):
                    columns[net][:] = np.where(time >= switch, ramp(time, switch, columns[net], level), columns[net])

            # the break dummy's gates: each 1 ns ramp passes half the supply at its middle
            if index in self.stuck:
                continue
            last = edge + self.off[index] + 0.5e-9
            release = edge + self.on[index] + ON_DELAY * 1e-9 + self.hold[index]
            for net, delay, level in (("v(none)", self.none[index], VDD), ("v(noneb)", self.noneb[index], 0.0)):
                column = columns[net]
                rise = last + delay - 0.5e-9
                column[:] = np.where(time >= rise, ramp(time, rise, column, level), column)
                if index not in self.silent:
                    fall = release - 0.5e-9
                    column[:] = np.where(time >= fall, ramp(time, fall, column, VDD - level), column)
        for index, net, move in self.bumps:
            sign = -1 if net.startswith("enb") else 1
            columns[f"v({net})"] += sign * move * np.clip(1 - np.abs(time - self.edge(index) - 18e-9) / 1e-9, 0, 1)
        return columns

    def write(self, folder, events=None):
        columns = self.columns()
        keep = np.full(self.time.shape, True) if events is None else self.time < self.edge(events) - SLOT / 4
        write_table(folder / "sel_decoder_break.txt", {name: values[keep] for name, values in columns.items()})
        return folder


def run(folder):
    return run_script("sel_decoder_break.py", folder)


def test_clean_table(tmp_path):
    code, figures, _ = run(Bench().write(tmp_path))
    assert code == 0
    assert figures["events"] == 24
    assert figures["break_ns"] == pytest.approx(2 - OFF_DELAY + ON_DELAY, abs=1e-3)
    assert figures["break_max_ns"] == pytest.approx(figures["break_ns"], abs=1e-3)


def test_none_timing_of_a_clean_table(tmp_path):
    code, figures, _ = run(Bench().write(tmp_path))
    assert code == 0
    assert figures["none_missed"] == 0
    assert figures["none_delay_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["noneb_delay_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["none_hold_ns"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)])
def test_latest_none_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.none[bench.find(1, 3, True)] = first
    bench.none[bench.find(2, 0, False)] = second
    bench.noneb[bench.find(3, 2, True)] = second + 0.5e-9
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_delay_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["noneb_delay_ns"] == pytest.approx(second * 1e9 + 0.5, abs=1e-3)
    worst = "code 1 to 3, inputs 0.3 to 3.0 V" if first > second else "code 2 to 0, inputs 3.0 to 0.3 V"
    assert f"latest NONE 0.700 ns after the old ENB: {worst}" in output


def test_none_ahead_of_the_old_enb_is_negative(tmp_path):
    bench = Bench()
    bench.none = [-0.1e-9] * len(bench.events)
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_delay_ns"] == pytest.approx(-0.1, abs=1e-3)


def test_none_released_before_the_new_channel(tmp_path):
    bench = Bench()
    bench.hold[bench.find(0, 1, False)] = -0.6e-9
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_hold_ns"] == pytest.approx(-0.6, abs=1e-3)
    assert "shortest hold of NONE -0.600 ns past the new channel's turn-on: code 0 to 1" in output


def test_none_that_never_rises(tmp_path):
    bench = Bench()
    bench.stuck.add(bench.find(3, 1, True))
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_missed"] == 1
    assert figures["break_ns"] == pytest.approx(2 - OFF_DELAY + ON_DELAY, abs=1e-3)
    assert "NONE missed 1 breaks, first code 3 to 1, inputs 0.3 to 3.0 V" in output


def test_none_that_stays_high(tmp_path):
    # NONE still high at the next change leaves that change no rise to measure either
    bench = Bench()
    bench.hold[bench.find(1, 0, True)] = 300e-9
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_missed"] == 2
    assert figures["none_hold_ns"] == pytest.approx(1.5, abs=1e-3)
    assert "NONE missed 2 breaks, first code 1 to 0, inputs 0.3 to 3.0 V" in output


def test_none_missing_from_every_break(tmp_path):
    bench = Bench()
    bench.stuck = set(range(len(bench.events)))
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_missed"] == 24
    assert "none_delay_ns" not in figures


def test_missing_none_column(tmp_path):
    columns = Bench().columns()
    del columns["v(noneb)"]
    write_table(tmp_path / "sel_decoder_break.txt", columns)
    code, figures, output = run(tmp_path)
    assert code != 0
    assert not figures
    assert "no column v(noneb)" in output


def test_interval_scales_with_the_lag(tmp_path):
    bench = Bench()
    bench.on = [19e-9] * len(bench.events)
    code, figures, _ = run(bench.write(tmp_path))
    assert figures["break_ns"] == pytest.approx(4 - OFF_DELAY + ON_DELAY, abs=1e-3)


@pytest.mark.parametrize("first, second", [(16e-9, 18e-9), (18e-9, 16e-9)])
def test_least_break_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.on[bench.find(1, 3, True)] = first
    bench.on[bench.find(2, 0, False)] = second
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["break_ns"] == pytest.approx(1 - OFF_DELAY + ON_DELAY, abs=1e-3)
    assert figures["break_max_ns"] == pytest.approx(3 - OFF_DELAY + ON_DELAY, abs=1e-3)
    worst = "code 1 to 3, inputs 0.3 to 3.0 V" if first < second else "code 2 to 0, inputs 3.0 to 0.3 V"
    assert f"least break {figures['break_ns']:.3f} ns: {worst}" in output


def test_overlap_is_negative(tmp_path):
    bench = Bench()
    bench.on[bench.find(0, 3, False)] = 13e-9
    bench.stuck.add(bench.find(0, 3, False))
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["none_missed"] == 0
    assert figures["break_ns"] == pytest.approx(-2 - OFF_DELAY + ON_DELAY, abs=1e-3)


def test_old_channel_that_stays_on(tmp_path):
    bench = Bench()
    bench.off[bench.find(1, 2, True)] = 250e-9
    code, figures, output = run(bench.write(tmp_path))
    assert code != 0
    assert not figures
    assert "still conducts" in output


def test_new_channel_that_never_conducts(tmp_path):
    bench = Bench()
    bench.silent.add(bench.find(0, 2, False))
    code, figures, output = run(bench.write(tmp_path))
    assert code != 0
    assert not figures


def test_missing_event(tmp_path):
    code, figures, output = run(Bench().write(tmp_path, events=20))
    assert code != 0
    assert not figures
    assert "missing" in output


def test_missing_or_garbled_table(tmp_path):
    code, figures, _ = run(tmp_path)
    assert code != 0 and not figures
    shutil.copy(CASES / "sel_decoder_break_garbled.txt", tmp_path / "sel_decoder_break.txt")
    code, figures, _ = run(tmp_path)
    assert code != 0 and not figures


def test_deck_matches_its_generator():
    spec = importlib.util.spec_from_file_location("deck", ROOT / "benches" / "sel_decoder_break_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "sel_decoder_break.sp").read_text() == module.deck()


def test_mux_ports_follow_its_schematic():
    deck = (ROOT / "benches" / "sel_decoder_break.sp").read_text()
    wrapper = next(line for line in deck.splitlines() if line.startswith(".subckt tg_mux4 "))
    netlist = (ROOT / "build" / "xschem" / "tg_mux4.spice").read_text()
    schematic = next(line for line in netlist.splitlines() if line.startswith("**.subckt tg_mux4 "))
    assert wrapper.split() == schematic[2:].split()


def test_glitch_of_a_third_channel(tmp_path):
    bench = Bench()
    bench.bump(bench.find(0, 3, True), "en1", 0.2)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["glitch_v"] == pytest.approx(0.2, abs=1e-3)
    assert "worst glitch on EN1: code 0 to 3, inputs 0.3 to 3.0 V" in output


@pytest.mark.parametrize("first, second", [(0.1, 0.25), (0.25, 0.1)])
def test_largest_glitch_in_either_order(tmp_path, first, second):
    bench = Bench()
    bench.bump(bench.find(1, 2, True), "enb3", first)
    bench.bump(bench.find(2, 1, False), "en0", second)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["glitch_v"] == pytest.approx(0.25, abs=1e-3)
    worst = "ENB3: code 1 to 2, inputs 0.3 to 3.0 V" if first > second else "EN0: code 2 to 1, inputs 3.0 to 0.3 V"
    assert f"worst glitch on {worst}" in output


def test_old_and_new_channels_are_no_glitch(tmp_path):
    bench = Bench()
    bench.bump(bench.find(0, 3, True), "en0", 0.4)
    code, figures, _ = run(bench.write(tmp_path))
    assert code == 0
    assert figures["glitch_v"] == pytest.approx(0.0, abs=1e-6)


def test_eight_channels(tmp_path):
    bench = Bench(8, step=0.1e-9)
    bench.on[bench.find(7, 0, False)] = 16e-9
    bench.on[bench.find(0, 7, True)] = 18e-9
    bench.bump(bench.find(3, 4, True), "en5", 0.15)
    code, figures, output = run(bench.write(tmp_path))
    assert code == 0
    assert figures["events"] == 56
    assert figures["break_ns"] == pytest.approx(1 - OFF_DELAY + ON_DELAY, abs=1e-3)
    assert figures["break_max_ns"] == pytest.approx(3 - OFF_DELAY + ON_DELAY, abs=1e-3)
    assert figures["glitch_v"] == pytest.approx(0.15, abs=1e-3)
    assert f"least break {figures['break_ns']:.3f} ns: code 7 to 0, inputs 3.0 to 0.3 V" in output
    assert f"longest break {figures['break_max_ns']:.3f} ns: code 0 to 7, inputs 0.3 to 3.0 V" in output
    assert "worst glitch on EN5: code 3 to 4, inputs 0.3 to 3.0 V" in output


def test_eight_channels_missing_event(tmp_path):
    code, figures, output = run(Bench(8, step=0.1e-9).write(tmp_path, events=50))
    assert code != 0
    assert not figures
    assert "missing" in output


def test_eight_channels_missing_input_column(tmp_path):
    bench = Bench(8, step=0.1e-9)
    columns = bench.columns()
    del columns["v(in6src)"]
    write_table(tmp_path / "sel_decoder_break.txt", columns)
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert not figures


def test_eight_input_deck_matches_its_generator():
    spec = importlib.util.spec_from_file_location("deck", ROOT / "benches" / "sel_decoder_break_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "sel_decoder8_break.sp").read_text() == module.deck(8)


def test_eight_input_mux_ports_follow_its_schematic():
    deck = (ROOT / "benches" / "sel_decoder8_break.sp").read_text()
    wrapper = next(line for line in deck.splitlines() if line.startswith(".subckt tg_mux8 "))
    # xschem continues a long .subckt line on lines that start with *+
    netlist = (ROOT / "build" / "xschem" / "tg_mux8.spice").read_text().replace("\n*+", "")
    schematic = next(line for line in netlist.splitlines() if line.startswith("**.subckt tg_mux8 "))
    assert wrapper.split() == schematic[2:].split()
