# ------------------------------------------------------------------------------
# rise.py     rise time of every gain code with the part's table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kulver_gain import rise                                          # noqa: E402
from kulver_gain.control import Stimulus, cosim_netlist, read_table   # noqa: E402
from kulver_gain.vga_bench import (STEP_EDGE, STEP_READ, STEP_V,      # noqa: E402
                                   BenchError, check_reported_temperature,
                                   check_temperature, circuit_lines,
                                   control_lines, nodeset_lines, pin_code,
                                   run_from_environment, run_ngspice)

COSIM_MODEL  = Path("build/cosim/vga_control.so")
ADDRESS_GAIN = 0
STEP_DELAY   = 50e-9      # from the gain edge to the input step
CODE_CYCLES  = 2
GAIN_CODES   = 32


# ------------------------------------------------------------------------------
# Program and input
# ------------------------------------------------------------------------------

def program(table):
    """Reset, the table through the register port, then each gain code."""
    stimulus = Stimulus()
    stimulus.reset(2)
    stimulus.load_table(table)
    stimulus.idle(1)
    edges = []
    for gain in range(GAIN_CODES):
        edges.append(stimulus.write(ADDRESS_GAIN, gain))
        stimulus.idle(CODE_CYCLES - 1)
    return stimulus, edges


def input_source(step_times):
    """VIN steps up at even gain codes and back down at odd ones, so the
    input stays within one step of VREF and every code sees a small step."""
    points = ["0 {vref}"]
    level = "{vref}"
    for index, time in enumerate(step_times):
        after = "{vref + %g}" % STEP_V if index % 2 == 0 else "{vref}"
        points.append(f"{time / 1e-9:.4f}n {level}")
        points.append(f"{(time + STEP_EDGE) / 1e-9:.4f}n {after}")
        level = after
    return "Vin   VIN  0 dc {vref} pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(run, stimulus_path, model, step_times):
    stop = step_times[-1] + STEP_READ
    lines = [f"* rise bench, {run.corner}, {run.part} table"]
    lines += circuit_lines(run, input_source(step_times))
    lines += [""] + cosim_netlist(model, stimulus_path)
    lines += [""] + nodeset_lines()
    lines += [""] + control_lines(run.temp) + [
        rise.TRAN_OPTION,
        rise.tran_command(stop),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata rise_wave.txt v(vout) v(temper) v(g0) v(g1) v(g2) v(g3) v(g4) v(c0) v(c1) v(c2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    run = run_from_environment()
    table = read_table(Path("data") / f"cap_lut_{run.part}.mem")
    model = COSIM_MODEL.resolve()
    if not model.is_file():
        raise BenchError(f"{model} is missing; make cosim builds it")

    stimulus, edges = program(table)
    stimulus_path = stimulus.save(run.folder / "control.stim")
    step_times = [edge + STEP_DELAY for edge in edges]
    run_deck = run.folder / "rise.sp"
    run_deck.write_text(deck(run, stimulus_path, model, step_times))
    log = run_ngspice(run_deck, run.folder)
    check_reported_temperature(log, run.temp, f"corner {run.corner}")

    names = ["v(vout)", "v(temper)"] + [f"v(g{bit})" for bit in range(5)] + \
            [f"v(c{bit})" for bit in range(3)]
    time, vout, temper, *pins = rise.read_waveform(run.folder / "rise_wave.txt", names)
    check_temperature(temper, run.temp, f"corner {run.corner}")

    rises, settles = [], []
    for gain, at in enumerate(step_times):
        where = f"gain code {gain}"
        if pin_code(time, pins[:5], at, run.vdd, where) != gain:
            raise BenchError(f"{where}: G0 to G4 carry another code at the step")
        if pin_code(time, pins[5:], at, run.vdd, where) != table[gain]:
            raise BenchError(f"{where}: C0 to C2 do not carry the table's code {table[gain]}")
        step = rise.step_response(time, vout, at, at + STEP_READ)
        rises.append(step.rise_ns)
        settles.append(step.settle_ns)
        print(f"cap_g{gain:02d} = {table[gain]}")
        print(f"tr_g{gain:02d}_ns = {step.rise_ns:.4f}")
        print(f"settle_g{gain:02d}_ns = {step.settle_ns:.4f}")

    print(f"tr_min_ns = {min(rises):.4f}")
    print(f"tr_max_ns = {max(rises):.4f}")
    print(f"settle_max_ns = {max(settles):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rise.RiseError, ValueError, OSError) as error:
        print(f"rise bench: {error}", file=sys.stderr)
        sys.exit(1)
