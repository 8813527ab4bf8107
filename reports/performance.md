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
