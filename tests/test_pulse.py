# ------------------------------------------------------------------------------
# test_pulse.py     full-size pulse measurement and bench
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kulver_gain import pulse, rise, vga_bench
from kulver_gain.control import INPUT_BITS, format_table
from kulver_gain.pulse import Edge, PulseError
from kulver_gain.rise import RiseError
from kulver_gain.vga_bench import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "pulse.py"
NS = 1e-9

spec = importlib.util.spec_from_file_location("pulse_bench", BENCH)
pulse_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulse_bench)

# table codes of gain 0 and 31 differ from each other and from the reset code 7
TABLE = [5 if gain == 0 else 2 if gain == 31 else 7 - gain % 4 for gain in range(32)]


# ------------------------------------------------------------------------------
# Hand-made edges
# ------------------------------------------------------------------------------

# Piecewise-linear fall, sampled at its corners and between them, so that
# linear interpolation is exact:
#   1.2 V up to 10 ns, ramp to 0.1 V at 30 ns, ramp up to 0.2 V at 40 ns, flat to 100 ns
#   base  = 1.2 V, final = 0.2 V, swing = -1.0 V, falling slope 1.1 / 20 = 0.055 V/ns
#   t10   = 10 + 0.1 / 0.055  = 11.818182 ns,  t90 = 10 + 0.9 / 0.055 = 26.363636 ns
#   rise  = 0.8 / 0.055       = 14.545455 ns
#   overshoot = (0.2 - 0.1) / 1.0 = 10 %, peak 0.1 V at 30 ns
#   band  = 0.19 to 0.21 V, entered at 30 + 0.09 / 0.01 = 39 ns, settle = 29 ns
FALL_TIME = np.array([0, 4, 7.5, 10, 13, 21, 30, 33.5, 40, 55, 91, 100]) * NS
FALL_CORNERS = ([0, 10, 30, 40, 100], [1.2, 1.2, 0.1, 0.2, 0.2])


def wave(corners, time=FALL_TIME):
    return np.interp(time / NS, *corners)


def mirrored(corners):
    """The same edge rising from 0.2 V, about the line at 0.7 V."""
    return corners[0], [1.4 - level for level in corners[1]]


def test_hand_fall():
    edge = pulse.edge_response(FALL_TIME, wave(FALL_CORNERS), 10 * NS, 100 * NS)
    assert edge.base_v == pytest.approx(1.2, rel=1e-12)
    assert edge.final_v == pytest.approx(0.2, rel=1e-12)
    assert edge.swing_v == pytest.approx(-1.0, rel=1e-12)
    assert edge.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert edge.settle_ns == pytest.approx(29.0, rel=1e-9)
    assert edge.settled
    assert edge.overshoot_pct == pytest.approx(10.0, rel=1e-9)
    assert edge.peak_v == pytest.approx(0.1, rel=1e-9)


def test_hand_return():
    edge = pulse.edge_response(FALL_TIME, wave(mirrored(FALL_CORNERS)), 10 * NS, 100 * NS)
    assert edge.swing_v == pytest.approx(1.0, rel=1e-12)
    assert edge.rise_ns == pytest.approx(14.545455, rel=1e-6)
    assert edge.settle_ns == pytest.approx(29.0, rel=1e-9)
    assert edge.overshoot_pct == pytest.approx(10.0, rel=1e-9)
    assert edge.peak_v == pytest.approx(1.3, rel=1e-9)


def test_monotone_edge_has_no_overshoot():
    corners = ([0, 10, 30, 100], [1.2, 1.2, 0.2, 0.2])
    edge = pulse.edge_response(FALL_TIME, wave(corners), 10 * NS, 100 * NS)
    assert edge.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert edge.peak_v == pytest.approx(0.2, rel=1e-12)


# A kick against the step before the fall (up to 1.3 V at 13 ns) is no
# overshoot, and the overshoot beyond the final value still is.
def test_kick_against_the_step_is_not_overshoot():
    corners = ([0, 10, 13, 30, 40, 100], [1.2, 1.2, 1.3, 0.14, 0.2, 0.2])
    edge = pulse.edge_response(FALL_TIME, wave(corners), 10 * NS, 100 * NS)
    assert edge.overshoot_pct == pytest.approx(6.0, rel=1e-9)


# A ring of 5 % that lasts to the end of the read never enters the 1 % band.
def test_edge_that_does_not_settle_reads_the_window():
    time = np.linspace(0, 400, 4001) * NS
    ring = np.where(time > 30 * NS, 0.05 * np.sin(2 * math.pi * time / (7 * NS)), 0.0)
    vout = np.interp(time / NS, [0, 10, 30, 400], [1.2, 1.2, 0.2, 0.2]) + ring
    edge = pulse.edge_response(time, vout, 10 * NS, 400 * NS)
    assert not edge.settled
    assert edge.settle_ns == pytest.approx(390.0, rel=1e-12)
    assert edge.settle_ns > 100.0


def test_flat_output_fails():
    corners = ([0, 100], [1.2, 1.2])
    with pytest.raises(PulseError, match="below the least"):
        pulse.edge_response(FALL_TIME, wave(corners), 10 * NS, 100 * NS)


@pytest.mark.parametrize("start, end, message", [
    (10 * NS, 120 * NS, "lies after the data"),
    (2 * NS, 100 * NS, "outside the data"),
])
def test_edge_window_outside_data_fails(start, end, message):
    with pytest.raises(PulseError, match=message):
        pulse.edge_response(FALL_TIME, wave(FALL_CORNERS), start, end)


@pytest.mark.parametrize("time, vout", [
    (FALL_TIME, np.where(FALL_TIME > 50 * NS, np.nan, 1.0)),
    (FALL_TIME[::-1], wave(FALL_CORNERS)),
    (FALL_TIME[:-1], wave(FALL_CORNERS)),
])
def test_overshoot_refuses_bad_data(time, vout):
    with pytest.raises(RiseError):
        pulse.overshoot_pct(time, vout, 10 * NS, 90 * NS, 1.2, 0.2)


def test_overshoot_refuses_zero_swing():
    with pytest.raises(PulseError, match="swing is zero"):
        pulse.overshoot_pct(FALL_TIME, wave(FALL_CORNERS), 10 * NS, 100 * NS, 0.2, 0.2)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swing, expected", [(-0.9801, -1.0), (-1.0199, -1.0),
                                             (0.9801, 1.0), (1.0199, 1.0), (-1.0, -1.0)])
def test_swing_within_two_percent(swing, expected):
    pulse.check_swing(swing, expected, "edge")


@pytest.mark.parametrize("swing, expected", [(-0.9799, -1.0), (-1.0201, -1.0),
                                             (0.9799, 1.0), (1.0201, 1.0),
                                             (1.0, -1.0), (-1.0, 1.0)])
def test_swing_past_two_percent_fails(swing, expected):
    with pytest.raises(PulseError, match="more than 2 % from"):
        pulse.check_swing(swing, expected, "edge")


@pytest.mark.parametrize("swing, expected", [(float("nan"), -1.0), (None, -1.0),
                                             ("-1.0", -1.0), (-1.0, 0.0),
                                             (-1.0, float("inf"))])
def test_swing_refuses_non_numbers(swing, expected):
    with pytest.raises(PulseError, match="not a"):
        pulse.check_swing(swing, expected, "edge")


# ------------------------------------------------------------------------------
# Worst edge
# ------------------------------------------------------------------------------

def edge(rise_ns=10.0, settle_ns=30.0, overshoot=1.0, swing=-1.0):
    return Edge(1.2, 1.2 + swing, swing, 1.2 + swing, rise_ns, settle_ns, True, overshoot)


SLOW_RISE = edge(rise_ns=20.0, settle_ns=30.0, overshoot=1.0)
LONG_SETTLE = edge(rise_ns=10.0, settle_ns=60.0, overshoot=0.5)
HIGH_OVERSHOOT = edge(rise_ns=15.0, settle_ns=40.0, overshoot=4.0)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "a", "c")])
def test_worst_takes_each_largest(order):
    edges = dict(zip(order, (SLOW_RISE, LONG_SETTLE, HIGH_OVERSHOOT)))
    worst = pulse.worst(edges)
    assert (worst.tr_max_ns, worst.tr_edge) == (20.0, order[0])
    assert (worst.settle_max_ns, worst.settle_edge) == (60.0, order[1])
    assert (worst.overshoot_max_pct, worst.overshoot_edge) == (4.0, order[2])


@pytest.mark.parametrize("first, second", [(SLOW_RISE, LONG_SETTLE),
                                           (LONG_SETTLE, SLOW_RISE)])
def test_worst_in_both_orders(first, second):
    worst = pulse.worst({"first": first, "second": second})
    assert worst.tr_max_ns == 20.0
    assert worst.settle_max_ns == 60.0
    assert worst.overshoot_max_pct == 1.0


@pytest.mark.parametrize("edges", [{}, [], None, {"a": (10.0, 30.0, 1.0)}])
def test_worst_refuses_no_edges(edges):
    with pytest.raises(PulseError):
        pulse.worst(edges)


# ------------------------------------------------------------------------------
# Gain probe
# ------------------------------------------------------------------------------

def test_probe_gain():
    assert pulse.probe_gain(1.2, 1.2001, 1.18, 1.2001 - 0.0733) == pytest.approx(3.665,
                                                                               rel=1e-12)
    assert pulse.probe_gain(1.18, 1.1267, 1.2, 1.2) == pytest.approx(3.665, rel=1e-12)


@pytest.mark.parametrize("levels, message", [
    ((1.2, 1.2, 1.2009, 1.21), "below the least"),
    ((1.2, 1.2, 1.2, 1.2), "below the least"),
    ((1.2, 1.2, 1.18, 1.25), "not positive"),
    ((1.2, 1.2, 1.18, 1.2), "not positive"),
    ((1.2, float("nan"), 1.18, 1.1), "not all numbers"),
    ((1.2, None, 1.18, 1.1), "not all numbers"),
])
def test_probe_gain_refuses(levels, message):
    with pytest.raises(PulseError, match=message):
        pulse.probe_gain(*levels)


def test_window_mean():
    time = np.array([0.0, 1.0, 2.0, 4.0]) * NS
    values = np.array([0.0, 1.0, 1.0, 3.0])
    assert pulse.window_mean(time, values, 0.5 * NS, 1.5 * NS) == pytest.approx(0.875)
    assert pulse.window_mean(time, values, 2 * NS, 4 * NS) == pytest.approx(2.0)
    with pytest.raises(PulseError, match="does not lie inside"):
        pulse.window_mean(time, values, 3 * NS, 5 * NS)
    with pytest.raises(PulseError, match="does not lie inside"):
        pulse.window_mean(time, values, 2 * NS, 2 * NS)


# ------------------------------------------------------------------------------
# Comparison with the fine run
# ------------------------------------------------------------------------------

FINE = Edge(1.2, 0.2, -1.0, 0.07, 20.0, 80.0, True, 10.0)


def changed(**values):
    fields = {name: getattr(FINE, name) for name in Edge.__dataclass_fields__}
    fields.update(values)
    return Edge(**fields)


@pytest.mark.parametrize("values", [
    {}, {"rise_ns": 20.0 * 1.0299}, {"rise_ns": 20.0 * 0.9701},
    {"settle_ns": 80.0 * 1.0499}, {"settle_ns": 80.0 * 0.9501},
    {"overshoot_pct": 10.49}, {"overshoot_pct": 9.51},
    {"swing_v": -1.0019}, {"swing_v": -0.9981},
])
def test_compare_within_limits(values):
    pulse.compare(changed(**values), FINE, "edge")


@pytest.mark.parametrize("values, field", [
    ({"rise_ns": 20.0 * 1.0301}, "rise_ns"), ({"rise_ns": 20.0 * 0.9699}, "rise_ns"),
    ({"rise_ns": 40.0}, "rise_ns"),
    ({"settle_ns": 80.0 * 1.0501}, "settle_ns"), ({"settle_ns": 80.0 * 0.9499}, "settle_ns"),
    ({"overshoot_pct": 10.51}, "overshoot_pct"), ({"overshoot_pct": 9.49}, "overshoot_pct"),
    ({"swing_v": -1.0021}, "swing_v"), ({"swing_v": -0.9979}, "swing_v"),
    ({"swing_v": 1.0}, "swing_v"),
])
def test_compare_past_limits_fails(values, field):
    with pytest.raises(PulseError, match=f"departs from the fine run: {field}"):
        pulse.compare(changed(**values), FINE, "edge")


# the return of the hand-made pulse in place of its fall
def test_compare_catches_a_swapped_edge():
    fall = pulse.edge_response(FALL_TIME, wave(FALL_CORNERS), 10 * NS, 100 * NS)
    back = pulse.edge_response(FALL_TIME, wave(mirrored(FALL_CORNERS)), 10 * NS, 100 * NS)
    with pytest.raises(PulseError, match="swing_v"):
        pulse.compare(back, fall, "edge")


@pytest.mark.parametrize("coarse, fine, message", [
    (None, FINE, "the bench gave no edge"), (FINE, None, "the fine run gave no edge"),
    (FINE, changed(rise_ns=0.0), "rise_ns of the fine run is zero"),
])
def test_compare_refuses_missing_edges(coarse, fine, message):
    with pytest.raises(PulseError, match=message):
        pulse.compare(coarse, fine, "edge")


# ------------------------------------------------------------------------------
# Transient command
# ------------------------------------------------------------------------------

def test_tran_command():
    assert pulse.tran_command(1855e-9) == "tran 1n 1855n 0 20n"
    assert pulse.tran_command(800e-9, 0.05e-9) == "tran 0.05n 800n 0 0.05n"
    assert pulse.TRAN_OPTION == "option trtol=1"


@pytest.mark.parametrize("stop, step", [(0, 20e-9), (-1e-9, 20e-9), (float("nan"), 20e-9),
                                        ("800n", 20e-9), (800e-9, 0), (800e-9, None),
                                        (800e-9, float("inf"))])
def test_tran_command_refuses(stop, step):
    with pytest.raises(PulseError, match="not a positive number"):
        pulse.tran_command(stop, step)


# ------------------------------------------------------------------------------
# Halts in the ngspice log
# ------------------------------------------------------------------------------

HALTS_LOG = (CASES / "pulse_halts_log.txt").read_text()


def test_log_with_its_two_halts_is_clean():
    assert vga_bench.log_errors(HALTS_LOG, pauses=2) == []


@pytest.mark.parametrize("pauses", [0, 1, 3])
def test_log_with_other_halts_fails(pauses):
    assert vga_bench.log_errors(HALTS_LOG, pauses=pauses)


def test_interrupt_without_halt_fails():
    log = HALTS_LOG.replace("2 : condition met: stop  when time > 1.25e-06\n", "")
    errors = vga_bench.log_errors(log, pauses=2)
    assert errors and "1 halts and 2 interrupts" in errors[-1]


def test_error_line_among_halts_fails():
    log = HALTS_LOG.replace("doAnalyses: pause requested",
                            "doAnalyses: pause requested\nError: measure  x  failed", 1)
    assert vga_bench.log_errors(log, pauses=2) == ["Error: measure  x  failed"]


# ------------------------------------------------------------------------------
# Program, input and deck
# ------------------------------------------------------------------------------

def environment(folder, netlist="pulse_gain_vga.spice", corner="tt_cold", temp=-40,
                process="tt", res="typ", cap="typ"):
    return {"SIGNOFF_HEADER": str(CASES / "fake_header.spice"),
            "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": res,
            "SIGNOFF_CAP": cap, "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": "1.8"}


def written(stimulus):
    """(address, data) of every write cycle of a stimulus file."""
    writes = []
    for line in stimulus.text().splitlines()[2::2]:
        bits = dict(zip(INPUT_BITS, (token[0] for token in line.split()[1:])))
        if bits["write"] == "1":
            address = sum(int(bits[f"addr{bit}"]) << bit for bit in range(6))
            data = sum(int(bits[f"wdata{bit}"]) << bit for bit in range(5))
            writes.append((address, data))
    return writes


def test_program_writes_two_entries_then_the_gains():
    stimulus, segments = pulse_bench.program(TABLE)
    assert written(stimulus) == [(63, 2), (32, 5), (0, 0), (0, 31)]
    assert [segment.code for segment in segments] == [0, 31]
    assert [segment.cap for segment in segments] == [5, 2]


def test_program_timing():
    _, (low, high) = pulse_bench.program(TABLE)
    assert low.gain_edge == pytest.approx(350 * NS)
    assert (low.probe, low.base) == (0.0, pytest.approx(375 * NS))
    assert (low.fall_at, low.return_at, low.end) == pytest.approx((400 * NS, 800 * NS,
                                                                   1000 * NS))
    assert high.gain_edge == pytest.approx(1050 * NS)
    assert high.probe == pytest.approx(1150 * NS)
    assert (high.fall_at, high.return_at, high.end) == pytest.approx((1251 * NS, 1651 * NS,
                                                                      1851 * NS))


def pwl_points(line):
    return re.findall(r"(\S+)n (\{[^}]*\}|\S+)", line.split("pwl(")[1].rstrip(")"))


def test_input_edges_are_half_a_nanosecond():
    _, segments = pulse_bench.program(TABLE)
    probe, shape, source = pulse_bench.input_lines(segments)
    assert source.split() == ["Ein", "VIN", "VPROBE", "SHAPE", "0", "0"]
    assert pwl_points(shape) == [("0.0000", "0"), ("400.0000", "0"), ("400.5000", "1"),
                                 ("800.0000", "1"), ("800.5000", "0"), ("1251.0000", "0"),
                                 ("1251.5000", "1"), ("1651.0000", "1"), ("1651.5000", "0")]
    assert pwl_points(probe) == [("0.0000", "{vref - 0.02}"), ("51.0000", "{vref - 0.02}"),
                                 ("51.5000", "{vref}"), ("1051.0000", "{vref}"),
                                 ("1051.5000", "{vref - 0.02}"),
                                 ("1151.0000", "{vref - 0.02}"), ("1151.5000", "{vref}")]


def deck_text(tmp_path, **options):
    run = vga_bench.run_from_environment(environment(tmp_path))
    stimulus, segments = pulse_bench.program(TABLE)
    path = stimulus.save(tmp_path / "control.stim")
    (tmp_path / "model.so").write_bytes(b"")
    return pulse_bench.deck(run, path, tmp_path / "model.so", segments, **options)


def test_deck_halts_before_each_fall(tmp_path):
    text, halts = deck_text(tmp_path)
    assert halts == 2
    assert "option temp=-40" in text and "option temp=27" not in text
    assert "set num_threads=1" in text
    lines = text.splitlines()
    tran = lines.index("tran 1n 1851n 0 20n")
    assert lines[tran - 1] == "stop when time > 399.0000n"
    assert lines.count("stop when time > 1250.0000n") == 1
    assert lines.count("resume") == 2
    assert "meas tran vout_probe_g00 find v(vout) at=0.0000n" in lines
    assert "meas tran vout_base_g31 find v(vout) at=1226.0000n" in lines
    assert "alter ein gain = $&ein_g31" in lines


def test_short_deck_halts_once(tmp_path):
    text, halts = deck_text(tmp_path, max_step=0.05e-9, stop=800e-9)
    assert halts == 1
    assert "tran 0.05n 800n 0 0.05n" in text
    assert "1250.0000n" not in text


def test_deck_refuses_a_step_past_the_gain_windows(tmp_path):
    with pytest.raises(BenchError, match="maximum step of 25 ns"):
        deck_text(tmp_path, max_step=25e-9)


# ------------------------------------------------------------------------------
# Gain derivation and measurement
# ------------------------------------------------------------------------------

# VIN starts 20 mV low at a gain of 3.5, steps to VREF, and the output follows.
def test_gain_of_the_operating_point():
    _, (low, _) = pulse_bench.program(TABLE)
    time = np.array([0, 51, 52, 300, 400]) * NS
    vin = np.array([1.18, 1.18, 1.2, 1.2, 1.2])
    vout = 1.2003 + 3.5 * (vin - 1.2)
    assert pulse_bench.gain_of(time, vout, vin, low) == pytest.approx(3.5, rel=1e-9)


def test_gain_of_the_probe():
    _, (_, high) = pulse_bench.program(TABLE)
    time = np.array([0, 1051, 1052, 1151, 1152, 1300]) * NS
    vin = np.array([1.2, 1.2, 1.18, 1.18, 1.2, 1.2])
    vout = 1.1998 + 11.2 * (vin - 1.2)
    assert pulse_bench.gain_of(time, vout, vin, high) == pytest.approx(11.2, rel=1e-9)


@pytest.mark.parametrize("levels, code, cap, message", [
    ([1.8, 0, 0, 0, 0, 0, 0, 0], 0, 0, "G0 to G4 do not carry gain code 0"),
    ([0, 0, 0, 0, 0, 1.8, 0, 1.8], 0, 5, None),
    ([0, 0, 0, 0, 0, 1.8, 0, 0], 0, 5, "C0 to C2 do not carry the table's code 5"),
    ([1.8, 1.8, 1.8, 1.8, 1.8, 0, 1.8, 0], 31, 2, None),
    ([1.8, 1.8, 1.8, 1.8, 0, 0, 1.8, 0], 31, 2, "G0 to G4 do not carry gain code 31"),
])
def test_check_pins(levels, code, cap, message):
    time = np.array([0.0, 1.0])
    pins = [np.full(2, level) for level in levels]
    if message is None:
        pulse_bench.check_pins(time, pins, 0.5, code, cap, 1.8, "test")
    else:
        with pytest.raises(BenchError, match=message):
            pulse_bench.check_pins(time, pins, 0.5, code, cap, 1.8, "test")


def bench_run(folder):
    return vga_bench.run_from_environment(environment(folder, temp=27))


def test_missing_waveform_fails(tmp_path):
    _, segments = pulse_bench.program(TABLE)
    with pytest.raises(RiseError, match="cannot read waveform"):
        pulse_bench.measure(tmp_path, bench_run(tmp_path), segments)


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "pulse_wave_garbled.txt", tmp_path / "pulse_wave.txt")
    _, segments = pulse_bench.program(TABLE)
    with pytest.raises(RiseError, match="pulse_wave.txt:5: 3 values where the header "
                                        "names 12"):
        pulse_bench.measure(tmp_path, bench_run(tmp_path), segments)


# The garbled case without its stray line is read, and then ends long before
# the pulse.
def test_short_waveform_fails(tmp_path):
    lines = (CASES / "pulse_wave_garbled.txt").read_text().splitlines()
    (tmp_path / "pulse_wave.txt").write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    _, segments = pulse_bench.program(TABLE)
    with pytest.raises(BenchError, match="the waveform ends at 3 ns, before 1851 ns"):
        pulse_bench.measure(tmp_path, bench_run(tmp_path), segments)


# ------------------------------------------------------------------------------
# Whole command on fake vga cells with the co-simulated logic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A project root with the model and a tt table, as signoff starts the bench."""
    built = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    root = tmp_path_factory.mktemp("root")
    (root / "build" / "cosim").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "cosim" / "vga_control.so", root / "build" / "cosim")
    (root / "data").mkdir()
    (root / "data" / "cap_lut_tt.mem").write_text(format_table(TABLE, ["test table"]))
    return root


def bench(project, folder, *arguments, **values):
    folder.mkdir()
    result = subprocess.run([sys.executable, str(BENCH), *arguments], cwd=project,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, **environment(folder, **values)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


EDGES = ("g00_fall", "g00_return", "g31_fall", "g31_return")


@pytest.fixture(scope="module")
def gain_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("runs") / "tt_cold"


@pytest.fixture(scope="module")
def gain_run(project, gain_folder):
    return bench(project, gain_folder)


# pulse_gain_vga.spice has a gain of 2 at code 0 and of 5 at code 31
def test_bench_measures_each_code_gain(gain_run):
    result, figures = gain_run
    assert result.returncode == 0, result.stderr
    assert figures["gain_g00"] == pytest.approx(2.0, rel=1e-3)
    assert figures["gain_g31"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vin_step_g00_v"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["vin_step_g31_v"] == pytest.approx(-0.2, rel=1e-3)
    assert (figures["cap_g00"], figures["cap_g31"]) == (5, 2)


def test_bench_swings_one_volt(gain_run):
    _, figures = gain_run
    for name in EDGES:
        expected = -1.0 if name.endswith("fall") else 1.0
        assert figures[f"swing_{name}_v"] == pytest.approx(expected, rel=1e-3)


def test_bench_prints_the_worst_edges(gain_run):
    _, figures = gain_run
    for figure, name in (("tr_max_ns", "tr_{}_ns"), ("settle_max_ns", "settle_{}_ns"),
                         ("overshoot_max_pct", "overshoot_{}_pct")):
        assert figures[figure] == max(figures[name.format(edge)] for edge in EDGES)


# the single RC stage of tau = 7.2 ns: rise ln 9 tau, settling about ln 100 tau
# from the middle of the 0.5 ns input edge
def test_bench_reads_the_rc_stage(gain_run):
    _, figures = gain_run
    for name in EDGES:
        assert figures[f"tr_{name}_ns"] == pytest.approx(math.log(9) * 7.2, rel=0.01)
        assert figures[f"settle_{name}_ns"] == pytest.approx(math.log(100) * 7.2 + 0.25,
                                                             rel=0.03)
        assert figures[f"overshoot_{name}_pct"] < 0.01
        assert figures[f"settled_{name}"] == 1


def test_bench_runs_at_the_corner_temperature(gain_run, gain_folder):
    result, _ = gain_run
    assert result.returncode == 0
    assert "option temp=-40" in (gain_folder / "pulse.sp").read_text()


# pulse_compressing_vga.spice gives 0.95 V where its probe asks for 1.0 V
def test_bench_fails_on_a_short_swing(project, tmp_path):
    result, figures = bench(project, tmp_path / "tt", netlist="pulse_compressing_vga.spice")
    assert result.returncode == 1
    assert "g00_fall: the output swung -0.950" in result.stderr
    assert "more than 2 % from -1.0000 V" in result.stderr
    assert "tr_max_ns" not in figures


def test_bench_fails_on_a_temperature_slip(project, tmp_path):
    copy = tmp_path / "root"
    shutil.copytree(project, copy)
    benches = copy / "benches"
    benches.mkdir()
    text = BENCH.read_text()
    assert "control_lines(run.temp)" in text
    (benches / "pulse.py").write_text(text.replace("control_lines(run.temp)",
                                                   "control_lines(27.0)"))
    (copy / "kulver_gain").symlink_to(ROOT / "kulver_gain")
    folder = tmp_path / "run"
    folder.mkdir()
    result = subprocess.run([sys.executable, str(benches / "pulse.py")], cwd=copy,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, **environment(folder)})
    assert result.returncode == 1
    assert "ngspice ran at 27 C, the corner is at -40 C" in result.stderr


def test_bench_fails_without_table(project, tmp_path):
    result, _ = bench(project, tmp_path / "ff_hot", corner="ff_hot", temp=85, process="ff",
                      res="low", cap="low")
    assert result.returncode == 1
    assert "cap_lut_ff.mem" in result.stderr


def test_bench_fails_without_model(project, tmp_path):
    copy = tmp_path / "root"
    shutil.copytree(project, copy)
    (copy / "build" / "cosim" / "vga_control.so").unlink()
    result, _ = bench(copy, tmp_path / "tt")
    assert result.returncode == 1
    assert "make cosim builds it" in result.stderr


def test_bench_fails_when_ngspice_fails(project, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "pulse_gain_vga.spice").read_text()
                      .replace("C1 VOUT VSS 5.2p", "C1 VOUT VSS"))
    result, _ = bench(project, tmp_path / "tt", netlist=str(broken))
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr


def test_fine_check_on_the_rc_stage(project, tmp_path):
    result, figures = bench(project, tmp_path / "tt", "--check")
    assert result.returncode == 0, result.stderr
    assert figures["fine_tr_g00_fall_ns"] == pytest.approx(math.log(9) * 7.2, rel=0.002)
    assert figures["fine_swing_g00_fall_v"] == pytest.approx(-1.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Two-pole response against its analytic figures
# ------------------------------------------------------------------------------

def two_pole_edge():
    """The analytic fall of pulse_two_pole_vga.spice for the 0.5 ns input ramp."""
    zeta, omega = 0.5002, 1 / math.sqrt(10e-6 * 7.2e-12)
    damped = omega * math.sqrt(1 - zeta ** 2)
    time = np.linspace(-10e-9, 400e-9, 82001)

    def step(at):
        at = np.maximum(at, 0)
        return 1 - np.exp(-zeta * omega * at) * (np.cos(damped * at) + zeta / math.sqrt(
            1 - zeta ** 2) * np.sin(damped * at))

    ramp = np.mean([step(time - 0.5e-9 * k / 20) for k in range(21)], axis=0)
    return pulse.edge_response(time, 1.2 - ramp, 0.0, 400e-9)


@pytest.fixture(scope="module")
def two_pole_run(project, tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole") / "tt"
    return bench(project, folder, "--check", netlist="pulse_two_pole_vga.spice")


def test_two_pole_analytic_overshoot():
    assert two_pole_edge().overshoot_pct == pytest.approx(
        100 * math.exp(-math.pi * 0.5002 / math.sqrt(1 - 0.5002 ** 2)), abs=0.01)


def test_two_pole_fine_run_matches_the_analytic_edge(two_pole_run):
    _, figures = two_pole_run
    exact = two_pole_edge()
    assert figures["fine_tr_g00_fall_ns"] == pytest.approx(exact.rise_ns, rel=0.002)
    assert figures["fine_settle_g00_fall_ns"] == pytest.approx(exact.settle_ns, rel=0.002)
    assert figures["fine_overshoot_g00_fall_pct"] == pytest.approx(exact.overshoot_pct,
                                                                   abs=0.02)


def test_two_pole_bench_within_a_point(two_pole_run):
    _, figures = two_pole_run
    exact = two_pole_edge()
    assert figures["tr_g00_fall_ns"] == pytest.approx(exact.rise_ns, rel=0.03)
    assert figures["settle_g00_fall_ns"] == pytest.approx(exact.settle_ns, rel=0.03)
    assert figures["overshoot_g00_fall_pct"] == pytest.approx(exact.overshoot_pct, abs=1.0)


# On a linear response the solver lets its steps grow to the maximum soon
# after the edge, and the bench's settings then read the overshoot high.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at a 20 ns maximum step the bench reads the overshoot of the "
                          "linear two-pole stage 0.65 points high (16.94 against 16.29 %), "
                          "and the fine check fails")
def test_two_pole_bench_matches_the_analytic_edge(two_pole_run):
    result, figures = two_pole_run
    exact = two_pole_edge()
    assert figures["overshoot_g00_fall_pct"] == pytest.approx(exact.overshoot_pct, abs=0.5)
    assert result.returncode == 0, result.stderr
