"""The kit's hv MOS model cards at a corner: junction, oxide and overlap parameters.

The corner's header names the section of cornerMOShv.lib, whose .param lines scale the cards of
sg13g2_moshv_parm.lib (sg13g2_hv_nmos_psp, sg13g2_hv_pmos_psp).
"""

import re
from pathlib import Path

from .spice import SimulationError

VACUUM_PERMITTIVITY = 8.8541878128e-12
CARDS = {"nmos": "sg13g2_hv_nmos_psp", "pmos": "sg13g2_hv_pmos_psp"}
EXPRESSION = re.compile(r"[0-9eE+\-*/(). ]+")


def corner_library(header_text):
    """Path and section of the hv MOS corner library that a header includes."""
    match = re.search(r"^\.lib\s+(\S*cornerMOShv\.lib)\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError("the header includes no cornerMOShv.lib section")
    return Path(match[1]), match[2]


def section_parameters(text, section):
    """The .param values of one .LIB section."""
    found = re.search(
        rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
        text,
        re.MULTILINE | re.IGNORECASE | re.DOTALL,
    )
    if not found:
        raise SimulationError(f"no section {section} in the corner library")
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", found[1], re.MULTILINE):
        values[name.lower()] = float(value)
    return values


def model_card(text, name):
    """Parameters of one .model card as written (numbers or quoted expressions)."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".model" and words[1].lower() == name:
            body = []
            for following in lines[index + 1 :]:
                if not following.startswith("+"):
                    break
                body.append(following[1:])
            return {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body))}
    raise SimulationError(f"no model card {name}")


def evaluate(expression, names):
    """A card's value: a number, or a product and sum of numbers and the corner's parameters."""
    text = expression.lower()
    for name in sorted(names, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(name)}\b", repr(names[name]), text)
    if not EXPRESSION.fullmatch(text):
        raise SimulationError(f"card value '{expression}' holds an unknown name")
    return float(eval(text, {"__builtins__": {}}))


class Card:
    """One device type's card at a corner, with the values that the model's equations use (SI units)."""

    def __init__(self, parameters, corner_values, pre_layout=1.0):
        names = {**corner_values, "pre_layout": pre_layout, "ng": 1.0}

        def value(key):
            if key not in parameters:
                raise SimulationError(f"the card has no {key}")
            return evaluate(parameters[key], names)

        self.cj = value("cjorbot")
        self.cjsw = value("cjorsti")
        self.cjgate = value("cjorgat")
        self.built_in = {"bottom": value("vbirbot"), "sidewall": value("vbirsti"), "gate": value("vbirgat")}
        self.grading = {"bottom": value("pbot"), "sidewall": value("psti"), "gate": value("pgat")}
        permittivity = VACUUM_PERMITTIVITY * value("epsroxo")
        self.cox = permittivity / value("toxo")
        self.overlap_per_width = permittivity / value("toxovo") * value("lov")


def cards(header_path, pre_layout=1.0):
    """The nmos and pmos cards at the corner of a header.spice."""
    header_path = Path(header_path)
    library, section = corner_library(header_path.read_text())
    if not library.is_file():
        raise SimulationError(f"{library}: no such file")
    corner_values = section_parameters(library.read_text(), section)
    parameters = (library.parent / "sg13g2_moshv_parm.lib").read_text()
    return {kind: Card(model_card(parameters, name), corner_values, pre_layout) for kind, name in CARDS.items()}
