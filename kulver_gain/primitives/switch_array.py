# ------------------------------------------------------------------------------
# switch_array.py     binary-scaled arrays of parallel unit switches
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect, nm
from ..magic import Layout
from ..spice import Subcircuit
from .guard_ring import CONTACT, GuardRing

VIA = 260
VIA_PATCH = 360        # metal 1 across a via1, as the kit's via1_draw leaves it
STRAP = 300
BAR = 500
GROUP_GAP = 700
LINE = 300             # metal 2 lines between the rows


class SwitchArrayError(ValueError):
    pass


@dataclass(frozen=True)
class SwitchArray:
    """PMOS unit switches from each branch node to one common node.

    groups holds (group, node, units, control); control is an input that
    turns the group on when high, through one inverter, or "on" for a group
    whose gates sit on the ground rail.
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

    def check(self, kit):
        pmos, nmos = kit.device("pmos"), kit.device("nmos")
        if not self.groups:
            raise SwitchArrayError(f"{self.name}: no groups")
        names = [group[0] for group in self.groups]
        nodes = [group[1] for group in self.groups]
        if len(set(names)) != len(names) or len(set(nodes)) != len(nodes):
            raise SwitchArrayError(f"{self.name}: a group or node is named twice")
        for group, node, units, control in self.groups:
            if not isinstance(units, int) or units <= 0:
                raise SwitchArrayError(f"{self.name}: group {group} needs a positive "
                                       f"whole number of unit switches, not {units}")
            if not control:
                raise SwitchArrayError(f"{self.name}: group {group} has no control")
        if not isinstance(self.fingers, int) or self.fingers <= 0 or self.fingers % 2:
            raise SwitchArrayError(f"{self.name}: fingers must be a positive even "
                                   f"number, not {self.fingers}")
        finger = self.unit_width / self.fingers
        for device, width in ((pmos, finger), (pmos, self.driver_p), (nmos, self.driver_n)):
            if width < kit.min_width_um[device]:
                raise SwitchArrayError(f"{self.name}: width {width} um of {device} is "
                                       f"below the kit's {kit.min_width_um[device]} um")
        if self.length < kit.min_length_um[pmos]:
            raise SwitchArrayError(f"{self.name}: length {self.length} um is below "
                                   f"the kit's {kit.min_length_um[pmos]} um")
        for value in (finger, self.driver_p, self.driver_n, self.length):
            if not kit.on_grid(value):
                raise SwitchArrayError(f"{self.name}: {value} um is off the grid")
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

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def layout(self, kit, probe_dir):
        pmos, nmos = self.check(kit)
        finger = self.unit_width / self.fingers
        switch = {group: {"w": finger, "l": self.length, "nf": units * self.fingers,
                          "guard": 0}
                  for group, _, units, _ in self.groups}
        driver_p = {"w": self.driver_p, "l": 0.15, "nf": 1, "guard": 0,
                    "topc": 0, "botc": 1}
        driver_n = {"w": self.driver_n, "l": 0.15, "nf": 1, "guard": 0,
                    "topc": 1, "botc": 0}
        requests = [(pmos, params) for params in switch.values()]
        requests += [(pmos, driver_p), (nmos, driver_n)]
        shapes = probe(kit, requests, probe_dir)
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
            span = high - low

            # sources and drains on metal 2 buses
            source_y = [low + span * 5 // 8, low + span * 7 // 8]
            drain_y = [low + span * 1 // 8, low + span * 3 // 8]
            for index, stripe in enumerate(stripes):
                rows = source_y if index % 2 == 0 else drain_y
                for y in rows:
                    layout.call("sky130::via1_draw",
                                Rect.centred(stripe.cx, _grid(y), VIA, VIA))
            source = Rect(stripes[0].x0, _grid(source_y[0]) - VIA_PATCH // 2,
                          stripes[-1].x1, _grid(source_y[1]) + VIA_PATCH // 2)
            drain = Rect(stripes[1].x0, _grid(drain_y[0]) - VIA_PATCH // 2,
                         stripes[-2].x1, _grid(drain_y[1]) + VIA_PATCH // 2)
            source_bus = source if source_bus is None else source_bus.union(source)
            layout.paint("metal2", drain)
            drain_buses[node] = drain

            # gate bars above and below, joined by a strap on the left
            strap_x1 = stripes[0].x0 - BAR + 200
            strap_x0 = strap_x1 - STRAP
            top = [p for p in pads if p.y0 > 0]
            bottom = [p for p in pads if p.y0 < 0]
            top_bar = Rect(strap_x0, top[0].y0, top[-1].x1, top[0].y1)
            bottom_bar = Rect(strap_x0, bottom[0].y1 - BAR, bottom[-1].x1, bottom[0].y1)
            layout.paint("metal1", top_bar)
            layout.paint("metal1", bottom_bar)
            layout.paint("metal1", Rect(strap_x0, bottom_bar.y0, strap_x1, top_bar.y1))
            gate_bars[group] = bottom_bar
        layout.paint("metal2", source_bus)

        # n-well ring of the switch row
        inner = Rect(placed[0][3] + first_stripe.x0 - BAR - STRAP, row_bottom - BAR,
                     x - GROUP_GAP, row_top)
        ring = GuardRing("n", inner, clearance=300)
        ring.draw(layout)
        supply_band = ring.metal()[0]

        # driver row below the ring
        shape_p = shape_of(shapes, pmos, driver_p)
        shape_n = shape_of(shapes, nmos, driver_n)
        p_stripes = shape_p.terminals["diffusion"]
        n_stripes = shape_n.terminals["diffusion"]
        p_pad = shape_p.one("gate")
        n_pad = shape_n.one("gate")
        p_y = supply_band.y0 - 600 - p_stripes[0].y1
        n_y = p_y + p_pad.y0 - 1100 - n_pad.y1
        ground_y = n_y + n_stripes[0].y0 - 700
        ground = Rect(inner.x0 - 300, ground_y - CONTACT // 2,
                      inner.x1 + 300, ground_y + CONTACT // 2)
        layout.paint("psd", ground)
        layout.paint("li", ground)
        layout.paint("psc", ground.grow(-300, 0))
        layout.paint("viali", ground.grow(-300, 0))
        ground_metal = ground.grow(0, 30).grow(60, 0)
        layout.paint("metal1", ground_metal)
        well_bottom = p_y + p_stripes[0].y0 - 180 - 200
        well = Rect(inner.x0 - 565, well_bottom, inner.x1 + 565, supply_band.cy)
        layout.paint("nwell", well)

        lines_bottom = ground_metal.y0 - 600
        for group, node, control, origin, shape in placed:
            bar = gate_bars[group]
            column = bar.x0 + STRAP // 2 + 700
            if control == "on":
                # gates of an always-on group go straight to the ground rail
                line = Rect(column - LINE // 2, ground_metal.y0, column + LINE // 2, bar.y1)
                layout.paint("metal2", line)
                layout.call("sky130::via1_draw", Rect.centred(column, bar.cy, VIA, VIA))
                layout.call("sky130::via1_draw",
                            Rect.centred(column, ground_metal.cy, VIA, VIA))
                continue

            # inverter: pmos above nmos, output up to the gate bar on metal 2
            cx = column - p_stripes[1].cx
            layout.device(f"MP_{group}", pmos, driver_p, cx, p_y)
            layout.device(f"MN_{group}", nmos, driver_n, cx, n_y)
            p_source, p_drain = (r.moved(cx, p_y) for r in p_stripes)
            n_source, n_drain = (r.moved(cx, n_y) for r in n_stripes)
            layout.paint("metal1", Rect(p_source.x0, p_source.y1, p_source.x1,
                                        supply_band.y1))
            layout.paint("metal1", Rect(n_source.x0, ground_metal.y0, n_source.x1,
                                        n_source.y0))
            pad_top = p_pad.moved(cx, p_y)
            pad_bottom = n_pad.moved(cx, n_y)
            layout.paint("metal1", Rect(pad_bottom.x0, pad_bottom.y0, pad_bottom.x1,
                                        pad_top.y1))
            middle = _grid((pad_top.y0 + pad_bottom.y1) // 2)
            input_x = pad_top.x0 - 500
            layout.paint("metal1", Rect(input_x - VIA_PATCH // 2, middle - VIA_PATCH // 2,
                                        pad_top.x1, middle + VIA_PATCH // 2))
            layout.call("sky130::via1_draw", Rect.centred(input_x, middle, VIA, VIA))
            input_line = Rect(input_x - LINE // 2, lines_bottom, input_x + LINE // 2,
                              middle + VIA_PATCH // 2)
            layout.paint("metal2", input_line)
            layout.port(control, "metal2", Rect(input_line.x0, lines_bottom,
                                                input_line.x1, lines_bottom + 600))

            out_x = p_drain.cx
            for stripe in (p_drain, n_drain):
                layout.call("sky130::via1_draw", Rect.centred(out_x, stripe.cy, VIA, VIA))
            layout.paint("metal2", Rect(out_x - LINE // 2, n_drain.cy - VIA_PATCH // 2,
                                        out_x + LINE // 2, bar.y1))
            layout.call("sky130::via1_draw", Rect.centred(out_x, bar.cy, VIA, VIA))

        # ports
        layout.port(self.supply, "metal1", supply_band)
        layout.port(self.ground, "metal1", ground_metal)
        layout.port(self.common, "metal2", source_bus)
        for node, bus in drain_buses.items():
            layout.port(node, "metal2", bus)
        return layout


def _grid(value):
    return value // 5 * 5
