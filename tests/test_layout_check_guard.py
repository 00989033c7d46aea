# ------------------------------------------------------------------------------
# test_layout_check_guard.py     guard-ring check on built and edited pairs
# ------------------------------------------------------------------------------

import io
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

from kulver_gain.layout_check import main

ROOT = Path(__file__).resolve().parent.parent
TAP = (65, 44)
PSDM = (94, 20)
DIFF = (65, 20)
POLY = (66, 20)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run(*args):
    """Exit code and printed lines of the check, run in this process."""
    buffer = io.StringIO()
    with redirect_stdout(buffer):
        code = main(["guard", *map(str, args)])
    return code, buffer.getvalue().splitlines()


def build(out, cell):
    result = subprocess.run([sys.executable, "-m", "kulver_gain", "build", cell,
                             "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = out / "gds" / f"{cell}.gds"
    assert gds.is_file()
    return gds


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def cut(source, target, layer, box):
    """Copy with a box taken out of one layer of the top cell."""
    layout, top = read(source)
    shapes = top.shapes(layout.layer(*layer))
    before = db.Region(shapes)
    after = before - db.Region(box)
    assert after.area() < before.area(), "the cut missed the layer"
    shapes.clear()
    shapes.insert(after)
    layout.write(str(target))
    return target


def bottom_band_gap(layout, top):
    """A 1 um wide box across the bottom side of the ring, at its middle."""
    ring = db.Region(top.shapes(layout.layer(*TAP))).bbox()
    middle = ring.center().x
    return db.Box(middle - 500, ring.bottom - 500, middle + 500, ring.bottom + 1500)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("pair"), "input_pair")


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def test_built_pair_passes(built):
    code, lines = run(built, "--cell", "input_pair")
    assert lines == ["gates = 72", "rings = 1", "enclosed = 72", "LAYOUT CHECK PASS"]
    assert code == 0


def test_single_top_cell_needs_no_name(built):
    code, lines = run(built)
    assert lines[-1] == "LAYOUT CHECK PASS"
    assert code == 0


def test_guard_ring_cell_passes(tmp_path):
    code, lines = run(build(tmp_path, "guard_ring"))
    assert lines == ["gates = 1", "rings = 1", "enclosed = 1", "LAYOUT CHECK PASS"]
    assert code == 0


def test_n_ring_is_not_taken(tmp_path):
    # the switch array has an n+ ring and a p+ rail that is not closed
    code, lines = run(build(tmp_path, "gain_switches"))
    assert lines[1] == "rings = 0"
    assert lines[-1] == ("LAYOUT CHECK FAIL: no closed p+ tap ring in gain_switches, "
                         "only 1 piece of p+ tap without a hole")
    assert code == 1


def test_module_entry_point(built, tmp_path):
    command = [sys.executable, "-m", "kulver_gain.layout_check", "guard"]
    good = subprocess.run(command + [str(built), "--cell", "input_pair"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.splitlines()[-1] == "LAYOUT CHECK PASS"
    bad = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert bad.returncode == 1
    assert bad.stdout.splitlines()[-1].startswith("LAYOUT CHECK FAIL")


# ------------------------------------------------------------------------------
# Broken rings
# ------------------------------------------------------------------------------

def test_ring_with_gap_fails(built, tmp_path):
    layout, top = read(built)
    gds = cut(built, tmp_path / "gap.gds", TAP, bottom_band_gap(layout, top))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines == ["gates = 72", "rings = 0", "enclosed = 0",
                     "LAYOUT CHECK FAIL: no closed p+ tap ring in input_pair, "
                     "only 1 piece of p+ tap without a hole"]
    assert code == 1


def test_ring_with_gap_in_implant_fails(built, tmp_path):
    # tap left whole but outside p+ implant over the gap is not p+ tap
    layout, top = read(built)
    gds = cut(built, tmp_path / "implant_gap.gds", PSDM, bottom_band_gap(layout, top))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines[1] == "rings = 0"
    assert lines[-1].startswith("LAYOUT CHECK FAIL: no closed p+ tap ring in input_pair")
    assert code == 1


def test_ring_removed_fails(built, tmp_path):
    layout, top = read(built)
    for layer in (TAP, PSDM):
        top.shapes(layout.layer(*layer)).clear()
    gds = tmp_path / "no_ring.gds"
    layout.write(str(gds))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines == ["gates = 72", "rings = 0", "enclosed = 0",
                     "LAYOUT CHECK FAIL: no closed p+ tap ring in input_pair, "
                     "and no p+ tap at all"]
    assert code == 1


def test_ring_cut_in_two_places_fails(built, tmp_path):
    layout, top = read(built)
    gap = bottom_band_gap(layout, top)
    ring = db.Region(top.shapes(layout.layer(*TAP))).bbox()
    other = db.Box(gap.left, ring.top - 1500, gap.right, ring.top + 500)
    first = cut(built, tmp_path / "one_gap.gds", TAP, gap)
    gds = cut(first, tmp_path / "two_gaps.gds", TAP, other)
    code, lines = run(gds, "--cell", "input_pair")
    assert lines[-1] == ("LAYOUT CHECK FAIL: no closed p+ tap ring in input_pair, "
                         "only 2 pieces of p+ tap without a hole")
    assert code == 1


# ------------------------------------------------------------------------------
# Gates outside the ring
# ------------------------------------------------------------------------------

def test_device_moved_outside_fails(built, tmp_path):
    layout, top = read(built)
    ring = db.Region(top.shapes(layout.layer(*TAP))).bbox()
    # the right dummy of the top row, taken above the ring
    device = max(top.each_inst(), key=lambda inst: (inst.bbox().right, inst.bbox().top))
    device.transform(db.Trans(0, ring.top - device.bbox().bottom + 2000))
    gds = tmp_path / "moved.gds"
    layout.write(str(gds))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines[:3] == ["gates = 72", "rings = 1", "enclosed = 70"]
    assert lines[-1].startswith("LAYOUT CHECK FAIL: no closed p+ tap ring of input_pair "
                                "encloses every gate, 2 of 72 lie outside")
    assert code == 1


def test_gate_beside_the_ring_fails(built, tmp_path):
    layout, top = read(built)
    ring = db.Region(top.shapes(layout.layer(*TAP))).bbox()
    x = ring.right + 3000
    top.shapes(layout.layer(*DIFF)).insert(db.Box(x, 0, x + 1000, 420))
    top.shapes(layout.layer(*POLY)).insert(db.Box(x + 425, -130, x + 575, 550))
    gds = tmp_path / "beside.gds"
    layout.write(str(gds))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines[:3] == ["gates = 73", "rings = 1", "enclosed = 72"]
    where = f"({(x + 500) / 1000:g}, 0.21) um"
    assert lines[-1] == ("LAYOUT CHECK FAIL: no closed p+ tap ring of input_pair "
                         "encloses every gate, 1 of 73 lie outside the ring that "
                         f"encloses most, the first at {where}")
    assert code == 1


def test_gate_under_the_ring_fails(built, tmp_path):
    # a gate that reaches into the ring's band is not inside its hole
    layout, top = read(built)
    ring = db.Region(top.shapes(layout.layer(*TAP))).bbox()
    x = ring.center().x
    y = ring.top - 300
    top.shapes(layout.layer(*DIFF)).insert(db.Box(x, y - 1000, x + 1000, y + 200))
    top.shapes(layout.layer(*POLY)).insert(db.Box(x + 425, y - 1100, x + 575, y + 300))
    gds = tmp_path / "under.gds"
    layout.write(str(gds))
    code, lines = run(gds, "--cell", "input_pair")
    assert lines[:3] == ["gates = 73", "rings = 1", "enclosed = 72"]
    assert code == 1


def test_cell_without_gates_fails(built, tmp_path):
    layout, top = read(built)
    devices = {inst.cell_index for inst in top.each_inst()}
    for inst in list(top.each_inst()):
        inst.delete()
    for index in devices:
        layout.delete_cell(index)
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    code, lines = run(gds)
    assert lines == ["gates = 0", "rings = 1", "enclosed = 0",
                     "LAYOUT CHECK FAIL: no transistor gates in input_pair"]
    assert code == 1


# ------------------------------------------------------------------------------
# Files that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    gds = tmp_path / "absent.gds"
    code, lines = run(gds, "--cell", "input_pair")
    assert lines == [f"LAYOUT CHECK FAIL: no file {gds}"]
    assert code == 1


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n" * 50)
    code, lines = run(gds, "--cell", "input_pair")
    assert lines == [f"LAYOUT CHECK FAIL: {gds} is not a GDS file"]
    assert code == 1


def test_truncated_file_fails(built, tmp_path):
    gds = tmp_path / "truncated.gds"
    data = built.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    code, lines = run(gds, "--cell", "input_pair")
    assert len(lines) == 1
    assert lines[0].startswith(f"LAYOUT CHECK FAIL: {gds} cannot be read")
    assert code == 1


def test_wrong_cell_name_fails(built):
    code, lines = run(built, "--cell", "fold_mirror")
    assert lines == [f"LAYOUT CHECK FAIL: {built} has no cell fold_mirror"]
    assert code == 1
