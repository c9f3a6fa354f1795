#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools and PDK.
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch coreutils > /dev/null

# PYTHON PACKAGES
# Debian's own interpreter refuses pip installs into it (externally managed), so it takes the
# packages from apt. Any other python3 on the path, such as a pyenv one, takes them from pip.
if ! python3 -c "import numpy, pytest" 2> /dev/null; then
    if [ "$(command -v python3)" = /usr/bin/python3 ]; then
        apt-get install -y -qq python3-numpy python3-pytest > /dev/null
    else
        python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
    fi
fi

# KLayout's Python module draws the DAC array. Debian packages no module for it, so it comes
# from pip in either case.
if ! python3 -c "import klayout.db" 2> /dev/null; then
    python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore --break-system-packages klayout
fi

# matplotlib draws the datasheet's plots (doc/make_plots.py).
if ! python3 -c "import matplotlib" 2> /dev/null; then
    python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore --break-system-packages matplotlib
fi

# CHECKS
missing=0
for tool in ngspice iverilog vvp yosys sta openroad magic netgen klayout signoff; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool"; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "missing PDK: \$PDK_ROOT/sky130A"; missing=1; }
python3 -c "import numpy, pytest, klayout.db, matplotlib" 2> /dev/null || { echo "missing Python packages: numpy, pytest, klayout, matplotlib"; missing=1; }

# The stamp lets make run this script once on a fresh clone.
if [ "$missing" = 0 ]; then
    mkdir -p build
    touch build/setup.stamp
fi
exit "$missing"
