import re
from pathlib import Path

import numpy

from . import charge, distortion, netlist, noise, ron, settling, spice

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

# kick-back window: the select edge at 30 us, as in the settling bench
SWITCH_S = 30e-6
STOP_S = 60e-6
SETTLED_S = 55e-6


class Corner:
    def __init__(self, folder, header, cells, vdd, temp):
        self.folder = Path(folder)
        self.header = str(header)
        self.cells = str(cells)
        self.vdd = vdd
        self.temp = temp

    @classmethod
    def from_environment(cls, environment):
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
    probed = corner.folder / "padmux_probed.spice"
    probed.write_text(netlist.probed_channel(netlist.CHANNEL.read_text()))
    return probed


# block runs

def run_blocks(corner):
    corner.simulate("ron.sp", SOURCE=SOURCE_OHM, LOW=PAD_RANGE_V[0], HIGH=PAD_RANGE_V[1], STEP=0.05)
    cells = Path(corner.cells).read_text()
    tail, sink = netlist.bias_devices(cells)
    corner.simulate(
        "buffer.sp",
        LOAD=LOAD_F,
        LEVEL=MID_V,
        MILLER=netlist.miller_capacitor(cells),
        CURRENTS=netlist.current_lines(tail, sink),
    )
    corner.simulate("transfer.sp", LOAD=LOAD_F, LEVEL=MID_V, LOW=SWEEP_V[0], HIGH=SWEEP_V[1], STEP=0.01)
    probed = probe_channel(corner)
    corner.simulate(
        "kick.sp",
        CHANNEL=probed,
        LOAD=LOAD_F,
        SOURCE=SOURCE_OHM,
        SWITCH=SWITCH_S,
        SWITCH_END=SWITCH_S + 10e-9,
        STOP=STOP_S,
    )
    corner.simulate(
        "capacitance.sp",
        CHANNEL=probed,
        LOAD=LOAD_F,
        SOURCE=SOURCE_OHM,
        LEVELS=levels(SWEEP_V[0], SWEEP_V[1], 0.05),
        FREQUENCY=TONE_FREQUENCY_HZ,
    )


def run_channel_noise(corner):
    corner.simulate(
        "noise.sp",
        CHANNEL=netlist.CHANNEL,
        LOAD=LOAD_F,
        SOURCE=SOURCE_OHM,
        LEVEL=MID_V,
        FLOW=BAND_HZ[0],
        FHIGH=BAND_HZ[1],
    )


# the model's parameters, read back from the block runs

def switch_resistance(corner):
    table = spice.read_table(corner.folder / "ron.txt", ("level", "resistor_ohm", "switch_ohm"))
    model, error = ron.fit(table["level"], table["resistor_ohm"], table["switch_ohm"], corner.vdd)
    return model, error, table


def buffer(corner):
    values = spice.figures(corner.log("buffer.sp"), ("tail_a", "sink_a", "miller_f", "buffer_uvrms"), "buffer.log")
    table = spice.read_table(corner.folder / "buffer_loop.txt", ("frequency", "loop_re", "loop_im"))
    frequency = numpy.array(table["frequency"])
    loop = numpy.array(table["loop_re"]) + 1j * numpy.array(table["loop_im"])
    shape = settling.fit_loop(frequency, loop, settling.crossover(frequency, loop))
    spectrum = spice.read_table(
        corner.folder / "buffer_noise.txt", ("frequency", "onoise_spectrum", "inoise_spectrum")
    )
    return values, shape, spectrum


def transfer(corner):
    table = spice.read_table(corner.folder / "transfer.txt", ("vin", "vout"))
    distortion.transfer_function(table["vin"], table["vout"])
    vin = numpy.array(table["vin"])
    error = distortion.smooth(vin, numpy.array(table["vout"]) - vin)
    return lambda level: level + error(level)


def kick(corner):
    table = spice.read_table(corner.folder / "kick.txt", ("time", "source_a", "buffer_a"))
    total = charge.kicked_charge(table["time"], table["source_a"], SWITCH_S, STOP_S, SETTLED_S)
    into_buffer = charge.kicked_charge(table["time"], table["buffer_a"], SWITCH_S, STOP_S, SETTLED_S)
    return total, into_buffer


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
        self.mid_f = (float(numpy.interp(MID_V, level, total_f - mux_f)), float(numpy.interp(MID_V, level, mux_f)))

    def thd_db(self, amplitude_v, frequency_hz, source_ohm=TONE_SOURCE_OHM, parts=("input", "buffer")):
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
        )
        return distortion.thd_db(output)


def simulate(corner):
    run_blocks(corner)
    run_channel_noise(corner)
    return figures(corner)


def figures(corner):
    found = {}

    switch, error, _ = switch_resistance(corner)
    worst, where = switch.worst(*PAD_RANGE_V)
    found.update(
        {
            "ron_ohm": worst,
            "ron_worst_level_v": where,
            "ron_mid_ohm": float(switch(MID_V)),
            "ron_rppd_ohm": switch.series_ohm,
            "ron_fit_error_pct": 100 * error,
        }
    )

    values, shape, spectrum = buffer(corner)
    rate = settling.slew_rate(values["tail_a"], values["sink_a"], values["miller_f"], LOAD_F)
    total_s, slew_s, linear_s = settling.settling(STEP_V[1] - STEP_V[0], WINDOW_V, rate, shape)
    found.update(
        {
            "settle_us": total_s * 1e6,
            "settle_slew_us": slew_s * 1e6,
            "settle_linear_us": linear_s * 1e6,
            "slew_v_per_us": rate * 1e-6,
            "tail_ua": values["tail_a"] * 1e6,
            "sink_ua": values["sink_a"] * 1e6,
            "miller_pf": values["miller_f"] * 1e12,
            "gbw_mhz": shape["gbw_hz"] * 1e-6,
            "pole2_mhz": shape["pole2_hz"] * 1e-6,
            "zero_mhz": shape["zero_hz"] * 1e-6,
            "loop_fit_error": shape["fit_error"],
        }
    )

    # the kit's rppd is noisy in .noise (4kTR checked), so the transistors count the same resistors
    resistance = SOURCE_OHM + float(switch(MID_V))
    model_v = noise.output_noise(
        spectrum["frequency"],
        spectrum["onoise_spectrum"],
        spectrum["inoise_spectrum"],
        resistance,
        corner.temp,
        *BAND_HZ,
    )
    transistors_uv = spice.figures(corner.log("noise.sp"), ("channel_uvrms",), "noise.log")["channel_uvrms"]
    found.update(
        {
            "noise_uvrms": model_v * 1e6,
            "transistor_noise_uvrms": transistors_uv,
            "noise_error_pct": noise.error_pct(model_v * 1e6, transistors_uv),
            "buffer_noise_uvrms": values["buffer_uvrms"],
        }
    )

    total, into_buffer = kick(corner)
    found.update(
        {
            "kick_fc": total * 1e15,
            "kick_buffer_fc": into_buffer * 1e15,
            "kick_switch_pad_fc": (total - into_buffer) * 1e15,
        }
    )

    tone = Tone(corner, switch)
    found.update(
        {
            "pad_cap_ff": tone.mid_f[0] * 1e15,
            "mux_cap_ff": tone.mid_f[1] * 1e15,
            "thd_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ),
            "thd_input_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ, parts=("input",)),
            "thd_buffer_db": tone.thd_db(TONE_AMPLITUDE_V, TONE_FREQUENCY_HZ, parts=("buffer",)),
        }
    )
    return found
