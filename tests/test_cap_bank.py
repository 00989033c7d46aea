# ------------------------------------------------------------------------------
# test_cap_bank.py     parameter checks, placement and views of the MiM bank
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from kulver_gain.kit import load_kit
from kulver_gain.primitives.cap_bank import CapBank, CapBankError

# A bank of fixed size, so that the placement and schematic cases do not
# follow the sizing of the cell comp_caps.
COMP_CAPS = CapBank(
    name="comp_caps",
    groups=(("CF", "CAPF", 5), ("K0", "CAP0", 2), ("K1", "CAP1", 4), ("K2", "CAP2", 8)),
    columns=5,
    rows=4,
    side=12.0,
)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def with_group(index, group):
    groups = list(COMP_CAPS.groups)
    groups[index] = group
    return replace(COMP_CAPS, groups=tuple(groups))


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def test_cell_parameters_pass(kit):
    assert COMP_CAPS.check(kit) == "sky130_fd_pr__cap_mim_m3_1"


@pytest.mark.parametrize("units", [0, -2, 2.5, "2", True])
def test_group_units_must_be_positive_whole(kit, units):
    with pytest.raises(CapBankError, match="K0 needs a positive whole number"):
        with_group(1, ("K0", "CAP0", units)).check(kit)


def test_bank_without_groups_fails(kit):
    with pytest.raises(CapBankError, match="no groups"):
        replace(COMP_CAPS, groups=()).check(kit)


def test_repeated_group_name_fails(kit):
    with pytest.raises(CapBankError, match="named twice"):
        with_group(1, ("CF", "CAP0", 2)).check(kit)


def test_repeated_group_net_fails(kit):
    with pytest.raises(CapBankError, match="share a net"):
        with_group(1, ("K0", "CAPF", 2)).check(kit)


@pytest.mark.parametrize("net", ["VOUT", "VSS"])
def test_group_on_common_or_ring_net_fails(kit, net):
    with pytest.raises(CapBankError, match=f"uses net {net}"):
        with_group(1, ("K0", net, 2)).check(kit)


def test_common_equal_to_ring_net_fails(kit):
    with pytest.raises(CapBankError, match="both VSS"):
        replace(COMP_CAPS, common="VSS").check(kit)


# ------------------------------------------------------------------------------
# Unit size and spacing
# ------------------------------------------------------------------------------

def test_smallest_side_passes(kit):
    replace(COMP_CAPS, side=2.0).check(kit)


def test_side_below_minimum_fails(kit):
    with pytest.raises(CapBankError, match="below the kit's 2.0 um"):
        replace(COMP_CAPS, side=1.99).check(kit)


def test_side_above_maximum_fails(kit):
    with pytest.raises(CapBankError, match="above the kit's 30.0 um"):
        replace(COMP_CAPS, side=30.01).check(kit)


@pytest.mark.parametrize("side", [12.005, 12.001])
def test_side_off_grid_fails(kit, side):
    with pytest.raises(CapBankError, match="off the 10 nm grid"):
        replace(COMP_CAPS, side=side).check(kit)


def test_spacing_below_minimum_fails(kit):
    with pytest.raises(CapBankError, match="spacing 1.195 um is below"):
        replace(COMP_CAPS, spacing=1.195).check(kit)


def test_spacing_off_grid_fails(kit):
    with pytest.raises(CapBankError, match="off the grid"):
        replace(COMP_CAPS, spacing=1.502).check(kit)


# ------------------------------------------------------------------------------
# Grid and ring
# ------------------------------------------------------------------------------

def test_grid_too_small_fails(kit):
    with pytest.raises(CapBankError, match="19 units do not fit a 6 x 3 block"):
        replace(COMP_CAPS, columns=6, rows=3).check(kit)


def test_grid_with_a_spare_row_fails(kit):
    with pytest.raises(CapBankError, match="leaves 6 slots spare"):
        replace(COMP_CAPS, columns=5, rows=5).check(kit)


@pytest.mark.parametrize("columns, rows", [(0, 4), (5, -4), (5.0, 4)])
def test_grid_must_be_positive_whole(kit, columns, rows):
    with pytest.raises(CapBankError, match="positive whole number"):
        replace(COMP_CAPS, columns=columns, rows=rows).check(kit)


@pytest.mark.parametrize("ring", [-1, 4, 1.0])
def test_ring_out_of_range_fails(kit, ring):
    with pytest.raises(CapBankError, match="ring must be"):
        replace(COMP_CAPS, ring=ring).check(kit)


def test_views_refuse_bad_parameters(kit, tmp_path):
    bad = replace(COMP_CAPS, side=1.99)
    with pytest.raises(CapBankError):
        bad.schematic(kit)
    with pytest.raises(CapBankError):
        bad.layout(kit, tmp_path)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bank", [
    COMP_CAPS,
    replace(COMP_CAPS, columns=5, rows=5, groups=COMP_CAPS.groups + (("K3", "CAP3", 6),)),
    replace(COMP_CAPS, columns=3, rows=3, groups=(("A", "NA", 4), ("B", "NB", 5))),
])
def test_placement_fills_block_in_mirrored_pairs(bank):
    slots = bank.placement()
    assert len(slots) == bank.columns * bank.rows
    for group, _, units in bank.groups:
        cells = [cell for cell, name in slots.items() if name == group]
        assert len(cells) == units
        mirrored = [(bank.columns - 1 - c, bank.rows - 1 - r) for c, r in cells]
        assert len(set(cells) - set(mirrored)) <= units % 2


def test_cell_centroids():
    slots = COMP_CAPS.placement()
    centre = ((COMP_CAPS.columns - 1) / 2, (COMP_CAPS.rows - 1) / 2)
    for group, _, units in COMP_CAPS.groups:
        cells = [cell for cell, name in slots.items() if name == group]
        x = sum(c for c, _ in cells) / units - centre[0]
        y = sum(r for _, r in cells) / units - centre[1]
        # the odd unit of CF sits half a pitch off the centre, beside the spare slot
        limit = 0.5 / units if units % 2 else 0
        assert abs(x) <= limit + 1e-9 and abs(y) <= limit + 1e-9


def test_every_active_row_has_one_channel():
    channels = [COMP_CAPS.channel_above(row) for row in range(COMP_CAPS.rows + 2)]
    assert channels == [None, 0, None, 1, None, None]
    assert [len(lines) for lines in COMP_CAPS.channel_nets()] == [6, 5]


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_schematic_plates(kit):
    text = COMP_CAPS.schematic(kit).text()
    assert text.splitlines()[0] == ".subckt comp_caps VOUT CAPF CAP0 CAP1 CAP2 VSS"
    for group, net, units in COMP_CAPS.groups:
        assert text.count(f" {net} VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12") == units
    assert text.count(" VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12") == 42 - 19
    assert " m=" not in text and " mult=" not in text


def test_bank_without_dummies_has_no_ring_port(kit):
    bank = replace(COMP_CAPS, groups=COMP_CAPS.groups[:3] + (("K2", "CAP2", 9),), ring=0)
    assert bank.ports() == ["VOUT", "CAPF", "CAP0", "CAP1", "CAP2"]
    assert "VSS" not in bank.schematic(kit).text()


def test_layout_pins_on_left_edge(kit, tmp_path):
    layout = COMP_CAPS.layout(kit, tmp_path)
    assert layout.ports == COMP_CAPS.ports()
    left = min(rect.x0 for pins in layout.pins.values() for _, rect in pins)
    for net in COMP_CAPS.ports():
        (layer, rect), = layout.pins[net]
        assert layer == "metal3" and rect.x0 == left
    assert len(layout.instances) == 42


# ------------------------------------------------------------------------------
# Single unit without dummies, as sink_cap
# ------------------------------------------------------------------------------

SINGLE = CapBank(name="single", groups=(("CB", "G", 1),), columns=1, rows=1,
                 common="D", side=16.0, ring=0)


def test_single_unit_views(kit, tmp_path):
    assert SINGLE.ports() == ["D", "G"]
    assert SINGLE.placement() == {(0, 0): "CB"}
    assert SINGLE.channel_nets() == [["D", "G"]]
    assert SINGLE.schematic(kit).lines == ["XC_CB_1 G D sky130_fd_pr__cap_mim_m3_1 w=16 l=16"]
    layout = SINGLE.layout(kit, tmp_path)
    assert layout.ports == ["D", "G"]
    assert len(layout.instances) == 1


@pytest.mark.parametrize("change, message", [
    ({"columns": 2}, "leaves 1 slots spare"),
    ({"groups": (("CB", "G", 2),)}, "2 units do not fit"),
    ({"side": 30.01}, "above the kit's"),
])
def test_single_unit_past_its_limits_fails(kit, change, message):
    with pytest.raises(CapBankError, match=message):
        replace(SINGLE, **change).check(kit)
