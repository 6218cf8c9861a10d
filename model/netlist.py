from pathlib import Path

from .spice import SimulationError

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
