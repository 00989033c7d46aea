# ------------------------------------------------------------------------------
# test_control_cosim.py     table files, stimulus writer and the ngspice run
# ------------------------------------------------------------------------------

import bisect
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kulver_gain import control
from kulver_gain.control import (ADDRESS_CAP, ADDRESS_GAIN, ADDRESS_MODE, PERIOD,
                                 StimulusError, Stimulus, TableError, cosim_netlist,
                                 format_table, read_table)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "cosim" / "vga_control.so"
MODEL_DIR = ROOT / "build" / "cosim" / "vga_control_obj_dir"

TIMEOUT_S = 600

# the bench's supply, away from 1.8 V to show that the bridges follow it
SUPPLY = 1.75

# A level must sit this close to its rail, and an edge this close to one
# output delay after its clock edge.
LEVEL_V = 1e-3
EDGE_S = 0.05e-9

# read this long after a change and before the next one
SETTLE_S = 10e-9

TABLE = tuple((3 * gain + 1) % 8 for gain in range(32))

# every gain code once, bits of the codes in an order that puts single bits first
GAIN_ORDER = [1, 2, 4, 8, 16, 0, 31, 21, 10, 11] + [
    code for code in range(32) if code not in (1, 2, 4, 8, 16, 0, 31, 21, 10, 11)]


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_read_good_table():
    assert read_table(CASES / "table_good.mem") == TABLE


def test_digit_7_accepted_8_refused(tmp_path):
    path = tmp_path / "sevens.mem"
    path.write_text(format_table([7] * 32, ["all seven"]))
    assert read_table(path) == (7,) * 32

    path.write_text(path.read_text().replace("7  // gain  3", "8  // gain  3"))
    with pytest.raises(TableError, match=re.escape(f"{path}:5:")):
        read_table(path)


@pytest.mark.parametrize("name, line", [
    ("table_31_lines.mem", 35),
    ("table_33_lines.mem", 36),
    ("table_blank_line.mem", 14),
    ("table_comment_no_space.mem", 34),
    ("table_digit8.mem", 12),
    ("table_empty.mem", 1),
    ("table_hex.mem", 15),
    ("table_text.mem", 6),
    ("table_trailing_space.mem", 35),
    ("table_two_digits.mem", 24),
])
def test_bad_table_refused(name, line):
    path = CASES / name
    with pytest.raises(TableError, match=re.escape(f"{path}:{line}:")):
        read_table(path)


def test_missing_table_refused(tmp_path):
    path = tmp_path / "absent.mem"
    with pytest.raises(TableError, match=re.escape(str(path))):
        read_table(path)


def test_non_ascii_line_refused(tmp_path):
    path = tmp_path / "latin.mem"
    text = format_table(TABLE, ["header"]).encode()
    path.write_bytes(text.replace(b"// gain  4", b"// gain \xb04"))
    with pytest.raises(TableError, match=re.escape(f"{path}:6:")):
        read_table(path)


def test_crlf_and_no_final_newline_accepted(tmp_path):
    path = tmp_path / "crlf.mem"
    path.write_bytes(format_table(TABLE, ["header"]).rstrip("\n").replace("\n", "\r\n").encode())
    assert read_table(path) == TABLE


def test_format_table_round_trip(tmp_path):
    codes = [7 - gain % 8 for gain in range(32)]
    text = format_table(codes, ["part tt", "", "gain code k on data line k"])
    assert text.splitlines()[:3] == ["// part tt", "//", "// gain code k on data line k"]
    path = tmp_path / "written.mem"
    path.write_text(text)
    assert read_table(path) == tuple(codes)


@pytest.mark.parametrize("codes", [
    [0] * 31,
    [0] * 33,
    [0] * 31 + [8],
    [0] * 31 + [-1],
    [0] * 31 + [True],
    [0] * 31 + ["3"],
    [0] * 31 + [3.0],
])
def test_format_table_refuses_bad_codes(codes):
    with pytest.raises(TableError):
        format_table(codes, [])


def test_format_table_refuses_line_break_in_header():
    with pytest.raises(TableError):
        format_table(TABLE, ["two\nlines"])


# ------------------------------------------------------------------------------
# Stimulus writer
# ------------------------------------------------------------------------------

def parsed(stimulus):
    rows = []
    for line in stimulus.text().splitlines():
        if line.startswith("*"):
            continue
        fields = line.split()
        assert len(fields) == 1 + len(control.INPUT_BITS)
        assert all(re.fullmatch(r"[01]s", field) for field in fields[1:])
        rows.append((float(fields[0]), [int(field[0]) for field in fields[1:]]))
    return rows


def test_write_times_and_file():
    stimulus = Stimulus()
    stimulus.reset(2)
    assert stimulus.write(ADDRESS_GAIN, 21) == pytest.approx(2.5 * PERIOD)
    stimulus.idle(3)
    assert stimulus.write(37, 6) == pytest.approx(6.5 * PERIOD)
    assert stimulus.duration == pytest.approx(7 * PERIOD)

    rows = parsed(stimulus)
    assert len(rows) == 14
    bits = {name: index for index, name in enumerate(control.INPUT_BITS)}
    for number, (time, values) in enumerate(rows):
        # inputs change with the falling clock, half a period from the rising one
        assert time == pytest.approx(number * PERIOD / 2)
        assert values[bits["clk"]] == number % 2
        assert values[bits["rst_n"]] == (0 if number < 4 else 1)
    write_cycle = rows[4][1]
    assert write_cycle[bits["write"]] == 1
    assert [write_cycle[bits[f"wdata{bit}"]] for bit in range(4, -1, -1)] == [1, 0, 1, 0, 1]
    table_cycle = rows[12][1]
    assert [table_cycle[bits[f"addr{bit}"]] for bit in range(5, -1, -1)] == [1, 0, 0, 1, 0, 1]
    assert rows[6][1][bits["write"]] == 0


def test_period_is_a_parameter():
    stimulus = Stimulus(period=40e-9)
    stimulus.reset(1)
    assert stimulus.write(ADDRESS_MODE, 1) == pytest.approx(60e-9)
    assert parsed(stimulus)[-1][0] == pytest.approx(60e-9)


def test_restore_gate_and_held_gain_write():
    stimulus = Stimulus()
    stimulus.reset(2)
    stimulus.idle(1)
    gate = stimulus.request_restore()
    assert gate.rise == pytest.approx(5.5 * PERIOD)
    assert gate.fall == pytest.approx(25.5 * PERIOD)

    # a GAIN write on the edge after the request and on the releasing edge
    # lands with the release, other registers at once
    assert stimulus.write(ADDRESS_GAIN, 3) == gate.fall
    assert stimulus.write(ADDRESS_CAP, 3) == pytest.approx(5.5 * PERIOD)
    stimulus.idle(19)
    assert stimulus.write(ADDRESS_GAIN, 4) == gate.fall
    assert stimulus.write(ADDRESS_GAIN, 5) == pytest.approx(26.5 * PERIOD)


def test_restore_request_limits():
    stimulus = Stimulus()
    stimulus.reset(2)
    with pytest.raises(StimulusError, match="after reset"):
        stimulus.request_restore()
    stimulus.idle(1)
    stimulus.request_restore()
    stimulus.idle(control.SEQUENCE_CYCLES - 1)
    with pytest.raises(StimulusError, match="ignored"):
        stimulus.request_restore()
    stimulus.idle(1)
    gate = stimulus.request_restore()
    assert gate.rise == pytest.approx((3 + 23 + 2.5) * PERIOD)

    # reset ends the sequence
    stimulus.reset(1)
    stimulus.idle(1)
    stimulus.request_restore()


@pytest.mark.parametrize("step", [
    lambda stimulus: stimulus.write(64, 0),
    lambda stimulus: stimulus.write(-1, 0),
    lambda stimulus: stimulus.write(0, 32),
    lambda stimulus: stimulus.write(0, -1),
    lambda stimulus: stimulus.write(0, 1.0),
    lambda stimulus: stimulus.load_table([0] * 31),
    lambda stimulus: stimulus.load_table([0] * 31 + [8]),
    lambda stimulus: stimulus.idle(0),
    lambda stimulus: stimulus.reset(0),
])
def test_bad_steps_refused(step):
    stimulus = Stimulus()
    stimulus.reset(1)
    with pytest.raises(StimulusError):
        step(stimulus)


def test_limits_accepted():
    stimulus = Stimulus()
    stimulus.reset(1)
    stimulus.write(63, 31)
    stimulus.write(0, 0)
    stimulus.load_table([7] * 32)
    assert stimulus.cycles == 35


def test_program_begins_with_reset():
    stimulus = Stimulus()
    with pytest.raises(StimulusError):
        stimulus.write(ADDRESS_GAIN, 1)
    with pytest.raises(StimulusError):
        stimulus.text()
    with pytest.raises(StimulusError):
        Stimulus(period=0)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.fixture
def files(tmp_path):
    library = tmp_path / "model.so"
    library.write_bytes(b"")
    stimulus = Stimulus()
    stimulus.reset(1)
    return library, stimulus.save(tmp_path / "stimulus.txt")


def test_netlist_lines(files):
    library, stimulus = files
    lines = cosim_netlist(library, stimulus, vdd="supply")
    text = "\n".join(lines)
    assert f'simulation="{library}"' in text
    assert f'input_file="{stimulus}"' in text
    assert "out_high={supply}" in text
    bridge = next(line for line in lines if line.startswith("a_ctl_dac"))
    assert bridge.endswith("[G0 G1 G2 G3 G4 C0 C1 C2 RESTORE] ctl_dac")
    assert "[ctl_gain0 ctl_gain1 ctl_gain2 ctl_gain3 ctl_gain4 ctl_cap0 ctl_cap1 " \
           "ctl_cap2 ctl_restore]" in bridge


def test_netlist_paths_are_absolute(files, monkeypatch):
    library, stimulus = files
    monkeypatch.chdir(library.parent)
    text = "\n".join(cosim_netlist(library.name, stimulus.name))
    assert f'"{library}"' in text and f'"{stimulus}"' in text


def test_netlist_refuses_missing_files(files, tmp_path):
    library, stimulus = files
    with pytest.raises(FileNotFoundError):
        cosim_netlist(tmp_path / "absent.so", stimulus)
    with pytest.raises(FileNotFoundError):
        cosim_netlist(library, tmp_path / "absent.txt")


def test_netlist_refuses_spaces_and_bad_names(files, tmp_path):
    library, stimulus = files
    spaced = tmp_path / "with space"
    spaced.mkdir()
    (spaced / "model.so").write_bytes(b"")
    with pytest.raises(ValueError):
        cosim_netlist(spaced / "model.so", stimulus)
    with pytest.raises(ValueError):
        cosim_netlist(library, stimulus, vdd="1.8")


# ------------------------------------------------------------------------------
# Model build
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    make = shutil.which("make")
    assert make, "make is not on the PATH"
    built = subprocess.run([make, "cosim"], cwd=ROOT, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    assert built.returncode == 0, built.stdout + built.stderr
    assert LIBRARY.is_file()
    return LIBRARY


def port_bits(header):
    bits = []
    for line in header.read_text().splitlines():
        match = re.fullmatch(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", line.strip())
        if match:
            name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            if msb == lsb == 0:
                bits.append(name)
            else:
                bits += [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
    return bits


def test_model_port_order(library):
    assert port_bits(MODEL_DIR / "inputs.h") == control.INPUT_BITS
    assert port_bits(MODEL_DIR / "outputs.h") == control.OUTPUT_BITS
    assert port_bits(MODEL_DIR / "inouts.h") == []


def stub_make(tmp_path, script):
    """make cosim in a copy of the project, with ngspice replaced by a script."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "rtl" / "vga_control.v", tmp_path / "rtl" / "vga_control.v")
    stub = tmp_path / "ngspice_stub"
    stub.write_text("#!/bin/sh\n" + script)
    stub.chmod(0o755)
    return subprocess.run(["make", "cosim", f"NGSPICE={stub}"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=TIMEOUT_S)


COMPILE_LINE = "echo 'c++ -Os -fpic -c -o Vlng__ALL.o Vlng__ALL.cpp'\n"


def test_make_cosim_accepts_a_clean_build(tmp_path):
    result = stub_make(tmp_path, COMPILE_LINE + "touch vga_control.so\n")
    assert result.returncode == 0, result.stdout + result.stderr


def test_make_cosim_fails_without_library(tmp_path):
    result = stub_make(tmp_path, COMPILE_LINE)
    assert result.returncode != 0 and "vlnggen wrote no" in result.stderr


def test_make_cosim_fails_without_compile_lines(tmp_path):
    result = stub_make(tmp_path, "touch vga_control.so\n")
    assert result.returncode != 0 and "no compile line" in result.stderr
    assert not (tmp_path / "build" / "cosim" / "vga_control.so").exists()


def test_make_cosim_fails_on_native_flags(tmp_path):
    result = stub_make(tmp_path, "echo 'c++ -Os -march=native -fpic -c -o Vlng__ALL.o x.cpp'\n"
                                 "touch vga_control.so\n")
    assert result.returncode != 0 and "-march=native" in result.stderr
    assert not (tmp_path / "build" / "cosim" / "vga_control.so").exists()


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

class Waves:
    def __init__(self, path):
        lines = path.read_text().splitlines()
        names = lines[0].split()
        assert names[0] == "time"
        columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:]]))
        assert len(columns) == len(names) and len(columns[0]) > 100
        self.time = list(columns[0])
        self.values = {name[2:-1].upper(): list(column)
                       for name, column in zip(names[1:], columns[1:])}

    def at(self, name, time):
        values = self.values[name]
        index = bisect.bisect_right(self.time, time)
        assert 0 < index < len(self.time), f"{time} s is outside the run"
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def crossings(self, name, level):
        values = self.values[name]
        found = []
        for index in range(1, len(values)):
            v0, v1 = values[index - 1], values[index]
            if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
                t0, t1 = self.time[index - 1], self.time[index]
                found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
        return found


def program():
    """The run's stimulus and the expected pin states from each change on."""
    stimulus = Stimulus()
    stimulus.reset(2)
    stimulus.idle(1)
    states = [(PERIOD / 2, (0, 7, 0))]

    # table, not read while it loads, then every gain code in MODE 0
    states.append((stimulus.duration + PERIOD / 2, None))
    states.append((stimulus.load_table(TABLE), (0, TABLE[0], 0)))
    for gain in GAIN_ORDER:
        states.append((stimulus.write(ADDRESS_GAIN, gain), (gain, TABLE[gain], 0)))

    # MODE 1 takes CAP, at reset 7, then back to the table
    states.append((stimulus.write(ADDRESS_MODE, 1), (gain, 7, 0)))
    states.append((stimulus.write(ADDRESS_CAP, 2), (gain, 2, 0)))
    states.append((stimulus.write(ADDRESS_GAIN, 21), (21, 2, 0)))
    states.append((stimulus.write(ADDRESS_CAP, 5), (21, 5, 0)))
    states.append((stimulus.write(ADDRESS_GAIN, 10), (10, 5, 0)))
    states.append((stimulus.write(ADDRESS_MODE, 0), (10, TABLE[10], 0)))

    # restore gate with two GAIN writes held in it
    stimulus.idle(2)
    gate = stimulus.request_restore()
    states.append((gate.rise, (10, TABLE[10], 1)))
    stimulus.idle(4)
    held = [stimulus.write(ADDRESS_GAIN, 3)]
    stimulus.idle(6)
    held.append(stimulus.write(ADDRESS_GAIN, 11))
    assert held == [gate.fall, gate.fall]
    states.append((gate.fall, (11, TABLE[11], 0)))
    stimulus.idle(control.SEQUENCE_CYCLES)
    return stimulus, gate, states


@pytest.fixture(scope="module")
def run(library, tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    work = tmp_path_factory.mktemp("cosim")
    stimulus, gate, states = program()
    source = stimulus.save(work / "stimulus.txt")

    pins = list(control.PINS)
    deck = ["control logic co-simulation with resistor loads",
            f".param supply = {SUPPLY}"]
    deck += cosim_netlist(library, source, vdd="supply")
    deck += [f"R{pin} {pin} 0 100k" for pin in pins]
    # analog copy of the clock, the reference of the edge checks
    deck += ["a_clock_copy [ctl_clk] [CLOCK] ctl_dac", "RCLOCK CLOCK 0 100k"]
    # A second transient in the same session must repeat the first, as the
    # benches run several in one session.
    vectors = " ".join(f"v({pin})" for pin in pins + ["CLOCK"])
    deck += [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 1n {stimulus.duration:.6e}",
             f"wrdata first.txt {vectors}",
             f"tran 1n {stimulus.duration:.6e}",
             f"wrdata second.txt {vectors}",
             ".endc",
             ".end"]
    (work / "deck.sp").write_text("\n".join(deck) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=work, capture_output=True,
                            text=True, timeout=TIMEOUT_S, env=environment)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.IGNORECASE), log
    return [Waves(work / "first.txt"), Waves(work / "second.txt")], gate, states, \
        stimulus.duration


def levels(gain, cap, restore):
    wanted = {f"G{bit}": (gain >> bit) & 1 for bit in range(5)}
    wanted.update({f"C{bit}": (cap >> bit) & 1 for bit in range(3)})
    wanted["RESTORE"] = restore
    return wanted


@pytest.mark.parametrize("transient", [0, 1])
def test_pins_follow_the_registers(run, transient):
    waves, _, states, duration = run
    waves = waves[transient]
    ends = [time for time, _ in states[1:]] + [duration]
    wrong = []
    for (start, state), end in zip(states, ends):
        if state is None:
            continue
        for time in (start + SETTLE_S, end - SETTLE_S):
            for pin, bit in levels(*state).items():
                volts = waves.at(pin, time)
                if abs(volts - bit * SUPPLY) > LEVEL_V:
                    wrong.append(f"{pin} = {volts:.4f} V at {time * 1e9:.1f} ns, "
                                 f"state {state}")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("transient", [0, 1])
def test_restore_edges_against_the_clock(run, transient):
    waves, gate, _, _ = run
    waves = waves[transient]
    half = SUPPLY / 2
    clock = [time for time, rising in waves.crossings("CLOCK", half) if rising]
    restore = waves.crossings("RESTORE", half)
    assert [rising for _, rising in restore] == [True, False]

    # the gate switches one output delay after the clock edges 2 and 22
    # cycles after the request edge
    request = gate.rise - control.BLANK_CYCLES * PERIOD
    request_index = min(range(len(clock)), key=lambda index: abs(clock[index] - request))
    rise_edge = clock[request_index + control.BLANK_CYCLES]
    fall_edge = clock[request_index + control.SEQUENCE_CYCLES]
    assert abs(restore[0][0] - rise_edge - control.DELAY) < EDGE_S
    assert abs(restore[1][0] - fall_edge - control.DELAY) < EDGE_S
    assert abs(restore[1][0] - restore[0][0] - control.GATE_CYCLES * PERIOD) < EDGE_S


def test_held_gain_lands_with_the_release(run):
    waves = run[0][0]
    half = SUPPLY / 2
    release = waves.crossings("RESTORE", half)[1][0]
    # 10 to 11 sets G0 at the release, and 11 stays until the end
    last_g0 = waves.crossings("G0", half)[-1]
    assert last_g0[1] and abs(last_g0[0] - release) < EDGE_S
