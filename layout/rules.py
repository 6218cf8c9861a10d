import math
import re
import sys

import klayout.db as db
import numpy as np

# layer numbers of the kit's layer table (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)

# per metal: width that a line must exceed, parallel run that must be exceeded, and the space then required
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

# name, drawing, label and thickness in um, from SG13G2 Process Specification Rev. 1.2, 2.16 Layer Thickness Values
METALS = [
    ("Metal1", (8, 0), (8, 25), 0.42),
    ("Metal2", (10, 0), (10, 25), 0.49),
    ("Metal3", (30, 0), (30, 25), 0.49),
    ("Metal4", (50, 0), (50, 25), 0.49),
    ("Metal5", (67, 0), (67, 25), 0.49),
    ("TopMetal1", (126, 0), (126, 25), 2.0),
    ("TopMetal2", (134, 0), (134, 25), 3.0),
]
# the via above each metal but the last
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

PAD_NETS = re.compile(r"(PAD|PROT|IN\d+)$")
CLAMP_NETS = re.compile(r"PAD$")
RAIL_NETS = re.compile(r"(VDD|VSS)$")

# spaces are sought this far beyond the required one, so a margin is never printed above it
SEARCH = 2.0

CIRCLE_SIDES = 256


class RuleError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def circle(radius):
    """The polygon lies inside the circle, so a distance found with it errs high, by under 0.01%."""
    steps = [2 * math.pi * k / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])


def lu_b_um(layout, top):
    active = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    nplus = active - psd - region(layout, top, NSD_BLOCK) - well
    ties = ((active & psd) - well).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        raise RuleError(f"{top.name}: no N+ active outside NWell")
    if ties.is_empty():
        raise RuleError(f"{top.name}: no contacted substrate tie")

    # least growth of the ties that covers every N+ point, to one database unit
    low, high = 0, 2 * (nplus + ties).bbox().perimeter()
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def edge_array(edges, dbu):
    return np.array([[e.x1, e.y1, e.x2, e.y2] for e in edges.each()], float).reshape(-1, 4) * dbu


def facing(wide, metal, dbu):
    """Gap and parallel run from every outer edge of a wide part to every metal edge that faces it."""
    near = edge_array(wide.edges() & metal.edges(), dbu)
    far = edge_array(metal.edges(), dbu)
    along = near[:, 2:] - near[:, :2]
    length = np.hypot(along[:, 0], along[:, 1])
    unit = along / length[:, None]
    # klayout keeps a polygon's inside on the right of its edges
    outward = np.stack([-unit[:, 1], unit[:, 0]], axis=1)

    start = far[None, :, :2] - near[:, None, :2]
    end = far[None, :, 2:] - near[:, None, :2]
    gap = np.einsum("ijk,ik->ij", start, outward)
    end_gap = np.einsum("ijk,ik->ij", end, outward)
    first = np.einsum("ijk,ik->ij", start, unit)
    last = np.einsum("ijk,ik->ij", end, unit)
    run = np.minimum(first, length[:, None]) - np.maximum(last, 0.0)
    opposed = (np.abs(gap - end_gap) < 1e-6) & (last < first) & (gap > 0)
    return gap[opposed], run[opposed]


def wide_space_margin_um(layout, top):
    margins = [SEARCH]
    found = False
    for name, (layer, rules) in WIDE_RULES.items():
        metal = region(layout, top, layer)
        # inductor turns are exempt on TopMetal2
        lines = metal - region(layout, top, INDUCTOR) if name == "TopMetal2" else metal
        for width, run_limit, space in rules:
            half = round(width / 2 / layout.dbu)
            wide = lines.sized(-half).sized(half)
            if wide.is_empty():
                continue
            found = True
            # every facing pair counts, with no shielding: the kit's shielded check passes two wide lines
            # at 0.20 um on Metal1
            gap, run = facing(wide, metal, layout.dbu)
            judged = (run > run_limit + layout.dbu / 2) & (gap < space + SEARCH)
            margins.extend(gap[judged] - space)
    if not found:
        raise RuleError(f"{top.name}: no wide line on any metal")
    return min(margins)


class Nets:
    """Diffusion and metal joined through contacts and vias, each net named by the labels on its metal.

    Poly is left out, so that a resistor never joins its two heads.
    """

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(layer, name):
            return self.l2n.make_layer(layout.layer(*layer), name)

        self.diffusion = make(ACTIV, "active") - make(GATPOLY, "poly")
        self.l2n.register(self.diffusion, "diffusion")
        self.contacts = make(CONT, "contact")
        self.metals = [make(layer, name) for name, layer, _, _ in METALS]
        self.vias = [make(layer, f"via{index}") for index, layer in enumerate(VIAS)]
        labels = [self.l2n.make_text_layer(layout.layer(*text), f"{name}.text") for name, _, text, _ in METALS]

        for conductor in [self.diffusion, self.contacts] + self.metals + self.vias:
            self.l2n.connect(conductor)
        self.l2n.connect(self.diffusion, self.contacts)
        self.l2n.connect(self.contacts, self.metals[0])
        for index, via in enumerate(self.vias):
            self.l2n.connect(self.metals[index], via)
            self.l2n.connect(via, self.metals[index + 1])
        for metal, text in zip(self.metals, labels):
            self.l2n.connect(metal, text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.texts = [db.Texts(top.begin_shapes_rec(layout.layer(*text))) for _, _, text, _ in METALS]

    def labelled(self):
        for net in self.circuit.each_net() if self.circuit else []:
            if net.name:
                yield net, net.name.split(",")

    def names(self, pattern):
        return sorted({name for _, names in self.labelled() for name in names if pattern.match(name)})

    def shapes(self, name, layer):
        """Shapes of layer on every net that carries the label name."""
        shapes = db.Region()
        for net, names in self.labelled():
            if name in names:
                shapes += self.l2n.shapes_of_net(net, layer, True)
        return shapes.merged()

    def pins(self, name, index):
        """Metal of the net on one layer that carries its label there, which is taken as the port's bus."""
        return self.shapes(name, self.metals[index]).interacting(self.texts[index].with_text(name, False))


# guard rings

def rings(ties):
    """(hole, outline) of every closed ring in the ties, both filled."""
    found = []
    for polygon in ties.each_merged():
        outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
        for index in range(polygon.holes()):
            found.append((db.Region(db.Polygon(list(polygon.each_point_hole(index)))), outline))
    return found


def inside(shapes, enclosures):
    return any((shapes - enclosure).is_empty() for enclosure, _ in enclosures)


def unguarded_um2(layout, top, nets):
    """None for a cell with no diffusion on a pad net."""
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL).merged()
    pads = db.Region()
    for name in nets.names(PAD_NETS):
        pads += nets.shapes(name, nets.diffusion)
    nplus = pads - psd - well
    pplus = pads & psd & well
    if nplus.is_empty() and pplus.is_empty():
        return None
    ptap_rings = rings((nets.shapes("VSS", nets.diffusion) & psd) - well)
    ntap_rings = rings((nets.shapes("VDD", nets.diffusion) & well) - psd)

    # N+ within a P+ ring that lies within an NWell ring
    guarded = db.Region()
    for hole, outline in ptap_rings:
        if inside(outline, ntap_rings):
            guarded += hole
    loose = (nplus - guarded).area()

    # P+ within an N+ ring whose well lies within a P+ ring
    guarded = db.Region()
    for hole, outline in ntap_rings:
        wells = db.Region([db.Polygon(list(part.each_point_hull())) for part in well.interacting(outline).each()])
        if inside(wells, ptap_rings):
            guarded += hole & well
    loose += (pplus - guarded).area()
    return loose * layout.dbu ** 2


# clamp strapping

def turned(region, transpose):
    return region.transformed(db.Trans.M45) if transpose else region


def joined(metals, vias, start, area):
    """Indexes of the metals joined to those in start by vias within area."""
    layers = set(start)
    grown = True
    while grown:
        grown = False
        for index, via in enumerate(vias):
            pair = {index, index + 1}
            if len(layers & pair) == 1 and not (via & area & metals[index] & metals[index + 1]).is_empty():
                layers |= pair
                grown = True
    return layers


def cuts(metals, box, levels=()):
    """Length of each metal on a cut across the box in x, for each stretch in y over which it holds.

    A list of (bottom, top, lengths) from the bottom of the box, all in database units.
    """
    window = db.Region(box)
    clipped = [metal & window for metal in metals]
    edges = {box.bottom, box.top, *levels}
    for part in clipped:
        for edge in part.edges().each():
            edges.update((edge.y1, edge.y2))
    edges = sorted(y for y in edges if box.bottom <= y <= box.top)
    stretches = []
    for bottom, top in zip(edges, edges[1:]):
        cut = db.Region(db.Box(box.left, bottom, box.right, top))
        stretches.append((bottom, top, [(part & cut).area() / (top - bottom) for part in clipped]))
    return stretches


def section(lengths, layers, dbu):
    return sum(METALS[index][3] * lengths[index] * dbu for index in layers)


def covered(lengths, width):
    """Indexes of the metals whose port covers the lane, the ports following the metals in lengths."""
    return {index for index, length in enumerate(lengths[len(METALS):]) if length >= width - 1}


def walk(stretches, index, step, width, layers, dbu):
    """From the finger's end along its lane to the first stretch that the net's port covers across the lane.

    Returns the least cross-section on the way (inf where the bus starts at the finger) and the bus's
    stretch, or None where the finger's metal ends first.
    """
    least = math.inf
    while 0 <= index < len(stretches):
        lengths = stretches[index][2]
        if covered(lengths, width):
            return least, index
        here = section(lengths, layers, dbu)
        if here <= 0:
            return None
        least = min(least, here)
        index += step
    return None


def band(stretches, index, width):
    """Run of stretches either side of index that the port covers across the lane, and the metals covering."""
    low = high = index
    while low > 0 and covered(stretches[low - 1][2], width):
        low -= 1
    while high < len(stretches) - 1 and covered(stretches[high + 1][2], width):
        high += 1
    covering = set().union(*(covered(lengths, width) for _, _, lengths in stretches[low:high + 1]))
    return stretches[low][0], stretches[high][1], covering


def clamp_fingers(layout, top, nets, pad_names, rail_names):
    """Every source and drain finger of a MOS with diffusion on a clamp net."""
    active = region(layout, top, ACTIV).merged()
    poly = region(layout, top, GATPOLY)
    channels = active & poly
    pieces = {name: nets.shapes(name, nets.diffusion) for name in pad_names + rail_names}
    fingers = []
    for device in active.interacting(channels).each():
        parts = db.Region(device) - poly
        if all(parts.overlapping(pieces[name]).is_empty() for name in pad_names):
            continue
        gates = channels & db.Region(device)
        for part in parts.each():
            part = db.Region(part)
            shared = part.edges() & gates.edges()
            if shared.is_empty():
                continue
            box = part.bbox()
            net = next((name for name in pad_names + rail_names if not part.overlapping(pieces[name]).is_empty()), None)
            if net is None:
                raise RuleError(f"{top.name}: clamp finger at {box.to_dtype(layout.dbu)} is on no pad or rail net")
            if all(edge.dx() == 0 for edge in shared.each()):
                transpose = False
            elif all(edge.dy() == 0 for edge in shared.each()):
                transpose = True
            else:
                raise RuleError(f"{top.name}: clamp finger at {box.to_dtype(layout.dbu)} is not a strip")
            if (nets.contacts & part & nets.metals[0]).is_empty():
                raise RuleError(f"{top.name}: clamp finger at {box.to_dtype(layout.dbu)} has no contact")
            fingers.append({"part": part, "net": net, "served": shared.length() * layout.dbu,
                            "transpose": transpose, "gates": gates.interacting(part),
                            "layers": joined([nets.shapes(net, metal) for metal in nets.metals], nets.vias, {0}, part)})
    return fingers


def strap_um2_per_um(layout, top, nets, pads=CLAMP_NETS, rails=RAIL_NETS):
    """Least metal cross-section per um of gate width from a clamp finger to its pad or rail bus.

    A clamp is a MOS with diffusion on a pad net, and its fingers are its source and drain strips.
    Each finger's lane is its diffusion widened to the middle of the gates beside it, and runs the
    length of the cell along the finger. From each end of the finger the lane is followed to the
    first stretch that the net's port (its metal that carries the net's label on that layer) covers
    across the lane's whole width, which is taken as the bus. On the way the cross-section is the
    covered width times thickness, summed over the metals joined by vias over the finger, and the
    least of it is divided by the gate width that the finger serves. A bus is swept along the
    fingers that reach it, over the run of stretches that it covers, and its least cross-section is
    divided by the gate width of all those fingers, because where the port is joined at the level
    above is not known here. An end scores the lesser of its strap's and its bus's figure, a finger
    the better of its two ends, and the cell its worst finger. A cell with no clamp gives None.

    A strap that leaves its lane or changes layer beyond the finger is not followed, and such a
    finger fails the run.
    """
    dbu = layout.dbu
    pad_names, rail_names = nets.names(pads), nets.names(rails)
    fingers = clamp_fingers(layout, top, nets, pad_names, rail_names)
    if not fingers:
        return None
    metals = {}

    def metal(net, transpose):
        if (net, transpose) not in metals:
            ports = [nets.pins(net, index) for index in range(len(METALS))]
            metals[net, transpose] = [turned(shapes, transpose) for shapes in
                                      [nets.shapes(net, layer) for layer in nets.metals] + ports]
        return metals[net, transpose]

    ends = []
    for number, finger in enumerate(fingers):
        transpose = finger["transpose"]
        part = turned(finger["part"], transpose).bbox()
        gates = turned(finger["gates"], transpose)
        span = turned(db.Region(top.bbox()), transpose).bbox()
        left, right = part.left, part.right
        for gate in gates.each():
            grow = gate.bbox().width() // 2
            if gate.bbox().right <= part.left:
                left = part.left - grow
            if gate.bbox().left >= part.right:
                right = part.right + grow
        width = right - left
        stretches = cuts(metal(finger["net"], transpose), db.Box(left, span.bottom, right, span.top),
                         (part.bottom, part.top))
        starts = [(next((k for k, stretch in enumerate(stretches) if stretch[0] >= part.top), len(stretches)), 1),
                  (max((k for k, stretch in enumerate(stretches) if stretch[1] <= part.bottom), default=-1), -1)]
        for start, step in starts:
            found = walk(stretches, start, step, width, finger["layers"], dbu)
            if found is not None:
                least, index = found
                low, high, covering = band(stretches, index, width)
                box = db.Box(left, low, right, high)
                port = metal(finger["net"], transpose)[len(METALS):]
                ports = {(k, str(polygon.bbox())) for k in covering
                         for polygon in port[k].interacting(db.Region(box)).each()}
                ends.append({"finger": number, "strap": least / finger["served"], "net": finger["net"],
                             "transpose": transpose, "box": box, "covering": covering, "ports": ports})

    # ends that reach one port polygon share a bus
    groups = []
    for end in ends:
        joined_groups = [group for group in groups if any(
            other["transpose"] == end["transpose"] and other["ports"] & end["ports"] for other in group)]
        for group in joined_groups:
            groups.remove(group)
        groups.append(sum(joined_groups, []) + [end])

    for group in groups:
        net, transpose = group[0]["net"], group[0]["transpose"]
        bus = db.Box()
        for end in group:
            bus += end["box"]
        start = set().union(*(end["covering"] for end in group))
        layers = joined([nets.shapes(net, layer) for layer in nets.metals], nets.vias, start,
                        turned(db.Region(bus), transpose))
        # the sweep runs across the fingers, which is along x of the other frame
        across = cuts(metal(net, not transpose)[:len(METALS)], bus.transformed(db.Trans.M45))
        narrowest = min(section(lengths, layers, dbu) for _, _, lengths in across)
        served = sum(fingers[number]["served"] for number in {end["finger"] for end in group})
        for end in group:
            end["score"] = min(end["strap"], narrowest / served)

    scores = {}
    for end in ends:
        scores[end["finger"]] = max(scores.get(end["finger"], -math.inf), end["score"])
    for number, finger in enumerate(fingers):
        if number not in scores:
            box = finger["part"].bbox().to_dtype(dbu)
            raise RuleError(f"{top.name}: the metal of the clamp finger at {box} reaches no bus along its lane")
    return min(scores.values())


def measure(path):
    layout, top = read(path)
    nets = Nets(layout, top)
    return {"cell": top.name, "lu_b_um": lu_b_um(layout, top),
            "wide_space_margin_um": wide_space_margin_um(layout, top),
            "unguarded_um2": unguarded_um2(layout, top, nets),
            "strap_um2_per_um": strap_um2_per_um(layout, top, nets)}


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        return 2
    try:
        cells = [measure(path) for path in paths]
        strapped = [cell["strap_um2_per_um"] for cell in cells if cell["strap_um2_per_um"] is not None]
        if not strapped:
            raise RuleError("no clamp finger in any cell")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for cell in cells:
        print(f"{cell['cell']}_lu_b_um = {cell['lu_b_um']:.3f}")
        print(f"{cell['cell']}_wide_space_margin_um = {cell['wide_space_margin_um']:.3f}")
        if cell["unguarded_um2"] is not None:
            print(f"{cell['cell']}_unguarded_um2 = {cell['unguarded_um2']:.3f}")
        if cell["strap_um2_per_um"] is not None:
            print(f"{cell['cell']}_strap_um2_per_um = {cell['strap_um2_per_um']:.5f}")
    print(f"lu_b_um = {max(cell['lu_b_um'] for cell in cells):.3f}")
    print(f"wide_space_margin_um = {min(cell['wide_space_margin_um'] for cell in cells):.3f}")
    print(f"unguarded_um2 = {sum(cell['unguarded_um2'] or 0.0 for cell in cells):.3f}")
    print(f"strap_um2_per_um = {min(strapped):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
