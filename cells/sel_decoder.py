#!/usr/bin/env python3
"""Types out cells/sel_decoder.sch from the device table below."""

from pathlib import Path

PORTS = [
    ("ipin", "S0"), ("ipin", "S1"),
    ("opin", "EN0"), ("opin", "EN1"), ("opin", "EN2"), ("opin", "EN3"),
    ("opin", "ENB0"), ("opin", "ENB1"), ("opin", "ENB2"), ("opin", "ENB3"),
    ("opin", "NONE"), ("opin", "NONEB"),
    ("iopin", "VDD"), ("iopin", "VSS"),
]

# decoded inputs of each code, as (S1 level, S0 level)
DECODE = {0: ("S1N", "S0N"), 1: ("S1N", "S0P"), 2: ("S1P", "S0N"), 3: ("S1P", "S0P")}

# sizes in um
INPUT_N = (0.3, 6.0)
INPUT_P = (0.8, 6.0)
HYSTERESIS_N = (0.3, 6.0)
HYSTERESIS_P = (0.3, 6.0)
BUFFER_N = (0.45, 0.45)
BUFFER_P = (1.0, 0.4)
DECODE_N = (0.6, 0.45)
DECODE_P = (0.6, 0.4)
LOCK_N = (0.3, 3.0)
LOCK_P = (2.0, 0.4)
GATE_N = (0.6, 0.45)
GATE_P = (2.0, 0.4)
DRIVE_N = (1.5, 0.45)
DRIVE_P = (4.0, 0.4)
NONE_N = (0.45, 0.45)
NONE_P = (4.0, 0.4)
NONEB_N = (1.5, 0.45)
NONEB_P = (2.0, 0.4)

REASONS = {
    "input": "Schmitt trigger at L = 6u: a select pin held at VDD/2 draws 2 to 3 uA,\n"
             "and the gates behind it see full levels. The P/N ratio centres the hysteresis\n"
             "near VDD/2, so both bits of a two-bit change switch within a fraction of a ns",
    "buffer": "minimum hv devices: each polarity drives two NAND2 inputs\nand comes from a full-swing inverter",
    "decode": "minimum hv devices: one NOR2 input each",
    "lock": "3 series N at L = 3u against 2u P: FN falls a few ns after the last ENB rises,\n"
            "which outlasts the skew of a two-bit change, and the ENB threshold\n"
            "sits near VDD - |VTP|, so a PMOS switch is off before the next channel starts",
    "gate": "2 series P at 2u: EN rises in about a ns into the NMOS switch",
    "drive": "4u P: ENB passes VDD - |VTP| within a ns of the lock threshold\nwith a PMOS switch of up to 30u",
    "none": "NOR4 of every EN rather than a NAND4 of ENB and an inverter: NONE rises as the\n"
            "last EN falls, ahead of its own ENB, and passes VDD/2 0.17 ns after that ENB at tt\n"
            "and 0.24 ns at slow, about 0.3 ns sooner. 4 series P of 4u into the dummy and its route",
    "noneb": "NONEB from NONE, 1.5u N for the break dummy's PMOS",
}


def select_input(bit, buffer_p=BUFFER_P, buffer_n=BUFFER_N, inverter=None):
    """Schmitt trigger of pin S<bit> and its two buffers: S<bit>P follows the pin, S<bit>N is its inverse."""
    pin, trigger, low, high = f"S{bit}", f"S{bit}T", f"S{bit}N", f"S{bit}P"
    upper, lower = f"S{bit}U", f"S{bit}L"
    inverter_p, inverter_n = inverter or (buffer_p, buffer_n)
    return [
        (f"MPI{bit}A", "p", upper, pin, "VDD", INPUT_P, "input"),
        (f"MPI{bit}B", "p", trigger, pin, upper, INPUT_P, "input"),
        (f"MNI{bit}B", "n", trigger, pin, lower, INPUT_N, "input"),
        (f"MNI{bit}A", "n", lower, pin, "VSS", INPUT_N, "input"),
        (f"MPH{bit}", "p", "VSS", trigger, upper, HYSTERESIS_P, "input"),
        (f"MNH{bit}", "n", "VDD", trigger, lower, HYSTERESIS_N, "input"),
        (f"MPB{bit}", "p", high, trigger, "VDD", buffer_p, "buffer"),
        (f"MNB{bit}", "n", high, trigger, "VSS", buffer_n, "buffer"),
        (f"MPC{bit}", "p", low, high, "VDD", inverter_p, "buffer"),
        (f"MNC{bit}", "n", low, high, "VSS", inverter_n, "buffer"),
    ]


def nor_gate(name, inputs, output, sizes, group):
    """NOR of the input nets on output: a series P chain from VDD and parallel N."""
    series_p, parallel_n = sizes
    letters = "ABCDEFGH"
    chain = ["VDD"] + [f"{name}{letter}" for letter in letters[:len(inputs) - 1]] + [output]
    rows = []
    for index, net in enumerate(inputs):
        letter = letters[index]
        rows.append((f"MP{name}{letter}", "p", chain[index + 1], net, chain[index], series_p, group))
        rows.append((f"MN{name}{letter}", "n", output, net, "VSS", parallel_n, group))
    return rows


def devices():
    """(name, kind, drain, gate, source, size, group) for every transistor."""
    rows = []
    for bit in (0, 1):
        rows += select_input(bit)
    for k in range(4):
        first, second = DECODE[k]
        rows += [
            (f"MPD{k}A", "p", f"DN{k}", first, "VDD", DECODE_P, "decode"),
            (f"MPD{k}B", "p", f"DN{k}", second, "VDD", DECODE_P, "decode"),
            (f"MND{k}A", "n", f"DN{k}", first, f"DS{k}", DECODE_N, "decode"),
            (f"MND{k}B", "n", f"DS{k}", second, "VSS", DECODE_N, "decode"),
        ]
    for k in range(4):
        others = [f"ENB{j}" for j in range(4) if j != k]
        chain = [f"FN{k}", f"FA{k}", f"FB{k}", "VSS"]
        for index, enable in enumerate(others):
            letter = "ABC"[index]
            rows.append((f"MPF{k}{letter}", "p", f"FN{k}", enable, "VDD", LOCK_P, "lock"))
            rows.append((f"MNF{k}{letter}", "n", chain[index], enable, chain[index + 1], LOCK_N, "lock"))
    for k in range(4):
        rows += [
            (f"MPG{k}A", "p", f"GS{k}", f"DN{k}", "VDD", GATE_P, "gate"),
            (f"MPG{k}B", "p", f"EN{k}", f"FN{k}", f"GS{k}", GATE_P, "gate"),
            (f"MNG{k}A", "n", f"EN{k}", f"DN{k}", "VSS", GATE_N, "gate"),
            (f"MNG{k}B", "n", f"EN{k}", f"FN{k}", "VSS", GATE_N, "gate"),
            (f"MPE{k}", "p", f"ENB{k}", f"EN{k}", "VDD", DRIVE_P, "drive"),
            (f"MNE{k}", "n", f"ENB{k}", f"EN{k}", "VSS", DRIVE_N, "drive"),
        ]

    # none selected: NONE high while every EN is low
    rows += nor_gate("N", [f"EN{k}" for k in range(4)], "NONE", (NONE_P, NONE_N), "none")
    rows += [
        ("MPO", "p", "NONEB", "NONE", "VDD", NONEB_P, "noneb"),
        ("MNO", "n", "NONEB", "NONE", "VSS", NONEB_N, "noneb"),
    ]
    return rows


def schematic(ports=PORTS, rows=None, reasons=REASONS, script="sel_decoder.py"):
    """The schematic's text: ports, then one column of devices under its reason for each group."""
    rows = devices() if rows is None else rows
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    count = [0]

    def pin_label(x, y, net, flip=False):
        count[0] += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{count[0]} sig_type=std_logic lab={net}}}")

    lines.append(f"T {{typed out by {script}: change that script, not this schematic}} -400 -260 0 0 0.3 0.3 {{}}")
    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    groups = {}
    for row in rows:
        groups.setdefault(row[6], []).append(row)
    column = 0
    for group in reasons:
        x0 = column * 360
        lines.append(f"T {{{reasons[group]}}} {x0 - 60} -260 0 0 0.25 0.25 {{}}")
        for index, (name, kind, drain, gate, source, (width, length), _) in enumerate(groups[group]):
            x, y = x0, index * 160
            symbol = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
            body = "VSS" if kind == "n" else "VDD"
            lines.append(
                f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={length}u\nw={width}u\nng=1\nm=1\n"
                f"model={symbol}\nspiceprefix=X\n}}")
            top, bottom = (drain, source) if kind == "n" else (source, drain)
            pin_label(x + 20, y - 30, top, flip=True)
            pin_label(x - 20, y, gate)
            pin_label(x + 20, y + 30, bottom, flip=True)
            pin_label(x + 20, y, body, flip=True)
        column += 1

    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
