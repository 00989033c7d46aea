# ------------------------------------------------------------------------------
# spice.py     SPICE subcircuit writer for schematics
# ------------------------------------------------------------------------------

import re

_NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SpiceError(ValueError):
    pass


def _format(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


class Subcircuit:
    """A schematic written from a primitive's parameters."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        if len(set(self.ports)) != len(self.ports):
            raise SpiceError(f"{name}: repeated port")
        self.lines = []
        self.names = set()
        self.includes = []

    def _instance(self, prefix, name, nodes):
        full = f"{prefix}{name}"
        if full in self.names:
            raise SpiceError(f"{self.name}: instance {full} twice")
        for node in nodes:
            if not _NODE.match(node):
                raise SpiceError(f"{self.name}: bad node name '{node}'")
        self.names.add(full)
        return full

    def device(self, name, nodes, model, **params):
        """A kit device, which the kit models as a subcircuit."""
        if "m" in params or "mult" in params:
            raise SpiceError("repeat the instance, give no multiplier")
        full = self._instance("X", name, nodes)
        words = " ".join(f"{key}={_format(value)}" for key, value in params.items())
        self.lines.append(f"{full} {' '.join(nodes)} {model} {words}".rstrip())

    def instance(self, name, nodes, subcircuit):
        """One of the project's own subcircuits, with no multiplier."""
        if len(nodes) != len(subcircuit.ports):
            raise SpiceError(f"{self.name}: {name} has {len(nodes)} nodes, "
                             f"{subcircuit.name} has {len(subcircuit.ports)} ports")
        full = self._instance("X", name, nodes)
        self.lines.append(f"{full} {' '.join(nodes)} {subcircuit.name}")
        if subcircuit not in self.includes:
            self.includes.append(subcircuit)

    def text(self, title=None):
        out = []
        for child in self.includes:
            out.append(child.text())
        out.append(f".subckt {self.name} {' '.join(self.ports)}")
        out.extend(self.lines)
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"
