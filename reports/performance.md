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

Reproduce: `make monte-carlo CACHE=/tmp/fresh-cache` (the command prints the
wall time of each part; reports/monte-carlo.md lists them under Run time) and
`bench/alterparam_cost.sh`.
