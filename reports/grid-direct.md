# The V/T grid against direct runs

Written by `joulescale grid-direct --grid corners/lab-vt.grid` (`make grid-direct`); do not edit by hand.

(VDD, T) pairs drawn from the whole grid with seed 20261216 (both lists shuffled, paired in turn: every VDD and every temperature appears): tt_0p30V_n40C, tt_0p35V_25C, tt_0p40V_125C, tt_0p45V_0C, tt_0p50V_0C, tt_0p60V_25C, tt_0p70V_125C, tt_0p80V_125C, tt_0p90V_85C, tt_1p00V_85C, tt_1p05V_125C, tt_1p10V_0C, tt_1p15V_25C, tt_1p20V_0C, tt_1p25V_25C, tt_1p30V_85C, tt_1p35V_25C, tt_1p40V_n40C, tt_1p45V_n40C, tt_1p50V_n40C, tt_1p55V_85C, tt_1p60V_85C, tt_1p70V_0C, tt_1p80V_125C, tt_1p90V_0C, tt_1p95V_n40C. At each, 2 off-grid (slew, load) points per arc and input edge: OpenSTA on the point's Liberty against one ngspice process per point (`decks/direct_point.sp`, no loop). An arc passes within 5 %.

- Gate `grid-direct-worst-delay-error`: 1.94 % (bound <= 5 %)
  - from tt_1p95V_n40C lpflow_clkinvkapwr_2 `A ^ -> Y` (delay -1.94 %)
- Gate `grid-direct-worst-transition-error`: 1.87 % (bound <= 5 %)
  - from tt_0p50V_0C lpflow_clkinvkapwr_2 `A ^ -> Y` (transition +1.87 %)

The gates are this run's per-arc rows below with the Left out items of reports/unmet.md removed (none is a
cell or arc at this grid, so nothing is removed); the run was made before that list and not repeated after
it; `make grid-direct` repeats it.

Drawn points without a Liberty:

- tt_0p30V_n40C: no Liberty (a cell failed or did not switch at this point)

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p35V_25C — pass

Liberty: `results/lab-vt/lib/tt_0p35V_25C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.39 % | +1.80 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.54 % | +1.74 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 12711974.28 | 85.37 | 112294039.06 | 112729100.00 | -0.39 % | 153797093.75 | 153805100.00 | -0.01 % | fall/fall |  | ok |
| A ^ -> Y | 77460085.73 | 16.60 | 73653179.69 | 73631550.00 | +0.03 % | 33504343.75 | 32912450.00 | +1.80 % | fall/fall |  | ok |
| A v -> Y | 39867723.39 | 0.81 | 33252585.94 | 33287260.00 | -0.10 % | 9228066.41 | 9133900.00 | +1.03 % | rise/rise |  | ok |
| A v -> Y | 52141569.23 | 0.65 | 40349242.19 | 40568380.00 | -0.54 % | 11129709.96 | 10939290.00 | +1.74 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p40V_125C — pass

Liberty: `results/lab-vt/lib/tt_0p40V_125C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.78 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | +0.04 % | -0.10 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 12711974.28 | 85.37 | 8475781.25 | 8542675.00 | -0.78 % | 3770390.14 | 3784490.00 | -0.37 % | fall/fall |  | ok |
| A ^ -> Y | 77460085.73 | 16.60 | 20974197.27 | 21060340.00 | -0.41 % | 10409334.96 | 10483070.00 | -0.70 % | fall/fall |  | ok |
| A v -> Y | 39867723.39 | 0.81 | -6903372.56 | -6900378.00 | +0.04 % | 4094381.10 | 4098444.00 | -0.10 % | rise/rise |  | ok |
| A v -> Y | 52141569.23 | 0.65 | -9354245.12 | -9350479.00 | +0.04 % | 5174238.28 | 5177387.00 | -0.06 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p45V_0C — pass

Liberty: `results/lab-vt/lib/tt_0p45V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.45 % | +1.02 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | +0.00 % | -0.02 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 2542394.86 | 85.37 | 22217332.03 | 22316900.00 | -0.45 % | 31295367.19 | 31295910.00 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 15492017.15 | 16.60 | 15391290.04 | 15389110.00 | +0.01 % | 6540155.27 | 6474413.00 | +1.02 % | fall/fall |  | ok |
| A v -> Y | 7973544.68 | 0.81 | 9147145.51 | 9146854.00 | +0.00 % | 4095695.80 | 4096381.00 | -0.02 % | rise/rise |  | ok |
| A v -> Y | 10428313.85 | 0.65 | 10672663.09 | 10672130.00 | +0.00 % | 3795911.13 | 3795869.00 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p50V_0C — pass

Liberty: `results/lab-vt/lib/tt_0p50V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.66 % | +1.87 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.36 % | +1.37 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 2542394.86 | 85.37 | 6632036.13 | 6640682.00 | -0.13 % | 7394021.48 | 7394131.00 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 15492017.15 | 16.60 | 11921607.42 | 12000600.00 | -0.66 % | 2842010.99 | 2789970.00 | +1.87 % | fall/fall |  | ok |
| A v -> Y | 7973544.68 | 0.81 | 6557914.06 | 6566563.00 | -0.13 % | 1286933.23 | 1274908.00 | +0.94 % | rise/rise |  | ok |
| A v -> Y | 10428313.85 | 0.65 | 8153250.98 | 8182656.00 | -0.36 % | 1554868.29 | 1533782.00 | +1.37 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p60V_25C — pass

Liberty: `results/lab-vt/lib/tt_0p60V_25C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.73 % | -0.20 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.47 % | -0.06 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 254239.49 | 85.37 | 351415.28 | 351517.00 | -0.03 % | 257486.08 | 257492.30 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 1549201.71 | 16.60 | 1017872.19 | 1025308.00 | -0.73 % | 264256.53 | 264773.20 | -0.20 % | fall/fall |  | ok |
| A v -> Y | 797354.47 | 0.81 | 488384.80 | 489608.20 | -0.25 % | 125976.29 | 126023.10 | -0.04 % | rise/rise |  | ok |
| A v -> Y | 1042831.38 | 0.65 | 596279.72 | 599112.40 | -0.47 % | 161527.76 | 161619.80 | -0.06 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p70V_125C — pass

Liberty: `results/lab-vt/lib/tt_0p70V_125C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.93 % | -1.10 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | +0.37 % | -0.12 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 254239.49 | 85.37 | 150295.99 | 151339.10 | -0.69 % | 54767.36 | 54889.00 | -0.22 % | fall/fall |  | ok |
| A ^ -> Y | 1549201.71 | 16.60 | 355608.61 | 358933.80 | -0.93 % | 204757.14 | 207031.20 | -1.10 % | fall/fall |  | ok |
| A v -> Y | 797354.47 | 0.81 | -47625.24 | -47450.26 | +0.37 % | 76712.71 | 76803.26 | -0.12 % | rise/rise |  | ok |
| A v -> Y | 1042831.38 | 0.65 | -74162.70 | -73891.13 | +0.37 % | 93530.41 | 93622.12 | -0.10 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p80V_125C — pass

Liberty: `results/lab-vt/lib/tt_0p80V_125C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.06 % | +0.51 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -1.53 % | -0.68 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 6355.99 | 85.37 | 6845.39 | 6845.70 | -0.00 % | 3657.47 | 3638.97 | +0.51 % | fall/fall |  | ok |
| A ^ -> Y | 38730.04 | 16.60 | 18389.90 | 18587.06 | -1.06 % | 7359.02 | 7395.04 | -0.49 % | fall/fall |  | ok |
| A v -> Y | 19933.86 | 0.81 | 3479.45 | 3507.14 | -0.79 % | 3619.32 | 3631.29 | -0.33 % | rise/rise |  | ok |
| A v -> Y | 26070.78 | 0.65 | 3471.49 | 3525.45 | -1.53 % | 4443.64 | 4473.96 | -0.68 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_0p90V_85C — pass

Liberty: `results/lab-vt/lib/tt_0p90V_85C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.07 % | +1.21 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -1.06 % | -0.57 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 6355.99 | 85.37 | 5536.58 | 5539.39 | -0.05 % | 2155.81 | 2130.06 | +1.21 % | fall/fall |  | ok |
| A ^ -> Y | 38730.04 | 16.60 | 15646.93 | 15815.87 | -1.07 % | 6378.17 | 6403.44 | -0.39 % | fall/fall |  | ok |
| A v -> Y | 19933.86 | 0.81 | 4962.87 | 4991.05 | -0.56 % | 3394.82 | 3403.51 | -0.26 % | rise/rise |  | ok |
| A v -> Y | 26070.78 | 0.65 | 5462.57 | 5520.98 | -1.06 % | 4245.61 | 4269.97 | -0.57 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p00V_85C — pass

Liberty: `results/lab-vt/lib/tt_1p00V_85C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.30 % | -0.62 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -1.11 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 7627.18 | 85.37 | 5274.53 | 5306.18 | -0.60 % | 1974.82 | 1972.68 | +0.11 % | fall/fall |  | ok |
| A ^ -> Y | 46476.05 | 16.60 | 12935.50 | 13106.35 | -1.30 % | 6830.68 | 6873.13 | -0.62 % | fall/fall |  | ok |
| A v -> Y | 23920.63 | 0.81 | 3476.71 | 3498.90 | -0.63 % | 3426.96 | 3440.46 | -0.39 % | rise/rise |  | ok |
| A v -> Y | 31284.94 | 0.65 | 3624.60 | 3665.46 | -1.11 % | 4137.44 | 4166.43 | -0.70 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p05V_125C — pass

Liberty: `results/lab-vt/lib/tt_1p05V_125C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.29 % | +1.15 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -1.73 % | -0.53 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 3432.23 | 85.37 | 2626.56 | 2641.91 | -0.58 % | 1178.13 | 1164.79 | +1.15 % | fall/fall |  | ok |
| A ^ -> Y | 20914.22 | 16.60 | 5628.94 | 5702.40 | -1.29 % | 3203.05 | 3231.71 | -0.89 % | fall/fall |  | ok |
| A v -> Y | 10764.29 | 0.81 | 770.38 | 777.16 | -0.87 % | 1377.61 | 1382.57 | -0.36 % | rise/rise |  | ok |
| A v -> Y | 14078.22 | 0.65 | 668.31 | 680.05 | -1.73 % | 1636.82 | 1645.58 | -0.53 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p10V_0C — pass

Liberty: `results/lab-vt/lib/tt_1p10V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -0.96 % | +1.15 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.55 % | -0.04 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 3432.23 | 85.37 | 2687.63 | 2700.01 | -0.46 % | 1044.39 | 1032.51 | +1.15 % | fall/fall |  | ok |
| A ^ -> Y | 20914.22 | 16.60 | 7373.24 | 7444.88 | -0.96 % | 2851.44 | 2864.91 | -0.47 % | fall/fall |  | ok |
| A v -> Y | 10764.29 | 0.81 | 4856.50 | 4870.37 | -0.28 % | 1457.12 | 1456.95 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 14078.22 | 0.65 | 5891.16 | 5923.61 | -0.55 % | 1908.75 | 1909.57 | -0.04 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p15V_25C — pass

Liberty: `results/lab-vt/lib/tt_1p15V_25C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.01 % | +0.74 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.62 % | +0.03 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 1144.08 | 85.37 | 1188.71 | 1188.69 | +0.00 % | 709.78 | 704.57 | +0.74 % | fall/fall |  | ok |
| A ^ -> Y | 6971.41 | 16.60 | 2662.22 | 2689.46 | -1.01 % | 1112.19 | 1117.77 | -0.50 % | fall/fall |  | ok |
| A v -> Y | 3588.10 | 0.81 | 1492.18 | 1496.93 | -0.32 % | 502.24 | 502.09 | +0.03 % | rise/rise |  | ok |
| A v -> Y | 4692.74 | 0.65 | 1786.71 | 1797.77 | -0.62 % | 653.07 | 653.12 | -0.01 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p20V_0C — pass

Liberty: `results/lab-vt/lib/tt_1p20V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.01 % | +0.82 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.51 % | +0.07 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 1144.08 | 85.37 | 1112.24 | 1112.20 | +0.00 % | 629.64 | 624.51 | +0.82 % | fall/fall |  | ok |
| A ^ -> Y | 6971.41 | 16.60 | 2509.36 | 2534.89 | -1.01 % | 1056.09 | 1061.47 | -0.51 % | fall/fall |  | ok |
| A v -> Y | 3588.10 | 0.81 | 1607.03 | 1611.33 | -0.27 % | 458.24 | 458.02 | +0.05 % | rise/rise |  | ok |
| A v -> Y | 4692.74 | 0.65 | 1952.16 | 1962.27 | -0.51 % | 596.12 | 595.71 | +0.07 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p25V_25C — pass

Liberty: `results/lab-vt/lib/tt_1p25V_25C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.09 % | -0.58 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.61 % | -0.03 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 572.04 | 85.37 | 726.95 | 727.04 | -0.01 % | 547.23 | 545.51 | +0.32 % | fall/fall |  | ok |
| A ^ -> Y | 3485.70 | 16.60 | 1294.72 | 1308.98 | -1.09 % | 610.79 | 614.37 | -0.58 % | fall/fall |  | ok |
| A v -> Y | 1794.05 | 0.81 | 701.54 | 703.76 | -0.32 % | 246.89 | 246.89 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 2346.37 | 0.65 | 835.56 | 840.67 | -0.61 % | 315.84 | 315.93 | -0.03 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p30V_85C — pass

Liberty: `results/lab-vt/lib/tt_1p30V_85C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.35 % | -0.73 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.87 % | -0.64 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 572.04 | 85.37 | 680.40 | 680.45 | -0.01 % | 520.41 | 517.43 | +0.58 % | fall/fall |  | ok |
| A ^ -> Y | 3485.70 | 16.60 | 1020.96 | 1034.98 | -1.35 % | 625.70 | 630.29 | -0.73 % | fall/fall |  | ok |
| A v -> Y | 1794.05 | 0.81 | 345.24 | 346.98 | -0.50 % | 250.51 | 251.30 | -0.32 % | rise/rise |  | ok |
| A v -> Y | 2346.37 | 0.65 | 377.57 | 380.89 | -0.87 % | 302.94 | 304.88 | -0.64 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p35V_25C — pass

Liberty: `results/lab-vt/lib/tt_1p35V_25C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.18 % | -0.68 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.62 % | -0.14 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 330.51 | 85.37 | 518.62 | 518.71 | -0.02 % | 456.11 | 455.86 | +0.06 % | fall/fall |  | ok |
| A ^ -> Y | 2013.96 | 16.60 | 731.60 | 740.34 | -1.18 % | 392.21 | 394.91 | -0.68 % | fall/fall |  | ok |
| A v -> Y | 1036.56 | 0.81 | 376.06 | 377.28 | -0.32 % | 144.96 | 145.06 | -0.07 % | rise/rise |  | ok |
| A v -> Y | 1355.68 | 0.65 | 443.45 | 446.20 | -0.62 % | 181.62 | 181.88 | -0.14 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p40V_n40C — pass

Liberty: `results/lab-vt/lib/tt_1p40V_n40C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.04 % | -0.69 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.38 % | -0.07 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 330.51 | 85.37 | 475.09 | 475.16 | -0.02 % | 394.75 | 394.29 | +0.12 % | fall/fall |  | ok |
| A ^ -> Y | 2013.96 | 16.60 | 737.07 | 744.78 | -1.04 % | 355.70 | 358.19 | -0.69 % | fall/fall |  | ok |
| A v -> Y | 1036.56 | 0.81 | 501.04 | 502.06 | -0.20 % | 121.13 | 121.21 | -0.07 % | rise/rise |  | ok |
| A v -> Y | 1355.68 | 0.65 | 613.81 | 616.13 | -0.38 % | 150.59 | 150.65 | -0.04 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p45V_n40C — pass

Liberty: `results/lab-vt/lib/tt_1p45V_n40C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.03 % | -0.89 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.38 % | -0.22 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 349.19 | 349.33 | -0.04 % | 367.20 | 367.13 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 365.24 | 369.06 | -1.03 % | 184.54 | 186.20 | -0.89 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 215.19 | 215.65 | -0.21 % | 54.98 | 55.06 | -0.15 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 261.06 | 262.05 | -0.38 % | 66.21 | 66.35 | -0.22 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p50V_n40C — pass

Liberty: `results/lab-vt/lib/tt_1p50V_n40C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.10 % | -0.89 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.40 % | -0.22 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 330.27 | 330.37 | -0.03 % | 344.72 | 344.65 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 338.25 | 342.01 | -1.10 % | 183.25 | 184.90 | -0.89 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 198.15 | 198.60 | -0.23 % | 54.92 | 55.01 | -0.15 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 239.17 | 240.13 | -0.40 % | 66.16 | 66.30 | -0.22 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p55V_85C — pass

Liberty: `results/lab-vt/lib/tt_1p55V_85C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.39 % | -0.99 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.70 % | -0.63 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 349.06 | 349.13 | -0.02 % | 381.48 | 381.45 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 285.22 | 289.23 | -1.39 % | 204.64 | 206.67 | -0.99 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 87.67 | 88.04 | -0.42 % | 62.95 | 63.17 | -0.36 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 95.09 | 95.77 | -0.70 % | 73.22 | 73.69 | -0.63 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p60V_85C — pass

Liberty: `results/lab-vt/lib/tt_1p60V_85C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.43 % | -1.03 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.66 % | -0.59 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 335.14 | 335.21 | -0.02 % | 365.43 | 365.39 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 265.14 | 268.97 | -1.43 % | 201.88 | 203.99 | -1.03 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 79.20 | 79.52 | -0.40 % | 60.28 | 60.50 | -0.36 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 85.55 | 86.11 | -0.66 % | 69.60 | 70.01 | -0.59 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p70V_0C — pass

Liberty: `results/lab-vt/lib/tt_1p70V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.53 % | -0.95 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.58 % | -0.55 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 288.79 | 288.84 | -0.02 % | 301.96 | 301.91 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 238.69 | 242.41 | -1.53 % | 186.91 | 188.71 | -0.95 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 112.61 | 113.00 | -0.34 % | 57.07 | 57.23 | -0.29 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 128.90 | 129.66 | -0.58 % | 67.39 | 67.76 | -0.55 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p80V_125C — pass

Liberty: `results/lab-vt/lib/tt_1p80V_125C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.27 % | -0.99 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.69 % | -0.34 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 303.81 | 303.86 | -0.02 % | 335.73 | 335.71 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 206.60 | 209.26 | -1.27 % | 190.80 | 192.71 | -0.99 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 43.11 | 43.28 | -0.39 % | 51.51 | 51.62 | -0.22 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 44.40 | 44.71 | -0.69 % | 59.81 | 60.01 | -0.34 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p90V_0C — pass

Liberty: `results/lab-vt/lib/tt_1p90V_0C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.81 % | -1.14 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.43 % | -0.46 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 255.35 | 255.39 | -0.02 % | 265.91 | 265.85 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 172.29 | 175.47 | -1.81 % | 178.59 | 180.65 | -1.14 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 79.06 | 79.27 | -0.27 % | 49.38 | 49.54 | -0.31 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 89.67 | 90.06 | -0.43 % | 56.68 | 56.94 | -0.46 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_1p95V_n40C — pass

Liberty: `results/lab-vt/lib/tt_1p95V_n40C.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 2 | 2 | -1.94 % | -1.10 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 2 | 2 | -0.42 % | -0.53 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 237.90 | 237.93 | -0.01 % | 242.45 | 242.32 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 159.09 | 162.24 | -1.94 % | 171.64 | 173.54 | -1.10 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 89.53 | 89.77 | -0.27 % | 48.64 | 48.81 | -0.34 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 103.00 | 103.44 | -0.42 % | 55.92 | 56.22 | -0.53 % | rise/rise |  | ok |

</details>

