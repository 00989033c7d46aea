# ------------------------------------------------------------------------------
# test_deps.py     tool set-up with stand-in commands
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "deps.sh"
BASH = shutil.which("bash")
CHMOD = shutil.which("chmod")

DEBIAN = ("make", "g++", "verilator", "iverilog", "vvp")
OTHERS = ("magic", "netgen", "ngspice", "signoff")


class Machine:
    """A PATH of stand-in commands, a kit folder and a Python that can hide
    modules until the stand-in pip has run."""

    def __init__(self, folder):
        self.folder = folder
        self.bin = folder / "bin"
        self.bin.mkdir()
        self.log = folder / "calls.log"
        self.log.touch()
        self.pdk = folder / "pdk"
        for name in ("libs.tech/magic/sky130A.magicrc", "libs.tech/combined/sky130.lib.spice"):
            path = self.pdk / "sky130A" / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
        self.hidden = folder / "hidden"
        self.hidden.mkdir()
        for name in DEBIAN + OTHERS:
            self.command(name)
        self.apt("exit 0\n")
        self.python(pip_installs=True)

    def command(self, name, body="exit 0\n"):
        path = self.bin / name
        path.write_text(f"#!{BASH}\n{body}")
        path.chmod(0o755)

    def apt(self, body):
        self.command("apt-get", f'echo "apt-get $*" >> {self.log}\n{body}')

    def hide(self, module):
        (self.hidden / f"{module}.py").write_text("raise ImportError('hidden')\n")

    def python(self, pip_installs=True, look_fails=False):
        installed = self.folder / "pip-ran"
        install = f": > {installed}\n" if pip_installs else ""
        look = "exit 3\n" if look_fails else ""
        self.command("python3", f"""if [ "$1" = -m ] && [ "$2" = pip ]; then
    echo "python3 $*" >> {self.log}
    {install}exit 0
fi
{look}if [ -f {installed} ]; then exec {sys.executable} "$@"; fi
PYTHONPATH={self.hidden} exec {sys.executable} "$@"
""")

    def run(self):
        environment = {"PATH": str(self.bin), "HOME": str(self.folder),
                       "PDK_ROOT": str(self.pdk), "PYTHON": str(self.bin / "python3"),
                       "APT_GET": "apt-get"}
        return subprocess.run([BASH, str(SCRIPT)], env=environment, capture_output=True,
                              text=True, timeout=120)

    def calls(self):
        return self.log.read_text().splitlines()


@pytest.fixture
def machine(tmp_path):
    return Machine(tmp_path)


# ------------------------------------------------------------------------------
# Nothing missing
# ------------------------------------------------------------------------------

def test_complete_machine_installs_nothing(machine):
    result = machine.run()
    assert result.returncode == 0, result.stderr
    assert result.stdout == result.stderr == ""
    assert machine.calls() == []


def test_make_deps_passes_here_with_an_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = subprocess.run(["make", "-s", "deps"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "HOME": str(home)})
    assert result.returncode == 0, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Debian packages
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing, package", [("verilator", "verilator"),
                                              ("vvp", "iverilog"), ("make", "make")])
def test_missing_command_is_installed_from_debian(machine, missing, package):
    (machine.bin / missing).unlink()
    machine.apt(f'[ "$1" = install ] && printf "#!/bin/sh\\n" > {machine.bin / missing} '
                f'&& {CHMOD} +x {machine.bin / missing}\nexit 0\n')
    result = machine.run()
    assert result.returncode == 0, result.stderr
    assert machine.calls() == ["apt-get update -qq", f"apt-get install -y -qq {package}"]


def test_package_of_two_commands_is_asked_for_once(machine):
    for name in ("iverilog", "vvp", "g++"):
        (machine.bin / name).unlink()
    machine.run()
    assert machine.calls()[-1] == "apt-get install -y -qq g++ iverilog"


def test_failed_apt_install_fails(machine):
    (machine.bin / "verilator").unlink()
    machine.apt('[ "$1" = install ] && exit 100\nexit 0\n')
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr == "deps: apt-get could not install verilator\n"


def test_command_still_missing_after_apt_fails(machine):
    (machine.bin / "iverilog").unlink()
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr == "deps: iverilog is not installed\n"


# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("modules, packages", [(["pytest"], "pytest"),
                                               (["numpy", "klayout"], "klayout numpy")])
def test_missing_module_is_installed_from_pypi(machine, modules, packages):
    for module in modules:
        machine.hide(module)
    result = machine.run()
    assert result.returncode == 0, result.stderr
    assert machine.calls() == [f"python3 -m pip install -q --disable-pip-version-check "
                               f"{packages}"]


def test_module_still_missing_after_pip_fails(machine):
    machine.hide("numpy")
    machine.python(pip_installs=False)
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr == "deps: Python package not installed: numpy\n"


def test_python_that_cannot_look_fails(machine):
    machine.python(look_fails=True)
    result = machine.run()
    assert result.returncode == 1
    assert "could not look for its modules" in result.stderr


def test_missing_python_fails(machine):
    (machine.bin / "python3").unlink()
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr == f"deps: {machine.bin / 'python3'} is not installed\n"


# ------------------------------------------------------------------------------
# Tools that are not installed here
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tool", OTHERS)
def test_missing_tool_is_named(machine, tool):
    (machine.bin / tool).unlink()
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr == f"deps: {tool} is not installed\n"
    assert machine.calls() == []


@pytest.mark.parametrize("name", ["libs.tech/magic/sky130A.magicrc",
                                  "libs.tech/combined/sky130.lib.spice"])
def test_missing_kit_file_is_named(machine, name):
    (machine.pdk / "sky130A" / name).unlink()
    result = machine.run()
    assert result.returncode == 1
    assert result.stderr.startswith("deps: PDK sky130A is not installed")
    assert name in result.stderr and result.stderr.count("\n") == 1
