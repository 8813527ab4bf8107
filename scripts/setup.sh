#!/usr/bin/env bash
# Installs what joulescale-datasheets needs on a Debian machine.  The EDA
# tools (ngspice 45, OpenSTA, Yosys, Icarus) and sky130A are expected on the
# machine already (see README); this checks for them and says what is missing.
set -euo pipefail
need_apt=()
command -v cmake >/dev/null || need_apt+=(cmake)
command -v g++ >/dev/null || need_apt+=(g++)
[ -f /usr/include/eigen3/Eigen/Dense ] || need_apt+=(libeigen3-dev)
[ -f /usr/include/gtest/gtest.h ] || need_apt+=(libgtest-dev)
command -v tclsh >/dev/null || need_apt+=(tcl)
if [ ${#need_apt[@]} -gt 0 ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO=sudo
  $SUDO apt-get update -qq
  $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
if ! python3 -c 'import matplotlib' 2>/dev/null; then
  python3 -m pip install -q -r scripts/requirements.txt || echo "setup: matplotlib not installed; plots will be skipped" >&2
fi
missing=0
for tool in ngspice sta yosys iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not on PATH" >&2; missing=1; }
done
pdk="${PDK_ROOT:-/opt/pdk}"
[ -d "$pdk/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT=$pdk" >&2; missing=1; }
exit $missing
