# ------------------------------------------------------------------------------
# __main__.py     build layouts and schematics of every cell
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .cells import CELLS, HEADER, NEEDS
from .kit import load_kit


def in_order(names):
    """Names with the cells that each one places ahead of it."""
    ordered = []

    def add(name):
        if name in ordered or name not in CELLS:
            return
        for child in NEEDS.get(name, ()):
            add(child)
        ordered.append(name)

    for name in names:
        add(name)
    return ordered


def build(names, out, kit_name):
    kit = load_kit(kit_name)
    out = Path(out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    for name in in_order(names):
        layout, schematic = CELLS[name](kit, out / "probe")
        spice = out / "cells" / f"{name}.spice"
        spice.write_text(HEADER.format(name=name) + schematic.text())
        layout.build(out)
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kulver_gain")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="layouts and schematics of cells")
    make.add_argument("cells", nargs="*", default=sorted(CELLS))
    make.add_argument("--out", default="build")
    make.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    if args.command == "build":
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            parser.error(f"unknown cell: {' '.join(unknown)}")
        build(args.cells, args.out, args.kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
