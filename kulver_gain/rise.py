# ------------------------------------------------------------------------------
# rise.py     rise time, settling and cap-code choice of the VGA
# ------------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# transient of the rise bench and the calibration, in seconds. The tighter
# truncation tolerance keeps the 10 to 90 % rise of a single RC stage within
# 0.5 % of ln 9 RC at the 10 ns step, where the default of 7 read 1.5 % short
# already at a 5 ns step.
TRAN_STEP       = 1e-9
TRAN_MAX_STEP   = 10e-9
TRAN_OPTION     = "option trtol=1"

# step response, in seconds and fractions of the swing
BASE_WINDOW     = 5e-9
FINAL_WINDOW    = 10e-9
LOW_LEVEL       = 0.1
HIGH_LEVEL      = 0.9
SETTLE_BAND     = 0.01
LEAST_SWING_V   = 1e-3

# cap-code choice
CAP_CODES       = 8
GAIN_CODES      = 32
TARGET_NS       = 15.8
SETTLE_LIMIT_NS = 60.0

NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"^[+-]?(?:nan|inf|infinity)$", re.IGNORECASE)


class RiseError(ValueError):
    pass


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _ns(seconds):
    return f"{seconds / 1e-9:.6g}"


# ------------------------------------------------------------------------------
# Transient command
# ------------------------------------------------------------------------------

def _spice_time(seconds):
    return f"{seconds / 1e-9:.12g}n"


def tran_command(stop_s):
    """The ngspice tran line that ends at stop_s seconds, to follow TRAN_OPTION."""
    if not _real(stop_s) or not math.isfinite(stop_s) or stop_s <= 0:
        raise RiseError(f"transient stop time {stop_s!r} is not a positive number of seconds")
    return f"tran {_spice_time(TRAN_STEP)} {_spice_time(stop_s)} 0 {_spice_time(TRAN_MAX_STEP)}"


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def _row_number(token, where):
    if NOT_FINITE.match(token):
        raise RiseError(f"{where}: '{token}' is not finite")
    if not NUMBER.match(token):
        raise RiseError(f"{where}: cannot read '{token}'")
    value = float(token)
    if not math.isfinite(value):
        raise RiseError(f"{where}: '{token}' is not finite")
    return value


def read_waveform(path, names):
    """Time and the named vectors of a file written by ngspice's wrdata.

    The file must be written with wr_singlescale and wr_vecnames set, so that
    its first line names the columns, starting with time. Names are matched
    exactly as they stand in that line, which is how the wrdata command gave
    them. Returns (time, vector, ...) as numpy arrays in the order of names.
    """
    if isinstance(names, str):
        raise RiseError(f"vector names must be a list, got the string '{names}'")
    names = list(names)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RiseError(f"cannot read waveform {path}: {error}") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise RiseError(f"{path}: the file is empty")

    # header
    header = lines[0].split()
    where = f"{path}:1"
    if not header or header[0] != "time":
        raise RiseError(f"{where}: the first line '{lines[0].strip()}' does not start "
                        f"with time")
    columns = []
    for name in names:
        found = [index for index, column in enumerate(header) if column == name]
        if not found:
            raise RiseError(f"{where}: no vector '{name}' among {' '.join(header)}")
        if len(found) > 1:
            raise RiseError(f"{where}: vector '{name}' is named {len(found)} times")
        columns.append(found[0])

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        tokens = line.split()
        if len(tokens) != len(header):
            raise RiseError(f"{where}: {len(tokens)} values where the header names "
                            f"{len(header)}")
        row = [_row_number(token, where) for token in tokens]
        if rows and row[0] <= rows[-1][0]:
            raise RiseError(f"{where}: time {tokens[0]} does not come after "
                            f"{lines[number - 2].split()[0]} of line {number - 1}")
        rows.append(row)
    if not rows:
        raise RiseError(f"{path}: the header stands alone, with no data rows")

    data = np.array(rows, dtype=float)
    return (data[:, 0],) + tuple(data[:, column] for column in columns)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    base_v: float
    final_v: float
    swing_v: float
    low_ns: float       # 10 % crossing, on the time axis of the data
    high_ns: float      # 90 % crossing
    rise_ns: float
    settle_ns: float
    settled: bool


def _checked_data(time, vout):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or vout.shape != time.shape or len(time) < 2:
        raise RiseError(f"time and vout must be equal rows of at least two samples, "
                        f"got {time.shape} and {vout.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise RiseError("the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise RiseError("the time does not increase")
    return time, vout


def _window_mean(time, vout, start, end, label):
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, vout)], vout[inside],
                             [np.interp(end, time, vout)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (end - start))


def _first_crossing(times, values, level, sign):
    reached = np.nonzero(sign * (values - level) >= 0)[0]
    if len(reached) == 0 or reached[0] == 0:
        return None
    index = reached[0]
    slope = (times[index] - times[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + (level - values[index - 1]) * slope)


def step_response(time, vout, t_step, t_end, least_swing=LEAST_SWING_V):
    """Rise time and settling of one step that starts at t_step (seconds).

    The base is the time-weighted mean of vout over the 5 ns before t_step,
    the final value that over the last 10 ns before t_end, and the swing is
    final minus base, of either sign. The rise time lies between the first
    crossings of 10 % and 90 % of the swing after t_step. Settling runs from
    t_step until the response enters the band of 1 % of the swing around the
    final value for the last time. Crossings are interpolated linearly
    between samples, as ngspice's meas does. A response still outside the
    band at t_end gives t_end - t_step and settled False.
    """
    time, vout = _checked_data(time, vout)
    for label, value in (("step", t_step), ("end", t_end), ("least swing", least_swing)):
        if not _real(value) or not math.isfinite(value):
            raise RiseError(f"{label} {value!r} is not a number")
    if least_swing <= 0:
        raise RiseError(f"least swing {least_swing!r} is not positive")

    # windows
    first, last = time[0], time[-1]
    if t_step - BASE_WINDOW < first or t_step > last:
        raise RiseError(f"step at {_ns(t_step)} ns lies outside the data from {_ns(first)} "
                        f"to {_ns(last)} ns, which must hold the {_ns(BASE_WINDOW)} ns "
                        f"before it")
    if t_end > last:
        raise RiseError(f"end at {_ns(t_end)} ns lies after the data, which end at "
                        f"{_ns(last)} ns")
    if t_end - FINAL_WINDOW < t_step:
        raise RiseError(f"end at {_ns(t_end)} ns lies less than {_ns(FINAL_WINDOW)} ns "
                        f"after the step at {_ns(t_step)} ns")

    base = _window_mean(time, vout, t_step - BASE_WINDOW, t_step, "base")
    final = _window_mean(time, vout, t_end - FINAL_WINDOW, t_end, "final")
    swing = final - base
    if abs(swing) < least_swing:
        raise RiseError(f"swing of {swing * 1e3:.6g} mV is below the least "
                        f"{least_swing * 1e3:.6g} mV")

    # response from the step to the end
    inner = (time > t_step) & (time < t_end)
    times = np.concatenate(([t_step], time[inner], [t_end]))
    values = np.concatenate(([np.interp(t_step, time, vout)], vout[inner],
                             [np.interp(t_end, time, vout)]))
    sign = 1.0 if swing > 0 else -1.0

    # crossings
    crossings = []
    for fraction in (LOW_LEVEL, HIGH_LEVEL):
        level = base + fraction * swing
        crossing = _first_crossing(times, values, level, sign)
        if crossing is None:
            raise RiseError(f"no crossing of {100 * fraction:g} % of the swing "
                            f"({level * 1e3:.6g} mV) from {_ns(t_step)} to {_ns(t_end)} ns")
        crossings.append(crossing)
    low, high = crossings

    # settling
    band = SETTLE_BAND * abs(swing)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        entry, settled = t_step, True
    elif outside[-1] == len(values) - 1:
        entry, settled = t_end, False
    else:
        index = outside[-1]
        edge = final + band if values[index] > final else final - band
        slope = (times[index + 1] - times[index]) / (values[index + 1] - values[index])
        entry, settled = times[index] + (edge - values[index]) * slope, True

    return Step(base, final, swing, low / 1e-9, high / 1e-9, (high - low) / 1e-9,
                float(entry - t_step) / 1e-9, settled)


# ------------------------------------------------------------------------------
# Cap-code choice
# ------------------------------------------------------------------------------

def _checked_codes(mapping, count, label):
    if not isinstance(mapping, dict):
        raise RiseError(f"{label}s must be given as a dict, got {type(mapping).__name__}")
    extra = [code for code in mapping
             if not isinstance(code, numbers.Integral) or isinstance(code, bool)
             or not 0 <= code < count]
    if extra:
        raise RiseError(f"{label} {', '.join(repr(code) for code in extra)} is not "
                        f"one of 0 to {count - 1}")
    missing = [code for code in range(count) if code not in mapping]
    if missing:
        raise RiseError(f"no figures for {label} {', '.join(map(str, missing))}")


def _positive(value, what):
    if not _real(value) or not math.isfinite(value) or value <= 0:
        raise RiseError(f"{what} {value!r} is not a positive number")
    return float(value)


def choose_cap(figures, target_ns=TARGET_NS, settle_limit_ns=SETTLE_LIMIT_NS):
    """Cap code whose rise time lies closest to target_ns on a log scale.

    figures maps every cap code 0 to 7 to (rise_ns, settle_ns). Only codes
    that settle within settle_limit_ns are candidates. On an exact tie the
    larger cap code, which damps more, is chosen.
    """
    target_ns = _positive(target_ns, "target")
    settle_limit_ns = _positive(settle_limit_ns, "settle limit")
    _checked_codes(figures, CAP_CODES, "cap code")

    checked = {}
    for code in range(CAP_CODES):
        pair = figures[code]
        if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2:
            raise RiseError(f"cap code {code}: need (rise_ns, settle_ns), got {pair!r}")
        checked[code] = (_positive(pair[0], f"cap code {code}: rise"),
                         _positive(pair[1], f"cap code {code}: settling"))

    candidates = [code for code in range(CAP_CODES) if checked[code][1] <= settle_limit_ns]
    if not candidates:
        best = min(range(CAP_CODES), key=lambda code: checked[code][1])
        raise RiseError(f"no cap code settles within {settle_limit_ns:g} ns, the best "
                        f"is code {best} at {checked[best][1]:.6g} ns")
    return min(candidates,
               key=lambda code: (abs(math.log(checked[code][0] / target_ns)), -code))


def choose_table(per_gain, target_ns=TARGET_NS, settle_limit_ns=SETTLE_LIMIT_NS):
    """Cap codes of gain codes 0 to 31, from their figures as in choose_cap."""
    _checked_codes(per_gain, GAIN_CODES, "gain code")
    table = []
    for gain in range(GAIN_CODES):
        try:
            table.append(choose_cap(per_gain[gain], target_ns, settle_limit_ns))
        except RiseError as error:
            raise RiseError(f"gain code {gain}: {error}") from None
    return table
