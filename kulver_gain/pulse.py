# ------------------------------------------------------------------------------
# pulse.py     full-size pulse edges, overshoot and gain probe
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import rise

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SWING_V         = 1.0       # output step, down from VREF and back
SWING_TOLERANCE = 0.02      # largest departure of a swing, fraction of SWING_V
LEAST_PROBE_V   = 1e-3      # least input step of a gain probe

# transient of the pulse bench, in seconds. On the extracted vga the step
# after each breakpoint and the Newton iterations, not the truncation error,
# set the time points. trtol 1 and 7 gave the same run, and maximum steps of
# 5, 10 and 20 ns moved no figure by more than 0.45 ns or 0.06 points of
# overshoot, so the largest is used. A linear response lets the steps grow,
# and its overshoot then reads high (the two-pole case of test_pulse.py).
TRAN_STEP       = 1e-9
TRAN_MAX_STEP   = 20e-9
TRAN_OPTION     = "option trtol=1"

# largest differences of one edge between the bench and a fine run
COMPARE_LIMITS  = {"swing_v": ("relative", 0.002), "rise_ns": ("relative", 0.03),
                   "settle_ns": ("relative", 0.05), "overshoot_pct": ("absolute", 0.5)}


class PulseError(ValueError):
    pass


def _ns(seconds):
    return f"{seconds / 1e-9:.6g}"


def _spice_time(seconds):
    return f"{seconds / 1e-9:.12g}n"


def tran_command(stop_s, max_step_s=TRAN_MAX_STEP):
    """The ngspice tran line of the bench, to follow TRAN_OPTION."""
    for label, value in (("stop time", stop_s), ("maximum step", max_step_s)):
        if not rise._real(value) or not math.isfinite(value) or value <= 0:
            raise PulseError(f"transient {label} {value!r} is not a positive number of "
                             f"seconds")
    step = min(TRAN_STEP, max_step_s)
    return f"tran {_spice_time(step)} {_spice_time(stop_s)} 0 {_spice_time(max_step_s)}"


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    base_v: float
    final_v: float
    swing_v: float
    peak_v: float           # farthest point beyond the final value, or the final value
    rise_ns: float
    settle_ns: float
    settled: bool
    overshoot_pct: float


def overshoot_pct(time, vout, t_edge, t_end, base_v, final_v):
    """Overshoot of an edge from base_v to final_v, in % of the swing.

    The overshoot is the largest excursion of vout beyond final_v in the
    direction of the swing, over the samples after t_edge up to t_end, and 0
    when vout never passes final_v. Returns (percent, peak voltage).
    """
    time, vout = rise._checked_data(time, vout)
    for label, value in (("edge", t_edge), ("end", t_end), ("base", base_v),
                         ("final", final_v)):
        if not rise._real(value) or not math.isfinite(value):
            raise PulseError(f"{label} {value!r} is not a number")
    if not time[0] <= t_edge < t_end <= time[-1]:
        raise PulseError(f"window from {_ns(t_edge)} to {_ns(t_end)} ns does not lie inside "
                         f"the data from {_ns(time[0])} to {_ns(time[-1])} ns")
    swing = final_v - base_v
    if swing == 0:
        raise PulseError("the swing is zero")

    inside = (time > t_edge) & (time < t_end)
    values = np.concatenate((vout[inside], [np.interp(t_end, time, vout)]))
    sign = 1.0 if swing > 0 else -1.0
    beyond = sign * (values - final_v)
    index = int(np.argmax(beyond))
    if beyond[index] <= 0:
        return 0.0, float(final_v)
    return float(100 * beyond[index] / abs(swing)), float(values[index])


def edge_response(time, vout, t_edge, t_end):
    """Rise, settling, overshoot and swing of one edge that starts at t_edge.

    Base, final value, rise and settling are those of rise.step_response:
    the base is the mean of the 5 ns before t_edge, the final value the mean
    of the 10 ns before t_end, and an edge that has not settled by t_end
    reads t_end - t_edge with settled False.
    """
    try:
        step = rise.step_response(time, vout, t_edge, t_end)
    except rise.RiseError as error:
        raise PulseError(str(error)) from None
    percent, peak = overshoot_pct(time, vout, t_edge, t_end, step.base_v, step.final_v)
    return Edge(step.base_v, step.final_v, step.swing_v, peak, step.rise_ns, step.settle_ns,
                step.settled, percent)


def check_swing(swing_v, expected_v, where, tolerance=SWING_TOLERANCE):
    """The figures are fractions of the swing, so it must be the one asked for."""
    if not rise._real(swing_v) or not math.isfinite(swing_v):
        raise PulseError(f"{where}: swing {swing_v!r} is not a number")
    if not rise._real(expected_v) or not math.isfinite(expected_v) or expected_v == 0:
        raise PulseError(f"{where}: expected swing {expected_v!r} is not a nonzero number")
    departure = abs(swing_v - expected_v) / abs(expected_v)
    if departure > tolerance:
        raise PulseError(f"{where}: the output swung {swing_v:+.4f} V, more than "
                         f"{100 * tolerance:g} % from {expected_v:+.4f} V")


@dataclass(frozen=True)
class Worst:
    tr_max_ns: float
    tr_edge: str
    settle_max_ns: float
    settle_edge: str
    overshoot_max_pct: float
    overshoot_edge: str


def worst(edges):
    """Largest rise, settling and overshoot of a dict of named edges."""
    if not isinstance(edges, dict) or not edges:
        raise PulseError("no edges to compare")
    for name, edge in edges.items():
        if not isinstance(edge, Edge):
            raise PulseError(f"edge {name!r} is not an Edge")

    def largest(field):
        name = max(edges, key=lambda key: getattr(edges[key], field))
        return getattr(edges[name], field), name

    return Worst(*largest("rise_ns"), *largest("settle_ns"), *largest("overshoot_pct"))


# ------------------------------------------------------------------------------
# Gain probe
# ------------------------------------------------------------------------------

def window_mean(time, values, start, end):
    """Time-weighted mean over start to end, with interpolated ends."""
    time, values = rise._checked_data(time, values)
    if not (rise._real(start) and rise._real(end)) or not time[0] <= start < end <= time[-1]:
        raise PulseError(f"window from {start!r} to {end!r} s does not lie inside the data "
                         f"from {_ns(time[0])} to {_ns(time[-1])} ns")
    return rise._window_mean(time, values, start, end, "window")


def probe_gain(vin_base, vout_base, vin_probe, vout_probe, least_probe=LEAST_PROBE_V):
    """Gain of a code from the output at two input levels."""
    levels = (vin_base, vout_base, vin_probe, vout_probe)
    if not all(rise._real(level) and math.isfinite(level) for level in levels):
        raise PulseError(f"probe levels {levels!r} are not all numbers")
    step = vin_probe - vin_base
    if abs(step) < least_probe:
        raise PulseError(f"probe input step of {step * 1e3:.4g} mV is below the least "
                         f"{least_probe * 1e3:.4g} mV")
    gain = (vout_probe - vout_base) / step
    if gain <= 0:
        raise PulseError(f"probe gain {gain:.4g} is not positive")
    return gain


# ------------------------------------------------------------------------------
# Comparison with a fine run
# ------------------------------------------------------------------------------

def compare(coarse, fine, where, limits=None):
    """Fails unless every figure of coarse lies within its limit of fine."""
    limits = COMPARE_LIMITS if limits is None else limits
    for label, edge in (("bench", coarse), ("fine run", fine)):
        if not isinstance(edge, Edge):
            raise PulseError(f"{where}: the {label} gave no edge")
    misses = []
    for field, (kind, limit) in limits.items():
        value, reference = getattr(coarse, field), getattr(fine, field)
        if kind == "relative":
            if reference == 0:
                raise PulseError(f"{where}: {field} of the fine run is zero")
            difference = abs(value - reference) / abs(reference)
        elif kind == "absolute":
            difference = abs(value - reference)
        else:
            raise PulseError(f"{where}: limit kind {kind!r} of {field} is neither relative "
                             f"nor absolute")
        if not difference <= limit:
            misses.append(f"{field} {value:.6g} against {reference:.6g} ({kind} difference "
                          f"{difference:.4g}, at most {limit:g})")
    if misses:
        raise PulseError(f"{where}: the bench departs from the fine run: " + "; ".join(misses))
