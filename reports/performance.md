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

### First step: sessions split by slew rows

Measured 2026-12-16 on the development machine (8 cores) **shared with other
sessions**: the 1-minute load average was 15–41 during the "before" run and
12–22 (mean 19.5 over 33 samples) during the "after" run, so our 8 jobs got
roughly a third of the machine.  Wall times and utilisation below are those of
a loaded machine; CPU seconds per value were taken as the load-robust figures
(the second step below found them to move by up to 30 % with the load).  Cold
cache, lab-nominal (13×13), the 7 lab cells, Liberty, merge, OpenSTA and Yosys
read-back.

- before: main at 77041b6 — one ngspice session per cell and one for the
  latch's constraints: `make lib-check CORNER=lab-nominal` under `/usr/bin/time`.
- after: the heavy cells split by slew rows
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

The figures of that run (the parts, 8 jobs, load average ≈ 19):
816.8 s wall, 1.61× against 1317.3 s, 24.0 % of 8 cores, and a CPU per
value ratio of 9.6× (latch 278.7 ms, nand2_1 29.1 ms).

### Second step: the timing deck (this branch)

Measured 2026-12-16 on the same machine, again **shared**: load average
17–24 from other sessions throughout; by the helper rules at most 3 jobs,
so `make lab JOBS=3` (cold cache, the parts as above, the latch's three
constraint sessions started first beside the timing parts).  Each call timed
by the `JS=` wrapper (`/usr/bin/time -f "%e %U %S"`), the whole run under
`/usr/bin/time`: **2107.6 s wall, 1652.2 s CPU** (1649.7 s of it in
`joulescale` calls), CPU / (wall × 3) = 26.1 %.  The wall time is that of 3
jobs on a loaded machine and does not compare with the 8-job runs above; on
an idle 8-core machine the CPU sum bounds it at ≥ 206 s.

| cell | before: CPU ms per CSV row (816.8 s run) | after: sessions | after: CPU s | CSV rows | after: CPU ms per CSV row | before → after, ratio to nand2_1 |
|---|---|---|---|---|---|---|
| nand2_1 | 29.1 | 1 | 53.0 | 1408 | 37.7 | 1.0 → 1.0 |
| lpflow_clkinvkapwr_2 | 43.2 | 1 | 41.2 | 704 | 58.6 | 1.5 → 1.6 |
| lpflow_inputiso1n_1 | 90.7 | 3 | 165.9 | 1408 | 117.8 | 3.1 → 3.1 |
| lpflow_inputiso0p_1 | 96.7 | 3 | 166.7 | 1408 | 118.4 | 3.3 → 3.1 |
| lpflow_clkbufkapwr_8 | 213.9 | 3 | 177.2 | 704 | 251.7 | 7.4 → 6.7 |
| lpflow_isobufsrc_4 | 208.6 | 6 | 314.6 | 1408 | 223.4 | 7.2 → 5.9 |
| lpflow_inputisolatch_1 | 278.7 | 7 | 373.4 | 1410 | 264.8 | 9.6 → 7.0 |
| – its constraints | (392.4 s) | 3 | 356.6 | 39 | – | – |
| **make lab** | 816.8 s wall, 1567.1 s CPU (8 jobs) | 27 | 1652.2 s CPU | | | 2107.6 s wall (3 jobs) |

CPU seconds are *not* load-proof on this machine: nand2_1, whose deck
costs the same as before (table below), went from 29.1 to 37.7 ms per row
between the two runs, +30 % from the machine alone (shared cores and
caches).  The ratios to nand2_1 within one run are the comparable figures;
the deck's own effect is the A/B below, both decks run back to back on the
kit's 7×7 grid at tt_025C_1v80 (`joulescale characterise`, CPU by
`/usr/bin/time`, same load):

| cell | deck before: CPU s | this deck: CPU s | change | transients per point before → after | time steps per point before → after |
|---|---|---|---|---|---|
| nand2_1 | 22.3 | 22.4 | +0 % | 1.46 → 1.14 | 2580 → 2538 |
| lpflow_isobufsrc_4 | 75.4 | 66.3 | −12 % | 1.97 → 1.14 | 5116 → 4894 |
| lpflow_inputisolatch_1 | 104.0 | 91.7 | −12 % | 1.63 → 1.14 | 5337 → 5182 |

- Figure `lab-wall-time`: 2107.6 s (target <= 120 s)
- Figure `lab-speedup`: 1.61 x (target >= 2.9 x)
- Figure `lab-core-utilisation`: 24.0 % (target >= 80 %)
- Figure `slowest-cell-cpu-per-value-ratio`: 7.0 x (target <= 3 x)

`lab-speedup` and `lab-core-utilisation` are those of the 8-job run above:
this run's 3 jobs give no 8-core figure (its CPU / (wall × 3) is 26.1 %).
The ratio 7.0× uses the accounting of the 9.6× (CPU of the `characterise`
calls per CSV row); of the change, the deck accounts for ≈ 12 % (the A/B), the
rest is within the run-to-run spread above.  Over the ngspice timing sessions
alone (`bench_cells`, below) the latch is at 9.1×.

What the deck does differently (decks/timing_transient.sp, src/deck/TimingProcedure.cpp):

- **No coarse first transient that would be re-run.**  The deck before ran
  every load with a step of window/400 and, when that step was coarser than
  1/20 of the fastest output transition, once more at half the edge step:
  0.46–0.97 re-runs per point.  Now each load knows the edge step accepted
  at the previous load of its slew row (transitions grow with load) and, when
  the window's step is coarser than it, starts at half of it: re-runs only
  at the first load of a row (1/13 at 13×13: 0.08 per point).
- **Windows of one input ramp**, not two, + 6 (delay + transition).
- **A latch's set-up windows** (its close and data edges, which measure
  nothing) last the window of the row's lightest load, not the heavier
  loads' longer one.
- `echo JS_TRAN` per timing transient (simulated time, step, accepted,
  settled) for `bench_cells`; each session writes its CPU seconds
  (`cpu.txt`, from `wait4`, src/sim/NgspiceRunner.cpp).

Tried and left out, each measured on the 7×7 grid at tt_025C_1v80 against
the deck before and a 10× finer step:

| change | CPU (latch / isobufsrc_4) | largest change of a value | why left out |
|---|---|---|---|
| first step = the previous load's edge step (1/20 of its transition) instead of half of it | −30 % / −32 % | 0.17 % (latch), 5.3 % = 69 fs on a 1.30 ps delay (isobufsrc_4) | 69 fs is 2.5× the deck before's own error there (28 fs, below) |
| set-up edges ramped at the grid's fastest slew, set-up windows 6 (delay + transition) + that ramp | +29 % (latch; noise), steps −9 % | 0.58 % (latch cell_fall SLEEP_B→Q, 9 values over 0.5 %) | the latch's opening delay remembers how its set-up edges ramped |
| window/200 instead of window/400 | nand2_1 steps −6 % | 0.14 % | no gain worth it: the steps are set by ngspice's error control at the edges, not by the window's cap |

## Accuracy against the deck before (issue 18, item 4)

The requirement: every table value within 0.5 % of what the deck before gives
on the same points.  Where 0.5 % of a value is smaller than that deck's own
numerical error, the comparison takes that measured error as a floor.  The
error was measured with the deck before and a copy of it with both steps 10×
finer (`JS_DECK_DIR`, an environment variable of the builds then, since removed:
`characterise --decks DIR` does the same = a copy of decks/ with `win/400` → `win/4000` and the
edge check 1/20 → 1/200; `joulescale characterise --corner
corners/tt_025C_1v80.corner`, whole 7×7 grid for the latch, `--part 7/7`
for isobufsrc_4, `--part 1/7` for nand2_1):

| cell (values) | deck before against 10× finer: median / 95th pct / max | this deck against 10× finer: median / max | this deck against the deck before: max |
|---|---|---|---|
| lpflow_inputisolatch_1 (392) | 0.008 % / 0.064 % / 0.20 % | 0.006 % / 0.10 % | 0.17 % |
| lpflow_isobufsrc_4, 1.5 ns row (56) | 0.008 % / – / 2.1 % (28.1 fs) | 0.019 % / 1.5 % | 0.67 % = 8.7 fs |
| nand2_1, whole grid (392) | – | – | 0.12 % |

The one value where the deck before is more than 0.5 % off its own 10× finer
step: isobufsrc_4 cell_fall SLEEP→X, 1.5 ns input, 1.41 fF: 1.3015 ps
against 1.3296 ps, 28.1 fs (2.1 %).  This deck gives 1.3102 ps there: 8.7 fs
(0.67 %) from the deck before and closer to the finer step.  Every other
value of the three cells' 7×7 tables is within 0.17 % of the deck before.

The test `DeckAccuracy.SampleWithinHalfPercentOfTheSampledDeck`
(tests/unit/deck/DeckAccuracyTest.cpp) runs one slew row of each of the three
cells (168 values: tests/cases/deck/present_deck_sample.csv holds the sampled
deck's and the 10× finer step's values) and requires each within 0.5 % of
the sampled deck, or — only where that deck is itself more than 0.5 % off
the finer step — within a floor of that measured error.  The sample was
retaken (`bash scripts/deck_accuracy_sample.sh`) when each combinational edge
got a transient of its own, starting from its DC state (docs/liberty.md,
"State before an edge"): that moves what is measured (isobufsrc_4's
`SLEEP -> X` rise by up to 3.8 %), not the step.  With it the one sampled
value more than 0.5 % off the finer step is isobufsrc_4 cell_fall SLEEP→X,
1.5 ns, 1.41 fF: 1.3102 ps against 1.3325 ps (22.4 fs, the floor).

## Where the time goes, per cell (`bench_cells`)

`build/bench_cells --cache CACHE` (also run by `make bench`) reads a run
cache's timing sessions; for the `make lab` run above (13×13):

| cell | sessions | CPU s | table values | CPU ms per value | transients per point | step re-runs per point | window re-runs per point | simulated ns per transient | time steps per transient |
|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | 1 | 40.7 | 1352 | 30.1 | 1.08 | 0.08 | 0.00 | 7.94 | 2022 |
| lpflow_clkinvkapwr_2 | 1 | 28.9 | 676 | 42.7 | 1.08 | 0.08 | 0.00 | 6.09 | 1974 |
| lpflow_inputiso1n_1 | 3 | 154.1 | 1352 | 114.0 | 1.08 | 0.08 | 0.00 | 8.32 | 4853 |
| lpflow_inputiso0p_1 | 3 | 153.1 | 1352 | 113.2 | 1.08 | 0.08 | 0.00 | 8.10 | 5025 |
| lpflow_clkbufkapwr_8 | 3 | 163.6 | 676 | 242.0 | 1.08 | 0.08 | 0.00 | 6.04 | 4339 |
| lpflow_isobufsrc_4 | 6 | 298.7 | 1352 | 220.9 | 1.08 | 0.08 | 0.00 | 6.76 | 4395 |
| lpflow_inputisolatch_1 | 7 | 370.6 | 1352 | 274.1 | 1.08 | 0.08 | 0.00 | 8.19 | 4191 |

Time outside the transients (model load, control language) is 22–30 % of
the heavy cells' sessions and 41–45 % of nand2_1's and clkinvkapwr_2's.
The ratios to nand2_1, split into factors (CPU per value = timing transients
per value × time steps per transient × CPU per time step ÷ the timing
transients' share of the session):

| cell | CPU per value | transients per value | steps per transient | CPU per step | 1 / timing share |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | 9.11 x | 1.50 x | 2.07 x | 3.90 x | 0.75 x |
| lpflow_isobufsrc_4 | 7.35 x | 1.00 x | 2.17 x | 4.06 x | 0.83 x |
| lpflow_clkbufkapwr_8 | 8.05 x | 1.00 x | 2.15 x | 4.74 x | 0.79 x |

- The latch against nand2_1: 1.5× the transients per value (its two
  SLEEP_B→Q kinds measure one output edge after two set-up edges, 2 values
  per transient against 4), 2.07× the time steps per transient (three
  windows against two, and its internal nodes move at every edge, so
  ngspice's error control takes small steps three times), 3.9× the CPU per
  step (16 transistors against 4, and more Newton iterations).  The deck's
  re-runs are gone (1.08 transients per point for every cell).
- isobufsrc_4 (18 transistors): the same transients per value as nand2_1,
  2.17× the steps (slower output edges into its internal nodes) and 4.1×
  per step.
- The ≈ 4× per time step is the transistor count and stays.  What is left in
  the deck is the latch's 1.5 × 2.07: measuring two values per set-up
  sequence; set-up edges with a faster ramp broke the 0.5 % (above).  The
  steps per transient are set by ngspice's error control at the edges: the
  window's own step cap moves them by 6 % (window/200 on nand2_1).

Reproduce: `make lab JOBS=3 CACHE=<new folder> RESULTS=<new folder>
JS=<wrapper running /usr/bin/time -a -o LOG -f "%e %U %S $*" build/joulescale "$@">`
under `/usr/bin/time`; `build/bench_cells --cache <that cache>`; the A/B
and accuracy runs: `JS_DECK_DIR=<copy of decks/ before> <joulescale built at
08b1deb> characterise --cell C --corner corners/tt_025C_1v80.corner --out D
--cache <new folder>` beside the same call of this build (which reads no
`JS_DECK_DIR`: give it `--decks DIR`).
Skipping grid points by interpolation error (issue item 3) is not done.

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

`taskset -c 0,1 bash .ci/run` on a fresh clone with a cold cache, 2026-12-16,
the other six cores of the machine busy with ngspice throughout (so the two
CI cores shared memory bandwidth and caches with them):

| main at | tests | ci: elapsed | longest tests |
|---|---|---|---|
| 4651b16 | 291/291 | 2401 s | cold-near-threshold sample 625 s, latch at lab-nominal 546 s, hot-sign-off sample 386 s |
| ae69d0c (isobufsrc_4 added to the cold-near-threshold sample) | 291/291 | 2938 s | cold-near-threshold sample 1217 s (isobufsrc_4's 13×13 session at 0.60 V runs whole, one core), latch 659 s, hot-sign-off sample 568 s |

About 10 min of each is the build on 2 cores.  Before: 2745 s (240 tests,
before the merges of issue 11's chosen grids, the family, internal power and
the V/T model tests).

- Figure `ci-2-core-minutes`: 49.0 min (target <= 20 min)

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
cold-near-threshold was left out of the sample then (≈ 3.5 CPU hours for its
13×13 session at 0.60 V, estimated); it is in it since the measurement below.  With a warm test cache the four tests take the time
given in the branch's final report.

### Every corner, all 7 lab cells (2026-12-16, this machine, 6 of its 8 cores)

`make validate-direct` over the 19 corners (the 16 kit points and hot-sign-off
on 13×13, lab-nominal, cold-near-threshold on its axes; 10 points per arc and
input edge, the chain at 4): 5467 ngspice sessions in the run cache, 55 900 s
of ngspice CPU in all (characterisation and direct runs, CPU from each
session's `cpu.txt`).  Wall time about 3 h on 6 cores with CI running beside
it on the other two; the last part alone (9 corners' Liberty and the direct
runs of all 19) took 6706 s wall and 31 856 s of CPU.  A corner's direct check
runs ≈ 270 one-point ngspice processes, ≈ 4 s each (most of it the model
library's load), ≈ 3–4 min per corner on 6 cores.  With the new deck the
13×13 session of `lpflow_isobufsrc_4` at cold-near-threshold cost ≈ 400 s of
ngspice (six slew-row parts: 35, 32, 47, 76, 35, 174 s), against the 3.5 CPU
hours estimated above on the loaded machine with the deck before issue 18's
change and the per-edge DC start (which of these made the difference was not
measured); it joined the CI sample.
