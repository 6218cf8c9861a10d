"""Writes a copy of the mux netlist whose switches have the drain junction of an unfolded device.

unfold.py FOLDED.spice UNFOLDED.spice
"""

import re
import sys
from pathlib import Path

# the kit's shared diffusion length z2, as in the fold
DIFFUSION_UM = 0.38
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9}


def micrometres(word):
    match = re.fullmatch(r"([0-9.eE+-]+)([pun]?)", word)
    if not match:
        raise ValueError(f"not a size: {word}")
    return float(match[1]) * SCALE.get(match[2], 1) * 1e6


def unfold(line):
    """ad = W E and pd = 2 (W + E) in place of the fold's (W/2) E and 2 (W/2 + E)."""
    if not re.match(r"(?i)^x\S*\s.*\bsg13_hv_[np]mos\b", line):
        return line
    width = micrometres(re.search(r"\bw=(\S+)", line)[1])
    line = re.sub(r"\bad=\S+", f"ad={width * DIFFUSION_UM:.4g}p", line)
    return re.sub(r"\bpd=\S+", f"pd={2 * (width + DIFFUSION_UM):.4g}u", line)


def inputs(lines):
    """Input ports of the mux subcircuit, whose header xschem writes as **.subckt with *+ continuations."""
    for index, line in enumerate(lines):
        if re.match(r"(?i)^\**\.subckt\s", line):
            header = [line] + [more for more in lines[index + 1:index + 20] if re.match(r"^\**\+", more)]
            return [word for word in " ".join(header).split() if re.fullmatch(r"IN\d+", word)]
    return []


def main(arguments):
    if len(arguments) != 2:
        print("usage: unfold.py FOLDED.spice UNFOLDED.spice", file=sys.stderr)
        return 2
    lines = Path(arguments[0]).read_text().splitlines()
    changed = [unfold(line) for line in lines]
    count = sum(old != new for old, new in zip(lines, changed))

    # an NMOS and a PMOS for each input
    expected = 2 * len(inputs(lines))
    if not expected or count != expected:
        print(f"unfold.py: {count} switches changed, {expected} expected", file=sys.stderr)
        return 1
    Path(arguments[1]).write_text("\n".join(changed) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
