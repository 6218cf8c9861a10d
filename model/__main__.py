import os
import sys

from . import channel, spice


def main():
    corner = channel.Corner.from_environment(os.environ)
    figures = channel.simulate(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
