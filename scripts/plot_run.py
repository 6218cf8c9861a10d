"""What a plot needs from one signoff sim run: its conditions, its netlist and its wrdata tables."""

import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata  # noqa: E402

BadData = wrdata.BadData
DRAWN = ("pad_clamp", "pad_series", "tg_mux4", "sel_decoder", "buffer_opamp", "bias_mirror")


def conditions(case):
    """Process, supply, temperature and passives from the first line of the deck that signoff wrote."""
    deck = Path(case) / "run.sp"
    if not deck.is_file():
        raise BadData(f"{deck}: no such file")
    first = deck.read_text().split("\n", 1)[0].strip()
    match = re.fullmatch(r"\* run at (\w+), (\d+(?:\.\d+)?) V, (-?\d+(?:\.\d+)?) C((?:, \w+ \w+)*)", first)
    if not match:
        raise BadData(f"{deck}: first line is not the run's conditions: {first!r}")
    passives = dict(word.split() for word in match[4].split(", ") if word)
    return {"process": match[1], "vdd": float(match[2]), "temp": float(match[3]), **passives}


def describe(case):
    """Conditions as a title reads them, such as 'ss, 3 V, -20 C, res wcs, cap wcs, hbt wcs'."""
    found = conditions(case)
    words = [found.pop("process"), f"{found.pop('vdd'):g} V", f"{found.pop('temp'):g} C"]
    return ", ".join(words + [f"{name} {value}" for name, value in found.items()])


def netlist(case):
    """'schematic', 'every cell extracted' (every drawn cell, or every cell in the run), or which are extracted."""
    cells = Path(case) / "cells.spice"
    if not cells.is_file():
        raise BadData(f"{cells}: no such file")
    lines = cells.read_text().splitlines()
    extracted = []
    names = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        name = words[1]
        label = lines[number - 1].strip() if number else ""
        if label == f"* {name}":
            names.append(name)
        elif label == f"* {name}, extracted by Magic":
            names.append(name)
            extracted.append(name)
        else:
            raise BadData(f"{cells}:{number + 1}: subcircuit {name} is not labelled as a schematic or an extraction")
    if not names:
        raise BadData(f"{cells}: no subcircuit")
    if not extracted:
        return "schematic"
    if set(extracted) == set(DRAWN) or set(extracted) == set(names):
        return "every cell extracted"
    return "extracted " + ", ".join(extracted) + ", other cells schematic"


def read(case, name, *vectors):
    """Named columns of a wrdata table in the run's folder, as arrays."""
    found = wrdata.read(Path(case) / name)
    return [numpy.array(wrdata.column(found, vector)) for vector in vectors]
