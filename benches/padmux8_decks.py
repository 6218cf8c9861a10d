#!/usr/bin/env python3
"""Types out the eight-input decks under benches/padmux8/ from the four-input decks that differ only in the pad count."""

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
CHANNELS = 8

# levels of pads 4 to 7 where the four-input deck gives each pad its own; None copies pad 3's source
LEVELS = {
    "supply": (1.35, 1.5, 1.95, 2.15),
    "settling": None,
    "offset": None,
    "noise": None,
    "psrr": (3.0, 1.4, 1.9, 2.6),
    "select_input": (1.45, 1.65, 1.85, 2.05),
}

INCLUDE = ".include ../netlist/padmux.spice\n"
INSTANCE = "xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux\n"
SELECT = "rselect1 select1 s1 1k\n"


class DeckError(Exception):
    pass


def replace_once(text, old, new, name):
    if text.count(old) != 1:
        raise DeckError(f"{name}.sp: '{old.strip()}' found {text.count(old)} times, once expected")
    return text.replace(old, new)


def pad_lines(text, levels, name):
    """Source and resistor lines of pads 4 to 7, copied from pad 3's."""
    lines = []
    for prefix in ("vsource3 ", "rsource3 "):
        found = [line for line in text.splitlines() if line.startswith(prefix)]
        if len(found) != 1:
            raise DeckError(f"{name}.sp: {len(found)} lines start with '{prefix.strip()}'")
        lines.append(found[0])
    source, resistor = lines
    if levels is not None and not re.search(r"\bdc \S+", source):
        raise DeckError(f"{name}.sp: pad 3's source has no dc level to set")
    added = []
    for pad in range(4, CHANNELS):
        copied = source.replace("vsource3 source3 ", f"vsource{pad} source{pad} ")
        if levels is not None:
            copied = re.sub(r"\bdc \S+", f"dc {levels[pad - 4]}", copied)
        added += [copied, resistor.replace("rsource3 source3 pad3 ", f"rsource{pad} source{pad} pad{pad} ")]
    return resistor + "\n", resistor + "\n" + "\n".join(added) + "\n"


def deck(name):
    text = (BENCHES / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    body = replace_once(body, INCLUDE, ".include ../../netlist/padmux8.spice\n", name)
    pads = " ".join(f"pad{pad}" for pad in range(CHANNELS))
    body = replace_once(body, INSTANCE, f"xdut {pads} s0 s1 s2 out ibias vdd 0 padmux8\n", name)
    old, new = pad_lines(body, LEVELS[name], name)
    body = replace_once(body, old, new, name)
    body = replace_once(body, SELECT, SELECT + "vselect2 select2 0 dc 0\nrselect2 select2 s2 1k\n", name)
    note = f"* typed out by padmux8_decks.py from benches/{name}.sp: change either, not this deck\n"
    return f"{title}, eight inputs\n{note}{body}"


def main():
    folder = BENCHES / "padmux8"
    folder.mkdir(exist_ok=True)
    try:
        decks = {name: deck(name) for name in LEVELS}
    except DeckError as error:
        print(f"padmux8_decks.py: {error}", file=sys.stderr)
        return 1
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
