# ------------------------------------------------------------------------------
# overload.py     recovery from a clipped output, then a pulse
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kulver_gain import pulse, rise                                   # noqa: E402
from kulver_gain.control import read_table                            # noqa: E402
from kulver_gain.vga_bench import (BenchError, check_reported_temperature,  # noqa: E402
                                   circuit_lines, control_lines, nodeset_lines,
                                   run_from_environment, run_ngspice)

CODES = (0, 31)

# ------------------------------------------------------------------------------
# Timing, in seconds, and levels as output volts below VREF
# ------------------------------------------------------------------------------

START       = 20e-9
OVERLOAD_V  = 1.5        # clips the output near VSS
OVERLOAD    = 2e-6
CROSSING    = 106e-9     # return of the overload to the next pulse
HOLD        = 400e-9
RETURN_READ = 300e-9
EDGE        = 0.5e-9
MAX_STEP    = 2e-9

WAVE_NAMES = ["v(vout)", "v(vin)"]


def times():
    back = START + OVERLOAD
    fall = back + CROSSING
    rise_back = fall + HOLD
    return back, fall, rise_back, rise_back + RETURN_READ


def input_source():
    back, fall, rise_back, _ = times()
    points = ["0 {vref}"]
    for at, level in ((START, OVERLOAD_V), (back, 0.0), (fall, pulse.SWING_V), (rise_back, 0.0)):
        before = points[-1].split(" ", 1)[1]
        points.append(f"{at / 1e-9:.4f}n {before}")
        points.append(f"{(at + EDGE) / 1e-9:.4f}n {{vref - {level:g} * step}}")
    return "Vin   VIN  0 dc {vref} ac 1 pwl(" + " ".join(points) + ")"


def pin_sources(gain, cap):
    lines = [f"VG{bit} G{bit} 0 {{{(gain >> bit) & 1}*vdd}}" for bit in range(5)]
    lines += [f"VC{bit} C{bit} 0 {{{(cap >> bit) & 1}*vdd}}" for bit in range(3)]
    return lines + ["VRST  RESTORE 0 0"]


def deck(run, gain, cap, wave):
    stop = times()[3]
    lines = [f"* overload bench, {run.corner}, gain code {gain}, cap code {cap}",
             ".param step = 0.1"]
    lines += circuit_lines(run, input_source()) + pin_sources(gain, cap)
    lines += [""] + nodeset_lines()
    lines += [""] + control_lines(run.temp) + [
        "op",
        "ac lin 1 100k 100k",
        "let gain_ac = mag(v(vout)/v(vin))",
        "print gain_ac",
        "let step_value = 1/gain_ac",
        "alterparam step = $&step_value",
        "reset",
    ] + control_lines(run.temp)[2:] + [
        rise.TRAN_OPTION,
        pulse.tran_command(stop, MAX_STEP),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} " + " ".join(WAVE_NAMES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, vout):
    """Baseline error at the next crossing and the edges of the pulse there."""
    back, fall, rise_back, stop = times()
    baseline = pulse.window_mean(time, vout, START - 10e-9, START)
    before = pulse.window_mean(time, vout, fall - 5e-9, fall)
    down = pulse.edge_response(time, vout, fall, rise_back)
    up = pulse.edge_response(time, vout, rise_back, stop)
    return {"base_error_mv": (before - baseline) * 1e3, "down": down, "up": up}


def main():
    run = run_from_environment()
    table = read_table(Path("data") / f"cap_lut_{run.part}.mem")
    worst = {"base": 0.0, "rise": 0.0, "settle": 0.0, "over": 0.0}
    for gain in CODES:
        wave = f"overload_g{gain:02d}.txt"
        path = run.folder / f"overload_g{gain:02d}.sp"
        path.write_text(deck(run, gain, table[gain], wave))
        log = run_ngspice(path, run.folder, log_name=f"overload_g{gain:02d}.log")
        check_reported_temperature(log, run.temp, f"corner {run.corner}")
        time, vout, _ = rise.read_waveform(run.folder / wave, WAVE_NAMES)
        found = figures(time, vout)
        name = f"g{gain:02d}"
        print(f"cap_{name} = {table[gain]}")
        print(f"base_error_{name}_mv = {found['base_error_mv']:.3f}")
        for label in ("down", "up"):
            edge = found[label]
            # no swing check here: a baseline left off by the overload moves the
            # swing, and that is what this bench is for
            print(f"swing_{name}_{label}_v = {edge.swing_v:.4f}")
            print(f"tr_{name}_{label}_ns = {edge.rise_ns:.4f}")
            print(f"settle_{name}_{label}_ns = {edge.settle_ns:.4f}")
            print(f"overshoot_{name}_{label}_pct = {edge.overshoot_pct:.4f}")
            worst["rise"] = max(worst["rise"], edge.rise_ns)
            worst["settle"] = max(worst["settle"], edge.settle_ns)
            worst["over"] = max(worst["over"], edge.overshoot_pct)
        worst["base"] = max(worst["base"], abs(found["base_error_mv"]))
    print(f"base_error_max_mv = {worst['base']:.3f}")
    print(f"tr_max_ns = {worst['rise']:.4f}")
    print(f"settle_max_ns = {worst['settle']:.4f}")
    print(f"overshoot_max_pct = {worst['over']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rise.RiseError, pulse.PulseError, ValueError, OSError) as error:
        print(f"overload bench: {error}", file=sys.stderr)
        sys.exit(1)
