# ------------------------------------------------------------------------------
# cells.py     cells of the VGA, from the primitives
# ------------------------------------------------------------------------------


from pathlib import Path

from .devices import probe, shape_of
from .geometry import Rect
from . import opamp
from . import opamp_layout
from . import vga
from .magic import Layout
from .primitives.cap_bank import CapBank
from .primitives.cascode_mirror import CascodeMirror
from .primitives.device_row import DeviceRow, Mos
from .primitives.guard_ring import GuardRing
from .primitives.input_pair import InputPair
from .primitives.resistor_array import ResistorArray
from .primitives.resistor_row import ResistorRow
from .primitives.switch_array import SwitchArray
from .spice import Subcircuit

HEADER = "* {name}: written by kulver_gain.cells from its parameters, not from the layout\n"


def _from(generator):
    """A cell whose layout and schematic both come from one generator."""
    def cell(kit, probe_dir):
        return generator.layout(kit, probe_dir), generator.schematic(kit)
    return cell


# ------------------------------------------------------------------------------
# guard_ring: the ring primitive around one nfet_01v8
# ------------------------------------------------------------------------------

GUARD_NFET = {"w": 1, "l": 0.15, "nf": 1, "guard": 0}


def guard_ring(kit, probe_dir):
    device = kit.device("nmos")
    shape = shape_of(probe(kit, [(device, GUARD_NFET)], probe_dir), device, GUARD_NFET)

    layout = Layout("guard_ring", kit)
    layout.device("M1", device, GUARD_NFET, 0, 0)
    ring = GuardRing("p", shape.bbox, clearance=300)
    ring.draw(layout, net="VSS")
    source, drain = shape.terminals["diffusion"]
    layout.port("S", "metal1", source)
    layout.port("D", "metal1", drain)
    # the generator's gate pads fall short of the metal 1 minimum area
    bottom_pad, top_pad = sorted(shape.terminals["gate"], key=lambda r: r.y0)
    layout.paint("metal1", Rect(bottom_pad.x0, bottom_pad.y0 - 140,
                                bottom_pad.x1, bottom_pad.y1))
    layout.port("G", "metal1", Rect(top_pad.x0, top_pad.y0, top_pad.x1, top_pad.y1 + 140))

    schematic = Subcircuit("guard_ring", ["D", "G", "S", "VSS"])
    schematic.device("M1", ["D", "G", "S", "VSS"], device,
                     w=GUARD_NFET["w"], l=GUARD_NFET["l"])
    return layout, schematic


CELLS = {"guard_ring": guard_ring}


# ------------------------------------------------------------------------------
# resistor_array: RF, R0 and the five bits of the gain network
# ------------------------------------------------------------------------------

GAIN_RESISTORS = ResistorArray(
    name="resistor_array",
    groups=(("RF", "VOUT", 4), ("R0", "N0", 11), ("B0", "B0", 1), ("B1", "B1", 2),
            ("B2", "B2", 4), ("B3", "B3", 8), ("B4", "B4", 16)),
    bus_widths=(1.5, 2.0, 0.5, 0.5, 0.8, 1.5, 3.0),
)


CELLS["resistor_array"] = _from(GAIN_RESISTORS)


# ------------------------------------------------------------------------------
# gain_switches: unit switches of R0 and the five bits, with drivers
# ------------------------------------------------------------------------------

GAIN_SWITCHES = SwitchArray(
    name="gain_switches",
    groups=(("R0", "N0", 11, "on"), ("B0", "B0", 1, "G0"), ("B1", "B1", 2, "G1"),
            ("B2", "B2", 4, "G2"), ("B3", "B3", 8, "G3"), ("B4", "B4", 16, "G4")),
)


CELLS["gain_switches"] = _from(GAIN_SWITCHES)


# ------------------------------------------------------------------------------
# input_pair: NMOS input pair of the op-amp, 160/1 each side
# ------------------------------------------------------------------------------

INPUT_PAIR = InputPair(name="input_pair", finger_width=5.0, length=1.0, fingers=32,
                       placement="quad", dummies=2)


CELLS["input_pair"] = _from(INPUT_PAIR)


# ------------------------------------------------------------------------------
# fold_mirror: NMOS cascoded mirror of the folded-cascode first stage
# ------------------------------------------------------------------------------

FOLD_MIRROR = CascodeMirror(
    name="fold_mirror",
    bottom_width=5.0, bottom_fingers=8, bottom_length=2.0,
    cascode_width=5.0, cascode_fingers=4, cascode_length=0.5,
    dummies=1,
)


CELLS["fold_mirror"] = _from(FOLD_MIRROR)


# ------------------------------------------------------------------------------
# comp_caps: compensation capacitor bank of the op-amp
# ------------------------------------------------------------------------------

COMP_CAPS = CapBank(
    name="comp_caps",
    groups=(("CF", "CAPF", 3), ("K0", "CAP0", 2), ("K1", "CAP1", 4), ("K2", "CAP2", 8)),
    columns=5,
    rows=4,
    side=12.5,
)


CELLS["comp_caps"] = _from(COMP_CAPS)


# ------------------------------------------------------------------------------
# sink_cap: coupling capacitor from OUT1 to the gate of the sink M7
# ------------------------------------------------------------------------------

SINK_CAP = CapBank(
    name="sink_cap",
    groups=(("CB", "G7", 1),),
    columns=1,
    rows=1,
    common="OUT1",
    side=16.0,
    ring=0,
)


CELLS["sink_cap"] = _from(SINK_CAP)


# ------------------------------------------------------------------------------
# aux_pair: auxiliary pair of the op-amp, 10/1 each side
# ------------------------------------------------------------------------------

AUX_PAIR = InputPair(name="aux_pair", finger_width=2.5, length=1.0, fingers=4,
                     placement="quad", dummies=2)


CELLS["aux_pair"] = _from(AUX_PAIR)


# ------------------------------------------------------------------------------
# comp_switches: transmission gates of the compensation bank on OUT1
# ------------------------------------------------------------------------------

COMP_SWITCHES = SwitchArray(
    name="comp_switches",
    kind="tgate",
    groups=(("CF", "CAPF", 3, "on"), ("K0", "CAP0", 2, "C0"), ("K1", "CAP1", 4, "C1"),
            ("K2", "CAP2", 8, "C2")),
    common="OUT1",
    unit_width=4.0,
    unit_width_n=2.0,
    fingers=1,
    length=0.15,
)


CELLS["comp_switches"] = _from(COMP_SWITCHES)


# ------------------------------------------------------------------------------
# opamp: two-stage folded-cascode op-amp with its bias and compensation
# ------------------------------------------------------------------------------

OPAMP_CHILDREN = {
    "input_pair": INPUT_PAIR,
    "aux_pair": AUX_PAIR,
    "fold_mirror": FOLD_MIRROR,
    "comp_switches": COMP_SWITCHES,
    "comp_caps": COMP_CAPS,
    "sink_cap": SINK_CAP,
}


def opamp_schematic(kit):
    children = {name: cell.schematic(kit) for name, cell in OPAMP_CHILDREN.items()}
    return opamp.schematic(kit, children)


def opamp_cell(kit, probe_dir):
    makers = {name: CELLS[name] for name in NEEDS["opamp"]}
    assembly = opamp_layout.OpampLayout(kit, opamp_layout.children(kit, probe_dir, makers))
    layout, _ = assembly.layout()
    return layout, opamp_schematic(kit)


CELLS["opamp"] = opamp_cell

# cells built before the ones that place them
NEEDS = {"opamp": tuple(name for row in opamp_layout.ROWS for name in row)
         + (opamp_layout.CAPS, opamp_layout.SINK)}


# ------------------------------------------------------------------------------
# Block cells of the op-amp, sized from its device table
# ------------------------------------------------------------------------------

def _mos(*names):
    """Devices of the op-amp table by name, in the given order."""
    table = {device.name: device for device in opamp.DEVICES}
    return tuple(Mos(name, *table[name].nodes, table[name].width, table[name].length,
                     table[name].fingers) for name in names)


def _kind(*names):
    kinds = {device.kind for device in opamp.DEVICES if device.name in names}
    if len(kinds) != 1:
        raise ValueError(f"devices {' '.join(names)} are not all of one kind")
    return kinds.pop()


# ------------------------------------------------------------------------------
# nmos_bank: NMOS units, MB1 among the MB2 fingers
# ------------------------------------------------------------------------------

NMOS_BANK_DEVICES = ("MB1", "MB2", "MB5", "MSU2", "MT", "MTA", "M7", "MGK", "MGR")

NMOS_BANK = DeviceRow(
    name="nmos_bank",
    kind=_kind(*NMOS_BANK_DEVICES),
    devices=_mos(*NMOS_BANK_DEVICES),
    rows=(
        (("M7", 10), ("MT", 16), ("M7", 10)),
        (("MGK", 8), ("MTA", 2), ("MSU2", 1), ("MGR", 1), ("MB2", 1), ("MB2", 1),
         ("MB1", 1), ("MB2", 1), ("MB2", 1), ("MB5", 1), ("MSU2", 1), ("MTA", 1),
         ("MGK", 8)),
        (("M7", 10), ("MT", 16), ("M7", 10)),
    ),
    port_order=("VBN", "VBP", "RBS", "VCP", "SU", "TAIL", "TAUX", "OUT", "G7", "VKG",
                "VBG", "VSS"),
)


CELLS["nmos_bank"] = _from(NMOS_BANK)


# ------------------------------------------------------------------------------
# pmos_bank: PMOS units on VBP, MP1 and MP2 in common centroid
# ------------------------------------------------------------------------------

PMOS_BANK_DEVICES = ("MB3", "MB4", "MB7", "MGP", "MP1", "MP2")

PMOS_BANK = DeviceRow(
    name="pmos_bank",
    kind=_kind(*PMOS_BANK_DEVICES),
    devices=_mos(*PMOS_BANK_DEVICES),
    rows=(
        (("MP1", 7), ("MP2", 6)),
        (("MP2", 7), ("MB3", 1), ("MGP", 1), ("MP1", 6)),
        (("MP1", 6), ("MB4", 1), ("MB7", 1), ("MP2", 7)),
        (("MP2", 6), ("MP1", 7)),
    ),
    port_order=("VBP", "VBN", "VCN", "FA", "FB", "VKG", "VDD"),
    left=("VBN", "VCN", "FA"),
)


CELLS["pmos_bank"] = _from(PMOS_BANK)


# ------------------------------------------------------------------------------
# fold_cascodes: PMOS cascodes of the folding nodes and the slew boosters
# ------------------------------------------------------------------------------

FOLD_CASCODE_DEVICES = ("MP3", "MP4", "MSA", "MSB")

FOLD_CASCODES = DeviceRow(
    name="fold_cascodes",
    kind=_kind(*FOLD_CASCODE_DEVICES),
    devices=_mos(*FOLD_CASCODE_DEVICES),
    rows=(
        (("MP3", 4), ("MP4", 4), ("MP4", 4), ("MP3", 4)),
        (("MP4", 4), ("MP3", 4), ("MP3", 4), ("MP4", 4)),
        # MSA is 0.15 um long, so each of its fingers is a group of its own
        (("MSA", 1), ("MSA", 1), ("MSA", 1), ("MSB", 3)),
    ),
    port_order=("IN", "OUT1", "FA", "FB", "VCP", "VDD"),
    left=("IN", "FA"),
)


CELLS["fold_cascodes"] = _from(FOLD_CASCODES)


# ------------------------------------------------------------------------------
# second_stage: M6 with the VCP diode and the start-up pull-up
# ------------------------------------------------------------------------------

SECOND_STAGE_DEVICES = ("M6", "MB6", "MSU1")

SECOND_STAGE = DeviceRow(
    name="second_stage",
    kind=_kind(*SECOND_STAGE_DEVICES),
    devices=_mos(*SECOND_STAGE_DEVICES),
    rows=((("M6", 20), ("MSU1", 1), ("MB6", 1)),),
    port_order=("OUT", "OUT1", "VCP", "SU", "VDD", "VSS"),
    left=("OUT", "OUT1"),
)


CELLS["second_stage"] = _from(SECOND_STAGE)


# ------------------------------------------------------------------------------
# bias_nmos: the VCN diode, the start-up injector and the G7 restorer
# ------------------------------------------------------------------------------

BIAS_NMOS_DEVICES = ("MB8", "MSU3", "MGC")

BIAS_NMOS = DeviceRow(
    name="bias_nmos",
    kind=_kind(*BIAS_NMOS_DEVICES),
    devices=_mos(*BIAS_NMOS_DEVICES),
    port_order=("VCN", "VBP", "SU", "VBG", "VKG", "G7", "VSS"),
    left=("VCN",),
)


CELLS["bias_nmos"] = _from(BIAS_NMOS)


# ------------------------------------------------------------------------------
# bias_resistors: Rb of the bias core and the nulling resistor Rz
# ------------------------------------------------------------------------------

def _resistors(*names):
    table = {device.name: device for device in opamp.DEVICES}
    return tuple((*unit, table[name].length) for name in names
                 for unit in opamp.units(table[name]))


def _inner(*names):
    table = {device.name: device for device in opamp.DEVICES}
    return tuple(node for name in names if table[name].series
                 for node in opamp.inner_nodes(table[name]))


BIAS_RESISTOR_DEVICES = ("RB", "RZ")

BIAS_RESISTORS = ResistorRow(
    name="bias_resistors",
    units=_resistors(*BIAS_RESISTOR_DEVICES),
    port_order=("RBS", "OUT1", "Z", "VSS"),
    inner=_inner(*BIAS_RESISTOR_DEVICES),
)


CELLS["bias_resistors"] = _from(BIAS_RESISTORS)


# ------------------------------------------------------------------------------
# vga: gain network, op-amp and feed-forward capacitor
# ------------------------------------------------------------------------------

VGA_CHILDREN = ("opamp", "resistor_array", "gain_switches")


def vga_schematic(kit):
    children = {"opamp": opamp_schematic(kit),
                "resistor_array": GAIN_RESISTORS.schematic(kit),
                "gain_switches": GAIN_SWITCHES.schematic(kit)}
    return vga.schematic(kit, children)


def vga_cell(kit, probe_dir):
    build_dir = Path(probe_dir).parent
    children = {}
    for name in VGA_CHILDREN:
        gds = build_dir / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise vga.VgaError(f"vga: build {name} first, {gds} is missing")
        layout, _ = CELLS[name](kit, probe_dir)
        children[name] = vga.Child(name, layout, opamp_layout.gds_outline(gds, name))
    assembly = vga.VgaLayout(kit, children, probe_dir)
    return assembly.layout(), vga_schematic(kit)


CELLS["vga"] = vga_cell
NEEDS["vga"] = VGA_CHILDREN
