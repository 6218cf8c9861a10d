#!/usr/bin/env python3
"""pad_na of the leakage bench: the largest magnitude of any pad's current over every state of the table."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

MIDDLE_V = 1.65


def pad_count(columns):
    """Pads of the table, four or eight, each with its level and its current."""
    count = sum(1 for name in columns if re.fullmatch(r"vpad\d+", name))
    names = [f"{quantity}{pad}" for quantity in ("vpad", "ipad") for pad in range(count)]
    if count not in (4, 8) or any(name not in columns for name in names):
        raise wrdata.BadData("the table's pads are not 0 to 3 or 0 to 7, each with a level and a current")
    return count


def measure(columns):
    """Largest leak in nA and a description of the state and pad where it was found."""
    pads = pad_count(columns)
    codes = wrdata.column(columns, "code")
    levels = [wrdata.column(columns, f"vpad{pad}") for pad in range(pads)]
    currents = [wrdata.column(columns, f"ipad{pad}") for pad in range(pads)]
    for code in codes:
        if code not in range(pads):
            raise wrdata.BadData(f"code {code:g} is not a channel number")

    # every pad must be seen at both ends with its channel on and off
    seen = set()
    for row, code in enumerate(codes):
        for pad in range(pads):
            seen.add((pad, levels[pad][row] > MIDDLE_V, code == pad))
    for pad in range(pads):
        for high in (False, True):
            for on in (False, True):
                if (pad, high, on) not in seen:
                    raise wrdata.BadData(f"no state with PAD{pad} {'high' if high else 'low'} "
                                         f"and its channel {'on' if on else 'off'}")

    worst = None
    for row, code in enumerate(codes):
        for pad in range(pads):
            current = currents[pad][row]
            if worst is None or abs(current) > abs(worst[0]):
                worst = (current, pad, levels[pad][row], int(code))
    current, pad, level, code = worst
    state = "on" if code == pad else "off"
    where = f"PAD{pad} at {level:.2f} V with its channel {state} (code {code}): {current * 1e9:.4g} nA"
    return abs(current) * 1e9, where


def selected_leak(columns):
    """Largest magnitude in nA of a selected pad's current, which also carries every off switch's leakage."""
    codes = wrdata.column(columns, "code")
    return max(abs(wrdata.column(columns, f"ipad{int(code)}")[row]) for row, code in enumerate(codes)) * 1e9


def main(arguments):
    if len(arguments) != 1:
        print("usage: leakage.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        columns = wrdata.read(Path(arguments[0]) / "leakage.txt")
        pad_na, where = measure(columns)
        selected_na = selected_leak(columns)
    except wrdata.BadData as error:
        print(f"leakage.py: {error}", file=sys.stderr)
        return 1
    print(f"largest leak: {where}")
    print(f"pad_na = {pad_na:.6g}")
    print(f"selected_pad_na = {selected_na:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
