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
# The planted-fault tests patch and build copies of the tree (tests/unit/faults):
# patch applies the fault, git lists the tree, ccache reuses the unchanged objects.
command -v patch >/dev/null || need_apt+=(patch)
command -v git >/dev/null || need_apt+=(git)
command -v ccache >/dev/null || need_apt+=(ccache)
if [ ${#need_apt[@]} -gt 0 ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO=sudo
  log=$(mktemp)
  if ! { $SUDO apt-get update -qq && \
         $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"; } >"$log" 2>&1; then
    cat "$log" >&2
    echo "setup: apt-get could not install ${need_apt[*]}" >&2
    exit 1
  fi
  rm -f "$log"
  echo "setup: installed ${need_apt[*]} (apt)"
fi
if ! python3 -c 'import matplotlib' 2>/dev/null; then
  if python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore \
       -r scripts/requirements.txt >/dev/null 2>&1; then
    echo "setup: installed matplotlib (pip)"
  else
    echo "setup: matplotlib not installed; plots will be skipped" >&2
  fi
fi
missing=0
for tool in ngspice sta yosys iverilog vvp magic netgen tclsh; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not on PATH" >&2; missing=1; }
done
# The decks and the run cache are written for ngspice 45.
if command -v ngspice >/dev/null; then
  found=$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9][0-9]*' | head -1 || true)
  if [ "$found" != "ngspice-45" ]; then
    echo "setup: ngspice 45 required, found '${found:-no version}' ($(command -v ngspice))" >&2
    missing=1
  fi
fi
pdk="${PDK_ROOT:-/opt/pdk}"
[ -d "$pdk/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT=$pdk" >&2; missing=1; }
[ $missing -eq 0 ] && echo "setup: tools and sky130A present ($(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1), PDK_ROOT=$pdk)"
exit $missing
