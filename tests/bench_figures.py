# ------------------------------------------------------------------------------
# bench_figures.py     figure block of a bench, run through ngspice
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def figure_block(bench):
    """The control lines below the Figures title of a bench, up to .endc."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    start = lines.index("* Figures") + 2
    end = lines.index(".endc", start)
    return lines[start:end]


def run(bench, inputs, tmp_path):
    """Figures of a bench's last block, computed from the given inputs."""
    deck = ["* figures of " + bench, "V1 a 0 1", "R1 a 0 1", ".control", *inputs,
            *figure_block(bench), ".endc", ".end"]
    path = tmp_path / "figures.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                            text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, result.stdout + result.stderr
