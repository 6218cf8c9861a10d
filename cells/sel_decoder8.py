#!/usr/bin/env python3
"""Types out cells/sel_decoder8.sch from the device table below, with sel_decoder.py's select inputs and drawing."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("sel_decoder_cell", Path(__file__).with_name("sel_decoder.py"))
four = importlib.util.module_from_spec(spec)
spec.loader.exec_module(four)

CHANNELS = 8
BITS = 3
HALVES = ((0, 1, 2, 3), (4, 5, 6, 7))

PORTS = ([("ipin", f"S{bit}") for bit in range(BITS)] + [("opin", f"EN{k}") for k in range(CHANNELS)]
         + [("opin", f"ENB{k}") for k in range(CHANNELS)] + [("opin", "NONE"), ("opin", "NONEB")]
         + [("iopin", "VDD"), ("iopin", "VSS")])

# sizes in um
BUFFER_N = (0.45, 0.45)
BUFFER_P = (1.0, 0.4)
INVERTER_N = (0.45, 0.45)
INVERTER_P = (1.0, 0.4)
DECODE_N = (0.6, 0.45)
DECODE_P = (0.6, 0.4)
LOCK_N = (0.3, 3.0)
LOCK_P = (2.0, 0.4)
HALF_N = (1.2, 3.0)
HALF_P = (2.0, 0.4)
GATE_N = (0.6, 0.45)
GATE_P = (3.0, 0.4)
DRIVE_N = (1.5, 0.45)
DRIVE_P = (4.0, 0.4)
IDLE_N = (0.45, 0.45)
IDLE_P = (4.0, 0.4)
NONEB_N = (1.5, 0.45)
NONEB_P = (1.0, 0.4)
NONE_N = (1.0, 0.45)
NONE_P = (3.0, 0.4)

REASONS = {
    "input": four.REASONS["input"] + ",\nas in sel_decoder",
    "buffer": "minimum hv devices: each polarity drives four NAND3 inputs\nand comes from a full-swing inverter",
    "decode": "minimum hv devices: one NOR3 input each",
    "lock": "the four-input decoder's lock over the other three ENB of the channel's own half:\n"
            "3 series N at L = 3u against 2u P, so FN falls a few ns after the last of them rises",
    "half": "each half's ENB together, shared by the four channels of the other half:\n"
            "4 series N at L = 3u, but 1.2u wide for four gates and a run across the row.\n"
            "at 0.3u the drawn FQ fell so late that a change between the halves\n"
            "left MUX floating for 16.6 ns at slow, against 6.4 ns now",
    "gate": "3 series P at 3u, as strong as sel_decoder's two at 2u: EN rises once DN, FN\n"
            "and the other half's FQ are all low, at the pace of the later lock input",
    "drive": four.REASONS["drive"],
    "none": "NOR4 of each half's EN, as in sel_decoder. The halves' FQ would have\n"
            "given NONE 3.2 to 6.0 ns after the last ENB at tt, after the new channel\n"
            "conducts on some changes, so the break dummy has gates of its own",
    "noneb": "NAND2 of the halves for NONEB and an inverter for NONE. NONE passes VDD/2\n"
             "0.39 ns after the last ENB at tt and 0.51 ns at slow, NONEB 0.23 and 0.30 ns.\n"
             "An inverter of twice the width loaded NONEB and gained nothing",
}


def devices():
    """(name, kind, drain, gate, source, size, group) for every transistor."""
    rows = []
    for bit in range(BITS):
        rows += four.select_input(bit, BUFFER_P, BUFFER_N, (INVERTER_P, INVERTER_N))

    # decode: DN<k> low on code k
    for k in range(CHANNELS):
        levels = [f"S{bit}P" if k >> bit & 1 else f"S{bit}N" for bit in reversed(range(BITS))]
        chain = [f"DN{k}", f"DS{k}", f"DT{k}", "VSS"]
        for index, level in enumerate(levels):
            letter = "ABC"[index]
            rows.append((f"MPD{k}{letter}", "p", f"DN{k}", level, "VDD", DECODE_P, "decode"))
            rows.append((f"MND{k}{letter}", "n", chain[index], level, chain[index + 1], DECODE_N, "decode"))

    # lock within a half: FN<k> low once the other three ENB of the half are high
    for half in HALVES:
        for k in half:
            chain = [f"FN{k}", f"FA{k}", f"FB{k}", "VSS"]
            for index, j in enumerate(j for j in half if j != k):
                letter = "ABC"[index]
                rows.append((f"MPF{k}{letter}", "p", f"FN{k}", f"ENB{j}", "VDD", LOCK_P, "lock"))
                rows.append((f"MNF{k}{letter}", "n", chain[index], f"ENB{j}", chain[index + 1], LOCK_N, "lock"))

    # lock across the halves: FQ<h> low once every ENB of half h is high
    for h, half in enumerate(HALVES):
        chain = [f"FQ{h}", f"QA{h}", f"QB{h}", f"QC{h}", "VSS"]
        for index, j in enumerate(half):
            letter = "ABCD"[index]
            rows.append((f"MPQ{h}{letter}", "p", f"FQ{h}", f"ENB{j}", "VDD", HALF_P, "half"))
            rows.append((f"MNQ{h}{letter}", "n", chain[index], f"ENB{j}", chain[index + 1], HALF_N, "half"))

    # enable gate NOR3 and drive
    for k in range(CHANNELS):
        other = f"FQ{1 - k // 4}"
        rows += [
            (f"MPG{k}A", "p", f"GS{k}", f"DN{k}", "VDD", GATE_P, "gate"),
            (f"MPG{k}B", "p", f"GT{k}", other, f"GS{k}", GATE_P, "gate"),
            (f"MPG{k}C", "p", f"EN{k}", f"FN{k}", f"GT{k}", GATE_P, "gate"),
            (f"MNG{k}A", "n", f"EN{k}", f"DN{k}", "VSS", GATE_N, "gate"),
            (f"MNG{k}B", "n", f"EN{k}", other, "VSS", GATE_N, "gate"),
            (f"MNG{k}C", "n", f"EN{k}", f"FN{k}", "VSS", GATE_N, "gate"),
        ]
    for k in range(CHANNELS):
        rows += [
            (f"MPE{k}", "p", f"ENB{k}", f"EN{k}", "VDD", DRIVE_P, "drive"),
            (f"MNE{k}", "n", f"ENB{k}", f"EN{k}", "VSS", DRIVE_N, "drive"),
        ]

    # none selected: NH<h> high while every EN of half h is low, NONE while both are
    for h, half in enumerate(HALVES):
        rows += four.nor_gate(f"N{h}", [f"EN{k}" for k in half], f"NH{h}", (IDLE_P, IDLE_N), "none")
    rows += [
        ("MPOA", "p", "NONEB", "NH0", "VDD", NONEB_P, "noneb"),
        ("MPOB", "p", "NONEB", "NH1", "VDD", NONEB_P, "noneb"),
        ("MNOA", "n", "NONEB", "NH0", "OS", NONEB_N, "noneb"),
        ("MNOB", "n", "OS", "NH1", "VSS", NONEB_N, "noneb"),
        ("MPU", "p", "NONE", "NONEB", "VDD", NONE_P, "noneb"),
        ("MNU", "n", "NONE", "NONEB", "VSS", NONE_N, "noneb"),
    ]
    return rows


if __name__ == "__main__":
    text = four.schematic(PORTS, devices(), REASONS, "sel_decoder8.py")
    Path(__file__).with_suffix(".sch").write_text(text)
