import sys

from tg_mux4 import draw

if __name__ == "__main__":
    draw("tg_mux8", 8, sys.argv[1])
