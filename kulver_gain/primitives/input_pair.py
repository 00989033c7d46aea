# ------------------------------------------------------------------------------
# input_pair.py     common-centroid NMOS differential pair
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect
from ..magic import Layout
from ..spice import Subcircuit
from .guard_ring import GuardRing
from .parameters import counts, sizes

VIA = 260
VIA_PATCH = 360        # metal 1 across a via1, as the kit's via1_draw leaves it
GAP = 400              # diffusion to diffusion between devices of a row
BUS = 600              # metal 2 buses and source bars
LINE = 400             # metal 2 gate lines and metal 1 jumps
SPACE = 300            # between neighbouring lines of the gate channel
JUMP_GAP = 400         # between the jumps at each side
CROSS = 700            # half span of a gate line crossover
BAR_GAP = 500          # rows to the source bars
TIE_OVERLAP = 200      # dummy ties over the ends of the dummy fingers
METAL_SPACE = 140      # metal 1 and metal 2 spacing
MIN_FINGER = 2.25      # three metal 2 buses must fit across each finger
MIN_LENGTH = 0.3       # shorter gates get their contacts on both sides in turn

# two rows, top then bottom; each side fills its share of every row
PLACEMENTS = {
    "quad": (("A", "B"), ("B", "A")),
    "abba": (("A", "B", "B", "A"), ("B", "A", "A", "B")),
}

SIDES = ("A", "B")


class InputPairError(ValueError):
    pass


@dataclass(frozen=True)
class InputPair:
    """Matched nfet_01v8 sides A and B on one source net, in two rows.

    fingers is the number of fingers of each side, dummies the number of
    dummy fingers at each end of both rows, with gate, source and drain on
    the ground net that also holds the p+ ring.
    """
    name: str
    finger_width: float = 5.0
    length: float = 1.0
    fingers: int = 32
    placement: str = "quad"
    dummies: int = 2
    source: str = "S"
    ground: str = "VSS"

    def __post_init__(self):
        sizes(InputPairError, self.name, {"finger_width": self.finger_width,
                                          "length": self.length})
        counts(InputPairError, self.name, {"fingers per side": self.fingers},
               wanted="a positive whole number that splits into sections of an even "
                      "number of fingers")
        counts(InputPairError, self.name, {"dummy fingers at each row end": self.dummies})

    def check(self, kit):
        device = kit.device("nmos")
        if self.placement not in PLACEMENTS:
            known = ", ".join(sorted(PLACEMENTS))
            raise InputPairError(f"{self.name}: placement '{self.placement}' is "
                                 f"not one of {known}")
        if self.finger_width < kit.min_width_um[device]:
            raise InputPairError(f"{self.name}: finger width {self.finger_width} um "
                                 f"is below the kit's {kit.min_width_um[device]} um")
        if self.finger_width < MIN_FINGER:
            raise InputPairError(f"{self.name}: finger width {self.finger_width} um "
                                 f"is below {MIN_FINGER} um, which three metal 2 "
                                 f"buses across each finger need")
        if self.length < kit.min_length_um[device]:
            raise InputPairError(f"{self.name}: length {self.length} um is below "
                                 f"the kit's {kit.min_length_um[device]} um")
        if self.length < MIN_LENGTH:
            raise InputPairError(f"{self.name}: length {self.length} um is below "
                                 f"{MIN_LENGTH} um, under which the kit's generator "
                                 f"puts gate contacts above and below in turn")
        for value in (self.finger_width, self.length):
            if not kit.on_grid(value):
                raise InputPairError(f"{self.name}: {value} um is off the grid")
        sections = self.sections_per_side()
        if (not isinstance(self.fingers, int) or self.fingers <= 0
                or self.fingers % (2 * sections)):
            raise InputPairError(f"{self.name}: {self.fingers} fingers per side do "
                                 f"not split into {sections} sections of an even "
                                 f"number of fingers ({self.placement} placement)")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise InputPairError(f"{self.name}: at least one dummy finger is needed "
                                 f"at each row end, not {self.dummies}")
        nets = self.ports()
        if len(set(nets)) != len(nets):
            raise InputPairError(f"{self.name}: a port is named twice")
        return device

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def rows(self):
        return PLACEMENTS[self.placement]

    def sections_per_side(self):
        return sum(row.count("A") for row in self.rows())

    def section_fingers(self):
        return self.fingers // self.sections_per_side()

    def ports(self):
        return ([f"D{side}" for side in SIDES] + [f"G{side}" for side in SIDES]
                + [self.source, self.ground])

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self, kit):
        device = self.check(kit)
        circuit = Subcircuit(self.name, self.ports())
        for side in SIDES:
            for index in range(self.fingers):
                circuit.device(f"M_{side}_{index + 1}",
                               [f"D{side}", f"G{side}", self.source, self.ground],
                               device, w=self.finger_width, l=self.length)
        ground = [self.ground] * 4
        for index in range(4 * self.dummies):
            circuit.device(f"M_dummy_{index + 1}", ground, device,
                           w=self.finger_width, l=self.length)
        return circuit

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def params(self, fingers, gates_on_top):
        return {"w": self.finger_width, "l": self.length, "nf": fingers, "guard": 0,
                "topc": int(gates_on_top), "botc": int(not gates_on_top)}

    def layout(self, kit, probe_dir):
        device = self.check(kit)
        rows = self.rows()
        count = len(rows[0])

        # top row contacts its gates below, bottom row above, both into one channel
        kinds = {row: {"section": self.params(self.section_fingers(), row == 1),
                       "dummy": self.params(self.dummies, row == 1)}
                 for row in (0, 1)}
        requests = [(device, params) for row in kinds.values() for params in row.values()]
        shapes = probe(kit, requests, probe_dir)
        shape = {row: {kind: shape_of(shapes, device, params)
                       for kind, params in kinds[row].items()} for row in kinds}
        for row in (0, 1):
            for kind, found in shape[row].items():
                stripes = found.terminals["diffusion"]
                if any((pad.y0 > stripes[0].y1) != (row == 1)
                       for pad in found.terminals["gate"]):
                    raise InputPairError(f"{self.name}: the kit's generator did not put "
                                         f"every gate contact of the {kind} on one side")

        layout = Layout(self.name, kit)

        # columns of one row, left dummy to right dummy
        section_width = shape[0]["section"].bbox.width
        dummy_width = shape[0]["dummy"].bbox.width
        narrowest = 2 * (CROSS + VIA_PATCH + METAL_SPACE) - GAP
        if section_width < narrowest:
            raise InputPairError(f"{self.name}: a section of {self.section_fingers()} "
                                 f"fingers is {section_width / 1000:g} um wide, below the "
                                 f"{narrowest / 1000:g} um that a gate line crossover needs")
        widths = [dummy_width] + [section_width] * count + [dummy_width]
        centres = []
        x = 0
        for width in widths:
            centres.append(x + width // 2)
            x += width + GAP
        right_edge = x - GAP

        # rows stacked about the gate channel
        pad_upper = shape[0]["section"].terminals["gate"][0]
        pad_lower = shape[1]["section"].terminals["gate"][0]
        upper_line = Rect(0, pad_upper.y0 - SPACE - LINE, 0, pad_upper.y0 - SPACE)
        lower_line = Rect(0, upper_line.y0 - SPACE - LINE, 0, upper_line.y0 - SPACE)
        lower_bar_y0 = lower_line.y0 - SPACE - pad_lower.height
        origin_y = (0, lower_bar_y0 - pad_lower.y0)

        placed = {}
        for row in (0, 1):
            kinds_in_row = ["dummy"] + ["section"] * count + ["dummy"]
            sides = [None] + list(rows[row]) + [None]
            for column, (kind, side, cx) in enumerate(zip(kinds_in_row, sides, centres)):
                layout.device(f"M_{row + 1}_{column}", device, kinds[row][kind],
                              cx, origin_y[row])
                found = shape[row][kind]
                placed[(row, column)] = (
                    side,
                    [r.moved(cx, origin_y[row]) for r in found.terminals["diffusion"]],
                    [r.moved(cx, origin_y[row]) for r in found.terminals["gate"]],
                    found.bbox.moved(cx, origin_y[row]))

        # jumps at each side, outside the dummies
        source_x = (-JUMP_GAP - LINE // 2, right_edge + JUMP_GAP + LINE // 2)
        drain_x = {"A": source_x[0] - LINE - JUMP_GAP, "B": source_x[1] + LINE + JUMP_GAP}

        # drain and source buses of each row, A's drain bus on top
        first_stripe = placed[(0, 1)][1][0]
        last_stripe = placed[(0, count)][1][-1]
        spans = {"A": (drain_x["A"] - LINE // 2, last_stripe.x1),
                 self.source: (source_x[0] - LINE // 2, source_x[1] + LINE // 2),
                 "B": (first_stripe.x0, drain_x["B"] + LINE // 2)}
        buses = {}
        for row in (0, 1):
            stripes = placed[(row, 1)][1]
            low, high = stripes[0].y0, stripes[0].y1
            levels = {"A": _grid(low + (high - low) * 5 // 6),
                      self.source: _grid(low + (high - low) // 2),
                      "B": _grid(low + (high - low) // 6)}
            for net, y in levels.items():
                x0, x1 = spans[net]
                bus = Rect(x0, y - BUS // 2, x1, y + BUS // 2)
                layout.paint("metal2", bus)
                buses[(row, net)] = bus
            for column in range(1, count + 1):
                side, stripes, _, _ = placed[(row, column)]
                for index, stripe in enumerate(stripes):
                    net = self.source if index % 2 == 0 else side
                    layout.call("sky130::via1_draw",
                                Rect.centred(stripe.cx, levels[net], VIA, VIA))

        # gate bars, each with a stub at its centre into the channel
        for row, line in ((0, upper_line), (1, lower_line)):
            for column in range(1, count + 1):
                _, _, pads, _ = placed[(row, column)]
                bar = Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1)
                layout.paint("metal1", bar)
                stub_x = centres[column]
                if row == 0:
                    stub = Rect(stub_x - VIA_PATCH // 2, line.cy - VIA // 2,
                                stub_x + VIA_PATCH // 2, bar.y1)
                else:
                    stub = Rect(stub_x - VIA_PATCH // 2, bar.y0,
                                stub_x + VIA_PATCH // 2, line.cy + VIA // 2)
                layout.paint("metal1", stub)
                layout.call("sky130::via1_draw", Rect.centred(stub_x, line.cy, VIA, VIA))

        # The upper channel line takes the gate of the top row's section above it
        # and the lower line that of the bottom row, so the two gate lines swap
        # levels wherever the column changes, and every stub has the same length.
        owners = [rows[0][column] for column in range(count)]
        bounds = [(centres[column + 1] - (section_width + GAP) // 2,
                   centres[column + 1] + (section_width + GAP) // 2)
                  for column in range(count)]
        bounds[0] = (first_stripe.x0, bounds[0][1])
        bounds[-1] = (bounds[-1][0], last_stripe.x1)
        line_rects = (upper_line, lower_line)
        gate_lines = {}
        for side in SIDES:
            runs = []
            for column in range(count):
                level = 0 if owners[column] == side else 1
                x0, x1 = bounds[column]
                if runs and runs[-1][0] == level:
                    runs[-1][2] = x1
                else:
                    runs.append([level, x0, x1])
            gate_lines[side] = runs

            for index, (level, x0, x1) in enumerate(runs):
                if index > 0:
                    x0 = x0 + CROSS - LINE // 2 if level == 1 else x0 - LINE // 2
                if index < len(runs) - 1:
                    x1 = x1 - CROSS + LINE // 2 if level == 0 else x1 + LINE // 2
                rect = line_rects[level]
                layout.paint("metal2", Rect(x0, rect.y0, x1, rect.y1))
            for level, _, middle in runs[:-1]:
                if level == 1:
                    layout.paint("metal2", Rect(middle - LINE // 2, lower_line.y0,
                                                middle + LINE // 2, upper_line.y1))
                    continue
                # down on metal 1, beneath the other line's metal 2 jog
                left, right = middle - CROSS, middle + CROSS
                layout.call("sky130::via1_draw", Rect.centred(left, upper_line.cy, VIA, VIA))
                layout.call("sky130::via1_draw", Rect.centred(right, lower_line.cy, VIA, VIA))
                layout.paint("metal1", Rect(left - VIA_PATCH // 2, lower_line.cy - VIA // 2,
                                            left + VIA_PATCH // 2, upper_line.cy + VIA // 2))
                layout.paint("metal1", Rect(left - VIA_PATCH // 2, lower_line.cy - VIA // 2,
                                            right + VIA_PATCH // 2, lower_line.cy + VIA // 2))

        # source bars above and below the rows, at the same distance, so that
        # the outer drain bus of each row has a source bar beside it
        top_y = _grid(placed[(0, 1)][3].y1 + BAR_GAP + BUS // 2)
        bottom_y = _grid(placed[(1, 1)][3].y0 - BAR_GAP - BUS // 2)
        source_bars = [Rect(source_x[0] - LINE // 2, y - BUS // 2,
                            source_x[1] + LINE // 2, y + BUS // 2)
                       for y in (top_y, bottom_y)]
        for bar in source_bars:
            layout.paint("metal2", bar)
        for jump_x in source_x:
            layout.paint("metal1", Rect(jump_x - LINE // 2, bottom_y - VIA_PATCH // 2,
                                        jump_x + LINE // 2, top_y + VIA_PATCH // 2))
            for y in (top_y, bottom_y, buses[(0, self.source)].cy,
                      buses[(1, self.source)].cy):
                layout.call("sky130::via1_draw", Rect.centred(jump_x, y, VIA, VIA))

        # Both drain jumps reach down to the lower of the bottom row's drain
        # buses, although one of them ends there unconnected, so that each side
        # sees the same jump beside its source jump.
        lowest = min((buses[(1, side)] for side in SIDES), key=lambda bus: bus.cy)
        for side in SIDES:
            jump_x = drain_x[side]
            layout.paint("metal1", Rect(jump_x - LINE // 2, lowest.cy - VIA_PATCH // 2,
                                        jump_x + LINE // 2, top_y + VIA_PATCH // 2))
            for y in (top_y, buses[(0, side)].cy, buses[(1, side)].cy):
                layout.call("sky130::via1_draw", Rect.centred(jump_x, y, VIA, VIA))

        # p+ ring around rows, jumps and bars
        inner = Rect(drain_x["A"] - LINE // 2, source_bars[1].y0,
                     drain_x["B"] + LINE // 2, source_bars[0].y1)
        ring = GuardRing("p", inner, clearance=SPACE)
        ring.draw(layout)
        bottom_band, top_band = ring.metal()[0], ring.metal()[1]
        outer = ring.outer

        # dummies: gates to their own fingers, fingers to the ring
        for row in (0, 1):
            for column in (0, count + 1):
                _, stripes, pads, _ = placed[(row, column)]
                low, high = stripes[0].y0, stripes[0].y1
                x0, x1 = stripes[0].x0, stripes[-1].x1
                if row == 0:
                    gate_tie = Rect(x0, pads[0].y0, x1, low + TIE_OVERLAP)
                    ring_tie = Rect(x0, high - TIE_OVERLAP, x1, top_band.y1)
                else:
                    gate_tie = Rect(x0, high - TIE_OVERLAP, x1, pads[0].y1)
                    ring_tie = Rect(x0, bottom_band.y0, x1, low + TIE_OVERLAP)
                layout.paint("metal1", gate_tie)
                layout.paint("metal1", ring_tie)

        # ports: drains at the top, gates at the sides, source at the bottom
        for side in SIDES:
            jump_x = drain_x[side]
            layout.port(f"D{side}", "metal2", Rect(jump_x - LINE // 2, top_y - BUS // 2,
                                                  jump_x + LINE // 2, outer.y1))
        for side, end in (("A", 0), ("B", -1)):
            level, x0, x1 = gate_lines[side][end]
            rect = line_rects[level]
            if end == 0:
                pin = Rect(outer.x0, rect.y0, x0 + LINE, rect.y1)
            else:
                pin = Rect(x1 - LINE, rect.y0, outer.x1, rect.y1)
            layout.port(f"G{side}", "metal2", pin)
        bottom_bar = source_bars[1]
        centre = _grid((bottom_bar.x0 + bottom_bar.x1) // 2)
        layout.port(self.source, "metal2", Rect(centre - BUS // 2, outer.y0,
                                                centre + BUS // 2, bottom_bar.y1))
        layout.port(self.ground, "metal1", top_band)
        return layout


def _grid(value):
    return value // 5 * 5
