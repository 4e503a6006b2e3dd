"""Readers of the macro's views: the LEF that Magic writes, the Verilog stub and the SPICE subcircuit."""

import re
from pathlib import Path


class ViewError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    return path.read_text()


def read_lef(path, macro):
    """The macro's size and each pin's direction, use and rectangles (layer, x1, y1, x2, y2) in um."""
    text = _text(path)
    if not re.search(r"^\s*END LIBRARY\s*$", text, re.M):
        raise ViewError(f"{path} has no END LIBRARY line")
    found = re.search(rf"^\s*MACRO {macro}\s*$(.*?)^\s*END {macro}\s*$", text, re.M | re.S)
    if not found:
        raise ViewError(f"{path} has no MACRO {macro}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise ViewError(f"{path}: MACRO {macro} has no SIZE")
    pins = {}
    for name, block in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        if name in pins:
            raise ViewError(f"{path}: the pin {name} is given twice")
        entry = {"rects": []}
        for key in ("DIRECTION", "USE"):
            value = re.search(rf"^\s*{key}\s+(\w+)\s*;", block, re.M)
            if not value:
                raise ViewError(f"{path}: the pin {name} has no {key}")
            entry[key.lower()] = value.group(1)
        layer = None
        for line in block.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 5:
                    raise ViewError(f"{path}: the pin {name} has a RECT line that cannot be read: {line.strip()}")
                entry["rects"].append((layer, *map(float, words[1:])))
        if not entry["rects"]:
            raise ViewError(f"{path}: the pin {name} has no RECT")
        pins[name] = entry
    if not pins:
        raise ViewError(f"{path}: MACRO {macro} has no PIN")
    return (float(size.group(1)), float(size.group(2))), pins


def side(rect, size, tolerance=0.01):
    """The edge of the macro that a pin rectangle touches, or None."""
    _, x1, y1, x2, y2 = rect
    width, height = size
    for name, touches in (("bottom", y1 <= tolerance), ("top", y2 >= height - tolerance),
                          ("left", x1 <= tolerance), ("right", x2 >= width - tolerance)):
        if touches:
            return name
    return None


def read_stub(path, module):
    """The stub's signal ports and, apart, those under USE_POWER_PINS, each in order."""
    text = re.sub(r"//[^\n]*", "", _text(path))
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not found:
        raise ViewError(f"{path} has no module {module}")
    signals, supplies = [], []
    target = signals
    for line in found.group(1).splitlines():
        line = line.strip()
        if line.startswith("`ifdef USE_POWER_PINS"):
            target = supplies
        elif line.startswith("`endif"):
            target = signals
        elif line:
            port = re.fullmatch(r"(input|output|inout)\s+wire\s+(\w+)\s*,?", line)
            if not port:
                raise ViewError(f"{path}: cannot read the port line {line!r}")
            target.append(port.group(2))
    return signals, supplies


def read_subckt_ports(path, name):
    """The ports of a SPICE subcircuit, in order."""
    for line in _text(path).splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise ViewError(f"{path} has no .subckt {name}")
