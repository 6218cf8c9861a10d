import importlib.util
import itertools
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = ("S0 S1 S2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 NONE NONEB VDD VSS").split()


def generator(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def enables(rows, code, inverse):
    """EN of each channel at switch level, with the select bits decoded and every ENB held as given."""
    levels = {"VDD": 1, "VSS": 0}
    for bit in range(3):
        levels[f"S{bit}P"] = code >> bit & 1
        levels[f"S{bit}N"] = 1 - (code >> bit & 1)
    levels.update({f"ENB{k}": value for k, value in enumerate(inverse)})
    devices = [row for row in rows if row[6] in ("decode", "lock", "half", "gate")]

    def reaches(start, rail, known):
        seen, stack = {start}, [start]
        while stack:
            net = stack.pop()
            if net == rail:
                return True
            for _, kind, drain, gate, source, _, _ in devices:
                if gate not in known or known[gate] != (kind == "n") or net not in (drain, source):
                    continue
                other = source if net == drain else drain
                if other not in seen and (other == rail or other not in ("VDD", "VSS")):
                    seen.add(other)
                    stack.append(other)
        return False

    gates = {row[3] for row in devices} | {f"EN{k}" for k in range(8)}
    outputs = sorted(gates - set(levels))
    changed = True
    while changed:
        changed = False
        for net in outputs:
            up, down = reaches(net, "VDD", levels), reaches(net, "VSS", levels)
            if up != down and levels.get(net) != int(up):
                levels[net] = int(up)
                changed = True
    return [levels.get(f"EN{k}") for k in range(8)]


def none_levels(rows, enable):
    """NONE and NONEB at switch level from the given EN levels, or None where a net is not driven to one rail."""
    devices = [row for row in rows if row[6] in ("none", "noneb")]
    levels = {"VDD": 1, "VSS": 0} | {f"EN{k}": value for k, value in enumerate(enable)}
    nets = sorted(({row[2] for row in devices} | {row[4] for row in devices}) - {"VDD", "VSS"})
    for _ in range(len(devices)):
        for net in nets:
            paths = set()
            for rail in ("VDD", "VSS"):
                seen, stack = {net}, [net]
                while stack:
                    node = stack.pop()
                    for _, kind, drain, gate, source, _, _ in devices:
                        if levels.get(gate) != (kind == "n") or node not in (drain, source):
                            continue
                        other = source if node == drain else drain
                        if other == rail:
                            paths.add(rail)
                        elif other not in seen and other not in ("VDD", "VSS"):
                            seen.add(other)
                            stack.append(other)
            if len(paths) == 1:
                levels[net] = int(paths == {"VDD"})
    return levels.get("NONE"), levels.get("NONEB")


@pytest.mark.parametrize("name, channels", [("sel_decoder.py", 4), ("sel_decoder8.py", 8)])
def test_none_is_high_only_with_every_enable_low(name, channels):
    rows = generator(ROOT / "cells" / name).devices()
    for enable in itertools.product((0, 1), repeat=channels):
        none = int(not any(enable))
        assert none_levels(rows, enable) == (none, 1 - none), f"EN {enable}"


def test_none_gates_leave_the_lock_alone():
    for name in ("sel_decoder.py", "sel_decoder8.py"):
        rows = generator(ROOT / "cells" / name).devices()
        gates = {row[3] for row in rows if row[6] not in ("none", "noneb")}
        assert not gates & {"NONE", "NONEB"} and not any(gate.startswith("NH") for gate in gates)


@pytest.fixture(scope="module")
def cell():
    return generator(ROOT / "cells" / "sel_decoder8.py")


def test_schematic_matches_its_generator(cell):
    text = cell.four.schematic(cell.PORTS, cell.devices(), cell.REASONS, "sel_decoder8.py")
    assert (ROOT / "cells" / "sel_decoder8.sch").read_text() == text


def test_four_input_schematic_unchanged():
    four = generator(ROOT / "cells" / "sel_decoder.py")
    assert (ROOT / "cells" / "sel_decoder.sch").read_text() == four.schematic()


def test_port_order(cell):
    assert [net for _, net in cell.PORTS] == PORTS
    netlist = ROOT / "build" / "xschem" / "sel_decoder8.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    text = netlist.read_text().replace("\n*+", "")
    line = next(line for line in text.splitlines() if line.startswith("**.subckt sel_decoder8 "))
    assert line.split()[2:] == PORTS


def test_each_code_selects_its_channel_once_the_others_are_off(cell):
    rows = cell.devices()
    for code in range(8):
        idle = [0 if k == code else 1 for k in range(8)]
        assert enables(rows, code, idle) == [int(k == code) for k in range(8)]


@pytest.mark.parametrize("code", range(8))
def test_any_other_channel_on_holds_the_lock(cell, code):
    rows = cell.devices()
    for other in range(8):
        if other == code:
            continue
        inverse = [0 if k in (code, other) else 1 for k in range(8)]
        assert enables(rows, code, inverse)[code] == 0, f"code {code} turns on while channel {other} is on"


def test_every_enable_settles(cell):
    rows = cell.devices()
    for code, inverse in itertools.product(range(8), itertools.product((0, 1), repeat=8)):
        if sum(inverse) >= 6:
            assert None not in enables(rows, code, list(inverse))


def test_lost_lock_fault_removes_the_lock(tmp_path):
    (tmp_path / "cells").mkdir()
    for name in ("sel_decoder.py", "sel_decoder8.py"):
        (tmp_path / "cells" / name).write_text((ROOT / "cells" / name).read_text())
    patch = ROOT / "tests" / "cases" / "fault_lock_lost8.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    rows = generator(tmp_path / "cells" / "sel_decoder8.py").devices()
    inverse = [0 if k == 2 else 1 for k in range(8)]
    assert enables(rows, 6, inverse)[6] == 1
