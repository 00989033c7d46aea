# ------------------------------------------------------------------------------
# cap_bank.py     MiM capacitor bank in a ringed common-centroid grid
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import GRID_NM, Rect, nm
from ..magic import Layout
from ..spice import Subcircuit
from .parameters import counts, is_count, records, sizes

TRACK           = 500    # metal 3 lines along each channel
TRACK_GAP       = 500
TRACK_CLEARANCE = 1400   # capm to a line, Magic asks 1.34 um to unrelated metal 3
DROP            = 500    # metal 4 from a top plate to its line
DROP_OFFSET     = 2500   # from the top plate centre, left below a channel, right above
DROP_INSET      = 100    # from the top plate edge on small units
BRIDGE          = 2000   # metal 4 joining dummies
OVERLAP         = 500
VIA             = 320
SPINE           = 600
SPINE_GAP       = 600
SPINE_CLEARANCE = 1000
PIN             = 1000
LINE_END        = 500

MIN_SPACING     = 1.2    # bottom plate to bottom plate, as in the generator's arrays
MAX_RING        = 3


class CapBankError(ValueError):
    pass


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class CapBank:
    """Square MiM units between one common net and one net for each group.

    groups holds (group, net, units). The common net is on every active
    unit's bottom plate (metal 3) and the group's net on its top plate (capm,
    via3 and metal 4). The active units fill a block of columns x rows in
    common-centroid order, any spare slot of the block holds a dummy, and
    `ring` rings of dummy units surround the block. Dummies have both plates
    on ring_net.
    """
    name: str
    groups: tuple
    columns: int
    rows: int
    common: str = "VOUT"
    ring_net: str = "VSS"
    side: float = 12.0
    ring: int = 1
    spacing: float = 1.2

    def __post_init__(self):
        records(CapBankError, self.name, self.groups, ("group", "net", "units"), "groups")
        for group, _, units in self.groups:
            if not is_count(units):
                raise CapBankError(f"{self.name}: group {group} needs a positive whole "
                                   f"number of units, not {units!r}")
        counts(CapBankError, self.name, {"columns": self.columns, "rows": self.rows})
        counts(CapBankError, self.name, {"ring": self.ring}, least=0)
        sizes(CapBankError, self.name, {"side": self.side, "spacing": self.spacing})

    def check(self, kit):
        device = kit.device("mim")
        if not self.groups:
            raise CapBankError(f"{self.name}: no groups")
        names = [group for group, _, _ in self.groups]
        nets = [net for _, net, _ in self.groups]
        if len(set(names)) != len(names):
            raise CapBankError(f"{self.name}: a group is named twice")
        if len(set(nets)) != len(nets):
            raise CapBankError(f"{self.name}: two groups share a net")
        if self.common == self.ring_net:
            raise CapBankError(f"{self.name}: common and ring net are both {self.common}")
        for group, net, units in self.groups:
            if not _whole(units) or units <= 0:
                raise CapBankError(f"{self.name}: group {group} needs a positive "
                                   f"whole number of units, not {units}")
            if net in (self.common, self.ring_net):
                raise CapBankError(f"{self.name}: group {group} uses net {net}")

        smallest, largest = kit.min_width_um[device], kit.max_width_um[device]
        if self.side < smallest:
            raise CapBankError(f"{self.name}: side {self.side} um is below the "
                               f"kit's {smallest} um")
        if self.side > largest:
            raise CapBankError(f"{self.name}: side {self.side} um is above the "
                               f"kit's {largest} um")
        # the generator centres the plate on the origin, so half the side
        # must be on the grid as well
        if not kit.on_grid(self.side / 2):
            raise CapBankError(f"{self.name}: side {self.side} um is off the "
                               f"{2 * kit.grid_nm} nm grid")
        if self.spacing < MIN_SPACING:
            raise CapBankError(f"{self.name}: spacing {self.spacing} um is below "
                               f"{MIN_SPACING} um")
        if not kit.on_grid(self.spacing):
            raise CapBankError(f"{self.name}: spacing {self.spacing} um is off the grid")

        for label, value in (("columns", self.columns), ("rows", self.rows)):
            if not _whole(value) or value <= 0:
                raise CapBankError(f"{self.name}: {label} must be a positive whole "
                                   f"number, not {value}")
        if not _whole(self.ring) or not 0 <= self.ring <= MAX_RING:
            raise CapBankError(f"{self.name}: ring must be a whole number from 0 "
                               f"to {MAX_RING}, not {self.ring}")
        total = sum(units for _, _, units in self.groups)
        slots = self.columns * self.rows
        if total > slots:
            raise CapBankError(f"{self.name}: {total} units do not fit a "
                               f"{self.columns} x {self.rows} block")
        if slots - total >= min(self.columns, self.rows):
            raise CapBankError(f"{self.name}: a {self.columns} x {self.rows} block "
                               f"leaves {slots - total} slots spare, take a smaller one")
        return device

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def placement(self):
        """Group of each slot of the active block, None for a spare slot."""
        columns, rows = self.columns, self.rows

        def mirror(cell):
            return (columns - 1 - cell[0], rows - 1 - cell[1])

        def distance(cell):
            return (2 * cell[0] - columns + 1) ** 2 + (2 * cell[1] - rows + 1) ** 2

        cells = sorted(((column, row) for row in range(rows) for column in range(columns)),
                       key=lambda cell: (distance(cell), cell[1], cell[0]))
        pairs = [(cell, mirror(cell)) for cell in cells
                 if (cell[1], cell[0]) < (mirror(cell)[1], mirror(cell)[0])]
        centre = [cell for cell in cells if cell == mirror(cell)]

        # spare slots and the odd unit of each group take the innermost slots
        spare = columns * rows - sum(units for _, _, units in self.groups)
        odd = [group for group, _, units in self.groups if units % 2]
        singles = [None] * spare + odd
        slots = {}
        if centre:
            single = odd[0] if odd else None
            singles.remove(single)
            slots[centre[0]] = single
        for index in range(0, len(singles), 2):
            low, high = pairs[index // 2]
            slots[low], slots[high] = singles[index], singles[index + 1]

        # from the centre outwards, each pair goes to the group whose units
        # lie farthest from it, ties to the group most behind its even share
        rest = pairs[len(singles) // 2:]
        wanted = {group: units // 2 for group, _, units in self.groups if units > 1}
        given = {group: 0 for group in wanted}
        for index, (low, high) in enumerate(rest):
            def crowding(group):
                return round(sum(1 / ((new[0] - old[0]) ** 2 + (new[1] - old[1]) ** 2)
                                 for new in (low, high)
                                 for old, name in slots.items() if name == group), 9)
            share = {group: wanted[group] * (index + 1) / len(rest) - given[group]
                     for group in wanted if given[group] < wanted[group]}
            group = min(share, key=lambda g: (crowding(g), -share[g], wanted[g]))
            given[group] += 1
            slots[low] = slots[high] = group
        return slots

    def grid(self):
        """Every unit of the bank from the bottom row up: (column, row, group).

        group is None for a dummy, and the active block starts at (ring, ring).
        """
        slots = self.placement()
        units = []
        for row in range(self.rows + 2 * self.ring):
            for column in range(self.columns + 2 * self.ring):
                cell = (column - self.ring, row - self.ring)
                units.append((column, row, slots.get(cell)))
        return units

    def channel_above(self, row):
        """Channel above a row of the whole grid, or None."""
        block_row = row - self.ring
        if 0 <= block_row < self.rows and block_row % 2 == 0:
            return block_row // 2
        return None

    def channel_nets(self):
        """Lines of each channel, bottom up."""
        slots = self.placement()
        dummies = self.ring > 0 or None in slots.values()
        by_size = sorted(self.groups, key=lambda group: -group[2])
        channels = []
        for index in range((self.rows + 1) // 2):
            near = {slots[(column, row)] for column in range(self.columns)
                    for row in (2 * index, 2 * index + 1) if row < self.rows}
            lines = [self.common]
            if dummies and (index == 0 or None in near):
                lines.append(self.ring_net)
            lines += [net for group, net, _ in by_size if group in near]
            channels.append(lines)
        return channels

    def ports(self):
        ports = [self.common] + [net for _, net, _ in self.groups]
        if self.ring > 0 or None in self.placement().values():
            ports.append(self.ring_net)
        return ports

    # ------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------

    def params(self):
        return {"w": self.side, "l": self.side}

    def schematic(self, kit):
        device = self.check(kit)
        circuit = Subcircuit(self.name, self.ports())
        units = self.grid()
        for group, net, _ in self.groups:
            members = [unit for unit in units if unit[2] == group]
            for index in range(len(members)):
                circuit.device(f"C_{group}_{index + 1}", [net, self.common], device,
                               w=self.side, l=self.side)
        dummies = [unit for unit in units if unit[2] is None]
        for index in range(len(dummies)):
            circuit.device(f"C_dummy_{index + 1}", [self.ring_net, self.ring_net],
                           device, w=self.side, l=self.side)
        return circuit

    def layout(self, kit, probe_dir):
        device = self.check(kit)
        params = self.params()
        shape = shape_of(probe(kit, [(device, params)], probe_dir), device, params)
        cap, top, bottom, plate = (shape.one(role) for role in
                                   ("capacitor", "top", "bottom", "plate"))
        nets = {group: net for group, net, _ in self.groups}
        channels = self.channel_nets()
        most_lines = max(len(lines) for lines in channels)
        channel_gap = (2 * TRACK_CLEARANCE + most_lines * TRACK
                       + (most_lines - 1) * TRACK_GAP)

        # unit origins
        pitch = plate.width + nm(self.spacing)
        height = self.rows + 2 * self.ring
        row_y = [0]
        for row in range(height - 1):
            if self.channel_above(row) is None:
                row_y.append(row_y[-1] + plate.height + nm(self.spacing))
            else:
                row_y.append(row_y[-1] + cap.height + channel_gap)

        layout = Layout(self.name, kit)
        units = self.grid()
        kinds = {}
        for column, row, group in units:
            layout.device(f"C{column}_{row}", device, params, column * pitch, row_y[row])
            kinds[(column, row)] = group

        def placed(rect, column, row):
            return rect.moved(column * pitch, row_y[row])

        # channel lines, bottom up in each channel
        lines = {}
        for row in range(height):
            index = self.channel_above(row)
            if index is None:
                continue
            base = row_y[row] + cap.y1 + TRACK_CLEARANCE
            for slot, net in enumerate(channels[index]):
                y0 = base + slot * (TRACK + TRACK_GAP)
                lines[(index, net)] = (y0, y0 + TRACK)
        vias = {key: [] for key in lines}

        def via(key, x):
            y0, y1 = lines[key]
            layout.call("sky130::via3_draw", Rect.centred(x, (y0 + y1) // 2, VIA, VIA))
            vias[key].append(x)

        # active units and spare slots: each plate drops to its line
        offset = min(DROP_OFFSET, (top.width - DROP) // 2 - DROP_INSET)
        offset -= offset % GRID_NM
        for column, row, group in units:
            block_row = row - self.ring
            if not (0 <= block_row < self.rows and 0 <= column - self.ring < self.columns):
                continue
            index = block_row // 2
            upward = block_row % 2 == 0
            plate_top = placed(top, column, row)
            plate_bottom = placed(bottom, column, row)
            x = plate_top.cx + (-offset if upward else offset)
            net = nets[group] if group else self.ring_net
            self._drop(layout, Rect(x - DROP // 2, plate_top.y0, x + DROP // 2,
                                    plate_top.y1), lines[(index, net)], upward)
            via((index, net), x)
            if group:
                self._drop(layout, plate_bottom, lines[(index, self.common)], upward)
                via((index, self.common), plate_bottom.cx)

        # dummies: top plate to own bottom plate and to each neighbouring dummy
        across = min(BRIDGE, top.height) // 2
        along = min(BRIDGE, top.width) // 2
        for column, row, group in units:
            if group is not None:
                continue
            plate_top = placed(top, column, row)
            plate_bottom = placed(bottom, column, row)
            middle = plate_top.cy
            layout.paint("metal4", Rect(plate_top.x1 - OVERLAP, middle - across,
                                        plate_bottom.x1, middle + across))
            if kinds.get((column + 1, row), "") is None:
                right = placed(top, column + 1, row)
                layout.paint("metal4", Rect(plate_bottom.x0, middle - across,
                                            right.x0 + OVERLAP, middle + across))
            if kinds.get((column, row + 1), "") is None:
                above = placed(top, column, row + 1)
                layout.paint("metal4", Rect(plate_top.cx - along, plate_top.y1 - OVERLAP,
                                            plate_top.cx + along, above.y0 + OVERLAP))
                index = self.channel_above(row)
                if index is not None and (index, self.ring_net) in lines:
                    via((index, self.ring_net), plate_top.cx)

        # spines join the lines of one net in several channels
        ports = self.ports()
        spread = [net for net in ports
                  if sum((index, net) in lines for index in range(len(channels))) > 1
                  and not (net == self.ring_net and self.ring > 0)]
        inner = min(plate.x0, top.x0) - SPINE_CLEARANCE
        for order, net in enumerate(spread):
            x1 = inner - (len(spread) - 1 - order) * (SPINE + SPINE_GAP)
            keys = [key for key in lines if key[1] == net]
            y0 = min(lines[key][0] for key in keys)
            y1 = max(lines[key][1] for key in keys)
            layout.paint("metal4", Rect(x1 - SPINE, y0, x1, y1))
            for key in keys:
                via(key, x1 - SPINE // 2)
        left = inner - len(spread) * (SPINE + SPINE_GAP) - PIN

        # lines run from the pins at the left edge to their last via
        for key, (y0, y1) in lines.items():
            right = max(vias[key]) + VIA // 2 + LINE_END
            layout.paint("metal3", Rect(left, y0, right, y1))

        # ports on the line ends at the left edge, first channel of each net
        for net in ports:
            index = min(index for index, name in lines if name == net)
            y0, y1 = lines[(index, net)]
            layout.port(net, "metal3", Rect(left, y0, left + PIN, y1))
        return layout

    @staticmethod
    def _drop(layout, terminal, line, upward):
        """Metal 4 from a plate's terminal across the channel to its line."""
        y0, y1 = line
        if upward:
            rect = Rect(terminal.x0, terminal.y1 - OVERLAP, terminal.x1, y1)
        else:
            rect = Rect(terminal.x0, y0, terminal.x1, terminal.y0 + OVERLAP)
        layout.paint("metal4", rect)
