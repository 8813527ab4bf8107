# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result: **15 arc or chain edges fail**

Failing:

- lab-nominal sky130_fd_sc_hd__lpflow_inputiso0p_1 `SLEEP ^ -> X`: worst delay -2.39 %, worst transition 7.62 %; 3 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 11.8 %
- lab-nominal sky130_fd_sc_hd__lpflow_inputiso0p_1 `SLEEP v -> X`: worst delay -0.528 %, worst transition 10.1 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 21.8 %
- lab-nominal sky130_fd_sc_hd__lpflow_inputiso1n_1 `SLEEP_B v -> X`: worst delay -1.19 %, worst transition 23.4 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 26.6 %
- lab-nominal sky130_fd_sc_hd__lpflow_isobufsrc_4 `A v -> X`: worst delay -1.79 %, worst transition 6.4 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.963 %
- lab-nominal sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -7.74 %, worst transition -1.95 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.589 %
- lab-nominal sky130_fd_sc_hd__nand2_1 `A ^ -> Y`: worst delay -5.8 %, worst transition -2.12 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.172 %
- lab-nominal sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay -7.52 %, worst transition 1.71 %; 2 point(s) out of tolerance, 2 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.537 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_inputiso0p_1 `SLEEP ^ -> X`: worst delay -2.26 %, worst transition 7.42 %; 3 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 12.6 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_inputiso0p_1 `SLEEP v -> X`: worst delay -0.42 %, worst transition 10.4 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 22.4 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_inputiso1n_1 `SLEEP_B v -> X`: worst delay -1.07 %, worst transition 22.3 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 24.5 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_4 `A v -> X`: worst delay -1.69 %, worst transition 5.32 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 1.69 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -5.84 %, worst transition -1.84 %; 1 point(s) out of tolerance, 0 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -5.42 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP v -> X`: worst delay -5.07 %, worst transition 4.21 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -3.53 %
- tt_100C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 `A v -> Y`: worst delay -5.71 %, worst transition -3.06 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.103 %
- tt_100C_1v80 sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay -5.37 %, worst transition 1.97 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.532 %

## Cells

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at lab-nominal — FAIL

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.73 % | +1.69 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.16 % | +4.63 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.39 % | +7.62 % | 0 | - | 0 | 0 | 3 (0) | +11.83 % | FAIL |
| SLEEP v -> X | 10 | 10 | -0.53 % | +10.09 % | 0 | - | 0 | 0 | 1 (0) | +21.81 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 106.92 | 860.34 | 860.14 | +0.02 % | 1129.18 | 1129.16 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 301.63 | 4.93 | 153.51 | 154.63 | -0.73 % | 63.68 | 63.12 | +0.89 % | rise/rise |  | ok |
| A ^ -> X | 40.07 | 0.53 | 69.18 | 69.18 | +0.00 % | 16.85 | 16.72 | +0.79 % | rise/rise |  | ok |
| A ^ -> X | 40.02 | 8.40 | 133.57 | 133.69 | -0.09 % | 96.61 | 96.51 | +0.11 % | rise/rise |  | ok |
| A ^ -> X | 41.55 | 3.93 | 99.58 | 99.71 | -0.13 % | 50.87 | 50.76 | +0.22 % | rise/rise |  | ok |
| A ^ -> X | 30.86 | 67.78 | 570.18 | 569.96 | +0.04 % | 718.70 | 718.69 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 27.44 | 20.06 | 217.28 | 217.40 | -0.06 % | 218.34 | 218.22 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 13.11 | 22.16 | 228.79 | 229.07 | -0.12 % | 240.26 | 240.19 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 66.62 | 1.50 | 85.21 | 85.54 | -0.38 % | 26.83 | 26.60 | +0.84 % | rise/rise |  | ok |
| A ^ -> X | 267.62 | 1.04 | 115.95 | 116.63 | -0.59 % | 25.58 | 25.16 | +1.69 % | rise/rise |  | ok |
| A v -> X | 428.21 | 8.76 | 303.83 | 309.30 | -1.77 % | 54.60 | 54.05 | +1.02 % | fall/fall |  | ok |
| A v -> X | 20.24 | 5.98 | 121.30 | 122.13 | -0.68 % | 38.59 | 38.63 | -0.12 % | fall/fall |  | ok |
| A v -> X | 42.92 | 0.55 | 101.86 | 101.88 | -0.02 % | 15.89 | 15.80 | +0.58 % | fall/fall |  | ok |
| A v -> X | 244.67 | 30.40 | 309.21 | 310.21 | -0.32 % | 137.10 | 136.38 | +0.53 % | fall/fall |  | ok |
| A v -> X | 133.23 | 47.24 | 312.54 | 312.89 | -0.11 % | 206.83 | 206.17 | +0.32 % | fall/fall |  | ok |
| A v -> X | 882.45 | 5.24 | 420.93 | 430.21 | -2.16 % | 52.51 | 51.99 | +1.01 % | fall/fall |  | ok |
| A v -> X | 12.22 | 0.56 | 88.63 | 88.77 | -0.16 % | 15.95 | 15.90 | +0.35 % | fall/fall |  | ok |
| A v -> X | 236.20 | 1.00 | 193.25 | 195.10 | -0.95 % | 20.51 | 19.60 | +4.63 % | fall/fall |  | ok |
| A v -> X | 693.70 | 1.18 | 347.21 | 349.62 | -0.69 % | 32.79 | 32.52 | +0.84 % | fall/fall |  | ok |
| A v -> X | 238.52 | 21.97 | 278.63 | 279.83 | -0.43 % | 102.58 | 102.04 | +0.54 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 68.82 | 356.80 | 359.70 | -0.81 % | 296.89 | 296.46 | +0.14 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 102.11 | 456.00 | 456.80 | -0.18 % | 437.47 | 436.90 | +0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1039.18 | 3.82 | 138.99 | 142.40 | -2.39 % | 31.79 | 29.54 | +7.62 % | fall/fall | +0.66 % / +11.83 % | ok |
| SLEEP ^ -> X | 48.91 | 161.78 | 638.08 | 637.20 | +0.14 % | 689.08 | 688.93 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 179.05 | 1.64 | 125.42 | 126.96 | -1.21 % | 20.21 | 20.04 | +0.84 % | fall/fall |  | ok |
| SLEEP ^ -> X | 427.56 | 0.55 | 126.83 | 129.10 | -1.76 % | 15.61 | 14.77 | +5.67 % | fall/fall | +0.04 % / +11.73 % | ok |
| SLEEP ^ -> X | 185.07 | 8.00 | 155.08 | 156.77 | -1.08 % | 45.94 | 45.87 | +0.15 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.26 | 38.59 | 242.82 | 243.18 | -0.15 % | 170.34 | 169.67 | +0.40 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 6.86 | 145.78 | 148.72 | -1.98 % | 44.14 | 41.72 | +5.80 % | fall/fall | +0.66 % / +11.83 % | ok |
| SLEEP ^ -> X | 909.69 | 28.79 | 231.05 | 234.03 | -1.27 % | 130.19 | 129.25 | +0.73 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 133.46 | 1273.65 | 1273.90 | -0.02 % | 1407.61 | 1407.53 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.66 | 106.69 | -0.02 % | 22.32 | 22.27 | +0.20 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 61.99 | 765.98 | 766.72 | -0.10 % | 658.09 | 658.01 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 20.53 | 266.43 | 266.45 | -0.01 % | 223.28 | 223.17 | +0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.35 | 442.61 | 444.84 | -0.50 % | 40.29 | 36.59 | +10.09 % | rise/rise | +0.26 % / +21.81 % | ok |
| SLEEP v -> X | 66.52 | 0.99 | 127.71 | 128.03 | -0.25 % | 21.59 | 21.53 | +0.30 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.44 | 345.73 | 346.75 | -0.29 % | 87.58 | 87.06 | +0.60 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 148.60 | 1217.27 | 1217.11 | +0.01 % | 1566.34 | 1566.30 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 66.27 | 843.84 | 848.32 | -0.53 % | 702.87 | 702.80 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 17.69 | 233.16 | 233.32 | -0.07 % | 193.63 | 193.45 | +0.09 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at lab-nominal — FAIL

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -4.72 % | +4.74 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.12 % | +1.95 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.95 % | +0.92 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -1.19 % | +23.44 % | 0 | - | 0 | 0 | 1 (0) | +26.60 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.08 | 175.71 | 181.60 | -3.25 % | 81.89 | 78.18 | +4.74 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 82.21 | 690.12 | 691.65 | -0.22 % | 869.34 | 869.32 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 50.99 | 456.86 | 457.68 | -0.18 % | 541.89 | 541.86 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.34 | 211.79 | 213.54 | -0.82 % | 189.09 | 188.97 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.45 | 61.11 | 61.19 | -0.13 % | 23.04 | 22.92 | +0.52 % | rise/rise |  | ok |
| A ^ -> X | 983.60 | 0.88 | 126.83 | 133.11 | -4.72 % | 34.81 | 33.73 | +3.19 % | rise/rise |  | ok |
| A ^ -> X | 18.96 | 13.29 | 143.74 | 143.93 | -0.14 % | 146.46 | 146.43 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 382.91 | 17.96 | 242.64 | 245.50 | -1.17 % | 196.29 | 196.17 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 32.48 | 0.58 | 51.24 | 51.27 | -0.08 % | 14.35 | 14.18 | +1.17 % | rise/rise |  | ok |
| A ^ -> X | 19.83 | 32.25 | 284.19 | 284.33 | -0.05 % | 345.30 | 345.29 | +0.00 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.54 | 162.01 | 164.08 | -1.27 % | 31.17 | 31.25 | -0.27 % | fall/fall |  | ok |
| A v -> X | 250.25 | 6.89 | 277.85 | 281.73 | -1.38 % | 56.68 | 56.61 | +0.13 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.26 | 332.70 | 336.20 | -1.04 % | 113.60 | 113.45 | +0.13 % | fall/fall |  | ok |
| A v -> X | 158.62 | 21.42 | 305.96 | 309.25 | -1.06 % | 114.08 | 114.02 | +0.05 % | fall/fall |  | ok |
| A v -> X | 1012.86 | 3.65 | 465.32 | 474.19 | -1.87 % | 57.26 | 56.17 | +1.95 % | fall/fall |  | ok |
| A v -> X | 19.90 | 0.84 | 152.82 | 154.81 | -1.28 % | 26.73 | 26.86 | -0.49 % | fall/fall |  | ok |
| A v -> X | 19.46 | 59.38 | 384.28 | 386.29 | -0.52 % | 265.63 | 265.17 | +0.17 % | fall/fall |  | ok |
| A v -> X | 1005.02 | 0.75 | 432.52 | 441.40 | -2.01 % | 39.25 | 38.80 | +1.18 % | fall/fall |  | ok |
| A v -> X | 423.61 | 7.51 | 336.08 | 343.34 | -2.12 % | 62.37 | 62.27 | +0.15 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.02 | 345.07 | 349.40 | -1.24 % | 105.14 | 104.94 | +0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.51 | 173.44 | 174.27 | -0.48 % | 36.26 | 36.53 | -0.73 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.09 | 239.73 | 241.67 | -0.80 % | 77.45 | 77.54 | -0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 76.24 | 460.41 | 460.96 | -0.12 % | 335.34 | 334.43 | +0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 11.74 | 229.67 | 231.40 | -0.75 % | 76.00 | 76.13 | -0.18 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 16.64 | 249.60 | 252.00 | -0.95 % | 95.24 | 95.40 | -0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.25 | 213.62 | 215.32 | -0.79 % | 57.66 | 57.91 | -0.42 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 179.88 | 180.95 | -0.59 % | 25.21 | 24.98 | +0.92 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 34.06 | 0.75 | 158.61 | 159.17 | -0.35 % | 26.13 | 26.24 | -0.43 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 186.22 | 160.05 | 733.42 | 734.32 | -0.12 % | 685.68 | 685.25 | +0.06 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 54.19 | 375.29 | 376.38 | -0.29 % | 244.89 | 244.06 | +0.34 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 31.84 | 560.74 | 564.90 | -0.74 % | 341.10 | 340.92 | +0.05 % | rise/rise |  | ok |
| SLEEP_B v -> X | 993.29 | 3.31 | 373.95 | 378.46 | -1.19 % | 44.41 | 42.94 | +3.44 % | rise/rise |  | ok |
| SLEEP_B v -> X | 20.50 | 0.54 | 89.80 | 89.72 | +0.09 % | 14.18 | 14.05 | +0.92 % | rise/rise |  | ok |
| SLEEP_B v -> X | 17.81 | 3.79 | 115.38 | 115.33 | +0.05 % | 47.10 | 47.03 | +0.15 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1371.95 | 61.93 | 879.38 | 881.20 | -0.21 % | 656.71 | 656.49 | +0.03 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 4.96 | 185.96 | 188.03 | -1.10 % | 59.38 | 59.23 | +0.25 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 22.49 | 457.04 | 457.61 | -0.13 % | 243.02 | 242.87 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 41.83 | 406.78 | 406.74 | +0.01 % | 445.72 | 445.71 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 428.01 | 429.45 | -0.34 % | 22.72 | 18.41 | +23.44 % | rise/rise | +0.15 % / +26.60 % | ok |
| SLEEP_B v -> X | 63.39 | 80.51 | 702.87 | 702.78 | +0.01 % | 851.33 | 851.31 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at lab-nominal — FAIL

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.35 % | +3.23 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.79 % | +6.40 % | 0 | - | 0 | 0 | 1 (1) | +0.96 % | FAIL |
| SLEEP ^ -> X | 10 | 10 | -7.74 % | -1.95 % | 0 | - | 0 | 0 | 1 (1) | +0.59 % | FAIL |
| SLEEP v -> X | 10 | 10 | -4.55 % | +4.58 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 14.82 | 39.08 | 221.72 | 222.06 | -0.15 % | 227.30 | 227.34 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 581.34 | 1.72 | 182.26 | 184.75 | -1.35 % | 44.12 | 42.74 | +3.23 % | rise/rise |  | ok |
| A ^ -> X | 783.24 | 27.52 | 298.93 | 302.70 | -1.24 % | 170.51 | 169.36 | +0.68 % | rise/rise |  | ok |
| A ^ -> X | 22.22 | 113.67 | 508.35 | 508.65 | -0.06 % | 614.81 | 614.82 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 39.39 | 0.90 | 79.69 | 79.69 | +0.01 % | 28.40 | 28.36 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 33.91 | 1.23 | 79.17 | 79.15 | +0.02 % | 30.15 | 30.11 | +0.13 % | rise/rise |  | ok |
| A ^ -> X | 219.77 | 19.78 | 206.13 | 208.48 | -1.13 % | 127.40 | 127.20 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 302.78 | 16.32 | 209.11 | 210.18 | -0.51 % | 109.99 | 109.76 | +0.21 % | rise/rise |  | ok |
| A ^ -> X | 12.74 | 30.47 | 187.98 | 188.13 | -0.08 % | 182.53 | 182.54 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 116.90 | 73.81 | 389.82 | 390.27 | -0.11 % | 407.80 | 407.84 | -0.01 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.28 | 191.29 | 192.74 | -0.75 % | 28.13 | 27.09 | +3.82 % | fall/fall |  | ok |
| A v -> X | 84.67 | 14.98 | 153.69 | 154.34 | -0.42 % | 35.88 | 35.87 | +0.04 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.23 | 111.69 | 111.67 | +0.02 % | 20.40 | 20.35 | +0.24 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.82 | 462.29 | 470.72 | -1.79 % | 49.61 | 49.41 | +0.40 % | fall/fall |  | ok |
| A v -> X | 29.13 | 183.57 | 276.84 | 277.77 | -0.34 % | 205.40 | 204.29 | +0.54 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 234.46 | 237.46 | -1.27 % | 24.47 | 24.47 | +0.01 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.11 | 316.30 | 319.48 | -1.00 % | 32.91 | 32.57 | +1.07 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.00 | 116.59 | 117.07 | -0.41 % | 29.61 | 29.66 | -0.16 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.11 | 179.21 | 180.48 | -0.70 % | 21.77 | 20.46 | +6.40 % | fall/fall | -0.02 % / +0.96 % | ok |
| A v -> X | 71.26 | 11.84 | 143.77 | 143.83 | -0.04 % | 32.74 | 32.66 | +0.27 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 31.45 | 34.09 | -7.74 % | 78.60 | 79.39 | -1.00 % | fall/fall | -0.42 % / +0.59 % | ok |
| SLEEP ^ -> X | 558.24 | 108.27 | 266.64 | 276.18 | -3.45 % | 210.91 | 213.86 | -1.38 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 27.07 | 27.90 | -2.98 % | 17.06 | 17.05 | +0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 143.17 | 129.96 | 130.29 | -0.25 % | 158.57 | 158.41 | +0.10 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 45.32 | 65.32 | 65.45 | -0.20 % | 56.10 | 55.34 | +1.38 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 0.85 | 27.32 | 28.11 | -2.81 % | 17.11 | 17.15 | -0.24 % | fall/fall |  | ok |
| SLEEP ^ -> X | 26.68 | 27.71 | 42.47 | 42.56 | -0.21 % | 37.08 | 36.81 | +0.72 % | fall/fall |  | ok |
| SLEEP ^ -> X | 43.35 | 0.56 | 22.18 | 22.73 | -2.41 % | 12.95 | 12.89 | +0.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 345.28 | 4.12 | 54.66 | 56.52 | -3.28 % | 54.50 | 55.10 | -1.10 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.67 | 41.85 | 43.35 | -3.46 % | 27.50 | 28.05 | -1.95 % | fall/fall |  | ok |
| SLEEP v -> X | 36.05 | 7.62 | 81.33 | 83.61 | -2.73 % | 63.30 | 63.28 | +0.03 % | rise/rise |  | ok |
| SLEEP v -> X | 108.39 | 1.19 | 79.65 | 83.13 | -4.18 % | 35.79 | 34.22 | +4.58 % | rise/rise |  | ok |
| SLEEP v -> X | 90.37 | 57.09 | 292.03 | 294.18 | -0.73 % | 320.94 | 320.99 | -0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 56.62 | 2.27 | 67.36 | 69.89 | -3.62 % | 35.74 | 35.33 | +1.15 % | rise/rise |  | ok |
| SLEEP v -> X | 1028.78 | 66.85 | 653.02 | 672.67 | -2.92 % | 446.74 | 441.01 | +1.30 % | rise/rise |  | ok |
| SLEEP v -> X | 449.05 | 183.25 | 906.96 | 908.71 | -0.19 % | 978.90 | 976.10 | +0.29 % | rise/rise |  | ok |
| SLEEP v -> X | 314.82 | 1.76 | 132.22 | 137.45 | -3.80 % | 61.17 | 58.65 | +4.30 % | rise/rise |  | ok |
| SLEEP v -> X | 97.84 | 18.65 | 147.40 | 149.64 | -1.50 % | 121.87 | 121.03 | +0.69 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.93 | 77.71 | 81.41 | -4.55 % | 37.56 | 36.00 | +4.34 % | rise/rise |  | ok |
| SLEEP v -> X | 35.82 | 16.63 | 116.67 | 118.94 | -1.91 % | 110.38 | 110.43 | -0.04 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at lab-nominal — pass

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -3.43 % | +2.59 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.24 % | +3.73 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.59 | 73.38 | 73.37 | +0.01 % | 15.38 | 15.32 | +0.42 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 551.83 | 612.26 | 612.50 | -0.04 % | 731.29 | 731.28 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 30.73 | 222.49 | 228.06 | -2.44 % | 62.06 | 60.76 | +2.14 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 530.99 | 575.42 | 575.52 | -0.02 % | 703.96 | 703.95 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 999.37 | 52.32 | 292.80 | 303.21 | -3.43 % | 97.03 | 94.58 | +2.59 % | rise/rise |  | ok |
| A ^ -> X | 231.21 | 163.27 | 298.13 | 300.46 | -0.78 % | 223.00 | 222.06 | +0.43 % | rise/rise |  | ok |
| A ^ -> X | 63.61 | 0.88 | 83.91 | 84.00 | -0.10 % | 14.63 | 14.31 | +2.23 % | rise/rise |  | ok |
| A ^ -> X | 117.27 | 542.35 | 614.79 | 615.02 | -0.04 % | 718.86 | 718.85 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 328.51 | 14.11 | 174.62 | 178.22 | -2.02 % | 38.47 | 38.04 | +1.14 % | rise/rise |  | ok |
| A ^ -> X | 63.41 | 478.15 | 535.78 | 535.90 | -0.02 % | 634.68 | 634.67 | +0.00 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 102.28 | 102.32 | -0.04 % | 15.65 | 15.59 | +0.40 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.01 | 124.96 | 125.35 | -0.31 % | 22.45 | 22.48 | -0.13 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.16 | 223.57 | 226.77 | -1.41 % | 20.74 | 20.60 | +0.67 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.59 | 114.48 | 115.34 | -0.74 % | 27.02 | 27.20 | -0.67 % | fall/fall |  | ok |
| A v -> X | 388.80 | 885.07 | 835.00 | 839.65 | -0.55 % | 755.43 | 755.23 | +0.03 % | fall/fall |  | ok |
| A v -> X | 934.60 | 24.60 | 424.96 | 434.70 | -2.24 % | 58.11 | 57.80 | +0.54 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.40 | 105.65 | 105.82 | -0.16 % | 16.96 | 16.98 | -0.12 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.41 | 111.73 | 112.39 | -0.59 % | 23.55 | 23.70 | -0.62 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 126.09 | 587.31 | 597.04 | -1.63 % | 137.62 | 132.67 | +3.73 % | fall/fall |  | ok |
| A v -> X | 56.23 | 196.61 | 252.10 | 252.72 | -0.25 % | 175.33 | 174.36 | +0.56 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at lab-nominal — pass

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.83 % | -2.69 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -4.85 % | +2.23 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 277.18 | 277.33 | -0.06 % | 293.13 | 292.67 | +0.16 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 195.73 | 204.30 | -4.20 % | 183.13 | 188.18 | -2.69 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 82.80 | 465.51 | 489.16 | -4.83 % | 371.64 | 367.54 | +1.12 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.50 | 44.71 | 45.88 | -2.54 % | 28.56 | 28.30 | +0.92 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.76 | 27.58 | 27.98 | -1.42 % | 15.35 | 15.47 | -0.80 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 36.27 | 138.13 | 138.27 | -0.10 % | 128.14 | 126.56 | +1.25 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 31.16 | 105.51 | 105.66 | -0.14 % | 109.35 | 109.29 | +0.06 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.65 | 24.42 | 25.07 | -2.58 % | 14.44 | 14.46 | -0.14 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.83 | 33.86 | 33.95 | -0.27 % | 24.07 | 23.61 | +1.92 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.39 | 21.55 | 22.04 | -2.24 % | 10.74 | 10.71 | +0.33 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 79.40 | 81.19 | -2.21 % | 51.87 | 52.97 | -2.09 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 89.67 | 91.14 | -1.61 % | 60.17 | 61.03 | -1.41 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.95 | 41.88 | 43.15 | -2.96 % | 23.28 | 23.69 | -1.71 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 61.53 | 228.89 | 228.90 | -0.01 % | 221.75 | 219.70 | +0.93 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 62.88 | 532.28 | 559.40 | -4.85 % | 348.95 | 350.93 | -0.56 % | rise/rise |  | ok |
| A v -> Y | 996.66 | 115.72 | 734.04 | 755.24 | -2.81 % | 504.42 | 493.44 | +2.23 % | rise/rise |  | ok |
| A v -> Y | 250.73 | 6.24 | 105.93 | 109.28 | -3.07 % | 64.74 | 66.20 | -2.20 % | rise/rise |  | ok |
| A v -> Y | 55.28 | 40.74 | 133.64 | 133.66 | -0.02 % | 147.04 | 147.01 | +0.02 % | rise/rise |  | ok |
| A v -> Y | 69.43 | 67.68 | 206.39 | 206.47 | -0.04 % | 241.20 | 241.20 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 70.50 | 179.47 | 481.23 | 481.40 | -0.04 % | 632.04 | 632.03 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at lab-nominal — pass

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -1.94 % | +3.44 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -1.64 % | -1.97 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.04 % | +0.66 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.66 % | -1.92 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.69 | 165.53 | 166.65 | -0.68 % | 36.44 | 36.04 | +1.12 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 3.97 | 210.35 | 214.51 | -1.94 % | 61.52 | 60.82 | +1.14 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.60 | 265.31 | 268.64 | -1.24 % | 57.39 | 55.48 | +3.44 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.50 | 161.57 | 162.76 | -0.73 % | 34.39 | 33.88 | +1.50 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 128.50 | 1167.70 | 1169.04 | -0.11 % | 1355.83 | 1355.66 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 107.88 | 108.12 | -0.22 % | 23.64 | 23.47 | +0.74 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 139.58 | 1134.27 | 1134.33 | -0.01 % | 1471.88 | 1471.85 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 35.48 | 367.96 | 368.08 | -0.03 % | 380.47 | 380.19 | +0.07 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.33 | 125.11 | 125.59 | -0.38 % | 40.47 | 40.55 | -0.18 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 22.27 | 282.54 | 282.62 | -0.03 % | 242.43 | 242.18 | +0.10 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.15 | 253.38 | 256.48 | -1.21 % | 61.37 | 61.84 | -0.76 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 64.95 | 616.26 | 619.17 | -0.47 % | 295.64 | 294.74 | +0.31 % | fall/fall |  | ok |
| D v -> Q | 14.84 | 14.65 | 315.81 | 320.42 | -1.44 % | 102.08 | 101.84 | +0.24 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.92 | 258.60 | 261.92 | -1.27 % | 48.19 | 49.16 | -1.97 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 266.82 | 269.66 | -1.05 % | 39.43 | 39.72 | -0.75 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 18.91 | 432.77 | 437.48 | -1.08 % | 118.24 | 117.67 | +0.49 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.68 | 598.15 | 608.15 | -1.64 % | 79.34 | 78.91 | +0.55 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.04 | 359.51 | 364.51 | -1.37 % | 99.96 | 99.61 | +0.36 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 105.33 | 682.36 | 685.08 | -0.40 % | 461.39 | 458.69 | +0.59 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 2.12 | 402.09 | 408.07 | -1.47 % | 53.77 | 54.07 | -0.56 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.50 | 280.44 | 283.28 | -1.00 % | 121.94 | 121.44 | +0.41 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 16.60 | 304.65 | 306.39 | -0.57 % | 184.32 | 183.45 | +0.48 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.33 | 192.09 | 192.96 | -0.45 % | 80.20 | 80.10 | +0.13 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.11 | 269.88 | 271.65 | -0.65 % | 128.09 | 127.50 | +0.47 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.20 | 265.59 | 266.96 | -0.51 % | 118.80 | 118.39 | +0.35 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.37 | 281.74 | 282.88 | -0.40 % | 130.83 | 130.16 | +0.52 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 50.26 | 533.02 | 533.31 | -0.06 % | 535.21 | 535.04 | +0.03 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 45.97 | 542.92 | 545.39 | -0.45 % | 490.32 | 490.08 | +0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 182.44 | 1.80 | 188.01 | 189.98 | -1.04 % | 34.94 | 34.90 | +0.11 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 111.44 | 0.78 | 166.41 | 167.10 | -0.41 % | 24.05 | 23.89 | +0.66 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 50.86 | 459.29 | 461.47 | -0.47 % | 240.13 | 239.10 | +0.43 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 275.81 | 276.82 | -0.36 % | 36.47 | 36.23 | +0.66 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 10.85 | 346.88 | 350.84 | -1.13 % | 88.30 | 87.91 | +0.45 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 30.35 | 427.25 | 431.10 | -0.89 % | 161.29 | 160.36 | +0.58 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 2.16 | 279.54 | 282.06 | -0.89 % | 50.01 | 50.99 | -1.92 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 223.10 | 40.12 | 449.91 | 454.03 | -0.91 % | 198.84 | 197.52 | +0.67 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 11.46 | 13.22 | 302.73 | 305.64 | -0.95 % | 96.76 | 96.53 | +0.23 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1168.84 | 2.00 | 300.64 | 305.71 | -1.66 % | 49.80 | 49.90 | -0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 15.09 | 143.42 | 749.61 | 750.51 | -0.12 % | 618.01 | 616.73 | +0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.30 | 267.53 | 268.26 | -0.27 % | 57.53 | 57.64 | -0.19 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at lab-nominal — FAIL

Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -5.80 % | -2.12 % | 0 | - | 0 | 0 | 1 (1) | +0.17 % | FAIL |
| A v -> Y | 10 | 10 | -0.38 % | +2.60 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -7.52 % | +1.71 % | 0 | - | 0 | 0 | 2 (2) | +0.54 % | FAIL |
| B v -> Y | 10 | 10 | -2.75 % | +3.41 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 15.18 | 238.82 | 249.95 | -4.45 % | 207.49 | 211.99 | -2.12 % | fall/fall |  | ok |
| A ^ -> Y | 137.76 | 21.50 | 174.31 | 174.56 | -0.14 % | 163.93 | 161.64 | +1.42 % | fall/fall |  | ok |
| A ^ -> Y | 24.82 | 8.08 | 62.76 | 62.81 | -0.07 % | 64.64 | 64.61 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 256.90 | 25.98 | 241.10 | 241.03 | +0.03 % | 206.69 | 203.90 | +1.37 % | fall/fall |  | ok |
| A ^ -> Y | 59.93 | 0.99 | 31.45 | 32.05 | -1.86 % | 21.04 | 21.09 | -0.25 % | fall/fall |  | ok |
| A ^ -> Y | 111.51 | 1.76 | 46.35 | 47.49 | -2.41 % | 34.77 | 35.14 | -1.04 % | fall/fall |  | ok |
| A ^ -> Y | 327.78 | 7.77 | 134.59 | 139.03 | -3.19 % | 113.12 | 115.17 | -1.78 % | fall/fall |  | ok |
| A ^ -> Y | 21.03 | 41.19 | 238.93 | 239.07 | -0.06 % | 301.53 | 301.51 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 1409.24 | 4.81 | 122.60 | 130.15 | -5.80 % | 220.65 | 225.14 | -2.00 % | fall/fall | -0.14 % / +0.17 % | ok |
| A ^ -> Y | 154.28 | 53.86 | 353.78 | 353.80 | -0.01 % | 392.95 | 392.08 | +0.22 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.45 | 73.77 | 73.84 | -0.09 % | 56.80 | 55.73 | +1.93 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 37.96 | 329.21 | 329.39 | -0.06 % | 406.95 | 406.94 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 579.92 | 48.35 | 639.26 | 640.12 | -0.13 % | 535.22 | 523.88 | +2.16 % | rise/rise |  | ok |
| A v -> Y | 12.20 | 7.80 | 77.34 | 77.45 | -0.14 % | 90.55 | 90.55 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 28.69 | 5.08 | 63.73 | 63.83 | -0.16 % | 62.09 | 62.06 | +0.05 % | rise/rise |  | ok |
| A v -> Y | 207.06 | 17.73 | 239.28 | 239.66 | -0.16 % | 201.62 | 196.51 | +2.60 % | rise/rise |  | ok |
| A v -> Y | 181.01 | 9.71 | 167.32 | 167.96 | -0.38 % | 120.48 | 117.48 | +2.56 % | rise/rise |  | ok |
| A v -> Y | 14.72 | 0.71 | 23.48 | 23.41 | +0.32 % | 16.23 | 16.14 | +0.51 % | rise/rise |  | ok |
| A v -> Y | 101.71 | 150.19 | 1167.34 | 1167.77 | -0.04 % | 1584.03 | 1584.01 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 31.55 | 84.12 | 648.50 | 648.90 | -0.06 % | 891.06 | 891.04 | +0.00 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 44.01 | 45.56 | -3.40 % | 32.35 | 32.63 | -0.84 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.85 | 34.13 | 34.25 | -0.35 % | 27.21 | 27.20 | +0.04 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.62 | 84.68 | 84.72 | -0.04 % | 76.07 | 75.69 | +0.50 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.25 | 218.74 | 218.96 | -0.10 % | 206.10 | 203.72 | +1.17 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.23 | 101.61 | 101.69 | -0.08 % | 101.54 | 101.52 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 12.84 | 149.40 | 152.61 | -2.10 % | 116.75 | 114.80 | +1.71 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.47 | 39.54 | 42.35 | -6.66 % | 138.49 | 139.28 | -0.56 % | fall/fall | +0.54 % / +0.44 % | ok |
| B ^ -> Y | 304.79 | 18.94 | 201.30 | 205.05 | -1.83 % | 161.93 | 160.24 | +1.05 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 20.60 | 20.64 | -0.22 % | 11.10 | 10.98 | +1.15 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.24 | 62.84 | 67.96 | -7.52 % | 151.80 | 153.29 | -0.97 % | fall/fall | +0.54 % / +0.44 % | ok |
| B v -> Y | 81.83 | 0.58 | 59.13 | 60.38 | -2.07 % | 28.47 | 28.25 | +0.77 % | rise/rise |  | ok |
| B v -> Y | 169.86 | 5.93 | 140.50 | 143.05 | -1.79 % | 90.12 | 87.52 | +2.97 % | rise/rise |  | ok |
| B v -> Y | 15.54 | 13.15 | 125.58 | 125.67 | -0.08 % | 153.69 | 153.70 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 2.17 | 117.00 | 120.15 | -2.62 % | 62.51 | 63.55 | -1.64 % | rise/rise |  | ok |
| B v -> Y | 15.63 | 1.01 | 34.64 | 34.65 | -0.01 % | 25.99 | 25.94 | +0.19 % | rise/rise |  | ok |
| B v -> Y | 969.78 | 39.94 | 748.07 | 769.23 | -2.75 % | 522.51 | 505.29 | +3.41 % | rise/rise |  | ok |
| B v -> Y | 502.77 | 141.66 | 1299.16 | 1299.24 | -0.01 % | 1502.61 | 1502.04 | +0.04 % | rise/rise |  | ok |
| B v -> Y | 91.13 | 14.65 | 171.16 | 171.22 | -0.04 % | 169.68 | 169.40 | +0.16 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 33.19 | 33.21 | -0.07 % | 24.88 | 24.82 | +0.25 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.74 | 151.80 | 154.76 | -1.91 % | 80.02 | 81.60 | -1.94 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at tt_100C_1v80 — FAIL

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.83 % | +1.06 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.98 % | +2.50 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.26 % | +7.42 % | 0 | - | 0 | 0 | 3 (0) | +12.55 % | FAIL |
| SLEEP v -> X | 10 | 10 | -0.42 % | +10.35 % | 0 | - | 0 | 0 | 1 (0) | +22.44 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 112.23 | 833.58 | 833.36 | +0.03 % | 1102.71 | 1102.69 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 301.63 | 5.03 | 146.49 | 147.71 | -0.83 % | 63.05 | 62.39 | +1.06 % | rise/rise |  | ok |
| A ^ -> X | 40.07 | 0.53 | 70.49 | 70.50 | -0.01 % | 17.63 | 17.48 | +0.90 % | rise/rise |  | ok |
| A ^ -> X | 40.02 | 8.61 | 132.95 | 133.13 | -0.13 % | 93.24 | 93.11 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 41.55 | 4.00 | 100.36 | 100.54 | -0.18 % | 49.81 | 49.70 | +0.23 % | rise/rise |  | ok |
| A ^ -> X | 30.86 | 70.86 | 552.59 | 552.45 | +0.02 % | 699.10 | 699.08 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 27.44 | 20.74 | 213.09 | 213.23 | -0.07 % | 210.54 | 210.34 | +0.10 % | rise/rise |  | ok |
| A ^ -> X | 13.11 | 22.93 | 224.36 | 224.65 | -0.13 % | 231.76 | 231.64 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 66.62 | 1.52 | 85.66 | 86.03 | -0.42 % | 27.17 | 26.96 | +0.77 % | rise/rise |  | ok |
| A ^ -> X | 267.62 | 1.05 | 110.17 | 110.88 | -0.64 % | 26.70 | 26.45 | +0.95 % | rise/rise |  | ok |
| A v -> X | 428.21 | 8.99 | 282.39 | 287.48 | -1.77 % | 61.87 | 61.43 | +0.71 % | fall/fall |  | ok |
| A v -> X | 20.24 | 6.11 | 121.32 | 122.24 | -0.75 % | 42.94 | 42.97 | -0.08 % | fall/fall |  | ok |
| A v -> X | 42.92 | 0.55 | 97.80 | 97.79 | +0.01 % | 16.75 | 16.62 | +0.74 % | fall/fall |  | ok |
| A v -> X | 244.67 | 31.55 | 310.43 | 311.74 | -0.42 % | 158.91 | 158.16 | +0.47 % | fall/fall |  | ok |
| A v -> X | 133.23 | 49.22 | 328.92 | 329.39 | -0.14 % | 241.60 | 240.95 | +0.27 % | fall/fall |  | ok |
| A v -> X | 882.45 | 5.35 | 371.42 | 378.93 | -1.98 % | 57.86 | 57.28 | +1.02 % | fall/fall |  | ok |
| A v -> X | 12.22 | 0.57 | 85.87 | 85.99 | -0.14 % | 16.77 | 16.74 | +0.18 % | fall/fall |  | ok |
| A v -> X | 236.20 | 1.00 | 179.10 | 181.35 | -1.24 % | 22.46 | 21.91 | +2.50 % | fall/fall |  | ok |
| A v -> X | 693.70 | 1.19 | 304.24 | 306.08 | -0.60 % | 35.12 | 34.68 | +1.27 % | fall/fall |  | ok |
| A v -> X | 238.52 | 22.74 | 275.83 | 277.43 | -0.58 % | 118.16 | 117.52 | +0.55 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 71.95 | 381.38 | 383.90 | -0.65 % | 348.68 | 348.38 | +0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 107.14 | 497.41 | 498.36 | -0.19 % | 516.20 | 515.76 | +0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1039.18 | 3.89 | 129.56 | 132.56 | -2.26 % | 35.11 | 32.69 | +7.42 % | fall/fall | +0.56 % / +12.55 % | ok |
| SLEEP ^ -> X | 48.91 | 170.45 | 725.01 | 724.60 | +0.06 % | 817.22 | 817.13 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 179.05 | 1.66 | 122.55 | 124.00 | -1.17 % | 21.75 | 21.61 | +0.62 % | fall/fall |  | ok |
| SLEEP ^ -> X | 427.56 | 0.55 | 120.01 | 121.96 | -1.60 % | 16.25 | 15.44 | +5.24 % | fall/fall | +0.15 % / +9.76 % | ok |
| SLEEP ^ -> X | 185.07 | 8.20 | 155.45 | 157.09 | -1.04 % | 51.42 | 51.32 | +0.20 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.26 | 40.14 | 261.04 | 261.29 | -0.10 % | 198.28 | 197.64 | +0.33 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 7.02 | 136.85 | 139.54 | -1.93 % | 49.20 | 46.70 | +5.34 % | fall/fall | +0.56 % / +12.55 % | ok |
| SLEEP ^ -> X | 909.69 | 29.87 | 234.84 | 237.39 | -1.08 % | 150.43 | 149.69 | +0.50 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 140.37 | 1206.03 | 1206.36 | -0.03 % | 1377.29 | 1377.20 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.22 | 106.25 | -0.03 % | 22.85 | 22.84 | +0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 64.75 | 711.14 | 711.58 | -0.06 % | 639.65 | 639.58 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 21.23 | 258.96 | 258.98 | -0.01 % | 215.32 | 215.13 | +0.09 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.39 | 385.37 | 386.81 | -0.37 % | 40.43 | 36.64 | +10.35 % | rise/rise | +0.28 % / +22.44 % | ok |
| SLEEP v -> X | 66.52 | 1.00 | 125.02 | 125.55 | -0.42 % | 22.21 | 22.13 | +0.39 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.62 | 310.06 | 310.84 | -0.25 % | 84.72 | 84.24 | +0.58 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 156.44 | 1178.37 | 1178.31 | +0.00 % | 1534.04 | 1534.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 69.26 | 780.35 | 783.14 | -0.36 % | 683.59 | 683.51 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 18.27 | 227.78 | 227.94 | -0.07 % | 186.64 | 186.36 | +0.15 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at tt_100C_1v80 — FAIL

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -4.70 % | +4.16 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.68 % | +1.21 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.99 % | +1.08 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -1.07 % | +22.28 % | 0 | - | 0 | 0 | 1 (0) | +24.47 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.21 | 156.86 | 162.65 | -3.56 % | 81.85 | 78.58 | +4.16 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 85.71 | 662.47 | 663.99 | -0.23 % | 843.17 | 843.15 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 52.95 | 438.43 | 439.29 | -0.20 % | 523.65 | 523.63 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.85 | 203.93 | 205.71 | -0.86 % | 181.46 | 181.31 | +0.08 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.46 | 61.58 | 61.66 | -0.12 % | 22.69 | 22.58 | +0.50 % | rise/rise |  | ok |
| A ^ -> X | 983.60 | 0.89 | 109.81 | 115.23 | -4.70 % | 36.83 | 35.76 | +3.00 % | rise/rise |  | ok |
| A ^ -> X | 18.96 | 13.65 | 139.89 | 140.07 | -0.13 % | 140.28 | 140.24 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 382.91 | 18.49 | 230.54 | 233.24 | -1.16 % | 188.66 | 188.38 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 32.48 | 0.58 | 52.05 | 52.10 | -0.08 % | 14.65 | 14.47 | +1.28 % | rise/rise |  | ok |
| A ^ -> X | 19.83 | 33.36 | 273.75 | 273.87 | -0.04 % | 332.57 | 332.55 | +0.01 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.55 | 156.41 | 158.29 | -1.19 % | 32.51 | 32.61 | -0.32 % | fall/fall |  | ok |
| A v -> X | 250.25 | 7.04 | 260.75 | 264.39 | -1.38 % | 62.79 | 62.57 | +0.34 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.92 | 324.23 | 327.40 | -0.97 % | 128.41 | 127.98 | +0.33 % | fall/fall |  | ok |
| A v -> X | 158.62 | 22.09 | 302.43 | 305.50 | -1.01 % | 128.77 | 128.53 | +0.19 % | fall/fall |  | ok |
| A v -> X | 1012.86 | 3.71 | 404.93 | 409.73 | -1.17 % | 61.33 | 60.60 | +1.21 % | fall/fall |  | ok |
| A v -> X | 19.90 | 0.84 | 147.30 | 149.04 | -1.17 % | 27.30 | 27.42 | -0.45 % | fall/fall |  | ok |
| A v -> X | 19.46 | 61.74 | 408.74 | 410.46 | -0.42 % | 307.97 | 307.42 | +0.18 % | fall/fall |  | ok |
| A v -> X | 1005.02 | 0.75 | 371.44 | 376.04 | -1.22 % | 39.96 | 39.70 | +0.65 % | fall/fall |  | ok |
| A v -> X | 423.61 | 7.68 | 308.22 | 313.49 | -1.68 % | 69.50 | 69.92 | -0.60 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.59 | 331.57 | 335.36 | -1.13 % | 118.77 | 118.40 | +0.31 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.55 | 169.38 | 170.24 | -0.51 % | 38.54 | 38.87 | -0.84 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.41 | 239.04 | 241.06 | -0.84 % | 86.07 | 86.15 | -0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 79.43 | 492.26 | 492.69 | -0.09 % | 390.66 | 389.80 | +0.22 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 12.04 | 230.26 | 232.09 | -0.79 % | 84.43 | 84.53 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 17.12 | 252.55 | 255.07 | -0.99 % | 106.73 | 106.81 | -0.07 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.41 | 211.08 | 212.87 | -0.84 % | 63.24 | 63.60 | -0.57 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 169.88 | 170.78 | -0.53 % | 25.52 | 25.24 | +1.08 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 34.06 | 0.75 | 153.60 | 154.15 | -0.36 % | 26.62 | 26.70 | -0.30 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 186.22 | 167.76 | 809.52 | 810.85 | -0.16 % | 807.98 | 807.61 | +0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 56.30 | 397.63 | 398.50 | -0.22 % | 283.29 | 282.32 | +0.34 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 32.94 | 505.90 | 508.59 | -0.53 % | 328.46 | 328.29 | +0.05 % | rise/rise |  | ok |
| SLEEP_B v -> X | 993.29 | 3.36 | 325.32 | 328.20 | -0.88 % | 43.07 | 41.60 | +3.54 % | rise/rise |  | ok |
| SLEEP_B v -> X | 20.50 | 0.54 | 88.09 | 88.01 | +0.09 % | 14.53 | 14.34 | +1.34 % | rise/rise |  | ok |
| SLEEP_B v -> X | 17.81 | 3.86 | 112.62 | 112.55 | +0.06 % | 45.24 | 45.14 | +0.21 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1371.95 | 64.41 | 799.27 | 800.40 | -0.14 % | 635.41 | 635.32 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 5.06 | 174.58 | 176.47 | -1.07 % | 56.92 | 56.75 | +0.30 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 23.20 | 411.07 | 411.41 | -0.08 % | 233.48 | 233.33 | +0.07 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 43.37 | 389.67 | 389.59 | +0.02 % | 430.06 | 430.04 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 367.77 | 368.39 | -0.17 % | 23.22 | 18.99 | +22.28 % | rise/rise | +0.24 % / +24.47 % | ok |
| SLEEP_B v -> X | 63.39 | 83.91 | 673.35 | 673.46 | -0.02 % | 825.55 | 825.53 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at tt_100C_1v80 — FAIL

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.30 % | +1.51 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.69 % | +5.32 % | 0 | - | 0 | 0 | 1 (1) | +1.69 % | FAIL |
| SLEEP ^ -> X | 10 | 10 | -5.84 % | -1.84 % | 0 | - | 0 | 0 | 1 (0) | -5.42 % | FAIL |
| SLEEP v -> X | 10 | 10 | -5.07 % | +4.21 % | 0 | - | 0 | 0 | 1 (1) | -3.53 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 14.82 | 40.64 | 214.82 | 215.12 | -0.14 % | 219.94 | 219.97 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 581.34 | 1.74 | 176.96 | 179.30 | -1.30 % | 46.02 | 45.33 | +1.51 % | rise/rise |  | ok |
| A ^ -> X | 783.24 | 28.52 | 289.26 | 292.61 | -1.15 % | 166.64 | 165.24 | +0.84 % | rise/rise |  | ok |
| A ^ -> X | 22.22 | 119.34 | 487.82 | 488.11 | -0.06 % | 598.23 | 598.24 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 39.39 | 0.90 | 80.79 | 80.77 | +0.02 % | 29.26 | 29.20 | +0.19 % | rise/rise |  | ok |
| A ^ -> X | 33.91 | 1.24 | 80.30 | 80.27 | +0.03 % | 30.87 | 30.83 | +0.12 % | rise/rise |  | ok |
| A ^ -> X | 219.77 | 20.45 | 200.89 | 203.24 | -1.15 % | 123.71 | 123.32 | +0.31 % | rise/rise |  | ok |
| A ^ -> X | 302.78 | 16.84 | 204.01 | 205.02 | -0.50 % | 107.41 | 106.97 | +0.42 % | rise/rise |  | ok |
| A ^ -> X | 12.74 | 31.61 | 182.88 | 183.01 | -0.07 % | 176.53 | 176.52 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 116.90 | 77.19 | 374.77 | 375.20 | -0.11 % | 395.72 | 395.75 | -0.01 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.42 | 177.18 | 179.64 | -1.37 % | 30.04 | 28.93 | +3.80 % | fall/fall |  | ok |
| A v -> X | 84.67 | 15.44 | 147.53 | 148.23 | -0.47 % | 38.72 | 38.77 | -0.13 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.24 | 105.60 | 105.57 | +0.03 % | 20.31 | 20.23 | +0.38 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.87 | 381.01 | 387.54 | -1.69 % | 50.21 | 49.73 | +0.97 % | fall/fall |  | ok |
| A v -> X | 29.13 | 193.56 | 296.42 | 297.22 | -0.27 % | 241.44 | 240.37 | +0.45 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 209.66 | 212.50 | -1.34 % | 25.69 | 25.71 | -0.07 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.12 | 272.55 | 275.44 | -1.05 % | 34.03 | 33.80 | +0.69 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.24 | 112.57 | 113.03 | -0.41 % | 31.30 | 31.42 | -0.37 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.12 | 164.57 | 166.94 | -1.42 % | 22.38 | 21.25 | +5.32 % | fall/fall | -0.01 % / +1.69 % | ok |
| A v -> X | 71.26 | 12.18 | 137.81 | 137.87 | -0.05 % | 35.07 | 34.99 | +0.24 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 35.35 | 37.54 | -5.84 % | 87.26 | 87.91 | -0.74 % | fall/fall | -5.42 % / +0.71 % | ok |
| SLEEP ^ -> X | 558.24 | 113.62 | 280.18 | 290.15 | -3.43 % | 232.64 | 234.94 | -0.98 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 28.09 | 28.86 | -2.65 % | 19.26 | 19.33 | -0.37 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 150.63 | 151.04 | 151.38 | -0.22 % | 188.44 | 188.30 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 47.19 | 71.90 | 72.05 | -0.21 % | 65.96 | 65.37 | +0.90 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 0.85 | 28.35 | 29.09 | -2.55 % | 19.32 | 19.43 | -0.55 % | fall/fall |  | ok |
| SLEEP ^ -> X | 26.68 | 28.73 | 47.03 | 47.11 | -0.18 % | 43.73 | 43.55 | +0.41 % | fall/fall |  | ok |
| SLEEP ^ -> X | 43.35 | 0.57 | 23.31 | 23.80 | -2.06 % | 14.68 | 14.73 | -0.31 % | fall/fall |  | ok |
| SLEEP ^ -> X | 345.28 | 4.20 | 55.35 | 56.96 | -2.83 % | 59.74 | 60.34 | -0.98 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.90 | 43.64 | 45.20 | -3.45 % | 30.75 | 31.33 | -1.84 % | fall/fall |  | ok |
| SLEEP v -> X | 36.05 | 7.81 | 76.20 | 78.32 | -2.70 % | 61.65 | 61.60 | +0.09 % | rise/rise |  | ok |
| SLEEP v -> X | 108.39 | 1.20 | 68.11 | 71.21 | -4.36 % | 38.48 | 37.36 | +3.01 % | rise/rise |  | ok |
| SLEEP v -> X | 90.37 | 59.57 | 272.65 | 274.44 | -0.65 % | 311.04 | 311.06 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 56.62 | 2.30 | 61.53 | 63.93 | -3.75 % | 35.84 | 35.25 | +1.67 % | rise/rise |  | ok |
| SLEEP v -> X | 1028.78 | 69.85 | 561.68 | 579.28 | -3.04 % | 451.22 | 453.23 | -0.44 % | rise/rise |  | ok |
| SLEEP v -> X | 449.05 | 193.23 | 842.08 | 843.14 | -0.13 % | 958.00 | 953.11 | +0.51 % | rise/rise |  | ok |
| SLEEP v -> X | 314.82 | 1.78 | 101.08 | 103.60 | -2.43 % | 66.92 | 65.70 | +1.86 % | rise/rise |  | ok |
| SLEEP v -> X | 97.84 | 19.26 | 135.05 | 136.98 | -1.41 % | 118.87 | 117.34 | +1.31 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.96 | 68.02 | 71.65 | -5.07 % | 39.34 | 37.75 | +4.21 % | rise/rise | -3.53 % / +3.03 % | ok |
| SLEEP v -> X | 35.82 | 17.16 | 109.56 | 111.65 | -1.87 % | 106.82 | 106.83 | -0.02 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at tt_100C_1v80 — pass

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -3.30 % | +2.75 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -2.20 % | +3.01 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.60 | 75.16 | 75.13 | +0.03 % | 16.84 | 16.76 | +0.52 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 581.37 | 598.62 | 598.82 | -0.03 % | 717.05 | 717.03 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 31.69 | 218.04 | 223.68 | -2.52 % | 64.66 | 63.73 | +1.47 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 559.25 | 563.31 | 563.38 | -0.01 % | 690.07 | 690.05 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 999.37 | 54.16 | 286.98 | 296.78 | -3.30 % | 99.03 | 97.89 | +1.16 % | rise/rise |  | ok |
| A ^ -> X | 231.21 | 170.46 | 293.41 | 295.76 | -0.79 % | 217.89 | 216.47 | +0.66 % | rise/rise |  | ok |
| A ^ -> X | 63.61 | 0.88 | 84.89 | 84.97 | -0.09 % | 16.09 | 15.66 | +2.75 % | rise/rise |  | ok |
| A ^ -> X | 117.27 | 571.31 | 600.79 | 600.98 | -0.03 % | 704.78 | 704.75 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 328.51 | 14.47 | 171.83 | 175.44 | -2.06 % | 40.75 | 40.90 | -0.36 % | rise/rise |  | ok |
| A ^ -> X | 63.41 | 503.21 | 524.50 | 524.60 | -0.02 % | 621.73 | 621.70 | +0.00 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 96.44 | 96.47 | -0.03 % | 15.68 | 15.60 | +0.49 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.17 | 118.42 | 118.83 | -0.34 % | 23.70 | 23.80 | -0.43 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.17 | 197.03 | 199.99 | -1.48 % | 21.89 | 21.75 | +0.62 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.92 | 110.27 | 111.17 | -0.81 % | 28.97 | 29.29 | -1.08 % | fall/fall |  | ok |
| A v -> X | 388.80 | 935.73 | 895.61 | 900.25 | -0.52 % | 885.95 | 885.77 | +0.02 % | fall/fall |  | ok |
| A v -> X | 934.60 | 25.32 | 353.86 | 361.82 | -2.20 % | 62.88 | 63.11 | -0.36 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.43 | 99.74 | 99.89 | -0.15 % | 17.20 | 17.24 | -0.24 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.62 | 106.88 | 107.56 | -0.63 % | 24.98 | 25.23 | -0.99 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 131.38 | 502.31 | 510.82 | -1.67 % | 154.63 | 150.12 | +3.01 % | fall/fall |  | ok |
| A v -> X | 56.23 | 205.55 | 264.34 | 264.88 | -0.20 % | 201.94 | 200.91 | +0.51 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_100C_1v80 — FAIL

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.71 % | -2.53 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -5.71 % | -3.06 % | 0 | - | 0 | 0 | 1 (1) | +0.10 % | FAIL |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 77.66 | 275.47 | 275.64 | -0.06 % | 296.60 | 296.10 | +0.17 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 15.56 | 191.69 | 198.44 | -3.40 % | 181.88 | 186.60 | -2.53 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 75.35 | 452.91 | 475.30 | -4.71 % | 376.92 | 375.63 | +0.34 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.26 | 45.45 | 46.57 | -2.41 % | 30.07 | 29.81 | +0.87 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.72 | 28.36 | 28.75 | -1.35 % | 16.27 | 16.40 | -0.80 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 33.51 | 138.85 | 138.96 | -0.08 % | 131.86 | 130.25 | +1.24 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 28.88 | 107.39 | 107.55 | -0.15 % | 112.87 | 112.82 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.64 | 25.18 | 25.75 | -2.22 % | 15.00 | 15.15 | -0.98 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.58 | 35.23 | 35.29 | -0.18 % | 25.72 | 25.28 | +1.74 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.37 | 22.41 | 22.93 | -2.25 % | 11.49 | 11.38 | +0.97 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.80 | 50.17 | 51.44 | -2.47 % | 50.69 | 51.28 | -1.14 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 53.84 | 54.89 | -1.92 % | 59.01 | 59.38 | -0.64 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.90 | 33.90 | 35.04 | -3.28 % | 24.09 | 24.71 | -2.51 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 56.31 | 196.59 | 196.77 | -0.09 % | 192.20 | 188.33 | +2.06 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 57.52 | 430.50 | 456.59 | -5.71 % | 339.15 | 349.87 | -3.06 % | rise/rise | -0.02 % / +0.10 % | ok |
| A v -> Y | 996.66 | 104.67 | 614.26 | 637.95 | -3.71 % | 477.77 | 476.97 | +0.17 % | rise/rise |  | ok |
| A v -> Y | 250.73 | 5.96 | 81.70 | 84.55 | -3.36 % | 64.83 | 66.69 | -2.79 % | rise/rise |  | ok |
| A v -> Y | 55.28 | 37.56 | 115.05 | 115.07 | -0.02 % | 126.91 | 126.77 | +0.11 % | rise/rise |  | ok |
| A v -> Y | 69.43 | 61.82 | 175.55 | 175.61 | -0.03 % | 205.88 | 205.66 | +0.11 % | rise/rise |  | ok |
| A v -> Y | 70.50 | 161.03 | 399.05 | 399.23 | -0.04 % | 528.25 | 528.24 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_100C_1v80 — pass

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -1.91 % | +2.09 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -1.46 % | -1.85 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.03 % | +0.63 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.50 % | -1.59 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.71 | 163.37 | 164.57 | -0.73 % | 38.08 | 38.05 | +0.07 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 4.05 | 205.44 | 209.45 | -1.91 % | 63.02 | 62.56 | +0.73 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.62 | 244.59 | 247.48 | -1.17 % | 59.20 | 57.99 | +2.09 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.52 | 159.62 | 160.85 | -0.76 % | 36.04 | 35.90 | +0.39 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 135.46 | 1131.35 | 1132.61 | -0.11 % | 1329.82 | 1329.62 | +0.02 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 110.96 | 111.21 | -0.23 % | 25.30 | 25.19 | +0.42 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 147.26 | 1109.21 | 1109.12 | +0.01 % | 1444.66 | 1444.63 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 36.95 | 364.77 | 364.91 | -0.04 % | 369.42 | 368.92 | +0.14 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.37 | 128.58 | 129.14 | -0.43 % | 41.75 | 41.91 | -0.38 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 23.09 | 281.66 | 281.78 | -0.04 % | 235.06 | 234.74 | +0.13 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.24 | 244.22 | 247.04 | -1.14 % | 64.41 | 65.07 | -1.01 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 68.02 | 614.77 | 616.90 | -0.34 % | 343.75 | 342.75 | +0.29 % | fall/fall |  | ok |
| D v -> Q | 14.84 | 15.13 | 312.59 | 317.22 | -1.46 % | 113.01 | 112.94 | +0.06 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.94 | 243.09 | 245.89 | -1.14 % | 48.95 | 49.87 | -1.85 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 246.45 | 248.64 | -0.88 % | 39.39 | 39.58 | -0.48 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 19.57 | 410.77 | 415.08 | -1.04 % | 132.27 | 131.59 | +0.52 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.78 | 506.34 | 513.22 | -1.34 % | 84.35 | 84.61 | -0.30 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.49 | 346.06 | 350.84 | -1.36 % | 110.54 | 110.33 | +0.19 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 110.83 | 717.75 | 719.75 | -0.28 % | 542.93 | 540.18 | +0.51 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 2.15 | 352.73 | 357.03 | -1.21 % | 55.83 | 56.65 | -1.45 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.81 | 277.81 | 280.47 | -0.95 % | 119.47 | 118.83 | +0.54 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 17.16 | 303.27 | 305.15 | -0.62 % | 179.20 | 178.11 | +0.61 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.49 | 195.82 | 196.84 | -0.52 % | 79.63 | 79.62 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.44 | 269.32 | 271.15 | -0.68 % | 125.29 | 124.59 | +0.57 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.49 | 265.00 | 266.39 | -0.52 % | 116.41 | 115.93 | +0.42 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.71 | 279.78 | 281.00 | -0.43 % | 127.93 | 127.13 | +0.63 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 52.51 | 524.48 | 524.81 | -0.06 % | 520.76 | 520.44 | +0.06 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 47.99 | 530.69 | 532.95 | -0.42 % | 476.80 | 476.37 | +0.09 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 182.44 | 1.82 | 188.97 | 190.93 | -1.03 % | 36.42 | 36.43 | -0.03 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 111.44 | 0.78 | 168.21 | 168.91 | -0.42 % | 25.70 | 25.62 | +0.29 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 53.15 | 477.66 | 479.83 | -0.45 % | 277.19 | 275.82 | +0.49 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 263.44 | 264.23 | -0.30 % | 36.38 | 35.99 | +1.08 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 11.17 | 340.55 | 344.35 | -1.11 % | 96.86 | 96.60 | +0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 31.55 | 431.60 | 435.28 | -0.85 % | 183.02 | 181.82 | +0.66 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 2.19 | 268.94 | 271.12 | -0.80 % | 51.17 | 51.99 | -1.59 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 223.10 | 41.83 | 460.51 | 464.66 | -0.89 % | 227.82 | 226.04 | +0.79 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 11.46 | 13.64 | 301.69 | 304.81 | -1.02 % | 106.83 | 106.73 | +0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1168.84 | 2.03 | 287.99 | 292.39 | -1.50 % | 51.18 | 50.85 | +0.65 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 15.09 | 151.35 | 820.47 | 821.33 | -0.10 % | 731.92 | 730.68 | +0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.36 | 259.68 | 260.35 | -0.26 % | 59.87 | 59.95 | -0.12 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at tt_100C_1v80 — FAIL

Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -4.24 % | -2.13 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.28 % | +3.12 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -5.37 % | +1.97 % | 0 | - | 0 | 0 | 1 (1) | +0.53 % | FAIL |
| B v -> Y | 10 | 10 | -3.80 % | -2.73 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 15.52 | 251.97 | 263.10 | -4.23 % | 226.34 | 231.26 | -2.13 % | fall/fall |  | ok |
| A ^ -> Y | 137.76 | 22.03 | 193.10 | 193.30 | -0.10 % | 193.92 | 191.46 | +1.29 % | fall/fall |  | ok |
| A ^ -> Y | 24.82 | 8.22 | 71.21 | 71.26 | -0.08 % | 76.49 | 76.46 | +0.03 % | fall/fall |  | ok |
| A ^ -> Y | 256.90 | 26.65 | 261.92 | 261.83 | +0.03 % | 240.85 | 237.96 | +1.22 % | fall/fall |  | ok |
| A ^ -> Y | 59.93 | 1.00 | 33.26 | 33.86 | -1.79 % | 23.25 | 23.60 | -1.52 % | fall/fall |  | ok |
| A ^ -> Y | 111.51 | 1.77 | 48.62 | 49.77 | -2.30 % | 37.98 | 38.48 | -1.30 % | fall/fall |  | ok |
| A ^ -> Y | 327.78 | 7.91 | 141.67 | 145.98 | -2.95 % | 123.27 | 125.57 | -1.83 % | fall/fall |  | ok |
| A ^ -> Y | 21.03 | 42.39 | 278.97 | 279.09 | -0.05 % | 360.20 | 360.20 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 1409.24 | 4.88 | 142.95 | 149.28 | -4.24 % | 228.33 | 232.16 | -1.65 % | fall/fall |  | ok |
| A ^ -> Y | 154.28 | 55.52 | 403.58 | 403.60 | -0.00 % | 469.89 | 469.19 | +0.15 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.52 | 67.83 | 68.08 | -0.37 % | 54.93 | 53.64 | +2.40 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 39.05 | 308.70 | 308.85 | -0.05 % | 389.43 | 389.42 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 579.92 | 49.81 | 588.88 | 591.84 | -0.50 % | 524.19 | 511.82 | +2.42 % | rise/rise |  | ok |
| A v -> Y | 12.20 | 7.94 | 72.18 | 72.28 | -0.14 % | 85.95 | 85.95 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 28.69 | 5.16 | 59.17 | 59.27 | -0.16 % | 58.96 | 58.83 | +0.22 % | rise/rise |  | ok |
| A v -> Y | 207.06 | 18.15 | 219.94 | 221.14 | -0.54 % | 196.21 | 190.27 | +3.12 % | rise/rise |  | ok |
| A v -> Y | 181.01 | 9.90 | 152.27 | 154.25 | -1.28 % | 119.49 | 116.48 | +2.58 % | rise/rise |  | ok |
| A v -> Y | 14.72 | 0.71 | 21.88 | 21.81 | +0.32 % | 15.51 | 15.38 | +0.86 % | rise/rise |  | ok |
| A v -> Y | 101.71 | 155.86 | 1107.28 | 1107.69 | -0.04 % | 1529.00 | 1528.97 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 31.55 | 86.97 | 613.58 | 613.95 | -0.06 % | 856.92 | 856.91 | +0.00 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 42.67 | 43.98 | -2.98 % | 35.34 | 35.53 | -0.53 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.88 | 38.42 | 38.56 | -0.36 % | 32.09 | 32.08 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.80 | 93.81 | 93.83 | -0.03 % | 89.95 | 89.60 | +0.39 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.97 | 240.70 | 240.81 | -0.05 % | 244.07 | 241.75 | +0.96 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.52 | 114.34 | 114.45 | -0.09 % | 120.45 | 120.45 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 13.12 | 157.20 | 160.32 | -1.95 % | 134.26 | 131.67 | +1.97 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.48 | 47.18 | 49.20 | -4.10 % | 145.85 | 146.70 | -0.58 % | fall/fall |  | ok |
| B ^ -> Y | 304.79 | 19.40 | 213.04 | 216.79 | -1.73 % | 187.45 | 185.18 | +1.23 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 22.86 | 22.89 | -0.10 % | 13.05 | 12.98 | +0.59 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.26 | 68.75 | 72.65 | -5.37 % | 159.49 | 160.88 | -0.87 % | fall/fall | +0.13 % / +0.53 % | ok |
| B v -> Y | 81.83 | 0.58 | 52.30 | 53.52 | -2.27 % | 29.74 | 30.32 | -1.92 % | rise/rise |  | ok |
| B v -> Y | 169.86 | 6.02 | 126.25 | 129.93 | -2.83 % | 90.57 | 88.89 | +1.89 % | rise/rise |  | ok |
| B v -> Y | 15.54 | 13.44 | 117.22 | 117.30 | -0.07 % | 146.37 | 146.38 | -0.01 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 2.19 | 100.32 | 103.30 | -2.88 % | 64.56 | 66.37 | -2.73 % | rise/rise |  | ok |
| B v -> Y | 15.63 | 1.01 | 31.96 | 31.95 | +0.04 % | 24.92 | 24.87 | +0.17 % | rise/rise |  | ok |
| B v -> Y | 969.78 | 41.09 | 671.78 | 698.35 | -3.80 % | 526.15 | 515.86 | +1.99 % | rise/rise |  | ok |
| B v -> Y | 502.77 | 146.96 | 1221.41 | 1221.34 | +0.01 % | 1451.09 | 1449.43 | +0.11 % | rise/rise |  | ok |
| B v -> Y | 91.13 | 14.97 | 158.54 | 158.58 | -0.02 % | 162.28 | 161.40 | +0.54 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 30.64 | 30.65 | -0.01 % | 23.88 | 23.82 | +0.23 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.76 | 124.08 | 126.43 | -1.86 % | 81.11 | 82.97 | -2.24 % | rise/rise |  | ok |

</details>

## Chains

### chain at lab-nominal, slew 708.67 ps, load 1.58 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 424.08 | 440.53 | -3.73 % | ok |
| fall | fall/fall | 764.75 | 770.28 | -0.72 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 144.27 / 348.13 | 145.25 / 350.50 |
| u2/X | 207.56 / 514.79 | 209.45 / 516.98 |
| u3/X | 293.06 / 625.56 | 299.50 / 628.31 |
| u4/X | 374.70 / 721.60 | 388.68 / 724.60 |
| u5/Y | 394.86 / 741.86 | 408.67 / 744.95 |
| u6/Y | 424.08 / 764.75 | 440.53 / 770.28 |

### chain at lab-nominal, slew 1064.14 ps, load 0.82 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 421.59 | 441.26 | -4.46 % | ok |
| fall | fall/fall | 845.64 | 856.21 | -1.23 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 145.77 / 430.97 | 150.81 / 438.89 |
| u2/X | 211.49 / 600.17 | 216.83 / 607.77 |
| u3/X | 296.99 / 710.94 | 306.89 / 719.10 |
| u4/X | 378.63 / 806.98 | 396.06 / 815.39 |
| u5/Y | 398.79 / 827.24 | 415.98 / 835.58 |
| u6/Y | 421.59 / 845.64 | 441.26 / 856.21 |

### chain at lab-nominal, slew 113.35 ps, load 29.21 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 572.51 | 589.15 | -2.83 % | ok |
| fall | fall/fall | 698.62 | 702.77 | -0.59 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 91.27 / 137.97 | 90.56 / 137.58 |
| u2/X | 150.38 / 299.94 | 152.03 / 300.30 |
| u3/X | 235.87 / 410.71 | 242.08 / 411.62 |
| u4/X | 317.51 / 506.75 | 331.25 / 507.91 |
| u5/Y | 337.67 / 527.00 | 351.61 / 528.81 |
| u6/Y | 572.51 / 698.62 | 589.15 / 702.77 |

### chain at lab-nominal, slew 11.58 ps, load 6.05 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 376.33 | 393.11 | -4.27 % | ok |
| fall | fall/fall | 528.18 | 532.44 | -0.80 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 66.64 / 91.72 | 65.81 / 91.39 |
| u2/X | 125.40 / 253.65 | 127.07 / 254.10 |
| u3/X | 210.90 / 364.41 | 217.12 / 365.43 |
| u4/X | 292.54 / 460.45 | 306.29 / 461.72 |
| u5/Y | 312.69 / 480.71 | 326.50 / 482.43 |
| u6/Y | 376.33 / 528.18 | 393.11 / 532.44 |

### chain at tt_100C_1v80, slew 708.67 ps, load 1.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 412.91 | 429.28 | -3.81 % | ok |
| fall | fall/fall | 709.70 | 714.55 | -0.68 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 128.32 / 304.65 | 128.83 / 306.28 |
| u2/X | 192.94 / 466.50 | 194.47 / 468.03 |
| u3/X | 279.38 / 572.77 | 285.49 / 575.03 |
| u4/X | 363.09 / 664.79 | 377.03 / 667.37 |
| u5/Y | 385.18 / 683.91 | 398.89 / 686.21 |
| u6/Y | 412.91 / 709.70 | 429.28 / 714.55 |

### chain at tt_100C_1v80, slew 1064.14 ps, load 0.82 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 405.70 | 424.44 | -4.42 % | ok |
| fall | fall/fall | 772.46 | 780.92 | -1.08 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 124.90 / 370.89 | 128.47 / 376.49 |
| u2/X | 191.66 / 534.48 | 195.84 / 539.95 |
| u3/X | 278.10 / 640.75 | 286.87 / 646.96 |
| u4/X | 361.82 / 732.77 | 378.41 / 739.31 |
| u5/Y | 383.90 / 751.89 | 400.18 / 758.01 |
| u6/Y | 405.70 / 772.46 | 424.44 / 780.92 |

### chain at tt_100C_1v80, slew 113.35 ps, load 29.99 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 564.32 | 581.18 | -2.90 % | ok |
| fall | fall/fall | 706.94 | 710.92 | -0.56 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 90.42 / 131.49 | 89.66 / 131.02 |
| u2/X | 150.71 / 289.17 | 152.23 / 289.41 |
| u3/X | 237.13 / 395.44 | 243.24 / 396.41 |
| u4/X | 320.85 / 487.46 | 334.78 / 488.76 |
| u5/Y | 342.94 / 506.58 | 357.04 / 508.07 |
| u6/Y | 564.32 / 706.94 | 581.18 / 710.92 |

### chain at tt_100C_1v80, slew 11.58 ps, load 6.15 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `/tmp/direct/results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 380.95 | 397.89 | -4.26 % | ok |
| fall | fall/fall | 518.96 | 523.07 | -0.79 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 68.97 / 89.44 | 68.08 / 89.02 |
| u2/X | 128.86 / 247.07 | 130.41 / 247.42 |
| u3/X | 215.28 / 353.34 | 221.42 / 354.42 |
| u4/X | 299.00 / 445.36 | 312.95 / 446.76 |
| u5/Y | 321.08 / 464.47 | 335.05 / 465.91 |
| u6/Y | 380.95 / 518.96 | 397.89 / 523.07 |

