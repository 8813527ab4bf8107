# Performance of the timing loop

Measured 2026-12-16 on the development machine (8 cores, other jobs running),
one run of `make bench` (`build/bench_timing_loop`): lpflow_clkinvkapwr_2, the
kit's 7×7 grid, lab-nominal (tt, 1.80 V, 25 °C).

| figure | value |
|---|---|
| loop session wall time | 5.23 s |
| transient analyses in it | 51 (49 points + 2 leakage states), 1.19 s inside them |
| transients per second, one process | 9.8 |
| share of wall time outside the transient analyses | 77.2 % |
| – of which the one-time model library load | 76.9 % |
| – of which the loop's control language (alter, meas, checks) | 0.4 % |
| one ngspice process per point (same deck with a 1×1 grid, mean of 3) | 3.23 s per point |
| ratio, one process per point ÷ loop | **30.3×** (target ≥ 20×: met) |

The overhead target (≤ 5 % of wall time outside the transients) is met by the
loop itself (0.4 %) but not by the whole session: loading
`combined/sky130.lib.spice` costs 3–4 s, more than the 49 transients of one
cell at 1.80 V together (~1.2 s). The deck must load that library (one
`.lib` per session), so at nominal voltage the load dominates a 7×7 run; at
low VDD, where each transient runs for µs of simulated time, the share falls
(0.3–0.6 V, 2×2 VDD/temperature corners of the same cell: 18 s session).

What made the loop cheap: inputs are PULSE sources changed with `alter`
instead of `alterparam` + `reset` (a reset costs ~26 ms, as much as a
transient); the window of each transient is sized from the previous point, so
only the first point of each slew at a new corner needs retries.

Reproduce: `make bench` (or `build/bench_timing_loop --cache DIR --samples 7`).
