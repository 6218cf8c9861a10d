"""Reader for the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path


class BadData(Exception):
    pass


def read(path):
    """Columns of a wrdata file by vector name, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadData(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BadData(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadData(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise BadData(f"no column {name} (only {', '.join(columns)})") from None
