# ------------------------------------------------------------------------------
# test_opamp_layout.py     op-amp floorplan, ports and connectivity
# ------------------------------------------------------------------------------

import itertools
from dataclasses import replace

import pytest

from kulver_gain import opamp
from kulver_gain.__main__ import in_order
from kulver_gain.geometry import Rect
from kulver_gain.kit import load_kit
from kulver_gain.magic import Layout
from kulver_gain.opamp_layout import (CAPS, LEAD_PITCH, LEAD_SPACE, RAIL, ROWS, SINK,
                                      SINK_UNDER, TALL, Child, OpampLayout,
                                      OpampLayoutError, children, metal1_bands)
from kulver_gain.route import SKY130

# Stand-ins of the op-amp's cells with the outlines, pins and metal 1 bands
# of the drawn ones, so that the floorplan is tested without Magic.
SUBCELLS = {
    "input_pair": (Rect(-2225, -11680, 51025, 4510), {
        "DA": [("metal2", Rect(-1600, 3285, -1200, 4415))],
        "DB": [("metal2", Rect(50000, 3285, 50400, 4415))],
        "GA": [("metal2", Rect(-2130, -3435, 3700, -3035))],
        "GB": [("metal2", Rect(45100, -3435, 50930, -3035))],
        "S": [("metal2", Rect(24100, -11585, 24700, -10455))],
        "VSS": [("metal1", Rect(-2130, 4185, 50930, 4415))],
    }, [Rect(-2130, -11585, 50930, -11355), Rect(-2130, 4185, 50930, 4415)]),
    "aux_pair": (Rect(-2225, -7930, 14905, 3260), {
        "DA": [("metal2", Rect(-1600, 2035, -1200, 3165))],
        "DB": [("metal2", Rect(13880, 2035, 14280, 3165))],
        "GA": [("metal2", Rect(-2130, -2185, 3700, -1785))],
        "GB": [("metal2", Rect(8980, -2185, 14810, -1785))],
        "S": [("metal2", Rect(6040, -7835, 6640, -6705))],
        "VSS": [("metal1", Rect(-2130, 2935, 14810, 3165))],
    }, [Rect(-2130, -7835, 14810, -7605), Rect(-2130, 2935, 14810, 3165)]),
    "fold_mirror": (Rect(-22080, -3410, 22080, 10020), {
        "IN": [("metal2", Rect(-4195, 9425, -3895, 9925))],
        "OUT": [("metal2", Rect(-150, 9425, 150, 9925))],
        "VCN": [("metal2", Rect(3895, 9425, 4195, 9925))],
        "VSS": [("metal1", Rect(-21985, -3315, 21985, -3085))],
    }, [Rect(-21985, -3315, 21985, -3085), Rect(-21985, 9695, 21985, 9925)]),
    "comp_switches": (Rect(-1405, -10405, 17690, 7445), {
        "CAPF": [("metal2", Rect(0, 6845, 300, 7445))],
        "CAP0": [("metal2", Rect(3620, 6845, 3920, 7445))],
        "CAP1": [("metal2", Rect(6760, 6845, 7060, 7445))],
        "CAP2": [("metal2", Rect(10860, 6845, 11160, 7445))],
        "OUT1": [("metal2", Rect(17090, -1970, 17690, -70))],
        "C0": [("metal2", Rect(2795, -10405, 3095, -9805))],
        "C1": [("metal2", Rect(6895, -10405, 7195, -9805))],
        "C2": [("metal2", Rect(12915, -10405, 13215, -9805))],
        "VDD": [("metal1", Rect(-530, -3465, 16640, -3235))],
        "VSS": [("metal1", Rect(-1340, -9805, 17150, -9575))],
    }, [Rect(980, -9805, 17150, -9575), Rect(-530, -3465, 16640, -3235),
        Rect(-530, 2735, 16640, 2965), Rect(-1340, 6615, 17150, 6845)]),
    "comp_caps": (Rect(-15180, -6450, 100540, 90350), {
        "VOUT": [("metal3", Rect(-15180, 21750, -14180, 22250))],
        "CAPF": [("metal3", Rect(-15180, 25750, -14180, 26250))],
        "CAP0": [("metal3", Rect(-15180, 26750, -14180, 27250))],
        "CAP1": [("metal3", Rect(-15180, 24750, -14180, 25250))],
        "CAP2": [("metal3", Rect(-15180, 23750, -14180, 24250))],
        "VSS": [("metal3", Rect(-15180, 22750, -14180, 23250))],
    }, []),
    "sink_cap": (Rect(-10930, -8200, 9330, 10900), {
        "OUT1": [("metal3", Rect(-10930, 9400, -9930, 9900))],
        "G7": [("metal3", Rect(-10930, 10400, -9930, 10900))],
    }, []),
}

# blocks: outline, rail net, and the centre x of each pin on the top edge
BLOCKS = {
    "nmos_bank": (Rect(-30140, -1700, 30840, 37240), "VSS",
                  {"VBN": 26535, "VBP": 27235, "RBS": 27935, "VCP": 28635,
                   "SU": 29335, "TAIL": -29335, "TAUX": -28635, "OUT": -27935,
                   "G7": -27235, "VKG": 30035, "VBG": -26535}),
    "pmos_bank": (Rect(-25175, -1700, 25175, 47890), "VDD",
                  {"VBP": 22915, "VBN": -24315, "VCN": -23615, "FA": -22915,
                   "FB": 23615, "VKG": 24315}),
    "fold_cascodes": (Rect(-12120, -1700, 12820, 34610), "VDD",
                      {"IN": -11260, "OUT1": 10560, "FA": -10560, "FB": 11260,
                       "VCP": 11960}),
    "second_stage": (Rect(-17640, -1700, 18340, 13250), "VDD",
                     {"OUT": -16780, "OUT1": -16080, "VCP": 16080, "SU": 16780,
                      "VSS": 17480}),
    "bias_nmos": (Rect(-9055, -1700, 11855, 9560), "VSS",
                  {"VCN": -8250, "VBP": 8250, "SU": 8950, "VBG": 9650, "VKG": 10350,
                   "G7": 11050}),
    "bias_resistors": (Rect(-1825, -2000, 9825, 35730), "VSS",
                       {"RBS": 1600, "OUT1": 3600, "Z": 4400}),
}

PORTS = set(opamp.PORTS)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def stand_ins(kit, drop=()):
    """Children of the op-amp; drop holds (cell, port) pins left out."""
    nodes = {cell: ports for cell, _, ports in opamp.SUBCELLS}
    cells = {}
    for name, (bbox, pins, bands) in SUBCELLS.items():
        layout = Layout(name, kit)
        for port, shapes in pins.items():
            for layer, rect in shapes:
                if (name, port) not in drop:
                    layout.port(port, layer, rect)
        cells[name] = Child(name, layout, bbox, dict(zip(pins, nodes[name])), bands)
    for name, (bbox, rail, tops) in BLOCKS.items():
        cells[name] = block(kit, name, bbox, rail, tops, drop)
    return cells


def block(kit, name, bbox, rail, tops, drop=()):
    layout = Layout(name, kit)
    rail_band = Rect(bbox.x0 + 30, bbox.y0, bbox.x1 - 30, bbox.y0 + 1000)
    ring_top = Rect(bbox.x0 + 150, bbox.y1 - 630, bbox.x1 - 150, bbox.y1 - 400)
    for port, x in tops.items():
        if (name, port) not in drop:
            layout.port(port, "metal2", Rect(x - 150, bbox.y1 - 500, x + 150, bbox.y1))
    layout.port(rail, "metal1", rail_band)
    nets = {port: port for port in list(tops) + [rail]}
    return Child(name, layout, bbox, nets, [rail_band, ring_top])


@pytest.fixture(scope="module")
def built(kit):
    assembly = OpampLayout(kit, stand_ins(kit))
    layout, routing = assembly.layout()
    return assembly, layout, routing


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_cells_do_not_overlap(built):
    assembly, _, _ = built
    outlines = assembly.final.outlines
    for (a, box_a), (b, box_b) in itertools.combinations(outlines.items(), 2):
        apart = max(box_a.x0 - box_b.x1, box_b.x0 - box_a.x1,
                    box_a.y0 - box_b.y1, box_b.y0 - box_a.y1)
        assert apart > 0, (a, b)


def test_cells_lie_between_the_rails(built):
    assembly, _, _ = built
    plan = assembly.final
    for name, box in plan.outlines.items():
        assert 0 <= box.x0 and box.x1 <= plan.width, name
        assert 0 <= box.y0 and box.y1 <= plan.height, name
    caps = plan.outlines[CAPS]
    assert RAIL <= caps.y0 and caps.y1 <= plan.height - RAIL


def test_bank_is_right_of_every_cell(built):
    assembly, _, _ = built
    outlines = assembly.final.outlines
    caps = outlines[CAPS]
    assert all(box.x1 < caps.x0 for name, box in outlines.items() if name != CAPS)


def placed_bands(assembly, name):
    x, y, orientation = assembly.final.positions[name]
    cell = assembly.cells[name]
    placement = Layout("parent", assembly.kit).instance("X", cell.layout, cell.bbox, x, y,
                                                       orientation)
    return [placement.place(band) for band in cell.bands]


def test_rows_sit_on_their_rails(built):
    assembly, _, _ = built
    for name in ROWS[0]:
        assert min(placed_bands(assembly, name), key=lambda b: b.y0).y1 == RAIL, name
    top = assembly.final.height - RAIL
    for name in ROWS[2]:
        assert max(placed_bands(assembly, name), key=lambda b: b.y1).y0 == top, name


def test_channels_hold_no_cell(built):
    assembly, _, _ = built
    plan = assembly.final
    for low, high in (plan.ch1, plan.ch2):
        for name, box in plan.outlines.items():
            if name == CAPS:
                continue
            assert box.y1 <= low or box.y0 >= high, name


def test_sink_hangs_above_channel_2_under_second_stage(built):
    assembly, _, _ = built
    plan = assembly.final
    sink, under = plan.outlines[SINK], plan.outlines[SINK_UNDER]
    assert sink.y0 > plan.ch2[1] and sink.y1 < under.y0
    assert under.x0 < sink.x0 and sink.x1 < under.x1


def narrowed(kit, vcp_x):
    """Stand-ins with the VCP pin of second_stage moved to vcp_x."""
    cells = stand_ins(kit)
    bbox, rail, tops = BLOCKS[SINK_UNDER]
    cells[SINK_UNDER] = block(kit, SINK_UNDER, bbox, rail, dict(tops, VCP=vcp_x))
    return cells


def test_sink_fits_exactly_between_the_stubs(kit):
    bbox, _, tops = BLOCKS[SINK_UNDER]
    left = max(x for x in tops.values() if x < 0) + 150 + LEAD_SPACE + 2 * LEAD_PITCH
    exact = left + SUBCELLS[SINK][0].width + LEAD_SPACE + 150
    plan = OpampLayout(kit, narrowed(kit, exact)).plan(TALL, TALL, 0)
    shift = plan.outlines[SINK_UNDER].x0 - bbox.x0
    assert plan.outlines[SINK].x0 == left + shift
    with pytest.raises(OpampLayoutError, match="sink_cap does not fit"):
        OpampLayout(kit, narrowed(kit, exact - 5)).plan(TALL, TALL, 0)


@pytest.mark.parametrize("moved", ["VCP", "SU"])
def test_sink_fit_is_set_by_the_nearest_stub_on_the_right(kit, moved):
    bbox, rail, tops = BLOCKS[SINK_UNDER]
    left = max(x for x in tops.values() if x < 0) + 150 + LEAD_SPACE + 2 * LEAD_PITCH
    exact = left + SUBCELLS[SINK][0].width + LEAD_SPACE + 150
    cells = stand_ins(kit)
    cells[SINK_UNDER] = block(kit, SINK_UNDER, bbox, rail, dict(tops, **{moved: exact - 5}))
    with pytest.raises(OpampLayoutError, match="sink_cap does not fit"):
        OpampLayout(kit, cells).plan(TALL, TALL, 0)


@pytest.mark.parametrize("order", [("OUT", "OUT1"), ("OUT1", "OUT")])
def test_sink_fit_is_set_by_the_nearest_stub_on_the_left(kit, order):
    bbox, rail, tops = BLOCKS[SINK_UNDER]
    near, far = max(tops["OUT"], tops["OUT1"]), min(tops["OUT"], tops["OUT1"])
    exact = near + 150 + LEAD_SPACE + 2 * LEAD_PITCH + SUBCELLS[SINK][0].width + (
        LEAD_SPACE + 150)
    for vcp, fits in ((exact, True), (exact - 5, False)):
        cells = stand_ins(kit)
        cells[SINK_UNDER] = block(kit, SINK_UNDER, bbox, rail,
                                  dict(tops, VCP=vcp, **{order[0]: near, order[1]: far}))
        if fits:
            OpampLayout(kit, cells).plan(TALL, TALL, 0)
        else:
            with pytest.raises(OpampLayoutError, match="sink_cap does not fit"):
                OpampLayout(kit, cells).plan(TALL, TALL, 0)


def sink_leads(kit, heights):
    """x of the lead column of each net, with the sink's pins at these heights."""
    cells = stand_ins(kit)
    bbox, pins, bands = SUBCELLS[SINK]
    layout = Layout(SINK, kit)
    for net, y0 in heights.items():
        ((layer, rect),) = pins[net]
        layout.port(net, layer, Rect(rect.x0, y0, rect.x1, y0 + rect.height))
    cells[SINK] = Child(SINK, layout, bbox, {"OUT1": "OUT1", "G7": "G7"}, bands)
    assembly = OpampLayout(kit, cells)
    _, routing = assembly.layout()
    sink = assembly.final.outlines[SINK]
    return {net: max(rect.x0 for layer, rect, name in routing.shapes
                     if name == net and layer == "metal2" and rect.x1 <= sink.x0)
            for net in heights}


@pytest.mark.parametrize("heights, nearer", [
    ({"OUT1": 9400, "G7": 10400}, "G7"),
    ({"OUT1": 10400, "G7": 9400}, "OUT1"),
])
def test_lower_sink_pin_takes_the_nearer_lead(kit, heights, nearer):
    # the cell stands upside down, so its higher pin in the cell is the lower one placed
    leads = sink_leads(kit, heights)
    farther = ({"OUT1", "G7"} - {nearer}).pop()
    assert leads[farther] < leads[nearer]


def test_missing_sink_cell_fails(kit):
    cells = stand_ins(kit)
    del cells[SINK]
    with pytest.raises(OpampLayoutError, match="no cell sink_cap"):
        OpampLayout(kit, cells)


def test_only_the_sink_leads_run_under_it(built):
    assembly, _, routing = built
    plan = assembly.final
    sink = plan.outlines[SINK]
    zone = Rect(sink.x0 - LEAD_SPACE - 2 * LEAD_PITCH, plan.ch2[1], sink.x1, sink.y1)
    nets = {net for layer, rect, net in routing.shapes
            if layer == "metal2" and rect.x0 < zone.x1 and zone.x0 < rect.x1
            and rect.y1 > zone.y0}
    assert nets == {"OUT1", "G7"}


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_every_port_labelled_once(built):
    _, layout, _ = built
    assert sorted(layout.ports) == sorted(PORTS)


def test_inputs_and_output_at_left_edge(built):
    _, layout, _ = built
    for net in ("INN", "INP", "OUT"):
        ((_, rect),) = layout.pins[net]
        assert rect.x0 == 0, net


def test_controls_and_auxiliary_inputs_at_bottom_edge(built):
    _, layout, _ = built
    for net in ("C0", "C1", "C2", "AUXP", "AUXN"):
        ((_, rect),) = layout.pins[net]
        assert rect.y0 == 0, net


def test_supplies_are_rails_along_top_and_bottom(built):
    assembly, layout, _ = built
    plan = assembly.final
    ((layer, vss),) = layout.pins["VSS"]
    ((_, vdd),) = layout.pins["VDD"]
    assert layer == "metal1"
    assert (vss.x0, vss.y0, vss.x1) == (0, 0, plan.width) and vss.height == RAIL
    assert (vdd.x0, vdd.y1, vdd.x1) == (0, plan.height, plan.width) and vdd.height == RAIL


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def components(built):
    """Groups of shapes joined by touching metal of one layer, vias, and the
    insides of the stand-in cells."""
    assembly, layout, routing = built
    shapes = []          # (layer, rect, net or None, cell pin key or None)
    for layer, rect, _ in routing.shapes:
        shapes.append((layer, rect, None, None))
    links = []
    for via, box, _ in routing.vias:
        (lower, low), (upper, high) = via.shapes(box)
        links.append((len(shapes), len(shapes) + 1))
        shapes += [(lower, low, None, None), (upper, high, None, None)]
    for net, pins in layout.pins.items():
        for layer, rect in pins:
            shapes.append((layer, rect, net, ("opamp", net)))
    plan = assembly.final
    for name, cell in assembly.cells.items():
        x, y, orientation = plan.positions[name]
        placement = Layout("parent", assembly.kit).instance(
            "X", cell.layout, cell.bbox, x, y, orientation)
        rail = [net for port, net in cell.nets.items()
                if any(layer == "metal1" for layer, _ in cell.layout.pins.get(port, []))]
        for port, pins in placement.pins.items():
            for layer, rect in pins:
                shapes.append((layer, rect, cell.nets[port], (name, cell.nets[port])))
        if name == "comp_switches":
            # ground rail and top tap rail are VSS, the middle bands and the
            # right side are the VDD ring
            nets = ["VSS", "VDD", "VDD", "VSS"]
            ring = placement.place(Rect(16410, -3465, 16640, 2965))
            shapes.append(("metal1", ring, "VDD", (name, "VDD")))
        else:
            nets = [net for net in ("VSS", "VDD") if net in rail][:1] * len(cell.bands)
        for band, net in zip(cell.bands, nets):
            shapes.append(("metal1", placement.place(band), net, (name, net)))

    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    for i, j in links:
        join(i, j)
    by_key = {}
    for index, (_, _, _, key) in enumerate(shapes):
        if key:
            by_key.setdefault(key, []).append(index)
    for members in by_key.values():
        for index in members[1:]:
            join(members[0], index)
    order = sorted(range(len(shapes)), key=lambda i: shapes[i][1].x0)
    for position, i in enumerate(order):
        layer, rect = shapes[i][0], shapes[i][1]
        for j in order[position + 1:]:
            if shapes[j][1].x0 > rect.x1:
                break
            if shapes[j][0] == layer and touching(rect, shapes[j][1]):
                join(i, j)
    groups = {}
    for index, (_, _, net, _) in enumerate(shapes):
        if net:
            groups.setdefault(find(index), set()).add(net)
    nets = {}
    for index, (_, _, net, _) in enumerate(shapes):
        if net:
            nets.setdefault(net, set()).add(find(index))
    return groups, nets


def test_no_two_nets_meet(built):
    groups, _ = components(built)
    assert all(len(nets) == 1 for nets in groups.values()), [
        sorted(nets) for nets in groups.values() if len(nets) > 1]


def test_every_net_is_one_piece(built):
    _, nets = components(built)
    split = {net: len(roots) for net, roots in nets.items() if len(roots) > 1}
    assert not split


def test_routing_keeps_metal_spacing(built):
    _, _, routing = built
    shapes = list(routing.shapes)
    for via, box, net in routing.vias:
        shapes += [(layer, rect, net) for layer, rect in via.shapes(box)]
    shapes.sort(key=lambda shape: shape[1].x0)
    for position, (layer, a, net) in enumerate(shapes):
        for other, b, other_net in shapes[position + 1:]:
            if b.x0 - a.x1 >= 400:
                break
            if other == layer and other_net != net:
                apart = max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)
                assert apart >= SKY130.spacing[layer], (net, a, other_net, b)


def test_no_routing_over_the_bank_on_its_metals(built):
    assembly, _, routing = built
    caps = assembly.final.outlines[CAPS]
    entries = 0
    for layer, rect, net in routing.shapes:
        overlap = (rect.x0 < caps.x1 and caps.x0 < rect.x1
                   and rect.y0 < caps.y1 and caps.y0 < rect.y1)
        if layer in ("metal3", "metal4") and overlap:
            # only the ends of the tracks over the bank's own pins
            assert layer == "metal3" and caps.x0 <= rect.x0 and rect.x1 <= caps.x0 + 1000
            entries += 1
    assert entries == len(SUBCELLS[CAPS][1])


# ------------------------------------------------------------------------------
# Refusals and build order
# ------------------------------------------------------------------------------

def test_missing_connection_fails(kit):
    assembly = OpampLayout(kit, stand_ins(kit, drop={("bias_resistors", "Z")}))
    with pytest.raises(OpampLayoutError, match="unrouted: Z in ch1"):
        assembly.layout()


def test_missing_cell_fails(kit, tmp_path):
    with pytest.raises(OpampLayoutError, match="no cell nmos_bank"):
        children(kit, tmp_path / "probe", {})


def test_pin_facing_no_channel_fails(kit):
    cells = stand_ins(kit)
    second = cells["second_stage"]
    # a pin on the rail side of a top-row block lands against the VDD rail
    second.layout.port("OUT", "metal2", Rect(0, -1700, 300, -1200))
    with pytest.raises(OpampLayoutError, match="faces no channel"):
        OpampLayout(kit, cells).layout()


def test_children_built_before_the_op_amp():
    order = in_order(["opamp", "guard_ring"])
    assert order.index("opamp") == len(order) - 2
    for name in ("input_pair", "aux_pair", "fold_mirror", "comp_switches", "comp_caps"):
        assert order.index(name) < order.index("opamp")
    assert order[-1] == "guard_ring"


# a band split into strips where a tie meets it, a band above, and small pieces
RING_MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -200 4000 -194
rect 0 -194 100 -160
rect 140 -194 4000 -160
rect 0 -160 4000 -154
rect 300 300 700 1200
rect 0 1800 4000 1846
rect 1000 500 1200 600
<< end >>
"""


def test_bands_of_a_mag_file(tmp_path):
    mag = tmp_path / "ring.mag"
    mag.write_text(RING_MAG)
    bands = metal1_bands(mag)
    assert [(band.y0, band.y1) for band in bands] == [(-1000, -770), (9000, 9230)]
    # the band is taken only where every strip of it is present
    assert (bands[0].x0, bands[0].x1) == (700, 20000)


def test_mag_file_without_metal1_has_no_bands(tmp_path):
    mag = tmp_path / "empty.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect 0 0 100 100\n"
                   "<< end >>\n")
    assert metal1_bands(mag) == []
