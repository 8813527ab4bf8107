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
| `lab-grid-wall-time` (reports/performance.md) | ≤ 15 min | ≈ 310 min (projection: 7 cells × 130 points × 13×13 on 8 cores, from measured per-point session costs; the full run does not fit here) | `make grid GRID=lab-vt` | the session deck costs 54 s per (VDD, T) point for the smallest cell at 13×13; throughput is issue 18's |
