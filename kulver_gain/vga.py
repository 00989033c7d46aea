# ------------------------------------------------------------------------------
# vga.py     the VGA cell: network, op-amp and feed-forward capacitor
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .devices import probe, shape_of
from .geometry import Rect
from .magic import Layout
from .spice import Subcircuit

PORTS = ("VIN", "VREF", "VOUT", "G0", "G1", "G2", "G3", "G4", "C0", "C1", "C2",
         "RESTORE", "VDD", "VSS")
BITS = ("G0", "G1", "G2", "G3", "G4")
BRANCHES = ("N0", "B0", "B1", "B2", "B3", "B4")

# feed-forward capacitor across RF, top plate on INN
CF_SIDE = 16

# restore loop not built yet: both auxiliary inputs sit on VREF
SUBCELLS = (
    ("opamp",          "Xop",  ("VIN", "INN", "VREF", "VREF", "VOUT", "C0", "C1", "C2",
                                "VDD", "VSS")),
    ("resistor_array", "Xres", ("INN", "VOUT", "N0", "B0", "B1", "B2", "B3", "B4", "VSS")),
    ("gain_switches",  "Xsw",  ("N0", "B0", "B1", "B2", "B3", "B4", "VREF",
                                "G0", "G1", "G2", "G3", "G4", "VDD", "VSS")),
)


class VgaError(ValueError):
    pass


def schematic(kit, children):
    circuit = Subcircuit("vga", PORTS)
    for cell, instance, nodes in SUBCELLS:
        if cell not in children:
            raise VgaError(f"vga: no schematic for subcell {cell}")
        circuit.instance(instance[1:], list(nodes), children[cell])
    circuit.device("Cf", ["INN", "VOUT"], kit.device("mim"), w=CF_SIDE, l=CF_SIDE)
    return circuit


# ------------------------------------------------------------------------------
# Floorplan figures (nm)
# ------------------------------------------------------------------------------

BOTTOM      = 1700     # below the op-amp: auxiliary tie and port leads
MARGIN      = 500      # left edge to the array's outline
GAP_EDGE    = 1000     # array outline to the first column
COLUMN_GAP  = 500
CELL_GAP    = 700      # array outline to the switch outline
OPAMP_GAP   = 1500     # last column to the op-amp

VOUT_COLUMN = 1500     # metal 3
INN_COLUMN  = 1000     # metal 4
VIN_COLUMN  = 1000     # metal 3
VREF_COLUMN = 2000     # metal 4
AUX_TIE     = 800      # metal 4 below the op-amp
SUPPLY      = 1000     # metal 1 leads of the switch supplies
STUB        = 2500     # capacitor plates to their columns
PORT        = 600

# metal 4 drops from the switch bars to the array buses
DROP_MAX    = 3000
DROP_MIN    = 500
PAD_CLEAR   = 400      # landing pad to the VREF plate, which is wider than 3 um
PLATE_CLEAR = 500      # last drop to the VREF strap, which is wider than 3 um

# capacitor over the resistor bodies, which carry nothing above metal 1
CF_RIGHT    = 94000    # right plate edge, in the array's coordinates
CF_BOTTOM   = -41000   # lower plate edge, in the array's coordinates

VIA2 = 280
VIA3 = 320


@dataclass
class Child:
    name: str
    layout: object
    bbox: Rect


def _via_stack(layout, box, lower, upper):
    """Vias from metal `lower` up to metal `upper` over one box."""
    procs = {3: ("sky130::via2_draw", VIA2), 4: ("sky130::via3_draw", VIA3)}
    for level in range(lower + 1, upper + 1):
        proc, size = procs[level]
        layout.call(proc, Rect(box.x0, box.y0, max(box.x1, box.x0 + size),
                               max(box.y1, box.y0 + size)))


class VgaLayout:
    """Array with the switches above it on the left, op-amp on the right."""

    def __init__(self, kit, children, probe_dir):
        self.kit = kit
        for name in ("opamp", "resistor_array", "gain_switches"):
            if name not in children:
                raise VgaError(f"vga: no cell {name}")
        self.children = children
        device = kit.device("mim")
        self.cf_params = {"w": CF_SIDE, "l": CF_SIDE}
        self.cf = shape_of(probe(kit, [(device, self.cf_params)], probe_dir), device,
                           self.cf_params)

    def layout(self):
        kit = self.kit
        array, switches, opamp = (self.children[name] for name in
                                  ("resistor_array", "gain_switches", "opamp"))
        layout = Layout("vga", kit)

        # array at the bottom left, switches flipped above it
        ax = MARGIN - array.bbox.x0
        ay = BOTTOM - array.bbox.y0
        res = layout.instance("Xres", array.layout, array.bbox, ax, ay)
        x_left = res.bbox.x0 + 100
        sx = x_left + SUPPLY + 800 - switches.bbox.x0
        sy = res.bbox.y1 + CELL_GAP + switches.bbox.y1
        sw = layout.instance("Xsw", switches.layout, switches.bbox, sx, sy, "MX")

        # columns between the array and the op-amp
        x = res.bbox.x1 + GAP_EDGE
        columns = {}
        for net, width in (("VOUT", VOUT_COLUMN), ("INN", INN_COLUMN),
                           ("VIN", VIN_COLUMN), ("VREF", VREF_COLUMN)):
            columns[net] = (x, x + width)
            x += width + COLUMN_GAP
        ox = x - COLUMN_GAP + OPAMP_GAP - opamp.bbox.x0
        oy = BOTTOM - opamp.bbox.y0
        op = layout.instance("Xop", opamp.layout, opamp.bbox, ox, oy)
        top = max(sw.bbox.y1, op.bbox.y1)

        # ------------------------------------------------------------------
        # Branches: a metal 4 drop from each switch bar to its array bus
        # ------------------------------------------------------------------

        _, plate = sw.pin("VREF")
        drops = []
        for net in BRANCHES:
            _, bar = sw.pin(net)
            _, bus = res.pin(net)
            width = max(DROP_MIN, min(DROP_MAX, bar.width))
            drop = Rect(bar.cx - width // 2, bus.y0, bar.cx - width // 2 + width, bar.y1)
            if bar.y0 < plate.y1:
                raise VgaError(f"vga: bar {net} is not above the VREF plate")
            pad = Rect(drop.x0, plate.y1 + PAD_CLEAR, drop.x1, bar.y1)
            layout.paint("metal3", pad)
            layout.paint("metal4", drop)
            cut_x0 = max(drop.x0, bar.x0) + 60
            cut_x1 = min(drop.x1, bar.x1) - 60
            if cut_x1 - cut_x0 < VIA2:
                cut_x0, cut_x1 = bar.cx - VIA2 // 2, bar.cx + VIA2 // 2
            _via_stack(layout, Rect(cut_x0, pad.y0 + 100, cut_x1, pad.y1 - 100), 2, 3)
            _via_stack(layout, Rect(drop.x0 + 100, pad.y0 + 100, drop.x1 - 100,
                                    pad.y1 - 100), 3, 4)
            _via_stack(layout, Rect(drop.x0 + 100, bus.y0 + 60, drop.x1 - 100,
                                    bus.y1 - 60), 3, 4)
            drops.append(drop)

        # ------------------------------------------------------------------
        # VREF: plate of the switches, strap and column to the auxiliary pins
        # ------------------------------------------------------------------

        x0, x1 = columns["VREF"]
        reach = max(drop.x1 for drop in drops) + PLATE_CLEAR
        if plate.x1 - 300 - reach < VIA3:
            raise VgaError("vga: no room for the VREF vias right of the drops")
        layout.paint("metal4", Rect(reach, plate.y0, x1, plate.y1))
        _via_stack(layout, Rect(reach + 100, plate.y0 + 100, plate.x1 - 300,
                                plate.y1 - 100), 3, 4)
        tie_y = AUX_TIE // 2 + 300
        layout.paint("metal4", Rect(x0, tie_y - AUX_TIE // 2, x1, plate.y1))
        for net in ("AUXP", "AUXN"):
            _, pin = op.pin(net)
            layout.paint("metal4", Rect(pin.x0, tie_y - AUX_TIE // 2, pin.x1, pin.y1))
        aux_right = max(op.pin(net)[1].x1 for net in ("AUXP", "AUXN"))
        layout.paint("metal4", Rect(x0, tie_y - AUX_TIE // 2, aux_right,
                                    tie_y + AUX_TIE // 2))
        middle = (plate.x0 + plate.x1) // 2
        layout.port("VREF", "metal3", Rect(middle - PORT // 2, plate.y0,
                                           middle + PORT // 2, plate.y1))

        # ------------------------------------------------------------------
        # Feed-forward capacitor over the array, VOUT and INN
        # ------------------------------------------------------------------

        outer = self.cf.one("plate")
        top_plate = self.cf.one("top")
        # mirrored, so that the bottom-plate contact faces away from the stubs
        cf_x = ax + CF_RIGHT - outer.x1
        cf_y = ay + CF_BOTTOM - outer.y0
        layout.device("XCf", kit.device("mim"), self.cf_params, cf_x, cf_y, "MY")
        cf_plate = Rect(cf_x - outer.x1, cf_y + outer.y0, cf_x - outer.x0, cf_y + outer.y1)
        cf_top = Rect(cf_x - top_plate.x1, cf_y + top_plate.y0, cf_x - top_plate.x0,
                      cf_y + top_plate.y1)

        x0, x1 = columns["VOUT"]
        _, bus = res.pin("VOUT")
        layout.paint("metal3", Rect(bus.x0, bus.y0, x1, bus.y1))
        layout.paint("metal3", Rect(x0, 0, x1, bus.y1))
        stub_y = cf_plate.cy - STUB // 2 - 2000
        layout.paint("metal3", Rect(cf_plate.x1 - 500, stub_y, x1, stub_y + STUB))
        _, out = op.pin("OUT")
        layout.paint("metal3", Rect(x0, out.y0, out.x1, out.y1))
        layout.port("VOUT", "metal3", Rect(x0, 0, x1, PORT))

        x0, x1 = columns["INN"]
        _, bus = res.pin("INN")
        _, inn = op.pin("INN")
        layout.paint("metal2", Rect(bus.x1 - 1000, bus.y0, x1, bus.y1))
        _via_stack(layout, Rect(x0 + 100, bus.y0 + 100, x1 - 100, bus.y1 - 100), 2, 4)
        layout.paint("metal4", Rect(x0, bus.y0, x1, inn.y1 + 100))
        stub_y = cf_plate.cy + 2000 - STUB // 2
        layout.paint("metal4", Rect(cf_top.x1 - 1000, stub_y, x1, stub_y + STUB))
        _via_stack(layout, Rect(x0 + 100, inn.y0, x1 - 100, inn.y1), 2, 4)
        layout.paint("metal2", Rect(x0, inn.y0, inn.x1, inn.y1))
        layout.label("INN", "metal4", Rect(x0, inn.y0 - 1500, x1, inn.y0 - 900))

        # ------------------------------------------------------------------
        # VIN, gate and code pins, RESTORE
        # ------------------------------------------------------------------

        x0, x1 = columns["VIN"]
        _, inp = op.pin("INP")
        layout.paint("metal3", Rect(x0, inp.y0 - 50, inp.x1, inp.y1 + 50))
        layout.paint("metal3", Rect(x0, inp.y0 - 50, x1, top))
        layout.port("VIN", "metal3", Rect(x0, top - PORT, x1, top))

        for net in BITS:
            _, pin = sw.pin(net)
            if pin.y1 != top:
                layout.paint("metal2", Rect(pin.x0, pin.y0, pin.x1, top))
            layout.port(net, "metal2", Rect(pin.x0, top - PORT, pin.x1, top))
        for net in ("C0", "C1", "C2"):
            _, pin = op.pin(net)
            layout.paint("metal2", Rect(pin.x0, 0, pin.x1, pin.y1))
            layout.port(net, "metal2", Rect(pin.x0, 0, pin.x1, PORT))
        # not connected until the restore loop is drawn
        restore_x = columns["VREF"][1] + 2000
        layout.port("RESTORE", "metal2", Rect(restore_x, top - PORT, restore_x + 300, top))

        # ------------------------------------------------------------------
        # Supplies
        # ------------------------------------------------------------------

        _, op_vdd = op.pin("VDD")
        _, op_vss = op.pin("VSS")
        layout.port("VDD", "metal1", Rect(op_vdd.x1 - 2000, op_vdd.y0, op_vdd.x1, op_vdd.y1))
        layout.port("VSS", "metal1", Rect(op_vss.x1 - 2000, op_vss.y0, op_vss.x1, op_vss.y1))

        # array ring to the op-amp's VSS rail
        _, ring = res.pin("VSS")
        layout.paint("metal1", Rect(ring.x1 - 1000, ring.y0, op_vss.x0 + 1000, ring.y1 + 700))

        # switch rails: VDD across to the op-amp's rail, VSS down to the array
        # ring; only the rail itself is met inside the switch outline
        _, sw_vdd = sw.pin("VDD")
        x_turn = op_vdd.x0 - 2 * SUPPLY
        layout.paint("metal1", Rect(sw_vdd.x1 - 300, sw_vdd.y0, sw.bbox.x1 + 400, sw_vdd.y1))
        layout.paint("metal1", Rect(sw.bbox.x1 + 300, sw_vdd.y0, x_turn + SUPPLY,
                                    sw_vdd.y0 + SUPPLY))
        layout.paint("metal1", Rect(x_turn, min(sw_vdd.y0, op_vdd.y0), x_turn + SUPPLY,
                                    max(sw_vdd.y0 + SUPPLY, op_vdd.y1)))
        layout.paint("metal1", Rect(x_turn, op_vdd.y0, op_vdd.x0 + 1000, op_vdd.y1))

        _, sw_vss = sw.pin("VSS")
        layout.paint("metal1", Rect(sw.bbox.x0 - 400, sw_vss.y0, sw_vss.x0 + 300, sw_vss.y1))
        layout.paint("metal1", Rect(x_left, sw_vss.y1 - SUPPLY, sw.bbox.x0 - 300, sw_vss.y1))
        layout.paint("metal1", Rect(x_left, res.bbox.y1 - 500, x_left + SUPPLY, sw_vss.y1))
        return layout
