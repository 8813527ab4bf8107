# Figures not yet met

The one list of what is not met. The first table holds measured figures below
their target: each row names a `Figure` line of a report in `reports/`; a test
(`UnmetList`) fails when a report's figure misses its target without a row
here, or when a row's figure now meets it. An accuracy gate never stands in
that table: it is a `Gate` line over what is written, and what missed it is a
row of the "Left out" table below, not written into any library or model.
`.ci/run` prints this list; `make release` refuses while it holds a row.

| figure | target | measured | command | reason |
|---|---|---|---|---|
| `outside-transient-share` (reports/performance.md) | ≤ 5 % | 49.6 % | `make bench` | the session loads `combined/sky130.lib.spice` once (3.7 s), as long as all transients of a small cell at 1.80 V on a 7×7 grid |
| `lab-wall-time` (reports/performance.md) | ≤ 120 s | 2107.6 s with 3 jobs (the helper limit on the shared machine; load average 17–24); the last 8-job run gave 816.8 s | `make lab JOBS=3` on a cold cache under `/usr/bin/time` | the CPU sum (1652 s) bounds an idle 8-core run at ≥ 206 s; the deck change saves ≈ 12 % CPU on the heavy cells (A/B at 7×7) and nothing on nand2_1: the steps are set by ngspice's error control at the edges, and ≈ 4× CPU per step is transistor count |
| `lab-speedup` (reports/performance.md) | ≥ 2.9 x | 1.61 x (1317.3 s → 816.8 s, 8 jobs, both on a loaded machine; not re-measured with 8 jobs since: the helper limit is 3) | `make lab` before (`PARTS_ALL=1` or main) and after, cold caches | as above: splitting sessions removed the serial tail; the deck change (≈ 12 % of the heavy cells' CPU) is not enough for 2.9× |
| `lab-core-utilisation` (reports/performance.md) | ≥ 80 % | 24.0 % of 8 cores (8-job run; the 3-job run gives 26.1 % of 3 cores) | CPU / (wall × cores) of `make lab` under `/usr/bin/time` | other sessions held ≈ 2/3 of the machine; not measurable on an idle machine today |
| `slowest-cell-cpu-per-value-ratio` (reports/performance.md) | ≤ 3 x | 7.0 x (latch 264.8 ms, nand2_1 37.7 ms per CSV row; before 9.6 x); over the ngspice timing sessions alone 9.1 x (`bench_cells`) | `make lab` with the `JS=` timing wrapper; `build/bench_cells` | per value the latch has 1.5× the transients (two values per set-up sequence), 2.07× the time steps per transient (error control at three edges) and 3.9× the CPU per step (16 transistors against 4); the deck's re-runs are gone (1.08 transients per point); ramping the set-up edges faster moved latch delays by 0.58 % and a coarser carried step a 1.3 ps delay by 69 fs (2.5× the old deck's own 28 fs error), so neither is in |
| `lab-grid-wall-time` (reports/performance.md) | ≤ 15 min | ≈ 310 min (projection: 7 cells × 130 points × 13×13 on 8 cores, from measured per-point session costs; the full run does not fit here) | `make grid GRID=lab-vt` | the session deck costs 54 s per (VDD, T) point for the smallest cell at 13×13; the issue-18 deck change (≈ 12 % of the heavy cells' CPU at 1.80 V) is not re-measured at the grid's voltages |
| `ci-2-core-minutes` (reports/performance.md) | ≤ 20 min (issue 18; the project limit is 60) | 49.0 min (2938 s, 291 tests, the other six cores busy; 40.0 min before isobufsrc_4 joined the cold-near-threshold sample) | `taskset -c 0,1 bash .ci/run` on a fresh clone | about 10 min is the build on 2 cores; the cold-near-threshold sample alone takes 20 min (isobufsrc_4's 13×13 session at 0.60 V runs as one session on one core); the rest is the lab-nominal 13×13 sessions the Liberty, latch, SDF, ring and direct tests share (≈ 1250 s of ngspice CPU) and the hot-sign-off sample |
| `kit-cell-corner-coverage` (reports/kit-agreement-family.md) | ≥ 100 % | 12.9 % (58 of 448 cell × corner pairs: all 28 cells with arcs at lab-nominal and ss_n40C_1v28, 2 at ff_n40C_1v95) | same | the family's 13×13 lab run (x16 cells ≈ 50 min each under load) and the 7×7 kit corners did not fit into one afternoon at JOBS=3 on a shared machine |
| `kit-median-internal-power-error-input-pins` (reports/kit-agreement.md) | <= 25 % (no bound from the mission; the plain-netlist delay bound) | 38.6 % (16 kit points, 7 lab cells; output pins 10.5 %, all 13.5 %) | `make power-agreement JOBS=3` | the input-pin groups (edges that move no output) come out 1.8-2.4x smaller than the kit's with the same sign, e.g. inputiso0p_1 A -1.39 fJ vs -2.73 fJ at tt; `make power-playback` (reports/power-playback.md) measures each input edge's supply energy in a run of its own of the kit netlist: inputiso0p_1 A rising while SLEEP is 1, -1.387 fJ direct and -1.387 fJ ours at lab-nominal (0.01 ns), so ours is what the netlist draws from its supplies and the kit counts something else on input edges (not found yet); the output-pin tables agree (10.5 %); not an accuracy gate: the requirements bound the kit timing tables only, and the power written is judged by the direct playback (reports/power-playback.md, its Gates) |
| `vt-model-lab-cells` (reports/vt-model.md) | ≥ 7 cells | 6 cells (not modelled: inputisolatch_1) | `make vt-model VT_CELLS="<the 7 lab cells>"` | the latch's data did not finish: with the retry step fixed (`decks/timing_transient.sp`, DeckWindowRetry) 161 of its 218 fit points ran; at 0.25 V, 0 °C and 0.35 V, −30 °C `SLEEP_B ^ -> Q` settles at the coarse step of a grown window and not at the fine step the edge check then asks for (1.1 ms over a 9 920 s window: 9e6 steps), so each retry alternates and grows 4×; ngspice reached 12.2 GB (killed by the kernel's OOM killer, exit 137) and 16.5 GB. The deck now has a budget of steps per transient (`transient_steps`, 1e6, a count; such a point is `step_budget`, reported, never a value), built after this run: the latch's 57 remaining fit points and its fit are not yet run with it |
| `vt-inversion-lab-cells` (reports/vt-model.md) | ≥ 7 cells | 6 cells (every row of the six within one 25 mV step; the latch has no model, row above) | `make vt-model VT_CELLS="<the 7 lab cells>"` | the latch (row above) |
| `planted-fault-clkbufkapwr-8-other-arcs-failing` (reports/planted-faults.md) | ≤ 0 arcs | 1 arc (`A v -> X` of lpflow_clkbufkapwr_8 at hot-7x7: delay +13.8 %, transition −7.2 %; the caught rise arc `A ^ -> X` +112 %) | `ctest -R PlantedFault.ClkbufOutputPmosLengthDoubledAtHot7x7` | the fault (output PMOS X7-X9, X12-X16 twice as long) doubles those PMOS's gate area, which the first stage charges when A falls, so the fall arc slows as well; the test asserts the rise arc is caught by value and moves more than twice as far; no validation point or tolerance is chosen to hide the fall arc |

## Left out

Each row is a cell, arc, corner or V/T-model region that missed an accuracy
gate, with its measured error. The writers read this table (`--left-out`,
default this file) and leave the item out: `joulescale liberty` writes no file
for a left-out cell and no timing group for a left-out arc, `merge` passes over
the cell, `joulescale liberty --model` refuses a left-out region, the POCV
library is not written. A row goes once its gate, run again with the item
written, passes; where the report can still measure a left-out item it prints a
`Left out` line with the figure, and `UnmetList` fails once that figure passes.

| item | gate | measured | bound | command | reason |
|---|---|---|---|---|---|
| `vt-model lpflow_clkinvkapwr_2 below-0p5v` | `vt-heldout-lpflow-clkinvkapwr-2-below-0p5v` | 11.7 % (transition, A v -> Y at 0.325 V, −35 °C, a 283 ms ramp into 27 fF; delays within 4.3 %) | ≤ 5 % | `make vt-model` | 0.325 V, −35 °C: clkinvkapwr_2 switches at −40 °C only from 0.35 V, so the residual is carried from 0.35 V and from −30 °C; every design misses there alike (interpolation −12.5 %); the selection points gave 0.47 % for this region |
| `vt-model lpflow_clkinvkapwr_2 0p5-1p0v` | `vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v` | 5.25 % (transition, A v -> Y at 0.975 V, −35 °C, a 22 ns ramp into 2.8 fF; delays within 0.7 %) | ≤ 5 % | `make vt-model` | a slow ramp into a light load at the coldest held-out temperature, between the −40 and −30 °C fit points; stage+correction is −5.20 % there and interpolation −4.23 %; the selection points gave 1.37 % for this region |
| `vt-model nand2_1 below-0p5v` | `vt-heldout-nand2-1-below-0p5v` | 66.9 % (transition and delay, A v -> Y at 0.325 V, −35 °C, 7.6–8.7 ms ramps into 7–53 fF; the other held-out points below 0.5 V within 1.9 %) | ≤ 5 % | `make vt-model` | 0.325 V, −35 °C lies below the lowest switching fit VDD at −40 °C (0.40 V) and between fit VDDs at −30 °C (0.35 V switches, 0.30 V does not): the residual is carried there from the nearest fit points that switch; the selection points (0.375 V at −20, 50, 100 °C) never probe that corner |
| `vt-model lpflow_inputiso1n_1 below-0p5v` | `vt-heldout-lpflow-inputiso1n-1-below-0p5v` | 47.5 % (delay, SLEEP_B ^ -> X at 0.475 V, 115 °C, a 152 ns ramp into 80 fF; transition within 5.4 %) | ≤ 5 % | `make vt-model` | hot and near threshold, the residual spline of the kept design (stage+correction+blend) moves the three-stage `SLEEP_B` chain's delay (itself +25.3 % there) to +47.5 %, while the interpolation design is within 0.75 % at the same points; the selection points (0.375 V) gave 7.34 % (transition) for this region |
| `vt-model lpflow_inputiso0p_1 0p5-1p0v` | `vt-heldout-lpflow-inputiso0p-1-0p5-1p0v` | 6.85 % (transition, A v -> X at 0.725 V, −35 °C, a 2.9 µs ramp into 16 fF; delays within 2.7 %; the design kept on the selection points is interpolation) | ≤ 5 % | `make vt-model` | the coldest held-out temperature, −35 °C, lies between the −40 and −30 °C fit points, the kept design (interpolation, chosen per cell since issue 45) carries the measured tables over (ln VDD, −1/T); on the selection points (0.875 V, −20 °C) this region was 7.56 % with the same design |
| `vt-model lpflow_clkbufkapwr_8 0p5-1p0v` | `vt-heldout-lpflow-clkbufkapwr-8-0p5-1p0v` | 10.6 % (transition, A v -> X at 0.975 V, −35 °C, a 67 ns ramp into 4.8 fF; delays within 0.75 %) | ≤ 5 % | `make vt-model` | the kept design (stage+correction, chosen on the selection points, where this region was 4.10 %) corrects a chain that is −22 % off there by a residual that moves fast between the −40 and −30 °C fit points; at the same point stage+correction+blend is +7.2 % and interpolation +2.5 % |
| `liberty ss_100C_1v60 nand2_1 A Y` | `direct-worst-delay-abs-error` | −3.62 ps (`A ^ -> Y` at 3.99 ns, 0.678 fF, the middle of the last slew and first load interval: OpenSTA 27.82 ps, direct 31.44 ps; `A v -> Y` within +0.02 ps and −1.05 %) | ≤ 2 ps (below 40 ps) | `make validate-direct` | the delay changes sign inside the last slew interval (2.979–5 ns) of the kit's refined 13×13 grid, and bilinear interpolation misses between table points that agree with direct runs within 0.021 %; hot-sign-off, the same PVT, passes on nand2_1's chosen axes (`make choose-grid CORNER=hot-sign-off`, a point at 3.859 ns); the kit corners keep the kit's points refined ×2 |
| `liberty ss_100C_1v60 lpflow_isobufsrc_4 SLEEP X` | `direct-worst-delay-error` | −5.45 % (`SLEEP ^ -> X` at 3.99 ns, 0.697 fF, the middle of the last slew and first load interval: OpenSTA 69.93 ps, direct 73.96 ps) | ≤ 5 % | `make validate-direct` | the same interval, grid points around it within 0.044 %; at hot-sign-off (the same PVT) the cell's chosen axes pass |
| `liberty ss_n40C_1v28 lpflow_isobufsrc_4 A X` | `direct-worst-transition-error` | +6.02 % (`A v -> X` at 3.99 ns, 0.639 fF, the middle of the last slew and first load interval: OpenSTA 108.1 ps, direct 102.0 ps; delay −0.21 %) | ≤ 5 % | `make validate-direct` | between table points that agree with direct runs within 0.0037 %: the output transition bends inside the last slew interval of the refined kit grid |
| `liberty ss_n40C_1v28@extracted` | `kit-extracted-worst-corner-median-delay-error` | 10.8 % (the other 15 corners 6.7–9.0 %) | ≤ 10 % | `make kit-agreement NETLIST=extracted JOBS=6` | the coldest, lowest-supply ss point: ours slower on the rising outputs (hvt PMOS pull-ups near their threshold at 1.28 V, −40 °C: inputiso1n_1 SLEEP_B→X +45.6 %, nand2_1 +37–39 %, signed median +7.6 %) while the falling ones are within 3–15 %; with the continuous library the same point was 15.2 %; extresist resistances would slow it further (reports/extraction.md) |
| `liberty lab-nominal lpflow_isobufsrc_16` | `kit-worst-cell-median-delay-error` | 34.2 % (lab-nominal and ss_n40C_1v28 together, 388 delay points) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | the x16 cells, ours faster at every point; the error grows with the number of output fingers (isobufsrc x1 14.2 % … x16 34.2 %), as the layout wiring capacitance the plain netlists lack would make it; not yet measured with `NETLIST=extracted` |
| `liberty ss_n40C_1v28 lpflow_isobufsrc_16` | `kit-worst-cell-median-delay-error` | 34.2 % (the row above) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | the row above |
| `liberty lab-nominal lpflow_isobufsrckapwr_16` | `kit-worst-cell-median-delay-error` | 28.0 % (lab-nominal and ss_n40C_1v28 together, 392 delay points) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | as isobufsrc_16 |
| `liberty ss_n40C_1v28 lpflow_isobufsrckapwr_16` | `kit-worst-cell-median-delay-error` | 28.0 % (the row above) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | as isobufsrc_16 |
| `liberty lab-nominal lpflow_clkinvkapwr_16` | `kit-worst-cell-median-delay-error` | 27.6 % (lab-nominal, ss_n40C_1v28 and ff_n40C_1v95 together, 288 delay points) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | as isobufsrc_16 (clkinvkapwr x1 14.4 % … x16 27.6 %) |
| `liberty ss_n40C_1v28 lpflow_clkinvkapwr_16` | `kit-worst-cell-median-delay-error` | 27.6 % (the row above) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | as isobufsrc_16 |
| `liberty ff_n40C_1v95 lpflow_clkinvkapwr_16` | `kit-worst-cell-median-delay-error` | 27.6 % (the row above) | ≤ 25 % | `make kit-agreement-family CELLS=lpflow JOBS=3` | as isobufsrc_16 |
| `liberty ss_n40C_1v28 nand2_1` | `ring-error-ss-n40c-1v28` | 10.3 % (OpenSTA 0.7443 GHz, ngspice 0.6748 GHz) | ≤ 10 % | `make ring` | NLDM's ramp input: a middle stage of the ring (stage 2) driven by a copy of the ring's own input edge is 9–10 % slower than driven by a ramp of the same 20–80 % slew into the Liberty pin capacitance (rise 165.3 against 148.5 ps, fall 113.1 against 98.3 ps), and all of the rise difference is the edge's slow approach to the rail past 80 % (that tail replaced by the ramp's line: 147.3 ps); a ramp into the pin capacitance matches the table within 0.1 %, and the real next gate is a lighter load than that capacitance up to 50 % (ring with the real next stage and a ramp: 147.0 ps); OpenSTA also propagates a shorter slew into the stage than the ring makes (60.7 against 75.4 ps). Measured with ngspice decks written for this study on the kit netlist and ss models (not in the project, not repeatable by a make target); the capacitance deck's integration over the ramp alone misses 7–19 % of the pin's settled charge, which arrives after the ramp (not yet changed: by the driver's 50 % point the pin has drawn less than the Liberty value) |
| `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` | `ring-error-ss-n40c-1v28` | 10.3 % (the row above) | ≤ 10 % | `make ring` | the row above |
| `liberty lab-vt__tt_0p90V_125C nand2_1` | `ring-error-lab-vt--tt-0p90v-125c` | 11.0 % (OpenSTA 0.4801 GHz, ngspice 0.4326 GHz; the stage delay 231.16 ps at the transistor level against 208.28 ps from the Liberty) | ≤ 10 % | `make ring` | the V/T grid point 0.9 V, 125 °C, first run by `make ring` for issue 51; OpenSTA faster than the ring, as at ss_n40C_1v28 (the rows above give the measured cause there: NLDM's ramp input against the ring's own edge); not yet studied at this point |
| `liberty lab-vt__tt_0p90V_125C lpflow_clkinvkapwr_2` | `ring-error-lab-vt--tt-0p90v-125c` | 11.0 % (the row above) | ≤ 10 % | `make ring` | the row above |
| `pocv lab-nominal` | `pocv-chain-sigma-error-rise` | 25.6 % (OpenSTA POCV sigma 6.24 ps, transistor-level chain Monte Carlo 8.38 ps, 95 % interval 7.10 .. 9.57 ps) | ≤ 20 % | `make monte-carlo` | the ocv_sigma tables scale each arc's nominal table by one sigma/mu measured at the cell's reference point (middle of the kit grid); in the chain each stage sees its neighbour's pin capacitance and slew, far from that point, and OpenSTA adds the stages' sigmas as independent. Which of the two makes the shortfall is not yet measured (the falling edge is within 20 %: 13.2 %) |
| `liberty hot-sign-off nand2_1 A Y` | `heldback-worst-delay-abs-error` | −3.57 ps (cell_fall at 3.859 ns, 0.654 fF: the middle of the last slew interval 2.979–5 ns; −5.54 % at 0.857 fF) | ≤ 2 ps (below 40 ps) | `make choose-grid CORNER=hot-sign-off`, `make grid-report` | the delay changes sign inside the last slew interval (issue 47); the choice before issue 56 put 3.859 ns next to 5 ns, an interval with no held-back point, and the 4.139 ns direct point passed; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty hot-sign-off lpflow_isobufsrc_4 SLEEP X` | `heldback-worst-delay-error` | −5.30 % (cell_fall at 3.859 ns, 0.5 fF) | ≤ 5 % | `make choose-grid CORNER=hot-sign-off`, `make grid-report` | the same last slew interval; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_isobufsrc_4 A X` | `heldback-worst-transition-error` | +14.45 % (fall_transition at 181.3 µs, 0.97 fF; the case c-cold-interp reads +5.03 … +5.10 % at its three points) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_isobufsrc_4 SLEEP X` | `heldback-worst-transition-error` | +7.03 % (fall_transition at 0.628 µs, 21.4 fF; the case c-cold-interp reads −5.24 % cell_fall and +5.69 % rise_transition) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_clkinvkapwr_2 A Y` | `heldback-worst-transition-error` | +5.72 % (fall_transition at 0.628 µs, 1.40 fF; the case c-cold-interp reads +5.36 % at 940.9 ns, 3.94 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_inputiso0p_1 A X` | `heldback-worst-transition-error` | +5.19 % (fall_transition at 35.9 µs, 0.5 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_inputiso1n_1 A X` | `heldback-worst-transition-error` | +6.59 % (fall_transition at 121 µs, 52.6 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_clkbufkapwr_8 A X` | `heldback-worst-transition-error` | +14.20 % (fall_transition at 181.3 µs, 26.4 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold lpflow_inputisolatch_1 D Q` | `heldback-worst-transition-error` | +8.39 % (fall_transition at 181.3 µs, 31.3 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold nand2_1 A Y` | `heldback-worst-transition-error` | +5.07 % (rise_transition at 35.9 µs, 0.5 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty cold-near-threshold nand2_1 B Y` | `heldback-worst-transition-error` | +6.01 % (fall_transition at 0.628 µs, 0.5 fF) | ≤ 5 % | `make choose-grid CORNER=cold-near-threshold`, `make grid-report` | at 0.60 V the slew axis spans 16 ns … 272 µs (1.7e4×) and the output transition bends where it follows a slow input; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty ff_n40C_1v95 nand2_1 A Y` | `heldback-worst-delay-abs-error` | −2.08 ps (cell_fall at 1.217 ns, 4.91 fF: the last slew interval 0.988–1.5 ns; the case c-cold-interp reads −2.11 ps there) | ≤ 2 ps (below 40 ps) | `make choose-grid CORNER=ff_n40C_1v95 CHOOSE_ARGS=--all-candidates`, `make grid-report` | the delay crosses zero inside the last slew interval of the kit's refined 13×13; the direct check's points (drawn and the four corner cells) never landed there; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty ff_n40C_1v95 nand2_1 B Y` | `heldback-worst-delay-abs-error` | −2.12 ps (cell_fall at 1.217 ns, 4.91 fF; the case c-cold-interp reads −2.13 ps) | ≤ 2 ps (below 40 ps) | `make choose-grid CORNER=ff_n40C_1v95 CHOOSE_ARGS=--all-candidates`, `make grid-report` | as A Y |
| `liberty ff_n40C_1v95 lpflow_isobufsrc_4 SLEEP X` | `heldback-worst-delay-error` | −5.84 % (cell_fall at 1.217 ns, 30.0 fF: the last slew interval 0.988–1.5 ns) | ≤ 5 % | `make choose-grid CORNER=ff_n40C_1v95 CHOOSE_ARGS=--all-candidates`, `make grid-report` | the last slew interval of the kit's refined 13×13; 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty ss_100C_1v60 nand2_1 A Y` | `heldback-worst-delay-abs-error` | −3.57 ps (cell_fall at 3.859 ns, 0.654 fF; −5.54 % at 0.857 fF) | ≤ 2 ps (below 40 ps) | `make choose-grid CORNER=ss_100C_1v60 CHOOSE_ARGS=--all-candidates`, `make grid-report` | the held-back middle of the interval where the direct check's corner-cell point missed (the row above, issue 47); 13 points per axis leave it past the bound at a held-back point; no table is refined past 13 points (that needs a denser measured grid, which `choose-grid` does not build) |
| `liberty ss_100C_1v60 lpflow_isobufsrc_4 SLEEP X` | `heldback-worst-delay-error` | −5.30 % (cell_fall at 3.859 ns, 0.5 fF) | ≤ 5 % | `make choose-grid CORNER=ss_100C_1v60 CHOOSE_ARGS=--all-candidates`, `make grid-report` | as nand2_1 A Y |
| `liberty ff_100C_1v95` | `direct-failed-edges` | 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) | ≤ 0 edges | `make validate-direct` | the kit's slew axis starts at 10 ps and the corner keeps it (refined ×2): the cells at this corner produce faster edges than their own tables start at, so a timed path through them is read off the axes and the whole-path gate cannot run; the axes are not extended (not built), so the corner's cells are not written |
| `liberty ff_n40C_1v56` | `direct-failed-edges` | 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) | ≤ 0 edges | `make validate-direct` | the kit's slew axis starts at 10 ps and the corner keeps it (refined ×2): the cells at this corner produce faster edges than their own tables start at, so a timed path through them is read off the axes and the whole-path gate cannot run; the axes are not extended (not built), so the corner's cells are not written |
| `liberty ff_n40C_1v65` | `direct-failed-edges` | 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) | ≤ 0 edges | `make validate-direct` | the kit's slew axis starts at 10 ps and the corner keeps it (refined ×2): the cells at this corner produce faster edges than their own tables start at, so a timed path through them is read off the axes and the whole-path gate cannot run; the axes are not extended (not built), so the corner's cells are not written |
| `liberty ff_n40C_1v76` | `direct-failed-edges` | 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) | ≤ 0 edges | `make validate-direct` | the kit's slew axis starts at 10 ps and the corner keeps it (refined ×2): the cells at this corner produce faster edges than their own tables start at, so a timed path through them is read off the axes and the whole-path gate cannot run; the axes are not extended (not built), so the corner's cells are not written |
| `liberty ff_n40C_1v95` | `direct-failed-edges` | 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) | ≤ 0 edges | `make validate-direct` | the kit's slew axis starts at 10 ps and the corner keeps it (refined ×2): the cells at this corner produce faster edges than their own tables start at, so a timed path through them is read off the axes and the whole-path gate cannot run; the axes are not extended (not built), so the corner's cells are not written |
| `liberty ff_100C_1v95` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ff_100C_1v95 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ff_n40C_1v56` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ff_n40C_1v56 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ff_n40C_1v65` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ff_n40C_1v65 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ff_n40C_1v76` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ff_n40C_1v76 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_100C_1v40` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_100C_1v40 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_n40C_1v28` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_n40C_1v28 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_n40C_1v35` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_n40C_1v35 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_n40C_1v40` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_n40C_1v40 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_n40C_1v44` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_n40C_1v44 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ss_n40C_1v60` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | no dense grid measured at this corner yet: `make choose-grid CORNER=ss_n40C_1v60 CHOOSE_ARGS=--all-candidates` (25×25 around the 13×13, ≈ 1 CPU-hour for the 7 cells at lab-nominal, more at ss) was not run in this session |
| `liberty ls-two-supplies` | `heldback-unjudged-cells` | 7 cells not judged between index points | ≤ 0 cells | `make grid-report` | the corner sweeps VPWR and the level shifters' input rail on the kit's 7×7 grid (30 points); no dense grid is measured for a sweep |
