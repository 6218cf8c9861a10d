"""Charge that one switch of tg_mux4 leaves on 1 pF as it opens, against the input level."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402
import switching  # noqa: E402
import wrdata  # noqa: E402

TABLE = "tg_mux4_injection.txt"
HOLD_F = 1e-12
BEFORE_S = (60e-9, 10e-9)
AFTER_S = (250e-9, 300e-9)
LEAST_LEVELS = 7
RANGE_V = (0.3, 3.0)
LEVEL_TOLERANCE_V = 1e-3


def load(path):
    columns = wrdata.read(path)
    names = ["time", "v(s0src)", "v(source)", "v(hold)", "v(mux)", "v(en0)", "v(enb0)"]
    data = {name: np.array(wrdata.column(columns, name)) for name in names}
    if np.any(np.diff(data["time"]) <= 0):
        raise wrdata.BadData(f"{path}: time does not increase")
    return data


def mean(time, values, start, end):
    return switching.integral(time, values, start, end) / (end - start)


def charges(data):
    """(level, injected charge) at each opening of channel 0, the select's rising edge."""
    time, select, hold = data["time"], data["v(s0src)"], data["v(hold)"]
    if select.max() <= 0:
        raise wrdata.BadData("the select source never rises")
    found = settle.edges(time, select, 0.5 * select.max())
    margin = switching.drive(data["v(en0)"], data["v(enb0)"], hold, data["v(mux)"]) - switching.DRIVE_V
    curve = []
    for (edge, rising), (following, _) in zip(found, found[1:] + [(time[-1], None)]):
        if not rising:
            continue
        before = (edge - BEFORE_S[0], edge - BEFORE_S[1])
        after = (edge + AFTER_S[0], edge + AFTER_S[1])
        if before[0] < time[0] or after[1] > following:
            raise wrdata.BadData(f"no room around the edge at {edge * 1e6:.3f} us")
        if np.interp(before[1], time, margin) <= 0:
            raise wrdata.BadData(f"channel 0 does not conduct before the edge at {edge * 1e6:.3f} us")
        late = (time >= edge + AFTER_S[0]) & (time <= after[1])
        if not late.any() or margin[late].max() > 0:
            raise wrdata.BadData(f"channel 0 still conducts after the edge at {edge * 1e6:.3f} us")
        level = np.interp(edge, time, data["v(source)"])
        step = mean(time, hold, *after) - mean(time, hold, *before)
        curve.append((level, HOLD_F * step))
    levels = sorted(level for level, _ in curve)
    if (len(levels) < LEAST_LEVELS or levels[0] > RANGE_V[0] + LEVEL_TOLERANCE_V
            or levels[-1] < RANGE_V[1] - LEVEL_TOLERANCE_V):
        raise wrdata.BadData(f"{len(levels)} levels from {levels[0] if levels else 0:.2f} V, "
                             f"{LEAST_LEVELS} or more over {RANGE_V[0]} to {RANGE_V[1]} V needed")
    return curve


def name(level):
    """Figure name of a level: charge_0v30_fc at 0.3 V."""
    return f"charge_{level:.2f}".replace(".", "v") + "_fc"


def main(argv):
    if len(argv) != 2:
        print("usage: tg_mux4_injection.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        curve = charges(load(Path(argv[1]) / TABLE))
    except wrdata.BadData as error:
        print(f"tg_mux4_injection: {error}", file=sys.stderr)
        return 1
    for level, charge in curve:
        print(f"{name(level)} = {charge * 1e15:.3f}")
    worst = max(curve, key=lambda point: abs(point[1]))
    print(f"worst {worst[1] * 1e15:.3f} fC at {worst[0]:.2f} V")
    print(f"levels = {len(curve)}")
    print(f"charge_fc = {abs(worst[1]) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
