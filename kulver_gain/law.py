# ------------------------------------------------------------------------------
# law.py     gain law of the resistor network from extracted netlists
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

# res_high_po body and heads
SHEET_OHM       = 319.8
HEAD_OHM_UM     = 345.8
HEAD_OFFSET_UM  = 0.156

UNIT_SWITCH_UM  = 16.0
SMALLEST_UM     = 0.01

RESISTOR_WIDTHS = {
    "0p35": 0.35,
    "0p69": 0.69,
    "1p41": 1.41,
    "2p85": 2.85,
    "5p73": 5.73,
}
RESISTOR_MODEL  = re.compile(r"^sky130_fd_pr__res_high_po(?:_(\w+))?$")
SWITCH_MODELS   = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8")
CAPACITOR_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

SUFFIXES = {
    "":    1.0,
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class LawError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def number(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIXES:
        raise LawError(f"{where}: '{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES[match.group(2).lower()]
    if not math.isfinite(value):
        raise LawError(f"{where}: '{text}' is not finite")
    return value


# Plain sizes are microns, as Magic writes them, and sizes with a scale
# suffix (87u) are metres. A plain size written in metres would read as well
# under a nanometre, so anything below 10 nm is refused rather than used.
def microns(text, where):
    match = NUMBER.match(text)
    value = number(text, where)
    if match.group(2):
        value /= 1e-6
    if value < SMALLEST_UM:
        raise LawError(f"{where}: size '{text}' is not a positive length in um")
    return value


def unit_resistance(width_um, length_um, scale=1.0):
    """One res_high_po unit: body squares plus two heads."""
    head = HEAD_OHM_UM / (width_um + HEAD_OFFSET_UM)
    return (SHEET_OHM * length_um / width_um + 2 * head) * scale


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# spicelib 1.6.4 was tried in place of this reader on the flat extraction. It
# needs a title line and .end around an extracted cell, and it passes l=8x7,
# an empty l= and a stray continuation line without complaint, so the own
# reader is kept.

@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    width_um: float
    length_um: float
    count: float
    where: str


@dataclass(frozen=True)
class Switch:
    name: str
    model: str
    drain: str
    source: str
    width_um: float
    length_um: float
    count: float
    where: str


@dataclass
class Netlist:
    """Resistors and FETs of the flattened netlists, nets merged by name."""
    resistors: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    wires: list = field(default_factory=list)


@dataclass
class _Definition:
    name: str
    ports: list
    lines: list     # (where, tokens)
    where: str


def _logical_lines(text, origin):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        where = f"{origin}:{line_number}"
        if stripped.startswith("+"):
            if not lines:
                raise LawError(f"{where}: continuation with no line before it")
            lines[-1][1].extend(stripped[1:].split())
            continue
        if not stripped or stripped.startswith("*"):
            continue
        lines.append((where, stripped.split()))
    return lines


def _definitions(text, origin):
    """Subcircuits of one file, and the lines outside any of them."""
    definitions = []
    top = _Definition("", [], [], origin)
    current = None
    ended = False
    for where, tokens in _logical_lines(text, origin):
        keyword = tokens[0].lower()
        if ended:
            raise LawError(f"{where}: text after .end")
        if keyword == ".subckt":
            if current is not None:
                raise LawError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens[1:]):
                raise LawError(f"{where}: cannot read '{' '.join(tokens)}'")
            current = _Definition(tokens[1], tokens[2:], [], where)
        elif keyword == ".ends":
            if current is None:
                raise LawError(f"{where}: .ends with no .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise LawError(f"{where}: '{' '.join(tokens)}' does not close "
                               f"{current.name}")
            definitions.append(current)
            current = None
        elif keyword == ".end":
            if current is not None:
                raise LawError(f"{where}: .end inside {current.name}")
            ended = True
        elif keyword[0] in "xcr":
            (current or top).lines.append((where, tokens))
        else:
            raise LawError(f"{where}: cannot read '{' '.join(tokens)}'")
    if current is not None:
        raise LawError(f"{current.where}: {current.name} has no .ends")
    return definitions, top


def _split_instance(where, tokens):
    """Instance name, nodes, model and parameters of an X line."""
    words = [token for token in tokens[1:] if "=" not in token]
    pairs = [token for token in tokens[1:] if "=" in token]
    if tokens[1:len(words) + 1] != words:
        raise LawError(f"{where}: parameters before the model in "
                       f"'{' '.join(tokens)}'")
    if not words:
        raise LawError(f"{where}: no model in '{' '.join(tokens)}'")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        key = key.lower()
        if not key or not value or key in params:
            raise LawError(f"{where}: cannot read parameter '{pair}'")
        params[key] = value
    return tokens[0], words[:-1], words[-1], params


def _count(params, where):
    count = 1.0
    for key in ("m", "mult"):
        if key in params:
            count *= number(params[key], where)
    if count <= 0:
        raise LawError(f"{where}: multiplier must be positive")
    return count


def _resistor(name, nodes, model, params, where):
    code = RESISTOR_MODEL.match(model.lower()).group(1)
    if len(nodes) != 3:
        raise LawError(f"{where}: {name} needs 3 terminals (r0 r1 sub), has {len(nodes)}")
    if "l" not in params:
        raise LawError(f"{where}: {name} has no l=")
    length = microns(params["l"], where)
    if code is None:
        if "w" not in params:
            raise LawError(f"{where}: {name} of model {model} has no w=")
        width = microns(params["w"], where)
    else:
        width = RESISTOR_WIDTHS[code]
        if "w" in params and abs(microns(params["w"], where) - width) > 1e-6:
            raise LawError(f"{where}: {name} has w={params['w']}, but {model} "
                           f"is {width} um wide")
    return Resistor(name, (nodes[0], nodes[1]), width, length,
                    _count(params, where), where)


# The w of a FET line is the total width of that line. nf only splits it into
# fingers, as in BSIM4, so it does not scale the width. Fingers that Magic
# writes as separate lines add up as parallel switches.
def _switch(name, nodes, model, params, where):
    if len(nodes) != 4:
        raise LawError(f"{where}: {name} needs 4 terminals (d g s b), has {len(nodes)}")
    for key in ("w", "l"):
        if key not in params:
            raise LawError(f"{where}: {name} has no {key}=")
    if "nf" in params and number(params["nf"], where) < 1:
        raise LawError(f"{where}: {name} has nf={params['nf']}")
    return Switch(name, model.lower(), nodes[0], nodes[2],
                  microns(params["w"], where), microns(params["l"], where),
                  _count(params, where), where)


def _known_device(model):
    model = model.lower()
    if model in SWITCH_MODELS or model in CAPACITOR_MODELS:
        return True
    match = RESISTOR_MODEL.match(model)
    return bool(match) and (match.group(1) is None or match.group(1) in RESISTOR_WIDTHS)


def _flatten(definition, nets, prefix, library, netlist, stack):
    def net(name):
        if name in nets:
            return nets[name]
        return (prefix + name).upper()

    for where, tokens in definition.lines:
        if tokens[0][0] in "cC":
            if len(tokens) != 4:
                raise LawError(f"{where}: cannot read capacitor '{' '.join(tokens)}'")
            number(tokens[3], where)
            continue
        if tokens[0][0] in "rR":
            # only the extractor's wire pieces, never a lumped resistor
            if (len(tokens) != 4 or "=" in tokens[3] or not tokens[0].lower().startswith("rw")
                    or not any("__" in node for node in tokens[1:3])):
                raise LawError(f"{where}: cannot read '{' '.join(tokens)}'")
            if number(tokens[3], where) < 0:
                raise LawError(f"{where}: wire {tokens[0]} has a negative resistance")
            netlist.wires.append((net(tokens[1]), net(tokens[2])))
            continue
        if len(tokens) < 2:
            raise LawError(f"{where}: cannot read '{' '.join(tokens)}'")
        name, nodes, model, params = _split_instance(where, tokens)
        for value in params.values():
            number(value, where)
        label = prefix + name
        ends = [net(node) for node in nodes]

        if _known_device(model):
            kind = model.lower()
            if kind in SWITCH_MODELS:
                netlist.switches.append(_switch(label, ends, model, params, where))
            elif kind in CAPACITOR_MODELS:
                continue
            else:
                netlist.resistors.append(_resistor(label, ends, model, params, where))
        elif model in library:
            child = library[model]
            if model in stack:
                raise LawError(f"{where}: {model} contains itself")
            if params:
                raise LawError(f"{where}: parameters on subcircuit instance {name}")
            if len(nodes) != len(child.ports):
                raise LawError(f"{where}: {name} has {len(nodes)} nodes, "
                               f"{model} has {len(child.ports)} ports")
            inner = dict(zip(child.ports, ends))
            _flatten(child, inner, label + "/", library, netlist, stack + (model,))
        else:
            raise LawError(f"{where}: unknown model {model}")


def parse(texts):
    """Flatten netlists given as (origin, text) pairs into one Netlist.

    Subcircuits that no other subcircuit instantiates are the tops. Their nets
    keep their own names and are merged by name across tops and files, so the
    resistor array and the switch array can come in separate files. The nets
    inside lower instances are named instance/net.
    """
    library = {}
    tops = []
    for origin, text in texts:
        definitions, loose = _definitions(text, origin)
        for definition in definitions:
            known = library.get(definition.name)
            if known is not None:
                if [tokens for _, tokens in known.lines] != \
                   [tokens for _, tokens in definition.lines] or known.ports != definition.ports:
                    raise LawError(f"{definition.where}: {definition.name} is defined "
                                   f"twice, differently (first at {known.where})")
                continue
            library[definition.name] = definition
        if loose.lines:
            tops.append(loose)

    used = set()
    for definition in list(library.values()) + tops:
        for where, tokens in definition.lines:
            if tokens[0][0] in "xX" and len(tokens) > 1:
                words = [token for token in tokens[1:] if "=" not in token]
                if words:
                    used.add(words[-1])
    tops = [library[name] for name in library if name not in used] + tops

    netlist = Netlist()
    for top in tops:
        _flatten(top, {}, "", library, netlist, (top.name,))
    return _joined(netlist)


# Resistance extraction splits a net into pieces named NET__n joined by wire
# resistors. The law counts the resistor devices only, so every piece is put
# back on its net, and the wiring shows as deviation from the simulated gain.
def _joined(netlist):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for a, b in netlist.wires:
        a, b = find(a), find(b)
        if a == b:
            continue
        # the piece without the extractor's suffix names the net
        if "__" in a and "__" not in b:
            a, b = b, a
        parent[b] = a

    named = {}
    for net in list(parent):
        root = find(net)
        if "__" not in net:
            named.setdefault(root, set()).add(net)
    for root, names in named.items():
        if len(names) > 1:
            raise LawError(f"wiring joins the nets {', '.join(sorted(names))}")

    def rename(net):
        return find(net) if net in parent else net

    resistors = [Resistor(r.name, tuple(rename(end) for end in r.ends), r.width_um,
                          r.length_um, r.count, r.where) for r in netlist.resistors]
    switches = [Switch(s.name, s.model, rename(s.drain), rename(s.source), s.width_um,
                       s.length_um, s.count, s.where) for s in netlist.switches]
    return Netlist(resistors, switches, list(netlist.wires))


def read(paths):
    texts = []
    for path in paths:
        try:
            texts.append((str(path), Path(path).read_text()))
        except (OSError, UnicodeDecodeError) as error:
            raise LawError(f"cannot read netlist {path}: {error}") from None
    if not texts:
        raise LawError("no netlist given")
    return parse(texts)


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Nodes:
    common: str = "INN"
    feedback: str = "VOUT"
    always_on: str = "N0"
    bits: tuple = ("B0", "B1", "B2", "B3", "B4")
    reference: str = "VREF"

    def check(self):
        names = [self.common, self.feedback, *self.bits, self.reference]
        if self.always_on.upper() != self.reference.upper():
            names.append(self.always_on)
        upper = [name.upper() for name in names]
        if not self.bits or len(set(upper)) != len(upper):
            raise LawError(f"node names must be distinct and name at least one bit: "
                           f"{', '.join(names)}")


@dataclass(frozen=True)
class Branch:
    resistor_ohm: float
    switch_ohm: float

    @property
    def ohm(self):
        return self.resistor_ohm + self.switch_ohm


@dataclass(frozen=True)
class Network:
    """G(k) = 1 + RF / R_shunt(k).

    Each branch is its resistors in parallel in series with its switches in
    parallel. The always-on branch is always in the shunt, and bit b joins it
    when bit b of the code is set. The source resistance of VREF is in series
    with the whole shunt.
    """
    feedback_ohm: float
    always_on: Branch
    bits: tuple
    source_ohm: float = 0.0

    @property
    def codes(self):
        return 1 << len(self.bits)

    def shunt_ohm(self, code):
        if not 0 <= code < self.codes:
            raise LawError(f"code {code} is outside 0 to {self.codes - 1}")
        conductance = 1 / self.always_on.ohm
        for bit, branch in enumerate(self.bits):
            if code >> bit & 1:
                conductance += 1 / branch.ohm
        return 1 / conductance + self.source_ohm

    def gain(self, code):
        return 1 + self.feedback_ohm / self.shunt_ohm(code)

    def gains(self):
        return [self.gain(code) for code in range(self.codes)]


def _parallel(values):
    return 1 / sum(1 / value for value in values)


def network(netlist, ron_unit_ohm, scale=1.0, nodes=Nodes(), unit_width_um=UNIT_SWITCH_UM,
            source_ohm=0.0):
    """Find RF and the branches by their labelled nodes.

    The always-on node may be the reference node itself, for resistors tied
    straight to VREF with no switch. Any other branch node needs a switch.
    """
    for label, value in (("ron_unit_ohm", ron_unit_ohm), ("scale", scale),
                         ("unit_width_um", unit_width_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LawError(f"{label} must be a positive number, not {value!r}")
    if not (isinstance(source_ohm, (int, float)) and math.isfinite(source_ohm)
            and source_ohm >= 0):
        raise LawError(f"source_ohm must be zero or positive, not {source_ohm!r}")
    nodes.check()
    common = nodes.common.upper()
    feedback = nodes.feedback.upper()
    reference = nodes.reference.upper()
    branch_names = [nodes.always_on.upper()] + [bit.upper() for bit in nodes.bits]
    switched = [name for name in branch_names if name != reference]

    # resistors
    feedback_ohm = []
    branch_ohm = {name: [] for name in branch_names}
    for resistor in netlist.resistors:
        first, second = resistor.ends
        if first == second:
            continue
        ohm = unit_resistance(resistor.width_um, resistor.length_um, scale) / resistor.count
        if common in resistor.ends:
            other = second if first == common else first
            if other == feedback:
                feedback_ohm.append(ohm)
            elif other in branch_ohm:
                branch_ohm[other].append(ohm)
            else:
                raise LawError(f"{resistor.where}: {resistor.name} joins {common} "
                               f"to {other}, which is no branch node")
        else:
            touched = [end for end in resistor.ends if end in switched]
            if touched:
                raise LawError(f"{resistor.where}: {resistor.name} joins {first} and "
                               f"{second}; a branch resistor must return to {common}")

    # switches
    switch_ohm = {name: [] for name in switched}
    kinds = set()
    for switch in netlist.switches:
        if switch.drain == switch.source:
            continue
        ends = (switch.drain, switch.source)
        touched = [end for end in ends if end in switched]
        if not touched:
            continue
        other = switch.source if switch.drain == touched[0] else switch.drain
        if len(touched) == 2 or other != reference:
            raise LawError(f"{switch.where}: {switch.name} joins {touched[0]} to "
                           f"{other}; a switch must join its branch to {reference}")
        switch_ohm[touched[0]].append(ron_unit_ohm * unit_width_um
                                      / (switch.width_um * switch.count))
        kinds.add((switch.model, switch.length_um))
    if len(kinds) > 1:
        listed = ", ".join(f"{model} l={length:g}" for model, length in sorted(kinds))
        raise LawError(f"the branch switches differ ({listed}), so one unit "
                       f"on-resistance cannot describe them")

    # branches
    if not feedback_ohm:
        raise LawError(f"no resistor between {feedback} and {common}")
    branches = []
    for name in branch_names:
        if not branch_ohm[name]:
            raise LawError(f"branch {name} has no resistor to {common}")
        if name in switch_ohm and not switch_ohm[name]:
            raise LawError(f"branch {name} has no switch to {reference}")
        switches = _parallel(switch_ohm[name]) if name in switch_ohm else 0.0
        branches.append(Branch(_parallel(branch_ohm[name]), switches))
    return Network(_parallel(feedback_ohm), branches[0], tuple(branches[1:]), source_ohm)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    """Figures over all codes; a step's code is the lower code of the step."""
    gains: tuple
    ratio: float
    step_max_pct: float
    step_max_code: int
    step_min_pct: float
    step_min_code: int
    dnl_lsb: float
    dnl_code: int


def _checked_gains(gains, label):
    gains = list(gains)
    if len(gains) < 2:
        raise LawError(f"{label}: need at least two gains, got {len(gains)}")
    for code, gain in enumerate(gains):
        if not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise LawError(f"{label}: gain at code {code} is {gain!r}")
    return gains


def figures(gains):
    """Ratio, steps and DNL of a gain list indexed by code.

    The ratio is the largest over the smallest gain of all codes, which equals
    G(last) / G(0) only while the law rises with code. DNL is printed with its
    sign at the step of largest magnitude, so a falling step is not hidden by
    a larger rising one.
    """
    gains = _checked_gains(gains, "gains")
    steps = [100 * (gains[code + 1] / gains[code] - 1) for code in range(len(gains) - 1)]
    step_max_code = max(range(len(steps)), key=lambda code: steps[code])
    step_min_code = min(range(len(steps)), key=lambda code: steps[code])

    lsb = (gains[-1] - gains[0]) / (len(gains) - 1)
    if lsb == 0:
        raise LawError("the first and last gains are equal, so the LSB is zero")
    dnl = [(gains[code + 1] - gains[code]) / lsb - 1 for code in range(len(steps))]
    dnl_code = max(range(len(dnl)), key=lambda code: abs(dnl[code]))

    return Figures(tuple(gains), max(gains) / min(gains),
                   steps[step_max_code], step_max_code,
                   steps[step_min_code], step_min_code,
                   dnl[dnl_code], dnl_code)


def law_deviation(law_gains, sim_gains):
    """Largest |G_sim / G_law - 1| in percent, and its code."""
    law_gains = _checked_gains(law_gains, "law gains")
    sim_gains = list(sim_gains)
    for code, gain in enumerate(sim_gains):
        if not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise LawError(f"simulated gain at code {code} is {gain!r}")
    if len(sim_gains) != len(law_gains):
        raise LawError(f"{len(sim_gains)} simulated gains for {len(law_gains)} codes")
    deviations = [100 * abs(sim / law - 1) for sim, law in zip(sim_gains, law_gains)]
    code = max(range(len(deviations)), key=lambda code: deviations[code])
    return deviations[code], code


SIM_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIM_GAIN = re.compile(r"^g(\d+)$")


def read_sim_gains(path, codes=32):
    """Gains g0 to g<codes-1> from a bench's "name = number" output."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LawError(f"cannot read simulated gains {path}: {error}") from None
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{line_number}"
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        match = SIM_LINE.match(line)
        if not match:
            raise LawError(f"{where}: cannot read '{line.strip()}'")
        gain = SIM_GAIN.match(match.group(1))
        if not gain:
            continue
        code = int(gain.group(1))
        if code in found:
            raise LawError(f"{where}: g{code} given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LawError(f"{where}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise LawError(f"{where}: g{code} is {match.group(2)}")
        found[code] = value
    if sorted(found) != list(range(codes)):
        listed = ", ".join(f"g{code}" for code in sorted(found)) or "none"
        raise LawError(f"{path}: need exactly g0 to g{codes - 1}, found {len(found)} "
                       f"({listed})")
    return [found[code] for code in range(codes)]


# An ngspice log holds the kit's warnings and notes between the figures, so
# only lines that start with a wanted name are read, and each of them must
# hold exactly one finite number. A figure that shares its line with a note
# (g24 = 9.36Note: ...) fails rather than being cut short.
def read_run(path, names, codes=32):
    """Gains g0 to g<codes-1> and the named figures from a bench's log."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LawError(f"cannot read run log {path}: {error}") from None
    wanted = re.compile(r"^\s*(g\d+|" + "|".join(re.escape(name) for name in names)
                        + r")\s*=(.*)$")
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{line_number}"
        match = wanted.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise LawError(f"{where}: {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise LawError(f"{where}: cannot read '{line.strip()}'") from None
        if not math.isfinite(found[name]):
            raise LawError(f"{where}: {name} is {value}")

    codes_found = sorted(int(name[1:]) for name in found if SIM_GAIN.match(name))
    if codes_found != list(range(codes)):
        listed = ", ".join(f"g{code}" for code in codes_found) or "none"
        raise LawError(f"{path}: need exactly g0 to g{codes - 1}, found "
                       f"{len(codes_found)} ({listed})")
    missing = [name for name in names if name not in found]
    if missing:
        raise LawError(f"{path}: no {', '.join(missing)}")
    return [found[f"g{code}"] for code in range(codes)], {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kulver_gain.law",
        description="Gain law of the VGA's resistor network from extracted netlists.")
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    parser.add_argument("--ron", type=_positive, required=True, metavar="OHM",
                        help="on-resistance of one unit switch")
    parser.add_argument("--unit-width", type=_positive, default=UNIT_SWITCH_UM, metavar="UM",
                        help=f"width of the unit switch (default {UNIT_SWITCH_UM:g})")
    parser.add_argument("--scale", type=_positive, default=1.0, metavar="S",
                        help="factor on every unit resistance (default 1)")
    parser.add_argument("--source-ohm", type=float, default=0.0, metavar="OHM",
                        help="source resistance of VREF (default 0)")
    parser.add_argument("--sim", metavar="FILE", help="simulated gains g0 to g31")
    defaults = Nodes()
    parser.add_argument("--common", default=defaults.common)
    parser.add_argument("--feedback", default=defaults.feedback)
    parser.add_argument("--always-on", default=defaults.always_on)
    parser.add_argument("--bits", default=",".join(defaults.bits),
                        help="bit nodes, LSB first, separated by commas")
    parser.add_argument("--reference", default=defaults.reference)
    args = parser.parse_args(argv)

    try:
        nodes = Nodes(args.common, args.feedback, args.always_on,
                      tuple(bit for bit in args.bits.split(",") if bit), args.reference)
        law = network(read(args.netlists), args.ron, args.scale, nodes, args.unit_width,
                      args.source_ohm)
        result = figures(law.gains())
        rows = [("ratio",          result.ratio),
                ("step_max_pct",   result.step_max_pct),
                ("step_max_code",  result.step_max_code),
                ("step_min_pct",   result.step_min_pct),
                ("step_min_code",  result.step_min_code),
                ("dnl_lsb",        result.dnl_lsb),
                ("dnl_code",       result.dnl_code)]
        if args.sim:
            deviation, code = law_deviation(result.gains, read_sim_gains(args.sim, law.codes))
            rows += [("law_dev_pct", deviation), ("law_dev_code", code)]
        rows += [(f"law_g{code}", gain) for code, gain in enumerate(result.gains)]
    except LawError as error:
        print(f"law: error: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
