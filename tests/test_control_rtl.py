# ------------------------------------------------------------------------------
# test_control_rtl.py     Icarus testbenches of the control logic
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kulver_gain import control

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vga_control.v"
BENCHES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"

# guards against a hung simulator; the testbenches stop themselves by count
TIMEOUT_S = 120

# bad table files and the line that each one is refused at
BAD_TABLES = {
    "table_31_lines.mem":         35,
    "table_33_lines.mem":         36,
    "table_blank_line.mem":       14,
    "table_comment_no_space.mem": 34,
    "table_digit8.mem":           12,
    "table_empty.mem":            1,
    "table_hex.mem":              15,
    "table_text.mem":             6,
    "table_trailing_space.mem":   35,
    "table_two_digits.mem":       24,
}

# Each mutant breaks one rule of the logic, and the named testbench must fail
# on it.
MUTANTS = {
    "gate_21_cycles":   ("tb_sequencer.v", "GATE_CYCLES  = 5'd20", "GATE_CYCLES  = 5'd21"),
    "blank_3_cycles":   ("tb_sequencer.v", "BLANK_CYCLES = 5'd2", "BLANK_CYCLES = 5'd3"),
    "gain_not_held":    ("tb_sequencer.v", "end else if (busy) begin", "end else if (1'b0) begin"),
    "held_write_lost":  ("tb_sequencer.v", "gain_code <= held_gain;", "gain_code <= gain_code;"),
    "request_retrigger": ("tb_sequencer.v", "wire request_edge = restore_req && !request_last;",
                          "wire request_edge = restore_req;"),
    "cap_reset_6":      ("tb_registers.v", "CAP_RESET    = 3'd7", "CAP_RESET    = 3'd6"),
    "unused_reads_cap": ("tb_registers.v", "            rdata = 5'd0;",
                         "            rdata = {2'b00, cap_code};"),
    "table_aliased":    ("tb_table.v", "table_codes[3 * addr[4:0] +: 3] <= wdata[2:0];",
                         "table_codes[3 * addr[3:0] +: 3] <= wdata[2:0];"),
    "table_bit_order":  ("tb_table.v", "table_codes[3 * gain_code +: 3]",
                         "table_codes[3 * {gain_code[0], gain_code[4:1]} +: 3]"),
    "mode_inverted":    ("tb_mode.v", "assign cap     = mode ?", "assign cap     = !mode ?"),
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def simulate(work, testbench, rtl_text=None, arguments=()):
    """Compiles one testbench with the logic and runs it; returns the result."""
    rtl = RTL
    if rtl_text is not None:
        rtl = work / "vga_control.v"
        rtl.write_text(rtl_text)
    image = work / (Path(testbench).stem + ".vvp")
    compiled = subprocess.run(
        [tool("iverilog"), "-g2005", "-I", str(BENCHES), "-o", str(image), str(rtl),
         str(BENCHES / testbench)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image), *arguments],
                          capture_output=True, text=True, timeout=TIMEOUT_S)


def passed(result):
    return result.returncode == 0 and "PASS" in result.stdout.splitlines() \
        and "FAIL" not in result.stdout


# ------------------------------------------------------------------------------
# The logic
# ------------------------------------------------------------------------------

def test_rtl_is_plain_verilog_2005():
    text = RTL.read_text()
    assert not re.search(r"\binitial\b", text)
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", "/dev/null", str(RTL)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr


def test_rtl_lint():
    linted = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(RTL)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert linted.returncode == 0, linted.stdout + linted.stderr
    assert "%Warning" not in linted.stderr


@pytest.mark.parametrize("testbench", ["tb_registers.v", "tb_table.v", "tb_mode.v",
                                       "tb_sequencer.v"])
def test_testbench(tmp_path, testbench):
    result = simulate(tmp_path, testbench)
    assert passed(result), result.stdout + result.stderr


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_testbench_fails_on_mutant(tmp_path, name):
    testbench, original, mutation = MUTANTS[name]
    text = RTL.read_text()
    assert text.count(original) == 1, original
    result = simulate(tmp_path, testbench, text.replace(original, mutation))
    assert result.returncode != 0 and "FAIL" in result.stdout
    assert "PASS" not in result.stdout.splitlines()


# ------------------------------------------------------------------------------
# Table files through the register port
# ------------------------------------------------------------------------------

def loaded_entries(result):
    entries = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"ENTRY (\d+) (\d+)", line)
        if match:
            entries[int(match.group(1))] = int(match.group(2))
    return tuple(entries[gain] for gain in sorted(entries))


def test_load_good_table(tmp_path):
    path = CASES / "table_good.mem"
    result = simulate(tmp_path, "tb_load.v", arguments=[f"+table={path}"])
    assert passed(result), result.stdout + result.stderr
    assert "WARNING" not in result.stdout + result.stderr
    assert loaded_entries(result) == control.read_table(path)


def test_load_written_table(tmp_path):
    codes = [7 - gain % 8 for gain in range(32)]
    path = tmp_path / "written.mem"
    path.write_text(control.format_table(codes, ["written by the test"]))
    result = simulate(tmp_path, "tb_load.v", arguments=[f"+table={path}"])
    assert passed(result), result.stdout + result.stderr
    assert "WARNING" not in result.stdout + result.stderr
    assert loaded_entries(result) == tuple(codes)


@pytest.mark.parametrize("name", sorted(BAD_TABLES))
def test_load_refuses_bad_table(tmp_path, name):
    path = CASES / name
    result = simulate(tmp_path, "tb_load.v", arguments=[f"+table={path}"])
    assert result.returncode != 0
    assert "PASS" not in result.stdout.splitlines()
    assert f"TABLE FAIL {path}:{BAD_TABLES[name]}:" in result.stdout


def test_load_refuses_missing_table(tmp_path):
    path = tmp_path / "absent.mem"
    result = simulate(tmp_path, "tb_load.v", arguments=[f"+table={path}"])
    assert result.returncode != 0
    assert f"TABLE FAIL {path}: cannot be opened" in result.stdout
