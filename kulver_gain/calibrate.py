# ------------------------------------------------------------------------------
# calibrate.py     cap-code sweep and compensation tables of the vga
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import shutil
import sys
import tomllib
from pathlib import Path

from . import rise
from .control import format_table, read_table
from .vga_bench import (PARTS, STEP_EDGE, STEP_READ, STEP_V, BenchError, check_extracted,
                        check_reported_temperature, check_temperature, circuit_lines,
                        control_lines, nodeset_lines,
                        nodeset_update_lines, run_from_environment, run_ngspice,
                        solver_lines)

CALIBRATION_TEMP = 27.0
STEP_AT          = 20e-9
GAIN_CODES       = range(32)
CAP_CODES        = range(8)
SWEEP_FIELDS     = ("gain", "cap", "temp_c", "rise_ns", "settle_ns", "settled", "swing_mv")


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def _bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def sweep_deck(run, temp, combos, folder):
    """One worker's deck: every (gain, cap) pair in turn, a 5 mV step each."""
    step_end = STEP_AT + STEP_EDGE
    lines = [f"* calibration worker, {run.corner} at {temp:g} C"]
    lines += circuit_lines(run, f"Vin   VIN  0 dc {{vref}} pwl(0 {{vref}} {STEP_AT / 1e-9:g}n "
                                f"{{vref}} {step_end / 1e-9:g}n {{vref + {STEP_V:g}}})")
    lines += ["VRST  RESTORE 0 0"]
    lines += [f"VG{bit}   G{bit} 0 0" for bit in range(5)]
    lines += [f"VC{bit}   C{bit} 0 0" for bit in range(3)]
    lines += [""] + nodeset_lines()
    lines += [""] + control_lines(temp) + ["op"] + nodeset_update_lines()
    lines += ["reset", "", "* reset drops the solver and the temperature"]
    lines += solver_lines(temp) + [rise.TRAN_OPTION, "set wr_singlescale", "set wr_vecnames"]
    for gain, cap in combos:
        lines.append(f"* gain code {gain}, cap code {cap}")
        for bit, value in enumerate(_bits(gain, 5)):
            lines.append(f"alter VG{bit} dc = {run.vdd * value:g}")
        for bit, value in enumerate(_bits(cap, 3)):
            lines.append(f"alter VC{bit} dc = {run.vdd * value:g}")
        lines.append(rise.tran_command(STEP_AT + STEP_READ))
        lines.append(f"wrdata {folder / _wave_name(gain, cap)} v(vout) v(temper)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _wave_name(gain, cap):
    return f"step_g{gain:02d}_c{cap}.txt"


def measure(folder, gain, cap, temp):
    time, vout, temper = rise.read_waveform(Path(folder) / _wave_name(gain, cap),
                                            ["v(vout)", "v(temper)"])
    check_temperature(temper, temp, f"gain code {gain}, cap code {cap}")
    return rise.step_response(time, vout, STEP_AT, STEP_AT + STEP_READ)


def _worker(run, temp, combos, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(run, temp, combos, folder))
    log = run_ngspice(deck, folder)
    check_reported_temperature(log, temp, f"{run.corner}, {folder.name}")
    return {(gain, cap): measure(folder, gain, cap, temp) for gain, cap in combos}


def sweep(run, temp, combos, workers):
    """Step figures of every pair; one ngspice session per worker."""
    check_extracted(run.netlist)
    combos = list(combos)
    workers = max(1, min(workers, len(combos)))
    shares = [combos[index::workers] for index in range(workers)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(_worker, run, temp, share, run.folder / f"worker{index}")
                   for index, share in enumerate(shares)]
        figures = {}
        for future in futures:
            figures.update(future.result())
    return figures


# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------

def write_sweep(path, figures, temp):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_FIELDS)
        for (gain, cap), step in sorted(figures.items()):
            writer.writerow([gain, cap, f"{temp:g}", f"{step.rise_ns:.4f}",
                             f"{step.settle_ns:.4f}", int(step.settled),
                             f"{step.swing_v * 1e3:.5f}"])


def read_sweep(path):
    """(gain, cap) -> (rise_ns, settle_ns), and the temperature of the sweep."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise BenchError(f"cannot read sweep {path}: {error}") from None
    with handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != SWEEP_FIELDS:
        raise BenchError(f"{path}: the header is not {','.join(SWEEP_FIELDS)}")
    figures, temps = {}, set()
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}, line {number}"
        if len(row) != len(SWEEP_FIELDS):
            raise BenchError(f"{where}: {len(row)} fields")
        try:
            gain, cap = int(row[0]), int(row[1])
            temp, rise_ns, settle_ns = float(row[2]), float(row[3]), float(row[4])
            settled = int(row[5])
        except ValueError:
            raise BenchError(f"{where}: cannot read {row}") from None
        if gain not in GAIN_CODES or cap not in CAP_CODES or settled not in (0, 1):
            raise BenchError(f"{where}: gain {gain}, cap {cap} or settled {settled} out of range")
        if not all(math.isfinite(value) for value in (temp, rise_ns, settle_ns)):
            raise BenchError(f"{where}: a figure is not finite")
        if (gain, cap) in figures:
            raise BenchError(f"{where}: gain code {gain} at cap code {cap} is given twice")
        figures[(gain, cap)] = (rise_ns, settle_ns)
        temps.add(temp)
    if len(temps) != 1:
        raise BenchError(f"{path}: the sweep holds {len(temps)} temperatures")
    return figures, temps.pop()


def table_of(figures):
    """The calibrated cap code of each gain code from a full sweep."""
    per_gain = {gain: {} for gain in GAIN_CODES}
    for (gain, cap), figure in figures.items():
        per_gain[gain][cap] = figure
    return rise.choose_table(per_gain)


# ------------------------------------------------------------------------------
# Universal-table study
# ------------------------------------------------------------------------------

LIMITS = Path("signoff/vga.limits.toml")


def corner_parts(limits=LIMITS):
    """Corner name -> (part, temperature) from the specification's corner table."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    parts = {}
    for corner in corners:
        key = (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
        if key not in PARTS:
            raise BenchError(f"corner {corner['name']}: no calibrated part for {key}")
        parts[corner["name"]] = (PARTS[key], float(corner["temp"]))
    if not parts:
        raise BenchError(f"{limits} has no corner")
    return parts


def universal_table(sweeps, target_ns=rise.TARGET_NS, settle_limit_ns=rise.SETTLE_LIMIT_NS):
    """One cap code per gain code for every corner: the least worst log distance
    from the target among the codes that settle in time at every corner."""
    table = []
    for gain in GAIN_CODES:
        best = None
        for cap in CAP_CODES:
            figures = [sweep[(gain, cap)] for sweep in sweeps.values()]
            if max(settle for _, settle in figures) > settle_limit_ns:
                continue
            worst = max(abs(math.log(rise_ns / target_ns)) for rise_ns, _ in figures)
            if best is None or worst < best[0] or (worst == best[0] and cap > best[1]):
                best = (worst, cap)
        if best is None:
            raise BenchError(f"gain code {gain}: no cap code settles in time at every corner")
        table.append(best[1])
    return table


def study_text(folder, data="data", limits=LIMITS):
    parts = corner_parts(limits)
    sweeps = {}
    for corner, (part, temp) in parts.items():
        figures, swept_temp = read_sweep(Path(folder) / corner / "sweep.csv")
        if swept_temp != temp:
            raise BenchError(f"{corner}: the sweep ran at {swept_temp:g} C, the corner is at "
                             f"{temp:g} C")
        missing = [(g, c) for g in GAIN_CODES for c in CAP_CODES if (g, c) not in figures]
        if missing:
            raise BenchError(f"{corner}: the sweep lacks {len(missing)} pairs")
        sweeps[corner] = figures
    tables = {part: read_table(Path(data) / f"cap_lut_{part}.mem")
              for part in sorted(set(part for part, _ in parts.values()))}
    common = universal_table(sweeps)
    corners = list(parts)

    def block(title, choose, label):
        width = 9
        rule = "  ".join(["=" * 5, "=" * 8] + ["=" * width] * len(corners))
        lines = [title, "", rule,
                 "  ".join(["Gain ", "Cap     "] + [f"{name:<{width}}" for name in corners]).rstrip(),
                 rule]
        low, high, settle = math.inf, 0.0, 0.0
        for gain in GAIN_CODES:
            cells = []
            for corner in corners:
                rise_ns, settle_ns = sweeps[corner][(gain, choose(corner, gain))]
                low, high, settle = min(low, rise_ns), max(high, rise_ns), max(settle, settle_ns)
                cells.append(f"{rise_ns:<{width}.2f}")
            lines.append("  ".join([f"{gain:<5}", f"{label(gain):<8}"] + cells).rstrip())
        lines += [rule, ""]
        return lines, (low, high, settle)

    per_part, part_window = block(
        "Rise time in ns with the table of each part (cap codes tt/ss/ff)",
        lambda corner, gain: tables[parts[corner][0]][gain],
        lambda gain: "/".join(str(tables[part][gain]) for part in ("tt", "ss", "ff")))
    universal, common_window = block(
        "Rise time in ns with one table for every part",
        lambda corner, gain: common[gain],
        lambda gain: str(common[gain]))
    rule = "  ".join(["=" * 18, "=" * 15, "=" * 17, "=" * 21])
    summary = ["Windows at the seven corners", "", rule,
               "Tables              Least rise (ns)  Longest rise (ns)  Longest settling (ns)",
               rule]
    for name, (low, high, settle) in (("Per part", part_window), ("One for every part", common_window)):
        summary.append(f"{name:<18}  {low:<15.2f}  {high:<17.2f}  {settle:.2f}")
    summary += [rule, "", "The table for every part: " + "".join(map(str, common))]
    header = [".. Generated by make study (python3 -m kulver_gain.calibrate study) from the",
              ".. sweep of every corner at its own temperature; do not edit.", ""]
    return "\n".join(header + per_part + universal + summary) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _codes(text, codes, name):
    chosen = []
    for piece in text.split(","):
        first, _, last = piece.partition("-")
        try:
            low, high = int(first), int(last or first)
        except ValueError:
            raise BenchError(f"{name} '{text}' is not a list of codes") from None
        chosen += list(range(low, high + 1))
    if not chosen or any(code not in codes for code in chosen):
        raise BenchError(f"{name} '{text}' names a code outside {codes.start} to {codes.stop - 1}")
    return sorted(set(chosen))


def _table_path(root, part):
    return Path(root) / "data" / f"cap_lut_{part}.mem"


def command_sweep(arguments):
    run = run_from_environment()
    temp = run.temp if arguments.temp == "corner" else float(arguments.temp)
    gains = _codes(arguments.gains, GAIN_CODES, "gain codes")
    if arguments.caps == "table":
        table = read_table(_table_path(Path.cwd(), run.part))
        combos = [(gain, table[gain]) for gain in gains]
    else:
        combos = [(gain, cap) for gain in gains
                  for cap in _codes(arguments.caps, CAP_CODES, "cap codes")]

    figures = sweep(run, temp, combos, arguments.workers)
    write_sweep(run.folder / "sweep.csv", figures, temp)
    for (gain, cap), step in sorted(figures.items()):
        print(f"tr_g{gain:02d}_c{cap}_ns = {step.rise_ns:.4f}")
        print(f"settle_g{gain:02d}_c{cap}_ns = {step.settle_ns:.4f}")

    full = len(figures) == len(GAIN_CODES) * len(CAP_CODES)
    if full and temp == CALIBRATION_TEMP:
        table = table_of({key: (step.rise_ns, step.settle_ns) for key, step in figures.items()})
        header = [f"cap_lut_{run.part}.mem     compensation table of the {run.part} part",
                  f"generated by make calibrate (python3 -m kulver_gain.calibrate sweep) on",
                  f"the extracted vga at {temp:g} C, process {run.process}, resistors {run.res},",
                  f"MiM {run.cap}, 2 pF; do not edit"]
        (run.folder / f"cap_lut_{run.part}.mem").write_text(format_table(table, header))
        chosen = [figures[(gain, table[gain])] for gain in GAIN_CODES]
        print(f"table_tr_min_ns = {min(step.rise_ns for step in chosen):.4f}")
        print(f"table_tr_max_ns = {max(step.rise_ns for step in chosen):.4f}")
        print(f"table_settle_max_ns = {max(step.settle_ns for step in chosen):.4f}")


def command_collect(arguments):
    """Copies the tables of a calibration run into data/."""
    found = sorted(Path(arguments.runs).glob("*/cap_lut_*.mem"))
    parts = {path.name for path in found}
    if sorted(parts) != ["cap_lut_ff.mem", "cap_lut_ss.mem", "cap_lut_tt.mem"] or \
            len(found) != 3:
        raise BenchError(f"{arguments.runs} holds {', '.join(map(str, found)) or 'no table'}, "
                         f"not one table of each part tt, ss and ff")
    target = Path(arguments.data)
    target.mkdir(parents=True, exist_ok=True)
    for path in found:
        read_table(path)
        shutil.copyfile(path, target / path.name)
        print(f"{path} -> {target / path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kulver_gain.calibrate")
    commands = parser.add_subparsers(dest="command", required=True)

    run_sweep = commands.add_parser("sweep", help="step figures on signoff's netlist")
    run_sweep.add_argument("--temp", default=f"{CALIBRATION_TEMP:g}",
                           help="degrees C, or 'corner' for the corner's own")
    run_sweep.add_argument("--gains", default="0-31")
    run_sweep.add_argument("--caps", default="0-7", help="codes, or 'table' for the part's")
    run_sweep.add_argument("--workers", type=int, default=4)
    run_sweep.set_defaults(action=command_sweep)

    study = commands.add_parser("study", help="per-part and universal tables at every corner")
    study.add_argument("runs")
    study.add_argument("--data", default="data")
    study.set_defaults(action=lambda arguments: print(study_text(arguments.runs, arguments.data),
                                                      end=""))

    collect = commands.add_parser("collect", help="copy the three tables into data/")
    collect.add_argument("runs")
    collect.add_argument("--data", default="data")
    collect.set_defaults(action=command_collect)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (BenchError, rise.RiseError, ValueError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
