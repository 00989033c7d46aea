# ------------------------------------------------------------------------------
# pulse.py     full-size output pulse at gain codes 0 and 31
# ------------------------------------------------------------------------------

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kulver_gain import pulse, rise                                   # noqa: E402
from kulver_gain.control import (ADDRESS_GAIN, ADDRESS_TABLE, DELAY,  # noqa: E402
                                 PERIOD, Stimulus, cosim_netlist, read_table)
from kulver_gain.vga_bench import (BenchError, check_reported_temperature,  # noqa: E402
                                   check_temperature, circuit_lines, control_lines,
                                   nodeset_lines, pin_code, run_from_environment,
                                   run_ngspice)

COSIM_MODEL = Path("build/cosim/vga_control.so")
CODES       = (0, 31)

# ------------------------------------------------------------------------------
# Timing, in seconds
# ------------------------------------------------------------------------------

# VIN leaves the offset of the operating point, and the probe of code 31
# begins, as the pins of the logic change, because the solver spends far
# fewer iterations on one disturbance than on two.
INPUT_EDGE    = 0.5e-9
PROBE_V       = 20e-3      # input offset of the gain probes
OFFSET_END    = PERIOD / 2 + DELAY
PROBE_DELAY   = DELAY
FALL_DELAY    = 50e-9      # gain edge of code 0 to its fall
PROBE_HOLD    = 100e-9
PROBE_GAP     = 100e-9     # end of the probe to the fall
PROBE_READ    = 1e-9       # probe level read this long before the probe ends
HALT_BEFORE   = 1e-9       # the deck halts this long before a fall to set its input step
GAIN_LEAD     = 25e-9      # base level of G(k) read this long before the fall
HOLD          = 400e-9
RETURN_READ   = 200e-9
CODE_CYCLES   = (7, 9)     # cycles from each gain edge to the next write

# fine comparison: the fall of code 0 at tt, at the maximum step below
CHECK_MAX_STEP = 0.05e-9
CHECK_EDGE     = "g00_fall"

WAVE_NAMES = (["v(vout)", "v(vin)", "v(temper)"] + [f"v(g{bit})" for bit in range(5)]
              + [f"v(c{bit})" for bit in range(3)])


# ------------------------------------------------------------------------------
# Program and input
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """One gain code: its gain edge, gain probe and the two edges of its pulse."""
    code: int
    cap: int
    gain_edge: float
    probe: float            # time of the probe level, 0 for the operating point
    base: float             # time of the base level
    fall_at: float
    return_at: float
    end: float

    @property
    def name(self):
        return f"g{self.code:02d}"

    def edges(self):
        """(name, start, end of read) of the fall and of the return."""
        return [(f"{self.name}_fall", self.fall_at, self.return_at),
                (f"{self.name}_return", self.return_at, self.end)]


def program(table):
    """Reset, the two table entries, then GAIN 0 and GAIN 31."""
    stimulus = Stimulus()
    stimulus.reset(1)
    stimulus.write(ADDRESS_TABLE + 31, table[31])
    stimulus.write(ADDRESS_TABLE + 0, table[0])
    segments = []
    for code, cycles in zip(CODES, CODE_CYCLES):
        edge = stimulus.write(ADDRESS_GAIN, code)
        stimulus.idle(cycles - 1)
        if code == 0 and not segments:
            probe = 0.0
            fall = edge + FALL_DELAY
        else:
            probe_end = edge + PROBE_DELAY + PROBE_HOLD
            probe = probe_end - PROBE_READ
            fall = probe_end + PROBE_GAP
        segments.append(Segment(code, table[code], edge, probe, fall - GAIN_LEAD, fall,
                                fall + HOLD, fall + HOLD + RETURN_READ))
    for first, second in zip(segments, segments[1:]):
        if first.end >= second.gain_edge:
            raise BenchError(f"gain code {second.code} is written before the return of "
                             f"code {first.code} has been read")
    if segments[-1].end > stimulus.duration:
        raise BenchError("the program ends before the last return has been read")
    return stimulus, segments


def _pwl(name, node, points):
    text = " ".join(f"{time / 1e-9:.4f}n {level}" for time, level in points)
    return f"{name} {node} 0 dc {points[0][1]} pwl({text})"


def input_lines(segments):
    """VIN is the probe source plus the unit pulse shape times the gain of Ein.

    Ein starts at 0 and is set to -1.0 V / G(k) while the deck halts before
    each fall, when the shape is at 0.
    """
    low = "{vref - %g}" % PROBE_V
    probe = [(0.0, low), (OFFSET_END, low), (OFFSET_END + INPUT_EDGE, "{vref}")]
    shape = [(0.0, "0")]
    for segment in segments:
        if segment.probe > 0:
            start = segment.gain_edge + PROBE_DELAY
            end = segment.probe + PROBE_READ
            probe += [(start, "{vref}"), (start + INPUT_EDGE, low), (end, low),
                      (end + INPUT_EDGE, "{vref}")]
        shape += [(segment.fall_at, "0"), (segment.fall_at + INPUT_EDGE, "1"),
                  (segment.return_at, "1"), (segment.return_at + INPUT_EDGE, "0")]
    return [_pwl("Vprobe", "VPROBE", probe),
            _pwl("Vshape", "SHAPE", shape),
            "Ein   VIN  VPROBE SHAPE 0 0"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _at(seconds):
    return f"{seconds / 1e-9:.4f}n"


def gain_lines(segment):
    """Control lines that derive G(k) and set the input step of the fall.

    Each level is read at one time, interpolated. ngspice's avg measure ends
    its window on the next sample, up to a maximum step late, and fails on a
    window that holds a single sample.
    """
    name = segment.name
    lines = []
    for level, at in (("base", segment.base), ("probe", segment.probe)):
        for node in ("vout", "vin"):
            lines.append(f"meas tran {node}_{level}_{name} find v({node}) at={_at(at)}")
    lines += [f"let gain_{name} = (vout_base_{name} - vout_probe_{name}) / "
              f"(vin_base_{name} - vin_probe_{name})",
              f"let ein_{name} = -{pulse.SWING_V:g} / gain_{name}",
              f"alter ein gain = $&ein_{name}"]
    return lines


def deck(run, stimulus_path, model, segments, max_step=pulse.TRAN_MAX_STEP, stop=None):
    """The bench deck; stop ends the transient early, after fewer segments."""
    stop = segments[-1].end if stop is None else stop
    halted = [segment for segment in segments if segment.fall_at < stop]

    # At a halt the data can end up to one maximum step before the halt time,
    # so the gain windows must end earlier than that.
    if max_step > GAIN_LEAD - HALT_BEFORE:
        raise BenchError(f"maximum step of {max_step / 1e-9:g} ns exceeds the "
                         f"{(GAIN_LEAD - HALT_BEFORE) / 1e-9:g} ns from the gain windows "
                         f"to the halts")
    lines = [f"* pulse bench, {run.corner}, {run.part} table"]
    lines += circuit_lines(run, "\n".join(input_lines(segments)))
    lines += [""] + cosim_netlist(model, stimulus_path)
    lines += [""] + nodeset_lines()
    lines += [""] + control_lines(run.temp) + [pulse.TRAN_OPTION]
    for index, segment in enumerate(halted):
        halt = f"stop when time > {_at(segment.fall_at - HALT_BEFORE)}"
        if index == 0:
            lines += [halt, pulse.tran_command(stop, max_step)]
        else:
            lines += ["delete all", halt, "resume"]
        lines += gain_lines(segment)
    lines += ["delete all", "resume"] if halted else []
    lines += ["set wr_singlescale",
              "set wr_vecnames",
              "wrdata pulse_wave.txt " + " ".join(WAVE_NAMES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", len(halted)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def check_pins(time, pins, at, code, cap, supply, where):
    if pin_code(time, pins[:5], at, supply, where) != code:
        raise BenchError(f"{where}: G0 to G4 do not carry gain code {code}")
    if cap is not None and pin_code(time, pins[5:], at, supply, where) != cap:
        raise BenchError(f"{where}: C0 to C2 do not carry the table's code {cap}")


def gain_of(time, vout, vin, segment):
    """G(k) from the waveform, read as the deck reads it."""
    levels = [float(np.interp(at, time, wave)) for at in (segment.base, segment.probe)
              for wave in (vin, vout)]
    return pulse.probe_gain(*levels)


def input_step(time, vin, segment):
    """The step that VIN took at the fall, read as the edge is read."""
    held = pulse.window_mean(time, vin, segment.return_at - rise.FINAL_WINDOW,
                             segment.return_at)
    base = pulse.window_mean(time, vin, segment.fall_at - rise.BASE_WINDOW, segment.fall_at)
    return held - base


def measure(folder, run, segments, stop=None):
    """Edges of the run, by name, and the gains and input steps of the codes."""
    names = list(WAVE_NAMES)
    time, vout, vin, temper, *pins = rise.read_waveform(folder / "pulse_wave.txt", names)
    check_temperature(temper, run.temp, f"corner {run.corner}")
    stop = segments[-1].end if stop is None else stop

    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the waveform ends at {time[-1] / 1e-9:.4g} ns, before "
                         f"{stop / 1e-9:.4g} ns")
    check_pins(time, pins, 0.0, 0, None, run.vdd, "operating point")

    edges, gains, steps = {}, {}, {}
    for segment in segments:
        if segment.fall_at >= stop:
            continue
        if segment.probe > 0:
            check_pins(time, pins, segment.probe, segment.code, segment.cap, run.vdd,
                       f"probe of {segment.name}")
        check_pins(time, pins, segment.base, segment.code, segment.cap, run.vdd,
                   f"base of {segment.name}")
        gains[segment.name] = gain_of(time, vout, vin, segment)
        steps[segment.name] = input_step(time, vin, segment)
        for name, start, end in segment.edges():
            if end > stop:
                continue
            for at in (start, end):
                check_pins(time, pins, at, segment.code, segment.cap, run.vdd, name)
            edges[name] = pulse.edge_response(time, vout, start, end)
    return edges, gains, steps


def print_figures(segments, edges, gains, steps):
    for segment in segments:
        if segment.name in gains:
            print(f"cap_{segment.name} = {segment.cap}")
            print(f"gain_{segment.name} = {gains[segment.name]:.5f}")
            print(f"vin_step_{segment.name}_v = {steps[segment.name]:.5f}")
    for name, edge in edges.items():
        print(f"swing_{name}_v = {edge.swing_v:.5f}")
        print(f"tr_{name}_ns = {edge.rise_ns:.4f}")
        print(f"settle_{name}_ns = {edge.settle_ns:.4f}")
        print(f"settled_{name} = {int(edge.settled)}")
        print(f"overshoot_{name}_pct = {edge.overshoot_pct:.4f}")


def check_swings(edges):
    for name, edge in edges.items():
        expected = -pulse.SWING_V if name.endswith("_fall") else pulse.SWING_V
        pulse.check_swing(edge.swing_v, expected, name)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_deck(run, table, folder, max_step=pulse.TRAN_MAX_STEP, stop=None):
    """One ngspice session of the bench in folder; returns its edges and gains."""
    model = COSIM_MODEL.resolve()
    if not model.is_file():
        raise BenchError(f"{model} is missing; make cosim builds it")
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, segments = program(table)
    stimulus_path = stimulus.save(folder / "control.stim")
    text, halts = deck(run, stimulus_path, model, segments, max_step, stop)
    run_deck_path = folder / "pulse.sp"
    run_deck_path.write_text(text)
    log = run_ngspice(run_deck_path, folder, pauses=halts)
    check_reported_temperature(log, run.temp, f"corner {run.corner}")
    return segments, measure(folder, run, segments, stop)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="full-size pulse bench of the vga")
    parser.add_argument("--check", action="store_true",
                        help=f"also run {CHECK_EDGE} at a {CHECK_MAX_STEP / 1e-9:g} ns "
                             f"maximum step and compare")
    arguments = parser.parse_args(argv)

    run = run_from_environment()
    table = read_table(Path("data") / f"cap_lut_{run.part}.mem")
    segments, (edges, gains, steps) = run_deck(run, table, run.folder)
    print(f"ngspice_cpu_s = {child_cpu_s():.1f}")
    print_figures(segments, edges, gains, steps)
    check_swings(edges)

    if arguments.check:
        stop = segments[0].return_at
        before = child_cpu_s()
        _, (fine_edges, _, _) = run_deck(run, table, run.folder / "fine", CHECK_MAX_STEP, stop)
        print(f"fine_ngspice_cpu_s = {child_cpu_s() - before:.1f}")
        fine = fine_edges[CHECK_EDGE]
        print(f"fine_swing_{CHECK_EDGE}_v = {fine.swing_v:.5f}")
        print(f"fine_tr_{CHECK_EDGE}_ns = {fine.rise_ns:.4f}")
        print(f"fine_settle_{CHECK_EDGE}_ns = {fine.settle_ns:.4f}")
        print(f"fine_overshoot_{CHECK_EDGE}_pct = {fine.overshoot_pct:.4f}")
        pulse.compare(edges[CHECK_EDGE], fine, CHECK_EDGE)

    figures = pulse.worst(edges)
    print(f"tr_max_ns = {figures.tr_max_ns:.4f}")
    print(f"settle_max_ns = {figures.settle_max_ns:.4f}")
    print(f"overshoot_max_pct = {figures.overshoot_max_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pulse.PulseError, rise.RiseError, ValueError, OSError) as error:
        print(f"pulse bench: {error}", file=sys.stderr)
        sys.exit(1)
