# ------------------------------------------------------------------------------
# test_parameters.py     type and sign checks when a primitive is made
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import replace

import pytest

from kulver_gain.geometry import Rect
from kulver_gain.primitives.cap_bank import CapBank, CapBankError
from kulver_gain.primitives.cascode_mirror import CascodeMirror, CascodeMirrorError
from kulver_gain.primitives.device_row import DeviceRow, DeviceRowError, Mos
from kulver_gain.primitives.guard_ring import GuardRing, GuardRingError
from kulver_gain.primitives.input_pair import InputPair, InputPairError
from kulver_gain.primitives.parameters import counts, records, sizes
from kulver_gain.primitives.resistor_array import ResistorArray, ResistorArrayError
from kulver_gain.primitives.resistor_row import ResistorRow, ResistorRowError
from kulver_gain.primitives.switch_array import SwitchArray, SwitchArrayError

# made without a kit: none of these is checked against one here
MOS      = Mos("M1", "D", "G", "S", width=1.0, length=0.5)
BANK     = CapBank("bank", groups=(("A", "N1", 2),), columns=2, rows=1)
MIRROR   = CascodeMirror("mirror")
ROW      = DeviceRow("row", "nmos", devices=(MOS,))
RING     = GuardRing("p", Rect(0, 0, 1000, 1000))
PAIR     = InputPair("pair")
ARRAY    = ResistorArray("array", groups=(("A", "N1", 1),))
RESISTOR = ResistorRow("resistors", units=(("R1", "A", "B", 10.0),))
SWITCHES = SwitchArray("switches", groups=(("A", "N1", 1, "G0"),))

# (base, error, field, value) for a size and a count of every primitive; a
# clearance of 0 nm is allowed, so the zero ring area stands in below
BAD = [(primitive, error, field, value)
       for primitive, error, fields in [
           (BANK, CapBankError, ("side", "columns")),
           (MIRROR, CascodeMirrorError, ("bottom_width", "cascode_fingers")),
           (MOS, DeviceRowError, ("width", "fingers")),
           (ROW, DeviceRowError, ("dummies",)),
           (RING, GuardRingError, ("clearance",)),
           (PAIR, InputPairError, ("finger_width", "fingers")),
           (ARRAY, ResistorArrayError, ("length", "dummies")),
           (RESISTOR, ResistorRowError, ("width", "dummies")),
           (SWITCHES, SwitchArrayError, ("unit_width", "fingers")),
       ]
       for field in fields
       for value in ("2", -1, 0)
       if (field, value) != ("clearance", 0)]


def label(case):
    primitive, _, field, value = case
    return f"{type(primitive).__name__}-{field}-{value!r}"


# ------------------------------------------------------------------------------
# Every primitive
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", BAD, ids=[label(case) for case in BAD])
def test_bad_size_or_count_fails_when_made(case):
    primitive, error, field, value = case
    with pytest.raises(error, match=f"not {re.escape(repr(value))}$"):
        replace(primitive, **{field: value})


def test_good_primitives_are_made():
    for primitive in (MOS, BANK, MIRROR, ROW, RING, PAIR, ARRAY, RESISTOR, SWITCHES):
        assert replace(primitive) == primitive


def test_zero_ring_area_fails():
    with pytest.raises(GuardRingError, match="0.6 um"):
        GuardRing("p", Rect(0, 0, 0, 1000))


def test_ring_clearance_of_zero_is_made():
    assert GuardRing("p", Rect(0, 0, 1000, 1000), clearance=0).clearance == 0


@pytest.mark.parametrize("inner", [(0, 0, 1000, 1000), None, "box"])
def test_ring_needs_a_rect(inner):
    with pytest.raises(GuardRingError, match="not a Rect"):
        GuardRing("p", inner)


@pytest.mark.parametrize("kind", [["p"], 1, "x"])
def test_ring_kind_must_be_p_or_n(kind):
    with pytest.raises(GuardRingError, match="is not 'p' or 'n'"):
        GuardRing(kind, Rect(0, 0, 1000, 1000))


def test_cap_bank_ring_of_zero_is_made_and_minus_one_fails():
    assert replace(BANK, ring=0).ring == 0
    with pytest.raises(CapBankError, match="ring must be a whole number of at least 0"):
        replace(BANK, ring=-1)


# ------------------------------------------------------------------------------
# Nested counts and sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units", ["2", -1, 0])
def test_group_units_fail_when_made(units):
    with pytest.raises(CapBankError, match="group A needs"):
        replace(BANK, groups=(("A", "N1", units),))
    with pytest.raises(ResistorArrayError, match="units of group A"):
        replace(ARRAY, groups=(("A", "N1", units),))
    with pytest.raises(SwitchArrayError, match="units of group A"):
        replace(SWITCHES, groups=(("A", "N1", units, "G0"),))


def test_second_of_two_groups_of_one_name_is_checked():
    with pytest.raises(ResistorArrayError, match="not -1"):
        replace(ARRAY, groups=(("A", "N1", 1), ("A", "N2", -1)))
    with pytest.raises(ResistorArrayError, match="not -1"):
        replace(ARRAY, groups=(("A", "N1", -1), ("A", "N2", 1)))


@pytest.mark.parametrize("length", ["10", -10.0, 0.0])
def test_resistor_unit_length_fails_when_made(length):
    with pytest.raises(ResistorRowError, match="length of R1"):
        replace(RESISTOR, units=(("R1", "A", "B", length),))


@pytest.mark.parametrize("width", ["1.5", -1.5, 0])
def test_bus_width_fails_when_made(width):
    with pytest.raises(ResistorArrayError, match="bus width 2"):
        replace(ARRAY, bus_widths=(1.5, width))


@pytest.mark.parametrize("fingers", ["2", -2, 0])
def test_segment_fingers_fail_when_made(fingers):
    with pytest.raises(DeviceRowError, match="row 1 gives M1"):
        replace(ROW, rows=((("M1", fingers),),))


@pytest.mark.parametrize("groups, match", [
    ("A N1 2", "groups must be a tuple"),
    ((("A", "N1"),), "is not \\(group, net, units\\)"),
    ((("A", "N1", 2, "x"),), "is not \\(group, net, units\\)"),
    (("A",), "is not \\(group, net, units\\)"),
])
def test_garbled_groups_fail(groups, match):
    with pytest.raises(CapBankError, match=match):
        replace(BANK, groups=groups)


@pytest.mark.parametrize("change, match", [
    ({"devices": "M1"}, "devices must be a tuple"),
    ({"devices": ("M1",)}, "is not a Mos"),
    ({"rows": "M1 1"}, "rows must be a tuple"),
    ({"rows": (("M1", 1),)}, "is not \\(device, fingers\\)"),
])
def test_garbled_rows_fail(change, match):
    with pytest.raises(DeviceRowError, match=match):
        replace(ROW, **change)


def test_garbled_units_fail():
    with pytest.raises(ResistorRowError, match="is not \\(name, bottom net, top net, length\\)"):
        replace(RESISTOR, units=(("R1", "A", "B"),))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, True, None, 1j, "1"])
def test_size_must_be_a_finite_real(value):
    with pytest.raises(ValueError, match="w must be a positive number"):
        sizes(ValueError, "cell", {"w": value})


def test_least_size_above_zero_passes():
    sizes(ValueError, "cell", {"w": 1e-12, "l": 5})


@pytest.mark.parametrize("value", [1.0, True, "1", None, 0, -1])
def test_count_must_be_a_positive_int(value):
    with pytest.raises(ValueError, match="n must be a positive whole number"):
        counts(ValueError, "cell", {"n": value})


def test_count_at_its_least_passes_and_one_below_fails():
    counts(ValueError, "cell", {"n": 2}, least=2)
    with pytest.raises(ValueError, match="at least 2, not 1"):
        counts(ValueError, "cell", {"n": 1}, least=2)


def test_first_bad_value_is_named_in_either_order():
    with pytest.raises(ValueError, match="a must be"):
        counts(ValueError, "cell", [("a", 0), ("b", 1)])
    with pytest.raises(ValueError, match="b must be"):
        counts(ValueError, "cell", [("a", 1), ("b", 0)])


def test_wanted_rule_is_named():
    with pytest.raises(ValueError, match="n must be a positive even number, not 0"):
        counts(ValueError, "cell", {"n": 0}, wanted="a positive even number")


def test_records_of_the_wrong_length_fail():
    records(ValueError, "cell", (("a", 1),), ("name", "value"), "items")
    with pytest.raises(ValueError, match="items entry \\('a',\\) is not \\(name, value\\)"):
        records(ValueError, "cell", (("a",),), ("name", "value"), "items")
