# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result: **1 arc or chain edges fail**

- Figure `direct-worst-delay-error`: 4.47 % (target <= 5 %)
- Figure `direct-worst-transition-error`: 5.74 % (target <= 5 %)
- Figure `direct-worst-chain-error`: 4.21 % (target <= 10 %)

Failing:

- hot-sign-off sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP v -> X`: worst delay -4.47 %, worst transition 5.74 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 6.29 %

## Every corner and arc

| corner | cell | arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | failed or off the axes | edge mismatch | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.51 % | +0.14 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | +0.19 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.83 % | +0.13 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.28 % | +0.08 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.71 % | +0.38 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -1.27 % | -0.21 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.28 % | -0.20 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.28 % | -0.10 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.79 % | -0.15 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | +0.81 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.37 % | -0.91 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -3.61 % | +2.89 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.78 % | +0.70 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.54 % | +0.47 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -1.10 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.05 % | +0.98 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.52 % | -0.45 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.86 % | -0.38 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.20 % | +0.19 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.33 % | +0.21 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.69 % | -0.68 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.93 % | +1.12 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.82 % | +0.66 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.75 % | -0.93 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.65 % | +0.83 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -1.02 % | -0.70 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.74 % | -0.68 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.32 % | -0.32 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.89 % | +0.24 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | +0.38 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.68 % | +1.22 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -4.47 % | +5.74 % | 0 | 0 | 0 | FAIL |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +2.20 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +1.56 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.46 % | +0.14 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.19 % | +0.29 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.60 % | +0.34 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.79 % | +0.09 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.23 % | +1.19 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.01 % | +4.18 % | 0 | 0 | 0 | pass |

Cells not checked (not in the corner's library):

- hot-sign-off: sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__nand2_1 (not in results/hot-sign-off/joulescale_hot-sign-off.lib)
- cold-near-threshold: sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_inputisolatch_1, sky130_fd_sc_hd__nand2_1 (not in results/cold-near-threshold/joulescale_cold-near-threshold.lib)

## Points at or below 10 ps (not judged in %)

No point has a direct delay of 10 ps or less.

## Cells

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.51 % | +0.14 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.47 % | +0.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.83 % | +0.13 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.28 % | +0.08 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 26.24 | 266.07 | 266.03 | +0.02 % | 283.05 | 283.02 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 71.59 | 2.51 | 95.45 | 95.55 | -0.10 % | 36.65 | 36.61 | +0.10 % | rise/rise |  | ok |
| A ^ -> X | 10.47 | 2.51 | 79.89 | 79.98 | -0.11 % | 36.52 | 36.50 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 113.19 | 2.62 | 105.88 | 106.11 | -0.22 % | 38.23 | 38.18 | +0.13 % | rise/rise |  | ok |
| A ^ -> X | 58.90 | 1.85 | 86.69 | 86.77 | -0.09 % | 30.05 | 30.04 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 682.28 | 1.62 | 152.20 | 152.87 | -0.44 % | 37.68 | 37.70 | -0.06 % | rise/rise |  | ok |
| A ^ -> X | 239.39 | 0.69 | 108.49 | 109.05 | -0.51 % | 21.19 | 21.18 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 260.77 | 4.53 | 145.96 | 146.42 | -0.32 % | 58.91 | 58.83 | +0.14 % | rise/rise |  | ok |
| A ^ -> X | 25.79 | 22.83 | 237.54 | 237.50 | +0.01 % | 247.32 | 247.30 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 18.79 | 26.89 | 265.59 | 265.63 | -0.02 % | 289.83 | 289.81 | +0.01 % | rise/rise |  | ok |
| A v -> X | 117.44 | 1.13 | 141.34 | 141.40 | -0.04 % | 18.72 | 18.74 | -0.11 % | fall/fall |  | ok |
| A v -> X | 84.50 | 2.72 | 135.73 | 135.87 | -0.11 % | 25.60 | 25.63 | -0.11 % | fall/fall |  | ok |
| A v -> X | 10.82 | 20.57 | 170.01 | 170.42 | -0.24 % | 96.36 | 96.19 | +0.18 % | fall/fall |  | ok |
| A v -> X | 342.36 | 10.15 | 281.28 | 282.61 | -0.47 % | 57.44 | 57.41 | +0.04 % | fall/fall |  | ok |
| A v -> X | 500.16 | 91.41 | 605.26 | 606.61 | -0.22 % | 392.66 | 392.40 | +0.07 % | fall/fall |  | ok |
| A v -> X | 75.41 | 0.63 | 117.54 | 117.57 | -0.03 % | 16.23 | 16.25 | -0.12 % | fall/fall |  | ok |
| A v -> X | 11.10 | 19.75 | 167.40 | 167.79 | -0.23 % | 93.04 | 92.87 | +0.19 % | fall/fall |  | ok |
| A v -> X | 18.09 | 69.10 | 329.62 | 330.37 | -0.23 % | 298.11 | 297.97 | +0.05 % | fall/fall |  | ok |
| A v -> X | 20.96 | 19.97 | 172.35 | 172.60 | -0.14 % | 93.95 | 93.77 | +0.19 % | fall/fall |  | ok |
| A v -> X | 258.90 | 38.00 | 340.73 | 341.14 | -0.12 % | 167.88 | 167.77 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 68.82 | 359.38 | 359.70 | -0.09 % | 296.54 | 296.46 | +0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 110.55 | 483.21 | 483.91 | -0.15 % | 472.60 | 472.54 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.46 | 3.17 | 120.05 | 120.26 | -0.17 % | 26.46 | 26.48 | -0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1441.91 | 14.31 | 168.08 | 168.54 | -0.27 % | 71.01 | 70.98 | +0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 27.82 | 0.55 | 95.92 | 96.01 | -0.09 % | 14.63 | 14.64 | -0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 108.59 | 3.80 | 131.34 | 131.66 | -0.24 % | 29.11 | 29.11 | -0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 6.86 | 147.50 | 148.72 | -0.83 % | 41.71 | 41.72 | -0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 909.69 | 28.79 | 233.42 | 234.03 | -0.26 % | 129.42 | 129.25 | +0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 18.50 | 5.30 | 119.67 | 119.78 | -0.09 % | 35.11 | 35.12 | -0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 55.84 | 51.46 | 284.72 | 284.31 | +0.14 % | 223.66 | 223.45 | +0.09 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 133.46 | 1273.50 | 1273.90 | -0.03 % | 1407.55 | 1407.53 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.66 | 106.69 | -0.02 % | 22.26 | 22.27 | -0.04 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 61.99 | 766.21 | 766.72 | -0.07 % | 658.03 | 658.01 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 20.53 | 266.44 | 266.45 | -0.01 % | 223.20 | 223.17 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.35 | 443.62 | 444.84 | -0.28 % | 36.60 | 36.59 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 66.52 | 0.99 | 127.97 | 128.03 | -0.05 % | 21.52 | 21.53 | -0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.44 | 346.19 | 346.75 | -0.16 % | 87.13 | 87.06 | +0.08 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 148.60 | 1217.43 | 1217.11 | +0.03 % | 1566.37 | 1566.30 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 66.27 | 847.79 | 848.32 | -0.06 % | 702.81 | 702.80 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 17.69 | 233.28 | 233.32 | -0.02 % | 193.49 | 193.45 | +0.02 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.71 % | +0.38 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.27 % | -0.21 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.28 % | -0.20 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -0.28 % | -0.10 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.08 | 180.31 | 181.60 | -0.71 % | 78.48 | 78.18 | +0.38 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 82.21 | 691.37 | 691.65 | -0.04 % | 869.38 | 869.32 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 50.99 | 457.44 | 457.68 | -0.05 % | 541.89 | 541.86 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.34 | 213.08 | 213.54 | -0.21 % | 189.01 | 188.97 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.45 | 61.15 | 61.19 | -0.06 % | 22.94 | 22.92 | +0.07 % | rise/rise |  | ok |
| A ^ -> X | 16.34 | 1.05 | 49.46 | 49.50 | -0.07 % | 18.92 | 18.91 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 167.99 | 34.63 | 342.53 | 342.90 | -0.11 % | 370.29 | 370.27 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 217.71 | 1.97 | 106.33 | 106.90 | -0.53 % | 30.16 | 30.11 | +0.17 % | rise/rise |  | ok |
| A ^ -> X | 11.33 | 1.11 | 48.11 | 48.14 | -0.06 % | 19.48 | 19.47 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 360.16 | 19.76 | 256.15 | 256.92 | -0.30 % | 214.91 | 214.93 | -0.01 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.54 | 162.24 | 164.08 | -1.12 % | 31.19 | 31.25 | -0.19 % | fall/fall |  | ok |
| A v -> X | 250.25 | 6.89 | 278.87 | 281.73 | -1.02 % | 56.67 | 56.61 | +0.10 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.26 | 333.47 | 336.20 | -0.81 % | 113.53 | 113.45 | +0.07 % | fall/fall |  | ok |
| A v -> X | 158.62 | 21.42 | 306.72 | 309.25 | -0.82 % | 114.04 | 114.02 | +0.02 % | fall/fall |  | ok |
| A v -> X | 55.30 | 1.11 | 168.81 | 170.98 | -1.27 % | 28.64 | 28.69 | -0.19 % | fall/fall |  | ok |
| A v -> X | 19.46 | 59.38 | 384.37 | 386.29 | -0.50 % | 265.50 | 265.17 | +0.12 % | fall/fall |  | ok |
| A v -> X | 14.15 | 7.51 | 196.74 | 198.69 | -0.98 % | 58.89 | 58.99 | -0.18 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.02 | 346.48 | 349.40 | -0.84 % | 105.08 | 104.94 | +0.14 % | fall/fall |  | ok |
| A v -> X | 106.13 | 10.47 | 243.75 | 246.23 | -1.01 % | 71.02 | 71.09 | -0.09 % | fall/fall |  | ok |
| A v -> X | 100.99 | 4.38 | 210.63 | 213.16 | -1.19 % | 45.39 | 45.48 | -0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.51 | 174.03 | 174.27 | -0.14 % | 36.46 | 36.53 | -0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.09 | 241.00 | 241.67 | -0.28 % | 77.45 | 77.54 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 76.24 | 460.44 | 460.96 | -0.11 % | 334.94 | 334.43 | +0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 11.74 | 230.80 | 231.40 | -0.26 % | 76.04 | 76.13 | -0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 16.64 | 251.55 | 252.00 | -0.18 % | 95.39 | 95.40 | -0.00 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.25 | 214.73 | 215.32 | -0.27 % | 57.80 | 57.91 | -0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 180.51 | 180.95 | -0.24 % | 24.96 | 24.98 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 14.14 | 160.05 | 710.57 | 711.22 | -0.09 % | 685.60 | 685.25 | +0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 54.19 | 375.71 | 376.38 | -0.18 % | 244.53 | 244.06 | +0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 21.91 | 19.11 | 251.69 | 252.09 | -0.16 % | 105.05 | 105.02 | +0.03 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 31.84 | 563.75 | 564.90 | -0.20 % | 340.94 | 340.92 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 50.78 | 1.15 | 108.87 | 108.89 | -0.02 % | 20.11 | 20.10 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 10.67 | 0.98 | 89.92 | 89.93 | -0.01 % | 18.38 | 18.37 | +0.05 % | rise/rise |  | ok |
| SLEEP_B v -> X | 57.14 | 152.69 | 1230.55 | 1231.09 | -0.04 % | 1608.51 | 1608.41 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 4.96 | 187.50 | 188.03 | -0.28 % | 59.27 | 59.23 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 22.49 | 457.24 | 457.61 | -0.08 % | 242.88 | 242.87 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 41.83 | 406.81 | 406.74 | +0.02 % | 445.74 | 445.71 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 428.61 | 429.45 | -0.20 % | 18.39 | 18.41 | -0.10 % | rise/rise |  | ok |
| SLEEP_B v -> X | 63.39 | 80.51 | 703.16 | 702.78 | +0.05 % | 851.35 | 851.31 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 257.62 | 32.36 | 423.57 | 424.04 | -0.11 % | 346.39 | 346.37 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.79 % | -0.15 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.47 % | +0.81 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.37 % | -0.91 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -3.61 % | +2.89 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 332.52 | 78.29 | 451.15 | 452.01 | -0.19 % | 431.22 | 431.19 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 26.98 | 113.43 | 509.39 | 509.50 | -0.02 % | 613.58 | 613.59 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 250.81 | 1.35 | 140.46 | 141.08 | -0.43 % | 33.83 | 33.80 | +0.08 % | rise/rise |  | ok |
| A ^ -> X | 784.56 | 2.75 | 203.00 | 204.62 | -0.79 % | 51.42 | 51.50 | -0.15 % | rise/rise |  | ok |
| A ^ -> X | 15.99 | 2.28 | 77.13 | 77.13 | -0.01 % | 35.56 | 35.56 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 20.66 | 23.35 | 163.28 | 163.38 | -0.06 % | 145.43 | 145.45 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 192.39 | 34.78 | 260.18 | 260.40 | -0.08 % | 205.01 | 205.00 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 164.79 | 0.68 | 119.08 | 119.56 | -0.40 % | 28.75 | 28.75 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 272.22 | 10.65 | 182.65 | 182.90 | -0.14 % | 80.40 | 80.39 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 554.45 | 44.17 | 347.15 | 348.25 | -0.32 % | 254.76 | 254.76 | +0.00 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.28 | 192.50 | 192.74 | -0.12 % | 27.26 | 27.09 | +0.62 % | fall/fall |  | ok |
| A v -> X | 84.67 | 14.98 | 154.11 | 154.34 | -0.15 % | 35.83 | 35.87 | -0.10 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.23 | 111.68 | 111.67 | +0.01 % | 20.34 | 20.35 | -0.02 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.82 | 468.62 | 470.72 | -0.45 % | 49.15 | 49.41 | -0.54 % | fall/fall |  | ok |
| A v -> X | 29.13 | 183.57 | 277.62 | 277.77 | -0.05 % | 204.55 | 204.29 | +0.13 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 236.36 | 237.46 | -0.47 % | 24.39 | 24.47 | -0.32 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.11 | 318.15 | 319.48 | -0.42 % | 32.45 | 32.57 | -0.36 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.00 | 116.89 | 117.07 | -0.15 % | 29.63 | 29.66 | -0.11 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.11 | 180.25 | 180.48 | -0.13 % | 20.63 | 20.46 | +0.81 % | fall/fall |  | ok |
| A v -> X | 71.26 | 11.84 | 143.79 | 143.83 | -0.03 % | 32.65 | 32.66 | -0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 33.28 | 34.09 | -2.37 % | 79.05 | 79.39 | -0.43 % | fall/fall |  | ok |
| SLEEP ^ -> X | 558.24 | 108.27 | 272.27 | 276.18 | -1.42 % | 211.92 | 213.86 | -0.91 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 27.72 | 27.90 | -0.65 % | 16.99 | 17.05 | -0.36 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 143.17 | 130.14 | 130.29 | -0.11 % | 158.44 | 158.41 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 45.32 | 65.42 | 65.45 | -0.04 % | 55.62 | 55.34 | +0.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 1.69 | 29.47 | 29.68 | -0.70 % | 18.16 | 18.24 | -0.41 % | fall/fall |  | ok |
| SLEEP ^ -> X | 252.23 | 3.10 | 49.37 | 49.79 | -0.85 % | 42.93 | 43.12 | -0.46 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.03 | 40.95 | 47.65 | 47.69 | -0.10 % | 50.82 | 50.81 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.67 | 43.14 | 43.35 | -0.49 % | 27.95 | 28.05 | -0.38 % | fall/fall |  | ok |
| SLEEP ^ -> X | 325.59 | 14.24 | 83.86 | 84.91 | -1.24 % | 71.73 | 72.29 | -0.78 % | fall/fall |  | ok |
| SLEEP v -> X | 89.34 | 9.69 | 109.55 | 111.77 | -1.99 % | 75.02 | 74.51 | +0.69 % | rise/rise |  | ok |
| SLEEP v -> X | 20.15 | 7.73 | 76.00 | 77.91 | -2.45 % | 63.83 | 63.83 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 451.02 | 4.32 | 180.91 | 185.01 | -2.21 % | 90.14 | 87.60 | +2.89 % | rise/rise |  | ok |
| SLEEP v -> X | 33.70 | 159.23 | 659.41 | 660.88 | -0.22 % | 851.40 | 851.40 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 512.00 | 56.78 | 449.24 | 451.86 | -0.58 % | 337.02 | 334.99 | +0.61 % | rise/rise |  | ok |
| SLEEP v -> X | 1151.81 | 36.51 | 551.04 | 556.93 | -1.06 % | 326.93 | 326.88 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 27.47 | 8.53 | 81.93 | 83.92 | -2.37 % | 68.04 | 68.04 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.93 | 78.47 | 81.41 | -3.61 % | 36.93 | 36.00 | +2.57 % | rise/rise |  | ok |
| SLEEP v -> X | 167.34 | 21.89 | 186.08 | 188.11 | -1.08 % | 140.61 | 139.79 | +0.58 % | rise/rise |  | ok |
| SLEEP v -> X | 69.81 | 1.72 | 70.05 | 72.54 | -3.43 % | 33.76 | 32.94 | +2.49 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.78 % | +0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.54 % | +0.47 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.59 | 73.37 | 73.37 | -0.01 % | 15.32 | 15.32 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 551.83 | 612.46 | 612.50 | -0.01 % | 731.30 | 731.28 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 30.73 | 226.28 | 228.06 | -0.78 % | 60.99 | 60.76 | +0.39 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 530.99 | 575.39 | 575.52 | -0.02 % | 703.99 | 703.95 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 218.98 | 56.78 | 197.26 | 198.22 | -0.48 % | 85.30 | 84.99 | +0.37 % | rise/rise |  | ok |
| A ^ -> X | 466.02 | 8.12 | 190.15 | 191.26 | -0.58 % | 36.06 | 36.22 | -0.44 % | rise/rise |  | ok |
| A ^ -> X | 14.51 | 20.42 | 92.79 | 92.88 | -0.10 % | 38.65 | 38.64 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 1033.78 | 96.40 | 348.04 | 349.10 | -0.30 % | 145.11 | 144.10 | +0.70 % | rise/rise |  | ok |
| A ^ -> X | 91.78 | 8.08 | 106.28 | 106.50 | -0.21 % | 23.87 | 23.81 | +0.24 % | rise/rise |  | ok |
| A ^ -> X | 950.85 | 1.66 | 216.86 | 217.43 | -0.26 % | 38.80 | 38.87 | -0.19 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 102.31 | 102.32 | -0.01 % | 15.58 | 15.59 | -0.07 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.01 | 125.19 | 125.35 | -0.13 % | 22.43 | 22.48 | -0.24 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.16 | 225.65 | 226.77 | -0.50 % | 20.52 | 20.60 | -0.39 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.59 | 115.16 | 115.34 | -0.16 % | 27.16 | 27.20 | -0.14 % | fall/fall |  | ok |
| A v -> X | 388.80 | 885.07 | 838.91 | 839.65 | -0.09 % | 755.39 | 755.23 | +0.02 % | fall/fall |  | ok |
| A v -> X | 934.60 | 24.60 | 433.22 | 434.70 | -0.34 % | 57.61 | 57.80 | -0.33 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.40 | 105.77 | 105.82 | -0.04 % | 16.95 | 16.98 | -0.16 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.41 | 112.23 | 112.39 | -0.14 % | 23.65 | 23.70 | -0.23 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 126.09 | 593.82 | 597.04 | -0.54 % | 133.29 | 132.67 | +0.47 % | fall/fall |  | ok |
| A v -> X | 56.23 | 196.61 | 252.56 | 252.72 | -0.06 % | 174.70 | 174.36 | +0.20 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.67 % | -1.10 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.05 % | +0.98 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 277.28 | 277.33 | -0.02 % | 292.71 | 292.67 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 200.88 | 204.30 | -1.67 % | 186.12 | 188.18 | -1.10 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 82.80 | 483.97 | 489.16 | -1.06 % | 369.81 | 367.54 | +0.62 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.50 | 45.37 | 45.88 | -1.10 % | 28.48 | 28.30 | +0.64 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.76 | 27.81 | 27.98 | -0.60 % | 15.39 | 15.47 | -0.54 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 36.27 | 138.24 | 138.27 | -0.02 % | 127.21 | 126.56 | +0.51 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 31.16 | 105.61 | 105.66 | -0.05 % | 109.30 | 109.29 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.65 | 24.89 | 25.07 | -0.72 % | 14.38 | 14.46 | -0.53 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.83 | 33.94 | 33.95 | -0.05 % | 23.81 | 23.61 | +0.84 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.39 | 21.89 | 22.04 | -0.70 % | 10.79 | 10.71 | +0.77 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 80.94 | 81.19 | -0.31 % | 52.79 | 52.97 | -0.34 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 90.69 | 91.14 | -0.49 % | 60.71 | 61.03 | -0.51 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.95 | 42.91 | 43.15 | -0.55 % | 23.59 | 23.69 | -0.40 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 61.53 | 228.89 | 228.90 | -0.01 % | 220.31 | 219.70 | +0.28 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 62.88 | 553.52 | 559.40 | -1.05 % | 349.31 | 350.93 | -0.46 % | rise/rise |  | ok |
| A v -> Y | 596.12 | 36.52 | 345.65 | 349.33 | -1.05 % | 216.28 | 217.62 | -0.62 % | rise/rise |  | ok |
| A v -> Y | 66.54 | 4.87 | 48.78 | 49.10 | -0.64 % | 28.08 | 27.81 | +0.98 % | rise/rise |  | ok |
| A v -> Y | 272.20 | 6.60 | 115.69 | 116.61 | -0.79 % | 70.56 | 71.01 | -0.64 % | rise/rise |  | ok |
| A v -> Y | 398.48 | 6.74 | 143.56 | 144.87 | -0.90 % | 90.07 | 90.80 | -0.80 % | rise/rise |  | ok |
| A v -> Y | 828.74 | 8.65 | 236.05 | 238.01 | -0.83 % | 155.11 | 156.38 | -0.81 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -0.52 % | -0.45 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -0.86 % | -0.38 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.20 % | +0.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.33 % | +0.21 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.69 | 166.13 | 166.65 | -0.31 % | 36.00 | 36.04 | -0.12 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 3.97 | 213.74 | 214.51 | -0.36 % | 60.81 | 60.82 | -0.01 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.60 | 267.25 | 268.64 | -0.52 % | 55.23 | 55.48 | -0.45 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.50 | 162.18 | 162.76 | -0.35 % | 33.86 | 33.88 | -0.07 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 128.50 | 1168.38 | 1169.04 | -0.06 % | 1355.74 | 1355.66 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 108.09 | 108.12 | -0.02 % | 23.46 | 23.47 | -0.05 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 139.58 | 1134.55 | 1134.33 | +0.02 % | 1471.91 | 1471.85 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 35.48 | 367.95 | 368.08 | -0.03 % | 380.26 | 380.19 | +0.02 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.33 | 125.52 | 125.59 | -0.06 % | 40.51 | 40.55 | -0.10 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 22.27 | 282.60 | 282.62 | -0.01 % | 242.28 | 242.18 | +0.04 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.15 | 254.43 | 256.48 | -0.80 % | 61.61 | 61.84 | -0.37 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 64.95 | 617.09 | 619.17 | -0.34 % | 295.05 | 294.74 | +0.10 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.92 | 259.66 | 261.92 | -0.86 % | 48.97 | 49.16 | -0.38 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 267.38 | 269.66 | -0.84 % | 39.60 | 39.72 | -0.32 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 18.91 | 434.63 | 437.48 | -0.65 % | 117.78 | 117.67 | +0.09 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.68 | 604.08 | 608.15 | -0.67 % | 78.69 | 78.91 | -0.28 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.04 | 362.26 | 364.51 | -0.62 % | 99.63 | 99.61 | +0.02 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 105.33 | 683.47 | 685.08 | -0.24 % | 459.06 | 458.69 | +0.08 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 87.95 | 749.62 | 752.20 | -0.34 % | 388.49 | 387.74 | +0.19 % | fall/fall |  | ok |
| D v -> Q | 96.07 | 121.19 | 713.64 | 715.07 | -0.20 % | 525.02 | 524.23 | +0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.50 | 282.95 | 283.28 | -0.12 % | 121.62 | 121.44 | +0.15 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 16.60 | 306.19 | 306.39 | -0.06 % | 183.68 | 183.45 | +0.13 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.33 | 192.82 | 192.96 | -0.07 % | 80.15 | 80.10 | +0.07 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.11 | 271.15 | 271.65 | -0.18 % | 127.73 | 127.50 | +0.18 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.20 | 266.42 | 266.96 | -0.20 % | 118.56 | 118.39 | +0.14 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.37 | 282.39 | 282.88 | -0.17 % | 130.41 | 130.16 | +0.19 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 50.26 | 533.16 | 533.31 | -0.03 % | 535.10 | 535.04 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 45.97 | 545.41 | 545.39 | +0.00 % | 490.14 | 490.08 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 30.28 | 8.07 | 210.94 | 211.03 | -0.04 % | 97.33 | 97.25 | +0.08 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 14.67 | 0.92 | 141.49 | 141.46 | +0.02 % | 25.43 | 25.43 | -0.02 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 50.86 | 460.63 | 461.47 | -0.18 % | 239.61 | 239.10 | +0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 276.37 | 276.82 | -0.16 % | 36.19 | 36.23 | -0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 10.85 | 349.68 | 350.84 | -0.33 % | 87.93 | 87.91 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 30.35 | 429.76 | 431.10 | -0.31 % | 160.57 | 160.36 | +0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 17.98 | 378.60 | 379.85 | -0.33 % | 114.24 | 114.16 | +0.07 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 447.32 | 0.58 | 266.53 | 266.86 | -0.13 % | 36.30 | 36.34 | -0.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 170.89 | 121.53 | 714.56 | 714.78 | -0.03 % | 526.32 | 525.63 | +0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 33.29 | 143.42 | 755.44 | 756.14 | -0.09 % | 617.26 | 616.73 | +0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.30 | 267.92 | 268.26 | -0.13 % | 57.54 | 57.64 | -0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 12.81 | 10.47 | 291.50 | 292.17 | -0.23 % | 86.48 | 86.44 | +0.04 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.69 % | -0.68 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -0.93 % | +1.12 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -2.82 % | +0.66 % | 0 | - | 0 | 0 | 0 | - | pass |
| B v -> Y | 10 | 10 | -0.75 % | -0.93 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 10.46 | 198.34 | 200.85 | -1.25 % | 178.84 | 180.06 | -0.68 % | fall/fall |  | ok |
| A ^ -> Y | 256.46 | 1.43 | 53.87 | 54.35 | -0.88 % | 53.18 | 53.43 | -0.47 % | fall/fall |  | ok |
| A ^ -> Y | 110.20 | 21.54 | 165.02 | 165.04 | -0.01 % | 161.48 | 160.96 | +0.32 % | fall/fall |  | ok |
| A ^ -> Y | 301.87 | 3.99 | 93.40 | 94.32 | -0.97 % | 83.04 | 83.50 | -0.56 % | fall/fall |  | ok |
| A ^ -> Y | 18.08 | 8.19 | 61.12 | 61.15 | -0.04 % | 65.43 | 65.41 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 29.57 | 28.58 | 174.41 | 174.50 | -0.06 % | 211.30 | 211.27 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 106.62 | 1.18 | 40.30 | 40.62 | -0.79 % | 29.94 | 30.05 | -0.36 % | fall/fall |  | ok |
| A ^ -> Y | 449.33 | 155.00 | 999.74 | 999.88 | -0.01 % | 1115.82 | 1115.57 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 70.46 | 11.93 | 99.32 | 99.35 | -0.02 % | 92.70 | 92.22 | +0.52 % | fall/fall |  | ok |
| A ^ -> Y | 566.19 | 1.09 | 45.62 | 46.40 | -1.69 % | 80.68 | 81.17 | -0.60 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.45 | 73.86 | 73.84 | +0.03 % | 56.22 | 55.73 | +0.89 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 55.37 | 457.57 | 457.77 | -0.04 % | 589.53 | 589.50 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 515.89 | 0.63 | 134.29 | 134.95 | -0.49 % | 78.96 | 79.47 | -0.64 % | rise/rise |  | ok |
| A v -> Y | 106.94 | 1.70 | 69.46 | 69.95 | -0.70 % | 39.26 | 39.59 | -0.82 % | rise/rise |  | ok |
| A v -> Y | 73.92 | 16.78 | 171.44 | 171.49 | -0.03 % | 184.74 | 184.73 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 217.15 | 14.36 | 219.31 | 219.32 | -0.00 % | 165.60 | 164.62 | +0.60 % | rise/rise |  | ok |
| A v -> Y | 129.19 | 0.78 | 64.70 | 64.87 | -0.26 % | 35.65 | 35.72 | -0.20 % | rise/rise |  | ok |
| A v -> Y | 13.49 | 7.36 | 74.64 | 74.70 | -0.09 % | 85.94 | 85.93 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 1371.42 | 1.89 | 307.78 | 309.09 | -0.42 % | 185.03 | 185.99 | -0.52 % | rise/rise |  | ok |
| A v -> Y | 831.82 | 32.28 | 631.60 | 637.53 | -0.93 % | 419.38 | 414.76 | +1.12 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 45.18 | 45.56 | -0.84 % | 32.52 | 32.63 | -0.32 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.85 | 34.22 | 34.25 | -0.09 % | 27.21 | 27.20 | +0.03 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.62 | 84.71 | 84.72 | -0.01 % | 75.88 | 75.69 | +0.25 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.25 | 218.91 | 218.96 | -0.02 % | 204.33 | 203.72 | +0.30 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.23 | 101.67 | 101.69 | -0.02 % | 101.55 | 101.52 | +0.03 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 12.84 | 151.54 | 152.61 | -0.70 % | 115.33 | 114.80 | +0.46 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.47 | 41.16 | 42.35 | -2.82 % | 138.70 | 139.28 | -0.41 % | fall/fall |  | ok |
| B ^ -> Y | 304.79 | 18.94 | 203.76 | 205.05 | -0.63 % | 161.30 | 160.24 | +0.66 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 20.63 | 20.64 | -0.07 % | 10.98 | 10.98 | +0.03 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.24 | 66.79 | 67.96 | -1.72 % | 152.73 | 153.29 | -0.36 % | fall/fall |  | ok |
| B v -> Y | 11.33 | 13.34 | 125.05 | 125.16 | -0.09 % | 155.63 | 155.62 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 84.39 | 13.15 | 156.99 | 157.02 | -0.02 % | 153.74 | 153.70 | +0.03 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 0.84 | 102.38 | 102.69 | -0.31 % | 50.21 | 50.34 | -0.27 % | rise/rise |  | ok |
| B v -> Y | 18.28 | 46.93 | 375.33 | 375.82 | -0.13 % | 508.19 | 508.18 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 1303.97 | 6.48 | 466.09 | 469.62 | -0.75 % | 274.09 | 276.65 | -0.93 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 33.22 | 33.21 | +0.00 % | 24.82 | 24.82 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.74 | 153.77 | 154.76 | -0.64 % | 81.03 | 81.60 | -0.70 % | rise/rise |  | ok |
| B v -> Y | 15.78 | 6.39 | 75.56 | 75.60 | -0.06 % | 82.60 | 82.59 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 108.14 | 86.82 | 710.88 | 711.21 | -0.05 % | 926.76 | 926.72 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 10.88 | 52.57 | 413.23 | 413.97 | -0.18 % | 567.38 | 567.36 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.65 % | +0.83 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.02 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.74 % | -0.68 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.32 % | -0.32 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 54.74 | 215.84 | 2325.54 | 2325.96 | -0.02 % | 3103.92 | 3103.89 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 683.87 | 6.65 | 347.65 | 349.94 | -0.65 % | 115.65 | 114.70 | +0.83 % | rise/rise |  | ok |
| A ^ -> X | 55.94 | 0.53 | 119.48 | 119.73 | -0.21 % | 25.61 | 25.63 | -0.05 % | rise/rise |  | ok |
| A ^ -> X | 55.84 | 12.15 | 250.10 | 250.57 | -0.19 % | 187.21 | 186.97 | +0.12 % | rise/rise |  | ok |
| A ^ -> X | 58.50 | 5.15 | 177.33 | 177.82 | -0.27 % | 89.02 | 88.83 | +0.22 % | rise/rise |  | ok |
| A ^ -> X | 40.45 | 128.91 | 1435.20 | 1436.02 | -0.06 % | 1858.65 | 1858.62 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 34.98 | 32.53 | 452.09 | 452.30 | -0.05 % | 478.13 | 478.02 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 13.99 | 36.40 | 483.26 | 483.79 | -0.11 % | 533.54 | 533.48 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 105.07 | 1.74 | 152.47 | 153.01 | -0.35 % | 42.66 | 42.46 | +0.48 % | rise/rise |  | ok |
| A ^ -> X | 589.56 | 1.15 | 263.11 | 264.52 | -0.53 % | 41.26 | 41.40 | -0.33 % | rise/rise |  | ok |
| A v -> X | 212.27 | 1.26 | 250.34 | 250.61 | -0.11 % | 28.98 | 29.08 | -0.37 % | fall/fall |  | ok |
| A v -> X | 141.12 | 3.39 | 232.43 | 233.16 | -0.31 % | 43.11 | 43.35 | -0.55 % | fall/fall |  | ok |
| A v -> X | 11.02 | 1.55 | 153.24 | 153.31 | -0.05 % | 31.04 | 31.06 | -0.06 % | fall/fall |  | ok |
| A v -> X | 527.51 | 52.06 | 678.13 | 680.32 | -0.32 % | 350.31 | 349.52 | +0.23 % | fall/fall |  | ok |
| A v -> X | 248.21 | 85.70 | 705.28 | 705.58 | -0.04 % | 568.29 | 567.63 | +0.12 % | fall/fall |  | ok |
| A v -> X | 2589.45 | 7.12 | 1099.99 | 1111.33 | -1.02 % | 108.75 | 109.50 | -0.69 % | fall/fall |  | ok |
| A v -> X | 12.83 | 0.57 | 142.62 | 142.73 | -0.07 % | 23.65 | 23.71 | -0.25 % | fall/fall |  | ok |
| A v -> X | 504.96 | 1.09 | 390.29 | 393.57 | -0.83 % | 31.48 | 31.61 | -0.41 % | fall/fall |  | ok |
| A v -> X | 1921.22 | 1.32 | 865.49 | 869.70 | -0.48 % | 62.86 | 63.30 | -0.70 % | fall/fall |  | ok |
| A v -> X | 511.11 | 36.05 | 591.58 | 593.95 | -0.40 % | 247.35 | 246.65 | +0.28 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3165.37 | 131.14 | 1033.82 | 1034.46 | -0.06 % | 862.92 | 862.79 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 4316.10 | 204.89 | 1393.60 | 1393.34 | +0.02 % | 1343.35 | 1343.02 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3171.51 | 4.98 | 405.17 | 406.62 | -0.36 % | 54.05 | 54.08 | -0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 71.63 | 344.79 | 1877.60 | 1880.15 | -0.14 % | 2254.19 | 2254.00 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 358.13 | 1.92 | 248.12 | 249.12 | -0.40 % | 32.65 | 32.83 | -0.55 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.14 | 23.19 | 284.45 | 285.10 | -0.23 % | 164.57 | 163.98 | +0.36 % | fall/fall |  | ok |
| SLEEP ^ -> X | 192.61 | 4.96 | 240.88 | 242.67 | -0.74 % | 52.11 | 52.14 | -0.05 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3983.81 | 9.66 | 433.31 | 435.61 | -0.53 % | 82.97 | 82.95 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2688.97 | 48.95 | 625.04 | 627.89 | -0.45 % | 329.27 | 328.74 | +0.16 % | fall/fall |  | ok |
| SLEEP ^ -> X | 21.45 | 0.85 | 155.64 | 156.19 | -0.35 % | 24.76 | 24.93 | -0.68 % | fall/fall |  | ok |
| SLEEP v -> X | 1622.65 | 277.35 | 3514.42 | 3514.21 | +0.01 % | 3985.21 | 3985.06 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 19.88 | 1.18 | 177.38 | 177.47 | -0.05 % | 34.75 | 34.84 | -0.27 % | rise/rise |  | ok |
| SLEEP v -> X | 1912.83 | 116.53 | 1936.83 | 1939.23 | -0.12 % | 1681.43 | 1681.38 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 58.55 | 33.39 | 533.82 | 533.84 | -0.00 % | 490.56 | 490.44 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 4305.27 | 2.88 | 1194.05 | 1196.97 | -0.24 % | 63.54 | 63.34 | +0.31 % | rise/rise |  | ok |
| SLEEP v -> X | 104.89 | 1.08 | 216.65 | 217.24 | -0.27 % | 33.45 | 33.56 | -0.32 % | rise/rise |  | ok |
| SLEEP v -> X | 1662.02 | 10.59 | 800.90 | 803.50 | -0.32 % | 166.46 | 165.99 | +0.28 % | rise/rise |  | ok |
| SLEEP v -> X | 88.49 | 313.19 | 3397.55 | 3398.35 | -0.02 % | 4498.45 | 4498.36 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 2788.79 | 125.65 | 2200.17 | 2202.74 | -0.12 % | 1812.04 | 1812.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 14.26 | 28.22 | 460.48 | 460.92 | -0.10 % | 416.56 | 416.41 | +0.04 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at hot-sign-off — FAIL

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.89 % | +0.24 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.35 % | +0.38 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.68 % | +1.22 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -4.47 % | +5.74 % | 0 | - | 0 | 0 | 1 (0) | +6.29 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 16.28 | 65.61 | 474.19 | 474.43 | -0.05 % | 521.77 | 521.80 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 1543.11 | 1.99 | 418.26 | 422.02 | -0.89 % | 75.97 | 76.11 | -0.19 % | rise/rise |  | ok |
| A ^ -> X | 2233.39 | 44.31 | 725.05 | 730.29 | -0.72 % | 370.37 | 369.47 | +0.24 % | rise/rise |  | ok |
| A ^ -> X | 26.91 | 216.70 | 1310.28 | 1310.67 | -0.03 % | 1640.54 | 1640.55 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 54.75 | 0.96 | 123.56 | 123.61 | -0.03 % | 41.90 | 41.90 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 45.47 | 1.37 | 122.41 | 122.44 | -0.02 % | 44.96 | 44.96 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 461.76 | 30.64 | 425.09 | 427.07 | -0.46 % | 263.05 | 263.01 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 687.11 | 24.70 | 438.84 | 440.28 | -0.33 % | 220.23 | 220.18 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 13.50 | 49.66 | 384.83 | 384.97 | -0.03 % | 403.58 | 403.59 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 211.05 | 133.67 | 926.99 | 927.52 | -0.06 % | 1025.81 | 1025.83 | -0.00 % | rise/rise |  | ok |
| A v -> X | 401.59 | 8.48 | 351.03 | 352.26 | -0.35 % | 43.27 | 43.11 | +0.38 % | fall/fall |  | ok |
| A v -> X | 141.47 | 4.05 | 212.31 | 212.44 | -0.06 % | 33.45 | 33.48 | -0.09 % | fall/fall |  | ok |
| A v -> X | 24.63 | 362.11 | 621.34 | 622.23 | -0.14 % | 602.79 | 602.59 | +0.03 % | fall/fall |  | ok |
| A v -> X | 56.21 | 2.21 | 164.70 | 164.73 | -0.02 % | 29.96 | 29.98 | -0.06 % | fall/fall |  | ok |
| A v -> X | 3609.43 | 66.07 | 1346.77 | 1351.05 | -0.32 % | 198.60 | 198.39 | +0.11 % | fall/fall |  | ok |
| A v -> X | 13.90 | 140.71 | 345.77 | 346.30 | -0.15 % | 245.68 | 245.28 | +0.16 % | fall/fall |  | ok |
| A v -> X | 22.24 | 1.38 | 145.64 | 145.65 | -0.01 % | 28.28 | 28.29 | -0.05 % | fall/fall |  | ok |
| A v -> X | 178.56 | 31.16 | 283.53 | 283.68 | -0.05 % | 76.36 | 76.34 | +0.02 % | fall/fall |  | ok |
| A v -> X | 22.18 | 7.69 | 164.35 | 164.55 | -0.12 % | 39.67 | 39.72 | -0.10 % | fall/fall |  | ok |
| A v -> X | 234.64 | 17.23 | 288.31 | 288.43 | -0.04 % | 55.27 | 55.23 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2306.71 | 0.96 | 122.17 | 125.53 | -2.68 % | 193.83 | 195.47 | -0.84 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1467.41 | 1.65 | 137.00 | 139.42 | -1.74 % | 147.95 | 148.88 | -0.63 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2132.09 | 7.53 | 207.75 | 212.08 | -2.04 % | 243.52 | 245.92 | -0.98 % | fall/fall |  | ok |
| SLEEP ^ -> X | 12.62 | 0.54 | 18.38 | 18.31 | +0.39 % | 11.99 | 11.88 | +0.93 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2817.18 | 4.52 | 171.02 | 172.94 | -1.11 % | 268.40 | 269.54 | -0.42 % | fall/fall |  | ok |
| SLEEP ^ -> X | 894.73 | 7.33 | 167.25 | 169.72 | -1.46 % | 132.86 | 133.98 | -0.83 % | fall/fall |  | ok |
| SLEEP ^ -> X | 16.94 | 1.96 | 22.46 | 22.37 | +0.40 % | 14.52 | 14.34 | +1.22 % | fall/fall |  | ok |
| SLEEP ^ -> X | 547.82 | 3.85 | 121.08 | 122.45 | -1.12 % | 84.03 | 84.57 | -0.63 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.30 | 69.14 | 105.92 | 106.06 | -0.14 % | 123.96 | 123.93 | +0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 81.92 | 9.55 | 60.46 | 60.65 | -0.31 % | 33.19 | 33.13 | +0.16 % | fall/fall |  | ok |
| SLEEP v -> X | 49.05 | 10.53 | 138.18 | 141.87 | -2.60 % | 112.84 | 112.85 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 192.18 | 1.33 | 135.18 | 141.49 | -4.47 % | 54.28 | 52.16 | +4.06 % | rise/rise |  | ok |
| SLEEP v -> X | 153.37 | 100.29 | 678.44 | 681.89 | -0.51 % | 778.61 | 778.61 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 85.89 | 2.71 | 107.18 | 111.51 | -3.88 % | 54.79 | 54.42 | +0.67 % | rise/rise |  | ok |
| SLEEP v -> X | 3132.21 | 119.64 | 1893.27 | 1909.78 | -0.86 % | 1178.29 | 1176.56 | +0.15 % | rise/rise |  | ok |
| SLEEP v -> X | 1120.24 | 369.78 | 2549.05 | 2551.83 | -0.11 % | 2773.92 | 2773.78 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 721.15 | 2.04 | 265.32 | 276.09 | -3.90 % | 116.24 | 109.93 | +5.74 % | rise/rise | -3.44 % / +6.29 % | ok |
| SLEEP v -> X | 169.24 | 10.94 | 187.49 | 191.82 | -2.26 % | 118.55 | 116.92 | +1.39 % | rise/rise |  | ok |
| SLEEP v -> X | 38.54 | 2.95 | 89.32 | 93.03 | -3.99 % | 56.09 | 56.11 | -0.03 % | rise/rise |  | ok |
| SLEEP v -> X | 329.32 | 34.31 | 381.83 | 385.51 | -0.95 % | 294.01 | 292.01 | +0.69 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.93 % | +2.20 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.45 % | +1.56 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 234.17 | 137.12 | 704.92 | 705.06 | -0.02 % | 787.64 | 787.58 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 2202.89 | 22.92 | 668.28 | 681.42 | -1.93 % | 487.35 | 494.01 | -1.35 % | fall/fall |  | ok |
| A ^ -> Y | 2032.92 | 132.60 | 1448.03 | 1465.28 | -1.18 % | 972.69 | 962.81 | +1.03 % | fall/fall |  | ok |
| A ^ -> Y | 101.70 | 6.86 | 86.73 | 87.32 | -0.67 % | 51.29 | 50.30 | +1.97 % | fall/fall |  | ok |
| A ^ -> Y | 71.88 | 1.98 | 50.51 | 50.89 | -0.76 % | 23.97 | 23.85 | +0.49 % | fall/fall |  | ok |
| A ^ -> Y | 160.80 | 53.83 | 316.56 | 316.64 | -0.03 % | 313.51 | 313.30 | +0.07 % | fall/fall |  | ok |
| A ^ -> Y | 58.00 | 45.61 | 237.04 | 237.14 | -0.04 % | 266.50 | 266.47 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 107.40 | 0.66 | 49.81 | 50.27 | -0.92 % | 23.14 | 23.30 | -0.69 % | fall/fall |  | ok |
| A ^ -> Y | 34.07 | 7.32 | 61.31 | 61.37 | -0.10 % | 48.43 | 48.43 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 39.18 | 1.53 | 36.17 | 36.14 | +0.07 % | 16.57 | 16.21 | +2.20 % | fall/fall |  | ok |
| A v -> Y | 966.55 | 0.84 | 164.19 | 165.24 | -0.64 % | 120.13 | 120.77 | -0.53 % | rise/rise |  | ok |
| A v -> Y | 1348.33 | 0.67 | 182.67 | 184.64 | -1.06 % | 146.30 | 147.62 | -0.89 % | rise/rise |  | ok |
| A v -> Y | 141.52 | 2.21 | 74.39 | 74.98 | -0.79 % | 36.91 | 37.10 | -0.53 % | rise/rise |  | ok |
| A v -> Y | 287.97 | 95.88 | 481.26 | 481.33 | -0.02 % | 465.07 | 464.35 | +0.15 % | rise/rise |  | ok |
| A v -> Y | 2729.95 | 98.19 | 1530.14 | 1552.26 | -1.43 % | 887.86 | 895.39 | -0.84 % | rise/rise |  | ok |
| A v -> Y | 1591.89 | 54.23 | 879.37 | 892.32 | -1.45 % | 507.55 | 512.24 | -0.92 % | rise/rise |  | ok |
| A v -> Y | 104.92 | 6.01 | 81.73 | 82.52 | -0.97 % | 43.53 | 42.86 | +1.56 % | rise/rise |  | ok |
| A v -> Y | 602.09 | 8.38 | 248.73 | 251.52 | -1.11 % | 143.42 | 144.53 | -0.77 % | rise/rise |  | ok |
| A v -> Y | 965.94 | 8.57 | 326.60 | 331.11 | -1.36 % | 199.64 | 201.58 | -0.97 % | rise/rise |  | ok |
| A v -> Y | 2395.42 | 11.25 | 595.80 | 604.38 | -1.42 % | 405.50 | 409.92 | -1.08 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.46 % | +0.14 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.19 % | +0.29 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.60 % | +0.34 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.79 % | +0.09 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 234313.92 | 18.71 | 33306394.53 | 33307830.00 | -0.00 % | 50626820.31 | 50626810.00 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 746507.72 | 2.19 | 6383837.40 | 6387903.00 | -0.06 % | 7288922.36 | 7288942.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 17960.29 | 2.18 | 5832333.01 | 5840996.00 | -0.15 % | 7280229.49 | 7280264.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 1814230.57 | 2.27 | 7200824.22 | 7197240.00 | +0.05 % | 7513625.49 | 7513654.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 511405.12 | 1.66 | 5347022.46 | 5350596.00 | -0.07 % | 5896767.58 | 5896796.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 59024261.63 | 1.46 | 37796289.06 | 37969750.00 | -0.46 % | 5545437.99 | 5537856.00 | +0.14 % | rise/rise |  | ok |
| A ^ -> X | 7749753.35 | 0.67 | 8408551.76 | 8442830.00 | -0.41 % | 3300574.22 | 3300613.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 9147761.25 | 3.76 | 14464178.71 | 14491540.00 | -0.19 % | 11401606.45 | 11401600.00 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 103149.39 | 16.48 | 29515148.44 | 29522410.00 | -0.02 % | 44764257.81 | 44764260.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 55807.77 | 19.14 | 33842609.38 | 33831910.00 | +0.03 % | 51734089.84 | 51734080.00 | +0.00 % | rise/rise |  | ok |
| A v -> X | 1948770.74 | 1.06 | 6743065.92 | 6742419.00 | +0.01 % | 908363.77 | 909348.40 | -0.11 % | fall/fall |  | ok |
| A v -> X | 1029507.76 | 2.35 | 6265146.00 | 6266960.00 | -0.03 % | 959947.57 | 961699.80 | -0.18 % | fall/fall |  | ok |
| A v -> X | 19143.69 | 14.98 | 6186076.66 | 6193768.00 | -0.12 % | 1142528.93 | 1143239.00 | -0.06 % | fall/fall |  | ok |
| A v -> X | 15505477.30 | 7.85 | 17184996.09 | 17186880.00 | -0.01 % | 1062138.79 | 1063400.00 | -0.12 % | fall/fall |  | ok |
| A v -> X | 32331066.26 | 58.60 | 30454335.94 | 30454330.00 | +0.00 % | 1678664.19 | 1673750.00 | +0.29 % | fall/fall |  | ok |
| A v -> X | 825676.64 | 0.62 | 5843953.12 | 5842440.00 | +0.03 % | 881307.74 | 882127.50 | -0.09 % | fall/fall |  | ok |
| A v -> X | 20121.47 | 14.43 | 6170812.99 | 6179097.00 | -0.13 % | 1136688.23 | 1137464.00 | -0.07 % | fall/fall |  | ok |
| A v -> X | 51885.28 | 45.37 | 6742387.70 | 6754892.00 | -0.19 % | 1497328.00 | 1495417.00 | +0.13 % | fall/fall |  | ok |
| A v -> X | 69001.01 | 14.58 | 6200967.77 | 6211943.00 | -0.18 % | 1138242.06 | 1139041.00 | -0.07 % | fall/fall |  | ok |
| A v -> X | 9020760.58 | 26.25 | 12941499.02 | 12940180.00 | +0.01 % | 1263477.66 | 1263343.00 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 436894.80 | 69.61 | 6990793.46 | 7005405.00 | -0.21 % | 1809363.53 | 1807506.00 | +0.10 % | fall/fall |  | ok |
| SLEEP ^ -> X | 60537402.06 | 90.80 | 36448867.19 | 36652590.00 | -0.56 % | 2139915.53 | 2133136.00 | +0.32 % | fall/fall |  | ok |
| SLEEP ^ -> X | 116880069.15 | 69.72 | 58325332.03 | 58432240.00 | -0.18 % | 1864407.47 | 1858019.00 | +0.34 % | fall/fall |  | ok |
| SLEEP ^ -> X | 487449.35 | 2.70 | 5632578.12 | 5635032.00 | -0.04 % | 949831.54 | 951154.60 | -0.14 % | fall/fall |  | ok |
| SLEEP ^ -> X | 251767799.79 | 10.75 | 101916257.81 | 102419600.00 | -0.49 % | 1430388.18 | 1426861.00 | +0.25 % | fall/fall |  | ok |
| SLEEP ^ -> X | 119493.51 | 0.55 | 5069776.86 | 5075759.00 | -0.12 % | 856474.00 | 857016.60 | -0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1674177.62 | 3.20 | 6499832.52 | 6509151.00 | -0.14 % | 962662.96 | 963915.70 | -0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 23075208.76 | 84.78 | 19740927.73 | 19764770.00 | -0.12 % | 2038270.26 | 2032818.00 | +0.27 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1293879.00 | 60.52 | 7485645.51 | 7498237.00 | -0.17 % | 1680446.53 | 1677627.00 | +0.17 % | fall/fall |  | ok |
| SLEEP ^ -> X | 14158629.82 | 0.96 | 13351646.48 | 13432440.00 | -0.60 % | 883273.07 | 883693.40 | -0.05 % | fall/fall |  | ok |
| SLEEP v -> X | 46813187.63 | 82.83 | 175458609.38 | 175610400.00 | -0.09 % | 218774921.88 | 218774900.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 48125.18 | 1.00 | 6976585.45 | 6979048.00 | -0.04 % | 4170571.78 | 4170603.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 60539981.42 | 41.08 | 116118351.56 | 116361600.00 | -0.21 % | 109283132.81 | 109283100.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 260353.28 | 14.95 | 30155396.48 | 30153790.00 | +0.01 % | 40759289.06 | 40759280.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 215132387.44 | 2.06 | 145000671.88 | 146157000.00 | -0.79 % | 6982503.42 | 6975886.00 | +0.09 % | rise/rise |  | ok |
| SLEEP v -> X | 647508.30 | 0.93 | 7265690.92 | 7264891.00 | +0.01 % | 4002260.74 | 4002301.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 48600254.82 | 5.90 | 50133683.59 | 50255790.00 | -0.24 % | 17037054.69 | 17037060.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 496434.72 | 91.38 | 156074468.75 | 156073900.00 | +0.00 % | 241205125.00 | 241205100.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 109133242.17 | 43.66 | 151726093.75 | 152043800.00 | -0.21 % | 116051507.81 | 116051500.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 28635.07 | 13.05 | 26885503.91 | 26886010.00 | -0.00 % | 35771964.84 | 35771970.00 | -0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.23 % | +1.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.01 % | +4.18 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 2272040.41 | 59.02 | 2475371.09 | 2475713.00 | -0.01 % | 1235044.68 | 1232993.00 | +0.17 % | fall/fall |  | ok |
| A ^ -> Y | 75487473.92 | 12.91 | 40855996.09 | 41366000.00 | -1.23 % | 9967161.13 | 9968418.00 | -0.01 % | fall/fall |  | ok |
| A ^ -> Y | 66584214.85 | 57.36 | 44008003.91 | 44499960.00 | -1.11 % | 9176758.79 | 9187361.00 | -0.12 % | fall/fall |  | ok |
| A ^ -> Y | 538930.96 | 3.57 | 474285.07 | 474289.10 | -0.00 % | 103176.15 | 101963.10 | +1.19 % | fall/fall |  | ok |
| A ^ -> Y | 102852.11 | 7.97 | 203102.74 | 203731.40 | -0.31 % | 188420.12 | 188429.30 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 8393747.11 | 2.88 | 5261137.21 | 5306735.00 | -0.86 % | 994203.80 | 994395.90 | -0.02 % | fall/fall |  | ok |
| A ^ -> Y | 6729992.43 | 5.33 | 4554747.56 | 4600827.00 | -1.00 % | 841141.54 | 841563.00 | -0.05 % | fall/fall |  | ok |
| A ^ -> Y | 23973.55 | 1.70 | 64563.75 | 64680.69 | -0.18 % | 60147.20 | 60146.36 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 587284.24 | 1.95 | 489610.02 | 489825.90 | -0.04 % | 77798.21 | 77137.37 | +0.86 % | fall/fall |  | ok |
| A ^ -> Y | 72965.32 | 128.55 | 1708659.55 | 1712199.00 | -0.21 % | 2655573.24 | 2655676.00 | -0.00 % | fall/fall |  | ok |
| A v -> Y | 20830639.06 | 0.78 | 16778734.38 | 16842540.00 | -0.38 % | 2588716.06 | 2528870.00 | +2.37 % | rise/rise |  | ok |
| A v -> Y | 35047660.25 | 0.64 | 26320599.61 | 26587900.00 | -1.01 % | 4053148.68 | 4043844.00 | +0.23 % | rise/rise |  | ok |
| A v -> Y | 433732.40 | 7.01 | 5212351.56 | 5213147.00 | -0.02 % | 7231070.31 | 7231070.00 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 118831.00 | 43.55 | 25033789.06 | 25035500.00 | -0.01 % | 39167035.16 | 39167040.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 105556016.71 | 44.44 | 104101117.19 | 104095000.00 | +0.01 % | 40160335.94 | 39951170.00 | +0.52 % | rise/rise |  | ok |
| A v -> Y | 45433544.77 | 26.83 | 49594546.88 | 49591600.00 | +0.01 % | 24554537.11 | 24554870.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 647772.15 | 4.14 | 3775846.19 | 3776415.00 | -0.02 % | 4718049.80 | 4718008.00 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 9940699.08 | 5.49 | 11405730.47 | 11405240.00 | +0.00 % | 5895341.80 | 5895579.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 20810175.31 | 5.59 | 19563068.36 | 19562400.00 | +0.00 % | 6047475.59 | 6007935.00 | +0.66 % | rise/rise |  | ok |
| A v -> Y | 86049995.73 | 7.05 | 67795054.69 | 68443970.00 | -0.95 % | 12400043.95 | 11902010.00 | +4.18 % | rise/rise |  | ok |

</details>

## Chains

Not checked (a subset of the cells):

- hot-sign-off: the library has no sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__nand2_1
- cold-near-threshold: the library has no sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__nand2_1

### chain at lab-nominal, slew 708.67 ps, load 1.58 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 425.21 | 440.53 | -3.48 % | ok |
| fall | fall/fall | 767.29 | 770.28 | -0.39 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 145.62 / 350.01 | 145.25 / 350.50 |
| u2/X | 208.63 / 517.02 | 209.45 / 516.98 |
| u3/X | 294.09 / 627.88 | 299.50 / 628.31 |
| u4/X | 375.87 / 724.14 | 388.68 / 724.60 |
| u5/Y | 396.01 / 744.45 | 408.67 / 744.95 |
| u6/Y | 425.21 / 767.29 | 440.53 / 770.28 |

### chain at lab-nominal, slew 1064.14 ps, load 8.34 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 484.60 | 500.01 | -3.08 % | ok |
| fall | fall/fall | 895.11 | 898.48 | -0.38 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 151.20 / 438.37 | 150.81 / 438.88 |
| u2/X | 216.43 / 607.89 | 216.83 / 607.77 |
| u3/X | 301.90 / 718.75 | 306.89 / 719.10 |
| u4/X | 383.67 / 815.01 | 396.06 / 815.40 |
| u5/Y | 403.81 / 835.31 | 416.31 / 836.19 |
| u6/Y | 484.60 / 895.11 | 500.01 / 898.48 |

### chain at lab-nominal, slew 334.03 ps, load 0.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 391.70 | 407.33 | -3.84 % | ok |
| fall | fall/fall | 640.87 | 643.70 | -0.44 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 123.00 / 232.70 | 122.60 / 233.24 |
| u2/X | 183.49 / 396.45 | 184.97 / 396.82 |
| u3/X | 268.96 / 507.31 | 275.02 / 508.14 |
| u4/X | 350.73 / 603.58 | 364.20 / 604.43 |
| u5/Y | 370.87 / 623.88 | 384.09 / 624.54 |
| u6/Y | 391.70 / 640.87 | 407.33 / 643.70 |

### chain at lab-nominal, slew 85.95 ps, load 0.56 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 352.38 | 367.88 | -4.21 % | ok |
| fall | fall/fall | 531.82 | 534.09 | -0.42 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 85.48 / 125.26 | 84.52 / 124.73 |
| u2/X | 144.45 / 287.60 | 145.82 / 287.44 |
| u3/X | 229.92 / 398.46 | 235.88 / 398.76 |
| u4/X | 311.69 / 494.72 | 325.05 / 495.05 |
| u5/Y | 331.84 / 515.02 | 344.93 / 515.15 |
| u6/Y | 352.38 / 531.82 | 367.88 / 534.09 |

