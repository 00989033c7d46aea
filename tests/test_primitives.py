# ------------------------------------------------------------------------------
# test_primitives.py     parameter checks, order and schematics of primitives
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from kulver_gain.cells import GAIN_RESISTORS, GAIN_SWITCHES
from kulver_gain.geometry import Rect
from kulver_gain.kit import KitError, load_kit
from kulver_gain.magic import Layout, MagicError
from kulver_gain.primitives.guard_ring import GuardRing, GuardRingError
from kulver_gain.primitives.resistor_array import ResistorArrayError
from kulver_gain.primitives.switch_array import PMOS_MIN_FINGER_UM, SwitchArrayError
from kulver_gain.spice import SpiceError, Subcircuit


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_unknown_device_role_fails(kit):
    with pytest.raises(KitError, match="varactor"):
        kit.device("varactor")


def test_off_grid_rectangle_fails():
    with pytest.raises(ValueError):
        Rect(0, 0, 1002, 1000)


def test_unknown_orientation_fails(kit):
    with pytest.raises(MagicError):
        Layout("cell", kit).device("M1", kit.device("nmos"), {"w": 1}, 0, 0, "R45")


def test_generated_cells_with_one_magic_name_stay_apart(kit, tmp_path):
    # Magic's parameter hash names both of these sky130_fd_pr__nfet_01v8_L9AS9X
    import klayout.db as db
    nmos = kit.device("nmos")
    layout = Layout("collide", kit)
    layout.device("M1", nmos, {"w": 5.0, "l": 1.0, "nf": 2, "guard": 0, "topc": 0,
                               "botc": 1}, 0, 0)
    layout.device("M2", nmos, {"w": 1.0, "l": 1.0, "nf": 1, "guard": 0, "topc": 0,
                               "botc": 1}, 10000, 0)
    gds = db.Layout()
    gds.read(str(layout.build(tmp_path)))
    children = {gds.cell(index).name: gds.cell(index).bbox()
                for index in gds.top_cell().each_child_cell()}
    assert sorted(children) == ["collide_gen0", "collide_gen1"]
    assert children["collide_gen0"].height() > 3 * children["collide_gen1"].height()


def test_subcircuit_refuses_multiplier(kit):
    circuit = Subcircuit("cell", ["A", "B"])
    with pytest.raises(SpiceError):
        circuit.device("M1", ["A", "B", "A", "B"], kit.device("nmos"), w=1, l=0.15, m=2)


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units", [0, -4, 2.5])
def test_resistor_group_count_must_be_positive_whole(kit, units):
    groups = (("RF", "VOUT", units),) + GAIN_RESISTORS.groups[1:]
    with pytest.raises(ResistorArrayError, match="RF"):
        replace(GAIN_RESISTORS, groups=groups).check(kit)


def test_resistor_width_below_minimum_fails(kit):
    with pytest.raises(ResistorArrayError, match="1.41"):
        replace(GAIN_RESISTORS, width=0.35).check(kit)


def test_resistor_length_below_minimum_fails(kit):
    with pytest.raises(ResistorArrayError, match="length"):
        replace(GAIN_RESISTORS, length=0.45).check(kit)


def test_resistor_array_without_groups_fails(kit):
    with pytest.raises(ResistorArrayError, match="no groups"):
        replace(GAIN_RESISTORS, groups=()).check(kit)


def test_resistor_array_without_centre_group_fails(kit):
    groups = tuple(group for group in GAIN_RESISTORS.groups if group[0] != "B0")
    with pytest.raises(ResistorArrayError, match="single-unit"):
        replace(GAIN_RESISTORS, groups=groups).check(kit)


def test_one_dummy_is_refused(kit):
    with pytest.raises(ResistorArrayError, match="dummies"):
        replace(GAIN_RESISTORS, dummies=1).check(kit)


@pytest.mark.parametrize("width", [0.495, 3.005])
def test_bus_width_outside_its_range_fails(kit, width):
    widths = (width,) + GAIN_RESISTORS.bus_widths[1:]
    with pytest.raises(ResistorArrayError, match="bus of RF"):
        replace(GAIN_RESISTORS, bus_widths=widths).check(kit)


@pytest.mark.parametrize("width", [0.5, 3.0])
def test_bus_width_at_its_limits_passes(kit, width):
    widths = (width,) + GAIN_RESISTORS.bus_widths[1:]
    replace(GAIN_RESISTORS, bus_widths=widths).check(kit)


def test_bus_width_off_grid_fails(kit):
    widths = (1.502,) + GAIN_RESISTORS.bus_widths[1:]
    with pytest.raises(ResistorArrayError, match="off the grid"):
        replace(GAIN_RESISTORS, bus_widths=widths).check(kit)


def test_one_bus_width_missing_fails(kit):
    with pytest.raises(ResistorArrayError, match="6 bus widths for 7 groups"):
        replace(GAIN_RESISTORS, bus_widths=GAIN_RESISTORS.bus_widths[1:]).check(kit)


def test_resistor_order_is_common_centroid():
    order = GAIN_RESISTORS.order()
    centre = (len(order) - 1) / 2
    for group, _, units in GAIN_RESISTORS.groups:
        slots = [slot for slot, name in enumerate(order) if name == group]
        assert len(slots) == units
        assert abs(sum(slots) / units - centre) <= 0.5


def test_resistor_schematic_counts(kit):
    text = GAIN_RESISTORS.schematic(kit).text()
    for group, net, units in GAIN_RESISTORS.groups:
        assert text.count(f" INN {net} VSS ") == units
    assert text.count(" VSS VSS VSS ") == 4
    assert " m=" not in text and " mult=" not in text


# ------------------------------------------------------------------------------
# Switch array
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units", [0, -1])
def test_switch_group_count_must_be_positive(kit, units):
    groups = GAIN_SWITCHES.groups[:1] + (("B0", "B0", units, "G0"),) + GAIN_SWITCHES.groups[2:]
    with pytest.raises(SwitchArrayError, match="B0"):
        replace(GAIN_SWITCHES, groups=groups).check(kit)


def test_switch_finger_too_short_for_its_buses_fails(kit):
    with pytest.raises(SwitchArrayError, match="source and drain buses"):
        replace(GAIN_SWITCHES, unit_width=2.1).check(kit)


def test_switch_finger_at_bus_minimum_passes(kit):
    assert PMOS_MIN_FINGER_UM == pytest.approx(1.06)
    replace(GAIN_SWITCHES, unit_width=2.12).check(kit)


def test_switch_finger_below_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="below"):
        replace(GAIN_SWITCHES, unit_width=0.6).check(kit)


def test_switch_odd_fingers_fail(kit):
    with pytest.raises(SwitchArrayError, match="even"):
        replace(GAIN_SWITCHES, fingers=3).check(kit)


def test_switch_array_without_groups_fails(kit):
    with pytest.raises(SwitchArrayError, match="no groups"):
        replace(GAIN_SWITCHES, groups=()).check(kit)


def test_switch_schematic_widths(kit):
    text = GAIN_SWITCHES.schematic(kit).text()
    for group, node, units, control in GAIN_SWITCHES.groups:
        assert text.count(f" {node} ") >= 2 * units
    assert text.count("w=8 l=0.15") == 2 * sum(group[2] for group in GAIN_SWITCHES.groups)


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def test_guard_ring_kind_must_be_p_or_n():
    with pytest.raises(GuardRingError, match="kind"):
        GuardRing("x", Rect(0, 0, 2000, 2000))


def test_guard_ring_too_small_fails():
    with pytest.raises(GuardRingError):
        GuardRing("p", Rect(0, 0, 500, 2000))


# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------

MAG = """magic
tech sky130A
{scale}timestamp 1
<< metal1 >>
rect -230 -460 230 520
<< end >>
"""


@pytest.mark.parametrize("scale, unit", [("magscale 1 2\n", 5), ("", 10)])
def test_read_mag_takes_the_file_scale(tmp_path, scale, unit):
    from kulver_gain.devices import read_mag

    path = tmp_path / "cell.mag"
    path.write_text(MAG.format(scale=scale))
    layers, _ = read_mag(path)
    assert layers["metal1"] == [Rect(-230 * unit, -460 * unit, 230 * unit, 520 * unit)]
