# ------------------------------------------------------------------------------
# test_device_row.py     device and resistor rows, and the op-amp blocks
# ------------------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from kulver_gain import cells, opamp
from kulver_gain.geometry import GRID_NM
from kulver_gain.kit import load_kit
from kulver_gain.primitives.device_row import DeviceRow, DeviceRowError, Mos
from kulver_gain.primitives.resistor_row import ResistorRow, ResistorRowError

# A row of fixed size, apart from the sizing of the op-amp blocks
ROW = DeviceRow(
    name="row",
    kind="nmos",
    devices=(Mos("MA", "DA", "G", "S", 2.0, 0.5, 4),
             Mos("MB", "DB", "G", "VSS", 2.0, 0.5, 2),
             Mos("MC", "DC", "DC", "VSS", 1.0, 1.0, 1)),
    rows=((("MA", 2), ("MB", 2), ("MA", 2)), (("MC", 1),)),
    port_order=("DA", "DB", "DC", "G", "S", "VSS"),
)

RESISTORS = ResistorRow(
    name="resistors",
    units=(("RA", "A", "VSS", 4.0), ("RB", "B", "C", 1.0)),
    port_order=("A", "B", "C", "VSS"),
)

BLOCKS = {
    "nmos_bank": cells.NMOS_BANK,
    "pmos_bank": cells.PMOS_BANK,
    "fold_cascodes": cells.FOLD_CASCODES,
    "second_stage": cells.SECOND_STAGE,
    "bias_nmos": cells.BIAS_NMOS,
}

BOX = re.compile(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def with_device(index, **changes):
    devices = list(ROW.devices)
    devices[index] = replace(devices[index], **changes)
    return replace(ROW, devices=tuple(devices))


def edges(layout):
    boxes = [[int(v) * GRID_NM for v in match] for match in BOX.findall("\n".join(layout.body))]
    return min(b[1] for b in boxes), max(b[3] for b in boxes)


# ------------------------------------------------------------------------------
# Device row parameter checks
# ------------------------------------------------------------------------------

def test_row_parameters_pass(kit):
    assert ROW.check(kit) == kit.device("nmos")


def test_unknown_kind_fails(kit):
    with pytest.raises(DeviceRowError, match="unknown kind 'cmos'"):
        replace(ROW, kind="cmos").check(kit)


def test_no_devices_fails(kit):
    with pytest.raises(DeviceRowError, match="no devices"):
        replace(ROW, devices=(), rows=()).check(kit)


def test_repeated_device_name_fails(kit):
    with pytest.raises(DeviceRowError, match="MA is named more than once"):
        with_device(1, name="MA").check(kit)


def test_width_below_kit_minimum_fails(kit):
    with pytest.raises(DeviceRowError, match="below the kit's 0.42"):
        with_device(2, width=0.41).check(kit)
    with_device(2, width=0.42).check(kit)


def test_length_below_kit_minimum_fails(kit):
    with pytest.raises(DeviceRowError, match="below the kit's 0.15"):
        with_device(2, length=0.14).check(kit)


def test_length_where_gate_contacts_alternate_fails(kit):
    with pytest.raises(DeviceRowError, match="alternates"):
        with_device(0, length=0.25).check(kit)
    with_device(0, length=0.26).check(kit)


# MA at the kit's shortest length, in groups of one finger
SHORT = replace(with_device(0, length=0.15),
                rows=((("MA", 1), ("MB", 2), ("MA", 1), ("MA", 1), ("MA", 1)),
                      (("MC", 1),)))


def test_short_device_in_one_finger_groups_passes(kit):
    SHORT.check(kit)
    replace(SHORT, devices=tuple(replace(device, length=0.25) if device.name == "MA"
                                 else device for device in SHORT.devices)).check(kit)


@pytest.mark.parametrize("rows, group", [
    ((("MA", 2), ("MB", 2), ("MA", 1), ("MA", 1)), (("MC", 1),)),
    ((("MA", 1), ("MB", 2), ("MA", 1), ("MA", 2)), (("MC", 1),)),
])
def test_short_device_in_a_multi_finger_group_fails(kit, rows, group):
    with pytest.raises(DeviceRowError, match="a group of 2 fingers of MA at length 0.15"):
        replace(SHORT, rows=(rows, group)).check(kit)


def test_short_group_just_below_the_limit_fails(kit):
    row = replace(SHORT, rows=((("MA", 2), ("MB", 2), ("MA", 2)), (("MC", 1),)))
    with pytest.raises(DeviceRowError, match="at length 0.25 um"):
        replace(row, devices=tuple(replace(device, length=0.25) if device.name == "MA"
                                   else device for device in row.devices)).check(kit)


def test_short_device_whole_in_one_row_fails(kit):
    with pytest.raises(DeviceRowError, match="a group of 4 fingers of MA"):
        replace(SHORT, rows=()).check(kit)


def test_dummies_beside_a_short_device_must_be_single(kit):
    with pytest.raises(DeviceRowError, match="2 dummy fingers beside MA"):
        replace(SHORT, dummies=2).check(kit)
    flipped = replace(SHORT, rows=((("MB", 2), ("MA", 1), ("MA", 1), ("MA", 1), ("MA", 1)),
                                   (("MC", 1),)))
    with pytest.raises(DeviceRowError, match="2 dummy fingers beside MA"):
        replace(flipped, dummies=2).check(kit)


@pytest.mark.parametrize("field, value", [("width", 2.002), ("length", 0.503)])
def test_off_grid_size_fails(kit, field, value):
    with pytest.raises(DeviceRowError, match="off the grid"):
        with_device(0, **{field: value}).check(kit)


@pytest.mark.parametrize("field, value", [("width", 2.005), ("length", 0.495)])
def test_size_on_half_generator_step_fails(kit, field, value):
    with pytest.raises(DeviceRowError, match="10 nm steps"):
        with_device(0, **{field: value}).check(kit)
    with_device(0, **{field: round(value + 0.005, 3)}).check(kit)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_device_fingers_must_be_positive_whole(kit, fingers):
    with pytest.raises(DeviceRowError, match="MC needs a positive whole number"):
        with_device(2, fingers=fingers).check(kit)


@pytest.mark.parametrize("fingers", [0, -2, 2.0, True])
def test_segment_fingers_must_be_positive_whole(kit, fingers):
    rows = ((("MA", 4), ("MB", fingers)), (("MC", 1),))
    with pytest.raises(DeviceRowError, match="gives MB"):
        replace(ROW, rows=rows).check(kit)


@pytest.mark.parametrize("rows", [
    ((("MA", 2), ("MB", 2), ("MA", 1)), (("MC", 1),)),
    ((("MA", 2), ("MB", 2), ("MA", 3)), (("MC", 1),)),
    ((("MA", 4), ("MB", 2)),),
])
def test_interleave_must_use_every_finger(kit, rows):
    with pytest.raises(DeviceRowError, match="the rows give"):
        replace(ROW, rows=rows).check(kit)


def test_interleave_of_unknown_device_fails(kit):
    with pytest.raises(DeviceRowError, match="unknown device MD"):
        replace(ROW, rows=ROW.rows + ((("MD", 1),),)).check(kit)


def test_empty_row_fails(kit):
    with pytest.raises(DeviceRowError, match="row 3 is empty"):
        replace(ROW, rows=ROW.rows + ((),)).check(kit)


@pytest.mark.parametrize("dummies", [0, -1, 1.0, True])
def test_dummies_must_be_at_least_one(kit, dummies):
    with pytest.raises(DeviceRowError, match="dummy"):
        replace(ROW, dummies=dummies).check(kit)


def test_gate_and_drain_on_rail_fails(kit):
    with pytest.raises(DeviceRowError, match="gate and drain on the rail VSS"):
        with_device(2, drain="VSS", gate="VSS", source="DC").check(kit)


def test_gate_and_drain_on_pmos_rail_fails(kit):
    row = replace(ROW, kind="pmos", port_order=("DA", "DB", "DC", "G", "S", "VSS", "VDD"))
    row = replace(row, devices=(row.devices[0], row.devices[1],
                                Mos("MC", "VDD", "VDD", "DC", 1.0, 1.0, 1)))
    with pytest.raises(DeviceRowError, match="gate and drain on the rail VDD"):
        row.check(kit)


def test_drain_on_source_fails(kit):
    with pytest.raises(DeviceRowError, match="drain and source both on S"):
        with_device(0, drain="S").check(kit)


def test_bad_net_name_fails(kit):
    with pytest.raises(DeviceRowError, match="bad net name '1X'"):
        with_device(0, gate="1X").check(kit)


def test_supply_on_ground_fails(kit):
    with pytest.raises(DeviceRowError, match="supply and ground"):
        replace(ROW, supply="VSS").check(kit)


@pytest.mark.parametrize("ports, word", [
    (("DA", "DB", "DC", "G", "S"), "missing: VSS"),
    (("DA", "DB", "DC", "G", "S", "VSS", "VDD"), "not used: VDD"),
    (("DA", "DB", "DC", "G", "S", "VSS", "S"), "twice"),
])
def test_ports_must_be_the_nets(kit, ports, word):
    with pytest.raises(DeviceRowError, match=word):
        replace(ROW, port_order=ports).check(kit)


@pytest.mark.parametrize("field", ["bottom", "left"])
@pytest.mark.parametrize("net", ["VSS", "X"])
def test_pin_choices_name_signal_nets(kit, field, net):
    with pytest.raises(DeviceRowError, match=f"{net} is not a signal net"):
        replace(ROW, **{field: ("G", net)}).check(kit)


# ------------------------------------------------------------------------------
# Device row placement and schematic
# ------------------------------------------------------------------------------

def test_row_ends_carry_dummies_of_their_neighbours():
    placed = ROW.placement()
    assert [len(row) for row in placed] == [5, 3]
    for row in placed:
        for end, neighbour in ((row[0], row[1]), (row[-1], row[-2])):
            assert end.dummy and end.fingers == ROW.dummies
            assert (end.device.width, end.device.length) == (neighbour.device.width,
                                                             neighbour.device.length)
            assert {end.device.drain, end.device.gate, end.device.source} == {"VSS"}


def test_schematic_has_one_instance_per_finger(kit):
    circuit = ROW.schematic(kit)
    assert circuit.ports == list(ROW.port_order)
    text = circuit.text()
    assert " m=" not in text and " mult=" not in text
    count = {}
    for line in circuit.lines:
        name, d, g, s, b, model, w, l = line.split()
        key = (d, g, s, b, w, l)
        count[key] = count.get(key, 0) + 1
    assert count == {
        ("DA", "G", "S", "VSS", "w=2", "l=0.5"): 4,
        ("DB", "G", "VSS", "VSS", "w=2", "l=0.5"): 2,
        ("DC", "DC", "VSS", "VSS", "w=1", "l=1"): 1,
        ("VSS", "VSS", "VSS", "VSS", "w=2", "l=0.5"): 2,
        ("VSS", "VSS", "VSS", "VSS", "w=1", "l=1"): 2,
    }


def test_schematic_dummies_follow_parameter(kit):
    text = replace(ROW, dummies=3).schematic(kit).text()
    assert text.count(" VSS VSS VSS VSS ") == 12


def test_pmos_bodies_on_supply(kit):
    row = replace(ROW, kind="pmos", port_order=("DA", "DB", "DC", "G", "S", "VSS", "VDD"))
    for line in row.schematic(kit).lines:
        assert line.split()[4] == "VDD"


def test_one_row_without_rows(kit):
    row = replace(ROW, rows=())
    assert [[(s.device.name, s.fingers) for s in r if not s.dummy]
            for r in row.placement()] == [[("MA", 4), ("MB", 2), ("MC", 1)]]


# ------------------------------------------------------------------------------
# Device row layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("probe")


@pytest.fixture(scope="module")
def layout(kit, probe_dir):
    return ROW.layout(kit, probe_dir)


def test_ports_in_order(layout):
    assert layout.ports == list(ROW.port_order)


def test_signal_pins_on_metal2_at_top_edge(layout):
    _, top = edges(layout)
    for net in ("DA", "DB", "DC", "G", "S"):
        [(layer, rect)] = layout.pins[net]
        assert layer == "metal2" and rect.y1 == top


def test_rail_on_metal1_along_bottom_edge(layout):
    bottom, _ = edges(layout)
    [(layer, rect)] = layout.pins["VSS"]
    assert layer == "metal1" and rect.y0 == bottom and rect.height >= 1000
    assert rect.width >= max(r.width for _, r in layout.pins["DA"]) * 10


def test_bottom_pins_move_to_bottom_edge(kit, probe_dir):
    layout = replace(ROW, bottom=("G", "DC")).layout(kit, probe_dir)
    bottom, top = edges(layout)
    for net in ("G", "DC"):
        [(layer, rect)] = layout.pins[net]
        assert layer == "metal2" and rect.y0 == bottom
    [(_, rect)] = layout.pins["DA"]
    assert rect.y1 == top


def test_left_riser_puts_pin_on_left(kit, probe_dir):
    layout = replace(ROW, left=("DA", "DB", "DC", "G", "S")).layout(kit, probe_dir)
    for net in ("DA", "DB", "DC", "G", "S"):
        [(_, rect)] = layout.pins[net]
        assert rect.x1 < 0


def test_every_finger_placed(layout):
    placed = [line for line in layout.body if line.startswith("getcell")]
    assert len(placed) == sum(len(row) for row in ROW.placement())


def test_short_one_finger_groups_are_drawn(kit, probe_dir):
    layout = SHORT.layout(kit, probe_dir)
    placed = [line for line in layout.body if line.startswith("getcell")]
    assert len(placed) == sum(len(row) for row in SHORT.placement()) == 10
    assert layout.ports == list(SHORT.port_order)


def metal1_boxes(layout):
    body = "\n".join(layout.body)
    return [box for box, layer in re.findall(r"(box [-\d ]+)\npaint (\w+)", body)
            if layer == "metal1"]


def test_short_dummy_patches_are_joined(kit, probe_dir):
    # the two 0.15 um dummies of the first row get one fill each, the 0.5 um ones none
    longer = replace(SHORT, devices=tuple(replace(device, length=0.5) if device.name == "MA"
                                          else device for device in SHORT.devices))
    short, long = (metal1_boxes(row.layout(kit, probe_dir)) for row in (SHORT, longer))
    assert len(short) - len(long) == 2


def test_generator_alternates_the_contacts_of_a_short_group(kit, probe_dir, monkeypatch):
    # past the parameter check, the drawing itself must refuse the group
    monkeypatch.setattr(DeviceRow, "_check_short_groups", lambda self: None)
    row = replace(SHORT, rows=((("MA", 3), ("MB", 2), ("MA", 1)), (("MC", 1),)))
    with pytest.raises(DeviceRowError, match="did not put every gate contact below"):
        row.layout(kit, probe_dir)


# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------

def with_unit(index, unit):
    units = list(RESISTORS.units)
    units[index] = unit
    return replace(RESISTORS, units=tuple(units))


def test_resistor_parameters_pass(kit):
    assert RESISTORS.check(kit) == kit.device("resistor")


def test_resistor_row_without_units_fails(kit):
    with pytest.raises(ResistorRowError, match="no units"):
        replace(RESISTORS, units=()).check(kit)


def test_resistor_unit_of_wrong_shape_fails(kit):
    with pytest.raises(ResistorRowError, match="is not"):
        with_unit(1, ("RB", "B", "C")).check(kit)


def test_resistor_named_twice_fails(kit):
    with pytest.raises(ResistorRowError, match="RA is named more than once"):
        with_unit(1, ("RA", "B", "C", 1.0)).check(kit)


def test_resistor_width_is_fixed(kit):
    with pytest.raises(ResistorRowError, match="w = 1.41 um only"):
        replace(RESISTORS, width=2.85).check(kit)


def test_resistor_length_below_kit_minimum_fails(kit):
    with pytest.raises(ResistorRowError, match="below the kit's 0.5"):
        with_unit(1, ("RB", "B", "C", 0.49)).check(kit)
    with_unit(1, ("RB", "B", "C", 0.5)).check(kit)


def test_resistor_length_off_grid_fails(kit):
    with pytest.raises(ResistorRowError, match="off the grid"):
        with_unit(1, ("RB", "B", "C", 1.002)).check(kit)


def test_resistor_length_on_half_generator_step_fails(kit):
    with pytest.raises(ResistorRowError, match="10 nm steps"):
        with_unit(1, ("RB", "B", "C", 1.005)).check(kit)
    with_unit(1, ("RB", "B", "C", 1.01)).check(kit)


@pytest.mark.parametrize("dummies", [0, 1.0, True])
def test_resistor_dummies_must_be_at_least_one(kit, dummies):
    with pytest.raises(ResistorRowError, match="dummy"):
        replace(RESISTORS, dummies=dummies).check(kit)


@pytest.mark.parametrize("unit", [("RB", "B", "B", 1.0), ("RB", "VSS", "VSS", 1.0)])
def test_resistor_with_both_ends_on_one_net_fails(kit, unit):
    with pytest.raises(ResistorRowError, match="both ends"):
        with_unit(1, unit).check(kit)


def test_net_on_two_terminals_fails(kit):
    with pytest.raises(ResistorRowError, match="net A is on more than one terminal"):
        with_unit(1, ("RB", "B", "A", 1.0)).check(kit)


def test_resistor_ports_must_be_the_nets(kit):
    with pytest.raises(ResistorRowError, match="must be exactly"):
        replace(RESISTORS, port_order=("A", "B", "VSS")).check(kit)


def test_resistor_bad_net_name_fails(kit):
    with pytest.raises(ResistorRowError, match="bad net name"):
        with_unit(1, ("RB", "B", "C-1", 1.0)).check(kit)


def test_resistor_schematic(kit):
    circuit = RESISTORS.schematic(kit)
    assert circuit.ports == ["A", "B", "C", "VSS"]
    assert circuit.lines == [
        "XRA A VSS VSS sky130_fd_pr__res_high_po_1p41 l=4",
        "XRB B C VSS sky130_fd_pr__res_high_po_1p41 l=1",
        "XRD_left_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=4",
        "XRD_right_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=1",
    ]


def test_resistor_layout_pins(kit, probe_dir):
    layout = RESISTORS.layout(kit, probe_dir)
    bottom, top = edges(layout)
    assert layout.ports == ["A", "B", "C", "VSS"]
    for net in ("A", "B", "C"):
        [(layer, rect)] = layout.pins[net]
        assert layer == "metal2" and rect.y1 == top
    [(layer, rect)] = layout.pins["VSS"]
    assert layer == "metal1" and rect.y0 == bottom


# ------------------------------------------------------------------------------
# Op-amp blocks against the device table
# ------------------------------------------------------------------------------

def _resistor_devices():
    """Device names of the resistor units, whose fingers are named NAME_n."""
    table = {device.name: device for device in opamp.DEVICES}
    names = []
    for unit in cells.BIAS_RESISTORS.units:
        name = unit[0] if unit[0] in table else unit[0].rsplit("_", 1)[0]
        if name not in names:
            names.append(name)
    return names


def test_blocks_hold_every_device_of_the_table_once():
    names = [device.name for block in BLOCKS.values() for device in block.devices]
    names += _resistor_devices()
    assert sorted(names) == sorted(device.name for device in opamp.DEVICES)


@pytest.mark.parametrize("cell", sorted(BLOCKS) + ["bias_resistors"])
def test_block_instances_equal_the_opamp_schematic(kit, cell):
    block = BLOCKS.get(cell, cells.BIAS_RESISTORS)
    whole = set(cells.opamp_schematic(kit).lines)
    own = [line for line in block.schematic(kit).lines
           if not line.startswith(("XMD_", "XRD_"))]
    assert set(own) <= whole
    names = ([device.name for device in block.devices] if cell in BLOCKS
             else _resistor_devices())
    table = {device.name: device for device in opamp.DEVICES}
    assert len(own) == len(set(own)) == sum(table[name].fingers for name in names)


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_block_kind_matches_the_table(cell):
    block = BLOCKS[cell]
    table = {device.name: device for device in opamp.DEVICES}
    assert {table[device.name].kind for device in block.devices} == {block.kind}


# ------------------------------------------------------------------------------
# Parallel resistor units
# ------------------------------------------------------------------------------

PARALLEL = ResistorRow(
    name="resistors",
    units=(("RA", "A", "VSS", 4.0), ("RB_1", "B", "C", 1.0), ("RB_2", "B", "C", 1.0)),
    port_order=("A", "B", "C", "VSS"),
)


def test_parallel_neighbours_are_accepted(kit):
    PARALLEL.check(kit)


@pytest.mark.parametrize("units, net", [
    ((("RB_1", "B", "C", 1.0), ("RA", "A", "VSS", 4.0), ("RB_2", "B", "C", 1.0)), "B C"),
    ((("RA", "A", "VSS", 4.0), ("RB_1", "B", "C", 1.0), ("RB_2", "C", "B", 1.0)), "B C"),
    ((("RA", "A", "VSS", 4.0), ("RB_1", "B", "C", 1.0), ("RB_2", "B", "C", 2.0)), "C"),
])
def test_parallel_units_apart_or_turned_fail(kit, units, net):
    with pytest.raises(ResistorRowError, match=f"net {net} is on more than one terminal"):
        replace(PARALLEL, units=units).check(kit)


def test_parallel_units_share_one_pin(kit, probe_dir):
    layout = PARALLEL.layout(kit, probe_dir)
    assert layout.ports == ["A", "B", "C", "VSS"]
    for net in ("B", "C"):
        assert len(layout.pins[net]) == 1


# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------

CHAIN = ResistorRow(
    name="resistors",
    units=(("RA", "A", "VSS", 4.0), ("RC_1", "B", "N1", 2.0), ("RC_2", "N2", "N1", 2.0),
           ("RC_3", "N2", "C", 2.0)),
    port_order=("A", "B", "C", "VSS"),
    inner=("N1", "N2"),
)


def test_chain_is_accepted(kit):
    CHAIN.check(kit)


def test_chain_schematic_keeps_inner_nets_inside(kit):
    circuit = CHAIN.schematic(kit)
    assert circuit.ports == ["A", "B", "C", "VSS"]
    assert circuit.lines[1:4] == [
        "XRC_1 B N1 VSS sky130_fd_pr__res_high_po_1p41 l=2",
        "XRC_2 N2 N1 VSS sky130_fd_pr__res_high_po_1p41 l=2",
        "XRC_3 N2 C VSS sky130_fd_pr__res_high_po_1p41 l=2",
    ]


def test_chain_ports_default_to_outer_nets(kit):
    assert replace(CHAIN, port_order=()).ports() == ["A", "VSS", "B", "C"]


@pytest.mark.parametrize("inner, message", [
    (("N1", "B"), "inner net B is on fewer than two terminals"),
    (("N1", "N2", "VSS"), "inner net VSS is not a signal net"),
    (("N1", "N2", "N3"), "inner net N3 is not a signal net"),
    (("N1", "N2", "N1"), "an inner net is named twice"),
])
def test_bad_inner_nets_fail(kit, inner, message):
    ports = tuple(port for port in CHAIN.port_order if port not in inner)
    with pytest.raises(ResistorRowError, match=message):
        replace(CHAIN, inner=inner, port_order=ports).check(kit)


def test_inner_net_left_out_fails(kit):
    with pytest.raises(ResistorRowError, match="must be exactly the nets A VSS B N2 C"):
        replace(CHAIN, inner=("N1",)).check(kit)
    with pytest.raises(ResistorRowError, match="must be exactly"):
        replace(CHAIN, port_order=("A", "B", "C", "N1", "VSS")).check(kit)


@pytest.mark.parametrize("units, net", [
    # top of one unit to the bottom of the next
    ((("RA", "A", "VSS", 4.0), ("RC_1", "B", "N1", 2.0), ("RC_2", "N1", "N2", 2.0),
      ("RC_3", "N2", "C", 2.0)), "N1 N2"),
    # the same chain with a unit of another net between two of its units
    ((("RC_1", "B", "N1", 2.0), ("RA", "A", "VSS", 2.0), ("RC_2", "N2", "N1", 2.0),
      ("RC_3", "N2", "C", 2.0)), "N1"),
    # tops of units of two lengths
    ((("RA", "A", "VSS", 4.0), ("RC_1", "B", "N1", 2.0), ("RC_2", "N2", "N1", 4.0),
      ("RC_3", "N2", "C", 4.0)), "N1"),
])
def test_chain_that_metal_1_cannot_join_fails(kit, units, net):
    with pytest.raises(ResistorRowError, match=f"net {net} is on more than one terminal"):
        replace(CHAIN, units=units).check(kit)


def test_chain_layout_has_pins_for_outer_nets_only(kit, probe_dir):
    layout = CHAIN.layout(kit, probe_dir)
    assert layout.ports == ["A", "B", "C", "VSS"]
    body = "\n".join(layout.body)
    assert "N1" not in body and "N2" not in body
    # one metal 2 line for each of A, B and C, with its port piece on it
    columns = {tuple(box.split()[1:4:2])
               for box, layer in re.findall(r"(box [-\d ]+)\npaint (\w+)", body)
               if layer == "metal2"}
    assert len(columns) == 3


def test_chain_joins_neighbours_on_metal1(kit, probe_dir):
    plain = replace(CHAIN, units=(("RA", "A", "VSS", 4.0), ("RC_1", "B", "D", 2.0),
                                  ("RC_2", "E", "F", 2.0), ("RC_3", "G", "C", 2.0)),
                    port_order=("A", "B", "C", "D", "E", "F", "G", "VSS"), inner=())
    metal1 = {}
    for row in (CHAIN, plain):
        body = "\n".join(row.layout(kit, probe_dir).body)
        metal1[row] = [box for box, layer in re.findall(r"(box [-\d ]+)\npaint (\w+)", body)
                       if layer == "metal1"]
    # two joins in the chain where the plain row has none
    assert len(metal1[CHAIN]) == len(metal1[plain]) + 2


# ------------------------------------------------------------------------------
# Resistor units of the op-amp table
# ------------------------------------------------------------------------------

def test_series_units_alternate_their_ends():
    device = opamp.Device("RX", "resistor", ("P", "Q"), 1.41, 30.0, 4, "", series=True)
    assert opamp.units(device) == [("RX_1", "P", "RX_N1"), ("RX_2", "RX_N2", "RX_N1"),
                                   ("RX_3", "RX_N2", "RX_N3"), ("RX_4", "Q", "RX_N3")]
    assert opamp.inner_nodes(device) == ["RX_N1", "RX_N2", "RX_N3"]


def test_parallel_and_single_units_keep_their_ends():
    device = opamp.Device("RX", "resistor", ("P", "Q"), 1.41, 1.0, 2, "")
    assert opamp.units(device) == [("RX_1", "P", "Q"), ("RX_2", "P", "Q")]
    assert opamp.units(replace(device, fingers=1, series=True)) == [("RX", "P", "Q")]
    assert opamp.inner_nodes(device) == []


def test_series_transistor_fails(kit):
    table = tuple(replace(device, series=True) if device.name == "MSA" else device
                  for device in opamp.DEVICES)
    with pytest.raises(opamp.OpampError, match="MSA is a pmos, only resistor"):
        opamp.check(kit, table)


def test_no_resistor_chain_in_the_table(kit):
    assert not any(device.series for device in opamp.DEVICES)
    assert cells.BIAS_RESISTORS.inner == ()


def test_restorer_of_the_table(kit):
    lines = [line.split() for line in cells.opamp_schematic(kit).lines]
    # G7 is reached by M7's gates, CB and the source of MGC, and by no resistor
    on_g7 = {line[0] for line in lines if "G7" in line[1:-1]}
    assert on_g7 == {"XCB", "XMGC"} | {f"XM7_{index}" for index in range(1, 41)}
    by_name = {line[0]: line for line in lines}
    assert by_name["XMGC"][1:5] == ["VBG", "VKG", "G7", "VSS"]
    assert by_name["XMGP"][1:5] == ["VKG", "VBP", "VDD", "VDD"]
    assert by_name["XMGR"][1:5] == ["VBG", "VBG", "VSS", "VSS"]
    diodes = [line for line in lines if line[0].startswith("XMGK_")]
    assert len(diodes) == 16
    assert all(line[1:5] == ["VKG", "VKG", "VBG", "VSS"] for line in diodes)
