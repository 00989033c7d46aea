# ------------------------------------------------------------------------------
# test_cascode_mirror.py     parameter checks and views of the cascoded mirror
# ------------------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from kulver_gain.geometry import GRID_NM
from kulver_gain.kit import load_kit
from kulver_gain.primitives.cascode_mirror import CascodeMirror, CascodeMirrorError

# A mirror of fixed size, apart from the sizing of the cell fold_mirror
FOLD_MIRROR = CascodeMirror(
    name="fold_mirror",
    bottom_width=2.5, bottom_fingers=4, bottom_length=2.0,
    cascode_width=5.0, cascode_fingers=4, cascode_length=0.5,
    dummies=1,
)

BOX = re.compile(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def layout(kit, tmp_path_factory):
    return FOLD_MIRROR.layout(kit, tmp_path_factory.mktemp("probe"))


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

def test_cell_parameters_pass(kit):
    assert FOLD_MIRROR.check(kit) == kit.device("nmos")


@pytest.mark.parametrize("field", ["bottom_fingers", "cascode_fingers"])
@pytest.mark.parametrize("fingers", [0, -2, 3, 2.0, True])
def test_fingers_must_be_positive_even(kit, field, fingers):
    with pytest.raises(CascodeMirrorError, match="positive even"):
        replace(FOLD_MIRROR, **{field: fingers}).check(kit)


@pytest.mark.parametrize("dummies", [0, -1, 1.0])
def test_dummies_must_be_at_least_one(kit, dummies):
    with pytest.raises(CascodeMirrorError, match="dummy"):
        replace(FOLD_MIRROR, dummies=dummies).check(kit)


@pytest.mark.parametrize("field", ["bottom_width", "cascode_width"])
def test_width_below_kit_minimum_fails(kit, field):
    with pytest.raises(CascodeMirrorError, match="below the kit's 0.42"):
        replace(FOLD_MIRROR, **{field: 0.415}).check(kit)


@pytest.mark.parametrize("field", ["bottom_length", "cascode_length"])
def test_length_below_kit_minimum_fails(kit, field):
    with pytest.raises(CascodeMirrorError, match="below the kit's 0.15"):
        replace(FOLD_MIRROR, **{field: 0.145}).check(kit)


@pytest.mark.parametrize("field, value", [("bottom_width", 2.502), ("bottom_length", 2.001),
                                          ("cascode_width", 5.003), ("cascode_length", 0.504)])
def test_off_grid_size_fails(kit, field, value):
    with pytest.raises(CascodeMirrorError, match="off the grid"):
        replace(FOLD_MIRROR, **{field: value}).check(kit)


@pytest.mark.parametrize("field, value", [("bottom_width", 2.505), ("bottom_length", 1.995),
                                          ("cascode_width", 4.995), ("cascode_length", 0.355)])
def test_size_on_half_generator_step_fails(kit, field, value):
    with pytest.raises(CascodeMirrorError, match="10 nm steps"):
        replace(FOLD_MIRROR, **{field: value}).check(kit)
    replace(FOLD_MIRROR, **{field: round(value + 0.005, 3)}).check(kit)


@pytest.mark.parametrize("field", ["bottom_length", "cascode_length"])
def test_length_where_gate_contacts_alternate_fails(kit, field):
    with pytest.raises(CascodeMirrorError, match="alternates"):
        replace(FOLD_MIRROR, **{field: 0.25}).check(kit)
    replace(FOLD_MIRROR, **{field: 0.26}).check(kit)


@pytest.mark.parametrize("field, limit", [("bottom_width", 1.1), ("cascode_width", 1.8)])
def test_finger_too_narrow_for_lanes_fails(kit, field, limit):
    with pytest.raises(CascodeMirrorError, match="lanes"):
        replace(FOLD_MIRROR, **{field: round(limit - 0.01, 3)}).check(kit)
    replace(FOLD_MIRROR, **{field: limit}).check(kit)


@pytest.mark.parametrize("nets", [{"input": "A"}, {"output": "B"}, {"bias": "IN"},
                                  {"ground": "OUT"}])
def test_nets_must_differ(kit, nets):
    with pytest.raises(CascodeMirrorError, match="differ"):
        replace(FOLD_MIRROR, **nets).check(kit)


# ------------------------------------------------------------------------------
# Order and schematic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_drain_order_is_common_centroid(fingers):
    order = replace(FOLD_MIRROR, bottom_fingers=fingers).order()
    slots = {owner: [slot for slot, name in enumerate(order) if name == owner]
             for owner in "AB"}
    assert len(slots["A"]) == len(slots["B"]) == fingers // 2
    assert sum(slots["A"]) == sum(slots["B"])


def test_schematic_ports_and_sizes(kit):
    circuit = FOLD_MIRROR.schematic(kit)
    assert circuit.ports == ["IN", "OUT", "VCN", "VSS"]
    text = circuit.text()
    assert " m=" not in text and " mult=" not in text
    widths = {}
    for line in circuit.lines:
        name, d, g, s, b, model, w, l = line.split()
        key = (d, g, s, b, l)
        widths[key] = widths.get(key, 0) + float(w.removeprefix("w="))
    assert widths == {
        ("A", "IN", "VSS", "VSS", "l=2"): 10.0,
        ("B", "IN", "VSS", "VSS", "l=2"): 10.0,
        ("IN", "VCN", "A", "VSS", "l=0.5"): 20.0,
        ("OUT", "VCN", "B", "VSS", "l=0.5"): 20.0,
        ("VSS", "VSS", "VSS", "VSS", "l=2"): 5.0,
        ("VSS", "VSS", "VSS", "VSS", "l=0.5"): 10.0,
    }


def test_schematic_dummies_follow_parameter(kit):
    text = replace(FOLD_MIRROR, dummies=3).schematic(kit).text()
    assert text.count(" VSS VSS VSS VSS ") == 12


# ------------------------------------------------------------------------------
# Layout pins
# ------------------------------------------------------------------------------

def test_ports_in_order(layout):
    assert layout.ports == ["IN", "OUT", "VCN", "VSS"]


def test_signal_pins_reach_top_edge_on_metal2(layout):
    top = max(int(match[3]) for match in BOX.findall("\n".join(layout.body))) * GRID_NM
    for net in ("IN", "OUT", "VCN"):
        [(layer, rect)] = layout.pins[net]
        assert layer == "metal2"
        assert rect.y1 == top


def test_ground_pin_on_ring(layout):
    [(layer, rect)] = layout.pins["VSS"]
    assert layer == "metal1"
    assert rect.width > 20000
