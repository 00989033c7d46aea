# ------------------------------------------------------------------------------
# test_input_pair.py     parameter checks, placement and views of the pair
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from kulver_gain.cells import INPUT_PAIR
from kulver_gain.kit import load_kit
from kulver_gain.primitives.input_pair import InputPairError, PLACEMENTS


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def pins(kit, tmp_path_factory):
    layout = INPUT_PAIR.layout(kit, tmp_path_factory.mktemp("probe"))
    return layout.ports, layout.pins


# ------------------------------------------------------------------------------
# Parameter limits
# ------------------------------------------------------------------------------

def test_cell_parameters_pass(kit):
    assert INPUT_PAIR.check(kit) == kit.device("nmos")


@pytest.mark.parametrize("width, message", [
    (0.41, "below the kit's 0.42 um"),
    (2.2, "three metal 2 buses"),
    (5.0025, "off the grid"),
])
def test_bad_finger_width_fails(kit, width, message):
    with pytest.raises(InputPairError, match=message):
        replace(INPUT_PAIR, finger_width=width).check(kit)


def test_narrowest_finger_passes(kit):
    replace(INPUT_PAIR, finger_width=2.25).check(kit)


@pytest.mark.parametrize("length, message", [
    (0.14, "below the kit's 0.15 um"),
    (0.25, "above and below in turn"),
    (1.0025, "off the grid"),
])
def test_bad_length_fails(kit, length, message):
    with pytest.raises(InputPairError, match=message):
        replace(INPUT_PAIR, length=length).check(kit)


def test_shortest_length_passes(kit):
    replace(INPUT_PAIR, length=0.3).check(kit)


@pytest.mark.parametrize("placement, fingers", [
    ("quad", 30), ("quad", 34), ("quad", 0), ("quad", -4), ("quad", 32.0),
    ("abba", 28), ("abba", 36),
])
def test_fingers_that_do_not_split_fail(kit, placement, fingers):
    with pytest.raises(InputPairError, match="sections of an even number"):
        replace(INPUT_PAIR, placement=placement, fingers=fingers).check(kit)


@pytest.mark.parametrize("placement, fingers", [("quad", 4), ("quad", 36), ("abba", 8),
                                                ("abba", 40)])
def test_fingers_that_split_pass(kit, placement, fingers):
    replace(INPUT_PAIR, placement=placement, fingers=fingers).check(kit)


@pytest.mark.parametrize("dummies", [0, -1, 1.5])
def test_bad_dummy_count_fails(kit, dummies):
    with pytest.raises(InputPairError, match="dummy"):
        replace(INPUT_PAIR, dummies=dummies).check(kit)


def test_one_dummy_passes(kit):
    replace(INPUT_PAIR, dummies=1).check(kit)


def test_unknown_placement_fails(kit):
    with pytest.raises(InputPairError, match="placement 'abab'"):
        replace(INPUT_PAIR, placement="abab").check(kit)


def test_source_on_ground_fails(kit):
    with pytest.raises(InputPairError, match="named twice"):
        replace(INPUT_PAIR, source="VSS").check(kit)


def test_section_too_narrow_for_crossover_fails(kit, tmp_path):
    # two fingers of 0.5 um make a 1.87 um section, the crossover needs 2 um
    pair = replace(INPUT_PAIR, fingers=4, length=0.5, finger_width=2.5)
    pair.check(kit)
    with pytest.raises(InputPairError, match="crossover"):
        pair.layout(kit, tmp_path)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("placement", sorted(PLACEMENTS))
def test_placement_is_common_centroid(placement):
    rows = PLACEMENTS[placement]
    assert len({len(row) for row in rows}) == 1
    columns = len(rows[0])
    centre = ((columns - 1) / 2, 0.5)
    for side in ("A", "B"):
        slots = [(column, row) for row, names in enumerate(rows)
                 for column, name in enumerate(names) if name == side]
        assert len(slots) == columns
        assert sum(x for x, _ in slots) / len(slots) == centre[0]
        assert sum(y for _, y in slots) / len(slots) == centre[1]


def test_cell_sections(kit):
    assert INPUT_PAIR.sections_per_side() == 2
    assert INPUT_PAIR.section_fingers() == 16
    assert replace(INPUT_PAIR, placement="abba").section_fingers() == 8


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_counts(kit):
    text = INPUT_PAIR.schematic(kit).text()
    assert text.splitlines()[0] == ".subckt input_pair DA DB GA GB S VSS"
    assert text.count(" DA GA S VSS ") == 32
    assert text.count(" DB GB S VSS ") == 32
    assert text.count(" VSS VSS VSS VSS ") == 8
    assert text.count("w=5 l=1") == 72
    assert " m=" not in text and " mult=" not in text and " nf=" not in text


def test_side_width_is_160_um(kit):
    assert INPUT_PAIR.fingers * INPUT_PAIR.finger_width == 160
    assert INPUT_PAIR.length == 1


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_port_order(pins):
    ports, _ = pins
    assert ports == ["DA", "DB", "GA", "GB", "S", "VSS"]


def test_ports_reach_the_edges(pins):
    _, shapes = pins
    every = [rect for pieces in shapes.values() for _, rect in pieces]
    top = max(rect.y1 for rect in every)
    bottom = min(rect.y0 for rect in every)
    left = min(rect.x0 for rect in every)
    right = max(rect.x1 for rect in every)

    (layer_a, drain_a), = shapes["DA"]
    (layer_b, drain_b), = shapes["DB"]
    assert layer_a == layer_b == "metal2"
    assert drain_a.y1 == drain_b.y1 == top

    (layer_a, gate_a), = shapes["GA"]
    (layer_b, gate_b), = shapes["GB"]
    assert layer_a == layer_b == "metal2"
    assert gate_a.x0 == left and gate_b.x1 == right

    (layer, source), = shapes["S"]
    assert layer == "metal2" and source.y0 == bottom
    (layer, ground), = shapes["VSS"]
    assert layer == "metal1" and ground.y1 == top


def test_ports_mirror_between_sides(pins):
    _, shapes = pins
    drain_a, drain_b = shapes["DA"][0][1], shapes["DB"][0][1]
    gate_a, gate_b = shapes["GA"][0][1], shapes["GB"][0][1]
    middle = drain_a.x0 + drain_b.x1
    assert gate_a.x0 + gate_b.x1 == middle
    assert (drain_a.width, drain_a.height) == (drain_b.width, drain_b.height)
    assert (gate_a.width, gate_a.height) == (gate_b.width, gate_b.height)
    source = shapes["S"][0][1]
    assert source.x0 + source.x1 == middle
