# ------------------------------------------------------------------------------
# layout_check.py     layout checks on written GDS
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "diff":          (65, 20),
    "tap":           (65, 44),
    "poly":          (66, 20),
    "poly_resistor": (66, 13),
    "licon":         (66, 44),
    "li":            (67, 20),
    "mcon":          (67, 44),
    "met1":          (68, 20),
    "via":           (68, 44),
    "met2":          (69, 20),
    "via2":          (69, 44),
    "met3":          (70, 20),
}

IMPLANTS = {
    "psdm":          (94, 20),
}

LABELS = {
    "li":            (67, 5),
    "met1":          (68, 5),
    "met2":          (69, 5),
    "met3":          (70, 5),
}

# lower conductor, cut, upper conductor
STACK = (
    ("poly_wire",    "licon",         "li"),
    ("source_drain", "licon",         "li"),
    ("tap",          "licon",         "li"),
    ("li",           "mcon",          "met1"),
    ("met1",         "via",           "met2"),
    ("met2",         "via2",          "met3"),
)


class LayoutCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# GDS input
# ------------------------------------------------------------------------------

def load_cell(path, cell_name=None):
    """Layout and cell from a GDS file; the single top cell unless named."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no file {path}")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    # KLayout also reads OASIS, CIF, DXF and Magic files, so the GDS header is
    # checked here to refuse anything that is not a GDS stream.
    if start != GDS_HEADER:
        raise LayoutCheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path} cannot be read: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise LayoutCheckError(f"{path} needs a cell name, top cells: {names}")
        return layout, tops[0]
    if not layout.has_cell(cell_name):
        raise LayoutCheckError(f"{path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def _conductors(layout, cell):
    """Extractor over the conductor stack, with poly split at resistor bodies."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.include_floating_subcircuits = True

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = extractor.make_layer(layout.layer(layer, datatype), name)
    labels = {}
    for name, (layer, datatype) in LABELS.items():
        labels[name] = extractor.make_text_layer(layout.layer(layer, datatype),
                                                 f"{name}_label")

    # poly under a resistor marker is the body, not a wire
    regions["body"] = regions["poly"] & regions["poly_resistor"]
    regions["poly_wire"] = regions["poly"] - regions["poly_resistor"]
    regions["source_drain"] = regions["diff"] - regions["poly"]
    for name in ("body", "poly_wire", "source_drain"):
        extractor.register(regions[name], name)
    return extractor, regions, labels


def _connect(extractor, regions, labels):
    for lower, cut, upper in STACK:
        extractor.connect(regions[lower])
        extractor.connect(regions[upper])
        extractor.connect(regions[cut])
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    for name, text in labels.items():
        extractor.connect(regions[name], text)
    extractor.extract_netlist()


def _problems(entries):
    return [f"{entry.message} (cell {entry.cell_name}, {entry.geometry.bbox()} um)"
            for entry in entries
            if entry.severity in (db.Severity.Error, db.Severity.Warning)]


# ------------------------------------------------------------------------------
# Resistor dummies
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    x: float
    y: float
    width: float
    nets: tuple
    names: tuple

    @property
    def dummy(self):
        return self.nets[0] == self.nets[1]


@dataclass(frozen=True)
class DummyResult:
    cell: str
    units: tuple
    ends: tuple
    minimum: int
    failure: str

    @property
    def passed(self):
        return not self.failure


def resistor_units(layout, cell):
    """Poly resistor bodies of a cell with the nets on their two ends."""
    extractor, regions, labels = _conductors(layout, cell)
    # the sheet resistance is a placeholder because only terminal nets are used
    resistor = db.DeviceExtractorResistor("UNIT", 1.0)
    extractor.extract_devices(resistor, {"R": regions["body"],
                                         "C": regions["poly_wire"]})
    _connect(extractor, regions, labels)

    problems = _problems(resistor.each_log_entry()) + _problems(
        extractor.each_log_entry())
    if problems:
        raise LayoutCheckError(f"extraction of {cell.name}: {problems[0]}")

    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise LayoutCheckError(f"extraction of {cell.name} gave no circuit")

    # Net wrappers are new objects on every call, so nets are compared by
    # cluster id, which must then be unique in the flattened circuit.
    clusters = [net.cluster_id for net in circuit.each_net()]
    if len(set(clusters)) != len(clusters):
        raise LayoutCheckError(f"nets of {cell.name} share cluster ids")

    units = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in (0, 1)]
        if None in nets:
            raise LayoutCheckError(f"resistor {device.expanded_name()} in "
                                   f"{cell.name} has an open terminal")
        position = device.trans.disp
        units.append(Unit(position.x, position.y, device.parameter("W"),
                          tuple(net.cluster_id for net in nets),
                          tuple(net.expanded_name() for net in nets)))

    bodies = regions["body"].merged().count()
    if len(units) != bodies:
        raise LayoutCheckError(f"{cell.name} has {bodies} resistor bodies but "
                               f"{len(units)} resistors were extracted")
    return units


def _row(units, cell_name):
    """Units in row order and the names of the two ends."""
    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    if max(ys) - min(ys) > max(xs) - min(xs):
        along, across, ends = "y", xs, ("bottom", "top")
    else:
        along, across, ends = "x", ys, ("left", "right")

    # a unit more than half a body width off the line is not in the row
    tolerance = min(unit.width for unit in units) / 2
    if max(across) - min(across) > tolerance:
        raise LayoutCheckError(f"resistors of {cell_name} are not in one row")
    ordered = sorted(units, key=lambda unit: getattr(unit, along))
    return ordered, ends


def _run_length(units):
    count = 0
    for unit in units:
        if not unit.dummy:
            break
        count += 1
    return count


def _describe(unit):
    return (f"the next unit at ({unit.x:g}, {unit.y:g}) um runs from "
            f"{unit.names[0]} to {unit.names[1]}")


def check_dummies(gds, cell_name=None, minimum=2):
    """Dummy units with tied terminals at both ends of a resistor row."""
    if minimum < 1:
        raise LayoutCheckError(f"minimum of {minimum} dummies is below one")
    layout, cell = load_cell(gds, cell_name)
    units = resistor_units(layout, cell)
    if not units:
        raise LayoutCheckError(f"no resistor units in {cell.name}")

    ordered, (first, last) = _row(units, cell.name)
    ends = ((first, _run_length(ordered)),
            (last, _run_length(reversed(ordered))))

    if all(unit.dummy for unit in ordered):
        failure = f"every unit of {cell.name} is a dummy"
    else:
        short = [f"{count} dummies at the {end} end, {minimum} needed, "
                 + _describe(row[count])
                 for (end, count), row in zip(ends, (ordered, ordered[::-1]))
                 if count < minimum]
        failure = "; ".join(short)
    return DummyResult(cell.name, tuple(ordered), ends, minimum, failure)


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class GuardResult:
    cell: str
    gates: int
    rings: int
    enclosed: int
    failure: str

    @property
    def passed(self):
        return not self.failure


def _flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def transistor_gates(layout, cell):
    """Merged poly over diffusion, one polygon for each finger."""
    gates = _flat(layout, cell, LAYERS["poly"]) & _flat(layout, cell, LAYERS["diff"])
    return sorted(gates.merged().each(),
                  key=lambda gate: (gate.bbox().left, gate.bbox().bottom))


def p_tap_rings(layout, cell):
    """Merged p+ tap, and the area inside the holes of each piece that has one."""
    tap = _flat(layout, cell, LAYERS["tap"]) & _flat(layout, cell, IMPLANTS["psdm"])
    pieces = list(tap.merged().each())
    rings = []
    for piece in pieces:
        if piece.holes() == 0:
            continue
        inside = db.Region()
        for hole in range(piece.holes()):
            inside.insert(db.Polygon(list(piece.each_point_hole(hole))))
        rings.append(inside.merged())
    return pieces, rings


def _place(polygon, dbu):
    box = polygon.bbox()
    return f"({box.center().x * dbu:g}, {box.center().y * dbu:g}) um"


def check_guard(gds, cell_name=None):
    """A closed p+ tap ring with every transistor gate of the cell in its hole."""
    layout, cell = load_cell(gds, cell_name)
    gates = transistor_gates(layout, cell)
    pieces, rings = p_tap_rings(layout, cell)

    enclosed = 0
    outside = gates
    for inside in rings:
        # a gate that touches or crosses the ring is not inside its hole
        left_out = [gate for gate in gates
                    if db.Region(gate).not_inside(inside).count()]
        if len(gates) - len(left_out) >= enclosed:
            enclosed, outside = len(gates) - len(left_out), left_out

    if not gates:
        failure = f"no transistor gates in {cell.name}"
    elif not rings:
        count = len(pieces)
        found = (f"only {count} piece{'s' if count > 1 else ''} of p+ tap without a hole"
                 if count else "and no p+ tap at all")
        failure = f"no closed p+ tap ring in {cell.name}, {found}"
    elif outside:
        failure = (f"no closed p+ tap ring of {cell.name} encloses every gate, "
                   f"{len(outside)} of {len(gates)} lie outside the ring that encloses "
                   f"most, the first at {_place(outside[0], layout.dbu)}")
    else:
        failure = ""
    return GuardResult(cell.name, len(gates), len(rings), enclosed, failure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _dummies(args):
    result = check_dummies(args.gds, args.cell, args.min)
    for end, count in result.ends:
        print(f"dummies {end} = {count}")
    print(f"units = {len(result.units)}")
    return result.failure


def _guard(args):
    result = check_guard(args.gds, args.cell)
    print(f"gates = {result.gates}")
    print(f"rings = {result.rings}")
    print(f"enclosed = {result.enclosed}")
    return result.failure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kulver_gain.layout_check")
    sub = parser.add_subparsers(dest="check", required=True)
    dummies = sub.add_parser("dummies", help="dummy resistors at both row ends")
    dummies.add_argument("gds")
    dummies.add_argument("--cell", default=None)
    dummies.add_argument("--min", type=int, default=2)
    dummies.set_defaults(run=_dummies)
    guard = sub.add_parser("guard", help="closed p+ tap ring around every gate")
    guard.add_argument("gds")
    guard.add_argument("--cell", default=None)
    guard.set_defaults(run=_guard)
    args = parser.parse_args(argv)

    try:
        failure = args.run(args)
    except LayoutCheckError as error:
        failure = str(error)
    except Exception as error:
        failure = f"check crashed: {type(error).__name__}: {error}"
    if failure:
        print(f"LAYOUT CHECK FAIL: {failure}")
        return 1
    print("LAYOUT CHECK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
