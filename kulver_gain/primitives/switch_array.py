# ------------------------------------------------------------------------------
# switch_array.py     binary-scaled arrays of parallel unit switches
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect
from ..magic import Layout
from ..spice import Subcircuit
from .guard_ring import CONTACT, GuardRing
from .parameters import counts, records, sizes

VIA = 260
VIA_PATCH = 360        # metal 1 across a via1, as the kit's via1_draw leaves it
STRAP = 300
BAR = 500
GROUP_GAP = 700
LINE = 300             # metal 2 lines between the rows
HALF_GAP = 150         # source and drain buses either side of the row's middle
HALF_BUS = 3000        # widest bus before the wide-metal spacing applies
VIA_INSET = 60         # via areas inside their bus
VIA2_HALF = 200        # via 2 area over a drain stripe, between the source vias

KINDS = ("pmos", "tgate")

# transmission gates
BUS_MARGIN = 30        # stripe beyond a bus, for the metal 1 overlap of its vias
BUS_SPACE = 140
BUS_HEIGHT = 2000      # tallest bus, below the 3 um of wide metal 2
CAP_STRAP = 400
LANE = 300             # left margin of a group to its strap and exit line
FEED = 400             # gate feed of the nfet row from the last stripe
JOINER = 500           # common-node joiner from the feed
GROUP_SPACE = 300
ROW_SPACE = 300        # nfet bars from the tap ring, and from the top rail
INVERTER_PITCH = 2000
DRIVER_SPACE = 400
EDGE = 600             # pins stand this far out of the rails
METAL_RAIL = CONTACT + 60

# two buses and their spacing over every finger
TGATE_MIN_FINGER_UM = (2 * (VIA + BUS_MARGIN) + BUS_SPACE) / 1000

# source and drain buses either side of the middle of every pmos finger
PMOS_MIN_FINGER_UM = 2 * (HALF_GAP + 2 * VIA_INSET + VIA) / 1000


class SwitchArrayError(ValueError):
    pass


@dataclass(frozen=True)
class SwitchArray:
    """Unit switches from each branch node to one common node.

    groups holds (group, node, units, control); control is an input that
    turns the group on when high, or "on" for a group that is always on.
    A pmos unit is one pfet_01v8 with its gate on the ground rail when on,
    driven through one inverter. A tgate unit is a pfet_01v8 of unit_width
    and an nfet_01v8 of unit_width_n in parallel, driven by two inverters
    in series (the first gives the pfet gates, the second the nfet gates).
    """
    name: str
    groups: tuple
    common: str = "VREF"
    supply: str = "VDD"
    ground: str = "VSS"
    unit_width: float = 16.0
    fingers: int = 2
    length: float = 0.15
    driver_p: float = 2.0
    driver_n: float = 1.0
    kind: str = "pmos"
    unit_width_n: float = 1.0

    def __post_init__(self):
        records(SwitchArrayError, self.name, self.groups,
                ("group", "node", "units", "control"), "groups")
        counts(SwitchArrayError, self.name, [(f"units of group {group}", units)
                                             for group, _, units, _ in self.groups])
        counts(SwitchArrayError, self.name, {"fingers": self.fingers})
        sizes(SwitchArrayError, self.name, {
            "unit_width": self.unit_width, "unit_width_n": self.unit_width_n,
            "length": self.length, "driver_p": self.driver_p, "driver_n": self.driver_n})

    def check(self, kit):
        pmos, nmos = kit.device("pmos"), kit.device("nmos")
        if self.kind not in KINDS:
            raise SwitchArrayError(f"{self.name}: unknown kind '{self.kind}', "
                                   f"not {' or '.join(KINDS)}")
        if not self.groups:
            raise SwitchArrayError(f"{self.name}: no groups")
        names = [group[0] for group in self.groups]
        nodes = [group[1] for group in self.groups]
        if len(set(names)) != len(names) or len(set(nodes)) != len(nodes):
            raise SwitchArrayError(f"{self.name}: a group or node is named twice")
        rails = {self.common, self.supply, self.ground}
        if len(rails) != 3:
            raise SwitchArrayError(f"{self.name}: common, supply and ground must "
                                   f"be three nets")
        for group, node, units, control in self.groups:
            if not isinstance(units, int) or units <= 0:
                raise SwitchArrayError(f"{self.name}: group {group} needs a positive "
                                       f"whole number of unit switches, not {units}")
            if not control:
                raise SwitchArrayError(f"{self.name}: group {group} has no control")
            if node in rails or control in rails | set(nodes):
                raise SwitchArrayError(f"{self.name}: group {group} uses a net "
                                       f"of another port")
        if len(set(self.inputs())) != len(self.inputs()):
            raise SwitchArrayError(f"{self.name}: two groups share a control input")
        if self.kind == "pmos":
            if not isinstance(self.fingers, int) or self.fingers <= 0 or self.fingers % 2:
                raise SwitchArrayError(f"{self.name}: fingers must be a positive even "
                                       f"number, not {self.fingers}")
        elif not isinstance(self.fingers, int) or self.fingers <= 0:
            raise SwitchArrayError(f"{self.name}: fingers must be a positive whole "
                                   f"number, not {self.fingers}")

        widths = [(pmos, self.unit_width / self.fingers)]
        if self.kind == "tgate":
            widths.append((nmos, self.unit_width_n / self.fingers))
        for device, finger in widths:
            if finger < kit.min_width_um[device]:
                raise SwitchArrayError(f"{self.name}: finger width {finger:g} um of "
                                       f"{device} is below the kit's "
                                       f"{kit.min_width_um[device]} um")
            if self.kind == "tgate" and finger < TGATE_MIN_FINGER_UM - 1e-9:
                raise SwitchArrayError(f"{self.name}: finger width {finger:g} um of "
                                       f"{device} is below {TGATE_MIN_FINGER_UM:g} um, "
                                       f"which its two buses need")
            if self.kind == "pmos" and finger < PMOS_MIN_FINGER_UM - 1e-9:
                raise SwitchArrayError(f"{self.name}: finger width {finger:g} um of "
                                       f"{device} is below {PMOS_MIN_FINGER_UM:g} um, "
                                       f"which its source and drain buses need")
        for device, width in ((pmos, self.driver_p), (nmos, self.driver_n)):
            if width < kit.min_width_um[device]:
                raise SwitchArrayError(f"{self.name}: width {width} um of {device} is "
                                       f"below the kit's {kit.min_width_um[device]} um")
        for device in (pmos, nmos) if self.kind == "tgate" else (pmos,):
            if self.length < kit.min_length_um[device]:
                raise SwitchArrayError(f"{self.name}: length {self.length} um is below "
                                       f"the kit's {kit.min_length_um[device]} um")
        values = [finger for _, finger in widths]
        for value in values + [self.driver_p, self.driver_n, self.length]:
            if not kit.on_grid(value):
                raise SwitchArrayError(f"{self.name}: {value:g} um is off the grid")
        return pmos, nmos

    def inputs(self):
        return [control for *_, control in self.groups if control != "on"]

    def ports(self):
        return ([node for _, node, _, _ in self.groups] + [self.common]
                + self.inputs() + [self.supply, self.ground])

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self, kit):
        pmos, nmos = self.check(kit)
        if self.kind == "tgate":
            return self._tgate_schematic(pmos, nmos)
        circuit = Subcircuit(self.name, self.ports())
        finger = self.unit_width / self.fingers
        for group, node, units, control in self.groups:
            gate = self.ground if control == "on" else f"{group}_gate"
            if control != "on":
                circuit.device(f"MP_{group}_driver", [gate, control, self.supply,
                               self.supply], pmos, w=self.driver_p, l=0.15)
                circuit.device(f"MN_{group}_driver", [gate, control, self.ground,
                               self.ground], nmos, w=self.driver_n, l=0.15)
            for unit in range(units):
                for index in range(self.fingers):
                    circuit.device(f"M_{group}_{unit + 1}_{index + 1}",
                                   [node, gate, self.common, self.supply],
                                   pmos, w=finger, l=self.length)
        return circuit

    def _tgate_schematic(self, pmos, nmos):
        circuit = Subcircuit(self.name, self.ports())
        finger_p = self.unit_width / self.fingers
        finger_n = self.unit_width_n / self.fingers
        for group, node, units, control in self.groups:
            if control == "on":
                gate_p, gate_n = self.ground, self.supply
            else:
                gate_p, gate_n = f"{group}_gate_p", f"{group}_gate_n"
                for stage, (output, source) in enumerate(((gate_p, control),
                                                          (gate_n, gate_p)), 1):
                    circuit.device(f"MP_{group}_driver_{stage}",
                                   [output, source, self.supply, self.supply],
                                   pmos, w=self.driver_p, l=0.15)
                    circuit.device(f"MN_{group}_driver_{stage}",
                                   [output, source, self.ground, self.ground],
                                   nmos, w=self.driver_n, l=0.15)
            for unit in range(units):
                for index in range(self.fingers):
                    suffix = f"{group}_{unit + 1}_{index + 1}"
                    circuit.device(f"MP_{suffix}", [node, gate_p, self.common,
                                   self.supply], pmos, w=finger_p, l=self.length)
                    circuit.device(f"MN_{suffix}", [node, gate_n, self.common,
                                   self.ground], nmos, w=finger_n, l=self.length)
        return circuit

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def layout(self, kit, probe_dir):
        if self.kind == "tgate":
            return self._tgate_layout(kit, probe_dir)
        pmos, nmos = self.check(kit)
        finger = self.unit_width / self.fingers
        switch = {group: {"w": finger, "l": self.length, "nf": units * self.fingers,
                          "guard": 0}
                  for group, _, units, _ in self.groups}
        drivers = Drivers(pmos, nmos, self.driver_p, self.driver_n)
        requests = [(pmos, params) for params in switch.values()] + drivers.requests()
        shapes = probe(kit, requests, probe_dir)
        drivers.read(shapes)
        layout = Layout(self.name, kit)

        # switch row
        x = 0
        placed = []
        for group, node, units, control in self.groups:
            shape = shape_of(shapes, pmos, switch[group])
            stripes = shape.terminals["diffusion"]
            left = -stripes[0].x0 + BAR + STRAP
            origin = x + left
            layout.device(f"M_{group}", pmos, switch[group], origin, 0)
            placed.append((group, node, control, origin, shape))
            x = origin + stripes[-1].x1 + GROUP_GAP

        first_stripe = placed[0][4].terminals["diffusion"][0]
        row_top = max(s.terminals["gate"][-1].y1 for *_, s in placed)
        row_bottom = min(s.terminals["gate"][0].y0 for *_, s in placed)
        source_bus = None
        drain_buses = {}
        gate_bars = {}
        for group, node, control, origin, shape in placed:
            stripes = [r.moved(origin, 0) for r in shape.terminals["diffusion"]]
            pads = [r.moved(origin, 0) for r in shape.terminals["gate"]]
            high, low = stripes[0].y1, stripes[0].y0

            # sources on the upper half, drains on the lower, one via area down
            # each stripe
            middle = (low + high) // 2
            source = Rect(stripes[0].x0, middle + HALF_GAP, stripes[-1].x1,
                          min(high, middle + HALF_GAP + HALF_BUS))
            drain = Rect(stripes[1].x0, max(low, middle - HALF_GAP - HALF_BUS),
                         stripes[-2].x1, middle - HALF_GAP)
            for index, stripe in enumerate(stripes):
                bus = source if index % 2 == 0 else drain
                _vias(layout, [stripe], (bus.y0 + VIA_INSET, bus.y1 - VIA_INSET))
            for stripe in stripes[1::2]:
                layout.paint("via2", Rect(stripe.cx - VIA2_HALF, source.y0 + VIA_INSET,
                                          stripe.cx + VIA2_HALF, source.y1 - VIA_INSET))
            source_bus = source if source_bus is None else source_bus.union(source)
            layout.paint("metal2", drain)
            drain_buses[node] = drain

            # gate bars above and below, joined by a strap on the left
            strap_x1 = stripes[0].x0 - BAR + 200
            strap_x0 = strap_x1 - STRAP
            _, gate_bars[group] = _gate_bars(layout, pads, 0, strap_x0, strap_x1)
        layout.paint("metal2", source_bus)

        # n-well ring of the switch row
        inner = Rect(placed[0][3] + first_stripe.x0 - BAR - STRAP, row_bottom - BAR,
                     x - GROUP_GAP, row_top)
        ring = GuardRing("n", inner, clearance=300)
        ring.draw(layout)
        supply_band = ring.metal()[0]

        # driver row below the ring
        drivers.place(supply_band)
        ground_metal = drivers.ground_rail(layout, inner.x0 - 300, inner.x1 + 300)
        drivers.well(layout, inner.x0 - 565, inner.x1 + 565)

        lines_bottom = ground_metal.y0 - 600
        for group, node, control, origin, shape in placed:
            bar = gate_bars[group]
            column = bar.x0 + STRAP // 2 + 700
            if control == "on":
                # gates of an always-on group go straight to the ground rail
                _tie_down(layout, column, bar, ground_metal)
                continue

            # inverter: pmos above nmos, output up to the gate bar on metal 2
            inverter = drivers.inverter(layout, f"MP_{group}", f"MN_{group}", column)
            inverter.input_line(layout, lines_bottom, control)
            inverter.output(layout, bar.y1)
            layout.call("sky130::via1_draw", Rect.centred(column, bar.cy, VIA, VIA))

        # common node on a metal 3 plate over the sources, up to the top edge
        plate = Rect(source_bus.x0, source_bus.y0, source_bus.x1, ring.outer.y1)

        # ports
        layout.port(self.supply, "metal1", supply_band)
        layout.port(self.ground, "metal1", ground_metal)
        layout.port(self.common, "metal3", plate)
        for node, bus in drain_buses.items():
            layout.port(node, "metal2", bus)
        return layout

    # ------------------------------------------------------------------
    # Layout of transmission gates
    # ------------------------------------------------------------------

    def _tgate_layout(self, kit, probe_dir):
        """pfet row in an n-well ring, nfet row above it, drivers below.

        Each row carries two buses over its fingers. The common node takes the
        outer ones: one pfet bus for the whole array, and an nfet bus for each
        group, joined to the pfet bus on the group's right. The group node
        takes the two inner buses, strapped together across the ring and led
        up to the top edge on the group's left.
        """
        pmos, nmos = self.check(kit)
        finger_p = self.unit_width / self.fingers
        finger_n = self.unit_width_n / self.fingers
        p_switch, n_switch = {}, {}
        for group, _, units, _ in self.groups:
            p_switch[group] = {"w": finger_p, "l": self.length,
                               "nf": units * self.fingers, "guard": 0}
            n_switch[group] = {"w": finger_n, "l": self.length,
                               "nf": units * self.fingers, "guard": 0}
        drivers = Drivers(pmos, nmos, self.driver_p, self.driver_n)
        requests = ([(pmos, params) for params in p_switch.values()]
                    + [(nmos, params) for params in n_switch.values()]
                    + drivers.requests())
        shapes = probe(kit, requests, probe_dir)
        drivers.read(shapes)
        layout = Layout(self.name, kit)

        # columns of each group
        columns = []
        cursor = 0
        driver_edge = None
        for group, node, units, control in self.groups:
            p_shape = shape_of(shapes, pmos, p_switch[group])
            n_shape = shape_of(shapes, nmos, n_switch[group])
            stripes = p_shape.terminals["diffusion"]
            if [(r.x0, r.x1) for r in stripes] != [
                    (r.x0, r.x1) for r in n_shape.terminals["diffusion"]]:
                raise SwitchArrayError(f"{self.name}: the fingers of the nfet and "
                                       f"pfet of group {group} do not line up")
            origin = cursor + 2 * LANE - stripes[0].x0
            feed = origin + stripes[-1].x1 + FEED
            if control != "on" and driver_edge is not None:
                shift = driver_edge + DRIVER_SPACE - (feed + drivers.left(INVERTER_PITCH))
                if shift > 0:
                    origin += _grid(shift + 4)
                    feed += _grid(shift + 4)
            column = _Column(group, node, control, origin, p_shape, n_shape, feed)
            columns.append(column)
            if control == "on":
                driver_edge = column.strap[0] + STRAP // 2 + 700 + VIA_PATCH // 2
            else:
                driver_edge = feed + drivers.right()
            cursor = column.joiner + LINE // 2 + GROUP_SPACE

        # rows, from the pfet row at y = 0 upwards
        p_low, p_high = columns[0].p_stripes[0].y0, columns[0].p_stripes[0].y1
        p_lower, p_upper = _buses(p_low, p_high)
        row_top = max(p.y1 for c in columns for p in c.p_pads)
        row_bottom = min(p.y0 for c in columns for p in c.p_pads)
        inner = Rect(min(c.left for c in columns), row_bottom - BAR,
                     columns[-1].feed + VIA_PATCH // 2, row_top)
        ring = GuardRing("n", inner, clearance=300)
        supply_band, top_band = ring.metal()[0], ring.metal()[1]

        n_bar_bottom = min(p.y1 for p in columns[0].n_pads) - BAR
        n_y = top_band.y1 + ROW_SPACE - n_bar_bottom
        n_low = columns[0].n_stripes[0].y0 + n_y
        n_high = columns[0].n_stripes[0].y1 + n_y
        n_lower, n_upper = _buses(n_low, n_high)
        n_top = max(p.y1 for c in columns for p in c.n_pads) + n_y
        top_y = n_top + ROW_SPACE + METAL_RAIL // 2
        top_edge = top_y + METAL_RAIL // 2 + EDGE

        # switches and their buses
        out_p = None
        out_n = {}
        cap_lines = {}
        for column in columns:
            group = column.group
            layout.device(f"MP_{group}", pmos, p_switch[group], column.origin, 0)
            layout.device(f"MN_{group}", nmos, n_switch[group], column.origin, n_y)
            p_stripes = [r.moved(column.origin, 0) for r in column.p_stripes]
            n_stripes = [r.moved(column.origin, n_y) for r in column.n_stripes]
            x0 = p_stripes[0].cx - VIA // 2 - BUS_MARGIN
            x1 = p_stripes[-1].cx + VIA // 2 + BUS_MARGIN
            _vias(layout, p_stripes[0::2], p_lower)
            _vias(layout, p_stripes[1::2], p_upper)
            _vias(layout, n_stripes[0::2], n_upper)
            _vias(layout, n_stripes[1::2], n_lower)
            bus = Rect(x0, p_lower[0], x1, p_lower[1])
            out_p = bus if out_p is None else out_p.union(bus)

            # group node: a bus in each row, strapped across the ring, out to the top
            # Straps rather than one plate: metal 2 wider than 3 um would need
            # 0.28 um to the common buses beside it.
            exit_x0 = column.strap[0]
            layout.paint("metal2", Rect(exit_x0, p_upper[0], x1, p_upper[1]))
            layout.paint("metal2", Rect(exit_x0, n_lower[0], x1, n_lower[1]))
            for stripe in p_stripes[1::2]:
                layout.paint("metal2", Rect(stripe.cx - CAP_STRAP // 2, p_upper[0],
                                            stripe.cx + CAP_STRAP // 2, n_lower[1]))
            cap_lines[column.node] = Rect(exit_x0, p_upper[0], exit_x0 + LINE, top_edge)
            layout.paint("metal2", cap_lines[column.node])

            # common node: nfet bus and its joiner to the pfet bus
            out_n[group] = Rect(x0, n_upper[0], column.joiner + LINE // 2, n_upper[1])
            layout.paint("metal2", out_n[group])
            layout.paint("metal2", Rect(column.joiner - LINE // 2, p_lower[0],
                                        column.joiner + LINE // 2, n_upper[1]))

            # gate bars and straps
            p_pads = [r.moved(column.origin, 0) for r in column.p_pads]
            n_pads = [r.moved(column.origin, n_y) for r in column.n_pads]
            p_reach = [column.feed - INVERTER_PITCH] if column.control != "on" else []
            _, column.p_bar = _gate_bars(layout, p_pads, 0, *column.strap,
                                         reach=p_reach)
            _, column.n_bar = _gate_bars(layout, n_pads, n_y, *column.strap,
                                         reach=[column.feed])

        # ring, tap rails, and the common bus out to the right edge
        ring.draw(layout)
        drivers.place(supply_band)
        leftmost = drivers.leftmost(columns, INVERTER_PITCH)
        left = min(ring.outer.x0, leftmost) - EDGE
        right = ring.outer.x1 + 300
        ground_metal = drivers.ground_rail(layout, left, right)
        drivers.well(layout, min(inner.x0, leftmost) - 565, inner.x1 + 565, cover=True)
        top_metal = _tap_rail(layout, left, right, top_y)
        layout.paint("metal1", Rect(ground_metal.x0, ground_metal.y0,
                                    ground_metal.x0 + LINE, top_metal.y1))
        out_p = Rect(out_p.x0, out_p.y0, right + EDGE, out_p.y1)
        layout.paint("metal2", out_p)

        # gate drive
        lines_bottom = ground_metal.y0 - EDGE
        input_pins = {}
        feed_low = p_lower[0] - BUS_SPACE - VIA_PATCH // 2
        feed_high = top_band.y0 - BUS_SPACE - VIA // 2
        for column in columns:
            feed = column.feed
            if column.control == "on":
                _tie_down(layout, column.strap[0] + STRAP // 2 + 700, column.p_bar,
                          ground_metal)
                layout.paint("metal1", Rect(feed - LINE // 2, top_band.y0,
                                            feed + LINE // 2, column.n_bar.y1))
                continue

            group = column.group
            first = drivers.inverter(layout, f"MP_{group}_1", f"MN_{group}_1",
                                     feed - INVERTER_PITCH)
            input_pins[column.control] = first.input_line(layout, lines_bottom)
            first.output(layout, column.p_bar.y1)
            layout.call("sky130::via1_draw",
                        Rect.centred(first.out_x, column.p_bar.cy, VIA, VIA))
            second = drivers.inverter(layout, f"MP_{group}_2", f"MN_{group}_2", feed)
            layout.paint("metal2", Rect(first.out_x - LINE // 2,
                                        first.middle - VIA_PATCH // 2, second.input_x,
                                        first.middle + VIA_PATCH // 2))
            second.output(layout, feed_low)

            # under the pfet bus on metal 1, over the ring on metal 2
            layout.call("sky130::via1_draw", Rect.centred(feed, feed_low, VIA, VIA))
            layout.paint("metal1", Rect(feed - LINE // 2, feed_low,
                                        feed + LINE // 2, feed_high))
            layout.call("sky130::via1_draw", Rect.centred(feed, feed_high, VIA, VIA))
            layout.paint("metal2", Rect(feed - LINE // 2, feed_high,
                                        feed + LINE // 2, column.n_bar.cy))
            layout.call("sky130::via1_draw",
                        Rect.centred(feed, column.n_bar.cy, VIA, VIA))

        # ports
        for column in columns:
            line = cap_lines[column.node]
            layout.port(column.node, "metal2", Rect(line.x0, top_edge - EDGE,
                                                    line.x1, top_edge))
        layout.port(self.common, "metal2", Rect(out_p.x1 - EDGE, out_p.y0,
                                                out_p.x1, out_p.y1))
        for net, pin in input_pins.items():
            layout.port(net, "metal2", pin)
        layout.port(self.supply, "metal1", supply_band)
        layout.port(self.ground, "metal1", ground_metal)
        return layout


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------


class Drivers:
    """Inverter row below an n-well ring: pfets in the ring's well, nfets
    above a p+ tap rail."""

    def __init__(self, pmos, nmos, width_p, width_n):
        self.pmos, self.nmos = pmos, nmos
        self.params_p = {"w": width_p, "l": 0.15, "nf": 1, "guard": 0,
                         "topc": 0, "botc": 1}
        self.params_n = {"w": width_n, "l": 0.15, "nf": 1, "guard": 0,
                         "topc": 1, "botc": 0}

    def requests(self):
        return [(self.pmos, self.params_p), (self.nmos, self.params_n)]

    def read(self, shapes):
        self.shape_p = shape_of(shapes, self.pmos, self.params_p)
        self.shape_n = shape_of(shapes, self.nmos, self.params_n)
        self.p_stripes = self.shape_p.terminals["diffusion"]
        self.n_stripes = self.shape_n.terminals["diffusion"]
        self.p_pad = self.shape_p.one("gate")
        self.n_pad = self.shape_n.one("gate")

    def place(self, supply_band):
        self.supply_band = supply_band
        self.p_y = supply_band.y0 - 600 - self.p_stripes[0].y1
        self.n_y = self.p_y + self.p_pad.y0 - 1100 - self.n_pad.y1
        self.ground_y = self.n_y + self.n_stripes[0].y0 - 700

    # extents of an inverter pair about the drain of the second
    def left(self, pitch):
        offset = -pitch - self.p_stripes[1].cx
        return min(offset + self.p_pad.x0 - 500 - VIA_PATCH // 2,
                   offset + self.shape_p.bbox.x0, offset + self.shape_n.bbox.x0)

    def right(self):
        offset = -self.p_stripes[1].cx
        return max(offset + self.shape_p.bbox.x1, offset + self.shape_n.bbox.x1,
                   VIA_PATCH // 2)

    def leftmost(self, columns, pitch):
        edges = [c.feed + self.left(pitch) for c in columns if c.control != "on"]
        return min(edges) if edges else columns[0].left

    def ground_rail(self, layout, x0, x1):
        self.ground_metal = _tap_rail(layout, x0, x1, self.ground_y)
        return self.ground_metal

    def well(self, layout, x0, x1, cover=False):
        well_bottom = self.p_y + self.p_stripes[0].y0 - 180 - 200
        if cover:
            # pfets closer than 1.27 um leave notches in the well below them
            well_bottom = min(well_bottom, self.p_y + self.shape_p.bbox.y0)
        layout.paint("nwell", Rect(x0, well_bottom, x1, self.supply_band.cy))

    def inverter(self, layout, name_p, name_n, column):
        """An inverter whose drains sit on column, with its supplies and gate."""
        cx = column - self.p_stripes[1].cx
        layout.device(name_p, self.pmos, self.params_p, cx, self.p_y)
        layout.device(name_n, self.nmos, self.params_n, cx, self.n_y)
        p_source, p_drain = (r.moved(cx, self.p_y) for r in self.p_stripes)
        n_source, n_drain = (r.moved(cx, self.n_y) for r in self.n_stripes)
        layout.paint("metal1", Rect(p_source.x0, p_source.y1, p_source.x1,
                                    self.supply_band.y1))
        layout.paint("metal1", Rect(n_source.x0, self.ground_metal.y0, n_source.x1,
                                    n_source.y0))
        pad_top = self.p_pad.moved(cx, self.p_y)
        pad_bottom = self.n_pad.moved(cx, self.n_y)
        layout.paint("metal1", Rect(pad_bottom.x0, pad_bottom.y0, pad_bottom.x1,
                                    pad_top.y1))
        middle = _grid((pad_top.y0 + pad_bottom.y1) // 2)
        input_x = pad_top.x0 - 500
        layout.paint("metal1", Rect(input_x - VIA_PATCH // 2, middle - VIA_PATCH // 2,
                                    pad_top.x1, middle + VIA_PATCH // 2))
        layout.call("sky130::via1_draw", Rect.centred(input_x, middle, VIA, VIA))
        return Inverter(input_x, middle, p_drain, n_drain)


@dataclass
class Inverter:
    input_x: int
    middle: int
    p_drain: Rect
    n_drain: Rect

    @property
    def out_x(self):
        return self.p_drain.cx

    def input_line(self, layout, bottom, net=None):
        line = Rect(self.input_x - LINE // 2, bottom, self.input_x + LINE // 2,
                    self.middle + VIA_PATCH // 2)
        layout.paint("metal2", line)
        pin = Rect(line.x0, bottom, line.x1, bottom + 600)
        if net:
            layout.port(net, "metal2", pin)
        return pin

    def output(self, layout, top):
        for stripe in (self.p_drain, self.n_drain):
            layout.call("sky130::via1_draw", Rect.centred(self.out_x, stripe.cy, VIA, VIA))
        layout.paint("metal2", Rect(self.out_x - LINE // 2, self.n_drain.cy - VIA_PATCH // 2,
                                    self.out_x + LINE // 2, top))


# ------------------------------------------------------------------------------
# Shared drawing
# ------------------------------------------------------------------------------

class _Column:
    """Horizontal places of one transmission-gate group."""

    def __init__(self, group, node, control, origin, p_shape, n_shape, feed):
        self.group, self.node, self.control = group, node, control
        self.origin = origin
        self.p_stripes = p_shape.terminals["diffusion"]
        self.n_stripes = n_shape.terminals["diffusion"]
        self.p_pads = p_shape.terminals["gate"]
        self.n_pads = n_shape.terminals["gate"]
        first = origin + self.p_stripes[0].x0
        self.strap = (first - 2 * LANE, first - LANE)
        self.feed = feed
        self.joiner = feed + JOINER
        self.left = self.strap[0]
        if control != "on":
            self.left = min(self.left, feed - INVERTER_PITCH - VIA_PATCH // 2)
        self.p_bar = self.n_bar = None


def _buses(low, high):
    """Lower and upper bus over stripes from low to high."""
    height = min((high - low - 2 * BUS_MARGIN - BUS_SPACE) // 2 // 5 * 5, BUS_HEIGHT)
    if height < VIA:
        raise SwitchArrayError(f"fingers of {(high - low) / 1000:g} um leave no room "
                               f"for two buses")
    lower = (low + BUS_MARGIN, low + BUS_MARGIN + height)
    upper = (high - BUS_MARGIN - height, high - BUS_MARGIN)
    return lower, upper


def _vias(layout, stripes, bus):
    # one tall via area a stripe, which Magic fills with as many cuts as fit
    for stripe in stripes:
        area = Rect(stripe.cx - VIA // 2, bus[0], stripe.cx + VIA // 2, bus[1])
        layout.paint("metal1", area.grow(0, BUS_MARGIN))
        layout.paint("via1", area)


def _gate_bars(layout, pads, centre, strap_x0, strap_x1, reach=()):
    """Bars over the top and bottom gate pads, joined by a strap on the left.

    The bottom bar is BAR tall and stretches out to every x in reach, for a
    via there.
    """
    top = [p for p in pads if p.y0 > centre]
    bottom = [p for p in pads if p.y0 < centre]
    top_bar = Rect(strap_x0, top[0].y0, top[-1].x1, top[0].y1)
    bar_x0 = min([strap_x0] + [x - VIA_PATCH // 2 for x in reach])
    bar_x1 = max([bottom[-1].x1] + [x + VIA_PATCH // 2 for x in reach])
    bottom_bar = Rect(bar_x0, bottom[0].y1 - BAR, bar_x1, bottom[0].y1)
    layout.paint("metal1", top_bar)
    layout.paint("metal1", bottom_bar)
    layout.paint("metal1", Rect(strap_x0, bottom_bar.y0, strap_x1, top_bar.y1))
    return top_bar, bottom_bar


def _tap_rail(layout, x0, x1, y):
    rail = Rect(x0, y - CONTACT // 2, x1, y + CONTACT // 2)
    layout.paint("psd", rail)
    layout.paint("li", rail)
    layout.paint("psc", rail.grow(-300, 0))
    layout.paint("viali", rail.grow(-300, 0))
    metal = rail.grow(0, 30).grow(60, 0)
    layout.paint("metal1", metal)
    return metal


def _tie_down(layout, column, bar, ground_metal):
    line = Rect(column - LINE // 2, ground_metal.y0, column + LINE // 2, bar.y1)
    layout.paint("metal2", line)
    layout.call("sky130::via1_draw", Rect.centred(column, bar.cy, VIA, VIA))
    layout.call("sky130::via1_draw", Rect.centred(column, ground_metal.cy, VIA, VIA))


def _grid(value):
    return value // 5 * 5
