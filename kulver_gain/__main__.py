# ------------------------------------------------------------------------------
# __main__.py     build layouts and schematics of every cell
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .kit import KITS, load_kit
from .magic import MagicError


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def _cells():
    # The cells module checks every primitive's parameters as it loads, so it
    # is imported only inside main's error handling.
    from . import cells
    return cells


def in_order(names):
    """Names with the cells that each one places ahead of it."""
    cells = _cells()
    ordered = []

    def add(name):
        if name in ordered or name not in cells.CELLS:
            return
        for child in cells.NEEDS.get(name, ()):
            add(child)
        ordered.append(name)

    for name in names:
        add(name)
    return ordered


def build(names, out, kit_name):
    kit = load_kit(kit_name)
    out = Path(out)
    cells = _cells()
    for name in in_order(names):
        layout, schematic = cells.CELLS[name](kit, out / "probe")
        text = cells.HEADER.format(name=name) + schematic.text()
        layout.build(out, {f"cells/{name}.spice": text})
        print(f"built {name}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kulver_gain")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="layouts and schematics of cells")
    make.add_argument("cells", nargs="*", help="cells to build, all when none is named")
    make.add_argument("--out", default="build")
    make.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    if args.kit not in KITS:
        print(f"kulver_gain: unknown kit '{args.kit}' (known: {', '.join(sorted(KITS))})",
              file=sys.stderr)
        return 2
    try:
        known = _cells().CELLS
        if args.command == "build":
            unknown = [name for name in args.cells if name not in known]
            if unknown:
                parser.error(f"unknown cell: {' '.join(unknown)}")
            build(args.cells or sorted(known), args.out, args.kit)
    except (ValueError, MagicError) as error:
        print(f"kulver_gain: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("kulver_gain: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
