import sys
from pathlib import Path

import sel_decoder

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "sel_decoder8.py"

# the four-input row with a third select bit, three-input gates, and the two halves' shared locks drawn
# between channel 3 and channel 4, where FQ1 turns left to the first half and FQ0 right to the second
COLUMNS = []
for bit in range(3):
    COLUMNS += [(f"MPI{bit}A", f"MNH{bit}"), (f"MPH{bit}", f"MNI{bit}A"), (f"MPI{bit}B", f"MNI{bit}B")]
    COLUMNS += [(f"MP{stage}{bit}", f"MN{stage}{bit}") for stage in "BC"]
for k in range(8):
    if k == 4:
        COLUMNS += [(f"MPQ{half}{link}", f"MNQ{half}{link}") for half in (1, 0) for link in "ABCD"]
    COLUMNS += [(f"MPD{k}{link}", f"MND{k}{link}") for link in "ABC"]
    COLUMNS += [(f"MPF{k}{link}", f"MNF{k}{link}") for link in "ABC"]
    COLUMNS += [(f"MPG{k}{link}", f"MNG{k}{link}") for link in "ABC"]
COLUMNS += [(f"MPE{k}", f"MNE{k}") for k in range(8)]
COLUMNS += [(f"MPN{half}{link}", f"MNN{half}{link}") for half in (0, 1) for link in "ABCD"]
COLUMNS += [("MPOA", "MNOA"), ("MPOB", "MNOB"), ("MPU", "MNU")]

DRAIN_LEFT = {f"M{kind}H{bit}" for kind in "PN" for bit in range(3)}
INPUTS = ("S0", "S1", "S2")
OUTPUTS = tuple(f"EN{k}" for k in range(8)) + tuple(f"ENB{k}" for k in range(8)) + ("NONE", "NONEB")


if __name__ == "__main__":
    sel_decoder.main(sys.argv[1], "sel_decoder8", SCHEMATIC, COLUMNS, DRAIN_LEFT, INPUTS, OUTPUTS)
