# ------------------------------------------------------------------------------
# linearity.py     transfer linearity and gain change of the VGA
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kulver_gain.rise import RiseError, read_waveform

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# output levels in volts, the gain levels counted down from VREF
VREF_V           = 1.2
SPAN_V           = 1.0
GAIN_LEVELS_V    = (0.0, 0.25, 0.5, 0.75, 1.0)
CODES            = (0, 31)

# slope fit and sampling of the ramps, in volts of output
FIT_WINDOW_V     = 0.075
FIT_POINTS_MIN   = 5
SPACING_MAX_V    = 0.03

# start of each code's ramp and the length of a ramp, in seconds; the gate of
# G4 tells the codes apart, low below GATE_LOW_V and high above GATE_HIGH_V
RAMP_START_S     = {0: 20e-6, 31: 1.12e-3}
RAMP_S           = 1e-3
GATE_LOW_V       = 0.1
GATE_HIGH_V      = 1.6

WAVEFORM         = "linearity.txt"
COLUMNS          = ("vin", "vout", "g4")


class LinearityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_ramps(path, codes=CODES):
    """VIN and VOUT of each code's ramp, from the deck's wrdata file."""
    try:
        time, vin, vout, gate = read_waveform(path, COLUMNS)
    except RiseError as error:
        raise LinearityError(str(error)) from None

    ramps = {}
    for code in codes:
        start = RAMP_START_S[code]
        inside = (time >= start) & (time <= start + RAMP_S)
        if inside.sum() < 2:
            raise LinearityError(f"{path}: {inside.sum()} points in the ramp of code {code}, "
                                 f"{start:g} to {start + RAMP_S:g} s")
        if code >> 4 & 1:
            wrong = gate[inside] < GATE_HIGH_V
        else:
            wrong = gate[inside] > GATE_LOW_V
        if wrong.any():
            at = time[inside][np.argmax(wrong)]
            raise LinearityError(f"{path}: G4 is {gate[inside][np.argmax(wrong)]:.6g} V at "
                                 f"{at:.6g} s, in the ramp of code {code}")
        ramps[code] = (vin[inside], vout[inside])
    return ramps


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def used_points(vin, vout):
    """The points within the fit window of the span, checked.

    The ramp must reach FIT_WINDOW_V beyond both ends of the span, fall in
    VIN and VOUT at every point inside, and leave no gap in VOUT wider than
    SPACING_MAX_V.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 2:
        raise LinearityError(f"VIN and VOUT must be equal rows of at least two points, "
                             f"got {vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise LinearityError("the transfer holds nan or inf")

    high = VREF_V + FIT_WINDOW_V
    low = VREF_V - SPAN_V - FIT_WINDOW_V
    if vout.max() < high or vout.min() > low:
        raise LinearityError(f"the transfer spans VOUT {vout.max():.6g} to {vout.min():.6g} V, "
                             f"and must reach from {high:.6g} down to {low:.6g} V")

    inside = (vout <= high) & (vout >= low)
    vin, vout = vin[inside], vout[inside]
    for name, values in (("VIN", vin), ("VOUT", vout)):
        rising = np.nonzero(np.diff(values) >= 0)[0]
        if len(rising):
            index = rising[0]
            raise LinearityError(f"{name} does not fall from {values[index]:.10g} to "
                                 f"{values[index + 1]:.10g} V")
    gaps = -np.diff(vout)
    if len(gaps) == 0 or gaps.max() > SPACING_MAX_V:
        widest = gaps.max() if len(gaps) else high - low
        raise LinearityError(f"a gap of {widest * 1e3:.4g} mV in VOUT, wider than "
                             f"{SPACING_MAX_V * 1e3:g} mV")
    return vin, vout


def vin_at(vin, vout, level):
    """VIN where the falling VOUT passes level, interpolated linearly."""
    crossed = np.nonzero((vout[:-1] >= level) & (vout[1:] <= level))[0]
    if len(crossed) == 0:
        raise LinearityError(f"VOUT does not pass {level:.6g} V")
    index = crossed[0]
    if vout[index] == vout[index + 1]:
        return float(vin[index])
    fraction = (vout[index] - level) / (vout[index] - vout[index + 1])
    return float(vin[index] + fraction * (vin[index + 1] - vin[index]))


@dataclass(frozen=True)
class Inl:
    vin_top: float          # VIN at VOUT = VREF
    vin_bottom: float       # VIN at VOUT = VREF - SPAN_V
    worst_vin: float
    worst_vout: float
    worst_deviation: float  # volts, VOUT above the line is positive
    pct: float


def inl(vin, vout):
    """Largest deviation from the end-point line over the span, in % of SPAN_V."""
    top = VREF_V
    bottom = VREF_V - SPAN_V
    vin_top = vin_at(vin, vout, top)
    vin_bottom = vin_at(vin, vout, bottom)
    if vin_bottom >= vin_top:
        raise LinearityError(f"VIN at the bottom of the span ({vin_bottom:.10g} V) is not "
                             f"below VIN at its top ({vin_top:.10g} V)")
    slope = (top - bottom) / (vin_top - vin_bottom)

    inside = (vout <= top) & (vout >= bottom)
    deviation = vout[inside] - (top + (vin[inside] - vin_top) * slope)
    if len(deviation) == 0:
        raise LinearityError(f"no point between VOUT {bottom:.6g} and {top:.6g} V")
    worst = int(np.argmax(np.abs(deviation)))
    return Inl(vin_top, vin_bottom, float(vin[inside][worst]), float(vout[inside][worst]),
               float(deviation[worst]), float(100 * abs(deviation[worst]) / SPAN_V))


def slope_at(vin, vout, level):
    """dVOUT/dVIN at level, from a quadratic fit over FIT_WINDOW_V either side."""
    near = np.abs(vout - level) <= FIT_WINDOW_V
    count = int(near.sum())
    if count < FIT_POINTS_MIN:
        raise LinearityError(f"{count} points within {FIT_WINDOW_V * 1e3:g} mV of "
                             f"{level:.6g} V, at least {FIT_POINTS_MIN} needed")
    offset = vin[near] - vin_at(vin, vout, level)
    slope = float(np.polyfit(offset, vout[near], 2)[1])
    if not slope > 0:
        raise LinearityError(f"the slope at {level:.6g} V is {slope:.6g}, not positive")
    return slope


def gain_change(gains):
    """Largest change against the first gain, in %, and the index where it is."""
    gains = [float(gain) for gain in gains]
    if len(gains) < 2 or not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise LinearityError(f"need at least two positive gains, got {gains}")
    changes = [100 * abs(gain / gains[0] - 1) for gain in gains]
    worst = max(range(1, len(gains)), key=lambda index: changes[index])
    return changes[worst], worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CodeFigures:
    code: int
    vin: tuple              # points used, VOUT within the fit window of the span
    vout: tuple
    inl: Inl
    gains: tuple            # slope at each of GAIN_LEVELS_V
    gain_change_pct: float
    worst_level_v: float


def code_figures(code, vin, vout):
    vin, vout = used_points(vin, vout)
    inl_result = inl(vin, vout)
    gains = tuple(slope_at(vin, vout, VREF_V - level) for level in GAIN_LEVELS_V)
    change, worst = gain_change(gains)
    return CodeFigures(code, tuple(vin), tuple(vout), inl_result, gains, change,
                       GAIN_LEVELS_V[worst])


def worse(figures):
    """The larger INL and gain change over the codes, each with its code."""
    if not figures:
        raise LinearityError("no code to compare")
    inl_worst = max(figures, key=lambda item: item.inl.pct)
    gain_worst = max(figures, key=lambda item: item.gain_change_pct)
    return inl_worst.inl.pct, inl_worst.code, gain_worst.gain_change_pct, gain_worst.code


def run_figures(run_dir, codes=CODES):
    path = Path(run_dir) / WAVEFORM
    figures = []
    for code, (vin, vout) in read_ramps(path, codes).items():
        try:
            figures.append(code_figures(code, vin, vout))
        except LinearityError as error:
            raise LinearityError(f"{path}: code {code}: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(figures):
    """Lines of the post script: the points used, then the figures."""
    lines = ["transfer  code  vin_v         vout_v"]
    for item in figures:
        for vin, vout in zip(item.vin, item.vout):
            lines.append(f"transfer  {item.code:<4d}  {vin:.10f}  {vout:.10f}")

    lines.append("line      code  vin_top_v     vin_bottom_v  worst_vin_v   worst_vout_v  "
                 "deviation_mv")
    for item in figures:
        result = item.inl
        lines.append(f"line      {item.code:<4d}  {result.vin_top:.10f}  "
                     f"{result.vin_bottom:.10f}  {result.worst_vin:.10f}  "
                     f"{result.worst_vout:.10f}  {result.worst_deviation * 1e3:+.6f}")

    lines.append("gain      code  below_v  slope")
    for item in figures:
        for level, gain in zip(GAIN_LEVELS_V, item.gains):
            lines.append(f"gain      {item.code:<4d}  {level:<7.2f}  {gain:.8f}")

    for item in figures:
        lines.append(f"inl_code{item.code}_pct = {item.inl.pct:.6f}")
        lines.append(f"gain_change_code{item.code}_pct = {item.gain_change_pct:.6f}")
    inl_pct, _, change_pct, _ = worse(figures)
    lines.append(f"inl_pct = {inl_pct:.6f}")
    lines.append(f"gain_change_pct = {change_pct:.6f}")
    return lines


def main(argv=None, environ=os.environ):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise LinearityError("usage: python3 -m kulver_gain.linearity [RUN_DIR]")
        run_dir = argv[0] if argv else environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise LinearityError("no run folder given and SIGNOFF_DIR is not set")
        lines = report(run_figures(run_dir))
    except LinearityError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
