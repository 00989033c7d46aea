# ------------------------------------------------------------------------------
# test_law_bench.py     gain law against the network bench at tt
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from kulver_gain import law
from kulver_gain.cells import GAIN_RESISTORS

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "vga.sim.network" / "spec" / "network" / "tt"
FIGURE = re.compile(r"^(g\d+|ron_unit_ohm|ru_unit_ohm) = (\S+)$")

# An ideal amplifier of gain 1e7 leaves about 1e-6 of gain error, and the
# switches sit at one operating point, so law and bench agree far inside this.
TOLERANCE_PCT = 0.01

# source resistance of VREF in the bench
VREF_OHM = 1.0


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def bench():
    run([sys.executable, "-m", "kulver_gain", "build", "resistor_array",
         "gain_switches", "--out", "build"])
    # capacitance-only extraction, so that the wiring resistance, which the law
    # leaves out, does not count as deviation here
    run(["signoff", "extract", "signoff/vga.toml", "-D", "network_parasitics=c",
         "resistor_array", "gain_switches"])
    run(["signoff", "sim", "signoff/vga.toml", "-D", "network_parasitics=c", "network",
         "--corner", "tt"])
    values = {}
    for line in (RUN / "run.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    assert len([key for key in values if key.startswith("g")]) == 32
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice"
                for cell in ("resistor_array", "gain_switches")]
    return values, law.read(netlists)


def law_gains(values, netlist, source_ohm=VREF_OHM):
    unit = law.unit_resistance(GAIN_RESISTORS.width, GAIN_RESISTORS.length)
    return law.network(netlist, values["ron_unit_ohm"], scale=values["ru_unit_ohm"] / unit,
                       source_ohm=source_ohm).gains()


def test_law_matches_bench(bench):
    values, netlist = bench
    simulated = [values[f"g{code}"] for code in range(32)]
    deviation, code = law.law_deviation(law_gains(values, netlist), simulated)
    assert deviation < TOLERANCE_PCT, f"code {code}: {deviation:.4f} %"


def test_factor_two_in_switch_is_seen(bench):
    values, netlist = bench
    simulated = [values[f"g{code}"] for code in range(32)]
    doubled = dict(values, ron_unit_ohm=2 * values["ron_unit_ohm"])
    deviation, _ = law.law_deviation(law_gains(doubled, netlist), simulated)
    assert deviation > 10 * TOLERANCE_PCT


def test_source_resistance_is_seen(bench):
    values, netlist = bench
    simulated = [values[f"g{code}"] for code in range(32)]
    deviation, code = law.law_deviation(law_gains(values, netlist, source_ohm=0.0),
                                        simulated)
    assert deviation > 10 * TOLERANCE_PCT and code == 31
