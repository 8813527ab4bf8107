#!/bin/bash
# Issue 17: which of the kit's model libraries and sections reproduce the kit's
# ff/ss tables?  lpflow_clkinvkapwr_2 from its extracted netlist at five kit
# points, each with the continuous (libs.tech/combined) and the discrete
# (libs.tech/ngspice) library in the point's own section, and the continuous
# library's sf and fs sections at one ff and one ss point.  Every number from
# `joulescale characterise` and `kit-compare`; prints one line per variant and
# corner (signed and absolute median delay error against the kit).
#   bash scripts/model_sections.sh      (JS, CACHE, OUT, JOBS from the environment)
set -euo pipefail
JS=${JS:-build/joulescale}
CACHE=${CACHE:-cache}
OUT=${OUT:-results/model-sections}
JOBS=${JOBS:-3}
CELL=lpflow_clkinvkapwr_2
POINTS="tt_025C_1v80 ff_n40C_1v56 ff_100C_1v95 ss_100C_1v60 ss_n40C_1v44"
MIXED="ff_n40C_1v56 ss_100C_1v60"

# variant = <models>-<section>; "own" is the point's own process section.
runs=()
for c in $POINTS; do runs+=("continuous own $c" "discrete own $c"); done
for c in $MIXED; do runs+=("continuous sf $c" "continuous fs $c"); done
for r in "${runs[@]}"; do
  set -- $r
  dir=$OUT/$1-$2/corners
  mkdir -p "$dir"
  sec=$2; [ "$sec" = own ] && sec=${3%%_*}
  { sed "s/^process = .*/process = $sec/" corners/$3.corner; printf '\nnetlist = extracted\nmodels = %s\n' "$1"; } \
      > "$dir/$3.corner"
  echo "$1-$2 $3"
done | xargs -P "$JOBS" -L 1 sh -c "$JS characterise -q --cell $CELL --corner $OUT/\$0/corners/\$1.corner --out $OUT/\$0/\$1 --cache $CACHE"

for v in continuous-own discrete-own continuous-sf continuous-fs; do
  case $v in *own) cs=$POINTS ;; *) cs=$MIXED ;; esac
  # exit 5: a bar of the report missed, which is what is measured here, not an error
  rc=0
  $JS kit-compare --results "$OUT/$v" --out "$OUT/$v/cmp" --report "$OUT/$v/cmp.md" --corners "$cs" --cells $CELL \
      >"$OUT/$v/cmp.log" 2>&1 || rc=$?
  [ $rc -eq 0 ] || [ $rc -eq 5 ] || exit $rc
  awk -v v="$v" -F'|' '/^## Per corner/ { on = 1; next } /^## / { on = 0 } on && /^\| (tt|ff|ss)_/ { gsub(/ /, "", $2); printf "%-16s %-14s signed median %8s  median |error| %8s\n", v, $2, $5, $4 }' \
      "$OUT/$v/cmp.md"
done
