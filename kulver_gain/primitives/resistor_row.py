# ------------------------------------------------------------------------------
# resistor_row.py     row of single resistors in a p+ ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect, nm
from ..magic import Layout
from ..spice import Subcircuit
from .device_row import NET, PIN, PIN_OUT, RAIL, RISER, _via, _whole
from .guard_ring import GuardRing
from .parameters import counts, records, sizes

PITCH      = 2000      # unit to unit
CLEARANCE  = 500       # units to the ring, and the ring's own clearance
LINE_SHIFT = 400       # metal 2 lines of the two terminals either side of a unit
STRAP      = 500       # metal 1 from a terminal to the ring
TERMINAL_VIA = 1000    # via box on a terminal, filled with as many cuts as fit


class ResistorRowError(ValueError):
    pass


@dataclass(frozen=True)
class ResistorRow:
    """res_high_po units side by side, bottom terminals in line.

    units holds (name, bottom net, top net, length in um). Each terminal on
    the ground net is strapped to the ring; every other net leaves on a
    metal 2 line to the top edge, apart from the nets in inner, which join
    neighbouring units of a chain on metal 1 and are no ports. Each row end
    carries dummies units the length of its end unit, with both terminals
    on ground.
    """
    name: str
    units: tuple
    dummies: int = 1
    port_order: tuple = ()
    ground: str = "VSS"
    width: float = 1.41
    inner: tuple = ()

    def __post_init__(self):
        records(ResistorRowError, self.name, self.units,
                ("name", "bottom net", "top net", "length"), "units")
        sizes(ResistorRowError, self.name, [(f"length of {unit}", length)
                                             for unit, _, _, length in self.units])
        sizes(ResistorRowError, self.name, {"width": self.width})
        counts(ResistorRowError, self.name, {"dummy units at each row end": self.dummies})

    def nets(self):
        found = []
        for _, bottom, top, _ in self.units:
            for net in (bottom, top):
                if net not in found:
                    found.append(net)
        if self.ground not in found:
            found.append(self.ground)
        return found

    def ports(self):
        if self.port_order:
            return list(self.port_order)
        return [net for net in self.nets() if net not in self.inner]

    def check(self, kit):
        model = kit.device("resistor")
        if not self.units:
            raise ResistorRowError(f"{self.name}: no units")
        for unit in self.units:
            if len(unit) != 4:
                raise ResistorRowError(f"{self.name}: unit {unit!r} is not "
                                       f"(name, bottom net, top net, length)")
        names = [unit[0] for unit in self.units]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ResistorRowError(f"{self.name}: unit {' '.join(repeated)} is named "
                                   f"more than once")
        if abs(self.width - kit.min_width_um[model]) > 1e-9:
            raise ResistorRowError(f"{self.name}: {model} is drawn at "
                                   f"w = {kit.min_width_um[model]} um only, not {self.width}")
        if not _whole(self.dummies) or self.dummies < 1:
            raise ResistorRowError(f"{self.name}: at least one dummy unit is needed at "
                                   f"each row end, not {self.dummies}")
        terminals = []
        for index, (name, bottom, top, length) in enumerate(self.units):
            for net in (bottom, top):
                if not isinstance(net, str) or not NET.match(net):
                    raise ResistorRowError(f"{self.name}: {name} has a bad net name "
                                           f"'{net}'")
            if bottom == top:
                raise ResistorRowError(f"{self.name}: {name} has both ends on {bottom}")
            if length < kit.min_length_um[model]:
                raise ResistorRowError(f"{self.name}: {name} length {length} um is below "
                                       f"the kit's {kit.min_length_um[model]} um")
            if not kit.on_grid(length):
                raise ResistorRowError(f"{self.name}: {name} length {length} um is off "
                                       f"the grid")
            # the generator draws the body about the unit's centre
            if nm(length) % (2 * kit.grid_nm):
                raise ResistorRowError(f"{self.name}: {name} length {length} um is not "
                                       f"a whole number of {2 * kit.grid_nm} nm steps")
            terminals += [(net, side, index, length)
                          for net, side in ((bottom, "bottom"), (top, "top"))
                          if net != self.ground]
        apart = sorted({net for net, side, index, length in terminals
                        if not self._joinable([t for t in terminals if t[0] == net])})
        if apart:
            raise ResistorRowError(f"{self.name}: net {' '.join(apart)} is on more than "
                                   f"one terminal, which the row does not wire together")

        # inner nets of a chain
        nets = self.nets()
        for net in self.inner:
            if net not in nets or net == self.ground:
                raise ResistorRowError(f"{self.name}: inner net {net} is not a signal "
                                       f"net of the units")
            if sum(1 for terminal in terminals if terminal[0] == net) < 2:
                raise ResistorRowError(f"{self.name}: inner net {net} is on fewer than "
                                       f"two terminals, so it would float")
        if len(set(self.inner)) != len(self.inner):
            raise ResistorRowError(f"{self.name}: an inner net is named twice")

        ports = self.ports()
        outer = [net for net in nets if net not in self.inner]
        if len(set(ports)) != len(ports) or set(ports) != set(outer):
            raise ResistorRowError(f"{self.name}: ports {' '.join(ports)} must be exactly "
                                   f"the nets {' '.join(outer)}")
        return model

    @staticmethod
    def _joinable(terminals):
        """Terminals of one net that a metal 1 strap can join: neighbouring
        units, all at the bottom or all at the top of units of one length."""
        sides = {side for _, side, _, _ in terminals}
        indices = sorted(index for _, _, index, _ in terminals)
        lengths = {length for _, side, _, length in terminals if side == "top"}
        return (len(sides) == 1 and indices == list(range(indices[0], indices[-1] + 1))
                and len(lengths) <= 1)

    def columns(self):
        """(name, bottom, top, length) of every unit from the left, dummies included."""
        ground = self.ground
        first, last = self.units[0][3], self.units[-1][3]
        return ([("dummy", ground, ground, first)] * self.dummies + list(self.units)
                + [("dummy", ground, ground, last)] * self.dummies)

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self, kit):
        model = self.check(kit)
        circuit = Subcircuit(self.name, self.ports())
        for name, bottom, top, length in self.units:
            circuit.device(name, [bottom, top, self.ground], model, l=length)
        for side, length in (("left", self.units[0][3]), ("right", self.units[-1][3])):
            for index in range(self.dummies):
                circuit.device(f"RD_{side}_{index + 1}", [self.ground] * 3, model,
                               l=length)
        return circuit

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def params(self, length):
        return {"w": self.width, "l": length, "nx": 1, "guard": 0}

    def layout(self, kit, probe_dir):
        model = self.check(kit)
        columns = self.columns()
        lengths = sorted({length for *_, length in columns})
        shapes = probe(kit, [(model, self.params(length)) for length in lengths],
                       probe_dir)
        layout = Layout(self.name, kit)

        # units with their bottom terminals in line at y = 0
        placed = []
        for index, (name, bottom, top, length) in enumerate(columns):
            shape = shape_of(shapes, model, self.params(length))
            low, high = sorted(shape.terminals["resistor"], key=lambda r: r.y0)
            x, y = index * PITCH, -low.y0
            layout.device(f"R{index}", model, self.params(length), x, y)
            placed.append((name, bottom, top, x, low.moved(x, y), high.moved(x, y)))

        tallest = max(high.y1 for *_, high in placed)
        inner = Rect(-PITCH // 2, -CLEARANCE, (len(columns) - 1) * PITCH + PITCH // 2,
                     tallest + CLEARANCE)
        ring = GuardRing("p", inner, clearance=CLEARANCE)
        ring.draw(layout)
        bottom_band, top_band = ring.metal()[0], ring.metal()[1]
        rail = Rect(ring.outer.x0, bottom_band.y1 - RAIL, ring.outer.x1, bottom_band.y1)
        layout.paint("metal1", rail)
        top_edge = ring.outer.y1 + PIN_OUT

        # terminals: ground to the ring, every other net up to the top edge
        pins = {}
        joined = {}
        for name, bottom, top, x, low, high in placed:
            if name == "dummy":
                layout.paint("metal1", Rect(x - STRAP // 2, bottom_band.y0,
                                            x + STRAP // 2, high.y1))
                continue
            for net, terminal, shift in ((bottom, low, -LINE_SHIFT), (top, high, LINE_SHIFT)):
                if net == self.ground:
                    if terminal is low:
                        strap = Rect(x - STRAP // 2, bottom_band.y0, x + STRAP // 2,
                                     terminal.y1)
                    else:
                        strap = Rect(x - STRAP // 2, terminal.y0, x + STRAP // 2,
                                     top_band.y1)
                    layout.paint("metal1", strap)
                    continue
                # a unit in parallel or in a chain with its left neighbour
                # joins it on metal 1
                if net in joined:
                    previous = joined[net]
                    layout.paint("metal1", Rect(previous.cx, max(previous.y0, terminal.y0),
                                                terminal.cx, min(previous.y1, terminal.y1)))
                    joined[net] = terminal
                    continue
                joined[net] = terminal
                if net in self.inner:
                    continue

                # the bottom terminal's line passes over the top terminal
                line_x = x + shift
                height = min(TERMINAL_VIA, terminal.height - 200)
                _via(layout, line_x, terminal.cy, height)
                line = Rect(line_x - RISER // 2, terminal.cy - height // 2 - 50,
                            line_x + RISER // 2, top_edge)
                layout.paint("metal2", line)
                pins[net] = Rect(line.x0, top_edge - PIN, line.x1, top_edge)

        for net in self.ports():
            if net == self.ground:
                layout.port(net, "metal1", rail)
            else:
                layout.port(net, "metal2", pins[net])
        return layout
