#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# deps.sh     install or find the tools of the project
# ------------------------------------------------------------------------------
set -euo pipefail

python=${PYTHON:-python3}
apt_get=${APT_GET:-apt-get}
ngspice=${NGSPICE:-ngspice}
signoff=${SIGNOFF:-signoff}
pdk_root=${PDK_ROOT:-/opt/pdk}

fail() {
    echo "deps: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Debian packages
# ------------------------------------------------------------------------------

# command and the package that holds it
debian=(make:make g++:g++ verilator:verilator iverilog:iverilog vvp:iverilog)

wanted=()
for pair in "${debian[@]}"; do
    command -v "${pair%%:*}" >/dev/null && continue
    package=${pair##*:}
    [[ " ${wanted[*]} " == *" $package "* ]] || wanted+=("$package")
done
if [ ${#wanted[@]} -gt 0 ]; then
    echo "deps: installing ${wanted[*]} from Debian"
    "$apt_get" update -qq || fail "apt-get update failed"
    DEBIAN_FRONTEND=noninteractive "$apt_get" install -y -qq "${wanted[@]}" \
        || fail "apt-get could not install ${wanted[*]}"
fi
for pair in "${debian[@]}"; do
    command -v "${pair%%:*}" >/dev/null || fail "${pair%%:*} is not installed"
done

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

command -v "$python" >/dev/null || fail "$python is not installed"

# module to import and the PyPI package that holds it
modules=(klayout.db:klayout numpy:numpy pytest:pytest)

# one interpreter for all imports, because each start costs a few tenths
absent() {
    "$python" -c '
import importlib, sys
for pair in sys.argv[1:]:
    module, package = pair.split(":")
    try:
        importlib.import_module(module)
    except ImportError:
        print(package)
' "${modules[@]}"
}

list=$(absent) || fail "$python could not look for its modules"
if [ -n "$list" ]; then
    echo "deps: installing" $list "from PyPI"
    PIP_ROOT_USER_ACTION=ignore "$python" -m pip install -q --disable-pip-version-check \
        $list || fail "pip could not install" $list
    list=$(absent) || fail "$python could not look for its modules"
    [ -z "$list" ] || fail "Python package not installed:" $list
fi

# ------------------------------------------------------------------------------
# Tools that no registry here holds
# ------------------------------------------------------------------------------

for tool in magic netgen "$ngspice" "$signoff"; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
for file in libs.tech/magic/sky130A.magicrc libs.tech/combined/sky130.lib.spice; do
    [ -f "$pdk_root/sky130A/$file" ] \
        || fail "PDK sky130A is not installed, $pdk_root/sky130A/$file is missing"
done
