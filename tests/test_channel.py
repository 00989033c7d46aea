# ------------------------------------------------------------------------------
# test_channel.py     channel bench figures and its gain-law post script
# ------------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kulver_gain import law
from kulver_gain.cells import GAIN_RESISTORS, GAIN_SWITCHES

from bench_figures import run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "channel.sp"
SCRIPT = ROOT / "benches" / "channel_law.py"
FLAT = CASES / "channel_vga_flat.spice"
FF_COLD = CASES / "channel_ff_cold_run.txt"

spec = importlib.util.spec_from_file_location("channel_law", SCRIPT)
channel_law = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_law)


# ------------------------------------------------------------------------------
# Figures of channel.sp, run through ngspice
# ------------------------------------------------------------------------------

def deck_figures(gains, tmp_path):
    inputs = [] if gains is None else ["compose gains values " + " ".join(f"{g!r}" for g in gains)]
    return run("channel.sp", inputs, tmp_path)


def linear(offset=3.6, lsb=0.24):
    return [offset + lsb * code for code in range(32)]


# G(k) = 3.6 + 0.24 k:
#   ratio    = (3.6 + 0.24 * 31) / 3.6 = 11.04 / 3.6 = 3.066667
#   step_max = 100 * 0.24 / 3.6        = 6.666667 %  (code 0 to 1)
#   step_min = 100 * 0.24 / 10.8       = 2.222222 %  (code 30 to 31)
#   dnl      = 0
def test_linear_law(tmp_path):
    values, _ = deck_figures(linear(), tmp_path)
    assert values["ratio"] == pytest.approx(3.066667, rel=1e-5)
    assert values["step_max_pct"] == pytest.approx(6.666667, rel=1e-5)
    assert values["step_min_pct"] == pytest.approx(2.222222, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-5)


# Steps 5 and 20 of the linear law (LSB 0.24) change by opposite amounts, and
# step 12 takes up their sum, so that codes 0 and 31 and the LSB stay. The
# figure is the larger magnitude in every order and sign, and a step of
# -0.51 LSB prints 0.51 against the 0.5 limit.
@pytest.mark.parametrize("first, second, expected", [
    (0.12, -0.18, 0.75),
    (-0.18, 0.12, 0.75),
    (0.18, -0.12, 0.75),
    (-0.12, 0.18, 0.75),
    (-0.1224, 0.1176, 0.51),
    (0.1176, -0.1224, 0.51),
])
def test_dnl_is_largest_magnitude(tmp_path, first, second, expected):
    steps = [0.24] * 31
    steps[5] += first
    steps[20] += second
    steps[12] -= first + second     # keeps codes 0 and 31 and so the LSB
    gains = [3.6]
    for step in steps:
        gains.append(gains[-1] + step)
    values, _ = deck_figures(gains, tmp_path)
    assert values["dnl_lsb"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("low_code, high_code", [(4, 25), (25, 4)])
def test_steps_pick_largest_and_smallest(tmp_path, low_code, high_code):
    gains = [3.6 * 1.036 ** code for code in range(32)]
    for code in range(32):
        if code > low_code:
            gains[code] *= 1.001 / 1.036
        if code > high_code:
            gains[code] *= 1.069 / 1.036
    values, _ = deck_figures(gains, tmp_path)
    assert values["step_min_pct"] == pytest.approx(0.1, rel=1e-4)
    assert values["step_max_pct"] == pytest.approx(6.9, rel=1e-4)


# a falling step is read as such, just under zero
def test_falling_step_is_negative(tmp_path):
    gains = linear()
    gains[16] = gains[15] * (1 - 1e-4)
    values, _ = deck_figures(gains, tmp_path)
    assert values["step_min_pct"] == pytest.approx(-0.01, rel=1e-3)


@pytest.mark.parametrize("peak", [0, 31, 12])
def test_ratio_is_largest_over_smallest(tmp_path, peak):
    gains = linear()
    gains[peak] = 20.0
    values, _ = deck_figures(gains, tmp_path)
    assert values["ratio"] == pytest.approx(20.0 / min(gains), rel=1e-5)


def test_missing_gains_print_no_figure(tmp_path):
    values, output = deck_figures(None, tmp_path)
    assert not values
    assert "rror" in output


# ------------------------------------------------------------------------------
# Deck against the cells
# ------------------------------------------------------------------------------

def test_replica_switch_is_one_unit():
    lines = [line.split() for line in DECK.read_text().splitlines()
             if line.startswith("XRS")]
    finger = GAIN_SWITCHES.unit_width / GAIN_SWITCHES.fingers
    assert len(lines) == GAIN_SWITCHES.fingers
    for tokens in lines:
        assert tokens[1:6] == ["RD", "VSS", "RS", "VDD", "sky130_fd_pr__pfet_01v8"]
        assert tokens[6:] == [f"w={finger:g}", f"l={GAIN_SWITCHES.length:g}"]


def test_replica_resistor_is_one_unit():
    lines = [line.split() for line in DECK.read_text().splitlines()
             if line.startswith("XRU")]
    assert lines == [["XRU", "UA", "UB", "VSS", "sky130_fd_pr__res_high_po_1p41",
                      f"l={GAIN_RESISTORS.length:g}"]]
    assert GAIN_RESISTORS.width == 1.41


def test_source_resistance_matches_deck():
    match = re.search(r"^\.param vref_ohm\s*=\s*(\S+)$", DECK.read_text(), re.M)
    assert float(match.group(1)) == channel_law.VREF_OHM


# ------------------------------------------------------------------------------
# Post script: hand calculation at ff_cold
# ------------------------------------------------------------------------------

# channel_ff_cold_run.txt is the log of channel.sp at ff_cold on the extracted
# opamp, resistor_array and gain_switches joined as the planned vga cell.
#   ron_unit_ohm = 603.967, ru_unit_ohm = 16963.2, g16 = 7.50696, g31 = 11.1122
# Every unit of channel_vga_flat.spice is res_high_po_1p41 l=87 as the
# replica, so each unit is ru, and every switch unit is two fingers of w=8.
#   RF           = 16963.2 / 4                              =  4240.800 ohm
#   unit branch  = 16963.2 + 603.967                        = 17567.167 ohm
# Code 16 sets B4, so R0 and B4 hold 11 + 16 = 27 units, with 1 ohm of VREF.
#   R_shunt(16)  = 17567.167 / 27 + 1 = 650.6358 + 1         =   651.6358 ohm
#   G_law(16)    = 1 + 4240.800 / 651.6358                   =  7.507930
# Code 31 holds all 42 units, and B0 doubled alone would move it by 1.08 %.
#   R_shunt(31)  = 17567.167 / 42 + 1 = 418.2659 + 1         =   419.2659 ohm
#   G_law(31)    = 1 + 4240.800 / 419.2659                   = 11.114823
#   deviation    = 100 * |11.1122 / 11.114823 - 1|           =  0.0236 %
HAND_G16 = 7.507930
HAND_G31 = 11.114823
HAND_DEV_PCT = 0.0236


@pytest.fixture
def ff_cold(tmp_path):
    (tmp_path / "run.log").write_text(FF_COLD.read_text())
    return tmp_path


def post(run_dir, netlist=FLAT):
    environ = {"SIGNOFF_DIR": str(run_dir), "SIGNOFF_NETLIST": str(netlist)}
    return channel_law.main(environ)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_hand_law_gains(ff_cold):
    network, _ = channel_law.law_and_run(ff_cold, FLAT)
    assert network.gain(16) == pytest.approx(HAND_G16, rel=2e-6)
    assert network.gain(31) == pytest.approx(HAND_G31, rel=2e-6)


def test_hand_deviation(ff_cold, capsys):
    assert post(ff_cold) == 0
    values = printed(capsys)
    assert int(values["law_dev_code"]) == 31
    assert float(values["law_dev_pct"]) == pytest.approx(HAND_DEV_PCT, abs=1e-4)


# ------------------------------------------------------------------------------
# Post script: picks and the op-amp's own devices
# ------------------------------------------------------------------------------

def log_text(gains, ron=600.0, ru=20000.0):
    lines = ["Using KLU as Direct Linear Solver", "idd_ma = 0.95"]
    lines += [f"g{code} = {gain!r}" for code, gain in enumerate(gains)]
    lines += [f"ron_unit_ohm = {ron}", f"ru_unit_ohm = {ru}", "Note: Simulation done"]
    return "\n".join(lines) + "\n"


def law_gains(ron=600.0, ru=20000.0):
    scale = ru / law.unit_resistance(GAIN_RESISTORS.width, GAIN_RESISTORS.length)
    network = law.network(law.read([FLAT]), ron, scale=scale, source_ohm=channel_law.VREF_OHM)
    return network.gains()


@pytest.mark.parametrize("low, high, code", [(0.006, -0.0095, 30), (-0.0095, 0.006, 2),
                                             (0.0095, -0.006, 2), (-0.006, 0.0095, 30)])
def test_largest_deviation_in_both_orders(tmp_path, capsys, low, high, code):
    gains = law_gains()
    gains[2] *= 1 + low
    gains[30] *= 1 + high
    (tmp_path / "run.log").write_text(log_text(gains))
    assert post(tmp_path) == 0
    values = printed(capsys)
    assert int(values["law_dev_code"]) == code
    assert float(values["law_dev_pct"]) == pytest.approx(0.95, rel=1e-4)


def without_opamp(text):
    return "\n".join(line for line in text.splitlines()
                     if not (line.startswith("X") and "xop_" in line)) + "\n"


def test_opamp_devices_are_not_branches(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(without_opamp(FLAT.read_text()))
    assert bare.read_text() != FLAT.read_text()
    full = law.network(law.read([FLAT]), 600.0)
    network = law.network(law.read([bare]), 600.0)
    assert full.gains() == pytest.approx(network.gains(), rel=1e-12)


# ------------------------------------------------------------------------------
# Post script: missing and garbled input
# ------------------------------------------------------------------------------

def gain_line(code):
    return f"g{code} = {law_gains()[code]!r}"


BAD_LOGS = {
    "missing_gain":  lambda text: text.replace(gain_line(7) + "\n", ""),
    "garbled_gain":  lambda text: text.replace(gain_line(7), "g7 = 4.7x"),
    "empty_gain":    lambda text: text.replace(gain_line(7), "g7 ="),
    "note_on_line":  lambda text: text.replace(gain_line(7), gain_line(7)[:8]
                                               + "Note: Starting dynamic gmin stepping"),
    "gain_twice":    lambda text: text + gain_line(7) + "\n",
    "nan_gain":      lambda text: text.replace(gain_line(7), "g7 = nan"),
    "extra_code":    lambda text: text + "g32 = 11.3\n",
    "missing_ron":   lambda text: text.replace("ron_unit_ohm = 600.0\n", ""),
    "missing_ru":    lambda text: text.replace("ru_unit_ohm = 20000.0\n", ""),
    "zero_ron":      lambda text: text.replace("ron_unit_ohm = 600.0", "ron_unit_ohm = 0"),
    "empty":         lambda text: "",
}


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_bad_log_fails(tmp_path, capsys, name):
    good = log_text(law_gains())
    bad = BAD_LOGS[name](good)
    assert bad != good
    (tmp_path / "run.log").write_text(bad)
    assert post(tmp_path) != 0
    captured = capsys.readouterr()
    assert "law_dev_pct" not in captured.out
    assert "channel_law: error:" in captured.err


def test_good_log_passes(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(law_gains()))
    assert post(tmp_path) == 0
    assert float(printed(capsys)["law_dev_pct"]) < 1e-4


BAD_NETLISTS = {
    "no_b3":        (lambda text: text.replace("B3", "B9"), "no branch node"),
    "no_feedback":  (lambda text: "\n".join(line for line in text.splitlines()
                                            if not line.startswith("X") or "VOUT__xres" not in line)
                     + "\n", "no resistor between"),
    "no_switches":  (lambda text: "\n".join(line for line in text.splitlines()
                                            if "pfet" not in line) + "\n", "has no switch"),
    "opamp_on_inn": (lambda text: text.replace("xop_out1__a_11704_19590t21 VSS",
                                               "INN VSS"), "no branch node"),
    "garbled":      (lambda text: text.replace("l=87", "l=8x7", 1), "not a number"),
    "no_ends":      (lambda text: text.replace(".ends vga", ""), "no .ends"),
    "only_opamp":   (lambda text: "\n".join(line for line in text.splitlines()
                                            if not line.startswith("X") or "xop_" in line)
                     + "\n", "no resistor between"),
}


@pytest.mark.parametrize("name", sorted(BAD_NETLISTS))
def test_bad_netlist_fails(tmp_path, capsys, name):
    change, message = BAD_NETLISTS[name]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(change(FLAT.read_text()))
    assert netlist.read_text() != FLAT.read_text()
    (tmp_path / "run.log").write_text(log_text(law_gains()))
    assert post(tmp_path, netlist) != 0
    captured = capsys.readouterr()
    assert "law_dev_pct" not in captured.out
    assert message in captured.err


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(law_gains()))
    assert post(tmp_path, tmp_path / "absent.spice") != 0
    assert "cannot read netlist" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    assert post(tmp_path) != 0
    assert "cannot read run log" in capsys.readouterr().err


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_unset_environment_fails(tmp_path, capsys, unset):
    (tmp_path / "run.log").write_text(log_text(law_gains()))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(FLAT)}
    del environ[unset]
    assert channel_law.main(environ) != 0
    assert f"{unset} is not set" in capsys.readouterr().err


# as signoff runs it, from the project's root
def test_script_runs(tmp_path):
    (tmp_path / "run.log").write_text(log_text(law_gains()))
    environ = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_NETLIST": str(FLAT)}
    done = subprocess.run([sys.executable, "benches/channel_law.py"], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^law_dev_pct = \S+$", done.stdout, re.M)
    (tmp_path / "run.log").write_text("")
    failed = subprocess.run([sys.executable, "benches/channel_law.py"], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert failed.returncode != 0
    assert failed.stdout == ""


# The hand comparison must see a factor of two in any one branch.
BRANCHES = ["N0", "B0", "B1", "B2", "B3", "B4"]


@pytest.mark.parametrize("net, part", [("VOUT", "resistor")]
                         + [(net, part) for net in BRANCHES for part in ("resistor", "switch")])
def test_factor_two_breaks_hand_comparison(ff_cold, tmp_path, net, part):
    lines = []
    for line in FLAT.read_text().splitlines():
        if line.startswith("X") and line.split()[1].startswith(f"{net}__x"):
            line = line.replace("l=87", "l=174") if part == "resistor" else \
                line.replace("w=8", "w=4")
        lines.append(line)
    netlist = tmp_path / "doubled.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert netlist.read_text() != FLAT.read_text()
    network, _ = channel_law.law_and_run(ff_cold, netlist)
    assert abs(network.gain(31) / HAND_G31 - 1) > 100 * 2e-6
