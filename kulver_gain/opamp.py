# ------------------------------------------------------------------------------
# opamp.py     two-stage folded-cascode op-amp of the VGA
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .spice import Subcircuit

PORTS = ("INP", "INN", "AUXP", "AUXN", "OUT", "C0", "C1", "C2", "VDD", "VSS")


class OpampError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor or resistor of the op-amp, as fingers of one unit."""
    name: str
    kind: str              # nmos, pmos or resistor
    nodes: tuple           # d g s for a MOS (body from its kind), r0 r1 for a resistor
    width: float           # finger width, um (resistor: fixed by the kit device)
    length: float
    fingers: int = 1
    role: str = ""
    series: bool = False   # resistor units in a chain, not in parallel


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# Units of the two mirror banks. Every device whose gate is VBN is a whole
# number of NMOS units, and every device whose gate is VBP of PMOS units, so
# that the mirror ratios are ratios of unit counts.
NMOS_UNIT = (5.0, 1.0)
PMOS_UNIT = (6.0, 2.0)


def _nmos_bank(name, drain, units, role, source="VSS"):
    return Device(name, "nmos", (drain, "VBN", source), *NMOS_UNIT, units, role)


def _pmos_bank(name, drain, units, role):
    return Device(name, "pmos", (drain, "VBP", "VDD"), *PMOS_UNIT, units, role)


DEVICES = (
    # bias core, K = 4
    _nmos_bank("MB1", "VBN", 1, "bias core, diode"),
    _nmos_bank("MB2", "VBP", 4, "bias core, K = 4", source="RBS"),
    Device("RB", "resistor", ("RBS", "VSS"), 1.41, 30.0, 1, "bias resistor Rb"),
    _pmos_bank("MB3", "VBP", 1, "bias core, diode"),
    _pmos_bank("MB4", "VBN", 1, "bias core"),

    # cascode bias
    _nmos_bank("MB5", "VCP", 1, "VCP branch sink"),
    Device("MB6", "pmos", ("VCP", "VCP", "VDD"), 1.5, 2.0, 1, "VCP diode"),
    _pmos_bank("MB7", "VCN", 1, "VCN branch source"),
    Device("MB8", "nmos", ("VCN", "VCN", "VSS"), 1.0, 4.0, 1, "VCN diode"),

    # start-up
    Device("MSU1", "pmos", ("SU", "VSS", "VDD"), 0.42, 8.0, 1, "start-up pull-up"),
    _nmos_bank("MSU2", "SU", 2, "start-up sense"),
    Device("MSU3", "nmos", ("VBP", "SU", "VSS"), 1.0, 1.0, 1, "start-up injector"),

    # first stage, outside the input pair and the mirror
    _nmos_bank("MT", "TAIL", 32, "tail"),
    _nmos_bank("MTA", "TAUX", 3, "auxiliary tail"),
    _pmos_bank("MP1", "FA", 26, "folding source, INN side"),
    _pmos_bank("MP2", "FB", 26, "folding source, INP side"),
    Device("MP3", "pmos", ("IN", "VCP", "FA"), 5.0, 0.5, 16, "folding cascode, INN side"),
    Device("MP4", "pmos", ("OUT1", "VCP", "FB"), 5.0, 0.5, 16, "folding cascode, INP side"),

    # slew boosters, off while the folding nodes sit at their bias. MSA is
    # short so that it turns on before FA has fallen far on the extraction.
    Device("MSA", "pmos", ("OUT1", "FA", "VDD"), 5.0, 0.18, 3, "slew booster of OUT1"),
    Device("MSB", "pmos", ("IN", "FB", "VDD"), 5.0, 0.5, 3, "slew booster of IN"),

    # second stage, sink_cap couples OUT1 into the sink gate G7
    Device("M6", "pmos", ("OUT", "OUT1", "VDD"), 5.0, 0.35, 20, "second stage"),
    Device("M7", "nmos", ("OUT", "G7", "VSS"), *NMOS_UNIT, 40, "second-stage sink, class AB"),

    # G7 restorer. MGR sets VBG as MB1 sets VBN, and MGK holds the gate of
    # MGC one subthreshold diode drop above VBG, so MGC conducts only while
    # G7 is below VBG.
    _pmos_bank("MGP", "VKG", 1, "restorer branch source"),
    Device("MGK", "nmos", ("VKG", "VKG", "VBG"), *NMOS_UNIT, 16, "restorer level shift, diode"),
    Device("MGR", "nmos", ("VBG", "VBG", "VSS"), *NMOS_UNIT, 1, "restorer reference, diode"),
    Device("MGC", "nmos", ("VBG", "VKG", "G7"), 1.0, 1.0, 1, "G7 restorer"),

    # nulling resistor in series with the compensation switches
    Device("RZ", "resistor", ("OUT1", "Z"), 1.41, 1.0, 2, "nulling resistor, two in parallel"),
)

# subcells: cell name, instance, nodes in the cell's port order
SUBCELLS = (
    ("input_pair",    "XPAIR", ("FB", "FA", "INP", "INN", "TAIL", "VSS")),
    ("aux_pair",      "XAUX",  ("FB", "FA", "AUXP", "AUXN", "TAUX", "VSS")),
    ("fold_mirror",   "XMIR",  ("IN", "OUT1", "VCN", "VSS")),
    ("comp_switches", "XSW",   ("CAPF", "CAP0", "CAP1", "CAP2", "Z", "C0", "C1", "C2",
                                "VDD", "VSS")),
    ("comp_caps",     "XCAPS", ("OUT", "CAPF", "CAP0", "CAP1", "CAP2", "VSS")),
    ("sink_cap",      "XCB",   ("OUT1", "G7")),
)

BODY = {"nmos": "VSS", "pmos": "VDD"}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def units(device):
    """(name, bottom, top) of every finger or resistor unit of a device.

    Units in series alternate their ends, so that neighbours in a resistor
    row meet top to top and bottom to bottom. The inner nodes are NAME_N1 up.
    """
    if device.fingers == 1:
        return [(device.name, *device.nodes[:2])]
    names = [f"{device.name}_{index + 1}" for index in range(device.fingers)]
    if not device.series:
        return [(name, *device.nodes[:2]) for name in names]
    first, last = device.nodes
    nodes = [first] + [f"{device.name}_N{index}" for index in
                       range(1, device.fingers)] + [last]
    return [(name, nodes[index], nodes[index + 1]) if index % 2 == 0
            else (name, nodes[index + 1], nodes[index])
            for index, name in enumerate(names)]


def inner_nodes(device):
    """Nodes of a resistor chain that are not its two ends."""
    ends = set(device.nodes)
    return sorted({node for _, *pair in units(device) for node in pair} - ends,
                  key=lambda node: int(node.rsplit("_N", 1)[1]))


def check(kit, devices=DEVICES):
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise OpampError("opamp: a device is named twice")
    for device in devices:
        if device.kind not in ("nmos", "pmos", "resistor"):
            raise OpampError(f"opamp: {device.name} has unknown kind '{device.kind}'")
        model = kit.device(device.kind)
        if not isinstance(device.fingers, int) or device.fingers <= 0:
            raise OpampError(f"opamp: {device.name} needs a positive whole number "
                             f"of fingers, not {device.fingers}")
        if device.kind == "resistor":
            if len(device.nodes) != 2:
                raise OpampError(f"opamp: resistor {device.name} needs two nodes")
            if abs(device.width - kit.min_width_um[model]) > 1e-9:
                raise OpampError(f"opamp: {device.name} is drawn at w = "
                                 f"{kit.min_width_um[model]} um only")
        elif len(device.nodes) != 3:
            raise OpampError(f"opamp: {device.name} needs drain, gate and source")
        if device.series and device.kind != "resistor":
            raise OpampError(f"opamp: {device.name} is a {device.kind}, only resistor "
                             f"units go in series")
        if device.width < kit.min_width_um[model]:
            raise OpampError(f"opamp: {device.name} width {device.width} um is below "
                             f"the kit's {kit.min_width_um[model]} um")
        if device.length < kit.min_length_um[model]:
            raise OpampError(f"opamp: {device.name} length {device.length} um is below "
                             f"the kit's {kit.min_length_um[model]} um")
        for value in (device.width, device.length):
            if not kit.on_grid(value):
                raise OpampError(f"opamp: {device.name} size {value} um is off the grid")


def schematic(kit, children, devices=DEVICES, subcells=SUBCELLS):
    """Subcircuit of the op-amp; children maps cell name to its Subcircuit."""
    check(kit, devices)
    circuit = Subcircuit("opamp", PORTS)
    for cell, instance, nodes in subcells:
        if cell not in children:
            raise OpampError(f"opamp: no schematic for subcell {cell}")
        circuit.instance(instance[1:], list(nodes), children[cell])
    for device in devices:
        model = kit.device(device.kind)
        if device.kind == "resistor":
            for name, bottom, top in units(device):
                circuit.device(name, [bottom, top, "VSS"], model, l=device.length)
            continue
        for finger in range(device.fingers):
            name = device.name if device.fingers == 1 else f"{device.name}_{finger + 1}"
            circuit.device(name, [*device.nodes, BODY[device.kind]], model,
                           w=device.width, l=device.length)
    return circuit
