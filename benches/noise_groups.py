#!/usr/bin/env python3
"""Output noise of each op-amp device group, from the contributions of the whole-channel .noise run.

Devices are grouped by their terminals, not their names, so that the drawn cells' extracted netlists
(whose devices Magic renumbers) group as their schematics do.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

# ngspice's own total for the kit's MOS counts the channel noise twice, and one of its two flicker
# entries is always zero, so each device is the root sum of these sources
SOURCES = ("flicker", "idid", "ididedge", "igig", "igs", "igd", "ibd", "ibs", "rgate", "rbulk", "rwell",
           "rdrain", "rsource", "rjund", "rjuns")
INSTANCES = {"buffer_opamp": "xdut.xbuffer", "bias_mirror": "xdut.xbias"}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUPS = ("m1", "m2", "m3", "m4", "mc", "ms", "m6", "m5", "m7", "vcn", "bias")
SOURCE_RESISTOR = re.compile(r"onoise_total_rsource(\d+)")
RAILS = ("VDD", "VSS")


def devices(text, cell):
    """(name, model, drain, gate, source) of each kit MOS in one subcircuit, nets in upper case."""
    lines = text.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise wrdata.BadData(f"the netlist has no subcircuit {cell}")
    found = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return found
        positional = [word for word in words if "=" not in word]
        if positional[-1].lower() not in MODELS:
            continue
        if len(positional) != 6:
            raise wrdata.BadData(f"{cell}: {words[0]} has {len(positional) - 2} terminals")
        name, drain, gate, source = positional[:4]
        found.append((name.lower(), positional[-1].lower(), drain.upper(), gate.upper(), source.upper()))
    raise wrdata.BadData(f"{cell}: no .ends")


def group(cell, name, model, drain, gate, source):
    """The device's group, or None for a dummy tied off to a rail."""
    if drain == gate == source and drain in RAILS:
        return None
    if cell == "bias_mirror":
        return "bias"
    channel = {drain, source}
    nmos = model == "sg13_hv_nmos"
    if nmos and gate in ("INN", "INP"):
        return "m1" if gate == "INN" else "m2"
    if not nmos and gate == "N1" and channel & {"N1", "X"}:
        return "m3" if "N1" in channel else "m4"
    if not nmos and gate == "X":
        return "m6"
    if not nmos and gate == "PB":
        return "vcn"
    if nmos and gate == "VCN":
        return "mc" if channel & {"N1", "X"} else "vcn"
    if nmos and gate == "VD" and "VD" in channel:
        return "vcn"
    if nmos and gate == "VBN":
        for net, found in (("TAIL", "m5"), ("OUT", "m7"), ("C1", "ms"), ("C2", "ms"), ("PB", "vcn")):
            if net in channel:
                return found
    raise wrdata.BadData(f"{cell}: {name} ({model}, drain {drain}, gate {gate}, source {source}) is in no group")


def read_raw(path):
    """The integrated noise by name from ngspice's ASCII raw file of one point.

    A name that appears twice (the kit's MOS lists its flicker noise twice, once as zero) gets the
    root sum of both.
    """
    path = Path(path)
    if not path.is_file():
        raise wrdata.BadData(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points"):
            header[key] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise wrdata.BadData(f"{path}: not an ngspice raw file") from None
    if points != 1:
        raise wrdata.BadData(f"{path}: {points} points, not the one of integrated noise")
    names = [line.split("\t")[2] if line.count("\t") >= 3 else None for line in lines[start:start + count]]
    cells = " ".join(lines[values_at:values_at + count]).split()
    if None in names or len(names) != count or len(cells) != count + 1:
        raise wrdata.BadData(f"{path}: {len(names)} names and {len(cells) - 1} values for {count} variables")
    try:
        values = [float(cell) for cell in cells[1:]]
    except ValueError:
        raise wrdata.BadData(f"{path}: a value is not a number") from None
    noise = {}
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise wrdata.BadData(f"{path}: {name} is not finite")
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        noise[name.lower()] = math.hypot(noise.get(name.lower(), 0.0), value)
    return noise


def source_resistors(noise):
    """The pads' source resistors of the run, four or eight."""
    pads = sorted(int(match[1]) for match in map(SOURCE_RESISTOR.fullmatch, noise) if match)
    if pads not in (list(range(4)), list(range(8))):
        listed = ", ".join(map(str, pads)) or "none"
        raise wrdata.BadData(f"noise_parts.raw: source resistors of pads {listed}, not 0 to 3 or 0 to 7")
    return [f"onoise_total_rsource{pad}" for pad in pads]


def measure(folder, netlist):
    noise = read_raw(Path(folder) / "noise_parts.raw")

    def part(name):
        if name not in noise:
            raise wrdata.BadData(f"noise_parts.raw: no {name}")
        return noise[name]

    path = Path(netlist)
    if not path.is_file():
        raise wrdata.BadData(f"{path}: no such file")
    text = path.read_text()
    squares = dict.fromkeys(GROUPS, 0.0)
    counts = dict.fromkeys(GROUPS, 0)
    thermal = flicker = 0.0
    for cell, instance in INSTANCES.items():
        for name, model, drain, gate, source in devices(text, cell):
            found = group(cell, name, model, drain, gate, source)
            if found is None:
                continue
            prefix = f"onoise_total_n.{instance}.{name}.n{model}"
            parts = {source_name: part(f"{prefix}_{source_name}") for source_name in SOURCES}
            squares[found] += sum(value**2 for value in parts.values())
            counts[found] += 1
            thermal += parts["idid"] ** 2
            flicker += parts["flicker"] ** 2
    missing = [name for name in GROUPS if not counts[name]]
    if missing:
        raise wrdata.BadData(f"no device in group {', '.join(missing)}")

    opamp = sum(squares.values())
    sources = sum(noise[name] ** 2 for name in source_resistors(noise))
    rest = part("onoise_total") ** 2 - opamp - sources
    if rest < 0:
        raise wrdata.BadData("the groups and sources add up to more than the total")

    figures = {f"noise_{name}_uvrms": math.sqrt(squares[name]) * 1e6 for name in GROUPS}
    figures["opamp_uvrms"] = math.sqrt(opamp) * 1e6
    figures["opamp_thermal_uvrms"] = math.sqrt(thermal) * 1e6
    figures["opamp_flicker_uvrms"] = math.sqrt(flicker) * 1e6
    figures["source_uvrms"] = math.sqrt(sources) * 1e6
    figures["channel_rest_uvrms"] = math.sqrt(rest) * 1e6
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: noise_groups.py RUN_FOLDER NETLIST", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except wrdata.BadData as error:
        print(f"noise_groups.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
