"""Writes a table as ngspice's wrdata does and runs a bench's post script on it, as signoff runs it."""

import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    """Columns as wrdata writes them with wr_singlescale and wr_vecnames set: a name line, then rows."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(script, folder, *options):
    """Exit code, the 'name = value' figures printed, and all that the script printed."""
    done = subprocess.run([sys.executable, str(BENCHES / script), str(folder), *options], capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr
