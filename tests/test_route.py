# ------------------------------------------------------------------------------
# test_route.py     channel router and its refusals
# ------------------------------------------------------------------------------

import itertools

import pytest

from kulver_gain.geometry import Rect
from kulver_gain.kit import load_kit
from kulver_gain.magic import Layout
from kulver_gain.route import SKY130, PITCH, Pin, RouteError, Router

AREA = Rect(0, 10000, 30000, 15000)


def lower(net, x, layer="metal2", width=300):
    if layer == "metal1":
        return Pin(net, layer, Rect(x - 2000, AREA.y0 - 230, x + 2000, AREA.y0))
    return Pin(net, layer, Rect(x - width // 2, AREA.y0 - 800, x + width // 2, AREA.y0))


def upper(net, x, layer="metal2"):
    return Pin(net, layer, Rect(x - 150, AREA.y1, x + 150, AREA.y1 + 800))


def all_shapes(routing):
    shapes = list(routing.shapes)
    for via, box, net in routing.vias:
        shapes.extend((layer, rect, net) for layer, rect in via.shapes(box))
    return shapes


def separation(a, b):
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def assert_clean(routing):
    """Shapes of different nets keep the kit's spacing on every layer."""
    for (layer, a, net_a), (other, b, net_b) in itertools.combinations(all_shapes(routing), 2):
        if layer == other and net_a != net_b:
            assert separation(a, b) >= SKY130.spacing[layer], (net_a, a, net_b, b)


def small_router():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 2000), upper("A", 9000),
                lower("B", 6000, layer="metal1"), upper("B", 14000),
                lower("C", 9000), upper("C", 20000))
    channel.exit("C", "left")
    return router, channel


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_small_channel_routes_clean():
    routing = small_router()[0].route()
    assert_clean(routing)
    tracks = {net: rect for (_, net), rect in routing.tracks.items()}
    assert set(tracks) == {"A", "B", "C"}
    assert len({rect.y0 for rect in tracks.values()}) == 3


def test_lower_stub_under_upper_stub_takes_lower_track():
    routing = small_router()[0].route()
    tracks = {net: rect for (_, net), rect in routing.tracks.items()}
    # C rises at x = 9 um where A comes down
    assert tracks["C"].y1 < tracks["A"].y0


def test_exit_reaches_channel_end():
    routing = small_router()[0].route()
    end = routing.exits[("middle", "C")]
    assert end.x0 == AREA.x0
    assert routing.tracks[("middle", "C")].x0 == AREA.x0


def test_metal1_pin_gets_via1_and_metal2_pin_none():
    routing = small_router()[0].route()
    procs = [(via.proc, net) for via, _, net in routing.vias]
    assert procs.count(("sky130::via1_draw", "B")) == 1
    assert ("sky130::via1_draw", "A") not in procs
    assert procs.count(("sky130::via2_draw", "A")) == 2


def test_nets_apart_share_a_track():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 1000), upper("A", 5000), lower("B", 15000), upper("B", 20000))
    routing = router.route()
    assert_clean(routing)
    assert routing.tracks[("middle", "A")].y0 == routing.tracks[("middle", "B")].y0


def test_end_pin_fixes_the_track():
    router = Router()
    channel = router.channel("middle", AREA)
    origin = routing_origin = AREA.y0 + 330
    slot_two = Rect(AREA.x1, origin + 2 * PITCH - 200, AREA.x1 + 1000,
                    origin + 2 * PITCH + 200)
    channel.add(Pin("OUT", "metal3", slot_two), lower("OUT", 4000), lower("B", 8000),
                upper("B", 12000))
    routing = router.route()
    assert_clean(routing)
    track = routing.tracks[("middle", "OUT")]
    assert (track.y0, track.y1) == (slot_two.y0, slot_two.y1)
    assert track.x1 == AREA.x1
    assert routing_origin == origin


def test_riser_joins_two_channels():
    router = Router()
    low = router.channel("low", Rect(0, 0, 20000, 4000))
    high = router.channel("high", Rect(0, 10000, 20000, 14000))
    low.add(Pin("V", "metal2", Rect(3000, -500, 3300, 0)),
            Pin("W", "metal2", Rect(3600, -500, 3900, 0)),
            Pin("W", "metal2", Rect(9000, -500, 9300, 0)))
    high.add(Pin("V", "metal2", Rect(15000, 14000, 15300, 14500)))
    router.join("V", ["low", "high"])
    routing = router.route()
    assert_clean(routing)
    (riser,) = routing.risers["V"]
    for name in ("low", "high"):
        track = routing.tracks[(name, "V")]
        assert track.x0 < riser.cx < track.x1
        assert riser.y0 <= track.y0 and track.y1 <= riser.y1
    assert sum(via.proc == "sky130::via3_draw" for via, _, _ in routing.vias) == 2


def test_riser_to_edge_gives_an_end():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("AUXP", 3000))
    router.join("AUXP", ["middle"], to=0)
    routing = router.route()
    end = routing.exits[(None, "AUXP")]
    assert end.y0 == 0
    assert_clean(routing)


def test_draw_writes_paint_and_vias():
    router, _ = small_router()
    layout = Layout("routed", load_kit("sky130"))
    router.route().draw(layout)
    text = "\n".join(layout.body)
    assert "paint metal3" in text and "paint metal2" in text
    assert "sky130::via2_draw" in text and "sky130::via1_draw" in text


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_two_nets_fixed_on_one_track_fail():
    router, channel = small_router()
    channel.fix("A", 1)
    channel.fix("B", 1)
    with pytest.raises(RouteError, match="both on track 1"):
        router.route()


def test_two_end_pins_on_one_track_fail():
    router = Router()
    channel = router.channel("middle", AREA)
    cy = AREA.y0 + 330
    channel.add(Pin("P", "metal3", Rect(AREA.x1, cy - 200, AREA.x1 + 500, cy + 200)),
                Pin("Q", "metal3", Rect(AREA.x0 - 500, cy - 200, AREA.x0, cy + 200)),
                lower("P", 2000), lower("Q", 5000))
    with pytest.raises(RouteError, match="both on track 0"):
        router.route()


def test_end_pin_off_the_tracks_fails():
    router = Router()
    channel = router.channel("middle", AREA)
    cy = AREA.y0 + 330 + 100
    channel.add(Pin("P", "metal3", Rect(AREA.x1, cy - 200, AREA.x1 + 500, cy + 200)),
                lower("P", 2000))
    with pytest.raises(RouteError, match="not on a track"):
        router.route()


def test_overlapping_stubs_fail():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 2000), lower("B", 2200), upper("A", 6000), upper("B", 9000))
    with pytest.raises(RouteError, match="stubs of A .* and B .* overlap"):
        router.route()


def test_stubs_just_inside_spacing_fail():
    router = Router()
    channel = router.channel("middle", AREA)
    # 300 nm stubs 435 nm apart leave 135 nm, below the 140 nm of metal 2
    channel.add(lower("A", 2000), lower("B", 2435), upper("A", 6000), upper("B", 9000))
    with pytest.raises(RouteError, match="closer than 140 nm"):
        router.route()


def test_stubs_at_spacing_route():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 2000), lower("B", 2440), upper("A", 6000), upper("B", 9000))
    assert_clean(router.route())


@pytest.mark.parametrize("layer", ["poly", "metal5", "li"])
def test_pin_on_unknown_layer_fails(layer):
    router, channel = small_router()
    channel.add(Pin("A", layer, Rect(2000, 9200, 2300, 10000)))
    with pytest.raises(RouteError, match="unknown layer"):
        router.route()


def test_pin_away_from_channel_fails():
    router, channel = small_router()
    channel.add(Pin("A", "metal2", Rect(4000, 7000, 4300, 8000)))
    with pytest.raises(RouteError, match="does not reach"):
        router.route()


def test_crossing_stubs_fail():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 2000), upper("B", 2000), lower("B", 8000), upper("A", 8000))
    with pytest.raises(RouteError, match="stubs of A and B cross"):
        router.route()


def test_too_many_nets_fail():
    router = Router()
    channel = router.channel("middle", Rect(0, 10000, 30000, 11500))
    for index, net in enumerate("ABCD"):
        channel.add(Pin(net, "metal2", Rect(1000 + 600 * index, 9500,
                                            1300 + 600 * index, 10000)),
                    Pin(net, "metal2", Rect(20000 + 600 * index, 9500,
                                            20300 + 600 * index, 10000)))
    with pytest.raises(RouteError, match="do not fit"):
        router.route()


def test_single_connection_fails():
    router = Router()
    channel = router.channel("middle", AREA)
    channel.add(lower("A", 2000), upper("A", 6000), lower("LONE", 9000))
    with pytest.raises(RouteError, match="LONE has a single connection"):
        router.route()


def test_track_into_keepout_fails():
    router, _ = small_router()
    router.keepout("metal3", Rect(12000, 10000, 16000, 15000))
    with pytest.raises(RouteError, match="keep-out"):
        router.route()


def test_riser_finds_no_place_outside_keepout():
    router = Router()
    low = router.channel("low", Rect(0, 0, 20000, 4000))
    high = router.channel("high", Rect(0, 10000, 20000, 14000))
    low.add(Pin("V", "metal2", Rect(3000, -500, 3300, 0)))
    high.add(Pin("V", "metal2", Rect(5000, 14000, 5300, 14500)))
    router.join("V", ["low", "high"])
    router.keepout("metal4", Rect(0, 5000, 20000, 6000))
    with pytest.raises(RouteError, match="no free place"):
        router.route()


def test_obstacle_short_fails():
    router, _ = small_router()
    router.obstacle("metal2", Rect(1900, 11000, 2100, 11100))
    with pytest.raises(RouteError, match="meets drawn metal"):
        router.route()


def test_narrow_metal2_pin_fails():
    router, channel = small_router()
    channel.add(lower("A", 25000, width=200), upper("A", 27000))
    with pytest.raises(RouteError, match="narrower than a 300 nm stub"):
        router.route()


def test_unknown_kit_fails():
    with pytest.raises(RouteError, match="nokit"):
        Router("nokit")


def test_riser_beside_a_stub_on_one_track_routes():
    router = Router()
    low = router.channel("low", Rect(0, 0, 20000, 4000))
    high = router.channel("high", Rect(0, 10000, 20000, 14000))
    low.add(Pin("V", "metal2", Rect(3000, -500, 3300, 0)),
            Pin("V", "metal2", Rect(12000, -500, 12300, 0)))
    high.add(Pin("V", "metal2", Rect(3400, 14000, 3700, 14500)),
             Pin("V", "metal2", Rect(15000, 14000, 15300, 14500)))
    # via2 and via3 patches 125 nm apart, joined by the track around them
    router.join("V", ["low", "high"], x=3675)
    routing = router.route()
    assert_clean(routing)
