import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402
import wrdata  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

# lines of an ngspice log that void a run even when ngspice exits with 0
FAILURES = re.compile(
    r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*no convergence|.*singular matrix)",
    re.IGNORECASE,
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(Exception):
    pass


def render(template, values):
    """Deck text with every @KEY@ of the template replaced, failing on a key left over."""
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(left)}")
    return text


def run(deck, folder):
    """Runs ngspice in batch on deck (a file in folder) and returns its log, failing on any error."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    # the bench's time-out bounds the whole model run, so no block run has a clock of its own
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, log)
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
    return text


def check_log(text, name="log"):
    for line in text.splitlines():
        if FAILURES.match(line):
            raise SimulationError(f"{name}: {line.strip()}")


def figures(text, names, name="log"):
    """The last value printed as 'name = number' for each of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for key in names:
        if key not in found:
            raise SimulationError(f"{name}: {key} was not printed")
        values[key] = number(found[key], f"{name}: {key}")
    return values


def number(word, where="value"):
    try:
        value = float(word)
    except ValueError:
        raise SimulationError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {word} is not finite")
    return value


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def scaled(word, where="value"):
    """A netlist number with its SPICE scale suffix (48u, 20f, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", word.strip().lower())
    if not match:
        raise SimulationError(f"{where}: '{word}' is not a netlist number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_table(path, names):
    """Columns of a wrdata table by vector name; every one of names must be there, with two rows at least."""
    try:
        columns = wrdata.read(path)
        table = {key: wrdata.column(columns, key) for key in names}
    except wrdata.BadData as error:
        raise SimulationError(str(error)) from None
    if any(len(values) < 2 for values in table.values()):
        raise SimulationError(f"{path}: fewer than two rows of data")
    return table
