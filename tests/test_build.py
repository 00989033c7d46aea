# ------------------------------------------------------------------------------
# test_build.py     staged cell builds and the command line
# ------------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from kulver_gain import __main__ as cli
from kulver_gain import magic
from kulver_gain.geometry import Rect
from kulver_gain.kit import load_kit
from kulver_gain.magic import Layout, MagicError
from kulver_gain.primitives.input_pair import InputPair, InputPairError

ROOT = Path(__file__).resolve().parents[1]

OLD = {"cells/cell.spice": "old spice\n", "gds/cell.gds": "old gds\n",
       "mag/cell.mag": "old mag\n"}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def old_pair(out):
    for path, text in OLD.items():
        (out / path).parent.mkdir(parents=True, exist_ok=True)
        (out / path).write_text(text)


def contents(out):
    """Every file under out, with its text."""
    return {str(path.relative_to(out)): path.read_text() for path in sorted(out.rglob("*"))
            if path.is_file()}


def fake_magic(stop=None, gds=True):
    """A stand-in for run_magic that writes the .mag, raises stop if given,
    then writes the GDS."""
    def run(kit, script, cwd, timeout=600):
        cwd, name = Path(cwd), Path(script).stem
        log = cwd / f"{name}.log"
        log.write_text("fake Magic\n")
        (cwd / f"{name}.mag").write_text("new mag\n")
        if stop is not None:
            raise stop
        if gds:
            (cwd / f"{name}.gds").write_text("new gds\n")
        return log
    return run


def build_cell(kit, out):
    return Layout("cell", kit).build(out, {"cells/cell.spice": "new spice\n"})


# ------------------------------------------------------------------------------
# Staged build with a stand-in for Magic
# ------------------------------------------------------------------------------

def test_complete_build_moves_every_file_into_place(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "run_magic", fake_magic())
    old_pair(tmp_path)
    assert build_cell(kit, tmp_path) == tmp_path.resolve() / "gds" / "cell.gds"
    found = contents(tmp_path)
    assert found.pop("tcl/cell.tcl").startswith("snap internal")
    assert found == {"cells/cell.spice": "new spice\n", "gds/cell.gds": "new gds\n",
                     "mag/cell.mag": "new mag\n", "tcl/cell.log": "fake Magic\n"}
    assert not (tmp_path / "partial").exists()


@pytest.mark.parametrize("with_old", [True, False], ids=["old pair", "first build"])
def test_interrupt_in_magic_leaves_no_new_file(kit, tmp_path, monkeypatch, with_old):
    monkeypatch.setattr(magic, "run_magic", fake_magic(stop=KeyboardInterrupt()))
    if with_old:
        old_pair(tmp_path)
    with pytest.raises(KeyboardInterrupt):
        build_cell(kit, tmp_path)
    assert contents(tmp_path) == (OLD if with_old else {})
    assert not (tmp_path / "partial").exists()


def test_magic_error_keeps_old_pair_and_the_log(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "run_magic", fake_magic(stop=MagicError("Magic failed")))
    old_pair(tmp_path)
    with pytest.raises(MagicError, match="Magic failed"):
        build_cell(kit, tmp_path)
    found = contents(tmp_path)
    assert sorted(found) == sorted(list(OLD) + ["partial/cell/cell.log",
                                                "partial/cell/cell.tcl"])
    assert {path: found[path] for path in OLD} == OLD


def test_missing_gds_fails_and_keeps_old_pair(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "run_magic", fake_magic(gds=False))
    old_pair(tmp_path)
    with pytest.raises(MagicError, match="Magic wrote no cell.gds for cell"):
        build_cell(kit, tmp_path)
    assert {path: text for path, text in contents(tmp_path).items()
            if not path.startswith("partial/")} == OLD


def test_stale_stage_is_cleared(kit, tmp_path, monkeypatch):
    stale = tmp_path / "partial" / "cell" / "cell.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    monkeypatch.setattr(magic, "run_magic", fake_magic(gds=False))
    with pytest.raises(MagicError, match="no cell.gds"):
        build_cell(kit, tmp_path)


class Stopped(Exception):
    pass


def stop(number, frame):
    raise Stopped(number)


def interrupting_replace(monkeypatch, number):
    """os.replace in magic that sends number to this process after the first move."""
    replace = os.replace
    moved = []

    def replace_then_signal(source, target):
        replace(source, target)
        moved.append(target)
        if len(moved) == 1:
            os.kill(os.getpid(), number)

    monkeypatch.setattr(magic.os, "replace", replace_then_signal)
    return moved


@pytest.mark.parametrize("other_thread", [False, True], ids=["alone", "with a thread"])
def test_interrupt_during_the_moves_lands_after_them(kit, tmp_path, monkeypatch,
                                                     other_thread):
    monkeypatch.setattr(magic, "run_magic", fake_magic())
    old_pair(tmp_path)
    moved = interrupting_replace(monkeypatch, signal.SIGINT)
    done = threading.Event()
    waiting = threading.Thread(target=done.wait)
    if other_thread:
        waiting.start()

    # A job started in the background of a script inherits SIGINT ignored, and
    # Python then leaves it so, so the test sets the usual handler itself.
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        with pytest.raises(KeyboardInterrupt):
            build_cell(kit, tmp_path)
    finally:
        done.set()
        signal.signal(signal.SIGINT, previous)
    assert len(moved) == 5
    found = contents(tmp_path)
    assert found["cells/cell.spice"] == "new spice\n"
    assert found["gds/cell.gds"] == "new gds\n"
    assert found["mag/cell.mag"] == "new mag\n"


def test_ignored_interrupt_stays_ignored(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "run_magic", fake_magic())
    old_pair(tmp_path)
    moved = interrupting_replace(monkeypatch, signal.SIGINT)
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        build_cell(kit, tmp_path)
        assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)
    assert len(moved) == 5
    found = contents(tmp_path)
    assert found["cells/cell.spice"] == "new spice\n"
    assert found["gds/cell.gds"] == "new gds\n"


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP])
def test_held_signal_reaches_its_own_handler_after_the_moves(tmp_path, monkeypatch, number):
    moves = [(tmp_path / f"{index}.new", tmp_path / "out" / f"{index}") for index in range(3)]
    for source, _ in moves:
        source.write_text("new\n")
    moved = interrupting_replace(monkeypatch, number)
    previous = signal.signal(number, stop)
    try:
        with pytest.raises(Stopped):
            magic.commit(moves)
        assert signal.getsignal(number) is stop
    finally:
        signal.signal(number, previous)
    assert len(moved) == 3
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["0", "1", "2"]


def test_failed_schematic_layout_pair_through_the_build(kit, tmp_path, monkeypatch):
    # the schematic is made and only then does the layout build stop
    made = []

    def cell(kit, probe_dir):
        made.append("schematic")
        return Layout("cell", kit), SimpleNamespace(text=lambda: ".subckt cell\n.ends\n")

    monkeypatch.setattr(cli, "_cells", lambda: SimpleNamespace(
        CELLS={"cell": cell}, NEEDS={}, HEADER="* {name}\n"))
    monkeypatch.setattr(magic, "run_magic", fake_magic(stop=KeyboardInterrupt()))
    with pytest.raises(KeyboardInterrupt):
        cli.build(["cell"], tmp_path, "sky130")
    assert made == ["schematic"]
    assert contents(tmp_path) == {}


# ------------------------------------------------------------------------------
# Staged build with Magic
# ------------------------------------------------------------------------------

def test_magic_failure_keeps_old_pair(kit, tmp_path):
    old_pair(tmp_path)
    layout = Layout("cell", kit)
    layout.paint("metal1", Rect(0, 0, 1000, 1000))
    layout.body.append("nosuchcommand")
    with pytest.raises(MagicError, match="invalid command"):
        layout.build(tmp_path, {"cells/cell.spice": "new spice\n"})
    assert {path: text for path, text in contents(tmp_path).items()
            if not path.startswith("partial/")} == OLD
    assert sorted(path.name for path in (tmp_path / "partial" / "cell").iterdir()) == \
        ["cell.log", "cell.tcl"]


def test_older_mag_of_the_cell_is_not_drawn_over(kit, tmp_path):
    layout = Layout("cell", kit)
    layout.paint("metal1", Rect(0, 0, 1000, 1000))
    layout.build(tmp_path)
    mag = tmp_path / "mag" / "cell.mag"
    text = mag.read_text()
    assert "metal1" in text and "metal5" not in text
    mag.write_text(text.replace("<< end >>", "<< metal5 >>\nrect 0 0 500 500\n<< end >>"))
    layout.build(tmp_path)
    assert "metal5" not in mag.read_text()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*args, **environment):
    return subprocess.run([sys.executable, "-m", "kulver_gain", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env={**os.environ, **environment})


def test_unknown_kit_is_one_line(tmp_path):
    result = run_cli("build", "guard_ring", "--kit", "nokit", "--out", str(tmp_path))
    assert result.returncode == 2
    assert result.stderr == "kulver_gain: unknown kit 'nokit' (known: sky130)\n"
    assert not any(tmp_path.iterdir())


def test_missing_kit_files_are_one_line(tmp_path):
    result = run_cli("build", "guard_ring", "--out", str(tmp_path / "out"),
                     PDK_ROOT=str(tmp_path))
    assert result.returncode == 1
    assert result.stderr.startswith("kulver_gain: kit sky130: Magic rc file missing")
    assert result.stderr.count("\n") == 1


def test_unknown_cell_is_a_usage_error(tmp_path):
    result = run_cli("build", "nocell", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "unknown cell: nocell" in result.stderr and "Traceback" not in result.stderr


def test_bad_parameter_is_one_line(monkeypatch, capsys):
    def cells():
        InputPair("input_pair", finger_width="5.0")

    monkeypatch.setattr(cli, "_cells", cells)
    assert cli.main(["build"]) == 1
    assert capsys.readouterr().err == \
        "kulver_gain: input_pair: finger_width must be a positive number, not '5.0'\n"


def test_bad_parameter_raises_the_primitive_error():
    with pytest.raises(InputPairError):
        InputPair("input_pair", fingers=-32)


def test_interrupt_is_one_line(monkeypatch, capsys):
    def stop(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "build", stop)
    assert cli.main(["build", "guard_ring"]) == 130
    assert capsys.readouterr().err == "kulver_gain: interrupted\n"
