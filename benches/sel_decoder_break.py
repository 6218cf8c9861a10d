"""Break before make of every select change in the decoder's break bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402
import switching  # noqa: E402
from switching import DRIVE_V, drive  # noqa: E402

TABLE = "sel_decoder_break.txt"
GROUP_S = 20e-9
INPUT_MOVE_V = 1e-3


class Event:
    def __init__(self, time, old, new, levels):
        self.time, self.old, self.new, self.levels = time, old, new, levels
        self.rising = levels[0] < levels[1]
        self.off = self.on = None
        self.none = self.noneb = self.hold = None
        self.missed = False
        self.glitch = 0.0
        self.glitch_net = ""

    @property
    def interval(self):
        return self.on - self.off

    def __str__(self):
        return (f"code {self.old} to {self.new}, inputs {self.levels[0]:.1f} to {self.levels[1]:.1f} V, "
                f"at {self.time * 1e6:.3f} us")


def load(path):
    columns = wrdata.read(path)
    count = switching.channel_count(columns, "in")
    names = ["time"] + [f"v(s{bit}src)" for bit in range(count.bit_length() - 1)]
    names += [f"v(in{k}src)" for k in range(count)]
    names += [f"v(en{k})" for k in range(count)] + [f"v(enb{k})" for k in range(count)]
    names += ["v(none)", "v(noneb)", "v(mux)"]
    data = {name: np.array(wrdata.column(columns, name)) for name in names}
    step = np.diff(data["time"])
    if np.any(step < 0):
        raise wrdata.BadData(f"{path}: time goes back")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in data.items()}


def find_events(data):
    time = data["time"]
    code = switching.codes(data)
    changes = np.flatnonzero(np.diff(code)) + 1
    events = []
    index = 0
    while index < len(changes):
        first = last = changes[index]
        while index + 1 < len(changes) and time[changes[index + 1]] - time[first] < GROUP_S:
            index += 1
            last = changes[index]
        old, new = int(code[first - 1]), int(code[last])
        if old != new:
            levels = [float(np.interp(time[first], time, data[f"v(in{k}src)"])) for k in (old, new)]
            events.append(Event(time[first], old, new, levels))
        index += 1
    return events


def window_end(data, event, following):
    """The next select edge or the first move of an input after this one, whichever comes first."""
    time = data["time"]
    end = time[-1] if following is None else following.time
    after = time > event.time
    for k in range(switching.channels(data)):
        source = data[f"v(in{k}src)"]
        moved = np.flatnonzero(after & (np.abs(source - np.interp(event.time, time, source)) > INPUT_MOVE_V))
        if len(moved):
            end = min(end, time[moved[0]])
    return end


def margin(data, code):
    """Gate drive of channel code past DRIVE_V, positive where it conducts."""
    return drive(data[f"v(en{code})"], data[f"v(enb{code})"], data[f"v(in{code}src)"], data["v(mux)"]) - DRIVE_V


def crossings(time, values, rising):
    """Times at which values pass zero upward (rising) or downward, interpolated between samples."""
    above = values > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(data, event, following):
    time = data["time"]
    end = window_end(data, event, following)
    inside = (time >= event.time) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise wrdata.BadData(f"no samples after the edge of {event}")
    start = np.flatnonzero(inside)[0]
    old, new = margin(data, event.old), margin(data, event.new)
    if old[start] <= 0 or new[start] > 0:
        raise wrdata.BadData(f"channel {event.old} is not the one conducting at the edge of {event}")
    if old[inside][-1] > 0:
        raise wrdata.BadData(f"channel {event.old} still conducts at the end of {event}")
    ons = crossings(time[inside], new[inside], rising=True)
    if not len(ons):
        raise wrdata.BadData(f"channel {event.new} never conducts after {event}")
    event.off = crossings(time[inside], old[inside], rising=False)[-1]
    event.on = ons[0]

    # enables of a third channel, from their level at the edge
    for k in range(switching.channels(data)):
        if k in (event.old, event.new):
            continue
        enable, inverse = data[f"v(en{k})"], data[f"v(enb{k})"]
        rise = enable[inside].max() - enable[start]
        fall = inverse[start] - inverse[inside].min()
        for move, net in ((rise, f"EN{k}"), (fall, f"ENB{k}")):
            if move > event.glitch:
                event.glitch, event.glitch_net = move, net

    if event.interval > 0:
        break_dummy(data, event, inside)


def break_dummy(data, event, inside):
    """NONE and NONEB against the old channel's ENB, all at half the supply.

    Only a change with a break is measured, since while two channels overlap no moment has every ENB high.
    A break that NONE and NONEB do not span, rising and falling back, is counted as missed, so that it never
    hides the break itself.
    """
    time = data["time"][inside]
    half = 0.5 * switching.supply(data)
    last = crossings(time, data[f"v(enb{event.old})"][inside] - half, rising=True)
    rises = crossings(time, data["v(none)"][inside] - half, rising=True)
    falls = crossings(time, data["v(noneb)"][inside] - half, rising=False)
    releases = crossings(time, data["v(none)"][inside] - half, rising=False)
    if len(rises):
        releases = releases[releases > rises[0]]
    if not len(last) or not len(rises) or not len(falls) or not len(releases):
        event.missed = True
        return
    event.none, event.noneb = rises[0] - last[0], falls[0] - last[0]
    event.hold = releases[0] - event.on


def evaluate(path):
    return switching.evaluate(path, (load, find_events, measure))


def main(argv):
    if len(argv) != 2:
        print("usage: sel_decoder_break.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        events = evaluate(Path(argv[1]) / TABLE)
    except wrdata.BadData as error:
        print(f"sel_decoder_break: {error}", file=sys.stderr)
        return 1

    least = min(events, key=lambda event: event.interval)
    most = max(events, key=lambda event: event.interval)
    glitch = max(events, key=lambda event: event.glitch)
    broken = [event for event in events if event.none is not None]
    print(f"least break {least.interval * 1e9:.3f} ns: {least}")
    print(f"longest break {most.interval * 1e9:.3f} ns: {most}")
    print(f"worst glitch on {glitch.glitch_net or 'none'}: {glitch}")
    print(f"events = {len(events)}")
    print(f"break_ns = {least.interval * 1e9:.4f}")
    print(f"break_max_ns = {most.interval * 1e9:.4f}")
    print(f"glitch_v = {glitch.glitch:.4f}")
    missed = [event for event in events if event.missed]
    if missed:
        print(f"NONE missed {len(missed)} breaks, first {missed[0]}")
    print(f"none_missed = {len(missed)}")
    if not broken:
        print("NONE spans no break, so its timing is not measured")
        return 0
    late = max(broken, key=lambda event: event.none)
    late_inverse = max(broken, key=lambda event: event.noneb)
    short = min(broken, key=lambda event: event.hold)
    print(f"latest NONE {late.none * 1e9:.3f} ns after the old ENB: {late}")
    print(f"latest NONEB {late_inverse.noneb * 1e9:.3f} ns after the old ENB: {late_inverse}")
    print(f"shortest hold of NONE {short.hold * 1e9:.3f} ns past the new channel's turn-on: {short}")
    print(f"none_delay_ns = {late.none * 1e9:.4f}")
    print(f"noneb_delay_ns = {late_inverse.noneb * 1e9:.4f}")
    print(f"none_hold_ns = {short.hold * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
