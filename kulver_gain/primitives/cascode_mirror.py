# ------------------------------------------------------------------------------
# cascode_mirror.py     NMOS low-voltage cascoded current mirror
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect, nm
from ..magic import Layout, MagicError
from ..spice import Subcircuit
from .guard_ring import GuardRing
from .parameters import counts, sizes

VIA = 260
VIA_PATCH = 360        # metal 2 along a via1, as the kit's via1_draw leaves it
LANE = 400             # metal 2 lanes across the stripes
LANE_GAP = 300
RISER = 400            # metal 2 risers of A and B beyond the row ends
LINE = 300             # metal 2 port lines up to the top edge
PIN = 500
SPACE = 300
STRAP = 400
ROW_GAP = 400          # cascode stripes above the input strap
GROUP_GAP = 300        # diffusion gap between cascode groups
TIE = 300

# Below 0.26 um the kit's generator alternates the gate contacts of a
# multi-finger device between top and bottom, which the routing cannot take.
ALL_CONTACTS_UM = 0.26

LANES = {"bottom": 2, "cascode": 3}
INNER = ("A", "B")


class CascodeMirrorError(ValueError):
    pass


@dataclass(frozen=True)
class CascodeMirror:
    """Wide-swing NMOS mirror: MA and MB with gates on the input, cascodes
    MCA and MCB on the bias, and the input diode taken through MCA.

    Widths are per finger and finger counts per device. Each row end
    carries the given number of dummy fingers on the ground net.
    """
    name: str
    bottom_width: float = 2.5
    bottom_fingers: int = 4
    bottom_length: float = 2.0
    cascode_width: float = 5.0
    cascode_fingers: int = 4
    cascode_length: float = 0.5
    dummies: int = 1
    input: str = "IN"
    output: str = "OUT"
    bias: str = "VCN"
    ground: str = "VSS"

    def __post_init__(self):
        sizes(CascodeMirrorError, self.name, {
            "bottom_width": self.bottom_width, "bottom_length": self.bottom_length,
            "cascode_width": self.cascode_width, "cascode_length": self.cascode_length})
        counts(CascodeMirrorError, self.name, {
            "bottom fingers per device": self.bottom_fingers,
            "cascode fingers per device": self.cascode_fingers},
            wanted="a positive even number")
        counts(CascodeMirrorError, self.name, {"dummy fingers at each row end": self.dummies})

    def ports(self):
        return [self.input, self.output, self.bias, self.ground]

    def check(self, kit):
        device = kit.device("nmos")
        nets = self.ports() + list(INNER)
        if len(set(nets)) != len(nets):
            raise CascodeMirrorError(f"{self.name}: nets {' '.join(nets)} must all "
                                     f"differ")
        for row, fingers in (("bottom", self.bottom_fingers),
                             ("cascode", self.cascode_fingers)):
            if (not isinstance(fingers, int) or isinstance(fingers, bool)
                    or fingers <= 0 or fingers % 2):
                raise CascodeMirrorError(f"{self.name}: {row} fingers per device must "
                                         f"be a positive even number, not {fingers}")
        if (not isinstance(self.dummies, int) or isinstance(self.dummies, bool)
                or self.dummies < 1):
            raise CascodeMirrorError(f"{self.name}: at least one dummy finger is "
                                     f"needed at each row end, not {self.dummies}")
        for row, width, length in (("bottom", self.bottom_width, self.bottom_length),
                                   ("cascode", self.cascode_width, self.cascode_length)):
            if width < kit.min_width_um[device]:
                raise CascodeMirrorError(f"{self.name}: {row} finger width {width} um "
                                         f"is below the kit's {kit.min_width_um[device]} um")
            if length < kit.min_length_um[device]:
                raise CascodeMirrorError(f"{self.name}: {row} length {length} um is "
                                         f"below the kit's {kit.min_length_um[device]} um")
            for value in (width, length):
                if not kit.on_grid(value):
                    raise CascodeMirrorError(f"{self.name}: {row} size {value} um is "
                                             f"off the grid")
                # the generator draws w and l about the device centre, and
                # rounds an edge that falls on half a grid step
                if nm(value) % (2 * kit.grid_nm):
                    raise CascodeMirrorError(f"{self.name}: {row} size {value} um is "
                                             f"not a whole number of "
                                             f"{2 * kit.grid_nm} nm steps")
            if length < ALL_CONTACTS_UM:
                raise CascodeMirrorError(f"{self.name}: {row} length {length} um is "
                                         f"below {ALL_CONTACTS_UM} um, where the generator "
                                         f"alternates the gate contacts")
            lanes = LANES[row]
            needed = lanes * LANE + (lanes - 1) * LANE_GAP
            if nm(width) < needed:
                raise CascodeMirrorError(f"{self.name}: {row} finger width {width} um "
                                         f"cannot hold its {lanes} metal 2 lanes "
                                         f"(needs {needed / 1000} um)")
        return device

    def order(self):
        """Owner of each drain stripe of the bottom row, A B B A repeated."""
        return ["A" if index % 4 in (0, 3) else "B"
                for index in range(self.bottom_fingers)]

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self, kit):
        device = self.check(kit)
        circuit = Subcircuit(self.name, self.ports())
        bottom = {"w": self.bottom_width, "l": self.bottom_length}
        cascode = {"w": self.cascode_width, "l": self.cascode_length}
        ground = self.ground
        devices = (
            ("MA",  ["A", self.input, ground, ground],          bottom),
            ("MB",  ["B", self.input, ground, ground],          bottom),
            ("MCA", [self.input, self.bias, "A", ground],       cascode),
            ("MCB", [self.output, self.bias, "B", ground],      cascode),
        )
        fingers = {"MA": self.bottom_fingers, "MB": self.bottom_fingers,
                   "MCA": self.cascode_fingers, "MCB": self.cascode_fingers}
        for name, nodes, size in devices:
            for index in range(fingers[name]):
                circuit.device(f"{name}_{index + 1}", nodes, device, **size)
        for row, size in (("bottom", bottom), ("cascode", cascode)):
            for index in range(2 * self.dummies):
                circuit.device(f"MD_{row}_{index + 1}", [ground] * 4, device, **size)
        return circuit

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def layout(self, kit, probe_dir):
        device = self.check(kit)
        fingers, dummies = self.bottom_fingers, self.dummies
        common = {"guard": 0, "topc": 1, "botc": 0}
        pair = {"w": self.bottom_width, "l": self.bottom_length,
                "nf": 2 * fingers + 2 * dummies, **common}
        cascode = {"w": self.cascode_width, "l": self.cascode_length}
        half = {**cascode, "nf": self.cascode_fingers // 2, **common}
        dummy = {**cascode, "nf": dummies, **common}
        shapes = probe(kit, [(device, params) for params in (pair, half, dummy)], probe_dir)
        layout = Layout(self.name, kit)

        # bottom row: one device, drains in A B B A order, dummies at the ends
        pair_shape = shape_of(shapes, device, pair)
        layout.device("M_pair", device, pair, 0, 0)
        stripes = pair_shape.terminals["diffusion"]
        pads = pair_shape.terminals["gate"]
        if len(stripes) != pair["nf"] + 1 or len(pads) != pair["nf"]:
            raise MagicError(f"{self.name}: generator gave {len(stripes)} stripes and "
                             f"{len(pads)} gate pads for nf = {pair['nf']}")
        order = self.order()
        bottom_roles = []
        for index in range(len(stripes)):
            offset = index - dummies
            if 0 <= offset <= 2 * fingers and offset % 2:
                bottom_roles.append(order[offset // 2])
            else:
                bottom_roles.append(self.ground)
        active_pads = pads[dummies:dummies + 2 * fingers]
        dummy_pads = pads[:dummies], pads[dummies + 2 * fingers:]

        # cascode row: four equal diffusions in A B B A order, dummies outside
        groups = [("dummy", dummy), ("A", half), ("B", half), ("B", half), ("A", half),
                  ("dummy", dummy)]
        row_shapes = [shape_of(shapes, device, params) for _, params in groups]
        total = sum(shape.bbox.width for shape in row_shapes) + GROUP_GAP * (len(groups) - 1)
        pad_top = max(pad.y1 for pad in active_pads)
        strap_top = pad_top + SPACE + STRAP
        row_y = strap_top + ROW_GAP - min(s.terminals["diffusion"][0].y0 for s in row_shapes)
        x = _grid(-total // 2)
        placed = []
        for index, ((owner, params), shape) in enumerate(zip(groups, row_shapes)):
            origin = x - shape.bbox.x0
            layout.device(f"M_cascode_{index + 1}", device, params, origin, row_y)
            group_stripes = [r.moved(origin, row_y) for r in shape.terminals["diffusion"]]
            group_pads = [r.moved(origin, row_y) for r in shape.terminals["gate"]]
            # Drains take the group ends, counted from the row end so that the
            # halves mirror. A and B then sit between their own drains and see
            # the same neighbours, where sources at the ends would put A beside
            # the dummies and B beside A.
            drain, source = {"A": (self.input, "A"), "B": (self.output, "B"),
                             "dummy": (self.ground, self.ground)}[owner]
            count = len(group_stripes)
            roles = []
            for position in range(count):
                outward = position if index < len(groups) // 2 else count - 1 - position
                roles.append(drain if outward % 2 == 0 else source)
            placed.append((owner, group_stripes, group_pads, roles))
            x += shape.bbox.width + GROUP_GAP
        top_stripes = [s for _, group, _, _ in placed for s in group]
        top_roles = [r for *_, roles in placed for r in roles]
        top_pads = [p for owner, _, group, _ in placed if owner != "dummy" for p in group]

        # lanes across the stripes, A below B in both rows
        bottom_cy = stripes[0].cy
        top_cy = top_stripes[0].cy
        step = LANE + LANE_GAP
        lane_y = {
            ("bottom", "A"): bottom_cy - step // 2,
            ("bottom", "B"): bottom_cy + step // 2,
            ("cascode", "A"): top_cy - step,
            ("cascode", "B"): top_cy,
            ("cascode", self.output): top_cy + step,
        }

        # risers of A on the left and B on the right, mirrored
        left_edge = min(pair_shape.bbox.x0, top_stripes[0].x0)
        right_edge = max(pair_shape.bbox.x1, top_stripes[-1].x1)
        riser_a = (left_edge - SPACE - RISER, left_edge - SPACE)
        riser_b = (right_edge + SPACE, right_edge + SPACE + RISER)
        lane_x = {"A": (riser_a[0], riser_b[0] - LANE_GAP),
                  "B": (riser_a[1] + LANE_GAP, riser_b[1])}
        for row, row_stripes, roles in (("bottom", stripes, bottom_roles),
                                        ("cascode", top_stripes, top_roles)):
            for net in INNER:
                cy = lane_y[(row, net)]
                layout.paint("metal2", Rect(lane_x[net][0], cy - LANE // 2,
                                            lane_x[net][1], cy + LANE // 2))
                for stripe, role in zip(row_stripes, roles):
                    if role == net:
                        layout.call("sky130::via1_draw", Rect.centred(stripe.cx, cy, VIA, VIA))
        for net, (x0, x1) in (("A", riser_a), ("B", riser_b)):
            layout.paint("metal2", Rect(x0, lane_y[("bottom", net)] - LANE // 2,
                                        x1, lane_y[("cascode", net)] + LANE // 2))

        # input strap over the bottom gates, reached by the MCA drains
        drains_in = [s for s, role in zip(top_stripes, top_roles) if role == self.input]
        layout.paint("metal1", Rect(active_pads[0].x0, active_pads[0].y0,
                                    active_pads[-1].x1, strap_top))
        layout.paint("metal1", Rect(min(active_pads[0].x0, drains_in[0].x0),
                                    pad_top + SPACE,
                                    max(active_pads[-1].x1, drains_in[-1].x1), strap_top))
        for stripe in drains_in:
            layout.paint("metal1", Rect(stripe.x0, pad_top + SPACE, stripe.x1, stripe.y0))

        # output lane over the MCB drains
        drains_out = [s for s, role in zip(top_stripes, top_roles) if role == self.output]
        out_cy = lane_y[("cascode", self.output)]
        out_lane = Rect(drains_out[0].cx - LANE // 2, out_cy - LANE // 2,
                        drains_out[-1].cx + LANE // 2, out_cy + LANE // 2)
        layout.paint("metal2", out_lane)
        for stripe in drains_out:
            layout.call("sky130::via1_draw", Rect.centred(stripe.cx, out_cy, VIA, VIA))

        # cascode gate bar
        bias_bar = Rect(top_pads[0].x0, top_pads[0].y0, top_pads[-1].x1,
                        top_pads[0].y0 + STRAP)
        layout.paint("metal1", bias_bar)

        # ring around both rows and the risers
        inner = Rect(riser_a[0], pair_shape.bbox.y0, riser_b[1],
                     max(bias_bar.y1, max(s.bbox.y1 + row_y for s in row_shapes)))
        ring = GuardRing("p", inner, clearance=300)
        ring.draw(layout)
        bottom_band, top_band, left_band, right_band = ring.metal()

        # ground stripes of the bottom row down to the ring
        for stripe, role in zip(stripes, bottom_roles):
            if role == self.ground:
                layout.paint("metal1", Rect(stripe.x0, bottom_band.y0, stripe.x1, stripe.y0))

        # dummy gates and stripes out to the ring sides
        left_pads, right_pads = dummy_pads
        layout.paint("metal1", Rect(left_band.x0, left_pads[0].y0, left_pads[-1].x1,
                                    left_pads[0].y1))
        layout.paint("metal1", Rect(right_pads[0].x0, right_pads[0].y0, right_band.x1,
                                    right_pads[0].y1))
        for (owner, group_stripes, group_pads, _), band in ((placed[0], left_band),
                                                           (placed[-1], right_band)):
            x0 = min(band.x0, group_stripes[0].x0)
            x1 = max(band.x1, group_stripes[-1].x1)
            layout.paint("metal1", Rect(x0, group_pads[0].y0, x1, group_pads[0].y1))
            layout.paint("metal1", Rect(x0, out_cy - TIE // 2, x1, out_cy + TIE // 2))

        # port lines up to the top edge
        top = top_band.y1
        in_x = drains_in[0].cx
        layout.call("sky130::via1_draw", Rect.centred(in_x, out_cy, VIA, VIA))
        in_line = Rect(in_x - LINE // 2, out_cy - VIA_PATCH // 2, in_x + LINE // 2, top)
        out_x = _grid((drains_out[0].cx + drains_out[-1].cx) // 2)
        out_line = Rect(out_x - LINE // 2, out_lane.y0, out_x + LINE // 2, top)
        bias_x = drains_in[-1].cx
        layout.call("sky130::via1_draw", Rect.centred(bias_x, bias_bar.cy, VIA, VIA))
        bias_line = Rect(bias_x - LINE // 2, bias_bar.cy - VIA_PATCH // 2,
                         bias_x + LINE // 2, top)
        for line in (in_line, out_line, bias_line):
            layout.paint("metal2", line)

        # ports
        for net, line in ((self.input, in_line), (self.output, out_line),
                          (self.bias, bias_line)):
            layout.port(net, "metal2", Rect(line.x0, top - PIN, line.x1, top))
        layout.port(self.ground, "metal1", bottom_band)
        return layout


def _grid(value):
    return value // 5 * 5
