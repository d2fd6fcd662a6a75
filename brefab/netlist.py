"""Subcircuits read from SPICE text, and tops derived from the pll by swapping instances."""

import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    """A subcircuit or instance that the text does not hold, or holds in a form not understood."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)

    def instances(self):
        """(line index, instance name, nets, cell) of every subcircuit instance."""
        found = []
        for index, line in enumerate(self.lines):
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise NetlistError(f"{self.name}: instance without nets: {line!r}")
            found.append((index, words[0], names[:-1], names[-1].lower()))
        return found

    def text(self, name=None):
        body = "\n".join(self.lines)
        return f".subckt {name or self.name} {' '.join(self.ports)}\n{body}\n.ends\n"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """The first subcircuit called name in text."""
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and current is None and len(words) > 1 and words[1].lower() == name.lower():
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends" and current is not None:
            return current
        elif current is not None:
            current.lines.append(line)
    raise NetlistError(f"no subcircuit {name} in the text")


def instance_of(sub, cell):
    """(line index, nets) of the single instance of cell in sub."""
    hits = [(index, nets) for index, _, nets, kind in sub.instances() if kind == cell.lower()]
    if len(hits) != 1:
        raise NetlistError(f"{sub.name} holds {len(hits)} instances of {cell}, one expected")
    return hits[0]


def port_nets(sub, cell_ports, cell):
    """{port: net} of the single instance of cell in sub."""
    _, nets = instance_of(sub, cell)
    if len(nets) != len(cell_ports):
        raise NetlistError(f"instance of {cell} has {len(nets)} nets, the cell {len(cell_ports)} ports")
    return dict(zip(cell_ports, nets))


def mosfets(sub):
    """(line index, name, drain, gate, source, body, model) of every kit MOSFET in sub."""
    found = []
    for index, line in enumerate(sub.lines):
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            found.append((index, words[0], words[1], words[2], words[3], words[4], words[5]))
    return found
