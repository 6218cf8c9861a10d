"""Through charge and enable glitch of every select change in the switching bench's table."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

TABLE = "switching.txt"
GROUP_S = 20e-9
LEAD_S = 10e-9
STEADY_S = 50e-9
PAD_MOVE_V = 1e-3
# a switch counts as conducting from this gate drive on, well below the hv thresholds
DRIVE_V = 0.3


class Event:
    def __init__(self, time, old, new, levels):
        self.time, self.old, self.new = time, old, new
        self.levels = levels
        self.rising = levels[0] < levels[1]
        self.charge = 0.0
        self.overlap = 0.0
        self.glitch = 0.0
        self.glitch_net = ""
        self.wrong = 0

    def __str__(self):
        return (f"code {self.old} to {self.new}, pads {self.levels[0]:.1f} to {self.levels[1]:.1f} V, "
                f"at {self.time * 1e6:.3f} us")


def channel_count(columns, source="pad"):
    """The number of channels whose source columns the table holds, a power of two from 4."""
    count = sum(1 for name in columns if re.fullmatch(rf"v\({source}\d+src\)", name))
    if count not in (4, 8) or any(f"v({source}{k}src)" not in columns for k in range(count)):
        raise wrdata.BadData(f"the table's {source} sources are not channels 0 to 3 or 0 to 7")
    return count


def load(path):
    columns = wrdata.read(path)
    count = channel_count(columns)
    names = ["time"] + [f"v(s{bit}src)" for bit in range(count.bit_length() - 1)]
    names += [f"v(pad{k}src)" for k in range(count)] + [f"i(vpad{k})" for k in range(count)]
    names += [f"v(xdut.en{k})" for k in range(count)] + [f"v(xdut.enb{k})" for k in range(count)]
    names += ["v(xdut.mux)"]
    data = {name: np.array(wrdata.column(columns, name)) for name in names}
    step = np.diff(data["time"])
    if np.any(step < 0):
        raise wrdata.BadData(f"{path}: time goes back")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in data.items()}


def channels(data):
    """Channels of a loaded table, whose sources are padKsrc here and inKsrc in the decoder's bench."""
    return sum(1 for name in data if re.fullmatch(r"v\((pad|in)\d+src\)", name))


def select_bits(data):
    return [data[f"v(s{bit}src)"] for bit in range(channels(data).bit_length() - 1)]


def supply(data):
    level = max(pin.max() for pin in select_bits(data))
    if level <= 0:
        raise wrdata.BadData("select sources never rise")
    return level


def codes(data):
    half = 0.5 * supply(data)
    return sum((pin > half).astype(int) << bit for bit, pin in enumerate(select_bits(data)))


def find_events(data):
    time = data["time"]
    code = codes(data)
    changes = np.flatnonzero(np.diff(code)) + 1
    events = []
    index = 0
    while index < len(changes):
        first = changes[index]
        last = first
        while index + 1 < len(changes) and time[changes[index + 1]] - time[first] < GROUP_S:
            index += 1
            last = changes[index]
        old, new = code[first - 1], code[last]
        if old != new:
            levels = [float(np.interp(time[first], time, data[f"v(pad{k}src)"])) for k in (old, new)]
            events.append(Event(time[first], int(old), int(new), levels))
        index += 1
    return events


def window_end(data, event, following):
    time = data["time"]
    end = time[-1] if following is None else following.time - LEAD_S
    after = time > event.time
    for k in range(channels(data)):
        pad = data[f"v(pad{k}src)"]
        level = np.interp(event.time, time, pad)
        moved = np.flatnonzero(after & (np.abs(pad - level) > PAD_MOVE_V))
        if len(moved):
            end = min(end, time[moved[0]])
    return end


def integral(time, values, start, end):
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    return np.trapezoid(np.interp(grid, time, values), grid)


def drive(enable, inverse, end, mux):
    """Gate drive of the better device of a switch past the lower or upper of its two ends."""
    nmos = enable - np.minimum(end, mux)
    pmos = np.maximum(end, mux) - inverse
    return np.maximum(nmos, pmos)


def conducting(data, code):
    """True where either device of channel code has DRIVE_V of gate drive past the lower or upper of its two ends."""
    return drive(data[f"v(xdut.en{code})"], data[f"v(xdut.enb{code})"], data[f"v(pad{code}src)"],
                 data["v(xdut.mux)"]) > DRIVE_V


def selected(data, time, code):
    """True where channel code alone is on at that time."""
    level = supply(data)
    for k in range(channels(data)):
        enable = np.interp(time, data["time"], data[f"v(xdut.en{k})"])
        inverse = np.interp(time, data["time"], data[f"v(xdut.enb{k})"])
        on, off = (enable, inverse) if k == code else (inverse, enable)
        if on < 0.9 * level or off > 0.1 * level:
            return False
    return True


def measure(data, event, following):
    time = data["time"]
    start = event.time - LEAD_S
    end = window_end(data, event, following)
    if start - STEADY_S < time[0] or end <= event.time:
        raise wrdata.BadData(f"no room around the edge of {event}")

    delivered = -data[f"i(vpad{event.old})"]
    steady = integral(time, delivered, start - STEADY_S, start) / STEADY_S
    event.charge = integral(time, delivered - steady, start, end)

    # charge carried while the old and the new channel both conduct
    both = (time >= start) & (time <= end) & conducting(data, event.old) & conducting(data, event.new)
    event.overlap = integral(time, np.where(both, np.abs(delivered - steady), 0.0), start, end)

    event.wrong = int(not selected(data, start, event.old)) + int(not selected(data, end, event.new))

    inside = (time >= start) & (time <= end)
    for k in range(channels(data)):
        if k in (event.old, event.new):
            continue
        enable = data[f"v(xdut.en{k})"]
        inverse = data[f"v(xdut.enb{k})"]
        rise = enable[inside].max() - np.interp(start, time, enable)
        fall = np.interp(start, time, inverse) - inverse[inside].min()
        for move, net in ((rise, f"EN{k}"), (fall, f"ENB{k}")):
            if move > event.glitch:
                event.glitch, event.glitch_net = move, net


def uncovered(events, count, halves=False):
    """What the run leaves out: four channels take every change with the old pad low and with it high; eight
    take every change once, and every channel turning off and on with its pad low and with it high. The run
    between the halves of eight takes only changes between the halves, every channel turning off and on."""
    if halves:
        if count != 8:
            return [f"{count} channels have no halves"]
        within = [f"{event.old} to {event.new} within a half" for event in events if (event.old < 4) == (event.new < 4)]
        roles = {(k, role) for k in range(count) for role in ("off", "on")}
        roles -= {(event.old, "off") for event in events} | {(event.new, "on") for event in events}
        return within + [f"channel {k} {role}" for k, role in sorted(roles)]

    changes = [(old, new) for old in range(count) for new in range(count) if old != new]
    if count == 4:
        missing = {(old, new, rising) for old, new in changes for rising in (False, True)}
        missing -= {(event.old, event.new, event.rising) for event in events}
        return [f"{old} to {new}" for old, new, _ in sorted(missing)]

    missing = set(changes) - {(event.old, event.new) for event in events}
    roles = {(k, role, low) for k in range(count) for role in ("off", "on") for low in (False, True)}
    for event in events:
        roles -= {(event.old, "off", event.rising), (event.new, "on", not event.rising)}
    return ([f"{old} to {new}" for old, new in sorted(missing)]
            + [f"channel {k} {role} with its pad {'low' if low else 'high'}" for k, role, low in sorted(roles)])


def evaluate(path, reader=None, halves=False):
    """Every select change of the run, measured; reader is (load, find_events, measure) of another bench's table."""
    load_table, find, measure_event = reader or (load, find_events, measure)
    data = load_table(path)
    events = find(data)
    missing = uncovered(events, channels(data), halves)
    if missing:
        raise wrdata.BadData(f"{path}: changes missing from the run: {', '.join(missing)}")
    for event, following in zip(events, events[1:] + [None]):
        measure_event(data, event, following)
    return events


def main(argv):
    if len(argv) not in (2, 3) or argv[2:] not in ([], ["--halves"]):
        print("usage: switching.py RUN_FOLDER [--halves]", file=sys.stderr)
        return 2
    try:
        events = evaluate(Path(argv[1]) / TABLE, halves=argv[2:] == ["--halves"])
    except wrdata.BadData as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1

    charge = max(events, key=lambda event: abs(event.charge))
    glitch = max(events, key=lambda event: event.glitch)
    overlap = max(events, key=lambda event: event.overlap)
    print(f"worst charge {charge.charge * 1e15:.2f} fC: {charge}")
    print(f"worst glitch on {glitch.glitch_net or 'none'}: {glitch}")
    print(f"worst overlap {overlap.overlap * 1e15:.2f} fC: {overlap}")
    print(f"events = {len(events)}")
    print(f"wrong_selections = {sum(event.wrong for event in events)}")
    print(f"through_fc = {abs(charge.charge) * 1e15:.3f}")
    print(f"glitch_v = {glitch.glitch:.4f}")
    print(f"overlap_fc = {overlap.overlap * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
