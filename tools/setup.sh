#!/usr/bin/env bash
# Install what the build and the tests use on a fresh machine
set -euo pipefail
cd "$(dirname "$0")/.."

if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends make patch >/dev/null
fi
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

missing=0
for tool in make patch xschem yosys ngspice magic netgen signoff iverilog vvp openroad klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; missing=1; }
done
if [ -z "${PDK_ROOT:-}" ]; then
    echo "setup: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; missing=1
elif [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under PDK_ROOT ($PDK_ROOT)"; missing=1
fi
[ -f "${FLOW_HOME:-}/platforms/ihp-sg13g2/config.mk" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts"; missing=1; }
exit $missing
