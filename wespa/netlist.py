"""Reading the slice's subcircuit netlists."""

import collections
import pathlib

Subcircuit = collections.namedtuple("Subcircuit", "ports instances devices")


class NetlistError(RuntimeError):
    """The netlist does not describe the expected circuit."""


def logical_lines(path):
    """Return the lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Return {name: Subcircuit} with instances as (name, nets, cell) and the FinFET count."""
    subcircuits = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name, ports, instances, devices = words[1], [w for w in words[2:] if "=" not in w], [], 0
            elif name and keyword == ".ends":
                subcircuits[name] = Subcircuit(ports, instances, devices)
                name = None
            elif name and keyword.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                instances.append((words[0], nets[:-1], nets[-1]))
            elif name and keyword.startswith("n"):
                devices += 1
    return subcircuits


def count_finfets(paths, top="wespa_rx"):
    """Return the number of FinFET instances under top, counted through the hierarchy."""
    subcircuits = read_subcircuits(paths)

    def total(cell):
        if cell not in subcircuits:
            raise NetlistError(f"subcircuit {cell} is not defined")
        return subcircuits[cell].devices + sum(total(child) for _, _, child in subcircuits[cell].instances)

    return total(top)
