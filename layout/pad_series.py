import sys

from kit import box, double_ring, new_layout, pin, place, vias, write

CONTACT = 0.16
VIA = 0.19
VIA_PITCH = 0.41
RING = 1.0
SIDE_GAP = 1.0
BOTTOM_GAP = 1.6
TOP_GAP = 2.0
STRAP = (0.4, 1.6)
RINGS_APART = 2.0   # between the two devices' outer rings
TIE = 0.8           # Metal3 ties of the outer rings


def via_column(layout, top, x, bottom, top_edge):
    vias(layout, top, x - VIA / 2, bottom, x + VIA / 2, top_edge, pitch=VIA_PITCH, inset=0)


def via_row(layout, top, y, left, right):
    vias(layout, top, left, y - VIA / 2, right, y + VIA / 2, pitch=VIA_PITCH, inset=0)


def clamp(layout, top, device, tie, x, active_top, width, fingers, rail, bottom_ring):
    finger = width / fingers
    bottom = active_top - finger
    place(layout, top, device, x, bottom, w=f"{width}u", l="0.6u", ng=fingers)

    pitch = 0.98
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    right = strips[-1] + 0.15
    left_ring, right_ring = x - SIDE_GAP - RING, right + SIDE_GAP + RING
    top_ring = active_top + TOP_GAP + RING
    outer = (left_ring - 2 * RING, bottom_ring - 2 * RING, right_ring + 2 * RING, top_ring + 2 * RING)
    double_ring(layout, top, tie, outer, width=RING, gap=RING)

    # gate bar below the fingers
    box(layout, top, "GatPoly", x + 0.34, bottom - 0.72, x + 0.94 + (fingers - 1) * pitch, bottom - 0.18)
    for index in range(fingers):
        centre = x + 0.64 + index * pitch
        box(layout, top, "Cont", centre - CONTACT / 2, bottom - 0.60, centre + CONTACT / 2, bottom - 0.44)
    box(layout, top, "ThickGateOx", x - 0.62, bottom - 1.1, right + 0.62, active_top + 0.62)

    # sources, gates and ring on one Metal1 plate, each finger doubled on Metal2
    box(layout, top, "Metal1", left_ring + RING - 0.1, bottom_ring + RING - 0.1,
        right_ring - RING + 0.1, bottom - 0.34)
    for index, centre in enumerate(strips):
        source = index % 2 == 0
        strip_bottom = bottom - 0.4 if source else bottom
        box(layout, top, "Metal1", centre - 0.15, strip_bottom, centre + 0.15, active_top)
        via_column(layout, top, centre, bottom + 0.05, active_top - 0.05)
        if source:
            box(layout, top, "Metal2", centre - 0.3, bottom_ring, centre + 0.3, active_top)
        else:
            box(layout, top, "Metal2", centre - 0.3, bottom, centre + 0.3, active_top + STRAP[1])

    # rail over the bottom of the ring
    box(layout, top, "Metal2", left_ring, bottom_ring, right_ring, bottom_ring + RING)
    via_row(layout, top, bottom_ring + RING / 2, left_ring + 0.3, right_ring - 0.3)
    pin(layout, top, "Metal2", left_ring, bottom_ring, right_ring, bottom_ring + RING, rail)
    return (left_ring, bottom_ring, right_ring, top_ring), outer, strips[-2] + 0.3


def tie(layout, top, left, bottom, right, top_edge, lowest="Via1"):
    """Metal3 over a ring's Metal1 frame, through a Metal2 pad unless the frame already has one."""
    box(layout, top, "Metal3", left, bottom, right, top_edge)
    box(layout, top, "Metal2", left, bottom, right, top_edge)
    for cut in ("Via1", "Via2") if lowest == "Via1" else ("Via2",):
        vias(layout, top, left, bottom, right, top_edge, cut=cut)


def main(path):
    layout, top = new_layout("pad_series")
    active_top = 16.0
    strap_bottom, strap_top = active_top + STRAP[0], active_top + STRAP[1]

    # rppd turned a quarter so that the PAD head lies on the left edge of the cell.
    # the PCell's far head and implant end 2.27 um beyond its origin, so that is the shift
    head_height = 0.5 * (strap_bottom + strap_top) - 0.5
    place(layout, top, "rppd", 2.27, head_height, quarter_turns=1, w="1.0u", l="1.66u", b="0")
    pad_left, pad_right = 0.0, 0.48
    prot_left, prot_right = 2.40, 2.88
    for left, right in ((pad_left, pad_right), (prot_left, prot_right)):
        box(layout, top, "Metal1", left, head_height - 0.3, right, head_height + 1.3)
        box(layout, top, "Metal2", left, head_height - 0.3, right, head_height + 1.3)
        via_column(layout, top, 0.5 * (left + right), head_height - 0.25, head_height + 1.25)
    pin(layout, top, "Metal2", pad_left, head_height - 0.3, pad_right, head_height + 1.3, "PAD")

    # both inner rings start at the pmos's bottom, which the longer fingers set
    ring_bottom = active_top - 13 - BOTTOM_GAP - RING
    nmos_x = prot_right + 1.12 + 3 * RING + 0.24 + SIDE_GAP
    nmos_ring, nmos_outer, _ = clamp(layout, top, "nmosHV", "ptap1", nmos_x, active_top, 18, 2, "VSS", ring_bottom)
    pmos_x = nmos_outer[2] + 0.24 + RINGS_APART + 3 * RING + SIDE_GAP
    pmos_ring, pmos_outer, strap_end = clamp(layout, top, "pmosHV", "ntap1", pmos_x, active_top, 52, 4, "VDD",
                                             ring_bottom)

    # the nmos's NWell ring to the VDD rail and the pmos's P+ ring to the VSS rail, on Metal3
    low = ring_bottom + 0.1, ring_bottom + RING - 0.1
    tie(layout, top, nmos_outer[2] - RING + 0.1, low[0], nmos_outer[2] - 0.1, low[1])
    tie(layout, top, pmos_ring[0] + 0.1, low[0], pmos_ring[0] + RING - 0.1, low[1], lowest="Via2")
    box(layout, top, "Metal3", nmos_outer[2] - RING + 0.1, low[0], pmos_ring[0] + RING - 0.1, low[1])
    lower = pmos_outer[1] + 0.1, pmos_outer[1] + RING - 0.1
    tie(layout, top, pmos_outer[0] + 0.1, lower[0], pmos_outer[0] + RING - 0.1, lower[1])
    tie(layout, top, nmos_ring[2] - RING + 0.1, low[0], nmos_ring[2] - 0.1, low[1], lowest="Via2")
    box(layout, top, "Metal3", nmos_ring[2] - RING + 0.1, lower[0], pmos_outer[0] + RING - 0.1, lower[1])
    box(layout, top, "Metal3", nmos_ring[2] - RING + 0.1, lower[0], nmos_ring[2] - 0.1, low[1])

    # PROT strap from the resistor head over both clamps
    box(layout, top, "Metal2", prot_left, strap_bottom, strap_end, strap_top)
    pin(layout, top, "Metal2", prot_right, strap_bottom, nmos_ring[0], strap_top, "PROT")
    write(layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
