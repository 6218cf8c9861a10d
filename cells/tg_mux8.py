#!/usr/bin/env python3
"""Types out cells/tg_mux8.sch: eight gates of tg_mux4's size and fold about one MUX node."""

from pathlib import Path

CHANNELS = 8

# the fold's junctions, from z1 = 0.34 um and z2 = 0.38 um
SWITCHES = {
    "p": {"symbol": "sg13_hv_pmos", "w": "6u", "l": "0.4u",
          "ad": "1.14p", "as": "2.04p", "pd": "6.76u", "ps": "13.36u", "gate": "ENB", "body": "VDD"},
    "n": {"symbol": "sg13_hv_nmos", "w": "3u", "l": "0.45u",
          "ad": "0.57p", "as": "1.02p", "pd": "3.76u", "ps": "7.36u", "gate": "EN", "body": "VSS"},
}

# the kit's own junctions on every dummy
DUMMIES = {
    "p": {"symbol": "sg13_hv_pmos", "w": "3.48u", "l": "0.4u", "ng": 2, "gate": "EN", "body": "VDD"},
    "n": {"symbol": "sg13_hv_nmos", "w": "2.3u", "l": "0.45u", "ng": 2, "gate": "ENB", "body": "VSS"},
}
LINK = {"w": "0.5e-6", "l": "0.5e-6"}
BREAK = {
    "p": {"symbol": "sg13_hv_pmos", "w": "0.93u", "l": "1.1u", "ng": 1, "gate": "NONEB", "body": "VDD"},
    "n": {"symbol": "sg13_hv_nmos", "w": "0.3u", "l": "1.02u", "ng": 1, "gate": "NONE", "body": "VSS"},
}

NOTES = [
    ("folded switches: two fingers of W/2 share the drain (MUX) and the outer diffusions are the sources (INk).\n"
     "the kit computes junctions only when as=0, so the fold's own values are given:\n"
     "ad = (W/2) z2, pd = 2 (W/2 + z2), as = W z1, ps = 2 (W + 2 z1), with z1 = 0.34 um, z2 = 0.38 um", -330),
    ("each gate is tg_mux4's: NMOS 3 um, PMOS 6 um at minimum L, about 1700 Ohm worst over 0.3 to 3.0 V\n"
     "at ss, 3.0 V, -20 C. seven off gates hang on MUX here, so the node is kept small", -250),
]

DUMMY_NOTES = [
    ("pad-side dummies: source and drain on INk, the gate on the opposite enable, two fingers at the switch's L.\n"
     "each takes back the charge that its switch leaves in INk as it opens. the enables' edges are slow enough\n"
     "that the pad side takes more than half of the channel charge, and the eight-input decoder's edges are\n"
     "slower still, so NMOS 2.3 um and PMOS 3.48 um (0.77 and 0.58 of the switch) give the least source charge\n"
     "over 0.3 to 3.0 V on this channel at tt, slow and fast", 90),
    ("break dummy: on only while NONE is high (every ENB high), it takes back the old switch's MUX share for the\n"
     "break. one pair serves every channel. the old switch returns most of its charge to its source before it\n"
     "stops conducting, and the eight-input decoder's NONE comes later than the four-input one's, so 0.23\n"
     "(NMOS) and 0.43 (PMOS) of the switch's W L leave the least residual over 0.3 to 3.0 V on this channel.\n"
     "the long L carries that charge on less junction and overlap, which keeps C_MUX within 10 % of the\n"
     "uncancelled node. RB: Magic books a net's whole Metal1 area as the junction of a device whose two ends\n"
     "share that net, so each dummy's second end reaches MUX through one rsil",
     300 * CHANNELS - 60),
]


def ports():
    pins = [("iopin", f"IN{k}") for k in range(CHANNELS)]
    pins += [("ipin", f"EN{k}") for k in range(CHANNELS)]
    pins += [("ipin", f"ENB{k}") for k in range(CHANNELS)]
    pins += [("ipin", "NONE"), ("ipin", "NONEB")]
    return pins + [("iopin", "MUX"), ("iopin", "VDD"), ("iopin", "VSS")]


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {typed out by tg_mux8.py: change that script, not this schematic} -60 -410 0 0 0.3 0.3 {}")
    for text, y in NOTES:
        lines.append(f"T {{{text}}} -60 {y} 0 0 0.25 0.25 {{}}")
    for text, x in DUMMY_NOTES:
        lines.append(f"T {{{text}}} {x} 180 0 0 0.25 0.25 {{}}")
    for index, (kind, net) in enumerate(ports()):
        lines.append(f"C {{{kind}.sym}} -200 {-200 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    count = len(ports())

    def label(x, y, net, flip):
        nonlocal count
        count += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=p{count} sig_type=std_logic lab={net}}}")

    for k in range(CHANNELS):
        x = 300 * k
        for kind, y in (("p", -100), ("n", 100)):
            switch = SWITCHES[kind]
            lines.append(
                f"C {{sg13g2_pr/{switch['symbol']}.sym}} {x} {y} 0 0 {{name=M{kind.upper()}{k}\n"
                f"l={switch['l']}\nw={switch['w']}\nng=2\nm=1\n"
                f"ad={switch['ad']}\nas={switch['as']}\npd={switch['pd']}\nps={switch['ps']}\n"
                f"model={switch['symbol']}\nspiceprefix=X\n"
                'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"\n}')
            top, bottom = (f"IN{k}", "MUX") if kind == "p" else ("MUX", f"IN{k}")
            label(x + 20, y - 30, top, 1)
            label(x - 20, y, f"{switch['gate']}{k}", 0)
            label(x + 20, y, switch["body"], 1)
            label(x + 20, y + 30, bottom, 1)

    def dummy(name, device, x, y, gate, top, bottom):
        lines.append(
            f"C {{sg13g2_pr/{device['symbol']}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"l={device['l']}\nw={device['w']}\nng={device['ng']}\nm=1\nmodel={device['symbol']}\nspiceprefix=X\n}}")
        label(x + 20, y - 30, top, 1)
        label(x - 20, y, gate, 0)
        label(x + 20, y, device["body"], 1)
        label(x + 20, y + 30, bottom, 1)

    # pad-side dummies, then the break dummy with its second end on MUXB
    for k in range(CHANNELS):
        for kind, y in (("p", -100), ("n", 100)):
            dummy(f"MD{kind.upper()}{k}", DUMMIES[kind], 300 * k + 150, y, f"{DUMMIES[kind]['gate']}{k}", f"IN{k}",
                  f"IN{k}")
    x = 300 * CHANNELS
    dummy("MBP", BREAK["p"], x, -100, BREAK["p"]["gate"], "MUXB", "MUX")
    dummy("MBN", BREAK["n"], x, 100, BREAK["n"]["gate"], "MUX", "MUXB")
    lines.append(f"C {{sg13g2_pr/rsil.sym}} {x + 200} 0 0 0 {{name=RB\nw={LINK['w']}\nl={LINK['l']}\nmodel=rsil\n"
                 "body=VSS\nspiceprefix=X\nb=0\nm=1\n}")
    label(x + 200, -30, "MUX", 0)
    label(x + 200, 30, "MUXB", 0)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
