"""Source charge, MUX's break and OUT's move on every select change of the injection bench's table."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import switching  # noqa: E402
import wrdata  # noqa: E402

TABLE = "injection.txt"
CHANGES = "injection_changes.txt"
WINDOW_S = 30e-6
# the settled current is the mean over the window's last 5 us, as the settling bench takes it
STEADY_S = 5e-6
BEFORE_S = 100e-9
LEVELS_V = (0.3, 1.15, 1.65, 2.15, 3.0)
# the short bench: channel 0 off and on at the ends of the pad range
ENDS_V = (0.3, 3.0)
ENDS_CODES = [0, 1, 0]
OUT_RANGE_V = (1.15, 2.15)
LEVEL_TOLERANCE_V = 1e-3
DUMMY = ("v(xdut.none)", "v(xdut.noneb)")


class Change(switching.Event):
    def __init__(self, time, old, new, levels):
        super().__init__(time, old, new, levels)
        self.level = levels[0]
        self.old_charge = 0.0
        self.new_charge = 0.0
        self.break_time = 0.0
        self.peak = 0.0
        self.residual = 0.0
        self.out_move = None
        self.lag = None

    def __str__(self):
        return f"code {self.old} to {self.new} at {self.level:.2f} V, at {self.time * 1e6:.3f} us"

    def source_charge(self):
        return max(self.old_charge, self.new_charge, key=abs)


def load(path):
    columns = wrdata.read(path)
    count = switching.channel_count(columns)
    names = ["time"] + [f"v(s{bit}src)" for bit in range(count.bit_length() - 1)]
    names += [f"v(pad{k}src)" for k in range(count)] + [f"i(vpad{k})" for k in range(count)]
    names += [f"v(xdut.en{k})" for k in range(count)] + [f"v(xdut.enb{k})" for k in range(count)]
    names += ["v(xdut.mux)", "v(out)"]
    dummy = [name for name in DUMMY if name in columns]
    if len(dummy) == 1:
        raise wrdata.BadData(f"{path}: {dummy[0]} without its complement")
    data = {name: np.array(wrdata.column(columns, name)) for name in names + dummy}
    step = np.diff(data["time"])
    if np.any(step < 0):
        raise wrdata.BadData(f"{path}: time goes back")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in data.items()}


def find_changes(data):
    changes = [Change(event.time, event.old, event.new, event.levels) for event in switching.find_events(data)]
    for change in changes:
        if abs(change.levels[0] - change.levels[1]) > LEVEL_TOLERANCE_V:
            raise wrdata.BadData(f"pads {change.old} and {change.new} are not at one level at "
                                 f"{change.time * 1e6:.3f} us")
    return changes


def margin(data, code):
    """Gate drive of channel code past switching's conduction threshold; positive while it conducts."""
    return switching.drive(data[f"v(xdut.en{code})"], data[f"v(xdut.enb{code})"], data[f"v(pad{code}src)"],
                           data["v(xdut.mux)"]) - switching.DRIVE_V


def dummy_margin(data):
    mux = data["v(xdut.mux)"]
    return switching.drive(data[DUMMY[0]], data[DUMMY[1]], mux, mux) - switching.DRIVE_V


def crossing(time, values, start, rising):
    """First time from start at which values cross zero upward (rising) or downward, or None."""
    first = np.searchsorted(time, start)
    above = values[first:] > 0
    turns = np.flatnonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])
    if not len(turns):
        return None
    index = first + turns[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def mean(time, values, start, end):
    return switching.integral(time, values, start, end) / (end - start)


def largest_move(time, values, level, start, end):
    """The signed largest departure from level over start to end, ends interpolated."""
    inside = (time > start) & (time < end)
    moves = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)])) - level
    return moves[np.argmax(np.abs(moves))]


def measure(data, change, following):
    time = data["time"]
    start = change.time - switching.LEAD_S
    end = start + WINDOW_S
    if start - BEFORE_S < time[0] or end > time[-1]:
        raise wrdata.BadData(f"the table does not cover {WINDOW_S * 1e6:g} us after {change}")
    if switching.window_end(data, change, following) < end:
        raise wrdata.BadData(f"a pad or the select moves within {WINDOW_S * 1e6:g} us of {change}")

    # each source's charge less its own settled current over the window
    for code, name in ((change.old, "old_charge"), (change.new, "new_charge")):
        delivered = -data[f"i(vpad{code})"]
        settled = mean(time, delivered, end - STEADY_S, end)
        setattr(change, name, switching.integral(time, delivered, start, end) - settled * WINDOW_S)

    # the break, from the old channel leaving conduction to the new one entering it
    old, new = margin(data, change.old), margin(data, change.new)
    if np.interp(start, time, old) <= 0 or np.interp(start, time, new) > 0:
        raise wrdata.BadData(f"channel {change.old} alone does not conduct before {change}")
    off = crossing(time, old, start, rising=False)
    on = crossing(time, new, start, rising=True)
    if off is None or on is None or on > end:
        raise wrdata.BadData(f"the conducting channel does not change from {change.old} to {change.new} in {change}")
    change.break_time = on - off

    mux = data["v(xdut.mux)"]
    level = mean(time, mux, start - BEFORE_S, start)
    change.peak = largest_move(time, mux, level, off, max(off, on))
    change.residual = np.interp(on, time, mux) - level

    if OUT_RANGE_V[0] - LEVEL_TOLERANCE_V <= change.level <= OUT_RANGE_V[1] + LEVEL_TOLERANCE_V:
        out = data["v(out)"]
        change.out_move = largest_move(time, out, mean(time, out, start - BEFORE_S, start), start, end)

    if DUMMY[0] in data:
        dummy = dummy_margin(data)
        if np.interp(start, time, dummy) > 0:
            raise wrdata.BadData(f"the break dummy conducts before {change}")
        conducts = crossing(time, dummy, start, rising=True)
        if conducts is None or conducts > end:
            raise wrdata.BadData(f"the break dummy never conducts in {change}")
        change.lag = conducts - off


def uncovered(changes, count, ends=False):
    """One-bit changes in either direction at each level that the run leaves out."""
    width = count.bit_length() - 1
    levels = ENDS_V if ends else LEVELS_V
    if ends:
        wanted = {(level, old, new) for level in levels for old, new in zip(ENDS_CODES, ENDS_CODES[1:])}
    else:
        wanted = {(level, old, old ^ (1 << bit)) for level in levels for old in range(count) for bit in range(width)}
    for change in changes:
        for level in levels:
            if abs(change.level - level) <= LEVEL_TOLERANCE_V:
                wanted.discard((level, change.old, change.new))
    return [f"{old} to {new} at {level} V" for level, old, new in sorted(wanted)]


def measured(path):
    """Every select change of the table, measured."""
    data = load(path)
    changes = find_changes(data)
    if not changes:
        raise wrdata.BadData(f"{path}: no select change")
    for change, following in zip(changes, changes[1:] + [None]):
        measure(data, change, following)
    return changes, switching.channels(data)


def evaluate(path, ends=False):
    """Every select change of a whole run, which must hold every one-bit change at every level."""
    changes, count = measured(path)
    missing = uncovered(changes, count, ends)
    if missing:
        raise wrdata.BadData(f"{path}: changes missing from the run: {', '.join(missing)}")
    return changes


def worst(changes, ends=False):
    """The change that sets each figure, by magnitude; the short run at the ends has no OUT move."""
    found = {"source": max(changes, key=lambda change: abs(change.source_charge())),
             "residual": max(changes, key=lambda change: abs(change.residual)),
             "peak": max(changes, key=lambda change: abs(change.peak))}
    inside = [change for change in changes if change.out_move is not None]
    if inside:
        found["out"] = max(inside, key=lambda change: abs(change.out_move))
    elif not ends:
        raise wrdata.BadData(f"no change at a level within {OUT_RANGE_V[0]} to {OUT_RANGE_V[1]} V")
    lags = [change for change in changes if change.lag is not None]
    if lags:
        found["lag"] = max(lags, key=lambda change: change.lag)
        found["least_lag"] = min(lags, key=lambda change: change.lag)
    return found


def figures(changes, ends=False):
    """The bench's figures by name, in their printed units."""
    found = worst(changes, ends)
    values = {"events": len(changes),
              "old_source_fc": max(abs(change.old_charge) for change in changes) * 1e15,
              "new_source_fc": max(abs(change.new_charge) for change in changes) * 1e15,
              "source_fc": abs(found["source"].source_charge()) * 1e15,
              "residual_mv": abs(found["residual"].residual) * 1e3,
              "peak_mv": abs(found["peak"].peak) * 1e3,
              "break_ns": min(change.break_time for change in changes) * 1e9}
    if "out" in found:
        values["out_mv"] = abs(found["out"].out_move) * 1e3
    if "lag" in found:
        values["lag_ns"] = found["lag"].lag * 1e9
    return values


def table(changes):
    def number(value, scale, digits):
        return "-" if value is None else f"{value * scale:.{digits}f}"

    lines = ["level_v old new time_us old_fc new_fc break_ns peak_mv residual_mv out_mv lag_ns"]
    for change in changes:
        lines.append(" ".join([f"{change.level:.2f}", str(change.old), str(change.new), f"{change.time * 1e6:.3f}",
                               number(change.old_charge, 1e15, 2), number(change.new_charge, 1e15, 2),
                               number(change.break_time, 1e9, 3), number(change.peak, 1e3, 2),
                               number(change.residual, 1e3, 2), number(change.out_move, 1e3, 3),
                               number(change.lag, 1e9, 3)]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3) or argv[2:] not in ([], ["--ends"]):
        print("usage: injection.py RUN_FOLDER [--ends]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    ends = argv[2:] == ["--ends"]
    try:
        changes = evaluate(folder / TABLE, ends)
        found = worst(changes, ends)
        values = figures(changes, ends)
    except wrdata.BadData as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1
    (folder / CHANGES).write_text(table(changes))

    source = found["source"]
    side = "old" if source.source_charge() == source.old_charge else "new"
    print(f"worst source charge {source.source_charge() * 1e15:.2f} fC from the {side} pad: {source}")
    print(f"worst residual {found['residual'].residual * 1e3:.2f} mV: {found['residual']}")
    print(f"worst peak {found['peak'].peak * 1e3:.2f} mV: {found['peak']}")
    if "out" in found:
        print(f"worst OUT move {found['out'].out_move * 1e3:.3f} mV: {found['out']}")
    if "lag" in found:
        print(f"break dummy lag {found['least_lag'].lag * 1e9:.3f} to {found['lag'].lag * 1e9:.3f} ns, "
              f"longest: {found['lag']}")
    digits = {"events": 0, "out_mv": 4}
    for name, value in values.items():
        print(f"{name} = {value:.{digits.get(name, 3)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
