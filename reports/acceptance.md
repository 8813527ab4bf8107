# Acceptance run on a fresh clone

## 2026-12-16, after the restructuring (issue 10) and the merges of issues 12, 14, 15, 17, 18

Fresh clones of main (commit of this report's parent), `../shared` beside them,
on the development machine (8 cores), the two runs side by side:

    git clone . ../fresh && cd ../fresh
    make setup lab JOBS=3      # 23 min 47 s wall, 40 min 10 s CPU (3 jobs, sharing the
                               # machine with the CI run below): the 7 cells at lab-nominal
                               # (13x13) in slew-row parts joined by `joulescale join`,
                               # Liberty per cell and merged; OpenSTA read_liberty.tcl
                               # 8 files 0 warnings 0 errors, Yosys mapping, latch_checks.tcl
                               # 0 warnings 0 errors; exit 0
    CI=true bash .ci/run       # 240/240 tests pass; "ci: elapsed 1395 s on 8 cores"
                               # (ctest 1245 s); ends by printing reports/unmet.md (10 rows)

CI on 2 cores (`CI=true taskset -c 0,1 bash .ci/run`, fresh clone, cold
cache, afterwards): 240/240 pass, "ci: elapsed 2745 s on 2 cores" (45.8 min;
limit 60, aim 30).

## Earlier (session of issue 5)

Measured 2026-12-16 on the development machine (8 cores), in a fresh clone
beside `../shared`, with the README's two commands:

    git clone . ../fresh && cd ../fresh
    taskset -c 0-5 make setup lab   # 5 min 22 s on 6 cores: 7 cells at lab-nominal (13x13 grid),
                                    # CSVs, Liberty per cell and merged, OpenSTA read_liberty.tcl
                                    # 8 files 0 warnings 0 errors, Yosys mapping,
                                    # latch_checks.tcl 0 warnings 0 errors
    make lab                        # again: 0.8 s, nothing re-run
    make test                       # 158/158 pass, 12 min 13 s on 8 cores (before the
                                    # CommandLine unit test; CI below runs all 159)

CI (`bash .ci/run` on a fresh clone pinned to 2 cores with `taskset -c 6,7`):
159/159 pass, 1368 s in all (22 min 48 s; the run before the last refactors, same grids: 1693 s, with
the validation run sharing the machine).  Limit 60 min, aim 30.

Before the 13x13 lab grids (7x7, previous session): `make setup lab` 3 min 56 s
on 8 cores, CI 1003 s on 2 cores.

Validation (`make validate JOBS=5 DIRECT_JOBS=5 CACHE=cache RESULTS=results`,
cores 0-5, 28 min 30 s): kit agreement over 16 kit points and 7 cells, median
|delay error| 16.7 % (limit 25 %), balance check passes at all 384 corner x arc x
kind; direct agreement at lab-nominal and tt_100C_1v80, 10 points per arc and
input edge: all 48 arc edges within 5 % (worst 3.80 %), all 16 chain edges
within 10 % (worst -4.2 %).

Latch constraints at the three ss corners that gave `out_of_bracket` before
the bisection step was refined (ss_100C_1v40, ss_n40C_1v40, ss_n40C_1v44),
re-run with `joulescale constraints --cell lpflow_inputisolatch_1 --corner
corners/<c>.corner --out DIR`: 39 rows each, 0 failed.

After the LibertyWriter template clean-up (output byte-identical on the
samples), a fresh clone on all 8 cores: `make setup lab && make test`, 10 min
43 s in all; OpenSTA 8 files 0 warnings 0 errors, latch checks clean,
159/159 tests pass.
