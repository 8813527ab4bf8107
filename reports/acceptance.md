# Acceptance run on a fresh clone

Measured 2026-12-16 on the development machine (8 cores), in a fresh clone
beside `../shared`, with the README's two commands:

    git clone . ../fresh && cd ../fresh
    make setup lab     # 3 min 56 s: 7 cells at lab-nominal, CSVs, Liberty per cell and merged,
                       # OpenSTA read_liberty.tcl 8 files 0 warnings 0 errors, Yosys mapping,
                       # latch_checks.tcl 0 warnings 0 errors
    make lab           # again: 0.5 s, nothing re-run
    make test          # 157/157 tests pass, 6 min 19 s (ctest 379 s)

CI (`bash .ci/run` on a fresh clone pinned to 2 cores with `taskset -c 0,1`):
157/157 pass, 1003 s in all.
