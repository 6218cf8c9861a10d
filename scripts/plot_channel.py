#!/usr/bin/env python3
"""Plot of the channel bench: OUT against the four pads and the select code."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata  # noqa: E402


def main(source, target):
    columns = wrdata.read(source)
    time = [t * 1e6 for t in columns["time"]]
    vdd = max(columns["v(vdd)"])
    code = [(s0 > vdd / 2) + 2 * (s1 > vdd / 2) for s0, s1 in zip(columns["v(s0)"], columns["v(s1)"])]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])
    for pad in range(4):
        top.plot(time, columns[f"v(pad{pad})"], linestyle="--", linewidth=0.8, label=f"PAD{pad}")
    top.plot(time, columns["v(out)"], color="black", linewidth=1.4, label="OUT")
    top.plot(time, columns["v(vdd)"], color="grey", linewidth=0.8, label="VDD")
    top.set_ylabel("V")
    top.set_ylim(0, vdd * 1.05)
    top.legend(loc="lower right", fontsize=7, ncol=3)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post", color="tab:purple")
    bottom.set_ylabel("code")
    bottom.set_yticks(range(4))
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
