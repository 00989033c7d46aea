# ------------------------------------------------------------------------------
# resistor_array.py     common-centroid array of unit resistors
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect, nm
from ..magic import Layout
from ..spice import Subcircuit
from .guard_ring import GuardRing
from .parameters import counts, records, sizes

STUB_WIDTH  = 500      # dummy straps and ties
STUB        = 1000     # branch terminal up to its bus
BUS_SPACE   = 300      # metal 3 spacing between the strapped buses
BUS_MIN_UM  = 0.5
BUS_MAX_UM  = 3.0      # wider metal 2 and metal 3 need more spacing
VIA_INSET   = 60       # via areas inside their metal
VIA1_HALF   = 400      # via 1 area across a stub
VIA2_HALF   = 300      # via 2 area between two stubs


class ResistorArrayError(ValueError):
    pass


@dataclass(frozen=True)
class ResistorArray:
    """Unit resistors between one common net and one net for each group.

    groups holds (group, net, units); every unit runs from common to its
    group's net. Dummies sit at both ends with both terminals on the ring net.
    bus_widths gives the width in um of each group's bus, in the order of
    groups.
    """
    name: str
    groups: tuple
    common: str = "INN"
    ring_net: str = "VSS"
    width: float = 1.41
    length: float = 87.0
    dummies: int = 2
    pitch: float = 2.0
    bus_widths: tuple = ()

    def __post_init__(self):
        records(ResistorArrayError, self.name, self.groups, ("group", "net", "units"),
                "groups")
        counts(ResistorArrayError, self.name, [(f"units of group {group}", units)
                                               for group, _, units in self.groups])
        counts(ResistorArrayError, self.name, {"dummy units at each end": self.dummies})
        sizes(ResistorArrayError, self.name, {"width": self.width, "length": self.length,
                                              "pitch": self.pitch})
        if not isinstance(self.bus_widths, (tuple, list)):
            raise ResistorArrayError(f"{self.name}: bus_widths must be a tuple, not "
                                     f"{self.bus_widths!r}")
        sizes(ResistorArrayError, self.name, [(f"bus width {index + 1}", width)
                                              for index, width in enumerate(self.bus_widths)])

    def widths(self):
        """Bus width of every group in nm, the least width where none is given."""
        if not self.bus_widths:
            return [nm(BUS_MIN_UM)] * len(self.groups)
        return [nm(width) for width in self.bus_widths]

    def check(self, kit):
        device = kit.device("resistor")
        if not self.groups:
            raise ResistorArrayError(f"{self.name}: no groups")
        names = [group for group, _, _ in self.groups]
        if len(set(names)) != len(names):
            raise ResistorArrayError(f"{self.name}: a group is named twice")
        for group, net, units in self.groups:
            if not isinstance(units, int) or units <= 0:
                raise ResistorArrayError(f"{self.name}: group {group} needs a "
                                         f"positive whole number of units, not {units}")
            if net in (self.common, self.ring_net):
                raise ResistorArrayError(f"{self.name}: group {group} uses net {net}")
        if abs(self.width - kit.min_width_um[device]) > 1e-9:
            raise ResistorArrayError(f"{self.name}: {device} is drawn at "
                                     f"w = {kit.min_width_um[device]} um only, not {self.width}")
        if self.length < kit.min_length_um[device]:
            raise ResistorArrayError(f"{self.name}: length {self.length} um is below "
                                     f"the kit's {kit.min_length_um[device]} um")
        if self.dummies < 2:
            raise ResistorArrayError(f"{self.name}: at least two dummies are needed "
                                     f"at each end, not {self.dummies}")
        if self.pitch < self.width + 0.55:
            raise ResistorArrayError(f"{self.name}: pitch {self.pitch} um is too tight")
        singles = [group for group, _, units in self.groups if units == 1]
        if len(singles) != 1:
            raise ResistorArrayError(f"{self.name}: exactly one single-unit group "
                                     f"goes to the centre, found {len(singles)}")
        if self.bus_widths:
            if len(self.bus_widths) != len(self.groups):
                raise ResistorArrayError(f"{self.name}: {len(self.bus_widths)} bus widths "
                                         f"for {len(self.groups)} groups")
            for (group, _, _), width in zip(self.groups, self.bus_widths):
                if not BUS_MIN_UM - 1e-9 <= width <= BUS_MAX_UM + 1e-9:
                    raise ResistorArrayError(f"{self.name}: bus of {group} is {width} um "
                                             f"wide, not {BUS_MIN_UM} to {BUS_MAX_UM} um")
                if not kit.on_grid(width):
                    raise ResistorArrayError(f"{self.name}: bus width {width} um of "
                                             f"{group} is off the grid")
        return device

    # ------------------------------------------------------------------
    # Placement order
    # ------------------------------------------------------------------

    def order(self):
        """Group of each active slot, common centroid about the middle."""
        total = sum(units for _, _, units in self.groups)
        slots = [None] * total
        remaining = {group: units for group, _, units in self.groups}

        centre = next(group for group, _, units in self.groups if units == 1)
        slots[total // 2] = centre
        remaining[centre] = 0

        if total % 2 == 0:
            odd = [group for group, units in remaining.items() if units % 2]
            if len(odd) != 1:
                raise ResistorArrayError(f"{self.name}: an even array needs exactly "
                                         f"one more odd group, found {len(odd)}")
            slots[total // 2 - 1] = odd[0]
            remaining[odd[0]] -= 1
            pairs = [(total // 2 - 2 - k, total // 2 + 1 + k)
                     for k in range(total // 2 - 1)]
        else:
            if any(units % 2 for units in remaining.values()):
                raise ResistorArrayError(f"{self.name}: an odd array needs every "
                                         f"other group even")
            pairs = [(total // 2 - 1 - k, total // 2 + 1 + k)
                     for k in range(total // 2)]

        # spread each group's pairs evenly from the centre outwards
        wanted = {group: units // 2 for group, units in remaining.items()}
        given = {group: 0 for group in wanted}
        for index, (left, right) in enumerate(pairs):
            share = {group: wanted[group] * (index + 1) / len(pairs) - given[group]
                     for group in wanted if given[group] < wanted[group]}
            group = max(share, key=lambda g: (share[g], -wanted[g]))
            given[group] += 1
            slots[left] = slots[right] = group
        return slots

    # ------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------

    def params(self):
        return {"w": self.width, "l": self.length, "nx": 1, "guard": 0}

    def schematic(self, kit):
        device = self.check(kit)
        nets = {group: net for group, net, _ in self.groups}
        ports = [self.common] + [net for _, net, _ in self.groups] + [self.ring_net]
        circuit = Subcircuit(self.name, ports)
        count = {}
        for group in self.order():
            count[group] = count.get(group, 0) + 1
            circuit.device(f"R_{group}_{count[group]}", [self.common, nets[group],
                           self.ring_net], device, l=self.length)
        for index in range(2 * self.dummies):
            circuit.device(f"R_dummy_{index + 1}",
                           [self.ring_net, self.ring_net, self.ring_net],
                           device, l=self.length)
        return circuit

    def layout(self, kit, probe_dir):
        device = self.check(kit)
        params = self.params()
        shape = shape_of(probe(kit, [(device, params)], probe_dir), device, params)
        bottom, top = sorted(shape.terminals["resistor"], key=lambda r: r.y0)
        nets = {group: net for group, net, _ in self.groups}
        pitch = nm(self.pitch)

        layout = Layout(self.name, kit)
        order = self.order()
        columns = ["dummy"] * self.dummies + order + ["dummy"] * self.dummies
        for index, group in enumerate(columns):
            layout.device(f"R{index}", device, params, index * pitch, 0)

        first = self.dummies * pitch
        last = (self.dummies + len(order) - 1) * pitch

        # common net along the lower terminals, on metal 1 to 3
        common = Rect(first + bottom.x0, bottom.y0, last + bottom.x1, bottom.y1)
        for layer in ("metal1", "metal2", "metal3"):
            layout.paint(layer, common)
        for slot in range(len(order)):
            x = (self.dummies + slot) * pitch
            _via(layout, "via1", Rect(x - VIA1_HALF, common.y0, x + VIA1_HALF, common.y1))
            if slot + 1 < len(order):
                _via(layout, "via2", Rect(x + pitch // 2 - VIA2_HALF, common.y0,
                                          x + pitch // 2 + VIA2_HALF, common.y1))

        # one bus for each group over the upper terminals, metal 2 strapped
        # with metal 3
        bus_nets = [net for _, net, _ in self.groups]
        buses = {}
        y0 = top.y0 + 100
        for net, width in zip(bus_nets, self.widths()):
            buses[net] = Rect(first - STUB // 2, y0, last + STUB // 2, y0 + width)
            layout.paint("metal2", buses[net])
            layout.paint("metal3", buses[net])
            for slot in range(len(order) - 1):
                x = (self.dummies + slot) * pitch + pitch // 2
                _via(layout, "via2", Rect(x - VIA2_HALF, buses[net].y0,
                                          x + VIA2_HALF, buses[net].y1))
            y0 += width + BUS_SPACE
        for slot, group in enumerate(order):
            x = (self.dummies + slot) * pitch
            bus = buses[nets[group]]
            layout.paint("metal1", Rect(x - STUB // 2, top.y0, x + STUB // 2, bus.y1))
            _via(layout, "via1", Rect(x - VIA1_HALF, bus.y0, x + VIA1_HALF, bus.y1))

        # ring around units and buses
        top_edge = buses[bus_nets[-1]].y1
        inner = Rect(-pitch // 2, bottom.y0 - 500,
                     (len(columns) - 1) * pitch + pitch // 2, top_edge + 500)
        ring = GuardRing("p", inner, clearance=500)
        ring.draw(layout)
        left, right = ring.metal()[2], ring.metal()[3]

        # dummies: both ends to the ring
        for index in list(range(self.dummies)) + list(
                range(len(columns) - self.dummies, len(columns))):
            x = index * pitch
            layout.paint("metal1", Rect(x - STUB_WIDTH // 2, bottom.y0,
                                        x + STUB_WIDTH // 2, top.y1))
        left_tie = Rect(left.x0, -STUB_WIDTH // 2, (self.dummies - 1) * pitch
                        + STUB_WIDTH // 2, STUB_WIDTH // 2)
        right_tie = Rect((len(columns) - self.dummies) * pitch - STUB_WIDTH // 2,
                         -STUB_WIDTH // 2, right.x1, STUB_WIDTH // 2)
        layout.paint("metal1", left_tie)
        layout.paint("metal1", right_tie)

        # ports
        layout.port(self.ring_net, "metal1", ring.metal()[0])
        layout.port(self.common, "metal2", common)
        for net in bus_nets:
            bus = buses[net]
            layout.port(net, "metal2", Rect(bus.x1 - 1000, bus.y0, bus.x1, bus.y1))
        return layout


def _via(layout, layer, rect):
    """A via area inside its metal, which Magic fills with as many cuts as fit."""
    layout.paint(layer, rect.grow(0, -VIA_INSET))
