import math

import pytest

import noise_groups
import wrdata

# one device or more in every group, as the schematics name their nets: (name, drain, gate, source, model)
BUFFER = [
    ("xm1a", "C1", "INN", "TAIL", "nmos"), ("xm2a", "C2", "INP", "TAIL", "nmos"), ("xm2b", "C2", "INP", "TAIL", "nmos"),
    ("xm3a", "N1", "N1", "VDD", "pmos"), ("xm4a", "X", "N1", "VDD", "pmos"), ("xmc1a", "N1", "VCN", "C1", "nmos"),
    ("xms1a", "C1", "VBN", "VSS", "nmos"), ("xm6", "OUT", "X", "VDD", "pmos"), ("xm5a", "TAIL", "VBN", "VSS", "nmos"),
    ("xm7a", "OUT", "VBN", "VSS", "nmos"), ("xms3", "PB", "VBN", "VSS", "nmos"), ("xmpd", "PB", "PB", "VDD", "pmos"),
    ("xmda", "VCN", "VCN", "VD", "nmos"), ("xmdb", "VD", "VD", "VSS", "nmos"),
]
BIAS = [("xmb", "IBIAS", "IBIAS", "VSS", "nmos"), ("xmg", "IBIAS", "VDD", "VBN", "nmos")]


def subcircuit(cell, ports, devices):
    lines = [f".subckt {cell} {ports}"]
    lines += [f"{name} {drain} {gate} {source} {'VDD' if model == 'pmos' else 'VSS'} sg13_hv_{model} w=2u l=4u"
              for name, drain, gate, source, model in devices]
    return "\n".join(lines + [".ends"])


def netlist(buffer=BUFFER, bias=BIAS):
    return "\n".join([subcircuit("buffer_opamp", "INP INN OUT VBN VDD VSS", buffer),
                      "XCC C2 OUT cap_cmim w=36u l=36u",
                      subcircuit("bias_mirror", "IBIAS VBN VDD VSS", bias)]) + "\n"


def contributions(devices, idid=None, flicker=None):
    """Every source of every device: idid and flicker from the maps (1 uV idid and no flicker else), zero elsewhere.

    Each device also gets its own total, which counts the channel twice, and a second, zero flicker entry.
    """
    idid, flicker = idid or {}, flicker or {}
    entries = []
    for cell, instance in (("buffer", "xbuffer"), ("bias", "xbias")):
        for name, _, _, _, model in devices[cell]:
            prefix = f"onoise_total_n.xdut.{instance}.{name}.nsg13_hv_{model}"
            entries += [(prefix, 9.9), (f"{prefix}_flicker", 0.0)]
            for source in noise_groups.SOURCES:
                given = {"idid": idid.get(name, 1e-6), "flicker": flicker.get(name, 0.0)}
                entries.append((f"{prefix}_{source}", given.get(source, 0.0)))
    return entries


def write_raw(path, entries):
    names = "\n".join(f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(entries))
    values = "\n".join(f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, (_, value) in enumerate(entries))
    path.write_text(f"Title: case\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: {len(entries)}\n"
                    f"No. Points: 1\nVariables:\n{names}\nValues:\n{values}\n")


def case(tmp_path, text=None, entries=None, total=None, pads=range(4), **maps):
    """Figures of a run whose total leaves 1 uVrms besides the groups and the pads' 1 uVrms source resistors."""
    entries = entries if entries is not None else contributions({"buffer": BUFFER, "bias": BIAS}, **maps)
    groups = sum(value**2 for name, value in entries if name.rsplit("_", 1)[-1] in noise_groups.SOURCES)
    if total is None:
        total = math.sqrt(groups + len(pads) * 1e-12 + 1e-12)
    sources = [(f"onoise_total_rsource{k}", 1e-6) for k in pads]
    write_raw(tmp_path / "noise_parts.raw", [("onoise_total", total)] + sources + entries)
    (tmp_path / "cells.spice").write_text(text if text is not None else netlist())
    return noise_groups.measure(tmp_path, tmp_path / "cells.spice")


def test_known_groups(tmp_path):
    figures = case(tmp_path, idid={"xm1a": 3e-6}, flicker={"xm1a": 4e-6})
    assert figures["noise_m1_uvrms"] == pytest.approx(5.0)
    assert figures["noise_m2_uvrms"] == pytest.approx(math.sqrt(2))
    for group in ("m3", "m4", "mc", "ms", "m6", "m5", "m7"):
        assert figures[f"noise_{group}_uvrms"] == pytest.approx(1.0)
    assert figures["noise_vcn_uvrms"] == pytest.approx(2.0)
    assert figures["noise_bias_uvrms"] == pytest.approx(math.sqrt(2))
    assert figures["opamp_flicker_uvrms"] == pytest.approx(4.0)
    assert figures["opamp_thermal_uvrms"] == pytest.approx(math.sqrt(9 + 15))
    assert figures["opamp_uvrms"] == pytest.approx(math.sqrt(25 + 15))
    assert figures["source_uvrms"] == pytest.approx(2.0)
    assert figures["channel_rest_uvrms"] == pytest.approx(1.0)


def test_eight_source_resistors(tmp_path):
    figures = case(tmp_path, pads=range(8), idid={"xm1a": 3e-6}, flicker={"xm1a": 4e-6})
    assert figures["source_uvrms"] == pytest.approx(math.sqrt(8))
    assert figures["channel_rest_uvrms"] == pytest.approx(1.0)
    assert figures["noise_m1_uvrms"] == pytest.approx(5.0)


@pytest.mark.parametrize("pads", [range(7), [0, 1, 2, 3, 4, 5, 6, 8], range(1, 5)])
def test_missing_source_resistor_fails(tmp_path, pads):
    with pytest.raises(wrdata.BadData, match="source resistors"):
        case(tmp_path, pads=pads)


def test_factor_of_two_stays_in_its_group(tmp_path):
    figures = case(tmp_path, idid={"xm4a": 2e-6})
    assert figures["noise_m4_uvrms"] == pytest.approx(2.0)
    assert figures["noise_m3_uvrms"] == pytest.approx(1.0)


def test_extracted_names_group_as_the_schematic(tmp_path):
    """Renumbered devices, lower-case inner nets, drain and source swapped, and tied-off dummies."""
    renamed = {device[0]: f"x{index}" for index, device in enumerate(BUFFER + BIAS)}

    def extracted(devices):
        found = []
        for index, (name, drain, gate, source, model) in enumerate(devices):
            drain, gate, source = (net if net in ("INP", "INN", "OUT", "VBN", "VDD", "VSS", "IBIAS") else net.lower()
                                   for net in (drain, gate, source))
            if index % 2:
                drain, source = source, drain
            found.append((renamed[name], drain, gate, source, model))
        return found

    buffer = extracted(BUFFER) + [("x90", "VSS", "VSS", "VSS", "nmos"), ("x91", "VDD", "VDD", "VDD", "pmos")]
    bias = extracted(BIAS) + [("x92", "VSS", "VSS", "VSS", "nmos")]
    devices = {"buffer": buffer, "bias": bias}
    idid = {renamed["xm1a"]: 3e-6, "x90": 0.0, "x91": 0.0, "x92": 0.0}
    flicker = {renamed["xm1a"]: 4e-6}
    figures = case(tmp_path, netlist(buffer, bias), contributions(devices, idid, flicker))
    assert figures == pytest.approx(case(tmp_path, idid={"xm1a": 3e-6}, flicker={"xm1a": 4e-6}))


def test_device_in_no_group_fails(tmp_path):
    with pytest.raises(wrdata.BadData, match="xstray"):
        case(tmp_path, netlist(BUFFER + [("xstray", "C1", "OUT", "VSS", "nmos")]))


def test_empty_group_fails(tmp_path):
    with pytest.raises(wrdata.BadData, match="group m6"):
        case(tmp_path, netlist([device for device in BUFFER if device[0] != "xm6"]))


def test_missing_source_fails(tmp_path):
    entries = [(name, value) for name, value in contributions({"buffer": BUFFER, "bias": BIAS})
               if not name.endswith("xm5a.nsg13_hv_nmos_igs")]
    with pytest.raises(wrdata.BadData, match="xm5a"):
        case(tmp_path, entries=entries)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(wrdata.BadData, match="bias_mirror"):
        case(tmp_path, subcircuit("buffer_opamp", "INP INN OUT VBN VDD VSS", BUFFER))


def test_groups_above_the_total_fail(tmp_path):
    with pytest.raises(wrdata.BadData, match="more than the total"):
        case(tmp_path, total=1e-6)


def test_garbled_or_missing_files_fail(tmp_path, capsys):
    case(tmp_path)
    raw = tmp_path / "noise_parts.raw"
    whole = raw.read_text()
    assert noise_groups.main([str(tmp_path), str(tmp_path / "cells.spice")]) == 0
    assert "noise_m1_uvrms = 1" in capsys.readouterr().out
    for broken in (whole.replace("e-06", "x-06", 1), whole[: len(whole) // 2], "not a raw file\n"):
        raw.write_text(broken)
        assert noise_groups.main([str(tmp_path), str(tmp_path / "cells.spice")]) == 1
        assert capsys.readouterr().out == ""
    raw.write_text(whole)
    assert noise_groups.main([str(tmp_path), str(tmp_path / "absent.spice")]) == 1
    raw.unlink()
    assert noise_groups.main([str(tmp_path), str(tmp_path / "cells.spice")]) == 1
    assert capsys.readouterr().out == ""
