# ------------------------------------------------------------------------------
# test_layout_check.py     dummy check on built and edited arrays
# ------------------------------------------------------------------------------

import dataclasses
import io
import os
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

from kulver_gain.layout_check import main

ROOT = Path(__file__).resolve().parent.parent
MET1 = (68, 20)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run(*args):
    """Exit code and printed lines of the check, run in this process."""
    buffer = io.StringIO()
    with redirect_stdout(buffer):
        code = main(["dummies", *map(str, args)])
    return code, buffer.getvalue().splitlines()


def build(out):
    result = subprocess.run([sys.executable, "-m", "kulver_gain", "build",
                             "resistor_array", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = out / "gds" / "resistor_array.gds"
    assert gds.is_file()
    return gds


def units_in_row(top):
    return sorted(top.each_inst(), key=lambda inst: inst.bbox().center().x)


def edit(source, target, column, keep_unit):
    """Copy with the tie metal of one unit erased, and the unit itself unless kept."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    unit = units_in_row(top)[column]
    span = unit.bbox()

    shapes = top.shapes(layout.layer(*MET1))
    ties = [shape for shape in shapes.each_overlapping(span)
            if shape.bbox().left >= span.left and shape.bbox().right <= span.right]
    assert ties, "no tie metal inside the unit's column"
    for shape in ties:
        shapes.erase(shape)
    if not keep_unit:
        unit.delete()
    layout.write(str(target))
    return target


def rotate(source, target):
    """Copy with the array placed one quarter turn round, as a row along y."""
    layout = db.Layout()
    layout.read(str(source))
    array = layout.top_cell()
    wrapper = layout.create_cell("turned")
    wrapper.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Trans.R90)))
    layout.write(str(target))
    return target


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("array"))


# ------------------------------------------------------------------------------
# Built array
# ------------------------------------------------------------------------------

def test_built_array_passes(built):
    code, lines = run(built)
    assert lines == ["dummies left = 2", "dummies right = 2", "units = 50",
                     "LAYOUT CHECK PASS"]
    assert code == 0


def test_built_array_fails_min_three(built):
    code, lines = run(built, "--min", "3")
    assert lines[:3] == ["dummies left = 2", "dummies right = 2", "units = 50"]
    assert lines[-1].startswith("LAYOUT CHECK FAIL: 2 dummies at the left end")
    assert "right end" in lines[-1]
    assert code == 1


@pytest.mark.parametrize("minimum, passes", [(3, True), (4, False)])
def test_three_dummies(tmp_path, minimum, passes):
    from kulver_gain.cells import GAIN_RESISTORS
    from kulver_gain.kit import load_kit

    array = dataclasses.replace(GAIN_RESISTORS, dummies=3)
    gds = array.layout(load_kit("sky130"), tmp_path / "probe").build(tmp_path)
    code, lines = run(gds, "--min", minimum)
    assert lines[:3] == ["dummies left = 3", "dummies right = 3", "units = 52"]
    assert (code == 0) == passes
    assert lines[-1].startswith("LAYOUT CHECK PASS" if passes else "LAYOUT CHECK FAIL")


def test_module_entry_point(built, tmp_path):
    command = [sys.executable, "-m", "kulver_gain.layout_check", "dummies"]
    good = subprocess.run(command + [str(built)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.splitlines()[-1] == "LAYOUT CHECK PASS"
    bad = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert bad.returncode == 1
    assert bad.stdout.splitlines()[-1].startswith("LAYOUT CHECK FAIL")


# ------------------------------------------------------------------------------
# Short ends
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column, left, right", [(0, 1, 2), (-1, 2, 1)],
                         ids=["left", "right"])
def test_removed_end_dummy_fails(built, tmp_path, column, left, right):
    gds = edit(built, tmp_path / "removed.gds", column, keep_unit=False)
    code, lines = run(gds)
    assert lines[:3] == [f"dummies left = {left}", f"dummies right = {right}",
                         "units = 49"]
    assert lines[-1].startswith("LAYOUT CHECK FAIL")
    assert code == 1


@pytest.mark.parametrize("column, left, right", [
    (0, 0, 2), (1, 1, 2), (-1, 2, 0), (-2, 2, 1),
], ids=["left-outer", "left-inner", "right-outer", "right-inner"])
def test_untied_end_dummy_fails(built, tmp_path, column, left, right):
    gds = edit(built, tmp_path / "untied.gds", column, keep_unit=True)
    code, lines = run(gds)
    assert lines[:3] == [f"dummies left = {left}", f"dummies right = {right}",
                         "units = 50"]
    assert lines[-1].startswith("LAYOUT CHECK FAIL")
    assert code == 1


@pytest.mark.parametrize("column, bottom, top", [(None, 2, 2), (0, 1, 2), (-1, 2, 1)],
                         ids=["whole", "bottom-short", "top-short"])
def test_row_along_y(built, tmp_path, column, bottom, top):
    source = built
    if column is not None:
        source = edit(built, tmp_path / "removed.gds", column, keep_unit=False)
    gds = rotate(source, tmp_path / "turned.gds")
    code, lines = run(gds)
    assert lines[:2] == [f"dummies bottom = {bottom}", f"dummies top = {top}"]
    assert (code == 0) == (column is None)


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    code, lines = run(tmp_path / "absent.gds")
    assert lines == [f"LAYOUT CHECK FAIL: no file {tmp_path / 'absent.gds'}"]
    assert code == 1


@pytest.mark.parametrize("kind", ["random", "text", "empty", "truncated",
                                  "header-then-random", "magic"])
def test_garbled_file_fails(built, tmp_path, kind):
    target = tmp_path / "garbled.gds"
    data = built.read_bytes()
    contents = {
        "random": os.urandom(4096),
        "text": b"resistor_array\nINN VOUT N0 B0 B1 B2 B3 B4 VSS\n",
        "empty": b"",
        "truncated": data[:len(data) // 2],
        "header-then-random": data[:4] + os.urandom(4096),
        "magic": (built.parent.parent / "mag" / "resistor_array.mag").read_bytes(),
    }
    target.write_bytes(contents[kind])
    code, lines = run(target)
    assert len(lines) == 1
    assert lines[0] in (f"LAYOUT CHECK FAIL: {target} is not a GDS file",
                        f"LAYOUT CHECK FAIL: {target} cannot be read") or \
        lines[0].startswith(f"LAYOUT CHECK FAIL: {target} cannot be read: ")
    assert code == 1


def test_wrong_cell_fails(built):
    code, lines = run(built, "--cell", "resistor_arrays")
    assert lines == [f"LAYOUT CHECK FAIL: {built} has no cell resistor_arrays"]
    assert code == 1


def test_two_top_cells_fail_without_name(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    layout.create_cell("spare")
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))
    code, lines = run(gds)
    assert lines[-1].startswith("LAYOUT CHECK FAIL") and "top cells" in lines[-1]
    assert code == 1
    code, lines = run(gds, "--cell", "resistor_array")
    assert code == 0


def test_no_resistors_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    units = units_in_row(top)
    cells = {unit.cell_index for unit in units}
    for unit in units:
        unit.delete()
    for index in cells:
        layout.delete_cell(index)
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    code, lines = run(gds)
    assert lines == ["LAYOUT CHECK FAIL: no resistor units in resistor_array"]
    assert code == 1


def test_resistor_with_three_contacts_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    poly = layout.layer(66, 20)
    body = units_in_row(top)[10].bbox(poly)
    # poly stub on the side of one body, outside the resistor marker
    top.shapes(poly).insert(db.Box(body.right, -500, body.right + 300, 500))
    gds = tmp_path / "stub.gds"
    layout.write(str(gds))
    code, lines = run(gds)
    assert lines[-1].startswith("LAYOUT CHECK FAIL: extraction of resistor_array")
    assert code == 1


def test_unit_off_the_row_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    unit = units_in_row(layout.top_cell())[10]
    unit.transform(db.Trans(0, 5000))
    gds = tmp_path / "off_row.gds"
    layout.write(str(gds))
    code, lines = run(gds)
    assert lines == ["LAYOUT CHECK FAIL: resistors of resistor_array are not in one row"]
    assert code == 1
