"""The junctions that the extracted devices of each mux present on MUX, against the drawn fold and break dummy."""

from pathlib import Path

import pytest

from spice_numbers import number

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "build" / "xschem"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rsil", "rppd", "rhigh"}
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6

# drawn fold: gates of NMOS 3u and PMOS 6u, each two fingers around one drain
CELLS = ("tg_mux4", "tg_mux8")
GATE_AREA = 0.57e-12 + 1.14e-12
GATE_PERIMETER = 3.76e-6 + 6.76e-6
TOLERANCE = 0.03


def junctions(parameters):
    """ad, pd, as, ps as the kit's hv MOS simulates them."""
    given = {key: number(parameters.get(key, "0")) for key in ("ad", "pd", "as", "ps")}
    if given["as"] > 1e-50:
        return given

    # the model recomputes all four junctions when as is zero
    fingers = round(number(parameters.get("ng", "1")))
    finger = max(number(parameters["w"]) / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return {"ad": area, "pd": perimeter, "as": area, "ps": perimeter}
    return {"ad": finger * Z2 / 2 * fingers, "pd": (finger + Z2) * fingers,
            "as": finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
            "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)}


def drain_on(text, net="MUX"):
    """Summed area and perimeter on the net, and the MOS terminals that reach it."""
    area = perimeter = 0.0
    terminals = 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*." or words[0].lower() == ".end":
            continue
        kind = words[0][0].upper()
        if kind in "CR":
            if len(words) != 4:
                raise ValueError(f"not a capacitor or resistor: {line}")
            number(words[3])
            continue
        if kind != "X":
            raise ValueError(f"not a kit device: {line}")
        positional = [word for word in words if "=" not in word]
        pairs = [word.split("=", 1) for word in words if "=" in word]

        # a poly resistor lies on field oxide and adds no junction
        if len(positional) == 5 and positional[4].lower() in RESISTORS and all(value for _, value in pairs):
            continue
        if len(positional) != 6 or positional[5].lower() not in MOS or any(not value for _, value in pairs):
            raise ValueError(f"not a kit MOS: {line}")
        parameters = {key.lower(): value for key, value in pairs}
        if "w" not in parameters:
            raise ValueError(f"no width: {line}")
        drain, _, source, _ = positional[1:5]
        sides = junctions(parameters)
        multiplier = number(parameters.get("m", "1"))
        for node, side in ((drain, "d"), (source, "s")):
            if node == net:
                area += multiplier * sides["a" + side]
                perimeter += multiplier * sides["p" + side]
                terminals += 1
    return area, perimeter, terminals


FOLDED = """* one folded gate, two fingers each
.subckt gate IN EN ENB MUX VDD VSS
XN MUX EN IN VSS sg13_hv_nmos w=3u l=0.45u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XP MUX ENB IN VDD sg13_hv_pmos w=6u l=0.4u ng=2 ad=1.14p as=2.04p pd=6.76u
+ ps=13.36u
C1 MUX VSS 1.2e-16
.ends gate
"""

SPLIT = """* the same gate as two single fingers each, the second with its terminals swapped
XN0 MUX EN IN VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u
XN1 IN EN MUX VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u
XP0 MUX ENB IN VDD sg13_hv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.4u
XP1 IN ENB MUX VDD sg13_hv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.4u
"""


def test_known_fold():
    area, perimeter, terminals = drain_on(FOLDED)
    assert area == pytest.approx(0.57e-12 + 1.14e-12)
    assert perimeter == pytest.approx(3.76e-6 + 6.76e-6)
    assert terminals == 2


def test_swapped_terminals_read_the_source_side():
    assert drain_on(SPLIT)[:2] == pytest.approx(drain_on(FOLDED)[:2])
    wrong = SPLIT.replace("XN1 IN EN MUX", "XN1 MUX EN IN")
    assert drain_on(wrong)[0] == pytest.approx(0.57e-12 + 1.14e-12 - 0.285e-12 + 0.51e-12)


def test_zero_source_area_is_recomputed():
    # the whole shared drain on one finger, zeros on the other, as Magic can write them
    text = ("XN0 MUX EN IN VSS sg13_hv_nmos ad=0.57p pd=3.76u as=0.51p ps=3.68u w=1.5u l=0.45u\n"
            "XN1 IN EN MUX VSS sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=1.5u l=0.45u\n")
    area, perimeter, _ = drain_on(text)
    assert area == pytest.approx(0.57e-12 + 1.5e-6 * Z1)
    assert perimeter == pytest.approx(3.76e-6 + 2 * (1.5e-6 + Z1))


@pytest.mark.parametrize("line", [
    "XN0 MUX EN IN VSS sg13_hv_nmos ad=0.285q pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u",
    "XN0 MUX EN IN sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u",
    "XN0 MUX EN IN VSS sg13_hv_nmos ad= pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u",
    "M0 MUX EN IN VSS nmos w=1.5u l=0.45u",
    "C1 MUX VSS",
    "Rfloat0 net_n1 0",
    "XR MUXB MUX VSS rsil l= w=0.5u",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        drain_on(SPLIT + line + "\n")


BREAK = """* a break dummy of one finger with both ends on MUX, junctions left to the kit
XBN MUX NONE MUX VSS sg13_hv_nmos w=0.5u l=0.9u ng=1
"""

LINKED = """* the same dummy with its second end reaching MUX through an rsil
XBN MUX NONE MUXB VSS sg13_hv_nmos w=0.5u l=0.9u ng=1
XR MUXB MUX VSS rsil l=0.5u w=0.5u
"""


def compare(text, drawn):
    """The extraction's junctions on MUX against the drawn ones, read from the schematic's netlist."""
    area, perimeter, terminals = drain_on(text)
    drawn_area, drawn_perimeter, drawn_terminals = drain_on(drawn)
    assert drawn_terminals, "the schematic has no MOS on MUX"
    assert terminals >= drawn_terminals, f"only {terminals} MOS terminals on MUX, {drawn_terminals} drawn"
    assert area == pytest.approx(drawn_area, rel=TOLERANCE), \
        f"{area * 1e12:.3f} pm2 on MUX, {drawn_area * 1e12:.3f} drawn"
    assert perimeter == pytest.approx(drawn_perimeter, rel=TOLERANCE), \
        f"{perimeter * 1e6:.2f} um on MUX, {drawn_perimeter * 1e6:.2f} drawn"


def test_known_break_dummy():
    area, perimeter, terminals = drain_on(BREAK)
    assert area == pytest.approx(2 * 0.5e-6 * Z1)
    assert perimeter == pytest.approx(4 * (0.5e-6 + Z1))
    assert terminals == 2


def test_linked_break_dummy_counts_one_end():
    area, perimeter, terminals = drain_on(LINKED)
    assert area == pytest.approx(0.5e-6 * Z1)
    assert perimeter == pytest.approx(2 * (0.5e-6 + Z1))
    assert terminals == 1


def test_four_known_gates_pass():
    compare(SPLIT * 4, FOLDED * 4)


def test_eight_known_gates_and_break_dummy_pass():
    given = BREAK.replace("ng=1", "ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u")
    compare(SPLIT * 8 + given, FOLDED * 8 + BREAK)


def test_four_gates_fail_as_eight():
    with pytest.raises(AssertionError):
        compare(SPLIT * 4, FOLDED * 8)


def test_missing_break_dummy_fails():
    with pytest.raises(AssertionError):
        compare(SPLIT * 4, FOLDED * 4 + BREAK)


def test_net_metal_booked_as_junction_fails():
    # one end with the other's share, the other with the whole net's metal area and perimeter
    booked = BREAK.replace("ng=1", "ng=1 ad=0.17p pd=1.68u as=7.49p ps=73.8u")
    with pytest.raises(AssertionError):
        compare(SPLIT * 4 + booked, FOLDED * 4 + BREAK)


def test_no_mos_on_mux_fails():
    with pytest.raises(AssertionError):
        compare(SPLIT.replace("MUX", "OUT") + "C1 MUX VSS 1e-15\n", FOLDED)


def test_doubled_drain_fails():
    with pytest.raises(AssertionError):
        compare(SPLIT.replace("ad=0.285p pd=1.88u as=0.51p", "ad=0.57p pd=3.76u as=0.51p") * 4, FOLDED * 4)


def test_schematic_without_mux_devices_fails():
    with pytest.raises(AssertionError):
        compare(SPLIT * 4, FOLDED.replace("MUX", "OUT") * 4)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_fold_matches_drawn(cell):
    path = EXTRACTED / f"{cell}.spice"
    drawn = SCHEMATICS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run signoff extract signoff/{cell}.toml"
    assert drawn.is_file(), f"{drawn} is missing: run make netlists"
    compare(path.read_text(), drawn.read_text())
