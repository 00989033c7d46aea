# ------------------------------------------------------------------------------
# test_rise.py     rise-time measurement and cap-code choice
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kulver_gain import rise
from kulver_gain.rise import RiseError

CASES = Path(__file__).parent / "cases"
WRDATA_DECK = CASES / "rise_wrdata.sp"
WRDATA = CASES / "rise_wrdata.txt"
GARBLED = CASES / "rise_garbled.txt"

NS = 1e-9


# ------------------------------------------------------------------------------
# Transient command
# ------------------------------------------------------------------------------

def test_tran_command():
    assert rise.tran_command(120e-9) == "tran 1n 120n 0 10n"
    assert rise.tran_command(2.5e-6) == "tran 1n 2500n 0 10n"
    assert rise.TRAN_STEP == 1e-9
    assert rise.TRAN_MAX_STEP == 10e-9
    assert rise.TRAN_OPTION == "option trtol=1"


@pytest.mark.parametrize("stop", [0, -1e-9, float("nan"), float("inf"), "120n", True, None])
def test_tran_command_refuses_bad_stop(stop):
    with pytest.raises(RiseError, match="stop time"):
        rise.tran_command(stop)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def run_ngspice(deck, cwd):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True,
                            text=True, timeout=120, env=environment)
    if result.returncode != 0:
        pytest.fail(f"ngspice ended with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def test_reads_ngspice_case():
    time, vin, vout = rise.read_waveform(WRDATA, ["v(in)", "v(out)"])
    assert len(time) == len(vin) == len(vout) == 27
    assert time[0] == 0.0 and time[-1] == pytest.approx(30e-9, rel=1e-9)
    assert vin[-1] == pytest.approx(5e-3, rel=1e-9)
    assert 0 < vout[-1] < 5e-3


def test_names_come_back_in_asked_order():
    time, vout, vin = rise.read_waveform(WRDATA, ["v(out)", "v(in)"])
    assert vin[-1] == pytest.approx(5e-3, rel=1e-9)
    assert vout[-1] < vin[-1]


# The kept case is the output of rise_wrdata.sp. Running the deck again shows
# that the installed ngspice still writes the same header and columns.
def test_ngspice_still_writes_case_format(tmp_path):
    run_ngspice(WRDATA_DECK, tmp_path)
    written = tmp_path / "rise_wrdata.txt"
    assert written.read_text().splitlines()[0] == WRDATA.read_text().splitlines()[0]
    time, vin, vout = rise.read_waveform(written, ["v(in)", "v(out)"])
    kept_time, kept_vin, kept_vout = rise.read_waveform(WRDATA, ["v(in)", "v(out)"])
    assert time[-1] == pytest.approx(kept_time[-1], rel=1e-9)
    assert vout[-1] == pytest.approx(kept_vout[-1], rel=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(RiseError, match="cannot read waveform"):
        rise.read_waveform(tmp_path / "absent.txt", ["v(out)"])


# a line of ngspice messages among the data rows
def test_garbled_case_file():
    with pytest.raises(RiseError, match=r"rise_garbled.txt:14: cannot read 'timestep'"):
        rise.read_waveform(GARBLED, ["v(out)"])


def case_lines():
    return WRDATA.read_text().splitlines()


def with_line(tmp_path, number, text):
    lines = case_lines()
    lines[number - 1] = text
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def row_of(number):
    return case_lines()[number - 1].split()


def row_with(number, column, token):
    row = row_of(number)
    row[column] = token
    return " ".join(row)


@pytest.mark.parametrize("line, text, message", [
    (5, " ".join(row_of(5)[:2]),         "changed.txt:5: 2 values where the header names 3"),
    (5, " ".join(row_of(5) + ["0.0"]),   "changed.txt:5: 4 values where"),
    (5, row_with(5, 1, "4.0e-O3"),       "changed.txt:5: cannot read '4.0e-O3'"),
    (5, row_with(5, 1, "1_0"),           "changed.txt:5: cannot read '1_0'"),
    (5, row_with(5, 1, "nan"),           "changed.txt:5: 'nan' is not finite"),
    (5, row_with(5, 2, "-nan"),          "changed.txt:5: '-nan' is not finite"),
    (5, row_with(5, 1, "inf"),           "changed.txt:5: 'inf' is not finite"),
    (5, row_with(5, 1, "1e999"),         "changed.txt:5: '1e999' is not finite"),
    (5, row_with(5, 0, row_of(4)[0]),    "changed.txt:5: time .* does not come after"),
    (5, row_with(5, 0, row_of(3)[0]),    "changed.txt:5: time .* does not come after"),
    (5, "",                              "changed.txt:5: 0 values where"),
    (1, "",                              "changed.txt:1: the first line '' does not start"),
    (1, "time v(in) v(in) v(out)",       "named 2 times"),
    (1, "v(in) time v(out)",             "the first line 'v\\(in\\) time v\\(out\\)' does not start with time"),
])
def test_bad_row_fails(tmp_path, line, text, message):
    path = with_line(tmp_path, line, text)
    with pytest.raises(RiseError, match=message):
        rise.read_waveform(path, ["v(in)", "v(out)"])


def test_missing_name_fails():
    with pytest.raises(RiseError, match=r"rise_wrdata.txt:1: no vector 'v\(vout\)'"):
        rise.read_waveform(WRDATA, ["v(vout)"])


def test_names_as_one_string_fail():
    with pytest.raises(RiseError, match="must be a list"):
        rise.read_waveform(WRDATA, "v(out)")


def test_blank_lines_at_the_end_are_read(tmp_path):
    path = tmp_path / "trailing.txt"
    path.write_text(WRDATA.read_text() + "\n\n")
    assert len(rise.read_waveform(path, ["v(out)"])[0]) == 27


def test_name_is_matched_exactly():
    with pytest.raises(RiseError, match="no vector 'V\\(OUT\\)'"):
        rise.read_waveform(WRDATA, ["V(OUT)"])


@pytest.mark.parametrize("text, message", [("", "empty"), ("\n  \n", "empty"),
                                           (case_lines()[0] + "\n", "no data rows"),
                                           (case_lines()[0] + "\n\n", "no data rows")])
def test_empty_file_fails(tmp_path, text, message):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(RiseError, match=message):
        rise.read_waveform(path, ["v(out)"])


# ------------------------------------------------------------------------------
# Step response on hand-made waveforms
# ------------------------------------------------------------------------------

# Piecewise-linear response of a 10 ns step, sampled at the corners and at a
# few points between them, so that linear interpolation is exact:
#   0 V up to 10 ns, ramp to 1.1 V at 30 ns, ramp down to 1.0 V at 40 ns, flat to 100 ns
#   base  = 0 V, final = 1.0 V, swing = 1.0 V, rising slope 1.1 / 20 = 0.055 V/ns
#   t10   = 10 + 0.1 / 0.055                      = 11.818182 ns
#   t90   = 10 + 0.9 / 0.055                      = 26.363636 ns
#   rise  = 0.8 / 0.055                           = 14.545455 ns
#   band  = 0.99 to 1.01 V, entered on the falling ramp of 0.01 V/ns at 30 + 0.09 / 0.01 = 39 ns
#   settle = 39 - 10                              = 29 ns
HAND_TIME = np.array([0, 4, 7.5, 10, 13, 21, 30, 33.5, 40, 55, 91, 100]) * NS
HAND_CORNERS = ([0, 10, 30, 40, 100], [0.0, 0.0, 1.1, 1.0, 1.0])


def hand_wave(time=HAND_TIME, corners=HAND_CORNERS):
    return np.interp(time / NS, *corners)


def test_hand_rising_step():
    step = rise.step_response(HAND_TIME, hand_wave(), 10 * NS, 100 * NS)
    assert step.base_v == pytest.approx(0.0, abs=1e-12)
    assert step.final_v == pytest.approx(1.0, rel=1e-12)
    assert step.swing_v == pytest.approx(1.0, rel=1e-12)
    assert step.low_ns == pytest.approx(11.818182, rel=1e-6)
    assert step.high_ns == pytest.approx(26.363636, rel=1e-6)
    assert step.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert step.settle_ns == pytest.approx(29.0, rel=1e-9)
    assert step.settled


# The same response falling from 1.2 V: base 1.2 V, final 0.2 V, swing -1.0 V
def test_hand_falling_step():
    step = rise.step_response(HAND_TIME, 1.2 - hand_wave(), 10 * NS, 100 * NS)
    assert step.base_v == pytest.approx(1.2, rel=1e-12)
    assert step.swing_v == pytest.approx(-1.0, rel=1e-12)
    assert step.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert step.settle_ns == pytest.approx(29.0, rel=1e-9)


# Samples 10 ns apart over the ramps: the crossings are read on the chords
# between samples, as ngspice's meas reads them, not on the true ramps.
#   chord 10 to 20 ns: 0 to 0.55 V, t10 = 10 + 10 * 0.1 / 0.55 = 11.818182 ns
#   chord 20 to 30 ns: 0.55 to 1.1 V, t90 = 20 + 10 * 0.35 / 0.55 = 26.363636 ns
#   chord 30 to 40 ns: 1.1 to 1.0 V, band entered at 39 ns
def test_hand_coarse_samples():
    time = np.arange(0, 101, 10) * NS
    step = rise.step_response(time, hand_wave(time), 10 * NS, 100 * NS)
    assert step.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert step.settle_ns == pytest.approx(29.0, rel=1e-9)


# A late bump from 95 ns to 1.05 V at 100 ns:
#   final = (5 * 1.0 + 5 * 1.025) / 10 = 1.0125 V, band 0.010125 V
#   the last sample lies 0.0375 V off, so settle = 100 - 10 = 90 ns, not settled
def test_hand_not_settled():
    time = np.append(HAND_TIME[:-1], [95 * NS, 100 * NS])
    corners = ([0, 10, 30, 40, 95, 100], [0.0, 0.0, 1.1, 1.0, 1.0, 1.05])
    step = rise.step_response(time, hand_wave(time, corners), 10 * NS, 100 * NS)
    assert step.final_v == pytest.approx(1.0125, rel=1e-12)
    assert step.settle_ns == pytest.approx(90.0, rel=1e-12)
    assert not step.settled


# Two steps in one run, the second read from its own step time
#   up at 10 ns as above, down at 100 ns from 1.0 V to 0 V over 20 ns, flat to 200 ns
#   second step: base 1.0 V, swing -1.0 V, rise 0.8 * 20 = 16 ns, settle 0.99 * 20 = 19.8 ns
def test_hand_second_step():
    time = np.concatenate((HAND_TIME, [110 * NS, 120 * NS, 150 * NS, 200 * NS]))
    corners = ([0, 10, 30, 40, 100, 120, 200], [0.0, 0.0, 1.1, 1.0, 1.0, 0.0, 0.0])
    wave = hand_wave(time, corners)
    first = rise.step_response(time, wave, 10 * NS, 100 * NS)
    second = rise.step_response(time, wave, 100 * NS, 200 * NS)
    assert first.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert second.swing_v == pytest.approx(-1.0, rel=1e-12)
    assert second.rise_ns == pytest.approx(16.0, rel=1e-9)
    assert second.settle_ns == pytest.approx(19.8, rel=1e-9)


# ------------------------------------------------------------------------------
# Step response limits
# ------------------------------------------------------------------------------

def small_step(amplitude):
    """0 V to amplitude over 10 to 20 ns, flat to 60 ns, samples every 0.5 ns."""
    time = np.arange(0, 121) * 0.5 * NS
    return time, np.interp(time / NS, [0, 10, 20, 60], [0, 0, amplitude, amplitude])


@pytest.mark.parametrize("amplitude, accepted", [(1.001e-3, True), (0.999e-3, False),
                                                 (-1.001e-3, True), (-0.999e-3, False)])
def test_least_swing(amplitude, accepted):
    time, wave = small_step(amplitude)
    if accepted:
        step = rise.step_response(time, wave, 10 * NS, 60 * NS)
        assert step.swing_v == pytest.approx(amplitude, rel=1e-9)
        assert step.rise_ns == pytest.approx(8.0, rel=1e-9)
    else:
        with pytest.raises(RiseError, match="below the least 1 mV"):
            rise.step_response(time, wave, 10 * NS, 60 * NS)


@pytest.mark.parametrize("least, accepted", [(0.49e-3, True), (0.51e-3, False)])
def test_least_swing_parameter(least, accepted):
    time, wave = small_step(0.5e-3)
    if accepted:
        assert rise.step_response(time, wave, 10 * NS, 60 * NS, least).swing_v == \
            pytest.approx(0.5e-3, rel=1e-9)
    else:
        with pytest.raises(RiseError, match="below the least"):
            rise.step_response(time, wave, 10 * NS, 60 * NS, least)


# The data start at 0 and the base needs the 5 ns before the step. The step
# is kept at 5 ns here, so the response is read from there.
@pytest.mark.parametrize("t_step, t_end, accepted", [
    (5 * NS, 60 * NS, True),
    (4.999 * NS, 60 * NS, False),
    (5 * NS, 60.001 * NS, False),
    (60.001 * NS, 80 * NS, False),
    (-1 * NS, 60 * NS, False),
])
def test_step_near_data_edges(t_step, t_end, accepted):
    time, wave = small_step(1.0)
    if accepted:
        step = rise.step_response(time, wave, t_step, t_end)
        assert step.rise_ns == pytest.approx(8.0, rel=1e-9)
        assert step.settle_ns == pytest.approx(19.9 - 5, rel=1e-9)
    else:
        with pytest.raises(RiseError, match="lies (outside|after) the data"):
            rise.step_response(time, wave, t_step, t_end)


@pytest.mark.parametrize("t_end, accepted", [(20 * NS, True), (19.999 * NS, False)])
def test_end_near_step(t_end, accepted):
    time, wave = small_step(1.0)
    if accepted:
        assert rise.step_response(time, wave, 10 * NS, t_end).final_v == \
            pytest.approx(0.5, rel=1e-9)
    else:
        with pytest.raises(RiseError, match="less than 10 ns after the step"):
            rise.step_response(time, wave, 10 * NS, t_end)


# A window between two samples takes the mean of the line between them:
#   base over 5 to 10 ns on the line from (4, 0) to (11, 0.07) = 0.035 V
#   final over 50 to 60 ns on the line from (45, 2) to (61, 3.6) = 3.0 V
def test_window_between_samples_interpolates():
    time = np.array([0, 4, 11, 30, 45, 61, 70]) * NS
    wave = np.array([0.0, 0.0, 0.07, 1.0, 2.0, 3.6, 3.6])
    step = rise.step_response(time, wave, 10 * NS, 60 * NS)
    assert step.base_v == pytest.approx(0.035, rel=1e-12)
    assert step.final_v == pytest.approx(3.0, rel=1e-12)


# Step given at 15 ns on a ramp of 10 to 20 ns:
#   base = mean over 10 to 15 ns = 0.25 V, swing 0.75 V, 10 % at 0.325 V,
#   and the response stands at 0.5 V when the step is read
def test_step_read_late_has_no_crossing():
    time, wave = small_step(1.0)
    with pytest.raises(RiseError, match="no crossing of 10 % of the swing"):
        rise.step_response(time, wave, 15 * NS, 60 * NS)


@pytest.mark.parametrize("change, message", [
    (lambda time, wave: (time, np.where(time > 30 * NS, np.nan, wave)), "nan or inf"),
    (lambda time, wave: (time[::-1], wave), "does not increase"),
    (lambda time, wave: (time, wave[:-1]), "equal rows"),
])
def test_bad_arrays_fail(change, message):
    time, wave = change(*small_step(1.0))
    with pytest.raises(RiseError, match=message):
        rise.step_response(time, wave, 10 * NS, 50 * NS)


# ------------------------------------------------------------------------------
# Cap-code choice
# ------------------------------------------------------------------------------

# Codes that are kept out of the choice by their settling
SLOW = (15.8, 80.0)


def figures_with(chosen, order=None):
    figures = {code: SLOW for code in range(8)}
    figures.update(chosen)
    codes = order or list(range(8))
    return {code: figures[code] for code in codes}


@pytest.mark.parametrize("settle, kept", [(60.0, True), (60.001, False)])
def test_settle_limit(settle, kept):
    figures = figures_with({3: (15.8, settle), 6: (19.0, 40.0)})
    assert rise.choose_cap(figures) == (3 if kept else 6)


# |ln(12 / 15.8)| = 0.2751 against |ln(21 / 15.8)| = 0.2845, so 12 ns wins
@pytest.mark.parametrize("fast_code, slow_code", [(2, 5), (5, 2)])
@pytest.mark.parametrize("order", [list(range(8)), list(range(7, -1, -1))])
def test_closest_on_log_scale(fast_code, slow_code, order):
    figures = figures_with({fast_code: (12.0, 40.0), slow_code: (21.0, 30.0)}, order)
    assert rise.choose_cap(figures) == fast_code


# 7.9 ns and 31.6 ns lie exactly a factor 2 either side of 15.8 ns
@pytest.mark.parametrize("fast_code, slow_code", [(2, 5), (5, 2)])
@pytest.mark.parametrize("order", [list(range(8)), list(range(7, -1, -1))])
def test_tie_goes_to_larger_code(fast_code, slow_code, order):
    assert abs(math.log(7.9 / 15.8)) == abs(math.log(31.6 / 15.8))
    figures = figures_with({fast_code: (7.9, 40.0), slow_code: (31.6, 50.0)}, order)
    assert rise.choose_cap(figures) == 5


@pytest.mark.parametrize("target, expected", [(11.0, 2), (23.0, 5)])
def test_target_parameter(target, expected):
    figures = figures_with({2: (12.0, 40.0), 5: (21.0, 30.0)})
    assert rise.choose_cap(figures, target_ns=target) == expected


def test_settle_limit_parameter():
    figures = figures_with({2: (12.0, 40.0), 5: (21.0, 30.0)})
    assert rise.choose_cap(figures, settle_limit_ns=35.0) == 5


def test_no_candidate_names_best_settle():
    figures = {code: (15.8, 70.0 - code) for code in range(8)}
    figures[4] = (15.8, 61.5)
    with pytest.raises(RiseError, match="no cap code settles within 60 ns, the best is "
                                        "code 4 at 61.5 ns"):
        rise.choose_cap(figures)


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop(7), "no figures for cap code 7"),
    (lambda figures: figures.pop(0), "no figures for cap code 0"),
    (lambda figures: figures.update({8: (15.8, 30.0)}), "cap code 8 is not one of 0 to 7"),
    (lambda figures: figures.update({-1: (15.8, 30.0)}), "cap code -1 is not"),
    (lambda figures: figures.update({"3": (15.8, 30.0)}), "cap code '3' is not"),
])
def test_missing_or_extra_code_fails(change, message):
    figures = figures_with({})
    change(figures)
    with pytest.raises(RiseError, match=message):
        rise.choose_cap(figures)


@pytest.mark.parametrize("pair, message", [
    ((0.0, 30.0), "rise 0.0 is not a positive"),
    ((-12.0, 30.0), "rise -12.0 is not"),
    ((float("nan"), 30.0), "rise nan is not"),
    ((float("inf"), 30.0), "rise inf is not"),
    (("12", 30.0), "rise '12' is not"),
    ((12.0, 0.0), "settling 0.0 is not"),
    ((12.0, float("nan")), "settling nan is not"),
    ((12.0, None), "settling None is not"),
    ((12.0,), "need \\(rise_ns, settle_ns\\)"),
    ((12.0, 30.0, 1.0), "need \\(rise_ns, settle_ns\\)"),
    (12.0, "need \\(rise_ns, settle_ns\\)"),
])
def test_bad_figure_fails(pair, message):
    figures = figures_with({4: pair})
    with pytest.raises(RiseError, match="cap code 4: " + message):
        rise.choose_cap(figures)


def test_table():
    per_gain = {gain: figures_with({gain % 8: (15.8, 30.0)}) for gain in range(32)}
    assert rise.choose_table(per_gain) == [gain % 8 for gain in range(32)]


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop(31), "no figures for gain code 31"),
    (lambda table: table.pop(0), "no figures for gain code 0"),
    (lambda table: table.update({32: figures_with({})}), "gain code 32 is not one of 0 to 31"),
    (lambda table: table[17].pop(3), "gain code 17: no figures for cap code 3"),
    (lambda table: table.update({9: {code: SLOW for code in range(8)}}),
     "gain code 9: no cap code settles"),
])
def test_bad_table_fails(change, message):
    per_gain = {gain: figures_with({1: (15.8, 30.0)}) for gain in range(32)}
    change(per_gain)
    with pytest.raises(RiseError, match=message):
        rise.choose_table(per_gain)


# ------------------------------------------------------------------------------
# Single RC stage in ngspice
# ------------------------------------------------------------------------------

# 1 kohm and 7.2 pF (tau 7.2 ns) and a 5 mV pulse, up at 20 ns and down at
# 140 ns, each step read over the 120 ns that follow it:
#   rise   = ln 9 * 7.2   = 15.820 ns
#   settle = ln 100 * 7.2 = 33.157 ns
RC_NS = 7.2
RC_RISE_NS = math.log(9) * RC_NS
RC_SETTLE_NS = math.log(100) * RC_NS
RC_STOP = 260e-9
MEAS = re.compile(r"^(t10|t90)\s+=\s+(\S+)", re.MULTILINE)


def rc_deck(tran):
    return "\n".join([
        "* rc_step: 5 mV pulse into 1 kohm and 7.2 pF",
        "V1 in 0 pulse(0 5m 20n 1p 1p 120n 1)",
        "R1 in out 1k",
        "C1 out 0 7.2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        rise.TRAN_OPTION,
        tran,
        "wrdata rc_step.txt v(out)",
        "meas tran t10 when v(out)=0.5m rise=1",
        "meas tran t90 when v(out)=4.5m rise=1",
        ".endc",
        ".end",
    ]) + "\n"


def rc_steps(tran, folder):
    deck = folder / "rc_step.sp"
    deck.write_text(rc_deck(tran))
    output = run_ngspice(deck, folder)
    time, vout = rise.read_waveform(folder / "rc_step.txt", ["v(out)"])
    steps = (rise.step_response(time, vout, 20e-9, 140e-9),
             rise.step_response(time, vout, 140e-9, 260e-9))
    found = dict(MEAS.findall(output))
    if sorted(found) != ["t10", "t90"]:
        pytest.fail(f"meas printed {sorted(found)}\n{output}")
    return steps, {name: float(value) / 1e-9 for name, value in found.items()}


@pytest.fixture(scope="module")
def rc_bench_steps(tmp_path_factory):
    return rc_steps(rise.tran_command(RC_STOP), tmp_path_factory.mktemp("rc_bench"))[0]


@pytest.fixture(scope="module")
def rc_fine_steps(tmp_path_factory):
    tran = rise.tran_command(RC_STOP)
    assert tran.endswith(" 0 10n")
    return rc_steps(tran[:-len("10n")] + "1n", tmp_path_factory.mktemp("rc_fine"))[0]


# On the same samples the crossings agree with those of ngspice's meas, whose
# levels of 0.5 mV and 4.5 mV lie within 1e-9 V of those of the measurement.
# meas prints seven digits, 1e-5 ns here.
def test_crossings_agree_with_meas(tmp_path):
    steps, meas = rc_steps(rise.tran_command(RC_STOP), tmp_path)
    assert steps[0].low_ns == pytest.approx(meas["t10"], abs=1e-4)
    assert steps[0].high_ns == pytest.approx(meas["t90"], abs=1e-4)


# The bench's transient settings against ln 9 RC and ln 100 RC
@pytest.mark.parametrize("index", [0, 1])
def test_rc_rise_at_bench_step(rc_bench_steps, index):
    assert rc_bench_steps[index].rise_ns == pytest.approx(RC_RISE_NS, rel=0.01)


@pytest.mark.parametrize("index", [0, 1])
def test_rc_settle_at_bench_step(rc_bench_steps, index):
    step = rc_bench_steps[index]
    assert step.settled
    assert step.settle_ns == pytest.approx(RC_SETTLE_NS, rel=0.02)


@pytest.mark.parametrize("index", [0, 1])
def test_rc_at_fine_step(rc_fine_steps, index):
    step = rc_fine_steps[index]
    assert abs(step.swing_v) == pytest.approx(5e-3, rel=1e-4)
    assert step.rise_ns == pytest.approx(RC_RISE_NS, rel=0.01)
    assert step.settled
    assert step.settle_ns == pytest.approx(RC_SETTLE_NS, rel=0.02)
