"""The kit's PCells and layers for the drawing scripts under layout/."""

import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0),
    "pSD": (14, 0), "nSD": (7, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "ThickGateOx": (44, 0), "Substrate": (40, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def new_layout(name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def place(layout, top, device, x, y, quarter_turns=0, **parameters):
    """One kit PCell at (x, y) um, turned counter-clockwise; parameters as the PCell takes them, such as w='11u'."""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {device}")
    trans = db.DTrans(quarter_turns, False, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def box(layout, top, name, left, bottom, right, top_edge):
    top.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top_edge))


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


def vias(layout, top, left, bottom, right, top_edge, pitch=0.5, inset=0.1, size=0.19, cut="Via1"):
    """Via array centred in a box, on the 5 nm grid."""
    # the small term keeps a box of exactly one via from rounding down to none
    columns = int((right - left - 2 * inset - size) / pitch + 1e-6) + 1
    rows = int((top_edge - bottom - 2 * inset - size) / pitch + 1e-6) + 1
    x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
    y0 = snap((bottom + top_edge - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(layout, top, cut, x, y, x + size, y + size)


def plate(layout, top, left, bottom, right, top_edge, metals=METALS, pitch=0.5, inset=0.12):
    """The same box on each metal, joined by via arrays."""
    for metal in metals:
        box(layout, top, metal, left, bottom, right, top_edge)
    for lower in metals[:-1]:
        cut = CUTS[METALS.index(lower)]
        vias(layout, top, left, bottom, right, top_edge, pitch=pitch, inset=inset, cut=cut)


def snap(value):
    return round(value / 0.005) * 0.005


def pin(layout, top, metal, left, bottom, right, top_edge, net):
    """A port: pin shape and text on Metal1, Metal2 or Metal3 in the top cell."""
    area = db.DBox(left, bottom, right, top_edge)
    top.shapes(layer(layout, metal)).insert(area)
    top.shapes(layer(layout, metal + ".pin")).insert(area)
    top.shapes(layer(layout, metal + ".text")).insert(db.DText(net, db.DTrans(area.center() - db.DPoint(0, 0))))


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


JOINT = 0.1


def ring(layout, top, tie, left, bottom, right, top_edge, width=1.0):
    """A closed tie ring of ptap1 or ntap1 bars whose outer edge is the given box, with a Metal1 frame over it.

    The side bars sit between the top and bottom bars, so no two bars' contacts overlap.
    """
    inner = top_edge - bottom - 2 * width
    bars = [(left, bottom, right - left, width), (left, top_edge - width, right - left, width),
            (left, bottom + width, width, inner), (right - width, bottom + width, width, inner)]
    for index, (x, y, w, h) in enumerate(bars):
        # the PCell centres its contacts and can put them 0.08 um from a bar's end, too near the
        # next bar's contacts, so each side bar's PCell stops short and bare diffusion closes the ring
        joint = JOINT if index >= 2 else 0.0
        across, along = (h, w) if w > h else (w, h - 2 * joint)
        cell = layout.create_cell(tie, "SG13_dev", {"w": f"{across:.3f}u", "l": f"{along:.3f}u"})
        rotation = 1 if w > h else 0
        origin = db.DVector(x + w, y) if rotation else db.DVector(x, y + joint)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, origin)))
        if joint:
            box(layout, top, "Activ", x, y, x + w, y + h)
            if tie == "ptap1":
                box(layout, top, "pSD", x - 0.03, y - 0.03, x + w + 0.03, y + h + 0.03)
                box(layout, top, "Substrate", x, y, x + w, y + h)
    inset = 0.08
    for x, y, w, h in bars:
        box(layout, top, "Metal1", x + inset, y + inset, x + w - inset, y + h - inset)
    box(layout, top, "Metal1", left + inset, bottom + inset, left + width - inset, top_edge - inset)
    box(layout, top, "Metal1", right - width + inset, bottom + inset, right - inset, top_edge - inset)


def double_ring(layout, top, inner_tie, outer, width=1.0, gap=1.0, well=0.24):
    """A tie ring of the device's own type inside one of the other type, both closed.

    Returns the inner ring's outer edge. An ntap ring is filled with NWell to well beyond its outer edge.
    """
    left, bottom, right, top_edge = outer
    inner = (left + width + gap, bottom + width + gap, right - width - gap, top_edge - width - gap)
    outer_tie = "ptap1" if inner_tie == "ntap1" else "ntap1"
    ring(layout, top, outer_tie, *outer, width=width)
    ring(layout, top, inner_tie, *inner, width=width)
    if inner_tie == "ntap1":
        box(layout, top, "NWell", inner[0] - well, inner[1] - well, inner[2] + well, inner[3] + well)
    return inner


def join_rings(layout, top, lower, upper, width=1.0):
    """Ties the rings of an NMOS below to those of a PMOS above on Metal2, both pairs (inner, outer) of equal outer width.

    The NMOS's outer NWell ring goes to the PMOS's N+ ring on the left, and the PMOS's outer P+ ring to the
    NMOS's P+ ring on the right.
    """
    (lower_inner, lower_outer), (upper_inner, upper_outer) = lower, upper
    edge = 0.1
    left = lower_outer[0] + edge, upper_inner[1] + width - edge
    box(layout, top, "Metal2", left[0], lower_outer[3] - width + edge, lower_outer[0] + width - edge, left[1])
    box(layout, top, "Metal2", left[0], upper_inner[1] + edge, upper_inner[0] + width - edge, left[1])
    vias(layout, top, left[0], lower_outer[3] - width + edge, lower_outer[0] + width - edge, lower_outer[3] - edge)
    vias(layout, top, upper_inner[0] + edge, upper_inner[1] + edge, upper_inner[0] + width - edge, left[1])

    right = upper_outer[2] - edge, lower_inner[3] - width + edge
    box(layout, top, "Metal2", upper_outer[2] - width + edge, right[1], right[0], upper_outer[1] + width - edge)
    box(layout, top, "Metal2", lower_inner[2] - width + edge, right[1], right[0], lower_inner[3] - edge)
    vias(layout, top, upper_outer[2] - width + edge, upper_outer[1] + edge, right[0], upper_outer[1] + width - edge)
    vias(layout, top, lower_inner[2] - width + edge, right[1], lower_inner[2] - edge, lower_inner[3] - edge)
