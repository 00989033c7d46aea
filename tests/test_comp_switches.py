# ------------------------------------------------------------------------------
# test_comp_switches.py     transmission-gate switch array and its checks
# ------------------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from kulver_gain.cells import GAIN_SWITCHES
from kulver_gain.devices import read_mag
from kulver_gain.geometry import GRID_NM, Rect
from kulver_gain.kit import load_kit
from kulver_gain.primitives.switch_array import (TGATE_MIN_FINGER_UM, SwitchArray,
                                                 SwitchArrayError)

# An array of fixed size, apart from the sizing of the cell comp_switches
COMP_SWITCHES = SwitchArray(
    name="comp_switches",
    kind="tgate",
    groups=(("CF", "CAPF", 5, "on"), ("K0", "CAP0", 2, "C0"), ("K1", "CAP1", 4, "C1"),
            ("K2", "CAP2", 8, "C2")),
    common="OUT1",
    unit_width=2.0,
    unit_width_n=1.0,
    fingers=1,
    length=0.15,
)

PORTS = ["CAPF", "CAP0", "CAP1", "CAP2", "OUT1", "C0", "C1", "C2", "VDD", "VSS"]
BOX = re.compile(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def with_group(index, group):
    groups = list(COMP_SWITCHES.groups)
    groups[index] = group
    return replace(COMP_SWITCHES, groups=tuple(groups))


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

def test_cell_parameters_pass(kit):
    COMP_SWITCHES.check(kit)


def test_unknown_kind_fails(kit):
    with pytest.raises(SwitchArrayError, match="unknown kind 'ngate'"):
        replace(COMP_SWITCHES, kind="ngate").check(kit)


def test_tgate_without_groups_fails(kit):
    with pytest.raises(SwitchArrayError, match="no groups"):
        replace(COMP_SWITCHES, groups=()).check(kit)


@pytest.mark.parametrize("units", [0, -2, 1.5])
def test_tgate_unit_count_must_be_positive_whole(kit, units):
    with pytest.raises(SwitchArrayError, match="K1"):
        with_group(2, ("K1", "CAP1", units, "C1")).check(kit)


def test_tgate_group_named_twice_fails(kit):
    with pytest.raises(SwitchArrayError, match="twice"):
        with_group(2, ("K0", "CAP1", 4, "C1")).check(kit)


def test_tgate_node_on_common_fails(kit):
    with pytest.raises(SwitchArrayError, match="K1"):
        with_group(2, ("K1", "OUT1", 4, "C1")).check(kit)


def test_tgate_control_on_supply_fails(kit):
    with pytest.raises(SwitchArrayError, match="K1"):
        with_group(2, ("K1", "CAP1", 4, "VDD")).check(kit)


def test_tgate_shared_control_fails(kit):
    with pytest.raises(SwitchArrayError, match="share"):
        with_group(2, ("K1", "CAP1", 4, "C0")).check(kit)


def test_tgate_common_on_ground_fails(kit):
    with pytest.raises(SwitchArrayError, match="three nets"):
        replace(COMP_SWITCHES, common="VSS").check(kit)


@pytest.mark.parametrize("fingers", [0, -1, 1.0])
def test_tgate_fingers_must_be_positive_whole(kit, fingers):
    with pytest.raises(SwitchArrayError, match="whole"):
        replace(COMP_SWITCHES, fingers=fingers).check(kit)


def test_tgate_takes_odd_fingers(kit):
    replace(COMP_SWITCHES, unit_width=3.0, unit_width_n=3.0, fingers=3).check(kit)


def test_pmos_kind_still_refuses_odd_fingers(kit):
    with pytest.raises(SwitchArrayError, match="even"):
        replace(GAIN_SWITCHES, fingers=1).check(kit)


def test_nfet_finger_below_kit_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="nfet_01v8 is below the kit's 0.42"):
        replace(COMP_SWITCHES, unit_width_n=0.415).check(kit)


def test_pfet_finger_below_kit_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="pfet_01v8 is below the kit's 0.42"):
        replace(COMP_SWITCHES, unit_width=0.415).check(kit)


def test_nfet_finger_below_bus_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="two buses"):
        replace(COMP_SWITCHES, unit_width_n=TGATE_MIN_FINGER_UM - 0.005).check(kit)


def test_pfet_finger_below_bus_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="two buses"):
        replace(COMP_SWITCHES, unit_width=2 * TGATE_MIN_FINGER_UM - 0.01,
                fingers=2).check(kit)


def test_finger_at_bus_minimum_passes(kit):
    replace(COMP_SWITCHES, unit_width_n=TGATE_MIN_FINGER_UM).check(kit)


def test_nfet_finger_off_grid_fails(kit):
    with pytest.raises(SwitchArrayError, match="off the grid"):
        replace(COMP_SWITCHES, unit_width_n=1.002).check(kit)


def test_tgate_length_off_grid_fails(kit):
    with pytest.raises(SwitchArrayError, match="off the grid"):
        replace(COMP_SWITCHES, length=0.152).check(kit)


def test_tgate_length_below_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="length 0.145"):
        replace(COMP_SWITCHES, length=0.145).check(kit)


def test_driver_below_minimum_fails(kit):
    with pytest.raises(SwitchArrayError, match="nfet_01v8 is below"):
        replace(COMP_SWITCHES, driver_n=0.415).check(kit)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def instances(kit, array=COMP_SWITCHES):
    lines = array.schematic(kit).text().splitlines()
    return [line.split() for line in lines if line.startswith("X")]


def test_tgate_ports_in_order(kit):
    header = COMP_SWITCHES.schematic(kit).text().splitlines()[0].split()
    assert header[2:] == PORTS


def test_tgate_units_are_parallel_pairs(kit):
    rows = instances(kit)
    for group, node, units, _ in COMP_SWITCHES.groups:
        pfets = [r for r in rows if r[0].startswith(f"XMP_{group}_") and r[1] == node]
        nfets = [r for r in rows if r[0].startswith(f"XMN_{group}_") and r[1] == node]
        assert len(pfets) == len(nfets) == units * COMP_SWITCHES.fingers
        assert all(r[3] == "OUT1" and r[4] == "VDD" and r[6] == "w=2" for r in pfets)
        assert all(r[3] == "OUT1" and r[4] == "VSS" and r[6] == "w=1" for r in nfets)


def test_tgate_on_group_gates(kit):
    rows = [r for r in instances(kit) if r[1] == "CAPF"]
    assert {r[2] for r in rows if "pfet" in r[5]} == {"VSS"}
    assert {r[2] for r in rows if "nfet" in r[5]} == {"VDD"}


def test_tgate_driver_is_two_inverters(kit):
    rows = instances(kit)
    for group, node, units, control in COMP_SWITCHES.groups[1:]:
        drivers = [r[1:5] for r in rows if r[0].startswith(f"XM") and "_driver_" in r[0]
                   and r[0].split("_")[1] == group]
        assert sorted(drivers) == sorted([
            [f"{group}_gate_p", control, "VDD", "VDD"],
            [f"{group}_gate_p", control, "VSS", "VSS"],
            [f"{group}_gate_n", f"{group}_gate_p", "VDD", "VDD"],
            [f"{group}_gate_n", f"{group}_gate_p", "VSS", "VSS"]])
        # the control input sees exactly one inverter
        assert sum(r[2] == control for r in rows) == 2


def test_tgate_schematic_has_no_multiplier(kit):
    text = COMP_SWITCHES.schematic(kit).text()
    assert " m=" not in text and " mult=" not in text


# ------------------------------------------------------------------------------
# Layout pins
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layout(kit, tmp_path_factory):
    return COMP_SWITCHES.layout(kit, tmp_path_factory.mktemp("probe"))


def extent(layout):
    """Bounding box, in nm, of every box the script paints or labels."""
    boxes = [tuple(int(v) * GRID_NM for v in match.groups())
             for command in layout.body for line in command.splitlines()
             if (match := BOX.match(line))]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def test_every_port_has_a_pin(layout):
    assert sorted(layout.pins) == sorted(PORTS)


def test_pins_on_metal_2_at_the_edges(layout):
    x0, y0, x1, y1 = extent(layout)
    for net in ("CAPF", "CAP0", "CAP1", "CAP2"):
        assert [(layer, rect.y1) for layer, rect in layout.pins[net]] == [("metal2", y1)]
    for net in ("C0", "C1", "C2"):
        assert [(layer, rect.y0) for layer, rect in layout.pins[net]] == [("metal2", y0)]
    assert [(layer, rect.x1) for layer, rect in layout.pins["OUT1"]] == [("metal2", x1)]


# ------------------------------------------------------------------------------
# Probe reader
# ------------------------------------------------------------------------------

# Magic leaves magscale out of a cell that fits the 10 nm grid. The cases
# are written here because .mag files are not committed.
LAMBDA_MAG = """magic
tech sky130A
timestamp 0
<< ndiffc >>
rect -30 -40 -7 60
<< metal1 >>
rect -33 -45 -5 65
<< properties >>
string FIXED_BBOX -40 -50 40 70
<< end >>
"""
HALF_LAMBDA_MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiffc >>
rect -60 -80 -14 120
<< metal1 >>
rect -66 -90 -10 130
<< properties >>
string FIXED_BBOX -80 -100 80 140
<< end >>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_mag_without_magscale_reads_in_lambda(tmp_path):
    layers, properties = read_mag(write(tmp_path, "lambda.mag", LAMBDA_MAG))
    assert layers["metal1"] == [Rect(-330, -450, -50, 650)]
    assert properties["FIXED_BBOX"] == Rect(-400, -500, 400, 700)


def test_mag_with_magscale_reads_the_same(tmp_path):
    assert (read_mag(write(tmp_path, "half.mag", HALF_LAMBDA_MAG))
            == read_mag(write(tmp_path, "lambda.mag", LAMBDA_MAG)))
