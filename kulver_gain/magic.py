# ------------------------------------------------------------------------------
# magic.py     Magic Tcl writer and batch runner
# ------------------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, Rect


class MagicError(RuntimeError):
    pass


# a cell's files wait in build/partial/CELL until all of them are written
PARTIAL = "partial"
HELD    = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


ORIENTATIONS = {"N": "0", "R90": "90", "R180": "180", "R270": "270",
                "MX": "v", "MY": "h"}


def _internal(value_nm):
    # magscale 1 2 in sky130A gives an internal unit of 5 nm
    if value_nm % GRID_NM:
        raise MagicError(f"{value_nm} nm is off the grid")
    return value_nm // GRID_NM


def _box(rect):
    return "box {} {} {} {}".format(*(_internal(v) for v in
                                      (rect.x0, rect.y0, rect.x1, rect.y1)))


# placed point of a child point for each orientation
TRANSFORMS = {"N": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def placed(rect, x, y, orientation):
    """A child's rectangle where the child stands at x, y in orientation."""
    sx, sy = TRANSFORMS[orientation]
    xs = sorted((sx * rect.x0 + x, sx * rect.x1 + x))
    ys = sorted((sy * rect.y0 + y, sy * rect.y1 + y))
    return Rect(xs[0], ys[0], xs[1], ys[1])


def _words(params):
    return " ".join(f"{key} {value}" for key, value in params.items())


class Layout:
    """Tcl for one Magic cell: device generators, paint, ports."""

    def __init__(self, name, kit):
        self.name = name
        self.kit = kit
        self.body = []
        self.ports = []
        self.pins = {}
        self.instances = []
        self._generated = {}

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def paint(self, layer, rect):
        self.body.append(f"{_box(rect)}\npaint {layer}")

    def call(self, proc, rect):
        """Run one of the kit's drawing procedures on a box."""
        self.body.append(f"{_box(rect)}\n{proc}")

    def device(self, instance, device, params, x, y, orientation="N"):
        """Place a kit device from Magic's generator with its origin at x, y."""
        if orientation not in ORIENTATIONS:
            raise MagicError(f"unknown orientation '{orientation}'")
        key = (device, tuple(sorted(params.items())))
        if key not in self._generated:
            index = len(self._generated)
            self._generated[key] = f"gen{index}"
            # Magic names a generated cell by a 30-bit hash of its parameters,
            # and different sizes can get the same name (nfet 5/1 with two
            # fingers and 1/1 with one), so each is renamed after its parent.
            self.body.append(
                "box 0 0 0 0\n"
                f"magic::gencell sky130::{device} __gen{index} {_words(params)}\n"
                f"cellname rename [instance list celldef __gen{index}] "
                f"{self.name}_gen{index}\n"
                f"set gen{index} [instance list celldef __gen{index}]\n"
                f"select cell __gen{index}\ndelete")
        variable = self._generated[key]
        self.body.append(
            f"getcell ${variable} {ORIENTATIONS[orientation]} child 0 0 "
            f"parent {_internal(x)} {_internal(y)}\nidentify {instance}")
        self.instances.append(instance)

    def instance(self, name, child, bbox, x, y, orientation="N"):
        """Place a cell of our own with its origin at x, y. child is the
        cell's Layout, bbox its outline in its own coordinates."""
        if orientation not in TRANSFORMS:
            raise MagicError(f"{self.name}: orientation '{orientation}' of {name} is "
                             f"not one of {' '.join(TRANSFORMS)}")
        if name in self.instances:
            raise MagicError(f"{self.name}: instance {name} twice")
        self.body.append(
            f"getcell {child.name} {ORIENTATIONS[orientation]} child 0 0 "
            f"parent {_internal(x)} {_internal(y)}\nidentify {name}")
        self.instances.append(name)

        def place(rect):
            return placed(rect, x, y, orientation)

        pins = {net: [(layer, place(rect)) for layer, rect in shapes]
                for net, shapes in child.pins.items()}
        return Placement(name, child.name, place(bbox), pins, place)

    def port(self, net, layer, rect):
        """Label a port on a shape drawn in this cell."""
        self.label(net, layer, rect)
        self.body.append(f"port make {len(self.ports) + 1}")
        self.ports.append(net)
        self.pins.setdefault(net, []).append((layer, rect))

    def label(self, net, layer, rect):
        """Name an inner net on a shape drawn in this cell, without a port."""
        self.paint(layer, rect)
        self.body.append(f"{_box(rect)}\nlabel {net} FreeSans 0.2um 0 0 0 c {layer}")

    # ------------------------------------------------------------------
    # Script
    # ------------------------------------------------------------------

    def script(self, mag_dir, stage):
        lines = [
            "snap internal",
            "tech unlock *",
            f"addpath {mag_dir}",
            "drc off",
            # a new cell in memory, so that an older .mag of the same name on
            # the path is neither loaded nor drawn over
            f"cellname create {self.name}",
            f"load {self.name} -silent",
        ]
        lines.extend(self.body)
        lines.extend([
            "select clear",
            f"load {self.name}",
            "drc on",
            f"cd {stage}",
            f"save {self.name}",
            # only this cell and its generated devices: a child's .mag saved
            # again here loses its half-grid coordinates
            "writeall force " + " ".join([self.name] + [f"{self.name}_{tag}" for tag in
                                                       self._generated.values()]),
            f"gds write {stage}/{self.name}.gds",
            "quit -noprompt",
        ])
        return "\n".join(lines) + "\n"

    def build(self, build_dir, files=None):
        """Run Magic on this cell and return its GDS under build_dir.

        files maps paths under build_dir to texts that belong with the
        layout, such as its schematic. Every file is written to a stage
        folder first and moved into place only when all are there. Cells
        placed here are read from build_dir/mag.
        """
        build_dir = Path(build_dir).resolve()
        stage = build_dir / PARTIAL / self.name
        shutil.rmtree(stage, ignore_errors=True)
        stage.mkdir(parents=True)
        try:
            moves = []
            for path, text in (files or {}).items():
                staged = stage / "files" / path
                staged.parent.mkdir(parents=True, exist_ok=True)
                staged.write_text(text)
                moves.append((staged, build_dir / path))
            commit(self._run(build_dir, stage) + moves)
        except Exception:
            # the script and log stay for the error message to point at
            for path in sorted(stage.rglob("*"), reverse=True):
                if path.is_dir():
                    path.rmdir()
                elif path.suffix not in (".tcl", ".log"):
                    path.unlink()
            _remove_if_empty(stage)
            _remove_if_empty(stage.parent)
            raise
        except BaseException:
            shutil.rmtree(stage, ignore_errors=True)
            _remove_if_empty(stage.parent)
            raise
        shutil.rmtree(stage)
        _remove_if_empty(stage.parent)
        return build_dir / "gds" / f"{self.name}.gds"

    def _run(self, build_dir, stage):
        """Magic's files of this cell in stage, as (staged, final) pairs."""
        mag_dir = build_dir / "mag"
        mag_dir.mkdir(parents=True, exist_ok=True)
        script = stage / f"{self.name}.tcl"
        script.write_text(self.script(mag_dir, stage))
        log = run_magic(self.kit, script, stage)

        saved = [stage / f"{cell}.mag" for cell in
                 [self.name] + [f"{self.name}_{tag}" for tag in self._generated.values()]]
        gds = stage / f"{self.name}.gds"
        for path in saved + [gds]:
            if not path.is_file():
                raise MagicError(f"Magic wrote no {path.name} for {self.name}\nlog: {log}")
        moves = [(path, mag_dir / path.name) for path in saved]
        moves.append((gds, build_dir / "gds" / gds.name))
        moves += [(path, build_dir / "tcl" / path.name) for path in (script, log)]
        return moves


def _remove_if_empty(folder):
    try:
        folder.rmdir()
    except OSError:
        pass            # not empty, for example another cell's stage


def commit(moves):
    """Move every (staged, final) pair with the stop signals held back, so
    that an interrupt lands before or after the whole set.

    Python handles signals in the main thread only, so a handler there holds
    them (a blocked signal mask would not, because another thread can take a
    signal sent to the process). Elsewhere the moves are not guarded.
    """
    for _, target in moves:
        target.parent.mkdir(parents=True, exist_ok=True)
    held = []
    previous = {}
    if threading.current_thread() is threading.main_thread():
        for number in HELD:
            previous[number] = signal.signal(number, lambda number, _: held.append(number))
    try:
        for source, target in moves:
            os.replace(source, target)
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        if held:
            signal.raise_signal(held[0])


@dataclass(frozen=True)
class Placement:
    """A placed cell: its outline and pins in the parent's coordinates."""
    name: str
    cell: str
    bbox: Rect
    pins: dict
    place: object          # child rectangle to parent rectangle

    def pin(self, port):
        shapes = self.pins.get(port, [])
        if len(shapes) != 1:
            raise MagicError(f"{self.name}: expected one pin {port}, found {len(shapes)}")
        return shapes[0]


def run_magic(kit, script, cwd, timeout=600):
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc),
               str(script)]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            timeout=timeout)
    log = Path(cwd) / (Path(script).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith(("Error", "error", "Can't", "Unknown"))
                or "invalid command" in line]
    # Magic starts with an empty (UNNAMED) cell that writeall cannot save
    problems = [line for line in problems if "(UNNAMED)" not in line]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or f"exit {result.returncode}"
        raise MagicError(f"Magic failed on {script}:\n{detail}\nlog: {log}")
    return log
