# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result: **8 arc or chain edges fail**

Failing:

- lab-nominal sky130_fd_sc_hd__lpflow_isobufsrc_4 `A v -> X`: worst delay -1.77 %, worst transition 5.48 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.00877 %
- lab-nominal sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -7.04 %, worst transition -2.33 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -0.0199 %
- lab-nominal sky130_fd_sc_hd__nand2_1 `A ^ -> Y`: worst delay -5.72 %, worst transition -2.19 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.0194 %
- lab-nominal sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay -7.57 %, worst transition 1.62 %; 2 point(s) out of tolerance, 2 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.0243 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -5.08 %, worst transition -2.07 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -0.131 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP v -> X`: worst delay -5.03 %, worst transition 4.08 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -3.54 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 `A v -> Y`: worst delay -5.71 %, worst transition -3.08 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.103 %
- tt_100C_1v80 sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay -5.37 %, worst transition 1.92 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.0243 %

## Cells

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at lab-nominal — pass

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.78 % | +0.60 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.10 % | +2.29 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.72 % | -0.48 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.73 % | +0.22 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 106.92 | 860.34 | 860.14 | +0.02 % | 1129.18 | 1129.16 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 301.63 | 4.93 | 153.43 | 154.63 | -0.78 % | 63.51 | 63.12 | +0.60 % | rise/rise |  | ok |
| A ^ -> X | 40.07 | 0.53 | 69.14 | 69.18 | -0.06 % | 16.72 | 16.72 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 40.02 | 8.40 | 133.55 | 133.69 | -0.11 % | 96.61 | 96.51 | +0.10 % | rise/rise |  | ok |
| A ^ -> X | 41.55 | 3.93 | 99.56 | 99.71 | -0.15 % | 50.84 | 50.76 | +0.17 % | rise/rise |  | ok |
| A ^ -> X | 30.86 | 67.78 | 570.18 | 569.96 | +0.04 % | 718.70 | 718.69 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 27.44 | 20.06 | 217.27 | 217.40 | -0.06 % | 218.34 | 218.22 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 13.11 | 22.16 | 228.79 | 229.07 | -0.12 % | 240.26 | 240.19 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 66.62 | 1.50 | 85.19 | 85.54 | -0.41 % | 26.75 | 26.60 | +0.53 % | rise/rise |  | ok |
| A ^ -> X | 267.62 | 1.04 | 115.90 | 116.63 | -0.63 % | 25.12 | 25.16 | -0.14 % | rise/rise |  | ok |
| A v -> X | 428.21 | 8.76 | 303.82 | 309.30 | -1.77 % | 54.02 | 54.05 | -0.05 % | fall/fall |  | ok |
| A v -> X | 20.24 | 5.98 | 121.32 | 122.13 | -0.66 % | 38.54 | 38.63 | -0.23 % | fall/fall |  | ok |
| A v -> X | 42.92 | 0.55 | 101.90 | 101.88 | +0.02 % | 15.78 | 15.80 | -0.15 % | fall/fall |  | ok |
| A v -> X | 244.67 | 30.40 | 309.19 | 310.21 | -0.33 % | 137.00 | 136.38 | +0.45 % | fall/fall |  | ok |
| A v -> X | 133.23 | 47.24 | 312.54 | 312.89 | -0.11 % | 206.83 | 206.17 | +0.32 % | fall/fall |  | ok |
| A v -> X | 882.45 | 5.24 | 421.17 | 430.21 | -2.10 % | 51.37 | 51.99 | -1.20 % | fall/fall |  | ok |
| A v -> X | 12.22 | 0.56 | 88.72 | 88.77 | -0.06 % | 15.86 | 15.90 | -0.20 % | fall/fall |  | ok |
| A v -> X | 236.20 | 1.00 | 193.30 | 195.10 | -0.93 % | 20.05 | 19.60 | +2.29 % | fall/fall |  | ok |
| A v -> X | 693.70 | 1.18 | 347.46 | 349.62 | -0.62 % | 32.22 | 32.52 | -0.91 % | fall/fall |  | ok |
| A v -> X | 238.52 | 21.97 | 278.60 | 279.83 | -0.44 % | 102.45 | 102.04 | +0.40 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 68.82 | 356.15 | 359.70 | -0.99 % | 296.55 | 296.46 | +0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 102.11 | 454.94 | 456.80 | -0.41 % | 437.11 | 436.90 | +0.05 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1039.18 | 3.82 | 138.52 | 142.40 | -2.72 % | 29.54 | 29.54 | +0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.91 | 161.78 | 638.08 | 637.20 | +0.14 % | 689.08 | 688.93 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 179.05 | 1.64 | 125.38 | 126.96 | -1.24 % | 19.95 | 20.04 | -0.48 % | fall/fall |  | ok |
| SLEEP ^ -> X | 427.56 | 0.55 | 126.81 | 129.10 | -1.77 % | 14.74 | 14.77 | -0.16 % | fall/fall |  | ok |
| SLEEP ^ -> X | 185.07 | 8.00 | 155.01 | 156.77 | -1.12 % | 45.78 | 45.87 | -0.19 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.26 | 38.59 | 242.82 | 243.18 | -0.15 % | 170.34 | 169.67 | +0.40 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 6.86 | 145.21 | 148.72 | -2.36 % | 41.65 | 41.72 | -0.17 % | fall/fall |  | ok |
| SLEEP ^ -> X | 909.69 | 28.79 | 230.60 | 234.03 | -1.47 % | 129.62 | 129.25 | +0.29 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 133.46 | 1273.53 | 1273.90 | -0.03 % | 1407.59 | 1407.53 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.68 | 106.69 | -0.01 % | 22.24 | 22.27 | -0.14 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 61.99 | 765.59 | 766.72 | -0.15 % | 658.03 | 658.01 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 20.53 | 266.43 | 266.45 | -0.01 % | 223.28 | 223.17 | +0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.35 | 441.61 | 444.84 | -0.73 % | 36.65 | 36.59 | +0.15 % | rise/rise |  | ok |
| SLEEP v -> X | 66.52 | 0.99 | 127.67 | 128.03 | -0.28 % | 21.49 | 21.53 | -0.17 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.44 | 345.49 | 346.75 | -0.37 % | 87.25 | 87.06 | +0.22 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 148.60 | 1217.27 | 1217.11 | +0.01 % | 1566.34 | 1566.30 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 66.27 | 843.49 | 848.32 | -0.57 % | 702.82 | 702.80 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 17.69 | 233.18 | 233.32 | -0.06 % | 193.62 | 193.45 | +0.09 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at lab-nominal — pass

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -4.60 % | +2.12 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.11 % | -0.83 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.96 % | -0.85 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -1.38 % | +0.16 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.08 | 175.47 | 181.60 | -3.38 % | 79.84 | 78.18 | +2.12 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 82.21 | 690.12 | 691.65 | -0.22 % | 869.34 | 869.32 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 50.99 | 456.86 | 457.68 | -0.18 % | 541.89 | 541.86 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.34 | 211.76 | 213.54 | -0.83 % | 189.06 | 188.97 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.45 | 61.09 | 61.19 | -0.16 % | 22.96 | 22.92 | +0.16 % | rise/rise |  | ok |
| A ^ -> X | 983.60 | 0.88 | 126.99 | 133.11 | -4.60 % | 33.03 | 33.73 | -2.08 % | rise/rise |  | ok |
| A ^ -> X | 18.96 | 13.29 | 143.77 | 143.93 | -0.12 % | 146.44 | 146.43 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 382.91 | 17.96 | 242.54 | 245.50 | -1.21 % | 196.20 | 196.17 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 32.48 | 0.58 | 51.20 | 51.27 | -0.15 % | 14.21 | 14.18 | +0.16 % | rise/rise |  | ok |
| A ^ -> X | 19.83 | 32.25 | 284.19 | 284.33 | -0.05 % | 345.30 | 345.29 | +0.00 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.54 | 162.04 | 164.08 | -1.25 % | 31.11 | 31.25 | -0.46 % | fall/fall |  | ok |
| A v -> X | 250.25 | 6.89 | 277.86 | 281.73 | -1.37 % | 56.44 | 56.61 | -0.31 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.26 | 332.69 | 336.20 | -1.04 % | 113.49 | 113.45 | +0.04 % | fall/fall |  | ok |
| A v -> X | 158.62 | 21.42 | 305.96 | 309.25 | -1.06 % | 114.03 | 114.02 | +0.01 % | fall/fall |  | ok |
| A v -> X | 1012.86 | 3.65 | 465.55 | 474.19 | -1.82 % | 56.01 | 56.17 | -0.27 % | fall/fall |  | ok |
| A v -> X | 19.90 | 0.84 | 152.89 | 154.81 | -1.24 % | 26.67 | 26.86 | -0.70 % | fall/fall |  | ok |
| A v -> X | 19.46 | 59.38 | 384.28 | 386.29 | -0.52 % | 265.63 | 265.17 | +0.17 % | fall/fall |  | ok |
| A v -> X | 1005.02 | 0.75 | 432.59 | 441.40 | -2.00 % | 38.47 | 38.80 | -0.83 % | fall/fall |  | ok |
| A v -> X | 423.61 | 7.51 | 336.10 | 343.34 | -2.11 % | 61.95 | 62.27 | -0.51 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.02 | 345.05 | 349.40 | -1.24 % | 104.98 | 104.94 | +0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.51 | 173.33 | 174.27 | -0.54 % | 36.22 | 36.53 | -0.85 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.09 | 239.71 | 241.67 | -0.81 % | 77.33 | 77.54 | -0.28 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 76.24 | 460.41 | 460.96 | -0.12 % | 335.34 | 334.43 | +0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 11.74 | 229.66 | 231.40 | -0.75 % | 75.93 | 76.13 | -0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 16.64 | 249.59 | 252.00 | -0.96 % | 95.20 | 95.40 | -0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.25 | 213.61 | 215.32 | -0.80 % | 57.55 | 57.91 | -0.62 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 179.85 | 180.95 | -0.60 % | 24.92 | 24.98 | -0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 34.06 | 0.75 | 158.55 | 159.17 | -0.39 % | 26.07 | 26.24 | -0.65 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 186.22 | 160.05 | 733.42 | 734.32 | -0.12 % | 685.68 | 685.25 | +0.06 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 54.19 | 375.29 | 376.38 | -0.29 % | 244.89 | 244.06 | +0.34 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 31.84 | 560.50 | 564.90 | -0.78 % | 340.95 | 340.92 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 993.29 | 3.31 | 373.24 | 378.46 | -1.38 % | 42.97 | 42.94 | +0.08 % | rise/rise |  | ok |
| SLEEP_B v -> X | 20.50 | 0.54 | 89.77 | 89.72 | +0.06 % | 14.06 | 14.05 | +0.02 % | rise/rise |  | ok |
| SLEEP_B v -> X | 17.81 | 3.79 | 115.42 | 115.33 | +0.07 % | 47.06 | 47.03 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1371.95 | 61.93 | 878.97 | 881.20 | -0.25 % | 656.51 | 656.49 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 4.96 | 185.88 | 188.03 | -1.15 % | 59.33 | 59.23 | +0.16 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 22.49 | 456.84 | 457.61 | -0.17 % | 242.90 | 242.87 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 41.83 | 406.78 | 406.74 | +0.01 % | 445.72 | 445.71 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 427.48 | 429.45 | -0.46 % | 18.40 | 18.41 | -0.02 % | rise/rise |  | ok |
| SLEEP_B v -> X | 63.39 | 80.51 | 702.87 | 702.78 | +0.01 % | 851.33 | 851.31 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at lab-nominal — FAIL

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.34 % | +0.45 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.77 % | +5.48 % | 0 | - | 0 | 0 | 1 (1) | +0.01 % | FAIL |
| SLEEP ^ -> X | 10 | 10 | -7.04 % | -2.33 % | 0 | - | 0 | 0 | 1 (1) | -0.02 % | FAIL |
| SLEEP v -> X | 10 | 10 | -4.52 % | +4.34 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 14.82 | 39.08 | 221.79 | 222.06 | -0.12 % | 227.30 | 227.34 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 581.34 | 1.72 | 182.28 | 184.75 | -1.34 % | 42.71 | 42.74 | -0.07 % | rise/rise |  | ok |
| A ^ -> X | 783.24 | 27.52 | 298.78 | 302.70 | -1.30 % | 170.12 | 169.36 | +0.45 % | rise/rise |  | ok |
| A ^ -> X | 22.22 | 113.67 | 508.45 | 508.65 | -0.04 % | 614.80 | 614.82 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 39.39 | 0.90 | 79.68 | 79.69 | -0.00 % | 28.36 | 28.36 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 33.91 | 1.23 | 79.16 | 79.15 | +0.01 % | 30.11 | 30.11 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 219.77 | 19.78 | 206.09 | 208.48 | -1.15 % | 127.35 | 127.20 | +0.12 % | rise/rise |  | ok |
| A ^ -> X | 302.78 | 16.32 | 209.05 | 210.18 | -0.54 % | 109.91 | 109.76 | +0.14 % | rise/rise |  | ok |
| A ^ -> X | 12.74 | 30.47 | 188.04 | 188.13 | -0.05 % | 182.53 | 182.54 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 116.90 | 73.81 | 389.80 | 390.27 | -0.12 % | 407.79 | 407.84 | -0.01 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.28 | 191.32 | 192.74 | -0.74 % | 27.92 | 27.09 | +3.04 % | fall/fall |  | ok |
| A v -> X | 84.67 | 14.98 | 153.70 | 154.34 | -0.41 % | 35.76 | 35.87 | -0.29 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.23 | 111.71 | 111.67 | +0.04 % | 20.34 | 20.35 | -0.05 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.82 | 462.40 | 470.72 | -1.77 % | 48.41 | 49.41 | -2.03 % | fall/fall |  | ok |
| A v -> X | 29.13 | 183.57 | 277.19 | 277.77 | -0.21 % | 205.27 | 204.29 | +0.48 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 234.48 | 237.46 | -1.26 % | 24.24 | 24.47 | -0.94 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.11 | 316.33 | 319.48 | -0.99 % | 32.30 | 32.57 | -0.82 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.00 | 116.62 | 117.07 | -0.38 % | 29.55 | 29.66 | -0.37 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.11 | 179.23 | 180.48 | -0.69 % | 21.58 | 20.46 | +5.48 % | fall/fall | +0.00 % / +0.01 % | ok |
| A v -> X | 71.26 | 11.84 | 143.79 | 143.83 | -0.03 % | 32.64 | 32.66 | -0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 31.69 | 34.09 | -7.04 % | 78.30 | 79.39 | -1.38 % | fall/fall | -0.02 % / +0.02 % | ok |
| SLEEP ^ -> X | 558.24 | 108.27 | 266.73 | 276.18 | -3.42 % | 210.56 | 213.86 | -1.54 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 27.19 | 27.90 | -2.58 % | 16.79 | 17.05 | -1.52 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 143.17 | 130.07 | 130.29 | -0.17 % | 158.52 | 158.41 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 45.32 | 65.35 | 65.45 | -0.16 % | 56.03 | 55.34 | +1.24 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 0.85 | 27.41 | 28.11 | -2.49 % | 16.89 | 17.15 | -1.49 % | fall/fall |  | ok |
| SLEEP ^ -> X | 26.68 | 27.71 | 42.49 | 42.56 | -0.15 % | 37.05 | 36.81 | +0.63 % | fall/fall |  | ok |
| SLEEP ^ -> X | 43.35 | 0.56 | 22.29 | 22.73 | -1.92 % | 12.69 | 12.89 | -1.52 % | fall/fall |  | ok |
| SLEEP ^ -> X | 345.28 | 4.12 | 54.79 | 56.52 | -3.05 % | 54.34 | 55.10 | -1.37 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.67 | 41.88 | 43.35 | -3.38 % | 27.40 | 28.05 | -2.33 % | fall/fall |  | ok |
| SLEEP v -> X | 36.05 | 7.62 | 81.33 | 83.61 | -2.72 % | 63.29 | 63.28 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 108.39 | 1.19 | 79.68 | 83.13 | -4.15 % | 35.71 | 34.22 | +4.34 % | rise/rise |  | ok |
| SLEEP v -> X | 90.37 | 57.09 | 292.03 | 294.18 | -0.73 % | 320.93 | 320.99 | -0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 56.62 | 2.27 | 67.36 | 69.89 | -3.62 % | 35.72 | 35.33 | +1.10 % | rise/rise |  | ok |
| SLEEP v -> X | 1028.78 | 66.85 | 653.04 | 672.67 | -2.92 % | 446.38 | 441.01 | +1.22 % | rise/rise |  | ok |
| SLEEP v -> X | 449.05 | 183.25 | 906.96 | 908.71 | -0.19 % | 978.83 | 976.10 | +0.28 % | rise/rise |  | ok |
| SLEEP v -> X | 314.82 | 1.76 | 132.23 | 137.45 | -3.80 % | 60.99 | 58.65 | +4.00 % | rise/rise |  | ok |
| SLEEP v -> X | 97.84 | 18.65 | 147.40 | 149.64 | -1.50 % | 121.85 | 121.03 | +0.68 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.93 | 77.73 | 81.41 | -4.52 % | 37.51 | 36.00 | +4.19 % | rise/rise |  | ok |
| SLEEP v -> X | 35.82 | 16.63 | 116.68 | 118.94 | -1.91 % | 110.37 | 110.43 | -0.05 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at lab-nominal — pass

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -3.45 % | +1.49 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.19 % | +2.53 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.59 | 73.39 | 73.37 | +0.02 % | 15.31 | 15.32 | -0.04 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 551.83 | 612.26 | 612.50 | -0.04 % | 731.29 | 731.28 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 30.73 | 222.49 | 228.06 | -2.44 % | 61.63 | 60.76 | +1.44 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 530.99 | 575.42 | 575.52 | -0.02 % | 703.96 | 703.95 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 999.37 | 52.32 | 292.74 | 303.21 | -3.45 % | 95.99 | 94.58 | +1.49 % | rise/rise |  | ok |
| A ^ -> X | 231.21 | 163.27 | 298.11 | 300.46 | -0.78 % | 222.97 | 222.06 | +0.41 % | rise/rise |  | ok |
| A ^ -> X | 63.61 | 0.88 | 83.91 | 84.00 | -0.10 % | 14.43 | 14.31 | +0.86 % | rise/rise |  | ok |
| A ^ -> X | 117.27 | 542.35 | 614.79 | 615.02 | -0.04 % | 718.86 | 718.85 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 328.51 | 14.11 | 174.62 | 178.22 | -2.02 % | 37.94 | 38.04 | -0.26 % | rise/rise |  | ok |
| A ^ -> X | 63.41 | 478.15 | 535.78 | 535.90 | -0.02 % | 634.68 | 634.67 | +0.00 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 102.29 | 102.32 | -0.03 % | 15.56 | 15.59 | -0.20 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.01 | 124.97 | 125.35 | -0.30 % | 22.35 | 22.48 | -0.56 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.16 | 223.61 | 226.77 | -1.40 % | 20.36 | 20.60 | -1.18 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.59 | 114.49 | 115.34 | -0.73 % | 26.97 | 27.20 | -0.83 % | fall/fall |  | ok |
| A v -> X | 388.80 | 885.07 | 835.00 | 839.65 | -0.55 % | 755.42 | 755.23 | +0.03 % | fall/fall |  | ok |
| A v -> X | 934.60 | 24.60 | 425.19 | 434.70 | -2.19 % | 56.88 | 57.80 | -1.60 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.40 | 105.66 | 105.82 | -0.15 % | 16.89 | 16.98 | -0.54 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.41 | 111.74 | 112.39 | -0.58 % | 23.51 | 23.70 | -0.81 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 126.09 | 587.30 | 597.04 | -1.63 % | 136.02 | 132.67 | +2.53 % | fall/fall |  | ok |
| A v -> X | 56.23 | 196.61 | 252.10 | 252.72 | -0.25 % | 175.33 | 174.36 | +0.56 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at lab-nominal — pass

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.83 % | -2.75 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -4.84 % | -2.39 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 277.18 | 277.33 | -0.06 % | 293.13 | 292.67 | +0.16 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 195.75 | 204.30 | -4.18 % | 183.00 | 188.18 | -2.75 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 82.80 | 465.52 | 489.16 | -4.83 % | 371.62 | 367.54 | +1.11 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.50 | 44.72 | 45.88 | -2.54 % | 28.54 | 28.30 | +0.85 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.76 | 27.59 | 27.98 | -1.40 % | 15.33 | 15.47 | -0.92 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 36.27 | 138.13 | 138.27 | -0.10 % | 128.14 | 126.56 | +1.25 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 31.16 | 105.51 | 105.66 | -0.14 % | 109.35 | 109.29 | +0.06 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.65 | 24.46 | 25.07 | -2.45 % | 14.18 | 14.46 | -1.90 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.83 | 33.86 | 33.95 | -0.27 % | 24.07 | 23.61 | +1.92 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.39 | 21.55 | 22.04 | -2.21 % | 10.71 | 10.71 | +0.00 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 79.42 | 81.19 | -2.18 % | 51.70 | 52.97 | -2.39 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 89.70 | 91.14 | -1.58 % | 60.00 | 61.03 | -1.69 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.95 | 41.88 | 43.15 | -2.95 % | 23.23 | 23.69 | -1.94 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 61.53 | 228.89 | 228.90 | -0.01 % | 221.75 | 219.70 | +0.93 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 62.88 | 532.29 | 559.40 | -4.84 % | 348.88 | 350.93 | -0.58 % | rise/rise |  | ok |
| A v -> Y | 996.66 | 115.72 | 734.04 | 755.24 | -2.81 % | 504.40 | 493.44 | +2.22 % | rise/rise |  | ok |
| A v -> Y | 250.73 | 6.24 | 105.94 | 109.28 | -3.06 % | 64.64 | 66.20 | -2.35 % | rise/rise |  | ok |
| A v -> Y | 55.28 | 40.74 | 133.64 | 133.66 | -0.02 % | 147.04 | 147.01 | +0.02 % | rise/rise |  | ok |
| A v -> Y | 69.43 | 67.68 | 206.39 | 206.47 | -0.04 % | 241.20 | 241.20 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 70.50 | 179.47 | 481.23 | 481.40 | -0.04 % | 632.04 | 632.03 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at lab-nominal — pass

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -1.97 % | -1.10 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -1.56 % | -2.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.09 % | -0.56 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.65 % | -2.36 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.69 | 165.46 | 166.65 | -0.72 % | 35.88 | 36.04 | -0.45 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 3.97 | 210.28 | 214.51 | -1.97 % | 60.90 | 60.82 | +0.12 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.60 | 265.52 | 268.64 | -1.16 % | 54.87 | 55.48 | -1.10 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.50 | 161.50 | 162.76 | -0.77 % | 33.81 | 33.88 | -0.22 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 128.50 | 1167.67 | 1169.04 | -0.12 % | 1355.82 | 1355.66 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 107.86 | 108.12 | -0.24 % | 23.41 | 23.47 | -0.24 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 139.58 | 1134.27 | 1134.33 | -0.01 % | 1471.88 | 1471.85 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 35.48 | 367.96 | 368.08 | -0.03 % | 380.47 | 380.19 | +0.07 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.33 | 125.08 | 125.59 | -0.41 % | 40.30 | 40.55 | -0.63 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 22.27 | 282.53 | 282.62 | -0.03 % | 242.41 | 242.18 | +0.10 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.15 | 253.52 | 256.48 | -1.16 % | 61.31 | 61.84 | -0.86 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 64.95 | 616.25 | 619.17 | -0.47 % | 295.56 | 294.74 | +0.28 % | fall/fall |  | ok |
| D v -> Q | 14.84 | 14.65 | 315.94 | 320.42 | -1.40 % | 102.02 | 101.84 | +0.17 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.92 | 258.63 | 261.92 | -1.25 % | 48.08 | 49.16 | -2.19 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 266.84 | 269.66 | -1.05 % | 39.31 | 39.72 | -1.03 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 18.91 | 432.77 | 437.48 | -1.08 % | 118.01 | 117.67 | +0.29 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.68 | 598.67 | 608.15 | -1.56 % | 77.95 | 78.91 | -1.22 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.04 | 359.52 | 364.51 | -1.37 % | 99.75 | 99.61 | +0.14 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 105.33 | 682.36 | 685.08 | -0.40 % | 461.39 | 458.69 | +0.59 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 2.12 | 402.21 | 408.07 | -1.44 % | 53.17 | 54.07 | -1.67 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.50 | 280.29 | 283.28 | -1.06 % | 121.86 | 121.44 | +0.35 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 16.60 | 304.63 | 306.39 | -0.57 % | 184.31 | 183.45 | +0.47 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.33 | 192.09 | 192.96 | -0.45 % | 80.19 | 80.10 | +0.11 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.11 | 269.81 | 271.65 | -0.68 % | 128.04 | 127.50 | +0.43 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.20 | 265.50 | 266.96 | -0.54 % | 118.74 | 118.39 | +0.30 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.37 | 281.62 | 282.88 | -0.44 % | 130.76 | 130.16 | +0.45 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 50.26 | 533.02 | 533.31 | -0.06 % | 535.21 | 535.04 | +0.03 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 45.97 | 542.92 | 545.39 | -0.45 % | 490.32 | 490.08 | +0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 182.44 | 1.80 | 187.91 | 189.98 | -1.09 % | 34.70 | 34.90 | -0.56 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 111.44 | 0.78 | 166.35 | 167.10 | -0.45 % | 23.80 | 23.89 | -0.40 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 50.86 | 459.29 | 461.47 | -0.47 % | 240.13 | 239.10 | +0.43 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 275.81 | 276.82 | -0.36 % | 36.11 | 36.23 | -0.35 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 10.85 | 346.83 | 350.84 | -1.14 % | 87.93 | 87.91 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 30.35 | 427.18 | 431.10 | -0.91 % | 161.08 | 160.36 | +0.45 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 2.16 | 279.55 | 282.06 | -0.89 % | 49.79 | 50.99 | -2.36 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 223.10 | 40.12 | 449.88 | 454.03 | -0.91 % | 198.75 | 197.52 | +0.62 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 11.46 | 13.22 | 302.80 | 305.64 | -0.93 % | 96.69 | 96.53 | +0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1168.84 | 2.00 | 300.66 | 305.71 | -1.65 % | 48.81 | 49.90 | -2.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 15.09 | 143.42 | 749.61 | 750.51 | -0.12 % | 618.01 | 616.73 | +0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.30 | 267.55 | 268.26 | -0.27 % | 57.43 | 57.64 | -0.36 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at lab-nominal — FAIL

Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -5.72 % | -2.19 % | 0 | - | 0 | 0 | 1 (1) | +0.02 % | FAIL |
| A v -> Y | 10 | 10 | -0.38 % | +2.59 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -7.57 % | +1.62 % | 0 | - | 0 | 0 | 2 (2) | +0.02 % | FAIL |
| B v -> Y | 10 | 10 | -2.74 % | +3.35 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 15.18 | 238.85 | 249.95 | -4.44 % | 207.36 | 211.99 | -2.19 % | fall/fall |  | ok |
| A ^ -> Y | 137.76 | 21.50 | 174.31 | 174.56 | -0.14 % | 163.92 | 161.64 | +1.42 % | fall/fall |  | ok |
| A ^ -> Y | 24.82 | 8.08 | 62.76 | 62.81 | -0.07 % | 64.64 | 64.61 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 256.90 | 25.98 | 241.10 | 241.03 | +0.03 % | 206.69 | 203.90 | +1.37 % | fall/fall |  | ok |
| A ^ -> Y | 59.93 | 0.99 | 31.45 | 32.05 | -1.85 % | 20.93 | 21.09 | -0.77 % | fall/fall |  | ok |
| A ^ -> Y | 111.51 | 1.76 | 46.36 | 47.49 | -2.39 % | 34.70 | 35.14 | -1.24 % | fall/fall |  | ok |
| A ^ -> Y | 327.78 | 7.77 | 134.62 | 139.03 | -3.17 % | 113.02 | 115.17 | -1.86 % | fall/fall |  | ok |
| A ^ -> Y | 21.03 | 41.19 | 238.93 | 239.07 | -0.06 % | 301.53 | 301.51 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 1409.24 | 4.81 | 122.71 | 130.15 | -5.72 % | 220.36 | 225.14 | -2.13 % | fall/fall | -0.01 % / +0.02 % | ok |
| A ^ -> Y | 154.28 | 53.86 | 353.78 | 353.80 | -0.01 % | 392.95 | 392.08 | +0.22 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.45 | 73.77 | 73.84 | -0.09 % | 56.80 | 55.73 | +1.92 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 37.96 | 329.21 | 329.39 | -0.06 % | 406.95 | 406.94 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 579.92 | 48.35 | 639.26 | 640.12 | -0.13 % | 535.22 | 523.88 | +2.16 % | rise/rise |  | ok |
| A v -> Y | 12.20 | 7.80 | 77.34 | 77.45 | -0.14 % | 90.55 | 90.55 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 28.69 | 5.08 | 63.73 | 63.83 | -0.16 % | 62.09 | 62.06 | +0.05 % | rise/rise |  | ok |
| A v -> Y | 207.06 | 17.73 | 239.29 | 239.66 | -0.16 % | 201.60 | 196.51 | +2.59 % | rise/rise |  | ok |
| A v -> Y | 181.01 | 9.71 | 167.32 | 167.96 | -0.38 % | 120.45 | 117.48 | +2.53 % | rise/rise |  | ok |
| A v -> Y | 14.72 | 0.71 | 23.48 | 23.41 | +0.33 % | 16.15 | 16.14 | +0.02 % | rise/rise |  | ok |
| A v -> Y | 101.71 | 150.19 | 1167.34 | 1167.77 | -0.04 % | 1584.03 | 1584.01 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 31.55 | 84.12 | 648.50 | 648.90 | -0.06 % | 891.06 | 891.04 | +0.00 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 44.00 | 45.56 | -3.42 % | 32.21 | 32.63 | -1.28 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.85 | 34.13 | 34.25 | -0.35 % | 27.21 | 27.20 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.62 | 84.68 | 84.72 | -0.04 % | 76.07 | 75.69 | +0.50 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.25 | 218.74 | 218.96 | -0.10 % | 206.10 | 203.72 | +1.17 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.23 | 101.61 | 101.69 | -0.08 % | 101.54 | 101.52 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 12.84 | 149.40 | 152.61 | -2.10 % | 116.65 | 114.80 | +1.62 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.47 | 39.43 | 42.35 | -6.91 % | 137.94 | 139.28 | -0.96 % | fall/fall | +0.02 % / +0.02 % | ok |
| B ^ -> Y | 304.79 | 18.94 | 201.30 | 205.05 | -1.83 % | 161.85 | 160.24 | +1.01 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 20.60 | 20.64 | -0.18 % | 11.00 | 10.98 | +0.24 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.24 | 62.82 | 67.96 | -7.57 % | 151.25 | 153.29 | -1.33 % | fall/fall | +0.02 % / +0.02 % | ok |
| B v -> Y | 81.83 | 0.58 | 59.18 | 60.38 | -1.98 % | 28.32 | 28.25 | +0.25 % | rise/rise |  | ok |
| B v -> Y | 169.86 | 5.93 | 140.50 | 143.05 | -1.78 % | 90.06 | 87.52 | +2.91 % | rise/rise |  | ok |
| B v -> Y | 15.54 | 13.15 | 125.58 | 125.67 | -0.08 % | 153.69 | 153.70 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 2.17 | 117.02 | 120.15 | -2.60 % | 62.39 | 63.55 | -1.83 % | rise/rise |  | ok |
| B v -> Y | 15.63 | 1.01 | 34.69 | 34.65 | +0.11 % | 25.93 | 25.94 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 969.78 | 39.94 | 748.12 | 769.23 | -2.74 % | 522.22 | 505.29 | +3.35 % | rise/rise |  | ok |
| B v -> Y | 502.77 | 141.66 | 1299.16 | 1299.24 | -0.01 % | 1502.61 | 1502.04 | +0.04 % | rise/rise |  | ok |
| B v -> Y | 91.13 | 14.65 | 171.16 | 171.22 | -0.04 % | 169.68 | 169.40 | +0.16 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 33.25 | 33.21 | +0.10 % | 24.81 | 24.82 | -0.02 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.74 | 151.85 | 154.76 | -1.88 % | 79.80 | 81.60 | -2.21 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at tt_100C_1v80 — pass

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.87 % | +0.62 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.95 % | -1.71 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.56 % | -0.56 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.61 % | -0.27 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 112.23 | 833.58 | 833.36 | +0.03 % | 1102.71 | 1102.69 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 301.63 | 5.03 | 146.42 | 147.71 | -0.87 % | 62.77 | 62.39 | +0.62 % | rise/rise |  | ok |
| A ^ -> X | 40.07 | 0.53 | 70.45 | 70.50 | -0.06 % | 17.47 | 17.48 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 40.02 | 8.61 | 132.94 | 133.13 | -0.14 % | 93.23 | 93.11 | +0.13 % | rise/rise |  | ok |
| A ^ -> X | 41.55 | 4.00 | 100.34 | 100.54 | -0.20 % | 49.80 | 49.70 | +0.19 % | rise/rise |  | ok |
| A ^ -> X | 30.86 | 70.86 | 552.59 | 552.45 | +0.02 % | 699.10 | 699.08 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 27.44 | 20.74 | 213.09 | 213.23 | -0.07 % | 210.54 | 210.34 | +0.10 % | rise/rise |  | ok |
| A ^ -> X | 13.11 | 22.93 | 224.36 | 224.65 | -0.13 % | 231.76 | 231.64 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 66.62 | 1.52 | 85.64 | 86.03 | -0.44 % | 27.11 | 26.96 | +0.56 % | rise/rise |  | ok |
| A ^ -> X | 267.62 | 1.05 | 110.15 | 110.88 | -0.67 % | 26.36 | 26.45 | -0.32 % | rise/rise |  | ok |
| A v -> X | 428.21 | 8.99 | 282.38 | 287.48 | -1.77 % | 61.28 | 61.43 | -0.25 % | fall/fall |  | ok |
| A v -> X | 20.24 | 6.11 | 121.33 | 122.24 | -0.74 % | 42.91 | 42.97 | -0.14 % | fall/fall |  | ok |
| A v -> X | 42.92 | 0.55 | 97.81 | 97.79 | +0.02 % | 16.59 | 16.62 | -0.20 % | fall/fall |  | ok |
| A v -> X | 244.67 | 31.55 | 310.40 | 311.74 | -0.43 % | 158.90 | 158.16 | +0.46 % | fall/fall |  | ok |
| A v -> X | 133.23 | 49.22 | 328.92 | 329.39 | -0.14 % | 241.59 | 240.95 | +0.27 % | fall/fall |  | ok |
| A v -> X | 882.45 | 5.35 | 371.55 | 378.93 | -1.95 % | 56.30 | 57.28 | -1.71 % | fall/fall |  | ok |
| A v -> X | 12.22 | 0.57 | 85.94 | 85.99 | -0.06 % | 16.69 | 16.74 | -0.27 % | fall/fall |  | ok |
| A v -> X | 236.20 | 1.00 | 179.12 | 181.35 | -1.23 % | 22.06 | 21.91 | +0.66 % | fall/fall |  | ok |
| A v -> X | 693.70 | 1.19 | 304.43 | 306.08 | -0.54 % | 34.34 | 34.68 | -0.97 % | fall/fall |  | ok |
| A v -> X | 238.52 | 22.74 | 275.80 | 277.43 | -0.59 % | 118.11 | 117.52 | +0.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 71.95 | 381.06 | 383.90 | -0.74 % | 348.49 | 348.38 | +0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 107.14 | 497.03 | 498.36 | -0.27 % | 515.98 | 515.76 | +0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1039.18 | 3.89 | 129.17 | 132.56 | -2.56 % | 32.69 | 32.69 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.91 | 170.45 | 725.01 | 724.60 | +0.06 % | 817.22 | 817.13 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 179.05 | 1.66 | 122.51 | 124.00 | -1.21 % | 21.49 | 21.61 | -0.56 % | fall/fall |  | ok |
| SLEEP ^ -> X | 427.56 | 0.55 | 119.95 | 121.96 | -1.64 % | 15.42 | 15.44 | -0.14 % | fall/fall |  | ok |
| SLEEP ^ -> X | 185.07 | 8.20 | 155.39 | 157.09 | -1.08 % | 51.25 | 51.32 | -0.14 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.26 | 40.14 | 261.04 | 261.29 | -0.10 % | 198.28 | 197.64 | +0.33 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 7.02 | 136.34 | 139.54 | -2.29 % | 46.66 | 46.70 | -0.09 % | fall/fall |  | ok |
| SLEEP ^ -> X | 909.69 | 29.87 | 234.48 | 237.39 | -1.23 % | 150.08 | 149.69 | +0.27 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 140.37 | 1206.03 | 1206.36 | -0.03 % | 1377.29 | 1377.20 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.22 | 106.25 | -0.02 % | 22.78 | 22.84 | -0.25 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 64.75 | 711.11 | 711.58 | -0.07 % | 639.64 | 639.58 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 21.23 | 258.96 | 258.98 | -0.01 % | 215.32 | 215.13 | +0.09 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.39 | 384.46 | 386.81 | -0.61 % | 36.66 | 36.64 | +0.06 % | rise/rise |  | ok |
| SLEEP v -> X | 66.52 | 1.00 | 124.98 | 125.55 | -0.45 % | 22.07 | 22.13 | -0.27 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.62 | 309.78 | 310.84 | -0.34 % | 84.46 | 84.24 | +0.27 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 156.44 | 1178.37 | 1178.31 | +0.00 % | 1534.04 | 1534.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 69.26 | 780.21 | 783.14 | -0.37 % | 683.55 | 683.51 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 18.27 | 227.78 | 227.94 | -0.07 % | 186.64 | 186.36 | +0.15 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at tt_100C_1v80 — pass

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -4.64 % | -2.65 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.68 % | -1.50 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.99 % | -1.07 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -1.13 % | +0.24 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.21 | 156.65 | 162.65 | -3.69 % | 80.03 | 78.58 | +1.84 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 85.71 | 662.47 | 663.99 | -0.23 % | 843.17 | 843.15 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 52.95 | 438.43 | 439.29 | -0.20 % | 523.65 | 523.63 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.85 | 203.90 | 205.71 | -0.88 % | 181.44 | 181.31 | +0.07 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.46 | 61.55 | 61.66 | -0.17 % | 22.62 | 22.58 | +0.20 % | rise/rise |  | ok |
| A ^ -> X | 983.60 | 0.89 | 109.88 | 115.23 | -4.64 % | 34.81 | 35.76 | -2.65 % | rise/rise |  | ok |
| A ^ -> X | 18.96 | 13.65 | 139.89 | 140.07 | -0.13 % | 140.28 | 140.24 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 382.91 | 18.49 | 230.44 | 233.24 | -1.20 % | 188.56 | 188.38 | +0.09 % | rise/rise |  | ok |
| A ^ -> X | 32.48 | 0.58 | 52.03 | 52.10 | -0.14 % | 14.49 | 14.47 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 19.83 | 33.36 | 273.75 | 273.87 | -0.04 % | 332.57 | 332.55 | +0.01 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.55 | 156.46 | 158.29 | -1.15 % | 32.43 | 32.61 | -0.57 % | fall/fall |  | ok |
| A v -> X | 250.25 | 7.04 | 260.75 | 264.39 | -1.38 % | 62.58 | 62.57 | +0.02 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.92 | 324.21 | 327.40 | -0.98 % | 128.28 | 127.98 | +0.23 % | fall/fall |  | ok |
| A v -> X | 158.62 | 22.09 | 302.43 | 305.50 | -1.01 % | 128.72 | 128.53 | +0.15 % | fall/fall |  | ok |
| A v -> X | 1012.86 | 3.71 | 405.08 | 409.73 | -1.14 % | 59.99 | 60.60 | -1.00 % | fall/fall |  | ok |
| A v -> X | 19.90 | 0.84 | 147.36 | 149.04 | -1.12 % | 27.23 | 27.42 | -0.69 % | fall/fall |  | ok |
| A v -> X | 19.46 | 61.74 | 408.74 | 410.46 | -0.42 % | 307.97 | 307.42 | +0.18 % | fall/fall |  | ok |
| A v -> X | 1005.02 | 0.75 | 371.53 | 376.04 | -1.20 % | 39.10 | 39.70 | -1.50 % | fall/fall |  | ok |
| A v -> X | 423.61 | 7.68 | 308.23 | 313.49 | -1.68 % | 69.04 | 69.92 | -1.25 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.59 | 331.55 | 335.36 | -1.14 % | 118.58 | 118.40 | +0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.55 | 169.34 | 170.24 | -0.53 % | 38.45 | 38.87 | -1.07 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.41 | 239.01 | 241.06 | -0.85 % | 85.99 | 86.15 | -0.18 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 79.43 | 492.26 | 492.69 | -0.09 % | 390.66 | 389.80 | +0.22 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 12.04 | 230.24 | 232.09 | -0.79 % | 84.36 | 84.53 | -0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 17.12 | 252.54 | 255.07 | -0.99 % | 106.69 | 106.81 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.41 | 211.05 | 212.87 | -0.85 % | 63.14 | 63.60 | -0.73 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 169.85 | 170.78 | -0.54 % | 25.18 | 25.24 | -0.24 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 34.06 | 0.75 | 153.57 | 154.15 | -0.37 % | 26.53 | 26.70 | -0.64 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 186.22 | 167.76 | 809.52 | 810.85 | -0.16 % | 807.98 | 807.61 | +0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 56.30 | 397.63 | 398.50 | -0.22 % | 283.29 | 282.32 | +0.34 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 32.94 | 505.68 | 508.59 | -0.57 % | 328.34 | 328.29 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 993.29 | 3.36 | 324.70 | 328.20 | -1.07 % | 41.65 | 41.60 | +0.12 % | rise/rise |  | ok |
| SLEEP_B v -> X | 20.50 | 0.54 | 88.07 | 88.01 | +0.06 % | 14.34 | 14.34 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 17.81 | 3.86 | 112.63 | 112.55 | +0.07 % | 45.19 | 45.14 | +0.11 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1371.95 | 64.41 | 798.95 | 800.40 | -0.18 % | 635.35 | 635.32 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 5.06 | 174.48 | 176.47 | -1.13 % | 56.88 | 56.75 | +0.24 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 23.20 | 410.88 | 411.41 | -0.13 % | 233.37 | 233.33 | +0.02 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 43.37 | 389.67 | 389.59 | +0.02 % | 430.06 | 430.04 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 366.99 | 368.39 | -0.38 % | 18.96 | 18.99 | -0.15 % | rise/rise |  | ok |
| SLEEP_B v -> X | 63.39 | 83.91 | 673.35 | 673.46 | -0.02 % | 825.55 | 825.53 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at tt_100C_1v80 — FAIL

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.29 % | -0.66 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.67 % | +4.09 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -5.08 % | -2.07 % | 0 | - | 0 | 0 | 1 (1) | -0.13 % | FAIL |
| SLEEP v -> X | 10 | 10 | -5.03 % | +4.08 % | 0 | - | 0 | 0 | 1 (1) | -3.54 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 14.82 | 40.64 | 214.85 | 215.12 | -0.12 % | 219.93 | 219.97 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 581.34 | 1.74 | 176.99 | 179.30 | -1.29 % | 45.04 | 45.33 | -0.66 % | rise/rise |  | ok |
| A ^ -> X | 783.24 | 28.52 | 289.11 | 292.61 | -1.20 % | 166.24 | 165.24 | +0.61 % | rise/rise |  | ok |
| A ^ -> X | 22.22 | 119.34 | 487.82 | 488.11 | -0.06 % | 598.23 | 598.24 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 39.39 | 0.90 | 80.78 | 80.77 | +0.01 % | 29.20 | 29.20 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 33.91 | 1.24 | 80.29 | 80.27 | +0.02 % | 30.83 | 30.83 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 219.77 | 20.45 | 200.84 | 203.24 | -1.18 % | 123.67 | 123.32 | +0.28 % | rise/rise |  | ok |
| A ^ -> X | 302.78 | 16.84 | 203.93 | 205.02 | -0.53 % | 107.33 | 106.97 | +0.34 % | rise/rise |  | ok |
| A ^ -> X | 12.74 | 31.61 | 182.92 | 183.01 | -0.05 % | 176.52 | 176.52 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 116.90 | 77.19 | 374.76 | 375.20 | -0.12 % | 395.70 | 395.75 | -0.01 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.42 | 177.19 | 179.64 | -1.36 % | 29.79 | 28.93 | +2.97 % | fall/fall |  | ok |
| A v -> X | 84.67 | 15.44 | 147.54 | 148.23 | -0.47 % | 38.61 | 38.77 | -0.42 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.24 | 105.61 | 105.57 | +0.04 % | 20.23 | 20.23 | -0.04 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.87 | 381.08 | 387.54 | -1.67 % | 48.67 | 49.73 | -2.12 % | fall/fall |  | ok |
| A v -> X | 29.13 | 193.56 | 296.42 | 297.22 | -0.27 % | 241.44 | 240.37 | +0.45 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 209.69 | 212.50 | -1.32 % | 25.42 | 25.71 | -1.12 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.12 | 272.56 | 275.44 | -1.04 % | 33.47 | 33.80 | -0.99 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.24 | 112.59 | 113.03 | -0.39 % | 31.25 | 31.42 | -0.53 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.12 | 164.58 | 166.94 | -1.41 % | 22.11 | 21.25 | +4.09 % | fall/fall |  | ok |
| A v -> X | 71.26 | 12.18 | 137.82 | 137.87 | -0.04 % | 34.97 | 34.99 | -0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 35.63 | 37.54 | -5.08 % | 86.86 | 87.91 | -1.19 % | fall/fall | -0.13 % / +0.02 % | ok |
| SLEEP ^ -> X | 558.24 | 113.62 | 280.22 | 290.15 | -3.42 % | 232.36 | 234.94 | -1.10 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 28.13 | 28.86 | -2.51 % | 19.04 | 19.33 | -1.52 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 150.63 | 151.04 | 151.38 | -0.22 % | 188.44 | 188.30 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 47.19 | 71.91 | 72.05 | -0.20 % | 65.90 | 65.37 | +0.81 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 0.85 | 28.39 | 29.09 | -2.43 % | 19.14 | 19.43 | -1.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 26.68 | 28.73 | 47.05 | 47.11 | -0.14 % | 43.70 | 43.55 | +0.35 % | fall/fall |  | ok |
| SLEEP ^ -> X | 43.35 | 0.57 | 23.35 | 23.80 | -1.90 % | 14.50 | 14.73 | -1.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 345.28 | 4.20 | 55.44 | 56.96 | -2.67 % | 59.55 | 60.34 | -1.30 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.90 | 43.67 | 45.20 | -3.40 % | 30.68 | 31.33 | -2.07 % | fall/fall |  | ok |
| SLEEP v -> X | 36.05 | 7.81 | 76.20 | 78.32 | -2.70 % | 61.64 | 61.60 | +0.07 % | rise/rise |  | ok |
| SLEEP v -> X | 108.39 | 1.20 | 68.13 | 71.21 | -4.32 % | 38.41 | 37.36 | +2.81 % | rise/rise |  | ok |
| SLEEP v -> X | 90.37 | 59.57 | 272.65 | 274.44 | -0.65 % | 311.03 | 311.06 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 56.62 | 2.30 | 61.53 | 63.93 | -3.75 % | 35.82 | 35.25 | +1.61 % | rise/rise |  | ok |
| SLEEP v -> X | 1028.78 | 69.85 | 561.67 | 579.28 | -3.04 % | 450.92 | 453.23 | -0.51 % | rise/rise |  | ok |
| SLEEP v -> X | 449.05 | 193.23 | 842.07 | 843.14 | -0.13 % | 957.96 | 953.11 | +0.51 % | rise/rise |  | ok |
| SLEEP v -> X | 314.82 | 1.78 | 101.07 | 103.60 | -2.44 % | 66.77 | 65.70 | +1.63 % | rise/rise |  | ok |
| SLEEP v -> X | 97.84 | 19.26 | 135.04 | 136.98 | -1.42 % | 118.86 | 117.34 | +1.30 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.96 | 68.04 | 71.65 | -5.03 % | 39.29 | 37.75 | +4.08 % | rise/rise | -3.54 % / +2.85 % | ok |
| SLEEP v -> X | 35.82 | 17.16 | 109.57 | 111.65 | -1.87 % | 106.81 | 106.83 | -0.02 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at tt_100C_1v80 — pass

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -3.31 % | -1.46 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.18 % | +2.43 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.60 | 75.16 | 75.13 | +0.04 % | 16.75 | 16.76 | -0.05 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 581.37 | 598.62 | 598.82 | -0.03 % | 717.05 | 717.03 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 31.69 | 218.03 | 223.68 | -2.53 % | 64.12 | 63.73 | +0.61 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 559.25 | 563.31 | 563.38 | -0.01 % | 690.07 | 690.05 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 999.37 | 54.16 | 286.95 | 296.78 | -3.31 % | 98.18 | 97.89 | +0.30 % | rise/rise |  | ok |
| A ^ -> X | 231.21 | 170.46 | 293.39 | 295.76 | -0.80 % | 217.86 | 216.47 | +0.64 % | rise/rise |  | ok |
| A ^ -> X | 63.61 | 0.88 | 84.89 | 84.97 | -0.09 % | 15.78 | 15.66 | +0.79 % | rise/rise |  | ok |
| A ^ -> X | 117.27 | 571.31 | 600.79 | 600.98 | -0.03 % | 704.78 | 704.75 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 328.51 | 14.47 | 171.83 | 175.44 | -2.06 % | 40.30 | 40.90 | -1.46 % | rise/rise |  | ok |
| A ^ -> X | 63.41 | 503.21 | 524.50 | 524.60 | -0.02 % | 621.73 | 621.70 | +0.00 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 96.45 | 96.47 | -0.02 % | 15.57 | 15.60 | -0.20 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.17 | 118.43 | 118.83 | -0.34 % | 23.61 | 23.80 | -0.81 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.17 | 197.02 | 199.99 | -1.48 % | 21.48 | 21.75 | -1.27 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.92 | 110.28 | 111.17 | -0.80 % | 28.93 | 29.29 | -1.23 % | fall/fall |  | ok |
| A v -> X | 388.80 | 935.73 | 895.61 | 900.25 | -0.52 % | 885.95 | 885.77 | +0.02 % | fall/fall |  | ok |
| A v -> X | 934.60 | 25.32 | 353.94 | 361.82 | -2.18 % | 61.80 | 63.11 | -2.08 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.43 | 99.75 | 99.89 | -0.14 % | 17.14 | 17.24 | -0.62 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.62 | 106.89 | 107.56 | -0.62 % | 24.93 | 25.23 | -1.20 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 131.38 | 502.27 | 510.82 | -1.67 % | 153.77 | 150.12 | +2.43 % | fall/fall |  | ok |
| A v -> X | 56.23 | 205.55 | 264.34 | 264.88 | -0.20 % | 201.94 | 200.91 | +0.51 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_100C_1v80 — FAIL

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.71 % | -2.60 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -5.71 % | -3.08 % | 0 | - | 0 | 0 | 1 (1) | +0.10 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 77.66 | 275.47 | 275.64 | -0.06 % | 296.60 | 296.10 | +0.17 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 15.56 | 191.70 | 198.44 | -3.39 % | 181.74 | 186.60 | -2.60 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 75.35 | 452.92 | 475.30 | -4.71 % | 376.90 | 375.63 | +0.34 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.26 | 45.45 | 46.57 | -2.41 % | 30.06 | 29.81 | +0.85 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.72 | 28.37 | 28.75 | -1.34 % | 16.26 | 16.40 | -0.88 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 33.51 | 138.85 | 138.96 | -0.08 % | 131.86 | 130.25 | +1.24 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 28.88 | 107.39 | 107.55 | -0.15 % | 112.87 | 112.82 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.64 | 25.19 | 25.75 | -2.16 % | 14.83 | 15.15 | -2.11 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.58 | 35.23 | 35.29 | -0.18 % | 25.72 | 25.28 | +1.74 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.37 | 22.41 | 22.93 | -2.24 % | 11.46 | 11.38 | +0.71 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.80 | 50.19 | 51.44 | -2.42 % | 50.41 | 51.28 | -1.69 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 53.87 | 54.89 | -1.87 % | 58.68 | 59.38 | -1.18 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.90 | 33.90 | 35.04 | -3.27 % | 24.05 | 24.71 | -2.66 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 56.31 | 196.59 | 196.77 | -0.09 % | 192.20 | 188.33 | +2.06 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 57.52 | 430.52 | 456.59 | -5.71 % | 339.08 | 349.87 | -3.08 % | rise/rise | -0.01 % / +0.10 % | ok |
| A v -> Y | 996.66 | 104.67 | 614.27 | 637.95 | -3.71 % | 477.75 | 476.97 | +0.16 % | rise/rise |  | ok |
| A v -> Y | 250.73 | 5.96 | 81.71 | 84.55 | -3.36 % | 64.78 | 66.69 | -2.86 % | rise/rise |  | ok |
| A v -> Y | 55.28 | 37.56 | 115.05 | 115.07 | -0.02 % | 126.91 | 126.77 | +0.11 % | rise/rise |  | ok |
| A v -> Y | 69.43 | 61.82 | 175.55 | 175.61 | -0.03 % | 205.88 | 205.66 | +0.11 % | rise/rise |  | ok |
| A v -> Y | 70.50 | 161.03 | 399.05 | 399.23 | -0.04 % | 528.25 | 528.24 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_100C_1v80 — pass

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -1.93 % | -1.48 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -1.44 % | -2.26 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.08 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.48 % | -2.14 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.71 | 163.34 | 164.57 | -0.75 % | 37.81 | 38.05 | -0.64 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 4.05 | 205.40 | 209.45 | -1.93 % | 62.53 | 62.56 | -0.05 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.62 | 244.83 | 247.48 | -1.07 % | 57.13 | 57.99 | -1.48 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.52 | 159.59 | 160.85 | -0.78 % | 35.78 | 35.90 | -0.34 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 135.46 | 1131.32 | 1132.61 | -0.11 % | 1329.80 | 1329.62 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 110.94 | 111.21 | -0.25 % | 25.10 | 25.19 | -0.39 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 147.26 | 1109.21 | 1109.12 | +0.01 % | 1444.66 | 1444.63 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 36.95 | 364.77 | 364.91 | -0.04 % | 369.42 | 368.92 | +0.14 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.37 | 128.55 | 129.14 | -0.46 % | 41.59 | 41.91 | -0.78 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 23.09 | 281.66 | 281.78 | -0.04 % | 235.05 | 234.74 | +0.13 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.24 | 244.35 | 247.04 | -1.09 % | 64.33 | 65.07 | -1.13 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 68.02 | 614.76 | 616.90 | -0.35 % | 343.70 | 342.75 | +0.28 % | fall/fall |  | ok |
| D v -> Q | 14.84 | 15.13 | 312.64 | 317.22 | -1.44 % | 112.96 | 112.94 | +0.02 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.94 | 243.10 | 245.89 | -1.13 % | 48.85 | 49.87 | -2.06 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 246.46 | 248.64 | -0.88 % | 39.27 | 39.58 | -0.77 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 19.57 | 410.75 | 415.08 | -1.04 % | 131.95 | 131.59 | +0.28 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.78 | 506.54 | 513.22 | -1.30 % | 82.90 | 84.61 | -2.02 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.49 | 346.07 | 350.84 | -1.36 % | 110.38 | 110.33 | +0.05 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 110.83 | 717.75 | 719.75 | -0.28 % | 542.93 | 540.18 | +0.51 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 2.15 | 352.82 | 357.03 | -1.18 % | 55.38 | 56.65 | -2.26 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.81 | 277.65 | 280.47 | -1.01 % | 119.31 | 118.83 | +0.41 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 17.16 | 303.25 | 305.15 | -0.62 % | 179.18 | 178.11 | +0.60 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.49 | 195.81 | 196.84 | -0.52 % | 79.60 | 79.62 | -0.02 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.44 | 269.25 | 271.15 | -0.70 % | 125.24 | 124.59 | +0.52 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.49 | 264.91 | 266.39 | -0.56 % | 116.34 | 115.93 | +0.36 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.71 | 279.66 | 281.00 | -0.48 % | 127.82 | 127.13 | +0.54 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 52.51 | 524.48 | 524.81 | -0.06 % | 520.76 | 520.44 | +0.06 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 47.99 | 530.69 | 532.95 | -0.42 % | 476.80 | 476.37 | +0.09 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 182.44 | 1.82 | 188.88 | 190.93 | -1.08 % | 36.18 | 36.43 | -0.70 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 111.44 | 0.78 | 168.15 | 168.91 | -0.45 % | 25.48 | 25.62 | -0.56 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 53.15 | 477.66 | 479.83 | -0.45 % | 277.19 | 275.82 | +0.49 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 263.37 | 264.23 | -0.32 % | 35.89 | 35.99 | -0.28 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 11.17 | 340.50 | 344.35 | -1.12 % | 96.52 | 96.60 | -0.08 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 31.55 | 431.53 | 435.28 | -0.86 % | 182.87 | 181.82 | +0.58 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 2.19 | 268.94 | 271.12 | -0.81 % | 50.88 | 51.99 | -2.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 223.10 | 41.83 | 460.49 | 464.66 | -0.90 % | 227.77 | 226.04 | +0.76 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 11.46 | 13.64 | 301.74 | 304.81 | -1.01 % | 106.75 | 106.73 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1168.84 | 2.03 | 288.05 | 292.39 | -1.48 % | 49.86 | 50.85 | -1.94 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 15.09 | 151.35 | 820.47 | 821.33 | -0.10 % | 731.92 | 730.68 | +0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.36 | 259.66 | 260.35 | -0.27 % | 59.75 | 59.95 | -0.33 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at tt_100C_1v80 — FAIL

Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.22 % | -2.17 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.28 % | +3.12 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -5.37 % | +1.92 % | 0 | - | 0 | 0 | 1 (1) | +0.02 % | FAIL |
| B v -> Y | 10 | 10 | -3.80 % | -2.87 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 15.52 | 251.99 | 263.10 | -4.22 % | 226.24 | 231.26 | -2.17 % | fall/fall |  | ok |
| A ^ -> Y | 137.76 | 22.03 | 193.10 | 193.30 | -0.10 % | 193.92 | 191.46 | +1.29 % | fall/fall |  | ok |
| A ^ -> Y | 24.82 | 8.22 | 71.21 | 71.26 | -0.08 % | 76.49 | 76.46 | +0.03 % | fall/fall |  | ok |
| A ^ -> Y | 256.90 | 26.65 | 261.92 | 261.83 | +0.03 % | 240.85 | 237.96 | +1.22 % | fall/fall |  | ok |
| A ^ -> Y | 59.93 | 1.00 | 33.27 | 33.86 | -1.76 % | 23.13 | 23.60 | -1.99 % | fall/fall |  | ok |
| A ^ -> Y | 111.51 | 1.77 | 48.63 | 49.77 | -2.29 % | 37.92 | 38.48 | -1.45 % | fall/fall |  | ok |
| A ^ -> Y | 327.78 | 7.91 | 141.67 | 145.98 | -2.95 % | 123.22 | 125.57 | -1.87 % | fall/fall |  | ok |
| A ^ -> Y | 21.03 | 42.39 | 278.97 | 279.09 | -0.05 % | 360.20 | 360.20 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 1409.24 | 4.88 | 143.02 | 149.28 | -4.19 % | 227.93 | 232.16 | -1.82 % | fall/fall |  | ok |
| A ^ -> Y | 154.28 | 55.52 | 403.58 | 403.60 | -0.00 % | 469.89 | 469.19 | +0.15 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.52 | 67.83 | 68.08 | -0.37 % | 54.93 | 53.64 | +2.39 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 39.05 | 308.70 | 308.85 | -0.05 % | 389.43 | 389.42 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 579.92 | 49.81 | 588.88 | 591.84 | -0.50 % | 524.19 | 511.82 | +2.42 % | rise/rise |  | ok |
| A v -> Y | 12.20 | 7.94 | 72.18 | 72.28 | -0.14 % | 85.95 | 85.95 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 28.69 | 5.16 | 59.17 | 59.27 | -0.16 % | 58.96 | 58.83 | +0.22 % | rise/rise |  | ok |
| A v -> Y | 207.06 | 18.15 | 219.94 | 221.14 | -0.54 % | 196.21 | 190.27 | +3.12 % | rise/rise |  | ok |
| A v -> Y | 181.01 | 9.90 | 152.27 | 154.25 | -1.28 % | 119.49 | 116.48 | +2.58 % | rise/rise |  | ok |
| A v -> Y | 14.72 | 0.71 | 21.88 | 21.81 | +0.34 % | 15.48 | 15.38 | +0.65 % | rise/rise |  | ok |
| A v -> Y | 101.71 | 155.86 | 1107.28 | 1107.69 | -0.04 % | 1529.00 | 1528.97 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 31.55 | 86.97 | 613.58 | 613.95 | -0.06 % | 856.92 | 856.91 | +0.00 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 42.64 | 43.98 | -3.05 % | 35.17 | 35.53 | -1.01 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.88 | 38.42 | 38.56 | -0.37 % | 32.09 | 32.08 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.80 | 93.81 | 93.83 | -0.03 % | 89.95 | 89.60 | +0.39 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.97 | 240.70 | 240.81 | -0.05 % | 244.07 | 241.75 | +0.96 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.52 | 114.34 | 114.45 | -0.09 % | 120.45 | 120.45 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 13.12 | 157.20 | 160.32 | -1.95 % | 134.20 | 131.67 | +1.92 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.48 | 47.14 | 49.20 | -4.18 % | 145.14 | 146.70 | -1.06 % | fall/fall |  | ok |
| B ^ -> Y | 304.79 | 19.40 | 213.04 | 216.79 | -1.73 % | 187.41 | 185.18 | +1.20 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 22.85 | 22.89 | -0.15 % | 12.99 | 12.98 | +0.12 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.26 | 68.75 | 72.65 | -5.37 % | 158.78 | 160.88 | -1.31 % | fall/fall | +0.02 % / +0.02 % | ok |
| B v -> Y | 81.83 | 0.58 | 52.37 | 53.52 | -2.15 % | 29.59 | 30.32 | -2.40 % | rise/rise |  | ok |
| B v -> Y | 169.86 | 6.02 | 126.26 | 129.93 | -2.82 % | 90.51 | 88.89 | +1.81 % | rise/rise |  | ok |
| B v -> Y | 15.54 | 13.44 | 117.22 | 117.30 | -0.07 % | 146.37 | 146.38 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 2.19 | 100.34 | 103.30 | -2.86 % | 64.47 | 66.37 | -2.87 % | rise/rise |  | ok |
| B v -> Y | 15.63 | 1.01 | 31.99 | 31.95 | +0.11 % | 24.87 | 24.87 | -0.00 % | rise/rise |  | ok |
| B v -> Y | 969.78 | 41.09 | 671.80 | 698.35 | -3.80 % | 526.08 | 515.86 | +1.98 % | rise/rise |  | ok |
| B v -> Y | 502.77 | 146.96 | 1221.41 | 1221.34 | +0.01 % | 1451.09 | 1449.43 | +0.11 % | rise/rise |  | ok |
| B v -> Y | 91.13 | 14.97 | 158.54 | 158.58 | -0.02 % | 162.28 | 161.40 | +0.54 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 30.67 | 30.65 | +0.09 % | 23.82 | 23.82 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.76 | 124.10 | 126.43 | -1.85 % | 80.96 | 82.97 | -2.43 % | rise/rise |  | ok |

</details>

## Chains

### chain at lab-nominal, slew 708.67 ps, load 1.58 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 423.56 | 440.53 | -3.85 % | ok |
| fall | fall/fall | 764.75 | 770.28 | -0.72 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 144.31 / 348.35 | 145.25 / 350.50 |
| u2/X | 207.09 / 514.83 | 209.45 / 516.98 |
| u3/X | 292.56 / 625.59 | 299.50 / 628.31 |
| u4/X | 374.20 / 721.63 | 388.68 / 724.60 |
| u5/Y | 394.33 / 741.87 | 408.67 / 744.95 |
| u6/Y | 423.56 / 764.75 | 440.53 / 770.28 |

### chain at lab-nominal, slew 1064.14 ps, load 0.82 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 420.84 | 441.26 | -4.63 % | ok |
| fall | fall/fall | 845.48 | 856.21 | -1.25 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 145.92 / 431.27 | 150.81 / 438.89 |
| u2/X | 210.79 / 600.05 | 216.83 / 607.77 |
| u3/X | 296.26 / 710.81 | 306.89 / 719.10 |
| u4/X | 377.90 / 806.84 | 396.06 / 815.39 |
| u5/Y | 398.03 / 827.08 | 415.98 / 835.58 |
| u6/Y | 420.84 / 845.48 | 441.26 / 856.21 |

### chain at lab-nominal, slew 113.35 ps, load 29.21 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 572.33 | 589.15 | -2.86 % | ok |
| fall | fall/fall | 698.60 | 702.77 | -0.59 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 91.23 / 137.98 | 90.56 / 137.58 |
| u2/X | 150.26 / 299.95 | 152.03 / 300.30 |
| u3/X | 235.73 / 410.72 | 242.08 / 411.62 |
| u4/X | 317.36 / 506.75 | 331.25 / 507.91 |
| u5/Y | 337.50 / 526.99 | 351.61 / 528.81 |
| u6/Y | 572.33 / 698.60 | 589.15 / 702.77 |

### chain at lab-nominal, slew 11.58 ps, load 6.05 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 376.25 | 393.11 | -4.29 % | ok |
| fall | fall/fall | 528.25 | 532.44 | -0.79 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 66.66 / 91.78 | 65.81 / 91.39 |
| u2/X | 125.38 / 253.75 | 127.07 / 254.10 |
| u3/X | 210.85 / 364.51 | 217.12 / 365.43 |
| u4/X | 292.49 / 460.54 | 306.29 / 461.72 |
| u5/Y | 312.62 / 480.78 | 326.50 / 482.43 |
| u6/Y | 376.25 / 528.25 | 393.11 / 532.44 |

### chain at tt_100C_1v80, slew 708.67 ps, load 1.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 412.43 | 429.28 | -3.92 % | ok |
| fall | fall/fall | 709.64 | 714.55 | -0.69 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 128.38 / 304.81 | 128.83 / 306.28 |
| u2/X | 192.52 / 466.49 | 194.47 / 468.03 |
| u3/X | 278.93 / 572.74 | 285.49 / 575.03 |
| u4/X | 362.64 / 664.74 | 377.03 / 667.37 |
| u5/Y | 384.71 / 683.85 | 398.89 / 686.21 |
| u6/Y | 412.43 / 709.64 | 429.28 / 714.55 |

### chain at tt_100C_1v80, slew 1064.14 ps, load 0.82 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 404.97 | 424.44 | -4.59 % | ok |
| fall | fall/fall | 772.32 | 780.92 | -1.10 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 124.99 / 371.10 | 128.47 / 376.49 |
| u2/X | 190.99 / 534.38 | 195.84 / 539.95 |
| u3/X | 277.40 / 640.63 | 286.87 / 646.96 |
| u4/X | 361.12 / 732.64 | 378.41 / 739.31 |
| u5/Y | 383.18 / 751.74 | 400.18 / 758.01 |
| u6/Y | 404.97 / 772.32 | 424.44 / 780.92 |

### chain at tt_100C_1v80, slew 113.35 ps, load 29.99 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 564.14 | 581.18 | -2.93 % | ok |
| fall | fall/fall | 706.90 | 710.92 | -0.57 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 90.39 / 131.50 | 89.66 / 131.02 |
| u2/X | 150.58 / 289.18 | 152.23 / 289.41 |
| u3/X | 236.99 / 395.43 | 243.24 / 396.41 |
| u4/X | 320.70 / 487.43 | 334.78 / 488.76 |
| u5/Y | 342.76 / 506.53 | 357.04 / 508.07 |
| u6/Y | 564.14 / 706.90 | 581.18 / 710.92 |

### chain at tt_100C_1v80, slew 11.58 ps, load 6.15 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/jsval/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 380.87 | 397.89 | -4.28 % | ok |
| fall | fall/fall | 519.01 | 523.07 | -0.78 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 68.99 / 89.49 | 68.08 / 89.02 |
| u2/X | 128.83 / 247.16 | 130.41 / 247.42 |
| u3/X | 215.24 / 353.41 | 221.42 / 354.42 |
| u4/X | 298.95 / 445.42 | 312.95 / 446.76 |
| u5/Y | 321.01 / 464.52 | 335.05 / 465.91 |
| u6/Y | 380.87 / 519.01 | 397.89 / 523.07 |

