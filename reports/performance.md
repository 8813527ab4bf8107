# Performance of the timing loop

Measured 2026-12-16 on the development machine, pinned to one core
(`taskset -c 2 build/bench_timing_loop --samples 3`, other jobs on the other
cores): lpflow_clkinvkapwr_2, the kit's 7×7 grid, lab-nominal (tt, 1.80 V, 25 °C).

| figure | value |
|---|---|
| loop session wall time | 7.36 s |
| transient analyses in it | 81: 49 points, 23 re-runs with a finer step (the step must be ≤ 1/20 of the output transition), 7 input-capacitance transients, 2 leakage states; 3.71 s inside them |
| transients per second, one process | 11.0 |
| share of wall time outside the transient analyses | 49.6 % |
| – of which the one-time model library load | 50.7 % (3.7 s) |
| – of which the loop's control language (alter, meas, checks) | ≈ 0 % (−1.1 %: the load measured in its own process is within noise of it) |
| one ngspice process per point (same deck with a 1×1 grid, mean of 3) | 4.05 s per point |
| ratio, one process per point ÷ loop | **26.9×** (target ≥ 20×: met) |

- Figure `bench-loop-speedup`: 26.9 x (target >= 20 x)
- Figure `outside-transient-share`: 49.6 % (target <= 5 %)

The overhead target (≤ 5 % of wall time outside the transients) is met by the
loop itself but not by the whole session: loading
`combined/sky130.lib.spice` once costs 3–4 s, as much as all transients of one
cell at 1.80 V together. Every session must load that library once, so at
nominal voltage a 7×7 run of a small cell is dominated by it; at low VDD,
where each transient covers µs of simulated time, the share falls.

What keeps the loop cheap: inputs are PULSE sources changed with `alter`
instead of `alterparam` + `reset` (a reset costs ~26 ms, as much as a
transient); each transient's window is sized from the previous point's
response, so only the first point of a slew at a new corner needs retries.

An earlier measurement (before the step refinement and the separate
capacitance transients) gave 51 transients, 5.2 s and 30×.

Reproduce: `make bench` (or `build/bench_timing_loop --cache DIR --samples 7`).

# Throughput of `make lab` (issue 18)

Measured 2026-12-16 on the development machine (8 cores) **shared with other
sessions**: the 1-minute load average was 15–41 during the "before" run and
12–22 (mean 19.5 over 33 samples) during the "after" run, so our 8 jobs got
roughly a third of the machine.  Wall times and utilisation below are those of
a loaded machine; CPU seconds per value are the load-robust figures.  Cold
cache, lab-nominal (13×13), the 7 lab cells, Liberty, merge, OpenSTA and Yosys
read-back.

- before: main at 77041b6 — one ngspice session per cell and one for the
  latch's constraints: `make lib-check CORNER=lab-nominal` under `/usr/bin/time`.
- after: this branch — the heavy cells split by slew rows
  (`characterise --part K/N`, counts in `mk/cell-parts.mk`), the latch's
  constraints by rows of the enable's transition axis (`constraints --part`),
  joined by `joulescale join`; `make lib` starts the heaviest sessions first.
  Each call timed by a wrapper passed as `JS=` (`/usr/bin/time -f "%e %U %S"`).

Every CSV row (as a set) and every Liberty file of the after run is
byte-identical to the before run: the parts run the very transients of the
whole session (each slew row starts its window afresh; each constraint point's
bisection starts afresh; leakage is measured once per (VDD, T), by the part
holding the slowest slew row, with the same window).  The 0.5 % requirement and
the direct-run agreement therefore hold unchanged (same Liberty).

| cell | before: ngspice wall s | after: sessions | after: longest session wall s | after: CPU s (all sessions) | CSV rows | after: CPU ms per value |
|---|---|---|---|---|---|---|
| nand2_1 | 298.0 | 1 | 98.0 | 41.0 | 1408 | 29.1 |
| lpflow_clkinvkapwr_2 | 206.2 | 1 | 86.0 | 30.4 | 704 | 43.2 |
| lpflow_inputiso1n_1 | 711.1 | 3 | 182.3 | 127.7 | 1408 | 90.7 |
| lpflow_inputiso0p_1 | 737.7 | 3 | 228.8 | 136.1 | 1408 | 96.7 |
| lpflow_clkbufkapwr_8 | 786.6 | 3 | 243.7 | 150.6 | 704 | 213.9 |
| lpflow_isobufsrc_4 | 1115.8 | 6 | 312.9 | 293.7 | 1408 | 208.6 |
| lpflow_inputisolatch_1 | 1217.5 | 7 | 321.4 | 392.9 | 1410 | 278.7 |
| – its constraints | ≈ 1270 | 3 | 572.1 | 392.4 | 39 | – |
| **make lab** | **1317.3 s wall, 1492.9 s CPU** | 27 | | **816.8 s wall, 1567.1 s CPU** | | |

- Figure `lab-wall-time`: 816.8 s (target <= 120 s)
- Figure `lab-speedup`: 1.61 x (target >= 2.9 x)
- Figure `lab-core-utilisation`: 24.0 % (target >= 80 %)
- Figure `slowest-cell-cpu-per-value-ratio`: 9.6 x (target <= 3 x)

Utilisation is CPU / (wall × 8): 14.2 % before, 24.0 % after.  An earlier
after run with the constraints still in one session (load mean 12.6) took
713.7 s wall, 26.3 % — its end was the constraints session alone.  The
split costs one model load per extra session (7.4 s CPU measured here for a
load-only deck; 3.7 s idle): 20 extra sessions, ≈ 5 % more CPU.  On an idle
machine the sum of CPU (≈ 1250–1570 s) over 8 cores bounds the wall time
from below at ≈ 160–200 s, with the longest session (a constraint part,
137 s CPU) under that: the 2-minute target needs less CPU, not only more cores.

## Where the time goes, per cell (`bench_cells`)

`build/bench_cells --cache DIR` (also run by `make bench`) reads a run cache's
sessions; at lab-nominal 13×13 (identical before and after, the same
transients):

| cell | transistors | timing points | transients per point | re-runs per point | time points per timing transient |
|---|---|---|---|---|---|
| nand2_1 | 4 | 338 | 1.51 | 0.51 | 1662 |
| lpflow_clkinvkapwr_2 | 5 | 169 | 1.50 | 0.50 | 1745 |
| lpflow_inputiso1n_1 | 8 | 338 | 1.80 | 0.80 | 2995 |
| lpflow_inputiso0p_1 | 8 | 338 | 1.82 | 0.82 | 3142 |
| lpflow_clkbufkapwr_8 | 20 | 169 | 1.73 | 0.73 | 3099 |
| lpflow_isobufsrc_4 | 18 | 338 | 2.00 | 1.00 | 2728 |
| lpflow_inputisolatch_1 | 16 | 507 | 1.70 | 0.70 | 3183 |

The latch against nand2_1, per CSV value (9.6× CPU): 1.50× more transient
points for the same number of values (its SLEEP_B kinds measure one output edge
in three windows), 1.13× more transients per point (re-runs), 1.92× more time
points per transient (three windows; slower internal settling widens them) —
3.2× together — and ≈ 3× more CPU per time point (16 transistors against 4).
isobufsrc_4 (7.2×): 1.32× transients, 1.64× time points, ≈ 3.3× per time point
(18 transistors).  The transistor count is intrinsic; the rest is the deck.

What the deck could drop, measured on the 7×7 kit grid at tt_025C_1v80
(`characterise` of nand2_1, isobufsrc_4 and the latch, time points summed over
timing transients, values compared with the present deck):

| change | nand2_1 | isobufsrc_4 | latch | largest value change |
|---|---|---|---|---|
| first step of each load = previous load's edge step (trans_min/20) | −18.6 % | −32.6 % | −21.0 % | 0.20 %, except 5.2 % |
| … and window 2·tramp → tramp (+ 6·(delay+transition)) | −28.8 % | −42.4 % | −36.0 % | 0.47 %, except 5.3 % |

The exception is a near-zero delay, isobufsrc_4 cell_fall SLEEP→X at 1.5 ns
input, 1.41 fF: 1.30 ps becomes 1.23 ps.  Any change of the time step moves a
1 ps difference of two 0.7 ns crossings by more than 0.5 % of itself, so
neither change meets "every value within 0.5 %" and neither is in the deck;
they are the measured lead for the CPU-per-value target (reports/unmet.md).
Carrying a *finer* guess (the previous load's trans_min/40) made every
transient finer and cost more (+22 % time points on nand2_1).  Skipping grid
points by interpolation error (issue item 3) is not done.

Reproduce: `make lab` on a cold cache (`CACHE=` a new folder) under
`/usr/bin/time`; `PARTS_ALL=1` gives the before run's one session per cell;
`build/bench_cells --cache CACHE`.

## Monte Carlo (issue 15)

Measured 2026-12-16 on the shared development machine (8 cores, load
average 11–16 from other sessions, so every ngspice ran slower than alone),
4 parallel ngspice processes, each with `set num_threads=1` (decks/spiceinit),
one deck per sample, cold run cache:

| figure | value |
|---|---|
| vm: 100 sample decks of lpflow_clkinvkapwr_2 (VTC at 19 VDDs × 3 temperatures, Id-Vgs of 5 device groups at 3 temperatures) | 1390 s wall (23 min), 56 s per deck and process; every per-sample V_M and V_T identical to the first run's (run in another cache) |
| spread: 100 sample decks (7 cells, 50 arc-edge and leakage instances, 6 configurations, 5 `alterparam` + `reset` each) | 3418 s wall (57 min), 137 s per deck and process |
| pocv: 200 chain decks (100 samples × 2 input edges, one transistor-level path each) | 546 s wall, 11 s per deck and process |
| one `alterparam` + `reset` (+ `set temp`, option, `op`) with the kit library loaded | 18.6 ms CPU (`bench/alterparam_cost.sh`: 200 uses 9.54 s, none 5.82 s, median of 3) |

`reset` re-reads the circuit from memory, not the library files: it costs
about 1/300 of the library load, so the spread decks change the kit switches
and VDD in-session at no measurable cost; their time is in the transients
(the 0.6 V windows reach 4 µs because the latch's enable arc takes 0.5 µs
there).

Reproduce: `make monte-carlo CACHE=fresh-cache` (the command prints the
wall time of each part; reports/monte-carlo.md lists them under Run time) and
`bench/alterparam_cost.sh`.

## The V/T grid (issue 12)

Measured 2026-12-16 on the shared development machine (other helpers' runs
beside it, load average 5–25), `CACHE` cold, at most 4 ngspice sessions at once.

| what | value |
|---|---|
| lpflow_clkinvkapwr_2 over the whole lab grid (`corners/lab-vt.grid`: 26 VDDs × 5 temperatures = 130 points), 13×13 tables, 14 bands | 31.7 min wall with 4 jobs; 7033 s of ngspice sessions, 54 s per point |
| the same on the kit's 7×7 (the first version of the grid, 7 bands) | 13.5 min wall with 4 jobs; 2508 s of ngspice sessions, 19 s per point |
| one point (1.30 V, 25 °C), 7×7, each of the 7 lab cells in its own session | 409 s together: isobufsrc_4 120 s, inputisolatch_1 105 s, clkbufkapwr_8 75 s, inputiso0p_1 36 s, inputiso1n_1 35 s, clkinvkapwr_2 22 s, nand2_1 16 s |
| the 7 cells over the lab grid at 13×13 on 8 cores, projected from the two rows above (409 s × 2.80 for 13×13 × 130 points ÷ 8) | ≈ 310 min |

- Figure `lab-grid-wall-time`: 310 min (target <= 15 min)

The whole lab grid for the 7 cells was **not run here**: the figure is a
projection from the measured per-point session costs, not a measured run.
Commands: `make grid GRID=lab-vt GRID_CELLS=lpflow_clkinvkapwr_2 JOBS=4`
(the first two rows; `time` around it), `joulescale characterise --cell C
--corner <1.30 V, 25 C corner>` per cell (the third). `make bench-grid` (points
per second per core, share outside the transients, ratio against one process
per point on the grid) is not written yet; the loop's own figures at one
point are in the table at the top.

## CI on 2 cores

`CI=true taskset -c 0,1 bash .ci/run` on a fresh clone with a cold cache
(2026-12-16, the rest of the machine nearly idle): 240/240 tests, ctest 2350 s,
"ci: elapsed 2745 s on 2 cores".  The longest tests are the planted faults at
13×13 (826, 571, 354, 233 s) and the lab-nominal Liberty end to end (288 s).

- Figure `ci-2-core-minutes`: 45.8 min (target <= 20 min)

# Grid choice and per-corner grids (issue 11)

Measured 2026-12-16 on the development machine **shared with other sessions**
(1-minute load average 20–40 on 8 cores); ngspice seconds are each session's
own wall time as `characterise`/`choose-grid` print it, with at most 3 of our
sessions at a time.  Wall times on an idle machine are shorter; the ratios
between rows are the useful figures.

One-off cost of the choice (`make choose-grid CORNER=...`, per cell and corner;
`build/joulescale choose-grid --corner corners/C.corner --cells ... --out corners/C.axes --dense-dir DIR`):

| corner | cell | dense grid | ngspice s (dense) | choice (greedy, both directions) |
|---|---|---|---:|---:|
| hot-sign-off | lpflow_clkinvkapwr_2 | 25×25 | 176.7 | < 0.3 s |
| hot-sign-off | lpflow_isobufsrc_4 | 25×25 | 1928.0 | ≈ 1 s |
| hot-sign-off | lpflow_inputiso0p_1 | 25×25 | 1301.8 | ≈ 1 s |
| cold-near-threshold | span probe: 7 lab cells × 2×2 points, 3 rounds | – | 891.5 (21 sessions) | – |
| cold-near-threshold | lpflow_clkinvkapwr_2 | 25×25 (2 parts) | 1168.6 | 0.35 s |

The choice itself (bilinear interpolation of every held-back point for every
candidate subset) costs seconds at most; the one-off cost is the dense
measurement, ≈ 3.7× a 13×13 run.  At 0.60 V the dense grid of the costly
cells was not run: `lpflow_isobufsrc_4` took ≈ 16 minutes of ngspice per slew
row of 13 loads there (a 13×13 run ≈ 3.5 CPU hours, a 25×25 one ≈ 12), and
`lpflow_inputiso0p_1` is on its 13-point starting grid (`--no-dense`).

Per-run cost (`characterise` on the chosen axes, whole session, `make lib
CORNER=C PARTS_ALL=1`):

| corner | cell | grid | points | ngspice s | kit 7×7 (49 points) |
|---|---|---|---:|---:|---|
| hot-sign-off | lpflow_isobufsrc_4 | 13×13 chosen | 169 | 606.8 | 3.4× the points |
| hot-sign-off | lpflow_inputiso0p_1 | 11×8 chosen | 88 | 85.2 | 1.8× the points |
| hot-sign-off | lpflow_clkinvkapwr_2 | 13×13 chosen | 169 | 29.5 | 3.4× the points |
| cold-near-threshold | lpflow_inputiso0p_1 | 13×13 over the span | 169 | 780.6 | 3.4× the points |
| cold-near-threshold | lpflow_clkinvkapwr_2 | 13×13 chosen | 169 | 223.1 | 3.4× the points |

A run's cost grows with its number of table points (the session measures each
point once, ~1.5–2 transients per point, bench_cells); against the kit's 7×7
a chosen grid costs its point count / 49: 1.8× for inputiso0p_1 at
hot-sign-off, 3.4× where 13×13 is needed.  The 7×7 runs were not repeated here
for a measured ratio (the machine was shared and the CPU went to the direct
runs).

The CI sample (`CornerSample.*`, tests/unit/verify/CornerSampleTest.cpp; 3
points per arc and edge) shares the lab-nominal sessions with the other tests
(13×13 whole sessions in the test cache), but hot-sign-off and
cold-near-threshold are its own: from the sessions above, ≈ 720 s (hot) +
≈ 1000 s (cold) of ngspice for the characterisation and ≈ 0.3 × the direct
runs' 1290 s (hot) and ≈ 1690 s (cold, with the longer windows at 0.60 V),
i.e. ≈ 2600 CPU-seconds, ≈ 22 minutes on 2 cores with a cold test cache.
That is an estimate from the measured session times, not a timed CI run;
it is far above the ≈ 3 minutes asked for.  `lpflow_isobufsrc_4` at
cold-near-threshold is left out of the sample (≈ 3.5 CPU hours for its 13×13
session at 0.60 V).  With a warm test cache the four tests take the time
given in the branch's final report.
