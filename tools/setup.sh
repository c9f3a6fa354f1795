#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools and PDK.
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch coreutils > /dev/null
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

missing=0
for tool in ngspice iverilog vvp yosys sta signoff; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool"; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "missing PDK: \$PDK_ROOT/sky130A"; missing=1; }
exit "$missing"
