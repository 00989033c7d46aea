# ------------------------------------------------------------------------------
# device_row.py     rows of MOS devices in a guard ring
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

from ..devices import probe, shape_of
from ..geometry import Rect, nm
from ..magic import Layout, MagicError
from ..route import SKY130
from ..spice import Subcircuit
from .cascode_mirror import ALL_CONTACTS_UM
from .guard_ring import CONTACT, CORNER_GAP, LAYERS, GuardRing
from .parameters import counts, is_count, records, sizes
from .switch_array import VIA, VIA_PATCH, _grid

GAP          = 400     # between the generator boxes of a row
BUS          = 400     # metal 2 buses along the rows
RAIL_BUS     = 800
BUS_SPACE    = 300
ZONE_GAP     = 400     # device boxes to the nearest bus
RISER        = 300     # metal 1 risers in the side channels, metal 2 pin lines
RISER_PITCH  = 700
CHANNEL_GAP  = 500     # row ends to the nearest riser
TURN_GAP     = 500     # outermost bus to the via where a riser turns to metal 2
TAP_SPACE    = 300     # tap strip between rows to the buses beside it
TIE_OVERLAP  = 200     # dummy gate tie over the ends of its own stripes
RAIL         = 1000    # metal 1 rail along the bottom edge
PIN          = 500
PIN_OUT      = 400     # pins stand this far out of the ring

KINDS = ("nmos", "pmos")
RING = {"nmos": "p", "pmos": "n"}
NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class DeviceRowError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    """One device of a row: fingers of width x length, um."""
    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self):
        sizes(DeviceRowError, self.name, {"width": self.width, "length": self.length})
        if not is_count(self.fingers):
            raise DeviceRowError(f"{self.name} needs a positive whole number of fingers, "
                                 f"not {self.fingers!r}")


@dataclass(frozen=True)
class _Segment:
    device: Mos
    fingers: int
    dummy: bool


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class DeviceRow:
    """Devices of one kind in rows, each row a sequence of segments.

    rows holds one tuple of (device, fingers) segments for each row, bottom
    row first; an empty rows puts every device whole in one row. Each segment
    is one diffusion of the generator. Every row end carries dummies fingers
    the size of its end segment, on the rail (ground for nmos, supply for
    pmos), which also holds the ring and the bodies. Signal pins stand on
    metal 2 at the top edge, or the bottom edge for the nets in bottom.
    Each signal net rises in a channel at a row end, on the left for the
    nets in left, or shared out by where the net's fingers lie.
    """
    name: str
    kind: str
    devices: tuple
    rows: tuple = ()
    dummies: int = 1
    port_order: tuple = ()
    bottom: tuple = ()
    left: tuple = ()
    supply: str = "VDD"
    ground: str = "VSS"

    def __post_init__(self):
        if not isinstance(self.devices, (tuple, list)):
            raise DeviceRowError(f"{self.name}: devices must be a tuple, not "
                                 f"{self.devices!r}")
        for device in self.devices:
            if not isinstance(device, Mos):
                raise DeviceRowError(f"{self.name}: device {device!r} is not a Mos")
        counts(DeviceRowError, self.name, {"dummy fingers at each row end": self.dummies})
        if not isinstance(self.rows, (tuple, list)):
            raise DeviceRowError(f"{self.name}: rows must be a tuple, not {self.rows!r}")
        for index, row in enumerate(self.rows):
            records(DeviceRowError, self.name, row, ("device", "fingers"), f"row {index + 1}")
            for name, fingers in row:
                if not is_count(fingers):
                    raise DeviceRowError(f"{self.name}: row {index + 1} gives {name} "
                                         f"{fingers!r} fingers, not a positive whole number")

    # ------------------------------------------------------------------
    # Parameters
    # ------------------------------------------------------------------

    def rail(self):
        return self.ground if self.kind == "nmos" else self.supply

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        if self.rail() not in found:
            found.append(self.rail())
        return found

    def ports(self):
        return list(self.port_order) if self.port_order else self.nets()

    def segments(self):
        by_name = {device.name: device for device in self.devices}
        if not self.rows:
            return [[(device, device.fingers) for device in self.devices]]
        return [[(by_name[name], fingers) for name, fingers in row] for row in self.rows]

    def check(self, kit):
        if self.kind not in KINDS:
            raise DeviceRowError(f"{self.name}: unknown kind '{self.kind}', not "
                                 f"{' or '.join(KINDS)}")
        model = kit.device(self.kind)
        if not self.devices:
            raise DeviceRowError(f"{self.name}: no devices")
        names = [device.name for device in self.devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise DeviceRowError(f"{self.name}: device {' '.join(repeated)} is named "
                                 f"more than once")
        if self.supply == self.ground:
            raise DeviceRowError(f"{self.name}: supply and ground are both "
                                 f"{self.supply}")
        if not _whole(self.dummies) or self.dummies < 1:
            raise DeviceRowError(f"{self.name}: at least one dummy finger is needed "
                                 f"at each row end, not {self.dummies}")
        rail = self.rail()
        for device in self.devices:
            self._check_device(kit, model, device, rail)
        self._check_rows()
        self._check_short_groups()

        nets = self.nets()
        ports = self.ports()
        if len(set(ports)) != len(ports):
            raise DeviceRowError(f"{self.name}: a port is named twice")
        if set(ports) != set(nets):
            missing = [net for net in nets if net not in ports]
            extra = [port for port in ports if port not in nets]
            raise DeviceRowError(f"{self.name}: ports must be exactly the nets of the "
                                 f"devices and the rail (missing: {' '.join(missing) or '-'}, "
                                 f"not used: {' '.join(extra) or '-'})")
        for field, chosen in (("bottom pin", self.bottom), ("left riser", self.left)):
            for net in chosen:
                if net not in nets or net == rail:
                    raise DeviceRowError(f"{self.name}: {field} {net} is not a signal "
                                         f"net of the row")
        return model

    def _check_device(self, kit, model, device, rail):
        label = f"{self.name}: {device.name}"
        for net in (device.drain, device.gate, device.source):
            if not isinstance(net, str) or not NET.match(net):
                raise DeviceRowError(f"{label} has a bad net name '{net}'")
        if not _whole(device.fingers) or device.fingers <= 0:
            raise DeviceRowError(f"{label} needs a positive whole number of fingers, "
                                 f"not {device.fingers}")
        if device.width < kit.min_width_um[model]:
            raise DeviceRowError(f"{label} width {device.width} um is below the kit's "
                                 f"{kit.min_width_um[model]} um")
        if device.length < kit.min_length_um[model]:
            raise DeviceRowError(f"{label} length {device.length} um is below the "
                                 f"kit's {kit.min_length_um[model]} um")
        for value in (device.width, device.length):
            if not kit.on_grid(value):
                raise DeviceRowError(f"{label} size {value} um is off the grid")
            # the generator draws w and l about the device centre
            if nm(value) % (2 * kit.grid_nm):
                raise DeviceRowError(f"{label} size {value} um is not a whole number "
                                     f"of {2 * kit.grid_nm} nm steps")
        if device.drain == device.source:
            raise DeviceRowError(f"{label} has drain and source both on {device.drain}")
        if device.drain == rail and device.gate == rail:
            raise DeviceRowError(f"{label} has gate and drain on the rail {rail}, "
                                 f"which makes it a dummy")

    def _check_rows(self):
        known = {device.name: device for device in self.devices}
        used = {name: 0 for name in known}
        for index, row in enumerate(self.rows):
            if not row:
                raise DeviceRowError(f"{self.name}: row {index + 1} is empty")
            for segment in row:
                if len(segment) != 2:
                    raise DeviceRowError(f"{self.name}: row {index + 1} holds "
                                         f"{segment!r}, not (device, fingers)")
                name, fingers = segment
                if name not in known:
                    raise DeviceRowError(f"{self.name}: row {index + 1} names unknown "
                                         f"device {name}")
                if not _whole(fingers) or fingers <= 0:
                    raise DeviceRowError(f"{self.name}: row {index + 1} gives {name} "
                                         f"{fingers} fingers, not a positive whole number")
                used[name] += fingers
        if self.rows:
            for name, device in known.items():
                if used[name] != device.fingers:
                    raise DeviceRowError(f"{self.name}: the rows give {name} "
                                         f"{used[name]} fingers, the device has "
                                         f"{device.fingers}")

    def _check_short_groups(self):
        # Below ALL_CONTACTS_UM the generator alternates the gate contacts of
        # a multi-finger device between top and bottom, so a short device is
        # drawn as groups of one finger, dummies included.
        for index, row in enumerate(self.placement()):
            for position, segment in enumerate(row):
                if segment.device.length >= ALL_CONTACTS_UM or segment.fingers == 1:
                    continue
                if segment.dummy:
                    neighbour = row[1 if position == 0 else -2].device.name
                    what = f"the {segment.fingers} dummy fingers beside {neighbour}"
                else:
                    what = f"a group of {segment.fingers} fingers of {segment.device.name}"
                raise DeviceRowError(f"{self.name}: row {index + 1} has {what} at length "
                                     f"{segment.device.length} um, and below "
                                     f"{ALL_CONTACTS_UM} um only one-finger groups can be "
                                     f"drawn, because the generator alternates the gate "
                                     f"contacts of a multi-finger device")

    def placement(self):
        """Segments of every row, dummies included, bottom row first."""
        rail = self.rail()
        placed = []
        for row in self.segments():
            ends = []
            for device, _ in (row[0], row[-1]):
                ends.append(_Segment(Mos("dummy", rail, rail, rail, device.width,
                                         device.length, self.dummies),
                                     self.dummies, True))
            placed.append([ends[0]] + [_Segment(device, fingers, False)
                                       for device, fingers in row] + [ends[1]])
        return placed

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self, kit):
        model = self.check(kit)
        rail = self.rail()
        circuit = Subcircuit(self.name, self.ports())
        for device in self.devices:
            for finger in range(device.fingers):
                name = device.name if device.fingers == 1 else f"{device.name}_{finger + 1}"
                circuit.device(name, [device.drain, device.gate, device.source, rail],
                               model, w=device.width, l=device.length)
        for row, segments in enumerate(self.segments(), 1):
            for side, (device, _) in (("left", segments[0]), ("right", segments[-1])):
                for index in range(self.dummies):
                    circuit.device(f"MD_{row}_{side}_{index + 1}", [rail] * 4, model,
                                   w=device.width, l=device.length)
        return circuit

    # ------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------

    def params(self, segment):
        return {"w": segment.device.width, "l": segment.device.length,
                "nf": segment.fingers, "guard": 0, "topc": 0, "botc": 1}

    def layout(self, kit, probe_dir):
        model = self.check(kit)
        rail = self.rail()
        ports = self.ports()
        rows = self.placement()
        requests = []
        for row in rows:
            for segment in row:
                if (model, self.params(segment)) not in requests:
                    requests.append((model, self.params(segment)))
        shapes = probe(kit, requests, probe_dir)
        for _, params in requests:
            found = shape_of(shapes, model, params)
            stripes, pads = found.terminals["diffusion"], found.terminals.get("gate", [])
            if len(stripes) != params["nf"] + 1 or len(pads) != params["nf"]:
                raise MagicError(f"{self.name}: generator gave {len(stripes)} stripes and "
                                 f"{len(pads)} gate pads for nf = {params['nf']}")
            if any(pad.y1 > stripes[0].y0 for pad in pads):
                raise DeviceRowError(f"{self.name}: the generator did not put every gate "
                                     f"contact below the fingers for {params}")
        layout = Layout(self.name, kit)

        # rows from the bottom, each with its gate zone below and its
        # source and drain zone above
        order = {net: index for index, net in enumerate(ports)}
        placed = []
        gate_buses = []
        stripe_buses = []
        taps = []
        y = 0
        for index, row in enumerate(rows):
            # Each row but the first gets a tap strip below it, because a
            # diffusion must lie within 15 um of a tap (LU.2, LU.3).
            if index:
                y += TAP_SPACE - BUS_SPACE
                taps.append(y + CONTACT // 2)
                y += CONTACT + TAP_SPACE
            found = [shape_of(shapes, model, self.params(segment)) for segment in row]
            gate_nets = sorted({s.device.gate for s in row if not s.dummy},
                               key=order.get)
            buses = {}
            for net in gate_nets:
                buses[net] = Rect(0, y, 0, y + BUS)
                y += BUS + BUS_SPACE
            gate_buses.append(buses)
            y += ZONE_GAP - BUS_SPACE

            # fingers' tops in line, so the stripes reach their buses alike
            depth = max(s.terminals["diffusion"][0].y1 - s.bbox.y0 for s in found)
            row_top = y + depth
            widths = [s.bbox.width for s in found]
            x = _grid(-(sum(widths) + GAP * (len(widths) - 1)) // 2)
            row_placed = []
            for position, (segment, shape) in enumerate(zip(row, found)):
                origin_x = x - shape.bbox.x0
                origin_y = row_top - shape.terminals["diffusion"][0].y1
                layout.device(f"M{index + 1}_{position}", model, self.params(segment),
                              origin_x, origin_y)
                stripes = [r.moved(origin_x, origin_y) for r in shape.terminals["diffusion"]]
                pads = [r.moved(origin_x, origin_y) for r in shape.terminals["gate"]]
                roles = _roles(segment, len(stripes), position >= len(row) / 2)
                row_placed.append((segment, stripes, pads,
                                   shape.bbox.moved(origin_x, origin_y), roles))
                x += shape.bbox.width + GAP
            placed.append(row_placed)

            y = max(p[3].y1 for p in row_placed) + ZONE_GAP
            stripe_nets = {role for p in row_placed for role in p[4]}
            stripe_nets = sorted(stripe_nets, key=lambda net: (net != rail, order[net]))
            buses = {}
            for net in stripe_nets:
                height = RAIL_BUS if net == rail else BUS
                buses[net] = Rect(0, y, 0, y + height)
                y += height + BUS_SPACE
            stripe_buses.append(buses)
        zones_top = y - BUS_SPACE

        # connections of each net, as (zone, x)
        links = {net: [] for net in ports}
        for index, row_placed in enumerate(placed):
            for segment, stripes, pads, _, roles in row_placed:
                for stripe, role in zip(stripes, roles):
                    links[role].append((("stripe", index), stripe.cx))
                if not segment.dummy:
                    links[segment.device.gate].append((("gate", index),
                                                       _bar(pads).cx))

        # risers in the side channels, each net on the side nearer its links
        left_edge = min(row[0][3].x0 for row in placed)
        right_edge = max(row[-1][3].x1 for row in placed)
        signals = [net for net in ports if net != rail]
        if self.left:
            left = [net for net in signals if net in self.left]
        else:
            centre = {net: sum(x for _, x in links[net]) / len(links[net])
                      for net in signals}
            nearer = sorted(signals, key=lambda net: centre[net])
            left = [net for net in signals if net in nearer[:len(nearer) // 2]]
        right = [net for net in signals if net not in left]
        riser_x = {}
        for position, net in enumerate(left):
            riser_x[net] = left_edge - CHANNEL_GAP - (len(left) - 1 - position) * RISER_PITCH
        for position, net in enumerate(right):
            riser_x[net] = right_edge + CHANNEL_GAP + position * RISER_PITCH
        turn_top = zones_top + TURN_GAP + VIA_PATCH // 2
        turn_bottom = -TURN_GAP - VIA_PATCH // 2
        has_bottom = any(net in self.bottom for net in signals)
        inner = Rect(
            (min(riser_x[net] for net in left) - VIA_PATCH // 2) if left
            else left_edge - CHANNEL_GAP,
            turn_bottom - VIA_PATCH // 2 if has_bottom else -ZONE_GAP,
            (max(riser_x[net] for net in right) + VIA_PATCH // 2) if right
            else right_edge + CHANNEL_GAP,
            turn_top + VIA_PATCH // 2)
        ring = GuardRing(RING[self.kind], inner, clearance=300)
        ring.draw(layout)
        for level in taps:
            _tap_strip(layout, RING[self.kind], ring.centre.x0, ring.centre.x1, level)
        bottom_band = ring.metal()[0]
        # as wide as the rail buses' vias on the ring sides
        rail_metal = Rect(min(ring.outer.x0, ring.centre.x0 - VIA_PATCH // 2),
                          bottom_band.y1 - RAIL,
                          max(ring.outer.x1, ring.centre.x1 + VIA_PATCH // 2),
                          bottom_band.y1)
        layout.paint("metal1", rail_metal)
        top_edge = ring.outer.y1 + PIN_OUT
        bottom_edge = rail_metal.y0

        # buses, the rail's out to the ring on both sides
        zones = {}
        for index in range(len(placed)):
            zones[("gate", index)] = gate_buses[index]
            zones[("stripe", index)] = stripe_buses[index]
        drawn = {}
        for zone, buses in zones.items():
            for net, band in buses.items():
                xs = [x for where, x in links[net] if where == zone]
                if net == rail:
                    x0, x1 = ring.centre.x0, ring.centre.x1
                    bus = Rect(x0, band.y0, x1, band.y1)
                    for x in (x0, x1):
                        _via(layout, x, bus.cy, max(VIA, bus.height - 200))
                else:
                    xs_all = xs + [riser_x[net]]
                    bus = Rect(min(xs_all) - VIA_PATCH // 2, band.y0,
                               max(xs_all) + VIA_PATCH // 2, band.y1)
                layout.paint("metal2", bus)
                drawn[(zone, net)] = bus

        # stripes up to their buses
        for index, row_placed in enumerate(placed):
            for segment, stripes, pads, _, roles in row_placed:
                for stripe, role in zip(stripes, roles):
                    bus = drawn[(("stripe", index), role)]
                    height = max(VIA, bus.height - 200)
                    layout.paint("metal1", Rect(stripe.x0, stripe.y1, stripe.x1,
                                                bus.cy + height // 2))
                    _via(layout, stripe.cx, bus.cy, height)

                # At short lengths the via patches of neighbouring stripes on
                # one bus (a dummy's) come closer than the metal 1 spacing, so
                # the gap between them is filled.
                for (left, role), (right, other) in zip(zip(stripes, roles),
                                                        zip(stripes[1:], roles[1:])):
                    gap = right.cx - left.cx - VIA_PATCH
                    if role != other or not 0 < gap < SKY130.spacing["metal1"]:
                        continue
                    bus = drawn[(("stripe", index), role)]
                    height = max(VIA, bus.height - 200)
                    layout.paint("metal1", Rect(left.cx + VIA_PATCH // 2, bus.cy - height // 2,
                                                right.cx - VIA_PATCH // 2,
                                                bus.cy + height // 2))

                # gates: a bar over the pads and a stub down to the gate bus,
                # or for a dummy a tie over its own stripes
                if segment.dummy:
                    layout.paint("metal1", Rect(stripes[0].x0, pads[0].y0, stripes[-1].x1,
                                                stripes[0].y0 + TIE_OVERLAP))
                    continue
                bar = _bar(pads)
                layout.paint("metal1", bar)
                bus = drawn[(("gate", index), segment.device.gate)]
                stub_x = bar.cx
                layout.paint("metal1", Rect(stub_x - RISER // 2, bus.cy - VIA // 2,
                                            stub_x + RISER // 2, bar.y1))
                _via(layout, stub_x, bus.cy)

        # risers, turning to metal 2 beyond the zones and out over the ring
        pins = {}
        for net in signals:
            x = riser_x[net]
            levels = [bus.cy for (zone, name), bus in drawn.items() if name == net]
            for level in levels:
                _via(layout, x, level)
            if net in self.bottom:
                turn, low, high = turn_bottom, turn_bottom, max(levels)
                line = Rect(x - RISER // 2, bottom_edge, x + RISER // 2,
                            turn + VIA_PATCH // 2)
                pins[net] = Rect(line.x0, bottom_edge, line.x1, bottom_edge + PIN)
            else:
                turn, low, high = turn_top, min(levels), turn_top
                line = Rect(x - RISER // 2, turn - VIA_PATCH // 2, x + RISER // 2,
                            top_edge)
                pins[net] = Rect(line.x0, top_edge - PIN, line.x1, top_edge)
            layout.paint("metal1", Rect(x - RISER // 2, low - VIA_PATCH // 2,
                                        x + RISER // 2, high + VIA_PATCH // 2))
            _via(layout, x, turn)
            layout.paint("metal2", line)

        # ports
        for net in ports:
            if net == rail:
                layout.port(net, "metal1", rail_metal)
            else:
                layout.port(net, "metal2", pins[net])
        return layout


def _roles(segment, count, from_right):
    """Net of each stripe, sources first from the segment's outer end."""
    if segment.dummy:
        return [segment.device.source] * count
    device = segment.device
    roles = [device.source if position % 2 == 0 else device.drain
             for position in range(count)]
    return roles[::-1] if from_right else roles


def _bar(pads):
    return Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1)


def _tap_strip(layout, kind, x0, x1, y):
    # li only, so that the metal 1 risers can cross it
    strip = Rect(x0, y - CONTACT // 2, x1, y + CONTACT // 2)
    layout.paint(LAYERS[kind]["diff"], strip)
    layout.paint("li", strip)
    layout.paint(LAYERS[kind]["cut"], strip.grow(-CORNER_GAP, 0))


def _via(layout, x, y, height=VIA):
    # a taller box gets as many cuts as fit
    layout.call("sky130::via1_draw", Rect.centred(x, y, VIA, height))
