"""The top cell and its bench opened into one level, so that the noise benches can hold and probe inner nets."""
import re
from dataclasses import dataclass

GROUND = "0"
TWO_TERMINAL = "rclvi"


class NetlistError(ValueError):
    """A netlist that the flattener cannot read."""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple
    parameters: str = ""


@dataclass(frozen=True)
class Device:
    """One element of the flat netlist, with where it came from."""

    name: str
    path: tuple
    block: str
    nodes: tuple
    model: str
    parameters: str
    finger: str = ""

    @property
    def local(self):
        return self.path[-1]

    @property
    def label(self):
        """Its path; a finger of an extracted device also carries its extracted name."""
        return "/".join(self.path) + (f"#{self.finger}" if self.finger else "")

    @property
    def letter(self):
        return self.name[0]

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, self.parameters]).replace("  ", " ").strip()


# reading

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(text):
    """{name: Subcircuit} for every .subckt in the text, names in lower case."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current[0]}")
            ports = []
            parameters = []
            for word in words[2:]:
                if parameters or word.lower() == "params:" or "=" in word:
                    parameters.append(word)
                else:
                    ports.append(word.lower())
            current = (words[1].lower(), tuple(ports), [], " ".join(parameters))
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            cells[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]), current[3])
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{keyword} inside .subckt {current[0]}")
            current[2].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return cells


def _split_element(words):
    """(nodes, model, parameters) of an element line."""
    letter = words[0][0].lower()
    if letter == "x":
        first_parameter = next((i for i, w in enumerate(words) if "=" in w or w.lower() == "params:"),
                               len(words))
        if first_parameter < 3:
            raise NetlistError(f"instance without nodes or cell: {' '.join(words)}")
        return words[1:first_parameter - 1], words[first_parameter - 1], " ".join(words[first_parameter:])
    if letter in TWO_TERMINAL:
        if len(words) < 4:
            raise NetlistError(f"element without a value: {' '.join(words)}")
        return words[1:3], "", " ".join(words[3:])
    if letter == "m":
        return words[1:5], words[5], " ".join(words[6:])
    raise NetlistError(f"element type {words[0][0]} is not handled: {' '.join(words)}")


# flattening

def flat_name(path, local):
    """Element name at the top level: its own letter, then its path joined by underscores."""
    return local[0] + "_".join(path + (local,)) if path else local


def flatten(cells, cell, nets=None, path=(), block=None):
    """Devices of `cell` with every subcircuit of `cells` expanded.

    The cell's ports connect to nets[port] (the port's own name by default).
    Inner nets of an instance are named after its path, so the top cell's own
    inner nets keep their names.
    """
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    definition = cells[cell]
    if definition.parameters:
        raise NetlistError(f"{cell} takes parameters, which the flattener does not pass")
    nets = dict(nets) if nets is not None else {port: port for port in definition.ports}
    if set(nets) != set(definition.ports):
        raise NetlistError(f"{cell} has ports {' '.join(definition.ports)}")

    def net(name):
        name = name.lower()
        if name == GROUND:
            return GROUND
        if name in nets:
            return nets[name]
        return "_".join(path + (name,))

    devices = []
    for words in definition.elements:
        local = words[0].lower()
        if local[0] == "k":
            if len(words) != 4:
                raise NetlistError(f"coupling must name two inductors and a value: {' '.join(words)}")
            coupled = " ".join(flat_name(path, word.lower()) for word in words[1:3])
            devices.append(Device(flat_name(path, local), path + (local,), block or cell, (), "",
                                  f"{coupled} {words[3]}"))
            continue
        nodes, model, parameters = _split_element(words)
        mapped = tuple(net(node) for node in nodes)
        if local[0] == "x" and model.lower() in cells:
            child = cells[model.lower()]
            if len(mapped) != len(child.ports):
                raise NetlistError(f"{local} in {cell} connects {len(mapped)} nodes to {len(child.ports)} ports")
            devices += flatten(cells, child.name, dict(zip(child.ports, mapped)),
                               path + (local[1:],), child.name)
            continue
        devices.append(Device(flat_name(path, local), path + (local,), block or cell, mapped, model,
                              parameters))
    return devices


def nets(devices):
    """Every net of the devices, ground left out, in first-use order."""
    seen = {}
    for device in devices:
        for node in device.nodes:
            if node != GROUND:
                seen.setdefault(node, None)
    return list(seen)
