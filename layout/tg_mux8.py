import sys

from tg_mux4 import draw

# the eight-input channel's own dummies, as its schematic
DUMMIES = {"nmosHV": {"w": "2.3u", "l": "0.45u", "ng": 2}, "pmosHV": {"w": "3.48u", "l": "0.4u", "ng": 2}}
BREAK = {"nmosHV": {"w": "0.3u", "l": "1.02u", "ng": 1}, "pmosHV": {"w": "0.93u", "l": "1.1u", "ng": 1}}

if __name__ == "__main__":
    draw("tg_mux8", 8, sys.argv[1], DUMMIES, BREAK)
