# ============================================================================
# netlist.py           flat device list of a SPICE deck
# ============================================================================

import os
import re

from measure import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
GROUNDS = {"0", "gnd"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class Device:
    """One leaf element: its path below the top, model, nets at the top and parameters."""

    def __init__(self, path, model, nets, parameters):
        self.path = path
        self.model = model
        self.nets = nets
        self.parameters = parameters

    def value(self, name, default=None):
        """A numeric parameter, with SPICE suffixes read."""
        text = self.parameters.get(name)
        if text is None:
            if default is None:
                raise MeasureError(f"{self.path}: no parameter {name}")
            return default
        return number(text, f"{self.path}: {name}")

    def __repr__(self):
        return f"Device({self.path!r}, {self.model!r}, {self.nets!r})"


def number(text, what="value"):
    """A SPICE number such as 160u, 1.3meg or 2e-6."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise MeasureError(f"{what} = {text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path, subcircuits=None, title=False):
    """Subcircuit definitions and top-level element lines of a file and its relative includes.

    A subcircuit keeps its first definition, as in ngspice. Includes by absolute path are the
    kit's model files and are not read. A deck's first line is its title.
    """
    subcircuits = {} if subcircuits is None else subcircuits
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if title:
        text = text.partition("\n")[2]

    top, current = [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"{path}: unexpected {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends outside a subcircuit")
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
        elif words[0] == ".include":
            included = words[1].strip("'\"") if len(words) > 1 else ""
            if not included:
                raise MeasureError(f"{path}: .include without a file")
            if not os.path.isabs(included):
                nested, _ = read(os.path.join(os.path.dirname(path), included), subcircuits)
                top += nested
        elif words[0].startswith("."):
            continue
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f"{path}: subcircuit {current[0]} has no .ends")
    return top, subcircuits


def split_element(line):
    """Name, nets, model and parameters of an X line."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        raise MeasureError(f"element line {line!r} has no nets")
    return positional[0], positional[1:-1], positional[-1], parameters


def flatten(top, subcircuits):
    """Every leaf X element below the top lines, with its nets named at the top."""
    devices = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError(f"subcircuits nest deeper than 20 levels at {prefix}")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nets, model, parameters = split_element(line)
            path = prefix + name
            top_nets = [net if net in GROUNDS else mapping.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                expand(body, path + ".", dict(zip(ports, top_nets)), depth + 1)
            else:
                devices.append(Device(path, model, top_nets, parameters))

    expand(top, "", {}, 0)
    return devices
