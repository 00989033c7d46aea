# ------------------------------------------------------------------------------
# route.py     channel router on metal 2, 3 and 4
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .geometry import Rect

METALS = ("metal1", "metal2", "metal3", "metal4")


class RouteError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Via:
    """A kit via procedure and the metal it paints around its box."""
    proc: str
    size: int              # smallest box the procedure takes
    lower: str
    upper: str
    lower_grow: tuple      # dx, dy of the lower metal beyond the box
    upper_grow: tuple

    def box(self, x, y):
        return Rect.centred(x, y, self.size, self.size)

    def shapes(self, box):
        return [(self.lower, box.grow(*self.lower_grow)),
                (self.upper, box.grow(*self.upper_grow))]


@dataclass(frozen=True)
class Rules:
    width: dict
    spacing: dict
    area: dict             # nm2
    vias: dict


# Magic's sky130 via procedures grow the metal as below around the box
SKY130 = Rules(
    width   = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300},
    spacing = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300},
    area    = {"metal1": 83000, "metal2": 67600, "metal3": 240000, "metal4": 240000},
    vias    = {
        "via1": Via("sky130::via1_draw", 260, "metal1", "metal2", (50, 0), (0, 50)),
        "via2": Via("sky130::via2_draw", 280, "metal2", "metal3", (0, 50), (50, 25)),
        "via3": Via("sky130::via3_draw", 320, "metal3", "metal4", (50, 0), (5, 5)),
    },
)

RULES = {"sky130": SKY130}

STUB   = 300           # metal 2 stubs
TRACK  = 400           # metal 3 tracks
PITCH  = 700
RISER  = 400           # metal 4 risers
END    = 250           # track beyond its last via centre
REACH  = 1000          # pin edge to channel edge


def clearance(width, rules=SKY130):
    """Channel edge to the centre of its outer track: a via2 there keeps the
    metal 2 spacing from the cells beside the channel."""
    via2 = rules.vias["via2"]
    return max(width // 2, via2.size // 2 + via2.lower_grow[1] + rules.spacing["metal2"])


def _gap(a, b):
    """Larger of the x and y gaps between two rectangles, negative if they overlap."""
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def _overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    rect: Rect


@dataclass
class Channel:
    """A free area between two rows, with tracks every pitch from origin."""
    name: str
    area: Rect
    width: int = TRACK
    pitch: int = PITCH
    origin: int = None     # centre of the lowest track
    reach: int = REACH     # farthest pin below or above the channel
    pins: list = field(default_factory=list)
    exits: dict = field(default_factory=dict)
    fixed: dict = field(default_factory=dict)

    def add(self, *pins):
        self.pins.extend(pins)

    def exit(self, net, side):
        """Run a net's track out to the left or right end of the channel."""
        if side not in ("left", "right"):
            raise RouteError(f"channel {self.name}: exit of {net} to '{side}', "
                             f"not left or right")
        self.exits[net] = side

    def fix(self, net, track):
        self.fixed[net] = track


@dataclass(frozen=True)
class Stub:
    net: str
    edge: str              # lower or upper
    pin: Pin
    x0: int
    x1: int

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Routing:
    shapes: list           # (layer, Rect, net)
    vias: list             # (Via, box, net)
    tracks: dict           # (channel, net) -> Rect
    exits: dict            # (channel, net) -> Rect at the channel end
    risers: dict           # net -> list of Rect
    slots: dict            # (channel, net) -> track

    def draw(self, layout):
        for layer, rect, _ in self.shapes:
            layout.paint(layer, rect)
        for via, box, _ in self.vias:
            layout.call(via.proc, box)


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

class Router:
    def __init__(self, kit_name="sky130"):
        if kit_name not in RULES:
            raise RouteError(f"no routing rules for kit '{kit_name}'")
        self.rules = RULES[kit_name]
        self.channels = {}
        self.joins = []
        self.wires = []
        self.extra_vias = []
        self.keepouts = []
        self.obstacles = []

    def channel(self, name, area, **options):
        if name in self.channels:
            raise RouteError(f"channel {name} is defined twice")
        channel = Channel(name, area, **options)
        self.channels[name] = channel
        return channel

    def join(self, net, channels, x=None, to=None):
        """A metal 4 riser joining the net's tracks in several channels, or
        running from one channel's track out to the edge at y = to."""
        for name in channels:
            if name not in self.channels:
                raise RouteError(f"riser of {net}: no channel {name}")
        if len(set(channels)) != len(channels):
            raise RouteError(f"riser of {net} names a channel twice")
        if len(channels) < (1 if to is not None else 2):
            raise RouteError(f"riser of {net} needs two channels, or one and an edge")
        self.joins.append((net, tuple(channels), x, to))

    def wire(self, net, layer, rect):
        """Metal that the caller draws, checked with the routing."""
        self._layer(layer, f"wire of {net}")
        self.wires.append((layer, rect, net))

    def via(self, net, kind, box):
        """A via that the caller places, drawn and checked with the routing."""
        if kind not in self.rules.vias:
            raise RouteError(f"via of {net}: unknown via '{kind}'")
        self.extra_vias.append((self.rules.vias[kind], box, net))

    def keepout(self, layer, rect):
        self._layer(layer, "keep-out")
        self.keepouts.append((layer, rect))

    def obstacle(self, layer, rect, net=None):
        """Metal already drawn, on a net or on none that the router knows."""
        self._layer(layer, "obstacle")
        self.obstacles.append((layer, rect, net))

    def _layer(self, layer, what):
        if layer not in METALS:
            raise RouteError(f"{what}: unknown layer '{layer}'")

    # ------------------------------------------------------------------
    # Geometry of one channel
    # ------------------------------------------------------------------

    def _origin(self, channel):
        lowest = channel.area.y0 + clearance(channel.width, self.rules)
        if channel.origin is None:
            return lowest
        if channel.origin < lowest:
            raise RouteError(f"channel {channel.name}: lowest track at {channel.origin} "
                             f"is closer than {lowest - channel.area.y0} nm to the "
                             f"channel edge")
        return channel.origin

    def _capacity(self, channel, origin):
        top = channel.area.y1 - clearance(channel.width, self.rules)
        if top < origin:
            return 0
        return (top - origin) // channel.pitch + 1

    def _track_y(self, channel, origin, slot):
        cy = origin + slot * channel.pitch
        return cy - channel.width // 2, cy + channel.width // 2

    def _check_channel(self, channel):
        rules = self.rules
        via2 = rules.vias["via2"]
        if channel.width < rules.width["metal3"]:
            raise RouteError(f"channel {channel.name}: track width {channel.width} nm "
                             f"is below the metal 3 minimum")
        if channel.width < via2.size + 2 * via2.upper_grow[1]:
            raise RouteError(f"channel {channel.name}: track width {channel.width} nm "
                             f"does not hold a via2")
        if channel.pitch - channel.width < rules.spacing["metal3"]:
            raise RouteError(f"channel {channel.name}: pitch {channel.pitch} nm leaves "
                             f"less than the metal 3 spacing between tracks")
        reach = via2.size + 2 * via2.lower_grow[1]
        if channel.pitch - reach < rules.spacing["metal2"]:
            raise RouteError(f"channel {channel.name}: pitch {channel.pitch} nm is too "
                             f"small for stubs ending on neighbouring tracks")

    def _classify(self, channel):
        """Stubs of the edge pins, and the end pins on metal 3."""
        area = channel.area
        stubs, ends = [], []
        for pin in channel.pins:
            where = f"channel {channel.name}: pin of {pin.net} on {pin.layer}"
            if pin.layer not in ("metal1", "metal2", "metal3"):
                raise RouteError(f"{where}: unknown layer, the router takes metal1, "
                                 f"metal2 and metal3 pins")
            rect = pin.rect
            if pin.layer == "metal3":
                inside = area.y0 <= rect.y0 and rect.y1 <= area.y1
                if inside and area.x1 <= rect.x0 <= area.x1 + channel.reach:
                    ends.append(("right", pin))
                elif inside and area.x0 - channel.reach <= rect.x1 <= area.x0:
                    ends.append(("left", pin))
                else:
                    raise RouteError(f"{where}: a metal 3 pin must sit at an end of "
                                     f"the channel, within its height")
                continue
            if area.y0 - channel.reach <= rect.y1 <= area.y0:
                edge = "lower"
            elif area.y1 <= rect.y0 <= area.y1 + channel.reach:
                edge = "upper"
            else:
                raise RouteError(f"{where} at {rect} does not reach the channel's "
                                 f"lower or upper edge")
            if rect.x0 < area.x0 or rect.x1 > area.x1:
                raise RouteError(f"{where} at {rect} lies outside the channel's ends")
            if pin.layer == "metal2" and rect.width < STUB:
                raise RouteError(f"{where} is {rect.width} nm wide, narrower than a "
                                 f"{STUB} nm stub")
            cx = rect.cx
            stubs.append(Stub(pin.net, edge, pin, cx - STUB // 2, cx + STUB // 2))

        # stubs side by side on one edge
        space = self.rules.spacing["metal2"]
        for edge in ("lower", "upper"):
            row = sorted((s for s in stubs if s.edge == edge), key=lambda s: s.x0)
            for left, right in zip(row, row[1:]):
                if right.x0 - left.x1 < space:
                    raise RouteError(f"channel {channel.name}: stubs of {left.net} at "
                                     f"{left.cx} and {right.net} at {right.cx} on the "
                                     f"{edge} edge overlap or lie closer than {space} nm")
        return stubs, ends

    # ------------------------------------------------------------------
    # Track assignment
    # ------------------------------------------------------------------

    def _assign(self, channel, origin, spans, stubs, ends):
        capacity = self._capacity(channel, origin)
        nets = sorted(spans)
        fixed = dict(channel.fixed)
        for side, pin in ends:
            slot, rest = divmod(pin.rect.cy - origin, channel.pitch)
            low, high = self._track_y(channel, origin, slot) if not rest else (None, None)
            if rest or (low, high) != (pin.rect.y0, pin.rect.y1):
                raise RouteError(f"channel {channel.name}: end pin of {pin.net} at "
                                 f"{pin.rect} is not on a track")
            if fixed.get(pin.net, slot) != slot:
                raise RouteError(f"channel {channel.name}: {pin.net} is fixed to two "
                                 f"tracks")
            fixed[pin.net] = slot
        for net, slot in fixed.items():
            if net not in spans:
                raise RouteError(f"channel {channel.name}: fixed net {net} has no "
                                 f"connection here")
            if not 0 <= slot < capacity:
                raise RouteError(f"channel {channel.name}: track {slot} of {net} is "
                                 f"outside the {capacity} tracks of the channel")

        space = self.rules.spacing["metal3"]

        def clash(a, b):
            return spans[a][0] - spans[b][1] < space and spans[b][0] - spans[a][1] < space

        nets_fixed = sorted(fixed)
        for index, a in enumerate(nets_fixed):
            for b in nets_fixed[index + 1:]:
                if fixed[a] == fixed[b] and clash(a, b):
                    raise RouteError(f"channel {channel.name}: nets {a} and {b} are "
                                     f"both on track {fixed[a]}")

        # a lower stub under an upper stub of another net needs its track lower
        below = {net: set() for net in nets}
        reach = STUB + self.rules.spacing["metal2"]
        for low in (s for s in stubs if s.edge == "lower"):
            for high in (s for s in stubs if s.edge == "upper"):
                if low.net != high.net and abs(low.cx - high.cx) < reach:
                    below[high.net].add(low.net)
        self._acyclic(channel, below)

        slots = dict(fixed)
        waiting = [net for net in nets if net not in fixed]
        slot = 0
        while waiting:
            if slot >= capacity:
                raise RouteError(f"channel {channel.name}: {len(nets)} nets do not fit "
                                 f"its {capacity} tracks ({' '.join(waiting)} left)")
            taken = [net for net, at in slots.items() if at == slot]
            for net in sorted(waiting, key=lambda n: (spans[n][0], n)):
                ready = all(slots.get(other, capacity) < slot for other in below[net])
                if ready and not any(clash(net, other) for other in taken):
                    slots[net] = slot
                    taken.append(net)
            waiting = [net for net in waiting if net not in slots]
            slot += 1

        for net, lower in below.items():
            for other in lower:
                if slots[other] >= slots[net]:
                    raise RouteError(f"channel {channel.name}: {other} must run below "
                                     f"{net}, but their fixed tracks are {slots[other]} "
                                     f"and {slots[net]}")
        return slots

    @staticmethod
    def _acyclic(channel, below):
        state = {}

        def visit(net, path):
            state[net] = "open"
            for other in sorted(below[net]):
                if state.get(other) == "open":
                    loop = path[path.index(other):] + [other]
                    raise RouteError(f"channel {channel.name}: stubs of "
                                     f"{' and '.join(sorted(set(loop)))} cross, no track "
                                     f"order serves them")
                if other not in state:
                    visit(other, path + [other])
            state[net] = "done"

        for net in sorted(below):
            if net not in state:
                visit(net, [net])

    # ------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------

    def route(self):
        rules = self.rules
        via1, via2, via3 = (rules.vias[name] for name in ("via1", "via2", "via3"))
        plan = {}
        for name, channel in self.channels.items():
            self._check_channel(channel)
            origin = self._origin(channel)
            stubs, ends = self._classify(channel)
            plan[name] = (channel, origin, stubs, ends)

        # spans of every net in every channel, before the risers
        spans = {}
        for name, (channel, origin, stubs, ends) in plan.items():
            for stub in stubs:
                self._widen(spans, name, stub.net, stub.cx)
            for side, pin in ends:
                edge = channel.area.x1 if side == "right" else channel.area.x0
                self._widen(spans, name, pin.net, edge)
            for net, side in channel.exits.items():
                if (name, net) not in spans:
                    raise RouteError(f"channel {name}: exit of {net}, which has no "
                                     f"pin there")
                edge = channel.area.x0 if side == "left" else channel.area.x1
                self._widen(spans, name, net, edge)

        risers = self._place_risers(spans)

        # intervals on the tracks, and track assignment
        results = {}
        for name, (channel, origin, stubs, ends) in plan.items():
            intervals = {}
            for (where, net), (low, high) in spans.items():
                if where != name:
                    continue
                x0, x1 = low - END, high + END
                for side, pin in ends:
                    if pin.net == net and side == "right":
                        x1 = channel.area.x1
                    if pin.net == net and side == "left":
                        x0 = channel.area.x0
                if channel.exits.get(net) == "left":
                    x0 = channel.area.x0
                if channel.exits.get(net) == "right":
                    x1 = channel.area.x1
                shortest = -(-rules.area["metal3"] // channel.width)
                if x1 - x0 < shortest:
                    grow = (shortest - (x1 - x0) + 9) // 10 * 5
                    x0, x1 = x0 - grow, x1 + grow
                if x0 < channel.area.x0 or x1 > channel.area.x1:
                    raise RouteError(f"channel {name}: track of {net} runs past the "
                                     f"channel's ends")
                intervals[net] = (x0, x1)
            connections = {}
            for stub in stubs:
                connections[stub.net] = connections.get(stub.net, 0) + 1
            for _, pin in ends:
                connections[pin.net] = connections.get(pin.net, 0) + 1
            for net in channel.exits:
                connections[net] = connections.get(net, 0) + 1
            for net, x, names, *_ in risers:
                if name in names:
                    connections[net] = connections.get(net, 0) + 1
            for net, count in sorted(connections.items()):
                if count < 2:
                    raise RouteError(f"channel {name}: {net} has a single connection")
            slots = self._assign(channel, origin, intervals, stubs, ends)
            results[name] = (intervals, slots)

        # drawing
        shapes, vias, tracks, exits = [], [], {}, {}
        for name, (channel, origin, stubs, ends) in plan.items():
            intervals, slots = results[name]
            for net, (x0, x1) in intervals.items():
                y0, y1 = self._track_y(channel, origin, slots[net])
                track = Rect(x0, y0, x1, y1)
                tracks[(name, net)] = track
                shapes.append(("metal3", track, net))
                side = channel.exits.get(net)
                if side:
                    length = min(track.width, 2 * channel.width)
                    end = (Rect(x0, y0, x0 + length, y1) if side == "left"
                           else Rect(x1 - length, y0, x1, y1))
                    exits[(name, net)] = end
            for side, pin in ends:
                rect = pin.rect
                overlap = min(rect.width, 500)
                inner = (Rect(rect.x0, rect.y0, rect.x0 + overlap, rect.y1)
                         if side == "right" else Rect(rect.x1 - overlap, rect.y0,
                                                     rect.x1, rect.y1))
                shapes.append(("metal3", inner, pin.net))
            for stub in stubs:
                cy = (sum(self._track_y(channel, origin, slots[stub.net])) // 2)
                shapes_of, via_list = self._stub(channel, stub, cy, via1, via2)
                shapes.extend(shapes_of)
                vias.extend(via_list)

        riser_rects = {}
        for net, x, names, to, _ in risers:
            ys = []
            for name in names:
                channel, origin = plan[name][0], plan[name][1]
                _, slots = results[name]
                cy = sum(self._track_y(channel, origin, slots[net])) // 2
                ys.append(cy)
                vias.append((via3, via3.box(x, cy), net))
            half = max(RISER // 2, via3.size // 2 + via3.upper_grow[1])
            low, high = min(ys) - half, max(ys) + half
            if to is not None:
                low, high = min(low, to), max(high, to)
                end = (Rect(x - RISER // 2, to, x + RISER // 2, to + 2 * RISER)
                       if to <= low else
                       Rect(x - RISER // 2, to - 2 * RISER, x + RISER // 2, to))
                exits[(None, net)] = end
            rect = Rect(x - RISER // 2, low, x + RISER // 2, high)
            shapes.append(("metal4", rect, net))
            riser_rects.setdefault(net, []).append(rect)

        shapes.extend(self.wires)
        vias.extend(self.extra_vias)
        slots = {(name, net): slot for name, (_, assigned) in results.items()
                 for net, slot in assigned.items()}
        routing = Routing(shapes, vias, tracks, exits, riser_rects, slots)
        self._verify(routing, plan)
        return routing

    @staticmethod
    def _widen(spans, channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    def _stub(self, channel, stub, cy, via1, via2):
        pin = stub.pin
        rect = pin.rect
        shapes, vias = [], []
        reach = via2.size // 2 + via2.lower_grow[1]
        if stub.edge == "lower":
            end = cy + reach
            if pin.layer == "metal1":
                low = max(rect.y0 + via1.upper_grow[1], rect.y1 - via1.size)
                box = Rect(stub.cx - via1.size // 2, low, stub.cx + via1.size // 2,
                           low + via1.size)
                vias.append((via1, box, stub.net))
                start = box.y0 - via1.upper_grow[1]
            else:
                start = rect.y0
            body = Rect(stub.x0, start, stub.x1, end)
        else:
            end = cy - reach
            if pin.layer == "metal1":
                high = min(rect.y1 - via1.upper_grow[1], rect.y0 + via1.size)
                box = Rect(stub.cx - via1.size // 2, high - via1.size,
                           stub.cx + via1.size // 2, high)
                vias.append((via1, box, stub.net))
                start = box.y1 + via1.upper_grow[1]
            else:
                start = rect.y1
            body = Rect(stub.x0, end, stub.x1, start)
        shortest = -(-self.rules.area["metal2"] // STUB)
        if body.height < shortest:
            raise RouteError(f"channel {channel.name}: stub of {stub.net} is shorter "
                             f"than the metal 2 minimum area allows")
        shapes.append(("metal2", body, stub.net))
        vias.append((via2, via2.box(stub.cx, cy), stub.net))
        return shapes, vias

    def _column(self, names, to):
        low = min(self.channels[name].area.y0 for name in names)
        high = max(self.channels[name].area.y1 for name in names)
        if to is not None:
            low, high = min(low, to), max(high, to)
        return low, high

    def _place_risers(self, spans):
        placed = []
        space = self.rules.spacing["metal4"]
        for net, names, x, to in self.joins:
            ranges = []
            for name in names:
                if (name, net) not in spans:
                    raise RouteError(f"riser of {net}: the net has no pin in "
                                     f"channel {name}")
                ranges.append(spans[(name, net)])
            low = max(r[0] for r in ranges)
            high = min(r[1] for r in ranges)
            hull = (min(r[0] for r in ranges), max(r[1] for r in ranges))
            if x is None:
                candidates = sorted(
                    range(hull[0] // 5 * 5, hull[1] + 5, 50),
                    key=lambda at: (max(0, low - at) + max(0, at - high), abs(at - low)))
            else:
                candidates = [x]
            bottom, top = self._column(names, to)
            for at in candidates:
                column = Rect(at - RISER // 2, bottom, at + RISER // 2, top)
                if any(abs(at - other) < RISER + space and
                       bottom < other_top and other_bottom < top
                       for _, other, _, _, (other_bottom, other_top) in placed):
                    continue
                if any(layer == "metal4" and _gap(column, keep) < space
                       for layer, keep in self.keepouts):
                    continue
                break
            else:
                raise RouteError(f"riser of {net}: no free place between "
                                 f"{hull[0]} and {hull[1]}")
            for name in names:
                self._widen(spans, name, net, at)
            placed.append((net, at, names, to, (bottom, top)))
        return placed

    # ------------------------------------------------------------------
    # Check
    # ------------------------------------------------------------------

    def _verify(self, routing, plan):
        """Refuse the routing if any two shapes would short or break spacing."""
        drawn = list(routing.shapes)
        for via, box, net in routing.vias:
            for layer, rect in via.shapes(box):
                drawn.append((layer, rect, net))
        pins = [(pin.layer, pin.rect, pin.net)
                for channel, *_ in plan.values() for pin in channel.pins]
        others = pins + list(self.obstacles)
        space = self.rules.spacing

        by_layer = {}
        for index, (layer, rect, net) in enumerate(drawn):
            by_layer.setdefault(layer, []).append((rect, net, index))
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0].x0)
            for position, (rect, net, _) in enumerate(items):
                for other, other_net, _ in items[position + 1:]:
                    if other.x0 - rect.x1 >= space[layer]:
                        break
                    gap = _gap(rect, other)
                    if net != other_net and gap < space[layer]:
                        kind = "short" if gap <= 0 else "spacing"
                        raise RouteError(f"{kind} on {layer} between {net} at {rect} "
                                         f"and {other_net} at {other}")
                    if (net == other_net and 0 < gap < space[layer]
                            and not any(_inside(_bridge(rect, other), whole)
                                        for whole, whole_net, _ in items
                                        if whole_net == net)):
                        raise RouteError(f"gap of {gap} nm on {layer} between two "
                                         f"pieces of {net} at {rect} and {other}")
        for layer, rect, net in others:
            for own, own_net, _ in by_layer.get(layer, []):
                if own_net == net and net is not None:
                    continue
                if _gap(own, rect) < space[layer]:
                    raise RouteError(f"{own_net} on {layer} at {own} meets "
                                     f"{net or 'drawn metal'} at {rect}")
        for layer, keep in self.keepouts:
            for own, own_net, _ in by_layer.get(layer, []):
                if _gap(own, keep) >= space[layer]:
                    continue
                entry = [rect for pin_layer, rect, pin_net in pins
                         if pin_layer == layer and pin_net == own_net
                         and _gap(rect, keep) <= 0 and _gap(rect, own) <= 0]
                if entry and all(not _overlaps(own, keep) or _inside(own, rect)
                                 for rect in entry):
                    continue
                raise RouteError(f"{own_net} on {layer} at {own} enters the keep-out "
                                 f"at {keep}")


def _bridge(a, b):
    """The rectangle between two rectangles that do not touch."""
    xs = sorted((a.x0, a.x1, b.x0, b.x1))
    ys = sorted((a.y0, a.y1, b.y0, b.y1))
    return Rect(xs[1], ys[1], xs[2], ys[2])


def _inside(inner, outer):
    return (outer.x0 <= inner.x0 and inner.x1 <= outer.x1
            and outer.y0 <= inner.y0 and inner.y1 <= outer.y1)

