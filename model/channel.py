import math
import re
from pathlib import Path

import numpy

from . import charge, distortion, kit, netlist, noise, ron, settling, spice
from .spice import settle, wrdata

SOURCE_OHM = 1e3
LOAD_F = 5e-12
PAD_RANGE_V = (0.3, 3.0)
MID_V = 1.65
STEP_V = (1.15, 2.15)
WINDOW_V = 1e-3
BAND_HZ = (20.0, 20e3)

# tone of the THD row
TONE_SOURCE_OHM = 10e3
TONE_FREQUENCY_HZ = 1e3
TONE_AMPLITUDE_V = 0.5
SWEEP_V = (1.0, 2.3)

# the lag's AC run, far below the buffer's bandwidth
LAG_FREQUENCY_HZ = 1e3

# kick-back window: the select edges at 30 and 60 us, as in the settling bench
SWITCH_S = 30e-6
BACK_S = 60e-6
STOP_S = 90e-6
SETTLED_S = 55e-6


class Corner:
    def __init__(self, folder, header, cells, vdd, temp, channel=None):
        self.folder = Path(folder)
        self.header = str(header)
        self.cells = str(cells)
        self.vdd = vdd
        self.temp = temp
        self.channel = channel if channel is not None else netlist.Channel()

    @classmethod
    def from_environment(cls, environment, channel=None):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise spice.SimulationError(f"not set: {', '.join(missing)}")
        return cls(
            environment["SIGNOFF_DIR"],
            environment["SIGNOFF_HEADER"],
            environment["SIGNOFF_NETLIST"],
            spice.number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
            spice.number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
            channel,
        )

    @classmethod
    def from_folder(cls, folder):
        """A corner already run by the bench, its supply and temperature read back from the header."""
        folder = Path(folder)
        header = folder / "header.spice"
        if not header.is_file():
            raise spice.SimulationError(f"{folder}: no header.spice, so the model bench has not run there")
        text = header.read_text()
        vdd = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
        temp = re.search(r"^\.temp (\S+)", text, re.MULTILINE)
        if not vdd or not temp:
            raise spice.SimulationError(f"{header}: no vdd or temperature")
        return cls(folder, header, folder / "cells.spice", spice.number(vdd[1]), spice.number(temp[1]))

    def simulate(self, template, **values):
        text = spice.render(template, {"HEADER": self.header, "NETLIST": self.cells, **values})
        (self.folder / template).write_text(text)
        return spice.run(template, self.folder)

    def log(self, template):
        path = self.folder / (Path(template).stem + ".log")
        if not path.is_file():
            raise spice.SimulationError(f"{path}: no such file")
        text = path.read_text(errors="replace")
        spice.check_log(text, path)
        return text


def levels(low, high, step):
    return " ".join(f"{value:.4f}" for value in numpy.arange(low, high + step / 2, step))


def rows(text, width, name):
    """Rows echoed as 'row: a b c ...' by a deck's loop."""
    found = []
    for line in text.splitlines():
        if line.startswith("row:"):
            words = line.split()[1:]
            if len(words) != width:
                raise spice.SimulationError(f"{name}: row of {len(words)} values, {width} expected: {line}")
            found.append([spice.number(word, name) for word in words])
    if len(found) < 2:
        raise spice.SimulationError(f"{name}: {len(found)} rows printed")
    return numpy.array(found)


def probe_channel(corner):
    probed = corner.folder / f"{corner.channel.name}_probed.spice"
    probed.write_text(netlist.probed_channel(corner.channel.text))
    return probed


def pad_lines(channel, first, level, source_ohm):
    """Pads from first on, each at one level through its source resistor."""
    lines = []
    for pad in range(first, channel.pads):
        lines += [f"vsource{pad} source{pad} 0 dc {level}", f"rsource{pad} source{pad} pad{pad} {source_ohm}"]
    return "\n".join(lines)


def select_lines(channel, first):
    """Select pins from first on, held low through 1 kOhm."""
    lines = []
    for bit in range(first, channel.bits):
        lines += [f"vselect{bit} select{bit} 0 dc 0", f"rselect{bit} select{bit} s{bit} 1k"]
    return "\n".join(lines)


def channel_values(channel):
    return {"PINS": channel.pins(), "TOP": channel.name}


# block runs

def node(port):
    """A buffer_opamp net as the buffer's block deck names it."""
    top = {"INP": "inp", "INN": "inn", "OUT": "out", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    return top.get(port, f"xbuffer.{port.lower()}")


def voltage(port):
    return "0" if port == "VSS" else f"v({node(port)})"


def echo(name, expression):
    return f"let {name} = {expression}\necho {name} = $&{name}"


# groups whose gm, gds and current the buffer's operating point prints, parallel units summed
POINT_GROUPS = (
    "pair_inverting",
    "pair_input",
    "cascode_inverting",
    "cascode_input",
    "cascode_sink_inverting",
    "cascode_sink_input",
    "diode",
    "mirror",
    "second",
    "tail",
    "sink",
)
POINT_QUANTITIES = ("gm", "gds", "ids")

# the unit of each group that a one-device .noise run takes at its own bias
UNITS = {"pair": "pair_inverting", "load": "diode", "cascode_sink": "cascode_sink_inverting", "cascode": "cascode_inverting"}
TERMINALS = ("drain", "gate", "source", "bulk")


def total(devices, quantity):
    return " + ".join(device.point("xbuffer", quantity) for device in devices)


def point_lines(roles):
    lines = [
        echo(f"{role}_{quantity}", total(roles[role].devices, quantity))
        for role in POINT_GROUPS
        for quantity in POINT_QUANTITIES
    ]
    coupling = roles["cascode_input"].devices
    lines.append(echo("cascode_coupling_f", f"{total(coupling, 'cgd')} + {total(coupling, 'cgdol')}"))
    for name, role in UNITS.items():
        unit = roles[role].unit
        lines += [echo(f"{name}_{terminal}_v", voltage(getattr(unit, terminal))) for terminal in TERMINALS]
    return "\n".join(lines)


def input_lines(roles, edge):
    group = roles["pair_input"]
    unit = group.unit
    lines = [echo(f"input_{edge}_{quantity}", total(group.devices, quantity)) for quantity in CAPACITANCES]
    lines.append(echo(f"input_{edge}_vgs", f"{voltage(unit.gate)} - {voltage(unit.source)}"))
    lines.append(echo(f"input_{edge}_vgd", f"{voltage(unit.gate)} - {voltage(unit.drain)}"))
    lines.append(echo(f"second_gate_{edge}_v", voltage(roles["second"].node("gate"))))
    return "\n".join(lines)


def switch_lines(nmos, pmos, edge):
    return "\n".join(
        [echo(f"switch_{edge}_vgt_n", nmos[0].point("xmux", "vgt")), echo(f"switch_{edge}_vgt_p", pmos[0].point("xmux", "vgt"))]
    )


# the input device's intrinsic capacitances and its two overlaps, which the kit's op lists apart
CAPACITANCES = ("cgs", "cgd", "cgb", "cgsol", "cgdol")

NOISE_SOURCES = "flicker idid ididedge igig igs igd ibd ibs rgate rbulk rwell rdrain rsource rjund rjuns"


def noise_group_lines(groups):
    """Control lines that print each device group's output noise in the whole-channel run."""
    lines = [f"set sources = ( {NOISE_SOURCES} )"]
    for name, devices in groups.items():
        names = " ".join(devices)
        lines += [
            "let group_sq = 0",
            "let thermal_sq = 0",
            "let flicker_sq = 0",
            f"foreach device {names}",
            "  foreach source $sources",
            "    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2",
            "  end",
            "  let thermal_sq = thermal_sq + onoise_total_n.xdut.{$device}_idid^2",
            "  let flicker_sq = flicker_sq + onoise_total_n.xdut.{$device}_flicker^2",
            "end",
            echo(f"transistor_{name}_uvrms", "sqrt(group_sq) * 1e6"),
            echo(f"transistor_{name}_thermal_uvrms", "sqrt(thermal_sq) * 1e6"),
            echo(f"transistor_{name}_flicker_uvrms", "sqrt(flicker_sq) * 1e6"),
        ]
    return "\n".join(lines)


def instance_names(prefix, devices):
    return [f"{prefix}.{device.name}.n{'sg13_hv_nmos' if device.kind == 'nmos' else 'sg13_hv_pmos'}" for device in devices]


def noise_groups(cells):
    roles = netlist.buffer_roles(cells)

    def units(*names):
        return instance_names("xbuffer", [device for name in names for device in roles[name].devices])

    return {
        "pair": units("pair_inverting", "pair_input"),
        "load": units("diode", "mirror"),
        "cascode": units("cascode_inverting", "cascode_input"),
        "cascode_sink": units("cascode_sink_inverting", "cascode_sink_input"),
        "cascode_bias": instance_names("xbuffer", roles["cascode_bias"]),
        "second": units("second"),
        "tail": units("tail"),
        "sink": units("sink"),
        "bias": instance_names("xbias", netlist.devices(netlist.subcircuit(cells, "bias_mirror"))),
    }


def compensation_lines(roles):
    """The compensation capacitor's units as the buffer's netlist draws them, between cap and ground."""
    return "\n".join(f"xcompensation{index} cap 0 {line}" for index, line in enumerate(roles["compensation"].lines))


def run_buffer(corner, cells):
    roles = netlist.buffer_roles(cells)
    corner.simulate(
        "buffer.sp",
        LOAD=LOAD_F,
        LEVEL=MID_V,
        LOW=STEP_V[0],
        HIGH=STEP_V[1],
        FLOW=BAND_HZ[0],
        FHIGH=BAND_HZ[1],
        COMPENSATION=compensation_lines(roles),
        CASCODE_GATE=node(roles["cascode_inverting"].node("gate")),
        POINT=point_lines(roles),
        INPUT_LOW=input_lines(roles, "low"),
        INPUT_HIGH=input_lines(roles, "high"),
    )
    return roles


def device_lines(name, unit, bias):
    """One unit alone with its four terminals held at their voltages in the buffer, and a sense of its drain current."""
    kind = "sg13_hv_nmos" if unit.kind == "nmos" else "sg13_hv_pmos"
    nodes = {terminal: f"{terminal}_{name}" for terminal in TERMINALS}
    lines = [f"* {name}"]
    for terminal in TERMINALS:
        alternating = " ac 1" if terminal == "gate" else ""
        lines.append(f"v{nodes[terminal]} {nodes[terminal]} 0 dc {bias[f'{name}_{terminal}_v']:.6g}{alternating}")
    lines.append(f"x{name} {' '.join(nodes[terminal] for terminal in TERMINALS)} {kind} {unit.size()}")
    lines.append(f"hsense_{name} sense_{name} 0 vdrain_{name} 1")
    return "\n".join(lines)


def device_runs(roles):
    """A .noise run of each unit; each run leaves two plots, its spectrum first."""
    lines = []
    for index, (name, role) in enumerate(UNITS.items()):
        kind = "sg13_hv_nmos" if roles[role].kind == "nmos" else "sg13_hv_pmos"
        lines += [
            f"noise v(sense_{name}) vgate_{name} dec 20 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
            f"setplot noise{2 * index + 1}",
            f"let thermal = onoise_n.x{name}.n{kind}_idid / (onoise_spectrum / inoise_spectrum)",
            f"wrdata {name}_noise.txt inoise_spectrum thermal",
        ]
    return "\n".join(lines)


def run_devices(corner, roles):
    names = tuple(f"{name}_{terminal}_v" for name in UNITS for terminal in TERMINALS)
    bias = spice.figures(corner.log("buffer.sp"), names, "buffer.log")
    corner.simulate(
        "devices.sp",
        DEVICES="\n\n".join(device_lines(name, roles[role].unit, bias) for name, role in UNITS.items()),
        RUNS=device_runs(roles),
    )


def mux_pins(channel, inputs, enable, inverse):
    """The mux's inputs, then channel 0's enables on the given nets and every other channel off."""
    others = channel.pads - 1
    return " ".join(inputs + [enable] + ["0"] * others + [inverse] + ["vdd"] * others)


def run_blocks(corner):
    channel = corner.channel
    corner.simulate(
        "ron.sp",
        SOURCE=SOURCE_OHM,
        LOW=PAD_RANGE_V[0],
        HIGH=PAD_RANGE_V[1],
        STEP=0.05,
        MUX_PINS=mux_pins(channel, ["prot"] + ["middle"] * (channel.pads - 1), "vdd", "0"),
        MUX=channel.mux,
    )
    cells = Path(corner.cells).read_text()
    roles = run_buffer(corner, cells)
    run_devices(corner, roles)
    corner.simulate("lag.sp", LOAD=LOAD_F, LEVELS=levels(SWEEP_V[0], SWEEP_V[1], 0.05), FREQUENCY=LAG_FREQUENCY_HZ)
    corner.simulate("transfer.sp", LOAD=LOAD_F, LEVEL=MID_V, LOW=SWEEP_V[0], HIGH=SWEEP_V[1], STEP=0.01)
    nmos, pmos, _ = netlist.switch_devices(cells, cell=channel.mux)
    inputs = [f"in{pad}" for pad in range(channel.pads)]
    corner.simulate(
        "mux.sp",
        MUX_PINS=mux_pins(channel, inputs, "en0", "enb0"),
        MUX=channel.mux,
        INPUTS="\n".join(f"vin{pad} in{pad} 0 dc {MID_V}" for pad in range(channel.pads)),
        INPUT_LEVELS="\n".join(f"  alter vin{pad} dc = $level" for pad in range(channel.pads)),
        ROUTE=channel.route(),
        LEVELS=levels(STEP_V[0], STEP_V[1], 0.5),
        FREQUENCY=TONE_FREQUENCY_HZ,
        VDD=corner.vdd,
        LOW=STEP_V[0],
        HIGH=STEP_V[1],
        SWITCH_LOW=switch_lines(nmos, pmos, "low"),
        SWITCH_HIGH=switch_lines(nmos, pmos, "high"),
    )
    probed = probe_channel(corner)
    corner.simulate(
        "capacitance.sp",
        CHANNEL=probed,
        **channel_values(channel),
        LOAD=LOAD_F,
        PADS=pad_lines(channel, 1, MID_V, SOURCE_OHM),
        SELECTS=select_lines(channel, 0),
        LEVELS=levels(SWEEP_V[0], SWEEP_V[1], 0.05),
        FREQUENCY=TONE_FREQUENCY_HZ,
    )


def run_channel(corner):
    """The whole channel's noise and switch: what the model is compared with, never what it is built from."""
    channel = corner.channel
    probed = probe_channel(corner)
    corner.simulate(
        "kick.sp",
        CHANNEL=probed,
        **channel_values(channel),
        PADS=pad_lines(channel, 2, MID_V, SOURCE_OHM),
        SELECTS=select_lines(channel, 1),
        LOAD=LOAD_F,
        SOURCE=SOURCE_OHM,
        SWITCH=SWITCH_S,
        SWITCH_END=SWITCH_S + 10e-9,
        BACK=BACK_S,
        BACK_END=BACK_S + 10e-9,
        STOP=STOP_S,
    )
    corner.simulate(
        "noise.sp",
        CHANNEL=channel.path,
        **channel_values(channel),
        PADS=pad_lines(channel, 1, MID_V, SOURCE_OHM),
        SELECTS=select_lines(channel, 0),
        LOAD=LOAD_F,
        SOURCE=SOURCE_OHM,
        LEVEL=MID_V,
        FLOW=BAND_HZ[0],
        FHIGH=BAND_HZ[1],
        GROUPS=noise_group_lines(noise_groups(Path(corner.cells).read_text())),
    )


# the model's parameters, read back from the block runs

BUFFER_NAMES = (
    ("cc_f", "cascode_coupling_f")
    + tuple(f"{role}_{quantity}" for role in POINT_GROUPS for quantity in POINT_QUANTITIES)
    + tuple(f"input_{edge}_{quantity}" for edge in ("low", "high") for quantity in CAPACITANCES + ("vgs", "vgd"))
    + tuple(f"second_gate_{edge}_v" for edge in ("low", "high"))
)


def side_mean(values, role, quantity):
    """A quantity of one role, summed over its units and averaged over the pair's two sides."""
    return (values[f"{role}_inverting_{quantity}"] + values[f"{role}_input_{quantity}"]) / 2


def switch_resistance(corner):
    table = spice.read_table(corner.folder / "ron.txt", ("level", "resistor_ohm", "switch_ohm"))
    model, error = ron.fit(table["level"], table["resistor_ohm"], table["switch_ohm"], corner.vdd)
    return model, error, table


def loop_shape(corner, edge):
    table = spice.read_table(corner.folder / f"buffer_loop_{edge}.txt", ("frequency", "loop_re", "loop_im"))
    frequency = numpy.array(table["frequency"])
    loop = numpy.array(table["loop_re"]) + 1j * numpy.array(table["loop_im"])
    return settling.fit_loop(frequency, loop, settling.crossover(frequency, loop))


def buffer(corner):
    values = spice.figures(corner.log("buffer.sp"), BUFFER_NAMES, "buffer.log")
    values["tail_a"] = values["tail_ids"]
    values["sink_a"] = values["sink_ids"]
    values["gm1"] = side_mean(values, "pair", "gm")
    values["gm3"] = (values["diode_gm"] + values["mirror_gm"]) / 2
    values["gm_cascode_sink"] = side_mean(values, "cascode_sink", "gm")
    values["gm_cascode"] = side_mean(values, "cascode", "gm")
    values["cascode_gate_s"], values["cascode_gate_f"] = cascode_gate_admittance(corner)
    table = spice.read_table(corner.folder / "buffer_closed.txt", ("frequency", "closed_re", "closed_im"))
    closed = numpy.array(table["closed_re"]) + 1j * numpy.array(table["closed_im"])
    return values, {edge: loop_shape(corner, edge) for edge in ("low", "high")}, (numpy.array(table["frequency"]), closed)


def cascode_gate_admittance(corner):
    """Conductance and capacitance of the cascodes' gate node to ground, from a current into it."""
    table = spice.read_table(corner.folder / "buffer_cascode_gate_y.txt", ("frequency", "gate_y_re", "gate_y_im"))
    omega = 2 * math.pi * numpy.array(table["frequency"])
    conductance = float(numpy.median(table["gate_y_re"]))
    capacitance = float(numpy.median(numpy.array(table["gate_y_im"]) / omega))
    if not conductance > 0 or not capacitance > 0:
        raise spice.SimulationError("the cascodes' gate has no positive conductance and capacitance to ground")
    return conductance, capacitance


def cascode_gate_noise(corner, frequency):
    """V^2/Hz on the cascodes' gate from the buffer's own run, on the closed loop's frequencies."""
    table = spice.read_table(corner.folder / "buffer_cascode_gate.txt", ("frequency", "cascode_gate_noise"))
    grid = numpy.array(table["frequency"])
    if grid[0] > frequency[0] * (1 + 1e-9) or grid[-1] < frequency[-1] * (1 - 1e-9):
        raise spice.SimulationError("buffer_cascode_gate.txt does not span the noise band")
    return numpy.interp(numpy.log(frequency), numpy.log(grid), numpy.array(table["cascode_gate_noise"]) ** 2)


def device_flicker(corner, name, card, device):
    table = spice.read_table(corner.folder / f"{name}_noise.txt", ("frequency", "inoise_spectrum", "thermal"))
    frequency = numpy.array(table["frequency"])
    total = numpy.array(table["inoise_spectrum"]) ** 2
    thermal = numpy.array(table["thermal"]) ** 2
    return noise.flicker_coefficient(*noise.flicker_part(frequency, total, thermal), card.cox, device.width, device.length)


def transfer(corner):
    table = spice.read_table(corner.folder / "transfer.txt", ("vin", "vout"))
    distortion.transfer_function(table["vin"], table["vout"])
    vin = numpy.array(table["vin"])
    error = distortion.smooth(vin, numpy.array(table["vout"]) - vin)
    return lambda level: level + error(level)


def lag(corner):
    """tau(v) of the buffer in unity gain, smoothed over the swept levels."""
    table = rows(corner.log("lag.sp"), 3, "lag.log")
    tau = distortion.lag(table[:, 1] + 1j * table[:, 2], LAG_FREQUENCY_HZ)
    return distortion.smooth(table[:, 0], tau)


def mux_run(corner):
    table = rows(corner.log("mux.sp"), 2, "mux.log")
    if numpy.any(table[:, 1] <= 0):
        raise spice.SimulationError("mux.log: the MUX node's capacitance is not positive")
    overdrive = spice.figures(
        corner.log("mux.sp"),
        tuple(f"switch_{edge}_vgt_{kind}" for edge in ("low", "high") for kind in ("n", "p")),
        "mux.log",
    )
    return table, overdrive


def kick_run(corner):
    """Charge into the new source and into the buffer from the whole channel's switch, and its settling."""
    try:
        columns = wrdata.read(corner.folder / "kick.txt")
        table = {key: numpy.array(wrdata.column(columns, key)) for key in ("time", "source_a", "buffer_a")}
        select = wrdata.column(columns, "v(s0)")
        edges = settle.measure(columns, (min(select) + max(select)) / 2)
    except wrdata.BadData as error:
        raise spice.SimulationError(f"kick.txt: {error}") from None
    total = charge.kicked_charge(table["time"], table["source_a"], SWITCH_S, BACK_S, SETTLED_S)
    into_buffer = charge.kicked_charge(table["time"], table["buffer_a"], SWITCH_S, BACK_S, SETTLED_S)
    return total, into_buffer, edges


def loads(corner):
    table = rows(corner.log("capacitance.sp"), 5, "capacitance.log")
    level, total_f, mux_f, pad_a = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    if numpy.any(total_f <= 0) or numpy.any(mux_f <= 0) or numpy.any(mux_f >= total_f):
        raise spice.SimulationError("capacitance.log: the pad and mux capacitances are not positive and nested")
    return level, total_f, mux_f, pad_a


class Tone:
    """The THD of a tone through the channel, from Ron(vin), C(v) of pad and mux, the pad's DC current and the buffer."""

    def __init__(self, corner, switch):
        level, total_f, mux_f, pad_a = loads(corner)
        self.total_f = distortion.smooth(level, total_f)
        self.mux_f = distortion.smooth(level, mux_f)
        self.pad_a = distortion.smooth(level, pad_a)
        self.range_v = (level[0], level[-1])
        self.switch = switch
        self.transfer = transfer(corner)
        self.lag = lag(corner)
        self.mid_f = (float(numpy.interp(MID_V, level, total_f - mux_f)), float(numpy.interp(MID_V, level, mux_f)))

    def thd_db(self, amplitude_v, frequency_hz, source_ohm=TONE_SOURCE_OHM, parts=("input", "buffer", "lag")):
        if MID_V - amplitude_v < self.range_v[0] or MID_V + amplitude_v > self.range_v[1]:
            raise spice.SimulationError(f"a tone of {amplitude_v:g} V reaches beyond the swept {self.range_v} V")
        source_v, slope = distortion.tone(MID_V, amplitude_v, frequency_hz)
        if "input" not in parts:
            source_ohm = 0.0
        output = distortion.channel_output(
            source_v,
            slope,
            source_ohm,
            self.total_f,
            self.pad_a,
            self.switch if "input" in parts else (lambda v: 0.0 * v),
            self.mux_f,
            self.transfer if "buffer" in parts else (lambda v: v),
            self.lag if "lag" in parts else None,
        )
        return distortion.thd_db(output)


def simulate(corner):
    run_blocks(corner)
    run_channel(corner)
    return figures(corner)


def resistance_figures(corner):
    switch, error, _ = switch_resistance(corner)
    worst, where = switch.worst(*PAD_RANGE_V)
    found = {
        "ron_ohm": worst,
        "ron_worst_level_v": where,
        "ron_mid_ohm": float(switch(MID_V)),
        "ron_rppd_ohm": switch.series_ohm,
        "ron_fit_error_pct": 100 * error,
    }
    return switch, found


def settling_figures(values, shapes, vdd):
    step = STEP_V[1] - STEP_V[0]
    compensation_f = values["cc_f"]
    tail_rate = settling.rising_slew_rate(values["tail_a"], compensation_f)
    sink_rate = settling.sink_slew_rate(values["sink_a"], compensation_f, LOAD_F)
    rates = {
        "rise": tail_rate,
        "fall": settling.falling_slew_rate(values["tail_a"], values["sink_a"], compensation_f, LOAD_F),
    }

    # a sink-limited fall cuts the second stage off and lifts X to VDD; X's return at the end of the
    # slew kicks the cascodes' gate, whose slow recovery OUT follows through Cc
    gate_tau_s = values["cascode_gate_f"] / values["cascode_gate_s"]
    unity_tau_s = compensation_f / values["gm1"]
    kicks = {"rise": 0.0, "fall": 0.0}
    if sink_rate < tail_rate:
        swing_v = vdd - values["second_gate_low_v"]
        kicks["fall"] = settling.gate_kick(values["cascode_coupling_f"], values["cascode_gate_f"], swing_v)

    found = {}
    for edge, end in (("rise", "high"), ("fall", "low")):
        tail_v = settling.gate_tail(kicks[edge], gate_tau_s, unity_tau_s)
        total_s, slew_s, linear_s = settling.settling(step, WINDOW_V, rates[edge], shapes[end], (tail_v, gate_tau_s))
        found.update(
            {
                f"settle_{edge}_us": total_s * 1e6,
                f"settle_{edge}_slew_us": slew_s * 1e6,
                f"settle_{edge}_linear_us": linear_s * 1e6,
                f"slew_{edge}_v_per_us": rates[edge] * 1e-6,
                f"gate_kick_{edge}_mv": kicks[edge] * 1e3,
                f"gate_tail_{edge}_mv": tail_v * 1e3,
                f"gbw_{end}_mhz": shapes[end]["gbw_hz"] * 1e-6,
                f"pair_{end}_mhz": shapes[end]["pair_hz"] * 1e-6,
                f"pair_q_{end}": shapes[end]["pair_q"],
                f"pole3_{end}_mhz": shapes[end]["pole3_hz"] * 1e-6,
                f"zero_{end}_mhz": shapes[end]["zero_hz"] * 1e-6,
            }
        )
    found["settle_us"] = max(found["settle_rise_us"], found["settle_fall_us"])
    found.update(
        {
            "slew_fall_tail_v_per_us": tail_rate * 1e-6,
            "slew_fall_sink_v_per_us": sink_rate * 1e-6,
            "slew_fall_sink_limited": float(sink_rate < tail_rate),
            "gbw_formula_mhz": 1e-6 / (2 * math.pi * unity_tau_s),
            "zero_formula_mhz": values["gm_cascode"] / (2 * math.pi * compensation_f) * 1e-6,
            "cascode_gate_tau_us": gate_tau_s * 1e6,
            "cascode_gate_ff": values["cascode_gate_f"] * 1e15,
            "cascode_coupling_ff": values["cascode_coupling_f"] * 1e15,
            "tail_ua": values["tail_a"] * 1e6,
            "sink_ua": values["sink_a"] * 1e6,
            "cascode_sink_ua": (values["cascode_sink_inverting_ids"] + values["cascode_sink_input_ids"]) * 1e6,
            "cc_pf": compensation_f * 1e12,
            "loop_fit_error": max(shape["fit_error"] for shape in shapes.values()),
        }
    )
    return found


def cascode_admittances(cells, roles, values, frequency):
    """Admittance to ground at each cascode's source: the pair's and the sink's gds, the wire, and Cc where it lands."""
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    found = {}
    for side in netlist.SIDES:
        source = roles[f"pair_{side}"].node("drain")
        capacitance = netlist.wire_capacitance(cells, "buffer_opamp", source)
        if roles["compensation"].node == source:
            capacitance += values["cc_f"]
        conductance = values[f"pair_{side}_gds"] + values[f"cascode_sink_{side}_gds"]
        found[side] = conductance + 1j * omega * capacitance
    return found


def noise_densities(corner, values, cards, roles, switch, cells):
    """Input-referred density of each device group, in V^2/Hz on the frequency grid of the closed loop."""
    frequency = numpy.array(spice.read_table(corner.folder / "buffer_closed.txt", ("frequency",))["frequency"])
    coefficients = {
        name: device_flicker(corner, name, cards[roles[role].kind], roles[role].unit) for name, role in UNITS.items()
    }

    def flicker(name, role):
        coefficient, exponent = coefficients[name]
        group = roles[role]
        return noise.flicker_density(coefficient, exponent, cards[group.kind].cox, group.width, group.length, frequency)

    temp = corner.temp
    gm1, gm3, gm_sink = values["gm1"], values["gm3"], values["gm_cascode_sink"]
    sides = netlist.SIDES

    # each cascode passes its own gate noise through its source admittance, and their common gate
    # noise only through the difference of the two admittances, which is Cc where it lands
    admittances = cascode_admittances(cells, roles, values, frequency)
    transfers = {side: noise.cascode_transfer(values[f"cascode_{side}_gm"], admittances[side]) for side in sides}
    cascode = 0.0
    for side in sides:
        gate = noise.gate_thermal(values[f"cascode_{side}_gm"], temp) + flicker("cascode", f"cascode_{side}")
        cascode = cascode + noise.referred(gate, transfers[side], gm1)
    cascode_gate = noise.referred(cascode_gate_noise(corner, frequency), transfers["input"] - transfers["inverting"], gm1)

    groups = {
        "pair_thermal": noise.pair_thermal(gm1, temp),
        "pair_flicker": sum(flicker("pair", f"pair_{side}") for side in sides),
        "load_thermal": noise.load_thermal(gm1, gm3, temp),
        "load_flicker": (gm3 / gm1) ** 2 * (flicker("load", "diode") + flicker("load", "mirror")),
        "cascode_sink_thermal": noise.load_thermal(gm1, gm_sink, temp),
        "cascode_sink_flicker": (gm_sink / gm1) ** 2
        * sum(flicker("cascode_sink", f"cascode_sink_{side}") for side in sides),
        "cascode": cascode,
        "cascode_bias": cascode_gate,
        "resistors": noise.thermal_density(SOURCE_OHM + float(switch(MID_V)), temp),
    }
    parameters = {
        "gm1_us": gm1 * 1e6,
        "gm3_us": gm3 * 1e6,
        "gm_cascode_sink_us": gm_sink * 1e6,
        "gm_cascode_us": values["gm_cascode"] * 1e6,
    }
    for name, (coefficient, exponent) in coefficients.items():
        parameters[f"kf_{name}"] = coefficient
        parameters[f"ef_{name}"] = exponent
    return groups, parameters


TRANSISTOR_GROUPS = ("pair", "load", "cascode", "cascode_sink", "cascode_bias", "second", "tail", "sink", "bias")

# groups of the model that hold a thermal and a flicker part
SPLIT_GROUPS = ("pair", "load", "cascode_sink")


def noise_figures(corner, values, closed, cards, roles, switch, cells):
    frequency, gain = closed
    groups, parameters = noise_densities(corner, values, cards, roles, switch, cells)
    total_v, shares = noise.output_noise(frequency, gain, groups, *BAND_HZ)
    names = ("channel_uvrms",) + tuple(
        f"transistor_{group}_{part}uvrms" for group in TRANSISTOR_GROUPS for part in ("", "thermal_", "flicker_")
    )
    transistors = spice.figures(corner.log("noise.sp"), names, "noise.log")
    channel_uv = transistors["channel_uvrms"]
    found = {
        "noise_uvrms": total_v * 1e6,
        "transistor_noise_uvrms": channel_uv,
        "noise_error_pct": noise.error_pct(total_v * 1e6, channel_uv),
    }
    found.update({f"noise_{name}_uvrms": value * 1e6 for name, value in shares.items()})
    for group in SPLIT_GROUPS:
        found[f"noise_{group}_uvrms"] = math.hypot(shares[f"{group}_thermal"], shares[f"{group}_flicker"]) * 1e6
    found.update(parameters)

    # the transistors' own split, to set each group beside its equation
    listed = 0.0
    for group in SPLIT_GROUPS + ("cascode",):
        for part in ("thermal", "flicker"):
            found[f"transistor_{group}_{part}_uvrms"] = transistors[f"transistor_{group}_{part}_uvrms"]
    for group in TRANSISTOR_GROUPS:
        found[f"transistor_{group}_uvrms"] = transistors[f"transistor_{group}_uvrms"]
        listed += transistors[f"transistor_{group}_uvrms"] ** 2
    found["transistor_resistors_rest_uvrms"] = math.sqrt(max(channel_uv**2 - listed, 0.0))
    return found


def kick_figures(corner, values, cards, cells, roles):
    low, high = STEP_V
    step = high - low
    nmos, pmos, on_mux = netlist.switch_devices(cells, cell=corner.channel.mux)
    widths = netlist.switch_widths(on_mux)
    table, overdrive = mux_run(corner)
    route_f = corner.channel.route()

    def junctions(level_low, level_high, folded=True):
        total = 0.0
        for (kind, _), width in widths.items():
            if kind == "nmos":
                total += charge.drain_charge(cards[kind], width, level_low, level_high, folded)
            else:
                total -= charge.drain_charge(cards[kind], width, corner.vdd - level_low, corner.vdd - level_high, folded)
        return total

    overlap_f = sum(cards[kind].overlap_per_width * width for (kind, _), width in widths.items())

    def mux_capacitance(level, delta=1e-3):
        return (junctions(level - delta, level + delta) / (2 * delta)) + overlap_f + route_f

    mux_charge = junctions(low, high) + (overlap_f + route_f) * step
    fold_saving = junctions(low, high, folded=False) - junctions(low, high)

    def mean(*quantities):
        return sum(values[f"input_{edge}_{quantity}"] for edge in ("low", "high") for quantity in quantities) / 2

    cgs = mean("cgs", "cgsol")
    cgd = mean("cgd", "cgdol")
    cgb = mean("cgb")
    # INN and OUT follow INP in unity gain, and the tail node follows it a VGS below
    tail = roles["pair_input"].node("source")
    wire_f = netlist.wire_capacitance(cells, "buffer_opamp", "INP", moving=("INN", "OUT", tail))
    vgs_rise = values["input_high_vgs"] - values["input_low_vgs"]
    vgd_rise = values["input_high_vgd"] - values["input_low_vgd"]
    buffer_q = charge.buffer_charge(cgb, cgd, cgs, wire_f, step, vgs_rise, vgd_rise)

    width_n = sum(device.width for device in nmos)
    width_p = sum(device.width for device in pmos)
    switch_q = charge.switch_charge(
        corner.vdd,
        (cards["nmos"], width_n, nmos[0].length),
        (cards["pmos"], width_p, pmos[0].length),
        (overdrive["switch_low_vgt_n"], overdrive["switch_low_vgt_p"]),
        (overdrive["switch_high_vgt_n"], overdrive["switch_high_vgt_p"]),
    )

    total = mux_charge + buffer_q + switch_q
    transistor_total, transistor_buffer, edges = kick_run(corner)
    return {
        "kick_fc": total * 1e15,
        "kick_mux_fc": mux_charge * 1e15,
        "kick_buffer_fc": buffer_q * 1e15,
        "kick_switch_fc": switch_q * 1e15,
        "mux_cap_formula_ff": mux_capacitance(MID_V) * 1e15,
        "mux_cap_run_ff": float(numpy.interp(MID_V, table[:, 0], table[:, 1])) * 1e15,
        "fold_saving_fc": fold_saving * 1e15,
        "input_vgs_rise_v": vgs_rise,
        "input_vgd_rise_v": vgd_rise,
        "input_cgs_ff": cgs * 1e15,
        "input_cgd_ff": cgd * 1e15,
        "input_cgb_ff": cgb * 1e15,
        "transistor_kick_fc": transistor_total * 1e15,
        "transistor_kick_buffer_fc": transistor_buffer * 1e15,
    }, edges


def figures(corner):
    found = {}
    cells = Path(corner.cells).read_text()
    roles = netlist.buffer_roles(cells)
    pre_layout = netlist.pre_layout(cells, corner.channel.mux)
    cards = kit.cards(corner.header, pre_layout)

    switch, resistance = resistance_figures(corner)
    found.update(resistance)

    values, shapes, closed = buffer(corner)
    found.update(settling_figures(values, shapes, corner.vdd))
    found.update(noise_figures(corner, values, closed, cards, roles, switch, cells))

    kick, edges = kick_figures(corner, values, cards, cells, roles)
    found.update(kick)
    found.update({f"transistor_{name}": value for name, value in edges.items()})

    tone = Tone(corner, switch)
    found.update(
        {
            "pad_cap_ff": tone.mid_f[0] * 1e15,
            "mux_cap_ff": tone.mid_f[1] * 1e15,
            "lag_mid_ns": float(tone.lag(MID_V)) * 1e9,
            "lag_slope_ns_per_v": float(tone.lag.deriv()(MID_V)) * 1e9,
            "thd_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ),
            "thd_static_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ, parts=("input", "buffer")),
            "thd_input_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ, parts=("input",)),
            "thd_buffer_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ, parts=("buffer", "lag")),
        }
    )
    return found
