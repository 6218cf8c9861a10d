import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import kit_strap  # noqa: E402
import rules  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)
VIA1, METAL1_TEXT = (19, 0), (8, 25)


def cell(shapes, name="case"):
    """Boxes as (layer, (left, bottom, right, top)) and labels as (layer, (x, y, text)), in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, area in shapes:
        if len(area) == 3:
            top.shapes(layout.layer(*layer)).insert(db.DText(area[2], db.DTrans(db.DVector(*area[:2]))))
        else:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*area))
    return layout, top


def tie(left, bottom, right, top):
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def reach(shapes):
    return rules.lu_b_um(*cell(shapes))


def margin(shapes):
    return rules.wide_space_margin_um(*cell(shapes))


def run(tmp_path, capsys, *cells):
    paths = []
    for index, shapes in enumerate(cells):
        layout, _ = cell(shapes, f"case{index}")
        path = tmp_path / f"case{index}.gds"
        layout.write(str(path))
        paths.append(path)
    status = rules.main([str(path) for path in paths])
    return status, capsys.readouterr().out


# latch-up reach

def test_strip_with_tie_at_one_end():
    strip = [(ACTIV, (0, 0, 30, 0.5))]
    assert reach(strip + tie(-2, -0.5, -1, 1)) == pytest.approx(31.0, abs=0.01)


def test_tie_at_the_other_end():
    strip = [(ACTIV, (0, 0, 30, 0.5))]
    assert reach(strip + tie(31, -0.5, 32, 1)) == pytest.approx(31.0, abs=0.01)


def test_strip_within_reach():
    assert reach([(ACTIV, (0, 0, 10, 0.5))] + tie(-2, -0.5, -1, 1)) == pytest.approx(11.0, abs=0.01)


def test_factor_of_two_in_length():
    short = reach([(ACTIV, (0, 0, 30, 0.5))] + tie(-2, -0.5, -1, 1))
    long = reach([(ACTIV, (0, 0, 60, 0.5))] + tie(-2, -0.5, -1, 1))
    assert long - 1 == pytest.approx(2 * (short - 1), abs=0.02)


def test_far_point_off_the_strip_axis():
    strip = [(ACTIV, (0, 0, 30, 4))]
    assert reach(strip + tie(-2, 3.5, -1, 4)) == pytest.approx(math.hypot(31, 3.5), abs=0.01)


def test_centre_of_a_ringed_area():
    ring = tie(-2, -2, 22, -1) + tie(-2, 21, 22, 22) + tie(-2, -1, -1, 21) + tie(21, -1, 22, 21)
    assert reach([(ACTIV, (0, 0, 20, 20))] + ring) == pytest.approx(11.0, abs=0.01)


def test_well_active_and_uncontacted_ties_do_not_count():
    strip = [(ACTIV, (0, 0, 10, 0.5))] + tie(-2, -0.5, -1, 1)
    well_tie = [(NWELL, (9, 2, 13, 6))] + tie(10, 3, 12, 5)
    bare_tie = [(ACTIV, (11, -0.5, 12, 1)), (PSD, (10.9, -0.6, 12.1, 1.1))]
    well_active = [(NWELL, (40, 0, 50, 5)), (ACTIV, (41, 1, 49, 4))]
    assert reach(strip + well_tie + bare_tie + well_active) == pytest.approx(11.0, abs=0.01)


# space beside wide lines

def pair(layer, width, other, gap, run=5.0, length=5.0, swapped=False):
    """A wide line along x and a second line above it, overlapping it by run."""
    bottom = width + gap
    lines = [(layer, (0, 0, length, width)), (layer, (length - run, bottom, 2 * length - run, bottom + other))]
    return lines[::-1] if swapped else lines


@pytest.mark.parametrize("swapped", [False, True])
def test_unequal_wide_lines_in_both_orders(swapped):
    assert margin(pair(METAL1, 12.0, 0.5, 0.5, run=20, length=20, swapped=swapped)) == pytest.approx(-0.1)
    assert margin(pair(METAL1, 0.5, 12.0, 0.5, run=20, length=20, swapped=swapped)) == pytest.approx(-0.1)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_of_two_neighbours(swapped):
    lines = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.25, 5, 2.25)), (METAL1, (0, -0.5, 5, -0.3))]
    assert margin(lines[::-1] if swapped else lines) == pytest.approx(0.03)
    lines[2] = (METAL1, (0, -0.44, 5, -0.24))
    assert margin(lines[::-1] if swapped else lines) == pytest.approx(0.02)


def test_run_at_the_limit():
    assert margin(pair(METAL1, 0.5, 0.16, 0.2, run=0.99)) == pytest.approx(rules.SEARCH)
    assert margin(pair(METAL1, 0.5, 0.16, 0.2, run=1.0)) == pytest.approx(rules.SEARCH)
    assert margin(pair(METAL1, 0.5, 0.16, 0.2, run=1.01)) == pytest.approx(-0.02)


def test_space_either_side_of_the_rule():
    assert margin(pair(METAL1, 0.5, 0.5, 0.215)) == pytest.approx(-0.005)
    assert margin(pair(METAL1, 0.5, 0.5, 0.225)) == pytest.approx(0.005)


def test_upper_metals():
    assert margin(pair(METAL2, 0.4, 0.2, 0.23)) == pytest.approx(-0.01)
    assert margin(pair(METAL5, 0.4, 0.2, 0.25)) == pytest.approx(0.01)


def test_line_at_the_width_limit_is_not_wide():
    with pytest.raises(rules.RuleError, match="no wide line"):
        margin(pair(METAL2, 0.39, 0.2, 0.22))
    assert margin(pair(METAL2, 0.39, 0.2, 0.22) + [(METAL2, (50, 0, 51, 1))]) == pytest.approx(rules.SEARCH)
    assert margin(pair(METAL2, 0.4, 0.2, 0.22)) == pytest.approx(-0.02)
    assert margin(pair(METAL1, 0.31, 0.16, 0.2)) == pytest.approx(-0.02)


def test_ten_micron_width_and_run():
    assert margin(pair(METAL1, 10.5, 0.5, 0.5, run=10.5, length=12)) == pytest.approx(-0.1)
    assert margin(pair(METAL1, 10.5, 0.5, 0.5, run=9.5, length=12)) == pytest.approx(0.28)
    assert margin(pair(METAL1, 10.0, 0.5, 0.5, run=10.5, length=12)) == pytest.approx(0.28)
    assert margin(pair(METAL2, 10.5, 0.5, 0.65, run=10.5, length=12)) == pytest.approx(0.05)


def test_narrow_line_beside_a_wide_one():
    assert margin(pair(METAL1, 0.5, 0.16, 0.2)) == pytest.approx(-0.02)
    remote_wide = [(METAL1, (50, 0, 51, 1))]
    assert margin(pair(METAL1, 0.3, 0.16, 0.19) + remote_wide) == pytest.approx(rules.SEARCH)


def test_notch_of_one_line():
    comb = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1, 0.5, 1.2)), (METAL1, (0, 1.2, 5, 1.7))]
    assert margin(comb) == pytest.approx(-0.02)


def test_top_metal_two():
    assert margin(pair(TOPMETAL2, 6.0, 3.0, 4.9, run=55, length=60)) == pytest.approx(-0.1)
    assert margin(pair(TOPMETAL2, 6.0, 3.0, 4.9, run=45, length=60)) == pytest.approx(rules.SEARCH)


# guard rings

def moved(shapes, dx, dy):
    return [(layer, (area[0] + dx, area[1] + dy) + tuple(area[2:3]) if len(area) == 3 else
             (area[0] + dx, area[1] + dy, area[2] + dx, area[3] + dy)) for layer, area in shapes]


def frame(layer, left, bottom, right, top, width):
    return [(layer, (left, bottom, right, bottom + width)), (layer, (left, top - width, right, top)),
            (layer, (left, bottom, left + width, top)), (layer, (right - width, bottom, right, top))]


def contact(x, y, net=None):
    shapes = [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)), (METAL1, (x - 0.3, y - 0.2, x + 0.3, y + 0.2))]
    return shapes + ([(METAL1_TEXT, (x, y, net))] if net else [])


def ptap_ring(left, bottom, right, top, net="VSS", sides=4):
    ring = frame(ACTIV, left, bottom, right, top, 0.6)[:sides]
    implant = frame(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, 0.8)[:sides]
    return ring + implant + contact((left + right) / 2, bottom + 0.3, net)


def ntap_ring(left, bottom, right, top, net="VDD", sides=4, well=True):
    ring = frame(ACTIV, left, bottom, right, top, 0.6)[:sides]
    wells = frame(NWELL, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, 1.0) if well else []
    return ring + wells + contact((left + right) / 2, bottom + 0.3, net)


def nmos_device(net="PAD"):
    """Two gates across a 4 by 10 um active; the 1 um drain in the middle is on net, 10 um2."""
    return ([(ACTIV, (0, 0, 4, 10)), (GATPOLY, (1.0, -0.5, 1.5, 10.5)), (GATPOLY, (2.5, -0.5, 3.0, 10.5))]
            + contact(2, 5, net))


def pmos_device(net="PAD"):
    return nmos_device(net) + [(PSD, (-0.2, -0.2, 4.2, 10.2))]


DRAIN = pytest.approx(10.0)


def unguarded(shapes):
    layout, top = cell(shapes)
    return rules.unguarded_um2(layout, top, rules.Nets(layout, top))


def test_nmos_in_its_own_ring_alone():
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16)) == pytest.approx(10.0)


def test_nmos_in_a_closed_double_ring():
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18)) == 0


def test_nmos_with_the_outer_ring_open():
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18, sides=3)) == DRAIN
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16, sides=3) + ntap_ring(-4, -8, 8, 18)) == DRAIN


def test_nmos_rings_of_the_wrong_kind():
    # the other type alone, the rings swapped, the outer ring without its well, rings on other nets
    assert unguarded(nmos_device() + ntap_ring(-4, -8, 8, 18)) == DRAIN
    assert unguarded(nmos_device() + ptap_ring(-4, -8, 8, 18) + ntap_ring(-2, -6, 6, 16)) == DRAIN
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18, well=False)) == DRAIN
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16, "GND") + ntap_ring(-4, -8, 8, 18)) == DRAIN
    assert unguarded(nmos_device() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18, "VDDA")) == DRAIN


def pmos_cell(inner=True, outer=True, outer_sides=4):
    shapes = pmos_device() + [(NWELL, (-3.5, -7.5, 7.5, 17.5))]
    if inner:
        shapes += ntap_ring(-2, -6, 6, 16, well=False)
    if outer:
        shapes += ptap_ring(-5, -9, 9, 19, sides=outer_sides)
    return shapes


def test_pmos_rings():
    assert unguarded(pmos_cell()) == 0
    assert unguarded(pmos_cell(outer=False)) == pytest.approx(10.0)
    assert unguarded(pmos_cell(inner=False)) == pytest.approx(10.0)
    assert unguarded(pmos_cell(outer_sides=3)) == pytest.approx(10.0)


def test_well_reaching_past_the_outer_ring():
    assert unguarded(pmos_cell() + [(NWELL, (7.5, 0, 12, 2))]) == pytest.approx(10.0)


def test_areas_of_both_types_add():
    nmos = nmos_device("PROT") + ptap_ring(-2, -6, 6, 16)
    pmos = moved(pmos_cell(outer=False), 30, 0)
    assert unguarded(nmos + pmos) == pytest.approx(20.0)
    assert unguarded(pmos + nmos) == pytest.approx(20.0)


def test_pad_nets():
    for net in ("PAD", "PROT", "IN0", "IN3"):
        assert unguarded(nmos_device(net) + ptap_ring(-2, -6, 6, 16)) == pytest.approx(10.0)
    guarded = nmos_device("IN2") + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18)
    assert unguarded(guarded + moved(nmos_device("MUX") + ptap_ring(-2, -6, 6, 16), 30, 0)) == 0
    for net in ("MUX", "INPUT", "VSS"):
        assert unguarded(nmos_device(net) + ptap_ring(-2, -6, 6, 16)) is None


# clamp strapping

def nmos_clamp(drain=0.4, sources=0.9, pad_bus=2.0, layers=1, neck=None, reach=12):
    """Drain strap up to a PAD bus, source straps down to a VSS bus, each strap on Metal1 (and Metal2)."""
    shapes = [(ACTIV, (0, 0, 4, 10)), (GATPOLY, (1.0, -0.5, 1.5, 10.5)), (GATPOLY, (2.5, -0.5, 3.0, 10.5))]
    shapes += [(CONT, (x - 0.08, 4.92, x + 0.08, 5.08)) for x in (0.5, 2.0, 3.5)]
    strap = [(2 - drain / 2, 0, 2 + drain / 2, reach)]
    if neck:
        strap = [(2 - drain / 2, 0, 2 + drain / 2, 10.5), (2 - neck / 2, 10.5, 2 + neck / 2, 11),
                 (2 - drain / 2, 11, 2 + drain / 2, reach)]
    bus = (-0.5, 12, 4.5, 12 + pad_bus)
    metals = [METAL1, METAL2][:layers]
    for metal in metals:
        shapes += [(metal, area) for area in strap] + [(metal, bus)]
    if layers == 2:
        middle = 12 + pad_bus / 2
        shapes += [(VIA1, (1.905, 4.905, 2.095, 5.095)), (VIA1, (0, middle - 0.095, 0.19, middle + 0.095))]
    shapes += [(METAL1_TEXT, (4, 12 + pad_bus / 2, "PAD"))]
    for x in (0.5, 3.5):
        shapes.append((METAL1, (x - sources / 2, -2, x + sources / 2, 10)))
    return shapes + [(METAL1, (-0.5, -4, 4.5, -2)), (METAL1_TEXT, (4, -3, "VSS"))]


def strap(shapes):
    layout, top = cell(shapes)
    return rules.strap_um2_per_um(layout, top, rules.Nets(layout, top))


def test_drain_strap_on_one_layer():
    # 0.4 um of Metal1 over a drain serving two 10 um gates
    assert strap(nmos_clamp()) == pytest.approx(0.4 * 0.42 / 20)


def test_wider_strap():
    assert strap(nmos_clamp(drain=0.8)) == pytest.approx(0.8 * 0.42 / 20)


def test_second_layer_in_parallel():
    one, two = strap(nmos_clamp()), strap(nmos_clamp(layers=2))
    assert two / one == pytest.approx((0.42 + 0.49) / 0.42)


def test_second_layer_without_a_via_over_the_finger():
    shapes = [shape for shape in nmos_clamp(layers=2) if shape[1] != (1.905, 4.905, 2.095, 5.095)]
    assert strap(shapes) == pytest.approx(0.4 * 0.42 / 20)


def test_neck_between_finger_and_bus():
    assert strap(nmos_clamp(neck=0.2)) == pytest.approx(0.2 * 0.42 / 20)


def test_narrow_bus():
    # 0.2 um of bus carries both gates
    assert strap(nmos_clamp(pad_bus=0.2)) == pytest.approx(0.2 * 0.42 / 20)


def test_source_strap_is_the_worst():
    # each outer source serves one 10 um gate
    assert strap(nmos_clamp(drain=0.8, sources=0.3)) == pytest.approx(0.3 * 0.42 / 10)


def test_turned_clamp():
    layout, top = cell(nmos_clamp(neck=0.2))
    top.transform(db.Trans.R90)
    assert rules.strap_um2_per_um(layout, top, rules.Nets(layout, top)) == pytest.approx(0.2 * 0.42 / 20)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_of_two_clamps(swapped):
    widths = (0.4, 0.8)[::-1] if swapped else (0.4, 0.8)
    shapes = nmos_clamp(drain=widths[0]) + moved(nmos_clamp(drain=widths[1]), 10, 0)
    assert strap(shapes) == pytest.approx(0.4 * 0.42 / 20)
    assert strap(shapes[::-1]) == pytest.approx(0.4 * 0.42 / 20)


def test_strap_that_stops_short_of_its_bus():
    # joined to the bus outside the finger's lane
    detour = [(METAL1, (1.8, 10.6, 5.5, 11)), (METAL1, (4.5, 10.6, 5.5, 14))]
    with pytest.raises(rules.RuleError, match="reaches no bus"):
        strap(nmos_clamp(reach=11) + detour)


def test_plate_that_is_not_the_port():
    plate = [(METAL2, (-0.5, 10.5, 4.5, 11))]
    assert strap(nmos_clamp(layers=2) + plate) == pytest.approx(0.4 * 0.91 / 20)
    assert strap(nmos_clamp(layers=2) + plate + [((10, 25), (4, 10.75, "PAD"))]) == pytest.approx(0.5 * 0.49 / 20)


def test_cell_without_a_clamp():
    assert strap(nmos_device("PROT") + ptap_ring(-2, -6, 6, 16)) is None


def test_clamp_source_on_no_rail():
    with pytest.raises(rules.RuleError, match="no pad or rail net"):
        strap(nmos_clamp()[:-1] + [(METAL1_TEXT, (4, -3, "VSSA"))])


def test_kit_clamp_figure_is_the_limit():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "padmux.toml").read_text())["spec"]}
    figure = kit_strap.kit_strap_um2_per_um()
    assert figure == pytest.approx(0.61 * 0.49 / (2 * 6.66))
    assert rows["clamp_strap"]["min"] == pytest.approx(figure, abs=5e-6)
    assert rows["clamp_strap"]["min"] >= figure - 5e-6


def test_kit_figure_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(rules.RuleError):
        kit_strap.kit_strap_um2_per_um(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(rules.RuleError):
        kit_strap.kit_strap_um2_per_um(garbled)
    layout, _ = cell(nmos_clamp(), "other")
    other = tmp_path / "other.gds"
    layout.write(str(other))
    with pytest.raises(rules.RuleError, match="no cell"):
        kit_strap.kit_strap_um2_per_um(other)


# whole cells and failures

def good_cell():
    clamp = moved(nmos_clamp() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18), 0, 300)
    return [(ACTIV, (0, 0, 30, 0.5))] + tie(-2, -0.5, -1, 1) + pair(METAL1, 1.0, 0.16, 0.3) + clamp


def test_figures_of_two_cells(tmp_path, capsys):
    far = [(ACTIV, (0, 0, 60, 0.5))] + tie(-2, -0.5, -1, 1) + pair(METAL1, 1.0, 0.16, 0.25)
    far += moved(nmos_clamp() + ptap_ring(-2, -6, 6, 16) + ntap_ring(-4, -8, 8, 18), 0, 300)
    status, out = run(tmp_path, capsys, good_cell(), far)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert status == 0
    assert float(figures["case0_lu_b_um"]) == pytest.approx(31.0, abs=0.01)
    assert float(figures["case1_wide_space_margin_um"]) == pytest.approx(0.03)
    assert float(figures["lu_b_um"]) == pytest.approx(61.0, abs=0.01)
    assert float(figures["wide_space_margin_um"]) == pytest.approx(0.03)
    assert float(figures["unguarded_um2"]) == 0
    assert float(figures["case1_strap_um2_per_um"]) == pytest.approx(0.4 * 0.42 / 20, abs=1e-5)


def test_cell_without_nplus(tmp_path, capsys):
    shapes = tie(-2, -0.5, -1, 1) + pair(METAL1, 1.0, 0.16, 0.3)
    assert run(tmp_path, capsys, good_cell(), shapes) == (1, "")


def test_cell_without_wide_line(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 30, 0.5))] + tie(-2, -0.5, -1, 1) + pair(METAL1, 0.3, 0.16, 0.3)
    assert run(tmp_path, capsys, shapes) == (1, "")


def test_cell_without_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 30, 0.5))] + pair(METAL1, 1.0, 0.16, 0.3)
    assert run(tmp_path, capsys, shapes) == (1, "")


def test_cell_without_pad_net(tmp_path, capsys):
    logic = [(ACTIV, (0, 0, 30, 0.5))] + tie(-2, -0.5, -1, 1) + pair(METAL1, 1.0, 0.16, 0.3)
    unguarded_pad = moved(nmos_device("PROT") + ptap_ring(-2, -6, 6, 16), 0, 600)
    status, out = run(tmp_path, capsys, good_cell() + unguarded_pad, logic)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert status == 0
    assert "case1_unguarded_um2" not in figures and "case1_lu_b_um" in figures
    assert float(figures["unguarded_um2"]) == pytest.approx(10.0)
    renamed = [(layer, area[:2] + ("OUT",)) if len(area) == 3 and area[2] == "PAD" else (layer, area)
               for layer, area in good_cell()]
    assert run(tmp_path, capsys, renamed) == (1, "")


def test_no_cell_with_a_clamp(tmp_path, capsys):
    guarded_switch = [(layer, area[:2] + ("PROT",)) if len(area) == 3 and area[2] == "PAD" else (layer, area)
                      for layer, area in good_cell()]
    assert run(tmp_path, capsys, guarded_switch) == (1, "")
    assert run(tmp_path, capsys, guarded_switch, good_cell())[0] == 0


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file(tmp_path, capsys):
    layout, _ = cell(good_cell())
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    for path in (cut, text):
        assert rules.main([str(whole), str(path)]) == 1
        assert capsys.readouterr().out == ""


def test_no_files(capsys):
    assert rules.main([]) != 0
    assert capsys.readouterr().out == ""
