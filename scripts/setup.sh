#!/usr/bin/env bash
# Installs what joulescale-datasheets needs on a Debian machine.  The EDA
# tools (ngspice 45, OpenSTA, Yosys, Icarus) and sky130A are expected on the
# machine already (see README); this checks for them and says what is missing.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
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
# The plot script needs matplotlib in the python3 on PATH, the one make and
# `joulescale datasheet` run.  A python3 that reads Debian's packages (Debian's
# own, PEP 668: pip may not install into it) gets python3-matplotlib by apt;
# another (a virtual environment, pyenv) gets scripts/requirements.txt by pip.
plot_route=""
if ! command -v python3 >/dev/null; then
  need_apt+=(python3 python3-matplotlib); plot_route=apt
elif ! python3 "$here/plot.py" --check >/dev/null 2>&1; then
  if python3 -c 'import sys; sys.exit("/usr/lib/python3/dist-packages" not in sys.path)'; then
    need_apt+=(python3-matplotlib); plot_route=apt
  else
    plot_route=pip
  fi
fi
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
if [ "$plot_route" = pip ]; then
  log=$(mktemp)
  if ! python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore \
       -r "$here/requirements.txt" >"$log" 2>&1; then
    cat "$log" >&2; rm -f "$log"
    echo "setup: pip could not install matplotlib (scripts/requirements.txt) into $(command -v python3)" >&2
    exit 1
  fi
  rm -f "$log"
  echo "setup: installed matplotlib (pip, scripts/requirements.txt)"
fi
# Whichever route installed it, the plot script must now draw: a plot that cannot be drawn is an error.
if [ -n "$plot_route" ] && ! python3 "$here/plot.py" --check; then
  echo "setup: matplotlib still cannot be imported by $(command -v python3) after installing it ($plot_route)" >&2
  exit 1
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
