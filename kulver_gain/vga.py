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

BOTTOM      = 3000     # below the op-amp: auxiliary tie and port leads
MARGIN      = 500      # left edge to the array's outline
GAP_EDGE    = 1000     # array outline to the first column
COLUMN_GAP  = 500
TRACK_GAP   = 500
CELL_GAP    = 700      # tracks to the switch outline
PLATE_GAP   = 800      # VREF column to the capacitor plate
OPAMP_GAP   = 1500     # capacitor plate to the op-amp

VREF_COLUMN = 2000     # metal 4
INN_COLUMN  = 1000     # metal 4
VIN_COLUMN  = 1000     # metal 3
VOUT_COLUMN = 1500     # metal 3
AUX_TIE     = 800      # metal 4 below the op-amp
SUPPLY      = 1000     # metal 1 leads of the switch supplies
PORT        = 600

# metal 3 width of each branch, heavier for the branches of more units
BRANCH_WIDTH = {"N0": 2000, "B0": 1000, "B1": 1000, "B2": 1000, "B3": 1000, "B4": 2000}

VIA2 = 280
VIA3 = 320
VIA1 = 260


@dataclass
class Child:
    name: str
    layout: object
    bbox: Rect


def _via_stack(layout, x0, y0, x1, y1, lower, upper):
    """Vias from metal `lower` to metal `upper` on one box, metal on every level."""
    procs = {2: ("sky130::via1_draw", VIA1), 3: ("sky130::via2_draw", VIA2),
             4: ("sky130::via3_draw", VIA3)}
    for level in range(lower + 1, upper + 1):
        proc, size = procs[level]
        box = Rect(x0, y0, max(x1, x0 + size), max(y1, y0 + size))
        layout.call(proc, box)


class VgaLayout:
    """Array and switches on the left, op-amp on the right, columns between."""

    def __init__(self, kit, children, probe_dir):
        self.kit = kit
        for name in ("opamp", "resistor_array", "gain_switches"):
            if name not in children:
                raise VgaError(f"vga: no cell {name}")
        self.children = children
        device = kit.device("mim")
        params = {"w": CF_SIDE, "l": CF_SIDE}
        self.cf_params = params
        self.cf = shape_of(probe(kit, [(device, params)], probe_dir), device, params)

    def layout(self):
        kit = self.kit
        array, switches, opamp = (self.children[name] for name in
                                  ("resistor_array", "gain_switches", "opamp"))
        layout = Layout("vga", kit)

        # array, bottom at the op-amp's bottom
        ax = MARGIN - array.bbox.x0
        ay = BOTTOM - array.bbox.y0
        res = layout.instance("Xres", array.layout, array.bbox, ax, ay)
        right = res.bbox.x1

        # columns between the array and the op-amp
        x = right + GAP_EDGE
        vref_column = Rect(x, 0, x + VREF_COLUMN, 0)
        x = vref_column.x1 + COLUMN_GAP
        columns = {}
        for net in BRANCHES:
            columns[net] = (x, x + BRANCH_WIDTH[net])
            x += BRANCH_WIDTH[net] + COLUMN_GAP
        vout_column = (x, x + VOUT_COLUMN)

        plate = self.cf.one("plate")
        top_plate = self.cf.one("top")
        # mirrored, so that the bottom-plate contact faces the VREF column
        cf_x = vref_column.x1 + PLATE_GAP + plate.x1
        inn_column = (cf_x + 6500, cf_x + 6500 + INN_COLUMN)
        if inn_column[1] > cf_x - top_plate.x0:
            raise VgaError("vga: INN column misses the capacitor's top plate")
        vin_column = (inn_column[1] + COLUMN_GAP, inn_column[1] + COLUMN_GAP + VIN_COLUMN)
        ox = max(cf_x - plate.x0, vin_column[1]) + OPAMP_GAP - opamp.bbox.x0
        oy = BOTTOM - opamp.bbox.y0
        op = layout.instance("Xop", opamp.layout, opamp.bbox, ox, oy)
        if vout_column[1] + COLUMN_GAP > inn_column[0]:
            raise VgaError("vga: VOUT column runs into the INN column")

        # branch tracks above the array, lowest for the leftmost drop
        y = res.bbox.y1 + CELL_GAP
        tracks = {}
        for net in BRANCHES:
            tracks[net] = (y, y + BRANCH_WIDTH[net])
            y += BRANCH_WIDTH[net] + TRACK_GAP
        sw_bottom = y - TRACK_GAP + CELL_GAP
        # flipped: VREF and branch bars face the tracks, gate pins the top edge
        sx = MARGIN + 100 + SUPPLY + 800 - switches.bbox.x0
        sy = sw_bottom + switches.bbox.y1
        sw = layout.instance("Xsw", switches.layout, switches.bbox, sx, sy, "MX")
        top = max(sw.bbox.y1, op.bbox.y1)

        # ------------------------------------------------------------------
        # Branches: array pins to the switch bars
        # ------------------------------------------------------------------

        drops = {}
        for net in BRANCHES:
            _, pin = res.pin(net)
            x0, x1 = columns[net]
            t0, t1 = tracks[net]
            layout.paint("metal2", Rect(pin.x0, pin.y0, x1, pin.y1))
            _via_stack(layout, x0 + 50, pin.y0 + 50, x1 - 50, pin.y1 - 50, 2, 3)
            layout.paint("metal3", Rect(x0, pin.y0, x1, t1))

            _, bar = sw.pin(net)
            width = BRANCH_WIDTH[net]
            if bar.width >= width:
                drop = Rect(bar.x1 - width, t0, bar.x1, bar.y1)
                via = Rect(drop.x0 + 50, bar.y0 + 50, drop.x1 - 50, bar.y1 - 50)
            else:
                drop = Rect(bar.cx - width // 2, t0, bar.cx + width // 2, bar.y1)
                via = Rect(bar.cx - VIA2 // 2, bar.y0 + 50, bar.cx + VIA2 // 2, bar.y1 - 50)
            drops[net] = drop
            layout.paint("metal3", Rect(drop.x0, t0, x1, t1))
            layout.paint("metal3", drop)
            _via_stack(layout, via.x0, via.y0, via.x1, via.y1, 2, 3)

        # ------------------------------------------------------------------
        # VREF: metal 4 strap over the switch bar, column to the auxiliary pins
        # ------------------------------------------------------------------

        _, vref_bar = sw.pin("VREF")
        strap = Rect(vref_bar.x0, vref_bar.y0, vref_column.x1, vref_bar.y1)
        layout.paint("metal4", strap)
        free = []
        edge = vref_bar.x0 + 300
        for x0, x1 in sorted((drop.x0, drop.x1) for drop in drops.values()):
            if x0 - 600 - edge >= 600:
                free.append((edge, x0 - 600))
            edge = x1 + 600
        if vref_bar.x1 - 300 - edge >= 600:
            free.append((edge, vref_bar.x1 - 300))
        for x0, x1 in free:
            _via_stack(layout, x0, vref_bar.y0 + 100, x1, vref_bar.y1 - 100, 2, 4)
        layout.paint("metal4", Rect(vref_column.x0, op.bbox.y0 - 2000 - AUX_TIE // 2,
                                    vref_column.x1, vref_bar.y1))
        tie_y = op.bbox.y0 - 2000
        for net in ("AUXP", "AUXN"):
            _, pin = op.pin(net)
            layout.paint("metal4", Rect(pin.x0, tie_y - AUX_TIE // 2, pin.x1, pin.y1))
        aux_right = max(op.pin(net)[1].x1 for net in ("AUXP", "AUXN"))
        layout.paint("metal4", Rect(vref_column.x0, tie_y - AUX_TIE // 2, aux_right,
                                    tie_y + AUX_TIE // 2))
        middle = (vref_bar.x0 + vref_bar.x1) // 2
        layout.port("VREF", "metal4", Rect(middle - PORT // 2, vref_bar.y0,
                                           middle + PORT // 2, vref_bar.y1))

        # ------------------------------------------------------------------
        # Feed-forward capacitor, VOUT and INN
        # ------------------------------------------------------------------

        cf_y = op.pin("OUT")[1].y0 - 8000 - plate.y1
        layout.device("XCf", kit.device("mim"), self.cf_params, cf_x, cf_y, "MY")
        cf_plate = Rect(cf_x - plate.x1, cf_y + plate.y0, cf_x - plate.x0, cf_y + plate.y1)

        _, pin = res.pin("VOUT")
        x0, x1 = vout_column
        layout.paint("metal2", Rect(pin.x0, pin.y0, x1, pin.y1))
        _via_stack(layout, x0 + 50, pin.y0 + 50, x1 - 50, pin.y1 - 50, 2, 3)
        layout.paint("metal3", Rect(x0, cf_plate.y1 - 500, x1, pin.y1))
        _, out = op.pin("OUT")
        layout.paint("metal3", Rect(x0, out.y0, out.x1, out.y1))
        lead = Rect(x0, 0, x1, cf_plate.y0 + 500)
        layout.paint("metal3", lead)
        layout.port("VOUT", "metal3", Rect(x0, 0, x1, PORT))

        _, bus = res.pin("INN")
        x0, x1 = inn_column
        layout.paint("metal2", Rect(bus.x1 - 1000, bus.y0, x1, bus.y1))
        _via_stack(layout, x0 + 100, bus.y0, x1 - 100, bus.y1, 2, 4)
        _, inn = op.pin("INN")
        layout.paint("metal4", Rect(x0, bus.y0, x1, inn.y1 + 100))
        _via_stack(layout, x0 + 100, inn.y0, x1 - 100, inn.y1, 2, 4)
        layout.paint("metal2", Rect(x0, inn.y0, inn.x1, inn.y1))
        layout.label("INN", "metal4", Rect(x0, inn.y0 - 1500, x1, inn.y0 - 900))

        # ------------------------------------------------------------------
        # VIN, gate and code pins, RESTORE
        # ------------------------------------------------------------------

        _, inp = op.pin("INP")
        x0, x1 = vin_column
        layout.paint("metal3", Rect(x0, inp.y0 - 50, inp.x1, inp.y1 + 50))
        layout.paint("metal3", Rect(x0, inp.y0 - 50, x1, top))
        layout.port("VIN", "metal3", Rect(x0, top - PORT, x1, top))

        for net in BITS:
            _, pin = sw.pin(net)
            layout.port(net, "metal2", Rect(pin.x0, top - PORT, pin.x1, top))
            if pin.y1 < top:
                layout.paint("metal2", Rect(pin.x0, pin.y0, pin.x1, top))
        for net in ("C0", "C1", "C2"):
            _, pin = op.pin(net)
            layout.paint("metal2", Rect(pin.x0, 0, pin.x1, pin.y1))
            layout.port(net, "metal2", Rect(pin.x0, 0, pin.x1, PORT))
        # not connected until the restore loop is drawn
        restore_x = vin_column[1] + COLUMN_GAP + 2000
        layout.port("RESTORE", "metal2", Rect(restore_x, top - PORT, restore_x + 300, top))

        # ------------------------------------------------------------------
        # Supplies
        # ------------------------------------------------------------------

        _, rail = op.pin("VDD")
        layout.port("VDD", "metal1", Rect(rail.x1 - 2000, rail.y0, rail.x1, rail.y1))
        _, rail = op.pin("VSS")
        layout.port("VSS", "metal1", Rect(rail.x1 - 2000, rail.y0, rail.x1, rail.y1))

        # array ring to the op-amp's VSS rail
        _, ring = res.pin("VSS")
        layout.paint("metal1", Rect(ring.x1 - 1000, ring.y0, rail.x0 + 1000, ring.y1 + 700))

        # switch rails: VDD across to the op-amp's rail, VSS down to the array
        # ring; only the rail itself is met inside the switch outline
        _, sw_vdd = sw.pin("VDD")
        _, op_vdd = op.pin("VDD")
        x_turn = op_vdd.x0 - 2 * SUPPLY
        layout.paint("metal1", Rect(sw_vdd.x1 - 300, sw_vdd.y0, sw.bbox.x1 + 400, sw_vdd.y1))
        layout.paint("metal1", Rect(sw.bbox.x1 + 300, sw_vdd.y0, x_turn + SUPPLY,
                                    sw_vdd.y0 + SUPPLY))
        layout.paint("metal1", Rect(x_turn, min(sw_vdd.y0, op_vdd.y0), x_turn + SUPPLY,
                                    max(sw_vdd.y0 + SUPPLY, op_vdd.y1)))
        layout.paint("metal1", Rect(x_turn, op_vdd.y0, op_vdd.x0 + 1000, op_vdd.y1))

        _, sw_vss = sw.pin("VSS")
        x_left = res.bbox.x0 + 100
        if sw.bbox.x0 - 400 < x_left + SUPPLY:
            raise VgaError("vga: no room for the VSS lead left of the switches")
        layout.paint("metal1", Rect(sw.bbox.x0 - 400, sw_vss.y0, sw_vss.x0 + 300, sw_vss.y1))
        layout.paint("metal1", Rect(x_left, sw_vss.y1 - SUPPLY, sw.bbox.x0 - 300, sw_vss.y1))
        layout.paint("metal1", Rect(x_left, res.bbox.y1 - 500, x_left + SUPPLY, sw_vss.y1))
        return layout
