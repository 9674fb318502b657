#!/usr/bin/env bash
set -euo pipefail

# SYSTEM PACKAGES
packages=()
for tool in make g++ patch python3; do
    command -v "$tool" >/dev/null || packages+=("$tool")
done
# Icarus runs the real-number model and the reset test
command -v iverilog >/dev/null && command -v vvp >/dev/null || packages+=(iverilog)
if [ ${#packages[@]} -gt 0 ]; then
    echo "setup: installing ${packages[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends \
        "${packages[@]}" >/dev/null
fi

# PYTHON PACKAGES
missing=$(python3 -c "import importlib.util
print(*[name for name in ('numpy', 'pytest', 'matplotlib') if importlib.util.find_spec(name) is None])")
read -r -a modules <<< "$missing"
if [ ${#modules[@]} -gt 0 ]; then
    echo "setup: installing ${modules[*]}"
    # Debian's own Python refuses pip (PEP 668), so there the modules come from apt.
    if python3 -c "import os, sys, sysconfig
sys.exit(not os.path.exists(os.path.join(sysconfig.get_path('stdlib'), 'EXTERNALLY-MANAGED')))"; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends \
            "${modules[@]/#/python3-}" >/dev/null
    else
        python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
            "${modules[@]}"
    fi
fi

# LAYOUT SCRIPT
# The cascade is drawn by klayout.db in $PYTHON_EXE, or in python3 where that is unset.
layout_python=${PYTHON_EXE:-python3}
if ! "$layout_python" -c "import klayout.db" 2>/dev/null; then
    echo "setup: installing klayout for $layout_python"
    "$layout_python" -m pip install --quiet --disable-pip-version-check --root-user-action=ignore klayout
fi

# TOOLS THAT COME WITH THE MACHINE
# ngspice with XSPICE and vlnggen, Verilator, Yosys with slang, OpenROAD and its flow, signoff
# and the PDK are not Debian packages here.
absent=()
for tool in ngspice verilator yosys openroad signoff; do
    command -v "$tool" >/dev/null || absent+=("$tool")
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || absent+=("sky130A under \$PDK_ROOT")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || absent+=("OpenROAD-flow-scripts under \$FLOW_HOME")
if [ ${#absent[@]} -gt 0 ]; then
    echo "setup: not installed, and not installable from a registry: ${absent[*]}" >&2
    exit 1
fi
