# ------------------------------------------------------------------------------
# vga_bench.py     step-response decks of the extracted vga
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .rise import NUMBER

# ------------------------------------------------------------------------------
# Bench values
# ------------------------------------------------------------------------------

VREF          = 1.2
VREF_OHM      = 1
LOAD          = "2p"
STEP_V        = 5e-3
STEP_EDGE     = 0.2e-9
STEP_READ     = 100e-9     # each step is read over the 100 ns that follow it
TEMP_TOLERANCE = 1e-6
PIN_LOGIC     = 0.1        # a pin reads 0 below 10 % and 1 above 90 % of the supply

# the process and passives of each calibrated part
PARTS = {
    ("tt", "typ", "typ"):         "tt",
    ("ss", "high", "high"):       "ss",
    ("ff", "low", "low"):         "ff",
}

# extracted names of the nets that the first operating point hands on as
# nodesets, as in the channel bench
NODESET_NETS = {
    "ns_fa":   ("xop_fa", 1.4),
    "ns_fb":   ("xop_fb", 1.4),
    "ns_in":   ("xop_in", 0.735),
    "ns_out1": ("xop_out1", 0.66),
    "ns_k0p":  ("xop_xsw_k0_gate_p", 0.0),
    "ns_k0n":  ("xop_xsw_k0_gate_n", 1.8),
    "ns_k1p":  ("xop_xsw_k1_gate_p", 0.0),
    "ns_k1n":  ("xop_xsw_k1_gate_n", 1.8),
    "ns_k2p":  ("xop_xsw_k2_gate_p", 0.0),
    "ns_k2n":  ("xop_xsw_k2_gate_n", 1.8),
}
GAIN_GATES = ("xsw_b0_gate", "xsw_b1_gate", "xsw_b2_gate", "xsw_b3_gate", "xsw_b4_gate")

class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """What signoff hands a command bench for one corner."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    @property
    def part(self):
        key = (self.process, self.res, self.cap)
        if key not in PARTS:
            raise BenchError(f"corner {self.corner}: process {self.process} with resistors "
                             f"{self.res} and MiM {self.cap} is none of the calibrated parts")
        return PARTS[key]


def _number(name, text):
    if not NUMBER.match(text.strip()):
        raise BenchError(f"{name} = '{text}' is not a number")
    return float(text)


def run_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
              "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in wanted if not environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"not set by signoff: {', '.join(missing)}")
    run = Run(header=Path(environ["SIGNOFF_HEADER"]).resolve(),
              netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
              folder=Path(environ["SIGNOFF_DIR"]).resolve(),
              corner=environ["SIGNOFF_CORNER"],
              process=environ["SIGNOFF_PROCESS"],
              res=environ["SIGNOFF_RES"],
              cap=environ["SIGNOFF_CAP"],
              temp=_number("SIGNOFF_TEMP", environ["SIGNOFF_TEMP"]),
              vdd=_number("SIGNOFF_VDD", environ["SIGNOFF_VDD"]))
    for path in (run.header, run.netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not run.folder.is_dir():
        raise BenchError(f"run folder {run.folder} does not exist")
    return run


def check_extracted(netlist):
    """The nodesets name nets of the extracted vga, which a schematic lacks."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+vga\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{netlist} holds no subcircuit vga")
    absent = [net for net, _ in NODESET_NETS.values() if not re.search(rf"\b{net}\b", text)]
    absent += [net for net in GAIN_GATES if not re.search(rf"\b{net}\b", text)]
    if absent:
        raise BenchError(f"{netlist} is not the extracted vga: no net {', '.join(absent)}")


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def circuit_lines(run, vin_source):
    """Supplies, reference, the vga with 2 pF and the temperature probe."""
    return [
        f".include {run.header}",
        f".include {run.netlist}",
        f".param vref = {VREF}",
        "",
        "Vdd   VDD  0 {vdd}",
        "Vss   VSS  0 0",
        "Vref  VREF_SOURCE 0 {vref}",
        f"Rref  VREF_SOURCE VREF {VREF_OHM}",
        vin_source,
        "",
        "Xdut  VIN VREF VOUT G0 G1 G2 G3 G4 C0 C1 C2 RESTORE VDD VSS vga",
        f"CL    VOUT 0 {LOAD}",
        "",
        "* the analysis temperature, read back against the corner's",
        "Btemp TEMPER 0 V=temper",
    ]


def nodeset_lines():
    lines = [f".param {name} = {value}" for name, (_, value) in NODESET_NETS.items()]
    sets = [f"v(xdut.{net})={{{name}}}" for name, (net, _) in NODESET_NETS.items()]
    sets += [f"v(xdut.{net})={{vdd/3}}" for net in GAIN_GATES]
    for first in range(0, len(sets), 4):
        lines.append(".nodeset " + " ".join(sets[first:first + 4]))
    return lines


def nodeset_update_lines():
    """After the first operating point, its values become the nodesets."""
    lines = []
    for name, (net, _) in NODESET_NETS.items():
        lines.append(f"let {name}_value = v(xdut.{net})")
        lines.append(f"alterparam {name} = $&{name}_value")
    return lines


def solver_lines(temp):
    """KLU and the temperature, which reset drops."""
    return ["option klu", temperature_line(temp)]


def control_lines(temp):
    # ngspice 45 runs two OpenMP threads unless told otherwise, even under
    # OMP_NUM_THREADS=1, and the second one only added CPU time
    return [".control", "set num_threads=1"] + solver_lines(temp)


def temperature_line(temp):
    if not math.isfinite(temp) or not -60 <= temp <= 150:
        raise BenchError(f"temperature {temp} C is outside -60 to 150 C")
    return f"option temp={temp:g}"


REPORTED_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.MULTILINE)


def check_reported_temperature(log, wanted, where):
    """Every analysis of the log must report the wanted temperature."""
    reported = REPORTED_TEMP.findall(log)
    if not reported:
        raise BenchError(f"{where}: the ngspice log reports no analysis temperature")
    values = []
    for text in reported:
        if not NUMBER.match(text):
            raise BenchError(f"{where}: ngspice reported the temperature '{text}'")
        values.append(float(text))
    check_temperature(values, wanted, where)


def check_temperature(values, wanted, where):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError(f"{where}: no temperature was read back")
    worst = float(np.max(np.abs(values - wanted)))
    if worst > TEMP_TOLERANCE:
        seen = values[int(np.argmax(np.abs(values - wanted)))]
        raise BenchError(f"{where}: ngspice ran at {seen:g} C, the corner is at {wanted:g} C")


def pin_code(time, pins, at, supply, where):
    """The code that the bridged pins carry at one time, LSB first."""
    code = 0
    for bit, wave in enumerate(pins):
        level = float(np.interp(at, time, wave)) / supply
        if level > 1 - PIN_LOGIC:
            code |= 1 << bit
        elif level >= PIN_LOGIC:
            raise BenchError(f"{where}: pin {bit} stands at {level * supply:.3f} V")
    return code


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# ngspice drops a line it cannot read, or a nodeset on an absent node, with
# no more than a warning that ends in "ignored"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                        r"no simulations run|could not find include|ignored|not a valid",
                        re.IGNORECASE)

# a transient halted by the deck's own "stop when time > ..." says so twice
PAUSE_LINE     = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time > ", re.IGNORECASE)
INTERRUPT_LINE = re.compile(r"^\s*(tran )?simulation interrupted\s*$", re.IGNORECASE)


def log_errors(log, pauses=0):
    """Error lines of an ngspice log.

    A deck that halts its transient on purpose (stop when, then resume) names
    the number of halts in pauses. Exactly that many halt reports and as many
    interrupt lines are then taken, and any other count is an error.
    """
    lines = log.splitlines()
    halts = [line for line in lines if PAUSE_LINE.search(line)]
    interrupts = [line for line in lines if INTERRUPT_LINE.search(line)]
    errors = [line for line in lines
              if ERROR_LINE.search(line) and not (pauses and INTERRUPT_LINE.search(line))]
    if len(halts) != pauses or (pauses and len(interrupts) != pauses):
        errors.append(f"{len(halts)} halts and {len(interrupts)} interrupts where the deck "
                      f"asks for {pauses} halts")
    return errors


def run_ngspice(deck, folder, log_name="run.log", pauses=0):
    """One ngspice session; any error line fails the run."""
    folder = Path(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    errors = log_errors(log, pauses)
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck} (log {folder / log_name}):\n{shown}")
    return log
