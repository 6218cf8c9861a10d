import sys

from kit import box, double_ring, join_rings, new_layout, pin, place, plate, vias, write

LENGTH = 0.6
PITCH = 0.98
NMOS_FINGERS, NMOS_FINGER = 8, 11.0
PMOS_FINGERS, PMOS_FINGER = 14, 19.0
NMOS_ACTIVE = NMOS_FINGERS * PITCH + 0.3
PMOS_ACTIVE = PMOS_FINGERS * PITCH + 0.3

TIE = 1.0
MARGIN = 1.0
RINGS_APART = 2.0   # between the two devices' outer rings
STRAP = 0.7         # each finger's strip on Metal1 to Metal5, 0.28 um apart
CLEAR = 0.4         # strip ends to the strap of the other net
NMOS_BAR = 3.0      # rail and PAD bars carry the whole device at the strips' figure
PMOS_BAR = 5.0
HALF = PMOS_ACTIVE / 2 + MARGIN + 2 * TIE + 1.0


def gate_comb(layout, top, x, fingers, edge, bar_bottom, bar_top):
    """Poly extensions from each gate end to one contacted bar."""
    for k in range(fingers):
        left = x + 0.34 + PITCH * k
        box(layout, top, "GatPoly", left, min(edge, bar_bottom), left + LENGTH, max(edge, bar_top))
    box(layout, top, "GatPoly", x + 0.34, bar_bottom, x + 0.34 + PITCH * (fingers - 1) + LENGTH, bar_top)
    middle = (bar_bottom + bar_top) / 2
    for k in range(2 * fingers - 1):
        centre = x + 0.64 + PITCH * k / 2
        box(layout, top, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)


def strips(layout, top, x, fingers, bottom, top_edge, source_end, drain_end):
    """Every source and drain finger strapped from Metal1 to Metal5 over its length, out to its own bar."""
    for k in range(fingers + 1):
        centre = x + 0.15 + PITCH * k
        end = source_end if k % 2 == 0 else drain_end
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            box(layout, top, metal, centre - STRAP / 2, min(bottom, end), centre + STRAP / 2, max(top_edge, end))
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            vias(layout, top, centre - STRAP / 2, bottom, centre + STRAP / 2, top_edge, pitch=0.41, inset=0.12,
                 cut=cut)


def main(path):
    layout, top = new_layout("pad_clamp")
    nmos_x, pmos_x = -NMOS_ACTIVE / 2, -PMOS_ACTIVE / 2

    # nmos: own P+ ring to VSS inside an NWell ring tied to VDD
    nmos_y = 2 * TIE + 1.0 + 3.0
    nmos_top = nmos_y + NMOS_FINGER
    bar_half = PMOS_ACTIVE / 2 + 0.2
    nmos_bar = (-bar_half, nmos_top + CLEAR, bar_half, nmos_top + CLEAR + NMOS_BAR)
    nmos_outer = (-HALF, 0.0, HALF, nmos_bar[3] + 0.6 + 2 * TIE + 1.0)
    nmos_ring = double_ring(layout, top, "ptap1", nmos_outer)

    # pmos: own NWell and N+ ring to VDD inside a P+ ring to VSS
    pmos_bottom = nmos_outer[3] + 0.24 + RINGS_APART
    pmos_bar_bottom = pmos_bottom + 2 * TIE + 1.0 + 0.6
    pmos_y = pmos_bar_bottom + PMOS_BAR + CLEAR
    pmos_top = pmos_y + PMOS_FINGER
    pmos_outer = (-HALF, pmos_bottom, HALF, pmos_top + 0.55 + PMOS_BAR + 2 * TIE + 1.0)
    pmos_ring = double_ring(layout, top, "ntap1", pmos_outer)
    pmos_bar = (-bar_half, pmos_bar_bottom, bar_half, pmos_bar_bottom + PMOS_BAR)

    place(layout, top, "nmosHV", nmos_x, nmos_y, w=f"{NMOS_FINGERS * NMOS_FINGER:g}u", l=f"{LENGTH}u", ng=NMOS_FINGERS)
    place(layout, top, "pmosHV", pmos_x, pmos_y, w=f"{PMOS_FINGERS * PMOS_FINGER:g}u", l=f"{LENGTH}u", ng=PMOS_FINGERS)
    for ring_box in (nmos_ring, pmos_ring):
        box(layout, top, "ThickGateOx", ring_box[0] + TIE + 0.3, ring_box[1] + TIE + 0.3,
            ring_box[2] - TIE - 0.3, ring_box[3] - TIE - 0.3)

    # nmos gates and sources to the VSS rail below
    gate_comb(layout, top, nmos_x, NMOS_FINGERS, nmos_y - 0.18, nmos_y - 0.9, nmos_y - 0.5)
    vss = (nmos_ring[0] + 0.08, nmos_ring[1] + 0.08, nmos_ring[2] - 0.08, nmos_y - 0.55)
    plate(layout, top, *vss)
    strips(layout, top, nmos_x, NMOS_FINGERS, nmos_y, nmos_top, vss[3], nmos_bar[1])
    pin(layout, top, "Metal2", *vss, "VSS")

    # pmos gates and sources to the VDD rail above
    gate_comb(layout, top, pmos_x, PMOS_FINGERS, pmos_top + 0.18, pmos_top + 0.5, pmos_top + 0.9)
    vdd = (pmos_ring[0] + 0.08, pmos_top + 0.55, pmos_ring[2] - 0.08, pmos_ring[3] - 0.08)
    plate(layout, top, *vdd)
    strips(layout, top, pmos_x, PMOS_FINGERS, pmos_y, pmos_top, vdd[1], pmos_bar[3])
    pin(layout, top, "Metal2", *vdd, "VDD")

    # PAD bars joined above Metal1 across all four rings
    plate(layout, top, *nmos_bar)
    plate(layout, top, *pmos_bar)
    plate(layout, top, pmos_bar[0], nmos_bar[3], pmos_bar[2], pmos_bar[1], metals=("Metal2", "Metal3", "Metal4", "Metal5"))
    pin(layout, top, "Metal2", pmos_bar[0], nmos_bar[1], pmos_bar[2], pmos_bar[3], "PAD")

    join_rings(layout, top, (nmos_ring, nmos_outer), (pmos_ring, pmos_outer), width=TIE)

    write(layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
