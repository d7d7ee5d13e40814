"""Transistors of a subcircuit, found by their nets"""

import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOS = re.compile(r"sg13_lv_[np]mos$", re.I)


class DeviceError(RuntimeError):
    pass


def body(text, cell):
    """First and last line index of one subcircuit's body in a netlist."""
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise DeviceError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise DeviceError(f"subcircuit {cell} has no .ends")
    return lines, start + 1, end


def transistors(text, cell):
    """Name, nets (drain, gate, source, bulk, upper case) and model of each transistor of one subcircuit."""
    lines, start, end = body(text, cell)
    found = {}
    for line in lines[start:end]:
        words = line.split(";")[0].split()
        if len(words) > 5 and words[0][0] in "Xx" and MOS.match(words[5]):
            found[words[0].upper()] = (tuple(net.upper() for net in words[1:5]), words[5].lower())
    return found


def matching(text, cell, names, reference=None):
    """The transistors of one subcircuit in text that stand for each named device of the reference schematic.

    A drawn cell's extracted netlist renumbers its devices and splits their fingers, so a device is found by its
    model and its drain, gate, source and bulk nets, drain and source in either order. A name with no match
    raises DeviceError."""
    reference = reference if reference is not None else (CELLS / f"{cell}.spice").read_text()
    wanted = transistors(reference, cell)
    present = transistors(text, cell)
    result = {}
    for name in names:
        key = name.upper()
        if key not in wanted:
            raise DeviceError(f"the schematic of {cell} has no transistor {name}")
        (drain, gate, source, bulk), model = wanted[key]
        sides = {(drain, source), (source, drain)}
        result[name] = [instance for instance, ((d, g, s, b), kind) in present.items()
                        if kind == model and g == gate and b == bulk and (d, s) in sides]
        if not result[name]:
            raise DeviceError(f"no transistor of {cell} has the nets of {name}")
    return result
