#!/usr/bin/env bash
# Regenerates tests/cases/deck/present_deck_sample.csv (read by
# tests/unit/deck/DeckAccuracyTest.cpp): one slew row of three cells at the
# kit's tt_025C_1v80 grid as the timing deck of this checkout gives it
# ("present"), beside a copy of decks/ whose time step and edge step are both
# 10x finer ("fine").  Run from the repository root after `make build`:
#   bash scripts/deck_accuracy_sample.sh [CACHE]      (~15 CPU-minutes, 3 jobs)
set -euo pipefail
cache=${1:-cache}
js=build/joulescale
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -R decks "$work/fine-decks"
sed -i 's|win/{{STEPS_PER_WINDOW}}|win/(10*{{STEPS_PER_WINDOW}})|; s|trans_min/{{STEPS_PER_EDGE}}|trans_min/(10*{{STEPS_PER_EDGE}})|' \
  "$work/fine-decks/timing_transient.sp"
grep -q '10\*{{STEPS_PER_WINDOW}}' "$work/fine-decks/timing_transient.sp" || { echo "deck_accuracy_sample: step line not found" >&2; exit 1; }
corner=tests/cases/corners/tt_025C_1v80-7x7.corner   # the kit's 7x7 grid
runs="nand2_1:1/7 lpflow_inputisolatch_1:4/7 lpflow_isobufsrc_4:7/7"
for r in $runs; do
  cell=${r%%:*}; part=${r#*:}
  $js characterise -q --cell "$cell" --corner "$corner" --part "$part" --out "$work/present" --cache "$cache" &
  $js characterise -q --cell "$cell" --corner "$corner" --part "$part" --out "$work/fine" --cache "$cache" \
    --decks "$work/fine-decks" &
done
wait
out=tests/cases/deck/present_deck_sample.csv
{
  echo "# A sample of table values as the timing deck gives them (\"present\": main at"
  echo "# $(git rev-parse --short HEAD)$(git diff --quiet -- decks src/deck || echo ' with uncommitted deck changes')), beside the same deck with the time step and the"
  echo "# edge step both 10x finer (\"fine\"), each by \`joulescale characterise --corner"
  echo "# tests/cases/corners/tt_025C_1v80-7x7.corner --part K/7\` (kit 7x7 grid).  Written by"
  echo "# scripts/deck_accuracy_sample.sh; the fine deck's session is ~10x the CPU, so"
  echo "# it is not rerun in tests.  Read by tests/unit/deck/DeckAccuracyTest.cpp."
  echo "cell,part,measure,input_net_transition,total_output_net_capacitance,present,fine"
  for r in $runs; do
    cell=${r%%:*}; part=${r#*:}; k=${part%/*}; n=${part#*/}
    f=sky130_fd_sc_hd__$cell.part-$k-of-$n.csv
    # the delay and transition tables only; present and fine joined on measure, slew, load
    awk -F, -v cell="$cell" -v part="$part" '
      FNR == 1 { next }
      $7 !~ /^(cell_rise|cell_fall|rise_transition|fall_transition)$/ { next }
      $15 != "ok" { print "deck_accuracy_sample: " FILENAME ": " $16 " " $15 > "/dev/stderr"; bad = 1; next }
      { key = $16 "," $11 "," $12 }
      NR == FNR { present[key] = $13; order[++n] = key; next }
      { fine[key] = $13 }
      END { if (bad) exit 1; for (i = 1; i <= n; ++i) { k = order[i]; if (!(k in fine)) exit 1; print cell "," part "," k "," present[k] "," fine[k] } }
    ' "$work/present/$f" "$work/fine/$f"
  done
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "deck_accuracy_sample: $(grep -vc '^#' "$out") lines -> $out"
