# ------------------------------------------------------------------------------
# opamp_layout.py     floorplan and routing of the op-amp cell
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import opamp
from .devices import read_mag
from .geometry import Rect
from .magic import Layout, placed
from .primitives.guard_ring import METAL as RING_BAND
from .route import SKY130, Pin, Router, clearance

RAIL        = 2000     # metal 1 VDD and VSS rails
STRAP       = 1500     # metal 1 VSS straps from the rail to the middle row
EDGE        = 2500     # left edge to the first block of a row
GAP         = 1500     # between blocks of a row
STRAP_GAP   = 2700     # between blocks of the bottom row, for a strap
LEAD        = 300      # metal 2 leads from side pins
LEAD_SPACE  = 400      # cell outline to a lead beside it
LEAD_PITCH  = LEAD + LEAD_SPACE
SUPPLY_LEAD = 300      # metal 1 lead into the n-well ring of comp_switches
CAPS_GAP    = 1500     # last lead to the capacitor bank
BAND_GAP    = 235      # strips of one metal 1 band in a .mag
BAND_PIECE  = 2000     # piece of a ring band given to the router
BAND_MARGIN = 1200     # band piece to the pins beside it
WIDE_TRACK  = 500      # tracks of the channel that meets the bank's pins
WIDE_PITCH  = 1000
PIN_DEPTH   = 300      # router pin at the end of a lead
PORT        = 600      # port piece at the edge
TALL        = 60000    # channel height of the first routing pass
SINK_GAP    = 1000     # upper channel to the sink capacitor below second_stage
SINK_VIA    = 300      # metal 3 pin end to the centre of its via2

BLOCKS = ("nmos_bank", "pmos_bank", "fold_cascodes", "second_stage", "bias_nmos",
          "bias_resistors")
CAPS = "comp_caps"
SINK = "sink_cap"
SINK_UNDER = "second_stage"

# bottom row up; the top row is flipped so that its rails meet the VDD rail
ROWS = (
    ("nmos_bank", "bias_nmos", "bias_resistors", "comp_switches"),
    ("input_pair", "aux_pair", "fold_mirror"),
    ("pmos_bank", "fold_cascodes", "second_stage"),
)
ORIENTATION = {"input_pair": "MY", "pmos_bank": "MX", "fold_cascodes": "MX",
               "second_stage": "MX", SINK: "MX"}

# leads beside a cell, on its left and right
LEADS = {"input_pair": (0, 1), "aux_pair": (1, 1), "comp_switches": (0, 3)}

# ring bands given to the router: (band, net), band counted in the placed cell
BANDS = {
    "nmos_bank":      (("upper", "VSS"),),
    "comp_switches":  (("upper", "VSS"),),
    "input_pair":     (("lower", "VSS"), ("upper", "VSS")),
    "aux_pair":       (("lower", "VSS"),),
    "fold_mirror":    (("lower", "VSS"),),
    "second_stage":   (("lower", "VDD"),),
}

INSTANCES = {cell: instance for cell, instance, _ in opamp.SUBCELLS}
INSTANCES.update({name: "X" + name.upper() for name in BLOCKS})


class OpampLayoutError(ValueError):
    pass


@dataclass
class Child:
    """A cell to place: its Layout, outline, nets and bands."""
    name: str
    layout: object
    bbox: Rect
    nets: dict                                  # port -> op-amp net
    bands: list = field(default_factory=list)   # wide metal 1 bands, bottom up


# ------------------------------------------------------------------------------
# Children
# ------------------------------------------------------------------------------

def gds_outline(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise OpampLayoutError(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).bbox()
    scale = round(layout.dbu * 1000)
    return Rect(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)


def metal1_bands(mag):
    """Wide horizontal metal 1 bands of a cell's own paint, bottom up.

    Magic stores a band as several strips where contacts or ties meet it,
    so strips closer than a band's height are taken as one band.
    """
    layers, _ = read_mag(mag)
    strips = layers.get("metal1", [])
    if not strips:
        return []
    left = min(r.x0 for r in strips)
    right = max(r.x1 for r in strips)
    wide = sorted((r for r in strips if 2 * r.width >= right - left), key=lambda r: r.y0)
    bands = []
    for strip in wide:
        if bands and strip.y0 - bands[-1].y1 <= BAND_GAP:
            band = bands[-1]
            bands[-1] = Rect(max(band.x0, strip.x0), band.y0, min(band.x1, strip.x1),
                             max(band.y1, strip.y1))
        else:
            bands.append(strip)
    return bands


def children(kit, probe_dir, makers):
    """Every cell of the op-amp, from the built GDS and .mag files."""
    build_dir = Path(probe_dir).parent
    nodes = {cell: ports for cell, _, ports in opamp.SUBCELLS}
    found = {}
    for name in [cell for row in ROWS for cell in row] + [CAPS, SINK]:
        if name not in makers:
            raise OpampLayoutError(f"opamp: no cell {name}")
        layout, schematic = makers[name](kit, probe_dir)
        gds = build_dir / "gds" / f"{name}.gds"
        mag = build_dir / "mag" / f"{name}.mag"
        if not gds.is_file() or not mag.is_file():
            raise OpampLayoutError(f"opamp: build {name} first, {gds} or {mag} is missing")
        if name in nodes:
            nets = dict(zip(schematic.ports, nodes[name]))
        else:
            nets = {port: port for port in schematic.ports}
        found[name] = Child(name, layout, gds_outline(gds, name), nets, metal1_bands(mag))
    return found


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    positions: dict        # cell -> (x, y, orientation)
    outlines: dict         # cell -> placed Rect
    ch1: tuple
    ch2: tuple
    width: int
    height: int


class OpampLayout:
    def __init__(self, kit, cells):
        missing = [name for name in [cell for row in ROWS for cell in row] + [CAPS, SINK]
                   if name not in cells]
        if missing:
            raise OpampLayoutError(f"opamp: no cell {' '.join(missing)}")
        self.kit = kit
        self.cells = cells
        self.unrouted = []
        self.reserved = {}

    def _origin(self, name, left, bottom):
        """Origin that puts the placed outline's lower left corner at left, bottom."""
        orientation = ORIENTATION.get(name, "N")
        box = placed(self.cells[name].bbox, 0, 0, orientation)
        return left - box.x0, bottom - box.y0, orientation

    def _row(self, row, gap):
        """Left edge of each cell of a row, and the row's right end."""
        x = EDGE
        lefts = {}
        for name in row:
            left, right = LEADS.get(name, (0, 0))
            x += left * LEAD_PITCH
            lefts[name] = x
            x += self.cells[name].bbox.width + right * LEAD_PITCH + gap
        return lefts, x - gap

    def _rail_band(self, name):
        """The band on the rail, as placed: lowest in the bottom row, highest
        in the flipped top row."""
        cell = self.cells[name]
        orientation = ORIENTATION.get(name, "N")
        if not cell.bands:
            return None
        bands = [placed(band, 0, 0, orientation) for band in cell.bands]
        return min(bands, key=lambda b: b.y0) if orientation == "N" else max(
            bands, key=lambda b: b.y1)

    def plan(self, ch1_height, ch2_height, caps_slot):
        rows = [self._row(row, gap) for row, gap in zip(ROWS, (STRAP_GAP, GAP, GAP))]
        positions = {}

        # bottom row: the rail band's top on the VSS rail's top edge
        tops = []
        for name in ROWS[0]:
            box = placed(self.cells[name].bbox, 0, 0, ORIENTATION.get(name, "N"))
            band = self._rail_band(name)
            lift = RAIL - (band.y1 if band else box.y0)
            x, _, orientation = self._origin(name, rows[0][0][name], 0)
            positions[name] = (x, lift, orientation)
            tops.append(box.y1 + lift)
        ch1 = (max(tops), max(tops) + ch1_height)

        # middle row on channel 1
        tops = []
        for name in ROWS[1]:
            positions[name] = self._origin(name, rows[1][0][name], ch1[1])
            tops.append(ch1[1] + self.cells[name].bbox.height)
        ch2 = (max(tops), max(tops) + ch2_height)

        # top row: the rail band's bottom on the VDD rail's bottom edge
        depths = {}
        for name in ROWS[2]:
            box = placed(self.cells[name].bbox, 0, 0, ORIENTATION.get(name, "N"))
            band = self._rail_band(name)
            depths[name] = (band.y0 if band else box.y1) - box.y0
        rail = ch2[1] + max(depths.values())

        # sink capacitor above channel 2, under the right end of second_stage,
        # its leads clear of the stubs at that cell's ends
        sink = self.cells[SINK]
        sink_bottom = ch2[1] + SINK_GAP
        rail = max(rail, sink_bottom + sink.bbox.height + GAP + depths[SINK_UNDER])
        for name in ROWS[2]:
            positions[name] = self._origin(name, rows[2][0][name], rail - depths[name])
        under = placed(self.cells[SINK_UNDER].bbox, *positions[SINK_UNDER])
        stubs = [placed(rect, *positions[SINK_UNDER])
                 for shapes in self.cells[SINK_UNDER].layout.pins.values()
                 for layer, rect in shapes if layer != "metal1"]
        stubs = [rect for rect in stubs if rect.y0 <= under.y0 + PORT]
        leads = len(sink.layout.pins)
        left = max([under.x0] + [rect.x1 for rect in stubs if rect.cx < under.cx]) + (
            LEAD_SPACE + leads * LEAD_PITCH)
        right = min([under.x1] + [rect.x0 for rect in stubs if rect.cx >= under.cx]) - (
            LEAD_SPACE)
        if left + sink.bbox.width > right:
            raise OpampLayoutError(f"opamp: {SINK} does not fit between the pins of "
                                   f"{SINK_UNDER}")
        positions[SINK] = self._origin(SINK, right - sink.bbox.width, sink_bottom)
        height = rail + RAIL

        # capacitor bank right of the rows, its lowest pin on track caps_slot
        caps = self.cells[CAPS]
        left = max(end for _, end in rows) + CAPS_GAP
        lowest = min(rect.y0 for shapes in caps.layout.pins.values() for _, rect in shapes)
        origin = ch1[0] + clearance(WIDE_TRACK)
        bottom = origin + caps_slot * WIDE_PITCH - WIDE_TRACK // 2 - lowest
        positions[CAPS] = (left - caps.bbox.x0, bottom, "N")
        width = left + caps.bbox.width + EDGE

        outlines = {name: placed(self.cells[name].bbox, *position)
                    for name, position in positions.items()}
        return Plan(positions, outlines, ch1, ch2, width, height)

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def layout(self):
        """Place, route with tall channels, then again with the tracks used."""
        caps_slot = 0
        plan = self.plan(TALL, TALL, caps_slot)
        if plan.outlines[CAPS].y0 < RAIL:
            caps_slot = -(-(RAIL - plan.outlines[CAPS].y0) // WIDE_PITCH)
            plan = self.plan(TALL, TALL, caps_slot)
        _, routing, router = self._draw(plan, caps_slot)
        used = {name: max(slot for (channel, _), slot in routing.slots.items()
                          if channel == name) + 1
                for name in ("ch1", "ch2")}
        ch1 = 2 * clearance(WIDE_TRACK) + (used["ch1"] - 1) * WIDE_PITCH
        ch2 = 2 * clearance(router.channels["ch2"].width) + (used["ch2"] - 1) * (
            router.channels["ch2"].pitch)
        plan = self.plan(ch1, ch2, caps_slot)

        # the rails stay outside the bank
        caps = plan.outlines[CAPS]
        if caps.y1 > plan.height - RAIL:
            plan = self.plan(ch1, ch2 + caps.y1 - (plan.height - RAIL), caps_slot)
        self.unrouted = []
        layout, routing, _ = self._draw(plan, caps_slot)
        if self.unrouted:
            raise OpampLayoutError(f"opamp: nets left unrouted: "
                                   f"{', '.join(self.unrouted)}")
        self.final = plan
        return layout, routing

    def _draw(self, plan, caps_slot):
        layout = Layout("opamp", self.kit)
        placements = {}
        for name, (x, y, orientation) in plan.positions.items():
            cell = self.cells[name]
            placements[name] = layout.instance(INSTANCES[name], cell.layout, cell.bbox,
                                               x, y, orientation)

        caps_box = plan.outlines[CAPS]
        router = Router(self.kit.name)
        ch1 = Rect(0, plan.ch1[0], caps_box.x0, plan.ch1[1])
        ch2 = Rect(0, plan.ch2[0], caps_box.x0 - CAPS_GAP, plan.ch2[1])
        router.channel("ch1", ch1, width=WIDE_TRACK, pitch=WIDE_PITCH,
                       origin=ch1.y0 + clearance(WIDE_TRACK), reach=ch1.y0)
        router.channel("ch2", ch2, reach=ch2.y0)
        for layer in ("metal3", "metal4"):
            router.keepout(layer, caps_box)

        # the ring band pieces of the top row keep out of the sink and its leads
        sink = plan.outlines[SINK]
        self.reserved = {"ch2": [Rect(sink.x0 - LEAD_SPACE - len(self.cells[SINK].nets)
                                      * LEAD_PITCH, sink.y0, sink.x1, sink.y1)]}
        ports = []
        pins = {"ch1": [], "ch2": []}
        facing = ({"upper": "ch1"}, {"lower": "ch1", "upper": "ch2"}, {"lower": "ch2"})
        for index, row in enumerate(ROWS):
            for name in row:
                if name in placements:
                    self._pins(name, placements[name], facing[index], index, pins,
                               router, ports, plan)
        for port, shapes in placements[CAPS].pins.items():
            for layer, rect in shapes:
                pins["ch1"].append(Pin(self.cells[CAPS].nets[port], layer, rect))
        self._sink_leads(placements[SINK], pins, router, plan)
        self._connect(router, pins)
        self._straps(plan, placements, router)
        rails = (("VSS", Rect(0, 0, plan.width, RAIL)),
                 ("VDD", Rect(0, plan.height - RAIL, plan.width, plan.height)))
        for net, rail in rails:
            router.wire(net, "metal1", rail)
        routing = router.route()
        routing.draw(layout)

        # ports
        for net, rail in rails:
            layout.port(net, "metal1", rail)
        for net, layer, rect in ports:
            layout.port(net, layer, rect)
        for (channel, net), rect in sorted(routing.exits.items(),
                                           key=lambda item: item[0][1]):
            layout.port(net, "metal4" if channel is None else "metal3", rect)
        return layout, routing, router

    # ------------------------------------------------------------------
    # Pin access
    # ------------------------------------------------------------------

    def _pins(self, name, placement, facing, row, pins, router, ports, plan):
        cell = self.cells[name]
        box = placement.bbox
        side = SIDE_PINS.get(name, {})
        for port, shapes in placement.pins.items():
            if port in side:
                continue
            net = cell.nets[port]
            for layer, rect in shapes:
                if layer == "metal1":
                    continue
                if rect.y1 >= box.y1 - PORT and "upper" in facing:
                    pins[facing["upper"]].append(Pin(net, layer, rect))
                elif rect.y0 <= box.y0 + PORT and "lower" in facing:
                    pins[facing["lower"]].append(Pin(net, layer, rect))
                elif rect.y0 <= box.y0 + PORT and row == 0:
                    # down over the VSS rail to the bottom edge
                    lead = Rect(rect.x0, 0, rect.x1, rect.y1)
                    router.wire(net, layer, lead)
                    ports.append((net, layer, Rect(rect.x0, 0, rect.x1, PORT)))
                else:
                    raise OpampLayoutError(f"opamp: pin {port} of {name} at {rect} "
                                           f"faces no channel")
        for port, handler in side.items():
            handler(self, placement, cell, port, pins, router, ports, plan)
        self._bands(name, placement, facing, pins)

    def _bands(self, name, placement, facing, pins):
        cell = self.cells[name]
        for where, net in BANDS.get(name, ()):
            if not cell.bands or where not in facing:
                continue
            bands = [placement.place(band) for band in cell.bands]
            band = (max(bands, key=lambda b: b.y1) if where == "upper"
                    else min(bands, key=lambda b: b.y0))
            channel = facing[where]
            taken = [pin.rect for pin in pins[channel]] + self.reserved.get(channel, [])
            pins[channel].append(Pin(net, "metal1", _free_spot(band, taken)))

    def _side_lead(self, placement, rect, side, slot, target, net, router):
        """A metal 2 lead from a pin on a cell's side to a channel edge at y = target."""
        box = placement.bbox
        if side == "right":
            x0 = box.x1 + LEAD_SPACE + slot * LEAD_PITCH
            across = Rect(rect.x1 - LEAD, rect.y0, x0 + LEAD, rect.y1)
        else:
            x0 = box.x0 - LEAD_SPACE - slot * LEAD_PITCH - LEAD
            across = Rect(x0, rect.y0, rect.x0 + LEAD, rect.y1)
        column = Rect(x0, min(rect.y0, target), x0 + LEAD, max(rect.y1, target))
        router.wire(net, "metal2", across)
        router.wire(net, "metal2", column)
        if target >= rect.y1:
            return Pin(net, "metal2", Rect(x0, target - PIN_DEPTH, x0 + LEAD, target))
        return Pin(net, "metal2", Rect(x0, target, x0 + LEAD, target + PIN_DEPTH))

    def _input_pair_inn(self, placement, cell, port, pins, router, ports, plan):
        _, rect = placement.pin(port)
        lead = Rect(0, rect.y0, rect.x0 + LEAD, rect.y1)
        router.wire(cell.nets[port], "metal2", lead)
        ports.append((cell.nets[port], "metal2", Rect(0, rect.y0, PORT, rect.y1)))

    def _input_pair_inp(self, placement, cell, port, pins, router, ports, plan):
        _, rect = placement.pin(port)
        pins["ch2"].append(self._side_lead(placement, rect, "right", 0, plan.ch2[0],
                                           cell.nets[port], router))

    def _aux_pair_input(self, placement, cell, port, pins, router, ports, plan):
        _, rect = placement.pin(port)
        side = "left" if rect.cx < placement.bbox.cx else "right"
        pins["ch1"].append(self._side_lead(placement, rect, side, 0, plan.ch1[1],
                                           cell.nets[port], router))

    def _switches_common(self, placement, cell, port, pins, router, ports, plan):
        _, rect = placement.pin(port)
        pins["ch1"].append(self._side_lead(placement, rect, "right", 0, plan.ch1[0],
                                           cell.nets[port], router))

    def _switches_supply(self, placement, cell, port, pins, router, ports, plan):
        """VDD from the right band of the n-well ring, on metal 1 under the
        OUT1 lead, then up on metal 2."""
        _, ring = placement.pin(port)
        _, common = placement.pin("OUT1")
        net = cell.nets[port]
        via1 = SKY130.vias["via1"]
        x0 = placement.bbox.x1 + LEAD_SPACE + LEAD_PITCH
        y0 = common.y1 + 600
        via = via1.box(x0 + LEAD // 2, y0 + SUPPLY_LEAD // 2)
        end = via.x1 + via1.lower_grow[0]
        router.wire(net, "metal1", Rect(ring.x1 - RING_BAND, y0, end, y0 + SUPPLY_LEAD))
        router.via(net, "via1", via)
        column = Rect(x0, via.y0 - via1.upper_grow[1], x0 + LEAD, plan.ch1[0])
        router.wire(net, "metal2", column)
        pins["ch1"].append(Pin(net, "metal2", Rect(x0, plan.ch1[0] - PIN_DEPTH, x0 + LEAD,
                                                   plan.ch1[0])))

    def _sink_leads(self, placement, pins, router, plan):
        """A via2 on each metal 3 pin of the sink capacitor and a metal 2 lead
        down its left side into ch2, the lowest pin nearest the cell."""
        cell = self.cells[SINK]
        via2 = SKY130.vias["via2"]
        found = [(rect, port) for port, shapes in placement.pins.items()
                 for layer, rect in shapes]
        for slot, (rect, port) in enumerate(sorted(found, key=lambda item: item[0].y0)):
            net = cell.nets[port]
            via = via2.box(rect.x0 + SINK_VIA, rect.cy)
            router.via(net, "via2", via)
            x0 = placement.bbox.x0 - LEAD_SPACE - slot * LEAD_PITCH - LEAD
            router.wire(net, "metal2", Rect(x0, rect.y0, via.x1, rect.y1))
            router.wire(net, "metal2", Rect(x0, plan.ch2[1], x0 + LEAD, rect.y1))
            pins["ch2"].append(Pin(net, "metal2", Rect(x0, plan.ch2[1], x0 + LEAD,
                                                       plan.ch2[1] + PIN_DEPTH)))

    def _straps(self, plan, placements, router):
        """Metal 1 from the VSS rail to the ring of every middle-row cell, up
        the left edge or a gap of the bottom row and across channel 1."""
        bottom = [plan.outlines[name] for name in ROWS[0]]
        columns = [0] + [(left.x1 + right.x0 - STRAP) // 2 // 5 * 5
                         for left, right in zip(bottom, bottom[1:])]
        jog = (plan.ch1[0] + plan.ch1[1] - STRAP) // 2 // 5 * 5
        for name in ROWS[1]:
            placement = placements.get(name)
            cell = self.cells[name]
            if placement is None or not cell.bands:
                continue
            band = min((placement.place(b) for b in cell.bands), key=lambda b: b.y0)
            target = min(max(band.cx - STRAP // 2, band.x0 + STRAP), band.x1 - 2 * STRAP)
            column = min(columns, key=lambda x: abs(x - target))
            columns.remove(column)
            if band.x0 + STRAP <= column <= band.x1 - 2 * STRAP:
                router.wire("VSS", "metal1", Rect(column, 0, column + STRAP, band.y1))
                continue
            x = band.x0 + STRAP if column < band.x0 else band.x1 - 2 * STRAP
            router.wire("VSS", "metal1", Rect(column, 0, column + STRAP, jog + STRAP))
            router.wire("VSS", "metal1", Rect(min(column, x), jog, max(column, x) + STRAP,
                                              jog + STRAP))
            router.wire("VSS", "metal1", Rect(x, jog, x + STRAP, band.y1))

    # ------------------------------------------------------------------
    # Nets across channels
    # ------------------------------------------------------------------

    def _connect(self, router, pins):
        counts = {name: {} for name in pins}
        for name, channel_pins in pins.items():
            for pin in channel_pins:
                counts[name][pin.net] = counts[name].get(pin.net, 0) + 1

        extra = {"ch1": {}, "ch2": {}}
        if "OUT" in counts["ch1"]:
            router.channels["ch1"].exit("OUT", "left")
            extra["ch1"]["OUT"] = 1
        if "INP" in counts["ch2"]:
            router.channels["ch2"].exit("INP", "left")
            extra["ch2"]["INP"] = 1
        for net in ("AUXP", "AUXN"):
            if net in counts["ch1"]:
                router.join(net, ["ch1"], to=0)
                extra["ch1"][net] = 1
        for net in sorted(set(counts["ch1"]) & set(counts["ch2"])):
            router.join(net, ["ch1", "ch2"])
            extra["ch1"][net] = extra["ch2"][net] = 1

        # nets whose other ends are not drawn yet stay out of the channels
        for name, channel_pins in pins.items():
            total = {net: count + extra[name].get(net, 0)
                     for net, count in counts[name].items()}
            lonely = sorted(net for net, count in total.items() if count < 2)
            self.unrouted.extend(f"{net} in {name}" for net in lonely)
            router.channels[name].add(*(pin for pin in channel_pins
                                        if pin.net not in lonely))


SIDE_PINS = {
    "input_pair":    {"GB": OpampLayout._input_pair_inn, "GA": OpampLayout._input_pair_inp},
    "aux_pair":      {"GA": OpampLayout._aux_pair_input, "GB": OpampLayout._aux_pair_input},
    "comp_switches": {"OUT1": OpampLayout._switches_common,
                      "VDD": OpampLayout._switches_supply},
}


def _free_spot(band, taken):
    """A piece of a band away from the pins already given on that side."""
    for x0 in range(band.x0 + BAND_MARGIN, band.x1 - BAND_MARGIN - BAND_PIECE, 100):
        piece = Rect(x0, band.y0, x0 + BAND_PIECE, band.y1)
        if all(piece.x1 + BAND_MARGIN <= rect.x0 or rect.x1 + BAND_MARGIN <= piece.x0
               for rect in taken):
            return piece
    raise OpampLayoutError(f"opamp: no free piece of the band at {band}")
