# ------------------------------------------------------------------------------
# test_linearity.py     INL and gain change of the linearity bench
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kulver_gain import linearity
from kulver_gain.linearity import (FIT_WINDOW_V, SPACING_MAX_V, SPAN_V, VREF_V, WAVEFORM,
                                   CodeFigures, Inl, LinearityError)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "linearity.sp"
TT_RUN = CASES / "linearity_tt"
GARBLED = CASES / "linearity_garbled.txt"


# ------------------------------------------------------------------------------
# Synthetic ramps
# ------------------------------------------------------------------------------

# Position u runs from 0 at VREF to 1 at VREF - SPAN_V along the straight
# transfer, so that the end points lie on grid points and the end-point line
# is the straight transfer itself whenever deviation(0) = deviation(1) = 0.
def ramp(deviation=None, gain=11.0, step=0.02, first=-0.1, last=1.1, vin_top=1.2003):
    count = int(round((last - first) / step)) + 1
    u = first + step * np.arange(count)
    vin = vin_top - u * SPAN_V / gain
    vout = VREF_V - u * SPAN_V
    if deviation is not None:
        vout = vout + deviation(u)
    return vin, vout


def parabola(peak):
    return lambda u: 4 * peak * u * (1 - u)


def bump(height, centre, width=0.2):
    return lambda u: height * np.clip(1 - np.abs(u - centre) / width, 0, None)


def write_run(folder, transfers, gates=None, starts=None):
    """A run folder as the deck leaves it, both ramps in one wrdata file."""
    folder.mkdir(parents=True, exist_ok=True)
    starts = starts or linearity.RAMP_START_S
    gates = gates or {0: 0.0, 31: 1.8}
    rows = [" time              vin               vout              g4"]
    for code, (vin, vout) in transfers.items():
        times = starts[code] + np.linspace(0, linearity.RAMP_S, len(vin))
        rows += [f" {time:.10e}  {a:.10e}  {b:.10e}  {gates[code]:.10e}"
                 for time, a, b in zip(times, vin, vout)]
    (folder / WAVEFORM).write_text("\n".join(rows) + "\n")
    return folder


def good_run(folder):
    return write_run(folder, {0: ramp(gain=3.66), 31: ramp(gain=11.16)})


# ------------------------------------------------------------------------------
# End-point line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("peak", [0.5e-3, -0.5e-3])
def test_parabola_inl(peak):
    vin, vout = linearity.used_points(*ramp(parabola(peak)))
    result = linearity.inl(vin, vout)
    assert result.pct == pytest.approx(100 * abs(peak) / SPAN_V, rel=1e-9)
    assert result.worst_deviation == pytest.approx(peak, rel=1e-9)
    assert result.worst_vout == pytest.approx(VREF_V - 0.5 * SPAN_V + peak, abs=1e-12)


def test_straight_transfer_has_no_inl():
    vin, vout = linearity.used_points(*ramp())
    result = linearity.inl(vin, vout)
    assert result.pct == pytest.approx(0, abs=1e-9)
    assert result.vin_top == pytest.approx(1.2003, abs=1e-12)
    assert result.vin_bottom == pytest.approx(1.2003 - SPAN_V / 11.0, abs=1e-12)


# An offset and a gain that are not those of the straight ramp: VOUT = 1.25 -
# 3.5 (1.21 - VIN) + bow, with a bow of 0.3 mV at VOUT = 0.7 V that vanishes
# at 1.2 and 0.2 V. The end-point line is the straight part, so the INL is
# 0.03 % and the line meets VREF at VIN = 1.21 - 0.05 / 3.5.
def test_line_through_end_points_not_through_origin():
    vin = np.linspace(1.21 + 0.05 / 3.5, 1.21 - 1.15 / 3.5, 121)
    straight = 1.25 - 3.5 * (1.21 - vin)
    bow = 0.3e-3 * np.clip(1 - ((straight - 0.7) / 0.5) ** 2, 0, None)
    vin, vout = linearity.used_points(vin, straight + bow)
    result = linearity.inl(vin, vout)
    assert result.pct == pytest.approx(0.03, rel=1e-6)
    assert result.vin_top == pytest.approx(1.21 - 0.05 / 3.5, abs=1e-9)
    assert result.vin_bottom == pytest.approx(1.21 - 1.05 / 3.5, abs=1e-9)


@pytest.mark.parametrize("first, second, expected, worst_u", [
    (0.3e-3, -0.5e-3, 0.05, 0.74),
    (-0.5e-3, 0.3e-3, 0.05, 0.26),
    (0.5e-3, 0.3e-3, 0.05, 0.26),
    (0.3e-3, 0.5e-3, 0.05, 0.74),
])
def test_largest_of_two_deviations(first, second, expected, worst_u):
    shape = lambda u: bump(first, 0.26)(u) + bump(second, 0.74)(u)
    vin, vout = linearity.used_points(*ramp(shape))
    result = linearity.inl(vin, vout)
    assert result.pct == pytest.approx(expected, rel=1e-9)
    assert result.worst_vout == pytest.approx(VREF_V - worst_u * SPAN_V
                                              + (first if worst_u < 0.5 else second), abs=1e-12)


def test_span_without_points_fails():
    with pytest.raises(LinearityError, match="no point between"):
        linearity.inl(np.array([1.21, 0.89]), np.array([1.3, 0.1]))


def test_interpolated_end_points():
    # end points half-way between grid points
    vin, vout = linearity.used_points(*ramp(parabola(0.4e-3), first=-0.11, last=1.11))
    result = linearity.inl(vin, vout)
    assert result.vin_top == pytest.approx(1.2003, abs=1e-7)
    assert result.pct == pytest.approx(0.04, rel=2e-3)


# ------------------------------------------------------------------------------
# Checks of the ramp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [
    (-FIT_WINDOW_V + 1e-4, 1.1),                 # top just short of the window
    (-0.1, 1 + FIT_WINDOW_V - 1e-4),             # bottom just short of the window
    (-0.1, 1.0),                                 # reaches VREF - 1.0 V, no window
    (-0.1, 0.8),                                 # 0.8 V of output only
])
def test_short_transfer_fails(first, last):
    with pytest.raises(LinearityError, match="must reach"):
        linearity.used_points(*ramp(first=first, last=last, step=0.01))


@pytest.mark.parametrize("first, last", [
    (-FIT_WINDOW_V - 1e-4, 1.1),
    (-0.1, 1 + FIT_WINDOW_V + 1e-4),
])
def test_transfer_just_long_enough(first, last):
    result = linearity.code_figures(31, *ramp(first=first, last=last, step=0.01))
    assert result.inl.pct == pytest.approx(0, abs=1e-9)


def test_short_transfer_prints_no_figure(tmp_path, capsys):
    write_run(tmp_path, {0: ramp(last=0.8), 31: ramp(gain=11.16)})
    assert linearity.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "must reach" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("step, fails", [
    (SPACING_MAX_V * 1.003, True),
    (SPACING_MAX_V * 0.997, False),
])
def test_spacing_limit(step, fails):
    transfer = ramp(step=step, first=-0.12, last=1.12)
    if fails:
        with pytest.raises(LinearityError, match="gap"):
            linearity.used_points(*transfer)
    else:
        linearity.used_points(*transfer)


@pytest.mark.parametrize("column", [0, 1])
def test_transfer_that_does_not_fall_fails(column):
    transfer = [np.array(values) for values in ramp()]
    transfer[column][30] = transfer[column][29] + 1e-6
    with pytest.raises(LinearityError, match="does not fall"):
        linearity.used_points(*transfer)


def test_nan_in_transfer_fails():
    vin, vout = ramp()
    vout[10] = np.nan
    with pytest.raises(LinearityError, match="nan"):
        linearity.used_points(vin, vout)


# ------------------------------------------------------------------------------
# Slopes and gain change
# ------------------------------------------------------------------------------

# VOUT = 1.2 + 11 (VIN - 1.2) + 5 (VIN - 1.2)^2 has the slope 11 + 10 (VIN - 1.2),
# which the quadratic fit returns exactly.
def test_slope_of_quadratic_transfer():
    vin = np.linspace(1.2 + 0.1 / 11, 1.2 - 1.1 / 11, 61)
    vout = 1.2 + 11 * (vin - 1.2) + 5 * (vin - 1.2) ** 2
    for level in (1.2, 0.95, 0.2):
        where = linearity.vin_at(vin, vout, level)
        assert linearity.slope_at(vin, vout, level) == pytest.approx(11 + 10 * (where - 1.2),
                                                                     rel=1e-9)


@pytest.mark.parametrize("count, fails", [(4, True), (5, False)])
def test_fit_needs_five_points(count, fails):
    vin = np.linspace(1.206, 1.194, count)
    vout = 1.2 + 11 * (vin - 1.2)
    if fails:
        with pytest.raises(LinearityError, match="at least 5"):
            linearity.slope_at(vin, vout, 1.2)
    else:
        assert linearity.slope_at(vin, vout, 1.2) == pytest.approx(11, rel=1e-9)


@pytest.mark.parametrize("gains, expected, worst", [
    ([10.0, 10.02, 9.95, 10.01, 10.0], 0.5, 2),
    ([10.0, 10.01, 10.02, 10.0, 9.95], 0.5, 4),
    ([10.0, 10.05, 9.98, 10.0, 10.0], 0.5, 1),
    ([10.0, 9.98, 10.05, 10.0, 10.0], 0.5, 2),
])
def test_largest_gain_change(gains, expected, worst):
    change, index = linearity.gain_change(gains)
    assert change == pytest.approx(expected, rel=1e-9)
    assert index == worst


@pytest.mark.parametrize("gains", [[10.0], [10.0, -10.0], [10.0, float("nan")], [0.0, 1.0]])
def test_gain_change_refuses_bad_gains(gains):
    with pytest.raises(LinearityError):
        linearity.gain_change(gains)


# ------------------------------------------------------------------------------
# Worse code
# ------------------------------------------------------------------------------

def figures_of(code, inl_pct, change_pct):
    return CodeFigures(code, (), (), Inl(1.2, 0.9, 1.0, 0.5, 0.0, inl_pct), (), change_pct, 0.5)


# Code 0 worse in gain change and code 31 in INL, then the other way round,
# each with the codes listed in both orders.
@pytest.mark.parametrize("zero, high, expected", [
    ((0.02, 0.04), (0.03, 0.01), (0.03, 31, 0.04, 0)),
    ((0.03, 0.01), (0.02, 0.04), (0.03, 0, 0.04, 31)),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worse_code(zero, high, expected, reverse):
    figures = [figures_of(0, *zero), figures_of(31, *high)]
    if reverse:
        figures.reverse()
    assert linearity.worse(figures) == expected


def test_worse_needs_a_code():
    with pytest.raises(LinearityError):
        linearity.worse([])


def test_report_prints_the_worse_code(tmp_path):
    write_run(tmp_path, {0: ramp(parabola(0.2e-3), gain=3.66),
                         31: ramp(parabola(-0.6e-3), gain=11.16)})
    lines = linearity.report(linearity.run_figures(tmp_path))
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["inl_code0_pct"]) == pytest.approx(0.02, abs=1e-6)
    assert float(values["inl_code31_pct"]) == pytest.approx(0.06, abs=1e-6)
    assert float(values["inl_pct"]) == pytest.approx(0.06, abs=1e-6)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(LinearityError, match="cannot read waveform"):
        linearity.run_figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(GARBLED, tmp_path / WAVEFORM)
    with pytest.raises(LinearityError, match="cannot read '1.19x'"):
        linearity.run_figures(tmp_path)


def test_missing_column_fails(tmp_path):
    good_run(tmp_path)
    path = tmp_path / WAVEFORM
    path.write_text(path.read_text().replace(" g4", " g3", 1))
    with pytest.raises(LinearityError, match="no vector 'g4'"):
        linearity.run_figures(tmp_path)


def test_missing_ramp_fails(tmp_path):
    write_run(tmp_path, {0: ramp(gain=3.66)})
    with pytest.raises(LinearityError, match="0 points in the ramp of code 31"):
        linearity.run_figures(tmp_path)


# G4 must be below 0.1 V through the ramp of code 0 and above 1.6 V through
# that of code 31, which ties the deck's timing to the codes.
@pytest.mark.parametrize("gates, fails", [
    ({0: 0.1001, 31: 1.8}, "code 0"),
    ({0: 0.0999, 31: 1.8}, None),
    ({0: 0.0, 31: 1.5999}, "code 31"),
    ({0: 0.0, 31: 1.6001}, None),
])
def test_gate_levels(tmp_path, gates, fails):
    write_run(tmp_path, {0: ramp(gain=3.66), 31: ramp(gain=11.16)}, gates=gates)
    if fails:
        with pytest.raises(LinearityError, match=f"G4 is .* in the ramp of {fails}"):
            linearity.run_figures(tmp_path)
    else:
        assert len(linearity.run_figures(tmp_path)) == 2


def test_ramps_swapped_in_time_fail(tmp_path):
    starts = {0: linearity.RAMP_START_S[31], 31: linearity.RAMP_START_S[0]}
    write_run(tmp_path, {31: ramp(gain=11.16), 0: ramp(gain=3.66)}, starts=starts)
    with pytest.raises(LinearityError, match="G4 is"):
        linearity.run_figures(tmp_path)


def test_main_needs_a_run_folder(capsys):
    assert linearity.main([], environ={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_reads_signoff_dir(tmp_path, capsys):
    good_run(tmp_path)
    assert linearity.main([], environ={"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert "inl_pct = 0.000000" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "": 1.0}


def deck_value(name):
    match = re.search(rf"^\.param {name}\s*=\s*([0-9.]+)([mun]?)$", DECK.read_text(),
                      re.MULTILINE)
    assert match, name
    return float(match.group(1)) * SUFFIXES[match.group(2)]


# The deck's ramps must reach the fit windows for a gain 1.5 % off its nominal
# value with 0.02 V to spare, sample VOUT finely enough at the largest time
# step, and start where the script reads them.
def test_deck_ramps_cover_the_checks():
    above, below = deck_value("above"), deck_value("below")
    rise, settle = deck_value("rise"), deck_value("settle")
    ramp, back, edge = deck_value("ramp"), deck_value("back"), deck_value("edge")
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", DECK.read_text(), re.MULTILINE)
    step = float(tran.group(3)[:-1]) * SUFFIXES[tran.group(3)[-1]]
    stop = float(tran.group(2)[:-1]) * SUFFIXES[tran.group(2)[-1]]

    assert deck_value("vref") == VREF_V
    assert 0.985 * above >= FIT_WINDOW_V + 0.02
    assert 0.985 * below >= SPAN_V + FIT_WINDOW_V + 0.02
    assert 1.015 * (above + below) * step / ramp <= SPACING_MAX_V
    assert ramp == linearity.RAMP_S
    assert settle >= 10 * rise
    assert linearity.RAMP_START_S == {0: pytest.approx(settle),
                                      31: pytest.approx(settle + ramp + 2 * back)}
    assert settle + ramp + back + edge < linearity.RAMP_START_S[31]
    assert stop == pytest.approx(settle + 2 * ramp + 2 * back)


def test_deck_writes_what_the_script_reads():
    text = DECK.read_text()
    assert linearity.CODES == (0, 31)
    assert linearity.COLUMNS == ("vin", "vout", "g4")
    assert "save v(vin) v(vout) v(g4)\n" in text
    assert f"wrdata {WAVEFORM} vin vout g4\n" in text
    assert ".param first    = {settle}\n" in text
    assert ".param second   = {settle + ramp + 2 * back}\n" in text
    assert ".param step     = {settle + ramp + back}\n" in text
    for bit in range(5):
        assert f"VG{bit}   G{bit} 0 dc 0 pwl(0 0 {{step}} 0 {{step + edge}} {{vdd}})\n" in text


# ------------------------------------------------------------------------------
# Run at tt, recomputed by hand
# ------------------------------------------------------------------------------

def printed(path):
    transfers, lines, figures = {}, {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == "transfer" and words[1] != "code":
            transfers.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
        elif words[0] == "line" and words[1] != "code":
            lines[int(words[1])] = [float(word) for word in words[2:]]
        elif " = " in line:
            figures[words[0]] = float(words[2])
    return transfers, lines, figures


def crossing(points, level):
    for (vin_a, vout_a), (vin_b, vout_b) in zip(points, points[1:]):
        if vout_a >= level >= vout_b:
            return vin_a + (vout_a - level) / (vout_a - vout_b) * (vin_b - vin_a)
    raise AssertionError(f"no crossing of {level}")


# The end-point line and the largest deviation are computed here from the
# printed points alone, in plain Python. At tt both deviations are tens of
# microvolts, so a factor of 2 or a swapped sign is far outside the 1e-6 %
# that the six printed decimals allow.
@pytest.mark.parametrize("code", [0, 31])
def test_tt_inl_by_hand(code):
    transfers, lines, figures = printed(TT_RUN / "post.txt")
    points = transfers[code]
    top = crossing(points, 1.2)
    bottom = crossing(points, 0.2)
    deviations = [vout - (1.2 + (vin - top) * 1.0 / (top - bottom))
                  for vin, vout in points if 0.2 <= vout <= 1.2]
    worst = max(deviations, key=abs)

    assert top == pytest.approx(lines[code][0], abs=1e-9)
    assert bottom == pytest.approx(lines[code][1], abs=1e-9)
    assert worst * 1e3 == pytest.approx(lines[code][4], abs=1e-6)
    assert 100 * abs(worst) / 1.0 == pytest.approx(figures[f"inl_code{code}_pct"], abs=1e-6)
    assert abs(worst) > 1e-5


def test_tt_run_reproduces_its_post_log(capsys):
    assert linearity.main([str(TT_RUN)]) == 0
    assert capsys.readouterr().out == (TT_RUN / "post.txt").read_text()
