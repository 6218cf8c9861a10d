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


def bias_devices(text):
    """Tail and sink NMOS of the buffer: the devices whose gate is VBN, split by whether the drain is OUT."""
    body = subcircuit(text, "buffer_opamp")
    tail, sink = [], []
    for name, nodes, _ in instances(body, "sg13_hv_nmos"):
        drain, gate = nodes[0].upper(), nodes[1].upper()
        if gate != "VBN":
            continue
        (sink if drain == "OUT" else tail).append(name.lower())
    if not tail or not sink:
        raise SimulationError(f"buffer_opamp: {len(tail)} tail and {len(sink)} sink devices on VBN")
    return tail, sink


def miller_capacitor(text):
    """The buffer's one cap_cmim as an instance line without its nodes (model and parameters)."""
    found = instances(subcircuit(text, "buffer_opamp"), "cap_cmim")
    if len(found) != 1:
        raise SimulationError(f"buffer_opamp holds {len(found)} cap_cmim, one expected")
    _, _, parameters = found[0]
    return "cap_cmim " + " ".join(f"{key}={value}" for key, value in parameters.items())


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

    def point(self, prefix, quantity):
        return f"@n.{prefix}.{self.name}.n{'sg13_hv_nmos' if self.kind == 'nmos' else 'sg13_hv_pmos'}[{quantity}]"


def devices(body):
    found = []
    for kind in ("nmos", "pmos"):
        found += [Device(name, nodes, parameters, kind) for name, nodes, parameters in instances(body, f"sg13_hv_{kind}")]
    return found


def buffer_roles(text):
    """Pair, mirror load and second stage of buffer_opamp by their connections."""
    body = devices(subcircuit(text, "buffer_opamp"))
    pair = [device for device in body if device.kind == "nmos" and device.gate in ("INP", "INN")]
    if len(pair) != 2 or {device.gate for device in pair} != {"INP", "INN"}:
        raise SimulationError(f"buffer_opamp: {len(pair)} input devices on INP and INN")
    inverting = next(device for device in pair if device.gate == "INN")
    load = [device for device in body if device.kind == "pmos" and device.gate == inverting.drain]
    second = [device for device in body if device.kind == "pmos" and device.drain == "OUT"]
    if len(load) != 2 or not second:
        raise SimulationError(f"buffer_opamp: {len(load)} mirror devices and {len(second)} output devices")
    tail, sink = bias_devices(text)
    return {
        "pair": pair,
        "input": next(device for device in pair if device.gate == "INP"),
        "inverting": inverting,
        "load": load,
        "diode": next(device for device in load if device.drain == device.gate),
        "second": second,
        "tail": tail,
        "sink": sink,
    }


def wire_capacitance(text, cell, node):
    """Sum of the cparasitic loads on one node of a cell."""
    total = 0.0
    for name, nodes, parameters in instances(subcircuit(text, cell), "cparasitic"):
        if node.upper() in (word.upper() for word in nodes):
            total += scaled(parameters.get("C", parameters.get("c", "0")), name)
    return total


def switch_devices(text, channel=0):
    """The NMOS and PMOS of one transmission gate of tg_mux4 (every finger), and every device on MUX."""
    body = devices(subcircuit(text, "tg_mux4"))
    on_mux = [device for device in body if "MUX" in (device.drain, device.source)]
    nmos = [device for device in on_mux if device.kind == "nmos" and device.gate == f"EN{channel}"]
    pmos = [device for device in on_mux if device.kind == "pmos" and device.gate == f"ENB{channel}"]
    if not nmos or not pmos:
        raise SimulationError(f"tg_mux4: channel {channel} has {len(nmos)} NMOS and {len(pmos)} PMOS fingers on MUX")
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


def current_lines(tail, sink):
    """Control lines that print the tail and sink currents from the operating point."""
    lines = []
    for label, devices in (("tail_a", tail), ("sink_a", sink)):
        terms = " + ".join(f"@n.xbuffer.{device}.nsg13_hv_nmos[ids]" for device in devices)
        lines += [f"let {label} = {terms}", f"echo {label} = $&{label}"]
    return "\n".join(lines)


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
