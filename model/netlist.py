import copy
import re
from pathlib import Path

from .spice import SimulationError, scaled

CHANNEL = Path(__file__).resolve().parents[1] / "netlist" / "padmux.spice"


def subcircuit(text, name):
    """Instance lines of one .subckt, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(words)
    raise SimulationError(f"no subcircuit {name} in the netlist")


def instances(body, model):
    """Instances of a model (the last word before the parameters) as (name, nodes, parameters)."""
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if names and names[-1].lower() == model:
            found.append((words[0], names[:-1], parameters))
    return found


class Device:
    def __init__(self, name, nodes, parameters, kind):
        self.name = name.lower()
        self.drain, self.gate, self.source, self.bulk = (node.upper() for node in nodes[:4])
        self.kind = kind
        self.width = scaled(parameters.get("w", "0"), f"{name} w")
        self.length = scaled(parameters.get("l", "0"), f"{name} l")
        if scaled(parameters.get("m", "1")) != 1:
            raise SimulationError(f"{name} has m={parameters['m']}, which the model does not read")
        if not self.width > 0 or not self.length > 0:
            raise SimulationError(f"{name} has no width or length")

    def size(self):
        return f"w={self.width:.6g} l={self.length:.6g}"

    def swapped(self):
        """The same device with drain and source exchanged, as an extraction may write it."""
        other = copy.copy(self)
        other.drain, other.source = self.source, self.drain
        return other

    def point(self, prefix, quantity):
        return f"@n.{prefix}.{self.name}.n{'sg13_hv_nmos' if self.kind == 'nmos' else 'sg13_hv_pmos'}[{quantity}]"


def devices(body):
    found = []
    for kind in ("nmos", "pmos"):
        found += [Device(name, nodes, parameters, kind) for name, nodes, parameters in instances(body, f"sg13_hv_{kind}")]
    return found


PORTS = ("INP", "INN", "OUT", "VBN", "VDD", "VSS")
SIDES = ("inverting", "input")


class Group:
    """Devices of one role in parallel, whose widths add."""

    def __init__(self, role, devices):
        if not devices:
            raise SimulationError(f"buffer_opamp: no {role}")
        if len({device.kind for device in devices}) != 1:
            raise SimulationError(f"buffer_opamp: the {role} mixes NMOS and PMOS")
        self.role = role
        self.devices = devices
        self.kind = devices[0].kind
        self.width = sum(device.width for device in devices)
        self.unit = devices[0]

    @property
    def length(self):
        """The units' common length, which a flicker term of the summed width needs."""
        if max(device.length for device in self.devices) > 1.0001 * min(device.length for device in self.devices):
            raise SimulationError(f"buffer_opamp: the {self.role} units differ in length")
        return self.unit.length

    def node(self, terminal):
        """The node that every unit has on one terminal."""
        nodes = {getattr(device, terminal) for device in self.devices}
        if len(nodes) != 1:
            listed = ", ".join(sorted(nodes))
            raise SimulationError(f"buffer_opamp: the {self.role} units have their {terminal}s on {listed}")
        return nodes.pop()

    def names(self):
        return [device.name for device in self.devices]


class Compensation:
    """The cap_cmim units between OUT and one node of the first stage."""

    def __init__(self, text):
        found = instances(subcircuit(text, "buffer_opamp"), "cap_cmim")
        if not found:
            raise SimulationError("buffer_opamp holds no cap_cmim")
        ends = {node.upper() for _, nodes, _ in found for node in nodes[:2]}
        if len(ends) != 2 or "OUT" not in ends:
            raise SimulationError("buffer_opamp: the cap_cmim units are not all between OUT and one other node")
        self.node = (ends - {"OUT"}).pop()
        self.lines = [
            "cap_cmim " + " ".join(f"{key}={value}" for key, value in parameters.items()) for _, _, parameters in found
        ]


def off(device):
    """A dummy, whose gate sits on the rail that keeps it off."""
    return device.gate == ("VSS" if device.kind == "nmos" else "VDD")


def branch(start, left, stops):
    """Devices joined to a node through their drains, gates and sources, stopping at the given nodes."""
    nodes, found = {start}, []
    grown = True
    while grown:
        grown = False
        for device in list(left):
            terminals = {device.drain, device.gate, device.source}
            if terminals & nodes:
                found.append(device)
                left.remove(device)
                nodes |= terminals - set(stops)
                grown = True
    return found


def buffer_roles(text):
    """Every device of buffer_opamp by its connections to the ports, parallel units grouped.

    Only port names are read, because a drawn cell's extraction names its inner nodes its own way.
    """
    left = [device for device in devices(subcircuit(text, "buffer_opamp")) if not off(device)]

    def take(role, test):
        found = []
        for device in list(left):
            for oriented in (device, device.swapped()):
                if test(oriented):
                    found.append(oriented)
                    left.remove(device)
                    break
        return Group(role, found)

    def nmos(device):
        return device.kind == "nmos"

    def pmos(device):
        return device.kind == "pmos"

    roles = {
        "pair_inverting": take("input device on INN", lambda device: nmos(device) and device.gate == "INN"),
        "pair_input": take("input device on INP", lambda device: nmos(device) and device.gate == "INP"),
    }
    tail_node = roles["pair_inverting"].node("source")
    if roles["pair_input"].node("source") != tail_node:
        raise SimulationError("buffer_opamp: the two sides of the pair have no common source")
    drains = {side: roles[f"pair_{side}"].node("drain") for side in SIDES}
    if drains["inverting"] == drains["input"]:
        raise SimulationError("buffer_opamp: the two sides of the pair share their drain")
    roles["tail"] = take("tail", lambda device: nmos(device) and device.drain == tail_node)
    for side in SIDES:
        roles[f"cascode_sink_{side}"] = take(
            f"cascode sink on the {side} side",
            lambda device: nmos(device) and device.drain == drains[side] and device.source == "VSS",
        )
    for side in SIDES:
        roles[f"cascode_{side}"] = take(
            f"cascode on the {side} side", lambda device: nmos(device) and device.source == drains[side]
        )
    gate = roles["cascode_inverting"].node("gate")
    if roles["cascode_input"].node("gate") != gate or gate in PORTS:
        raise SimulationError("buffer_opamp: the cascodes have no common gate of their own")
    diode_node = roles["cascode_inverting"].node("drain")
    output_node = roles["cascode_input"].node("drain")
    roles["diode"] = take("mirror diode", lambda device: pmos(device) and device.drain == diode_node == device.gate)
    roles["mirror"] = take(
        "mirror output", lambda device: pmos(device) and device.drain == output_node and device.gate == diode_node
    )
    roles["second"] = take(
        "second stage", lambda device: pmos(device) and device.gate == output_node and device.drain == "OUT"
    )
    roles["sink"] = take("output sink", lambda device: nmos(device) and device.drain == "OUT" and device.source == "VSS")
    inner = (tail_node, diode_node, output_node, *drains.values())
    roles["cascode_bias"] = branch(gate, left, PORTS + inner)
    if not roles["cascode_bias"]:
        raise SimulationError("buffer_opamp: nothing drives the cascodes' gate")
    if left:
        raise SimulationError(f"buffer_opamp: no role for {', '.join(device.name for device in left)}")
    roles["compensation"] = Compensation(text)
    return roles

def wire_capacitance(text, cell, node, moving=()):
    """Wire capacitance on one node of a cell: its cparasitic loads, and in an extraction its capacitors
    to every node but those that move with it."""
    node, moving = node.upper(), {name.upper() for name in moving}
    body = subcircuit(text, cell)
    total = 0.0
    for name, nodes, parameters in instances(body, "cparasitic"):
        if node in (word.upper() for word in nodes):
            total += scaled(parameters.get("C", parameters.get("c", "0")), name)
    for words in body:
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        ends = [word.upper() for word in words[1:3]]
        if node in ends and ends[0] != ends[1]:
            other = ends[1] if ends[0] == node else ends[0]
            if other not in moving:
                total += scaled(words[3], words[0])
    return total


def switch_devices(text, channel=0, cell="tg_mux4"):
    """The NMOS and PMOS of one transmission gate of the mux (every finger), and every device on MUX."""
    body = devices(subcircuit(text, cell))
    on_mux = [device for device in body if "MUX" in (device.drain, device.source)]
    nmos = [device for device in on_mux if device.kind == "nmos" and device.gate == f"EN{channel}"]
    pmos = [device for device in on_mux if device.kind == "pmos" and device.gate == f"ENB{channel}"]
    if not nmos or not pmos:
        raise SimulationError(f"{cell}: channel {channel} has {len(nmos)} NMOS and {len(pmos)} PMOS fingers on MUX")
    return nmos, pmos, on_mux


def switch_widths(on_mux):
    """Total width of each switch device on MUX, by gate net, for the fold's formula."""
    widths = {}
    for device in on_mux:
        key = (device.kind, device.gate)
        widths[key] = widths.get(key, 0.0) + device.width
    return widths


def pre_layout(text, cell):
    """pre_layout of a cell's MOS devices: 0 where extracted, the kit's default 1 in a schematic."""
    values = {parameters.get("pre_layout", "1") for _, _, parameters in instances(subcircuit(text, cell), "sg13_hv_nmos")}
    values |= {parameters.get("pre_layout", "1") for _, _, parameters in instances(subcircuit(text, cell), "sg13_hv_pmos")}
    if len(values) != 1:
        raise SimulationError(f"{cell} mixes pre_layout values {sorted(values)}")
    return scaled(values.pop())


def probed_channel(text):
    """The channel's top level with a zero-volt probe in front of the buffer's input and in front of the mux's IN0."""
    lines = text.splitlines()
    changes = {
        "xbuffer": ("MUX", "MUX_BUFFER", "vprobe_buffer MUX MUX_BUFFER 0"),
        "xmux": ("PROT0", "PROT0_SWITCH", "vprobe_switch0 PROT0 PROT0_SWITCH 0"),
    }
    done = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in changes:
            old, new, probe = changes[words[0].lower()]
            if old not in words[1:]:
                raise SimulationError(f"{words[0]} has no node {old}")
            position = words.index(old, 1)
            words[position] = new
            lines[index] = " ".join(words) + "\n" + probe
            done.add(words[0].lower())
    missing = sorted(set(changes) - done)
    if missing:
        raise SimulationError(f"the channel netlist has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


class Channel:
    """The channel's top level: its pads and select pins, and the mux it places, read from its own netlist."""

    def __init__(self, path=CHANNEL):
        self.path = Path(path)
        if not self.path.is_file():
            raise SimulationError(f"{self.path}: no such file")
        self.text = self.path.read_text()
        header = next((line.split() for line in self.text.splitlines() if line.lower().startswith(".subckt ")), None)
        if header is None or len(header) < 3:
            raise SimulationError(f"{self.path}: no .subckt line")
        self.name, ports = header[1], [port.upper() for port in header[2:]]
        pads = [port for port in ports if re.fullmatch(r"PAD\d+", port)]
        selects = [port for port in ports if re.fullmatch(r"S\d+", port)]
        self.pads, self.bits = len(pads), len(selects)
        if pads != [f"PAD{k}" for k in range(self.pads)] or selects != [f"S{bit}" for bit in range(self.bits)]:
            raise SimulationError(f"{self.name}: pads or select pins out of order in {' '.join(ports)}")
        if self.bits < 2 or self.pads != 2**self.bits:
            raise SimulationError(f"{self.name}: {self.pads} pads for {self.bits} select pins")
        found = {words[0].lower(): words for words in subcircuit(self.text, self.name)}
        if "xmux" not in found:
            raise SimulationError(f"{self.name}: no xmux")
        self.mux = found["xmux"][-1]
        if len([word for word in found["xmux"][1:-1] if "=" not in word]) != 3 * self.pads + 5:
            raise SimulationError(f"{self.name}: {self.mux} is not a mux of {self.pads} channels")

    def pins(self):
        """The instance's pins as the decks name their nets."""
        return " ".join([f"pad{k}" for k in range(self.pads)] + [f"s{bit}" for bit in range(self.bits)])

    def route(self):
        """The MUX route's load, which the level above carries."""
        return wire_capacitance(self.text, self.name, "MUX")
