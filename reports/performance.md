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
