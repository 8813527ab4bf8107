# Figures not yet met

The one list of measured figures below their target. Each row names a
`Figure` line of a report in `reports/`; a test (`UnmetList`) fails when a
report's figure misses its target without a row here, or when a row's figure
now meets it. `.ci/run` prints this list; `make release` refuses while it holds
a row.

| figure | target | measured | command | reason |
|---|---|---|---|---|
| `outside-transient-share` (reports/performance.md) | ≤ 5 % | 49.6 % | `make bench` | the session loads `combined/sky130.lib.spice` once (3.7 s), as long as all transients of a small cell at 1.80 V on a 7×7 grid |
| `ring-error-ss-n40c-1v28-stand-in` (reports/ring-oscillator.md) | ≤ 10 % | 10.8 % (OpenSTA 0.7476 GHz, ngspice 0.6748 GHz) | `make ring` | a stand-in kit corner (1.28 V, −40 °C, kit 7×7 grid) until the V/T grid exists; OpenSTA's inverter rise delays are 11–18 % short of ngspice there, cause not yet found (the grid is not it: 7×7 at 1.80 V gives +3.25 %) |
| `kit-extracted-median-delay-error` (reports/kit-agreement.md) | ≤ 10 % | 13.0 % | `make kit-agreement NETLIST=extracted JOBS=4` | met at tt (6.1 %, 5.7 %) and ss_n40C_1v76; at the ff and ss kit points our extracted delays keep the plain netlist's process-corner offset (about ±10 points, ours slower at ff and faster at ss), a model-section difference, not the netlist (reports/extraction.md) |
| `kit-extracted-worst-corner-median-delay-error` (reports/kit-agreement.md) | ≤ 10 % per corner | 18.5 % (ff_n40C_1v56; ff 14.9–18.5 %, ss except ss_n40C_1v76 11.0–15.2 %) | same | as above |
| `lab-wall-time` (reports/performance.md) | ≤ 120 s | 816.8 s (load average ≈ 19 from other sessions on the 8 cores) | `make lab` on a cold cache under `/usr/bin/time` | the parts keep 8 jobs running, but the machine was shared; on an idle machine the CPU sum (≈ 1250–1570 s) bounds it at ≈ 160–200 s: the deck must spend less CPU per value |
| `lab-speedup` (reports/performance.md) | ≥ 2.9 x | 1.61 x (1317.3 s → 816.8 s, both on a loaded machine) | `make lab` before (`PARTS_ALL=1` or main) and after, cold caches | as above: splitting sessions removes the serial tail, not CPU |
| `lab-core-utilisation` (reports/performance.md) | ≥ 80 % | 24.0 % (before 14.2 %) | CPU / (wall × 8) of `make lab` under `/usr/bin/time` | other sessions held ≈ 2/3 of the machine; not measurable on an idle machine today |
| `slowest-cell-cpu-per-value-ratio` (reports/performance.md) | ≤ 3 x | 9.6 x (latch 278.7 ms, nand2_1 29.1 ms per value) | `make lab` with the `JS=` timing wrapper; `build/bench_cells` | ≈ 3× is transistor count (16 vs 4); the remaining 3.2× is deck (windows, time step, re-runs); the step and window changes that cut 21–42 % of time points move a near-zero delay by 5 % and so fail the 0.5 % requirement |
| `pocv-chain-sigma-error-rise` (reports/monte-carlo.md) | <= 20 % | 25.6 % (OpenSTA POCV sigma 6.24 ps, transistor-level chain Monte Carlo 8.38 ps, 95 % interval 7.10 .. 9.57 ps) | `make monte-carlo` | the ocv_sigma tables scale each arc's nominal table by one sigma/mu measured at the cell's reference point (middle of the kit grid); in the chain each stage sees its neighbour's pin capacitance and slew, far from that point, and OpenSTA adds the stages' sigmas as independent. Which of the two makes the shortfall is not yet measured (the falling edge is within 20 %: 13.2 %) |
| `lab-grid-wall-time` (reports/performance.md) | ≤ 15 min | ≈ 310 min (projection: 7 cells × 130 points × 13×13 on 8 cores, from measured per-point session costs; the full run does not fit here) | `make grid GRID=lab-vt` | the session deck costs 54 s per (VDD, T) point for the smallest cell at 13×13; throughput is issue 18's |
| `ci-2-core-minutes` (reports/performance.md) | ≤ 20 min (issue 18; the project limit is 60) | 45.8 min (2745 s) | `CI=true taskset -c 0,1 bash .ci/run` on a fresh clone | the planted-fault tests characterise at 13×13 (four take 4–14 min each on 2 cores); moving them to 7×7-derived corners (issue 11 asks for that too) and the CPU-per-value work of issue 18 are the levers |
| `kit-median-internal-power-error-input-pins` (reports/kit-agreement.md) | <= 25 % (no bound from the mission; the plain-netlist delay bound) | 38.6 % (16 kit points, 7 lab cells; output pins 10.5 %, all 13.5 %) | `make power-agreement JOBS=3` | the input-pin groups (edges that move no output) come out 1.8-2.4x smaller than the kit's with the same sign, e.g. inputiso0p_1 A -1.39 fJ vs -2.73 fJ at tt; a hand check of the supply charges (VPWR+VPB 0.85 fC on A rising) confirms ours, so the kit counts something else on input edges (not found yet); the output-pin tables agree (10.5 %) and the direct playback is within 0.74 % |
