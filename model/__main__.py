import argparse
import os
import sys

from . import channel, netlist, spice


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--channel", default=str(netlist.CHANNEL), help="the channel's netlist (default: the four-input one)")
    options = parser.parse_args(arguments)
    corner = channel.Corner.from_environment(os.environ, netlist.Channel(options.channel))
    figures = channel.simulate(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
