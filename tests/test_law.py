# ------------------------------------------------------------------------------
# test_law.py     gain law of the resistor network
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from kulver_gain import law
from kulver_gain.law import Branch, LawError, Network, Nodes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

HAND_NODES = Nodes(always_on="VREF", bits=("B0",))
HAND_RON = 400.0
HAND_TOLERANCE = 2e-6

UNIT = "sky130_fd_pr__res_high_po_1p41"
PFET = "sky130_fd_pr__pfet_01v8"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def array_text(feedback=4, always_on=11, bits=(1, 2, 4, 8, 16), length=87):
    lines = ["* resistor_array, extracted by Magic",
             ".subckt resistor_array INN VOUT N0 B0 B1 B2 B3 B4 VSS"]
    nets = ["VOUT"] * feedback + ["N0"] * always_on
    for bit, units in enumerate(bits):
        nets += [f"B{bit}"] * units
    for index, net in enumerate(nets):
        lines.append(f"X{index} {net} INN VSS {UNIT} l={length}")
    for index in range(len(nets), len(nets) + 4):
        lines.append(f"X{index} VSS VSS VSS {UNIT} l={length}")
    lines.append("Cw0 B0 B1 5.92768e-15")
    lines.append(".ends resistor_array")
    return "\n".join(lines) + "\n"


def switches_text(always_on=11, bits=(1, 2, 4, 8, 16), width=16):
    lines = ["* gain_switches, extracted by Magic",
             ".subckt gain_switches N0 B0 B1 B2 B3 B4 VREF G0 G1 G2 G3 G4 VDD VSS"]
    pairs = [("N0", "VSS")] * always_on
    for bit, units in enumerate(bits):
        pairs += [(f"B{bit}", f"a_{bit}0_10#")] * units
    for index, (drain, gate) in enumerate(pairs):
        lines.append(f"X{index} {drain} {gate} VREF VDD {PFET} ad=2.48 pd=16.62 "
                     f"as=2.48 ps=16.62 w={width} l=0.15")
    for bit in range(len(bits)):
        lines.append(f"X{len(pairs) + bit} a_{bit}0_10# G{bit} VDD VDD {PFET} w=2 l=0.15")
    lines.append(".ends gain_switches")
    return "\n".join(lines) + "\n"


def full_text(**changes):
    return array_text(**changes) + switches_text()


def network_of(text, ron=500.0, **keywords):
    return law.network(law.parse([("case", text)]), ron, **keywords)


def hand_network(path=CASES / "law_hand.spice", ron=HAND_RON):
    return law.network(law.read([path]), ron, nodes=HAND_NODES)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# law_hand: RF of l = 87, R0 of l = 29 straight to VREF, B0 of l = 58 with one
# pfet of w = 8, all res_high_po_1p41, and 400 ohm for a 16 um unit switch.
#   two heads  = 2 * 345.8 / (1.41 + 0.156)                          =   441.635 ohm
#   RF         = 319.8 * 87 / 1.41 + 441.635 = 19732.340 + 441.635 = 20173.975 ohm
#   R0         = 319.8 * 29 / 1.41 + 441.635 =  6577.447 + 441.635 =  7019.082 ohm
#   B0 body    = 319.8 * 58 / 1.41 + 441.635 = 13154.894 + 441.635 = 13596.528 ohm
#   B0 switch  = 400 * 16 / 8                                        =   800.000 ohm
#   B0 branch  = 13596.528 + 800                                     = 14396.528 ohm
#   G(0)       = 1 + 20173.975 / 7019.082                            =  3.874162
#   R_shunt(1) = 7019.082 * 14396.528 / (7019.082 + 14396.528)       =  4718.540 ohm
#   G(1)       = 1 + 20173.975 / 4718.540                            =  5.275470
#   ratio      = 5.275470 / 3.874162                                 =  1.361706
HAND_GAINS = (3.874162, 5.275470)
HAND_RATIO = 1.361706


def test_hand_case_branches():
    network = hand_network()
    assert network.feedback_ohm == pytest.approx(20173.975, rel=HAND_TOLERANCE)
    assert network.always_on.ohm == pytest.approx(7019.082, rel=HAND_TOLERANCE)
    assert network.bits[0].resistor_ohm == pytest.approx(13596.528, rel=HAND_TOLERANCE)
    assert network.bits[0].switch_ohm == pytest.approx(800.0, rel=HAND_TOLERANCE)


def test_hand_case_gains():
    result = law.figures(hand_network().gains())
    assert result.gains == pytest.approx(HAND_GAINS, rel=HAND_TOLERANCE)
    assert result.ratio == pytest.approx(HAND_RATIO, rel=HAND_TOLERANCE)
    assert result.step_max_pct == pytest.approx(36.1706, rel=1e-5)


# The same network fed from a VREF of 100 ohm source resistance:
#   G(0) = 1 + 20173.975 / (7019.082 + 100)                         =  3.833789
#   G(1) = 1 + 20173.975 / (4718.540 + 100)                         =  5.186740
def test_hand_case_source_resistance():
    network = law.network(law.read([CASES / "law_hand.spice"]), HAND_RON,
                          nodes=HAND_NODES, source_ohm=100.0)
    assert network.gains() == pytest.approx((3.833789, 5.186740), rel=HAND_TOLERANCE)


# The same network with its nets split into pieces joined by wire resistors,
# as an R and C extraction writes it. The law counts the devices only.
def test_hand_case_with_wire_pieces():
    network = hand_network(CASES / "law_hand_wires.spice")
    assert network.gains() == pytest.approx(HAND_GAINS, rel=HAND_TOLERANCE)


@pytest.mark.parametrize("line, message", [
    ("R0 INN INN__1 12.5", "cannot read"),
    ("Rw9 INN VOUT__1 1.0", "wiring joins the nets INN, VOUT"),
    ("Rw9 INN VOUT 1.0", "cannot read"),
    ("Rw9 INN__1 INN__2 12.5 tc=1", "cannot read"),
    ("Rw9 INN__1 INN__2 -1", "negative"),
])
def test_bad_wire_fails(tmp_path, line, message):
    text = (CASES / "law_hand_wires.spice").read_text().replace("Rw0 INN INN__1 12.5", line)
    path = tmp_path / "wires.spice"
    path.write_text(text)
    with pytest.raises(law.LawError, match=message):
        hand_network(path)


@pytest.mark.parametrize("source", [-1.0, float("nan"), float("inf")])
def test_bad_source_resistance_fails(source):
    with pytest.raises(law.LawError):
        law.network(law.read([CASES / "law_hand.spice"]), HAND_RON,
                    nodes=HAND_NODES, source_ohm=source)


def _replace(text, old, new):
    assert old in text
    return text.replace(old, new)


HAND_TEXT = (CASES / "law_hand.spice").read_text()
FACTOR_TWO = {
    "rf_half":       _replace(HAND_TEXT, f"X0 VOUT INN VSS {UNIT} l=87",
                              f"X0 VOUT INN VSS {UNIT} l=87 m=2"),
    "r0_double":     _replace(HAND_TEXT, "l=29", "l=58"),
    "b0_double":     _replace(HAND_TEXT, f"X2 B0 INN VSS {UNIT} l=58",
                              f"X2 B0 INN VSS {UNIT} l=116"),
    "switch_double": _replace(HAND_TEXT, "w=8 l=0.15", "w=4 l=0.15"),
}


@pytest.mark.parametrize("name", sorted(FACTOR_TWO))
def test_factor_two_leaves_tolerance(name):
    gains = network_of(FACTOR_TWO[name], HAND_RON, nodes=HAND_NODES).gains()
    assert gains != pytest.approx(HAND_GAINS, rel=HAND_TOLERANCE)
    worst = max(abs(gain / hand - 1) for gain, hand in zip(gains, HAND_GAINS))
    assert worst > 100 * HAND_TOLERANCE


def test_swapped_terminals_leave_tolerance():
    gains = hand_network(CASES / "law_hand_swapped.spice").gains()
    assert gains[0] == pytest.approx(1 + 7019.082 / 20173.975, rel=HAND_TOLERANCE)
    assert gains != pytest.approx(HAND_GAINS, rel=HAND_TOLERANCE)
    assert abs(gains[0] / HAND_GAINS[0] - 1) > 100 * HAND_TOLERANCE


def test_scale_moves_resistors_against_switches():
    network = law.network(law.read([CASES / "law_hand.spice"]), HAND_RON,
                          scale=1.1, nodes=HAND_NODES)
    assert network.bits[0].resistor_ohm == pytest.approx(1.1 * 13596.528, rel=HAND_TOLERANCE)
    assert network.bits[0].switch_ohm == pytest.approx(800.0, rel=HAND_TOLERANCE)
    assert network.gain(0) == pytest.approx(HAND_GAINS[0], rel=HAND_TOLERANCE)


# ------------------------------------------------------------------------------
# The plan's numbers
# ------------------------------------------------------------------------------

# nF = 4, n0 = 11, equal units, x = Ron / Ru = 0.03:
#   S = 4 * 1.03 + 11 = 15.12, ratio = 1 + 31 / 15.12 = 3.0503, first step 1/S = 6.61 %
def test_plan_numbers(tmp_path):
    array = tmp_path / "resistor_array.spice"
    switches = tmp_path / "gain_switches.spice"
    array.write_text(array_text())
    switches.write_text(switches_text())
    unit = law.unit_resistance(1.41, 87)
    network = law.network(law.read([array, switches]), 0.03 * unit)
    result = law.figures(network.gains())
    assert result.ratio == pytest.approx(1 + 31 / 15.12, rel=1e-9)
    assert result.ratio == pytest.approx(3.0503, abs=5e-5)
    assert result.step_max_pct == pytest.approx(100 / 15.12, rel=1e-9)
    assert result.step_max_pct == pytest.approx(6.61, abs=0.005)
    assert result.step_max_code == 0
    assert result.step_min_code == 30
    assert result.dnl_lsb == pytest.approx(0, abs=1e-9)
    assert result.gains[0] == pytest.approx(1 + 11 / 4.12, rel=1e-9)


def test_unit_resistance():
    assert law.unit_resistance(1.41, 87) == pytest.approx(20173.975, rel=HAND_TOLERANCE)
    assert law.unit_resistance(1.41, 87, scale=0.85) == pytest.approx(
        0.85 * 20173.975, rel=HAND_TOLERANCE)


# ------------------------------------------------------------------------------
# Netlist forms
# ------------------------------------------------------------------------------

def test_finger_forms_agree():
    # one 16 um line with nf = 2, two 8 um lines, and one 8 um line with m = 2
    single = full_text()
    fingers = switches_text(width=8)
    doubled = fingers.replace("w=8 l=0.15", "w=8 l=0.15 m=2")
    forms = [single,
             array_text() + switches_text().replace("w=16 l=0.15", "w=16 l=0.15 nf=2"),
             array_text() + fingers + fingers.replace("gain_switches", "gain_switches_b"),
             array_text() + doubled]
    gains = [network_of(text).gains() for text in forms]
    for other in gains[1:]:
        assert other == pytest.approx(gains[0], rel=1e-12)


def test_generic_model_and_suffixes():
    text = full_text().replace(f"{UNIT} l=87", "sky130_fd_pr__res_high_po w=1.41u l=87u")
    assert network_of(text).gains() == pytest.approx(network_of(full_text()).gains(), rel=1e-12)


def test_continuation_and_hierarchy():
    text = (".subckt unit A B SUB\nX0 A B SUB " + UNIT + "\n+ l=87\n.ends unit\n"
            + full_text().replace(f"X0 VOUT INN VSS {UNIT} l=87", "X0 VOUT INN VSS unit"))
    assert network_of(text).gains() == pytest.approx(network_of(full_text()).gains(), rel=1e-12)


def test_other_node_names():
    text = full_text().replace("INN", "net_inn").replace(" N0 ", " net_r0 ")
    nodes = Nodes(common="net_inn", always_on="net_r0")
    assert network_of(text, nodes=nodes).gains() == pytest.approx(
        network_of(full_text()).gains(), rel=1e-12)


def test_guard_ring_top_is_ignored():
    ring = ("* guard_ring, extracted by Magic\n.subckt guard_ring D G S VSS\n"
            "X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 "
            "w=1 l=0.15\n.ends guard_ring\n")
    assert network_of(full_text() + ring).gains() == pytest.approx(
        network_of(full_text()).gains(), rel=1e-12)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def linear(feedback, always_on, msb=16.0):
    """Unit conductances: G(k) = 1 + (always_on + weight of k) / feedback."""
    bits = tuple(Branch(1 / weight, 0.0) for weight in (1, 2, 4, 8, msb))
    return Network(1 / feedback, Branch(1 / always_on, 0.0), bits)


# ratio = 1 + 31 / S with S = feedback + always_on; 3.0 at S = 15.5
@pytest.mark.parametrize("total, above", [(15.5 * (1 - 1e-4), True), (15.5 * (1 + 1e-4), False)])
def test_ratio_near_limit(total, above):
    result = law.figures(linear(total - 11, 11).gains())
    assert result.ratio == pytest.approx(1 + 31 / total, rel=1e-12)
    assert (result.ratio > 3.0) is above


# largest step = 1 / S at code 0; 7 % at S = 1 / 0.07
@pytest.mark.parametrize("total, above", [(1 / 0.07 * (1 - 1e-4), True),
                                          (1 / 0.07 * (1 + 1e-4), False)])
def test_step_max_near_limit(total, above):
    result = law.figures(linear(total - 11, 11).gains())
    assert result.step_max_code == 0
    assert (result.step_max_pct > 7.0) is above


# smallest step = 1 / (S + 30) at code 30; 0.5 % at S = 170
@pytest.mark.parametrize("total, above", [(170 * (1 - 1e-4), True), (170 * (1 + 1e-4), False)])
def test_step_min_near_limit(total, above):
    result = law.figures(linear(total - 11, 11).gains())
    assert result.step_min_code == 30
    assert result.step_min_pct == pytest.approx(100 / (total + 30), rel=1e-9)
    assert (result.step_min_pct > 0.5) is above


# MSB of 16 + d units: DNL at code 15 is 30 d / (31 + d), so +0.5 LSB at
# d = 15.5 / 29.5 and -0.5 LSB at d = -15.5 / 30.5
@pytest.mark.parametrize("extra, above", [(15.5 / 29.5 * 1.001, True), (15.5 / 29.5 * 0.999, False),
                                          (-15.5 / 30.5 * 1.001, True), (-15.5 / 30.5 * 0.999, False)])
def test_dnl_near_limit(extra, above):
    result = law.figures(linear(4, 11, msb=16 + extra).gains())
    assert result.dnl_code == 15
    assert result.dnl_lsb == pytest.approx(30 * extra / (31 + extra), rel=1e-9)
    assert (abs(result.dnl_lsb) > 0.5) is above


@pytest.mark.parametrize("error, above", [(0.0101, True), (0.0099, False),
                                          (-0.0101, True), (-0.0099, False)])
def test_law_dev_near_limit(error, above):
    gains = linear(4, 11).gains()
    simulated = list(gains)
    simulated[31] *= 1 + error
    deviation, code = law.law_deviation(gains, simulated)
    assert code == 31
    assert deviation == pytest.approx(100 * abs(error), rel=1e-9)
    assert (deviation > 1.0) is above


# ------------------------------------------------------------------------------
# Worst, least and greatest in both orders
# ------------------------------------------------------------------------------

def from_steps(steps):
    gains = [1.0]
    for step in steps:
        gains.append(gains[-1] + step)
    return gains


def with_steps(changes, base=1.0):
    steps = [base] * 31
    for code, step in changes.items():
        steps[code] = step
    return from_steps(steps)


@pytest.mark.parametrize("low, high, code", [(1.16, 1.15, 3), (1.15, 1.16, 25)])
def test_step_max_picks_largest(low, high, code):
    gains = [1.0]
    for step_code in range(31):
        gains.append(gains[-1] * {3: low, 25: high}.get(step_code, 1.01))
    result = law.figures(gains)
    assert result.step_max_code == code
    assert result.step_max_pct == pytest.approx(100 * (max(low, high) - 1), rel=1e-9)


@pytest.mark.parametrize("low, high, code", [(1.002, 1.003, 3), (1.003, 1.002, 25)])
def test_step_min_picks_smallest(low, high, code):
    gains = [1.0]
    for step_code in range(31):
        gains.append(gains[-1] * {3: low, 25: high}.get(step_code, 1.05))
    result = law.figures(gains)
    assert result.step_min_code == code
    assert result.step_min_pct == pytest.approx(100 * (min(low, high) - 1), rel=1e-6)


@pytest.mark.parametrize("changes, code, sign", [
    ({4: 1.6, 20: 0.2}, 20, -1),    # negative larger, after the positive
    ({4: 1.9, 20: 0.4}, 4, 1),      # positive larger, before the negative
    ({4: 0.2, 20: 1.6}, 4, -1),     # negative larger, before the positive
    ({4: 0.4, 20: 1.9}, 20, 1),     # positive larger, after the negative
])
def test_dnl_picks_largest_magnitude(changes, code, sign):
    gains = with_steps(changes)
    lsb = (gains[-1] - gains[0]) / 31
    expected = changes[code] / lsb - 1
    result = law.figures(gains)
    assert result.dnl_code == code
    assert result.dnl_lsb == pytest.approx(expected, rel=1e-9)
    assert math.copysign(1, result.dnl_lsb) == sign


@pytest.mark.parametrize("low, high, code", [(0.006, -0.009, 30), (-0.009, 0.006, 2),
                                             (0.009, -0.006, 2), (-0.006, 0.009, 30)])
def test_law_dev_picks_largest(low, high, code):
    gains = linear(4, 11).gains()
    simulated = list(gains)
    simulated[2] *= 1 + low
    simulated[30] *= 1 + high
    deviation, found = law.law_deviation(gains, simulated)
    assert found == code
    assert deviation == pytest.approx(0.9, rel=1e-9)


def test_ratio_is_largest_over_smallest():
    gains = with_steps({0: -0.5})
    result = law.figures(gains)
    assert result.ratio == pytest.approx(max(gains) / min(gains), rel=1e-12)
    assert result.ratio != pytest.approx(gains[-1] / gains[0], rel=1e-3)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LawError, match="cannot read"):
        law.read([tmp_path / "absent.spice"])


def test_garbled_case_file():
    with pytest.raises(LawError, match="unknown model"):
        law.read([CASES / "law_garbled.spice"])


GARBLED = {
    "resistor_element": ("X0 VOUT INN VSS " + UNIT + " l=87", "R0 VOUT INN 20000", "cannot read"),
    "stray_word":       ("Cw0 B0 B1 5.92768e-15", "Cw0 B0 B1 5.92768e-15\nfoo bar", "cannot read"),
    "option_line":      ("Cw0 B0 B1 5.92768e-15", ".option scale=1e-6", "cannot read"),
    "no_length":        ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT, "no l="),
    "empty_length":     ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT + " l=",
                         "cannot read parameter"),
    "unknown_model":    ("X0 VOUT INN VSS " + UNIT, "X0 VOUT INN VSS sky130_fd_pr__res_xhigh_po_1p41",
                         "unknown model"),
    "unknown_width":    ("X0 VOUT INN VSS " + UNIT, "X0 VOUT INN VSS sky130_fd_pr__res_high_po_9p99",
                         "unknown model"),
    "bad_number":       ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT + " l=8x7",
                         "not a number"),
    "bad_exponent":     ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT + " l=8.7e",
                         "not a number"),
    "metres":           ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT + " l=8.7e-05",
                         "positive length"),
    "wrong_width":      ("X0 VOUT INN VSS " + UNIT + " l=87", "X0 VOUT INN VSS " + UNIT + " w=2 l=87",
                         "1.41 um wide"),
    "generic_no_width": ("X0 VOUT INN VSS " + UNIT, "X0 VOUT INN VSS sky130_fd_pr__res_high_po",
                         "no w="),
    "two_terminals":    ("X0 VOUT INN VSS " + UNIT, "X0 VOUT INN " + UNIT, "3 terminals"),
    "fet_no_width":     ("w=16 l=0.15", "l=0.15", "no w="),
    "fet_bad_width":    ("w=16 l=0.15", "w=1q6 l=0.15", "not a number"),
    "bad_side_number":  ("ad=2.48", "ad=2,48", "not a number"),
    "bad_capacitor":    ("Cw0 B0 B1 5.92768e-15", "Cw0 B0 B1", "capacitor"),
    "no_ends":          (".ends gain_switches", "", "no .ends"),
    "wrong_ends":       (".ends resistor_array", ".ends gain_switches", "does not close"),
    "lone_continuation": ("* resistor_array, extracted by Magic", "+ l=87", "continuation"),
    "after_end":        (".ends gain_switches", ".ends gain_switches\n.end\nX9 a b c d", "after .end"),
    "end_inside":       ("Cw0 B0 B1 5.92768e-15", ".end", "inside"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist(name):
    old, new, message = GARBLED[name]
    with pytest.raises(LawError, match=message):
        network_of(_replace(full_text(), old, new))


def test_twice_defined_subcircuit_differs():
    with pytest.raises(LawError, match="defined twice"):
        network_of(full_text() + array_text(length=88))


def test_same_subcircuit_twice_is_one():
    assert network_of(full_text() + array_text()).gains() == pytest.approx(
        network_of(full_text()).gains(), rel=1e-12)


TOPOLOGY = {
    "no_bit_resistor":    (array_text(bits=(1, 2, 4, 0, 16)) + switches_text(), "B3 has no resistor"),
    "no_feedback":        (array_text(feedback=0) + switches_text(), "no resistor between VOUT"),
    "no_always_on":       (array_text(always_on=0) + switches_text(), "N0 has no resistor"),
    "no_bit_switch":      (array_text() + switches_text(bits=(1, 0, 4, 8, 16)), "B1 has no switch"),
    "no_always_on_switch": (array_text() + switches_text(always_on=0), "N0 has no switch"),
    "only_resistors":     (array_text(), "has no switch"),
    "unknown_on_common":  (full_text().replace(f"X0 VOUT INN VSS {UNIT} l=87",
                                               f"X0 VOUT INN VSS {UNIT} l=87\n"
                                               f"X99 VSS INN VSS {UNIT} l=87"), "no branch node"),
    "branch_short":       (full_text() + f"X99 B0 B1 VSS {UNIT} l=87\n", "must return to INN"),
    "branch_to_vref":     (full_text() + f"X99 B2 VREF VSS {UNIT} l=87\n", "must return to INN"),
    "switch_short":       (full_text() + f"X99 B0 G0 B1 VDD {PFET} w=16 l=0.15\n", "must join"),
    "switch_elsewhere":   (full_text() + f"X99 B4 G4 VDD VDD {PFET} w=16 l=0.15\n", "must join"),
    "mixed_switches":     (full_text() + f"X99 B4 G4 VREF VDD {PFET} w=16 l=0.3\n", "differ"),
}


@pytest.mark.parametrize("name", sorted(TOPOLOGY))
def test_broken_topology(name):
    text, message = TOPOLOGY[name]
    with pytest.raises(LawError, match=message):
        network_of(text)


def test_node_names_must_differ():
    with pytest.raises(LawError, match="distinct"):
        network_of(full_text(), nodes=Nodes(bits=("B0", "B0", "B2", "B3", "B4")))


@pytest.mark.parametrize("ron", [0.0, -1.0, math.nan, math.inf])
def test_bad_switch_resistance(ron):
    with pytest.raises(LawError, match="positive"):
        network_of(full_text(), ron)


def test_dummies_are_ignored():
    text = full_text() + f"X99 INN INN VSS {UNIT} l=87\nX98 B0 B0 VSS {UNIT} l=87\n"
    assert network_of(text).gains() == pytest.approx(network_of(full_text()).gains(), rel=1e-12)


# ------------------------------------------------------------------------------
# Simulated gains
# ------------------------------------------------------------------------------

def sim_file(tmp_path, gains, extra=""):
    path = tmp_path / "channel.txt"
    lines = ["ratio = 3.05", "idd_ma = 1.2"]
    lines += [f"g{code} = {gain!r}" for code, gain in enumerate(gains)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_sim_gains_read(tmp_path):
    gains = [1 + code / 10 for code in range(32)]
    assert law.read_sim_gains(sim_file(tmp_path, gains)) == gains


@pytest.mark.parametrize("count, extra, message", [
    (31, "", "found 31"),
    (33, "", "found 33"),
    (32, "g5 = 1.0\n", "twice"),
    (32, "g40 = 1.0\n", "found 33"),
    (32, "ngspice chatter\n", "cannot read"),
])
def test_sim_gains_wrong(tmp_path, count, extra, message):
    with pytest.raises(LawError, match=message):
        law.read_sim_gains(sim_file(tmp_path, [2.0] * count, extra))


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3"])
def test_sim_gain_not_finite(tmp_path, value):
    path = sim_file(tmp_path, [2.0] * 31, f"g31 = {value}\n")
    with pytest.raises(LawError):
        law.read_sim_gains(path)


def test_sim_gains_missing_file(tmp_path):
    with pytest.raises(LawError, match="cannot read"):
        law.read_sim_gains(tmp_path / "absent.txt")


def test_law_deviation_count():
    gains = linear(4, 11).gains()
    with pytest.raises(LawError, match="31 simulated gains"):
        law.law_deviation(gains, gains[:31])
    with pytest.raises(LawError, match="simulated gain at code 3"):
        law.law_deviation(gains, gains[:3] + [math.nan] + gains[4:])


def test_flat_law_has_no_lsb():
    with pytest.raises(LawError, match="LSB is zero"):
        law.figures([2.0] * 32)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_full(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(full_text())
    return path


def test_command_line(tmp_path, capsys):
    netlist = write_full(tmp_path)
    gains = network_of(full_text(), 600.0).gains()
    simulated = [gain * (1 - 0.002) for gain in gains]
    code = law.main([str(netlist), "--ron", "600", "--sim", str(sim_file(tmp_path, simulated))])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["law_dev_pct"]) == pytest.approx(0.2, rel=1e-4)
    assert float(printed["law_g31"]) == pytest.approx(gains[31], rel=1e-5)
    assert float(printed["ratio"]) == pytest.approx(gains[31] / gains[0], rel=1e-5)
    for name in ("step_max_pct", "step_min_pct", "dnl_lsb"):
        float(printed[name])
    assert len([name for name in printed if name.startswith("law_g")]) == 32


def test_command_line_without_sim(tmp_path, capsys):
    assert law.main([str(write_full(tmp_path)), "--ron", "600"]) == 0
    assert "law_dev_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    ["absent.spice", "--ron", "600"],
    ["{netlist}", "--ron", "600", "--sim", "absent.txt"],
    ["{netlist}", "--ron", "600", "--bits", "B0,B1,B2,B3"],
    [str(CASES / "law_garbled.spice"), "--ron", "600"],
])
def test_command_line_errors(tmp_path, capsys, arguments):
    netlist = write_full(tmp_path)
    arguments = [argument.format(netlist=netlist) for argument in arguments]
    assert law.main(arguments) != 0
    assert "law: error:" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["{netlist}"], ["{netlist}", "--ron", "0"],
                                       ["{netlist}", "--ron", "600", "--scale", "nan"]])
def test_command_line_usage(tmp_path, arguments):
    netlist = write_full(tmp_path)
    with pytest.raises(SystemExit) as stop:
        law.main([argument.format(netlist=netlist) for argument in arguments])
    assert stop.value.code != 0


def test_module_runs(tmp_path):
    netlist = write_full(tmp_path)
    done = subprocess.run([sys.executable, "-m", "kulver_gain.law", str(netlist), "--ron", "600"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "ratio = " in done.stdout
    failed = subprocess.run([sys.executable, "-m", "kulver_gain.law", str(tmp_path / "absent"),
                             "--ron", "600"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert failed.returncode != 0
    assert "cannot read" in failed.stderr
