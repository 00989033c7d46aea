# ------------------------------------------------------------------------------
# test_bench_figures.py     figure arithmetic of the op-amp benches
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from bench_figures import ROOT, run


# ------------------------------------------------------------------------------
# opamp.sp: least open-loop gain, larger settling
# ------------------------------------------------------------------------------

def opamp_inputs(a0_code0, a0_code31, settle_0, settle_31):
    return [f'set a0_code0_text = "{a0_code0}"', f'set a0_code31_text = "{a0_code31}"',
            f"let settle_0 = {settle_0}", f'set settle_31_text = "{settle_31}"',
            "let tr_0 = 13.5", 'set tr_31_text = "19.5"']


@pytest.mark.parametrize("a0_code0, a0_code31", [(80.0, 75.0), (75.0, 80.0)])
def test_least_gain_in_both_orders(tmp_path, a0_code0, a0_code31):
    values, _ = run("opamp.sp", opamp_inputs(a0_code0, a0_code31, 30.0, 40.0), tmp_path)
    assert values["a0_db"] == 75.0


@pytest.mark.parametrize("settle_0, settle_31", [(30.0, 40.0), (40.0, 30.0)])
def test_larger_settling_in_both_orders(tmp_path, settle_0, settle_31):
    values, _ = run("opamp.sp", opamp_inputs(90.0, 95.0, settle_0, settle_31), tmp_path)
    assert values["settle_ns"] == 40.0
    assert values["tr_reach_min_ns"] == 13.5 and values["tr_reach_max_ns"] == 19.5


def test_missing_gain_prints_no_figure(tmp_path):
    inputs = [line for line in opamp_inputs(80.0, 75.0, 30.0, 40.0)
              if "a0_code31" not in line]
    values, output = run("opamp.sp", inputs, tmp_path)
    assert "a0_db" not in values
    assert "rror" in output


# ------------------------------------------------------------------------------
# startup.sp: last time outside the 10 % band
# ------------------------------------------------------------------------------

def startup_inputs(currents, iop=1e-3, imin=0.2e-3):
    times = " ".join(f"{t}e-6" for t in range(len(currents)))
    values = " ".join(f"{value}" for value in currents)
    return [f"compose time values {times}", f"compose isup values {values}",
            f'set iop_text = "{iop}"', f'set imin_text = "{imin}"']


def test_settles_when_current_enters_the_band(tmp_path):
    currents = [0, 0.5e-3, 0.85e-3, 0.95e-3] + [1.0e-3] * 17
    values, _ = run("startup.sp", startup_inputs(currents), tmp_path)
    assert values["settle_us"] == 2.0


# 0.89 mA lies just outside the band of 1 mA and 0.91 mA just inside
@pytest.mark.parametrize("current, settle", [(0.89e-3, 3.0), (0.91e-3, 2.0)])
def test_band_edge(tmp_path, current, settle):
    currents = [0, 0.5e-3, 0.8e-3, current] + [1.0e-3] * 17
    values, _ = run("startup.sp", startup_inputs(currents), tmp_path)
    assert values["settle_us"] == settle


def test_current_that_never_settles_prints_the_run_length(tmp_path):
    currents = [0] * 10 + [0.5e-3] * 11
    values, _ = run("startup.sp", startup_inputs(currents), tmp_path)
    assert values["settle_us"] == 20.0


# A reference below the minimum current is a dead bias, however still it is
@pytest.mark.parametrize("iop, settle", [(0.19e-3, 20.0), (0.21e-3, 1.0)])
def test_reference_below_the_minimum_fails(tmp_path, iop, settle):
    currents = [0, 0] + [iop] * 19
    values, _ = run("startup.sp", startup_inputs(currents, iop=iop), tmp_path)
    assert values["settle_us"] == settle


def test_missing_reference_prints_no_figure(tmp_path):
    inputs = [line for line in startup_inputs([0] + [1e-3] * 20) if "iop_text" not in line]
    values, output = run("startup.sp", inputs, tmp_path)
    assert "settle_us" not in values
    assert "rror" in output


# ------------------------------------------------------------------------------
# opamp_op.sp: least drain-source margin
# ------------------------------------------------------------------------------

def least_chain():
    """The lines of opamp_op.sp that pick the least margin at VIN = VREF."""
    lines = (ROOT / "benches" / "opamp_op.sp").read_text().splitlines()
    start = lines.index("let least = margin_pair_inp")
    end = start + 1
    while lines[end].startswith(("if ", "  let least", "end")):
        end += 1
    return lines[start:end]


def margin_names():
    return re.findall(r"if (margin_\w+) < least", "\n".join(least_chain()))


def test_least_chain_covers_every_margin():
    lines = (ROOT / "benches" / "opamp_op.sp").read_text().splitlines()
    measured = [line.split()[1] for line in lines
                if line.startswith("let margin_") and not line.split()[1].endswith("_low")]
    assert ["margin_pair_inp"] + margin_names() == measured


@pytest.mark.parametrize("place", ["first", "middle", "last"])
def test_least_margin_wherever_it_stands(tmp_path, place):
    names = ["margin_pair_inp"] + margin_names()
    smallest = {"first": 0, "middle": len(names) // 2, "last": len(names) - 1}[place]
    inputs = [f"let {name} = {0.05 if index == smallest else 0.2 + 0.01 * index}"
              for index, name in enumerate(names)]
    deck = ["* least margin", "V1 a 0 1", "R1 a 0 1", ".control", *inputs, *least_chain(),
            'echo "least = $&least"', ".endc", ".end"]
    path = tmp_path / "least.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                            text=True, timeout=60)
    assert "least = 0.05" in result.stdout
