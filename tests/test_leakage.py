import pytest

import leakage
import wrdata
from bench_scripts import run, write_table
LOW, HIGH = 0.3, 3.0


def table(current=lambda code, pad, levels: 1e-9, pads=4, every_code=True):
    """The bench's states: pad k at one end, the others at the other end, under every code (32 of four pads),
    or with channel k and the next channel on (32 of eight pads)."""
    rows = []
    for own in range(pads):
        for own_level, other_level in ((LOW, HIGH), (HIGH, LOW)):
            levels = [own_level if pad == own else other_level for pad in range(pads)]
            for code in range(pads) if every_code else (own, (own + 1) % pads):
                rows.append((code, levels, [current(code, pad, levels) for pad in range(pads)]))
    columns = {"state": [], "code": []}
    columns.update({f"vpad{pad}": [] for pad in range(pads)})
    columns.update({f"ipad{pad}": [] for pad in range(pads)})
    for state, (code, levels, currents) in enumerate(rows):
        columns["state"].append(float(state))
        columns["code"].append(float(code))
        for pad in range(pads):
            columns[f"vpad{pad}"].append(levels[pad])
            columns[f"ipad{pad}"].append(currents[pad])
    return columns


def test_known_leak():
    pad_na, where = leakage.measure(table(lambda code, pad, levels: 2.5e-9 if levels[pad] < 1 else 0.4e-9))
    assert pad_na == pytest.approx(2.5, rel=1e-6)


def test_factor_of_two():
    single, _ = leakage.measure(table(lambda code, pad, levels: 1.5e-9))
    double, _ = leakage.measure(table(lambda code, pad, levels: 3.0e-9))
    assert single == pytest.approx(1.5, rel=1e-6)
    assert double == pytest.approx(3.0, rel=1e-6)


def test_largest_leak_negative():
    # out of the pad at the low end, into it at the high end: the sign flips across the range
    pad_na, where = leakage.measure(table(lambda code, pad, levels: -4e-9 if levels[pad] < 1 else 2e-9))
    assert pad_na == pytest.approx(4.0, rel=1e-6)
    assert "-4 nA" in where and "0.30 V" in where


def test_largest_leak_positive_among_negatives():
    pad_na, _ = leakage.measure(table(lambda code, pad, levels: 3e-9 if levels[pad] > 1 else -2e-9))
    assert pad_na == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("worst_pad", [0, 3])
def test_unequal_pads_both_orders(worst_pad):
    pad_na, where = leakage.measure(table(lambda code, pad, levels: 4e-9 if pad == worst_pad else 1e-9))
    assert pad_na == pytest.approx(4.0, rel=1e-6)
    assert where.startswith(f"PAD{worst_pad} ")


@pytest.mark.parametrize("on", [True, False])
def test_unequal_states_both_orders(on):
    pad_na, where = leakage.measure(table(lambda code, pad, levels: 3e-9 if (code == pad) == on else 1e-9))
    assert pad_na == pytest.approx(3.0, rel=1e-6)
    assert f"channel {'on' if on else 'off'}" in where


def test_missing_state_fails():
    columns = table()
    keep = [row for row, level in enumerate(columns["vpad2"]) if level < 1]
    for name in columns:
        columns[name] = [columns[name][row] for row in keep]
    with pytest.raises(wrdata.BadData, match="PAD2 high"):
        leakage.measure(columns)


def test_script_prints_figure(tmp_path):
    write_table(tmp_path / "leakage.txt", table(lambda code, pad, levels: -3.9e-9 if levels[pad] < 1 else -1.2e-9))
    code, figures, output = run("leakage.py", tmp_path)
    assert code == 0, output
    assert figures == {"pad_na": 3.9, "selected_pad_na": 3.9}


def test_eight_pads_known_leak():
    pad_na, where = leakage.measure(table(lambda code, pad, levels: 2.5e-9 if levels[pad] < 1 else 0.4e-9, pads=8))
    assert pad_na == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("worst_pad", [0, 7])
def test_eight_pads_unequal_both_orders(worst_pad):
    pad_na, where = leakage.measure(table(lambda code, pad, levels: 4e-9 if pad == worst_pad else 1e-9, pads=8))
    assert pad_na == pytest.approx(4.0, rel=1e-6)
    assert where.startswith(f"PAD{worst_pad} ")


def test_selected_pad_carries_the_off_switches():
    # each off switch adds 0.3 nA to the selected pad at the low end, and the other pads leak 0.2 nA
    def current(code, pad, levels):
        if pad != code:
            return 0.2e-9
        others = sum(1 for other, level in enumerate(levels) if other != pad and level > 1)
        return -(1e-9 + 0.3e-9 * others) if levels[pad] < 1 else 1e-9

    columns = table(current, pads=8)
    assert leakage.selected_leak(columns) == pytest.approx(3.1, rel=1e-6)
    assert leakage.selected_leak(table(current)) == pytest.approx(1.9, rel=1e-6)


def test_eight_pads_missing_current_fails():
    columns = table(pads=8)
    del columns["ipad6"]
    with pytest.raises(wrdata.BadData, match="not 0 to 3 or 0 to 7"):
        leakage.measure(columns)


def test_six_pads_fail():
    with pytest.raises(wrdata.BadData, match="not 0 to 3 or 0 to 7"):
        leakage.measure(table(pads=6))


def test_eight_pads_script_prints_figures(tmp_path):
    write_table(tmp_path / "leakage.txt", table(lambda code, pad, levels: -2.2e-9 if code == pad else 0.7e-9, pads=8))
    code, figures, output = run("leakage.py", tmp_path)
    assert code == 0, output
    assert figures == {"pad_na": 2.2, "selected_pad_na": 2.2}


def test_eight_pads_own_and_next_code_cover_every_state():
    columns = table(lambda code, pad, levels: 1.2e-9 if code == pad and levels[pad] > 1 else 0.5e-9, pads=8,
                    every_code=False)
    assert len(columns["code"]) == 32
    pad_na, where = leakage.measure(columns)
    assert pad_na == pytest.approx(1.2, rel=1e-6)
    assert "channel on" in where and "3.00 V" in where
