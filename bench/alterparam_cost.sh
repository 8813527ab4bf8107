#!/bin/bash
# Cost of one `alterparam` + `reset` in an ngspice session that has loaded
# combined/sky130.lib.spice: CPU time (user + system) of
# decks/bench_alterparam.sp with 200 resets minus the time with none, divided
# by 200 (median of 3 runs each).  CPU time, not wall time: on a shared
# machine the wall time of one ngspice varies by 2x between runs.
# Usage: bench/alterparam_cost.sh [WORKDIR]   (PDK_ROOT defaults to /opt/pdk)
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-/tmp/js-bench-alterparam}
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$work"
cp "$root/decks/spiceinit" "$work/.spiceinit"
TIMEFORMAT=%U+%S
run() {   # $1 resets -> median CPU seconds of 3 runs
  sed -e "s|{{MODEL_LIB}}|$lib|" -e "s|{{RESETS}}|$1|" "$root/decks/bench_alterparam.sp" > "$work/deck$1.sp"
  for i in 1 2 3; do
    t=$( { time (cd "$work" && ngspice -b "deck$1.sp" > "out$1.txt" 2>&1) ; } 2>&1 )
    grep -q JOULESCALE_DECK_DONE "$work/out$1.txt" || { echo "deck$1.sp did not finish" >&2; exit 1; }
    awk "BEGIN { print $t }"
  done | sort -n | sed -n 2p
}
t0=$(run 0)
t200=$(run 200)
echo "CPU: load + 1 op $t0 s; with 200 alterparam + reset $t200 s; per alterparam + reset $(awk -v a="$t200" -v b="$t0" 'BEGIN { printf "%.4f", (a - b) / 200 }') s"
