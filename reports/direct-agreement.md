# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result: **all arcs and chains pass**

- Figure `direct-worst-delay-error`: 3.8 % (target <= 5 %)
- Figure `direct-worst-transition-error`: 2.98 % (target <= 5 %)
- Figure `direct-worst-chain-error`: 4.21 % (target <= 10 %)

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

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.52 % | -0.25 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.48 % | +0.20 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.79 % | +0.12 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.22 % | +0.10 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 27.20 | 259.60 | 259.54 | +0.02 % | 273.26 | 273.24 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 71.59 | 2.55 | 95.64 | 95.75 | -0.12 % | 36.45 | 36.41 | +0.11 % | rise/rise |  | ok |
| A ^ -> X | 10.47 | 2.54 | 81.93 | 82.04 | -0.13 % | 36.28 | 36.27 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 113.19 | 2.66 | 104.76 | 105.02 | -0.25 % | 38.12 | 38.08 | +0.10 % | rise/rise |  | ok |
| A ^ -> X | 58.90 | 1.88 | 87.37 | 87.47 | -0.10 % | 30.21 | 30.19 | +0.04 % | rise/rise |  | ok |
| A ^ -> X | 682.28 | 1.63 | 136.53 | 137.15 | -0.45 % | 39.85 | 39.95 | -0.25 % | rise/rise |  | ok |
| A ^ -> X | 239.39 | 0.69 | 103.52 | 104.06 | -0.52 % | 22.45 | 22.46 | -0.04 % | rise/rise |  | ok |
| A ^ -> X | 260.77 | 4.63 | 140.19 | 140.67 | -0.34 % | 58.26 | 58.17 | +0.14 % | rise/rise |  | ok |
| A ^ -> X | 25.79 | 23.64 | 232.54 | 232.50 | +0.02 % | 238.58 | 238.54 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 18.79 | 27.88 | 259.53 | 259.58 | -0.02 % | 279.88 | 279.84 | +0.01 % | rise/rise |  | ok |
| A v -> X | 117.44 | 1.14 | 134.60 | 134.67 | -0.05 % | 20.10 | 20.13 | -0.14 % | fall/fall |  | ok |
| A v -> X | 84.50 | 2.76 | 131.34 | 131.50 | -0.12 % | 28.05 | 28.10 | -0.15 % | fall/fall |  | ok |
| A v -> X | 10.82 | 21.28 | 177.67 | 178.05 | -0.22 % | 110.63 | 110.42 | +0.19 % | fall/fall |  | ok |
| A v -> X | 342.36 | 10.43 | 266.02 | 267.29 | -0.48 % | 65.44 | 65.46 | -0.02 % | fall/fall |  | ok |
| A v -> X | 500.16 | 95.82 | 623.50 | 624.58 | -0.17 % | 463.06 | 462.68 | +0.08 % | fall/fall |  | ok |
| A v -> X | 75.41 | 0.63 | 112.17 | 112.19 | -0.03 % | 17.13 | 17.16 | -0.15 % | fall/fall |  | ok |
| A v -> X | 11.10 | 20.42 | 174.62 | 175.00 | -0.22 % | 106.71 | 106.50 | +0.20 % | fall/fall |  | ok |
| A v -> X | 18.09 | 72.25 | 363.03 | 363.55 | -0.14 % | 350.25 | 350.13 | +0.04 % | fall/fall |  | ok |
| A v -> X | 20.96 | 20.65 | 179.26 | 179.50 | -0.14 % | 107.78 | 107.57 | +0.20 % | fall/fall |  | ok |
| A v -> X | 258.90 | 39.52 | 345.24 | 345.73 | -0.14 % | 195.56 | 195.40 | +0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 71.95 | 383.66 | 383.90 | -0.06 % | 348.46 | 348.38 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 116.07 | 529.82 | 530.25 | -0.08 % | 558.36 | 558.30 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.46 | 3.22 | 120.32 | 120.53 | -0.18 % | 28.97 | 29.00 | -0.09 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1441.91 | 14.75 | 161.93 | 162.33 | -0.25 % | 80.90 | 80.86 | +0.05 % | fall/fall |  | ok |
| SLEEP ^ -> X | 27.82 | 0.55 | 95.11 | 95.19 | -0.08 % | 15.26 | 15.27 | -0.09 % | fall/fall |  | ok |
| SLEEP ^ -> X | 108.59 | 3.87 | 130.98 | 131.32 | -0.25 % | 32.02 | 32.02 | -0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 7.02 | 138.44 | 139.54 | -0.79 % | 46.71 | 46.70 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 909.69 | 29.87 | 236.87 | 237.39 | -0.22 % | 149.87 | 149.69 | +0.12 % | fall/fall |  | ok |
| SLEEP ^ -> X | 18.50 | 5.42 | 121.71 | 121.83 | -0.10 % | 38.89 | 38.90 | -0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 55.84 | 53.66 | 309.56 | 309.34 | +0.07 % | 261.72 | 261.53 | +0.07 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 140.37 | 1207.27 | 1206.36 | +0.08 % | 1377.26 | 1377.20 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.21 | 106.25 | -0.03 % | 22.82 | 22.84 | -0.08 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 64.75 | 711.29 | 711.58 | -0.04 % | 639.60 | 639.58 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 21.23 | 258.98 | 258.98 | +0.00 % | 215.20 | 215.13 | +0.03 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.39 | 385.95 | 386.81 | -0.22 % | 36.65 | 36.64 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 66.52 | 1.00 | 125.43 | 125.55 | -0.10 % | 22.11 | 22.13 | -0.07 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.62 | 310.40 | 310.84 | -0.14 % | 84.32 | 84.24 | +0.10 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 156.44 | 1178.36 | 1178.31 | +0.00 % | 1534.07 | 1534.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 69.26 | 782.84 | 783.14 | -0.04 % | 683.52 | 683.51 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 18.27 | 227.84 | 227.94 | -0.04 % | 186.43 | 186.36 | +0.03 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.75 % | +0.34 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.19 % | +0.37 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.30 % | -0.26 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -0.28 % | -0.15 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.21 | 161.44 | 162.65 | -0.75 % | 78.84 | 78.58 | +0.34 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 85.71 | 663.78 | 663.99 | -0.03 % | 843.20 | 843.15 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 52.95 | 439.03 | 439.29 | -0.06 % | 523.68 | 523.63 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.85 | 205.25 | 205.71 | -0.22 % | 181.35 | 181.31 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.46 | 61.61 | 61.66 | -0.07 % | 22.59 | 22.58 | +0.08 % | rise/rise |  | ok |
| A ^ -> X | 16.34 | 1.06 | 50.50 | 50.54 | -0.07 % | 18.86 | 18.85 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 167.99 | 35.85 | 328.71 | 329.03 | -0.10 % | 356.86 | 356.80 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 217.71 | 1.99 | 103.30 | 103.88 | -0.56 % | 30.34 | 30.29 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 11.33 | 1.12 | 49.24 | 49.27 | -0.07 % | 19.38 | 19.38 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 360.16 | 20.36 | 243.69 | 244.42 | -0.30 % | 206.47 | 206.48 | -0.00 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.55 | 156.66 | 158.29 | -1.03 % | 32.54 | 32.61 | -0.23 % | fall/fall |  | ok |
| A v -> X | 250.25 | 7.04 | 261.92 | 264.39 | -0.94 % | 62.80 | 62.57 | +0.37 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.92 | 325.07 | 327.40 | -0.71 % | 128.20 | 127.98 | +0.17 % | fall/fall |  | ok |
| A v -> X | 158.62 | 22.09 | 303.27 | 305.50 | -0.73 % | 128.60 | 128.53 | +0.06 % | fall/fall |  | ok |
| A v -> X | 55.30 | 1.12 | 161.11 | 163.05 | -1.19 % | 29.52 | 29.57 | -0.19 % | fall/fall |  | ok |
| A v -> X | 19.46 | 61.74 | 409.01 | 410.46 | -0.35 % | 307.75 | 307.42 | +0.11 % | fall/fall |  | ok |
| A v -> X | 14.15 | 7.68 | 195.41 | 197.16 | -0.89 % | 64.72 | 64.85 | -0.20 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.59 | 333.03 | 335.36 | -0.69 % | 118.63 | 118.40 | +0.20 % | fall/fall |  | ok |
| A v -> X | 106.13 | 10.73 | 238.20 | 240.47 | -0.95 % | 78.67 | 78.73 | -0.07 % | fall/fall |  | ok |
| A v -> X | 100.99 | 4.46 | 201.92 | 204.22 | -1.13 % | 49.19 | 49.33 | -0.27 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.55 | 170.01 | 170.24 | -0.13 % | 38.77 | 38.87 | -0.26 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.41 | 240.35 | 241.06 | -0.30 % | 86.07 | 86.15 | -0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 79.43 | 492.87 | 492.69 | +0.04 % | 390.28 | 389.80 | +0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 12.04 | 231.44 | 232.09 | -0.28 % | 84.44 | 84.53 | -0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 17.12 | 254.60 | 255.07 | -0.18 % | 106.86 | 106.81 | +0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.41 | 212.25 | 212.87 | -0.29 % | 63.47 | 63.60 | -0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 170.41 | 170.78 | -0.22 % | 25.22 | 25.24 | -0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 14.14 | 167.76 | 790.50 | 791.01 | -0.06 % | 807.94 | 807.61 | +0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 56.30 | 398.39 | 398.50 | -0.03 % | 282.79 | 282.32 | +0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 21.91 | 19.69 | 256.75 | 257.24 | -0.19 % | 118.09 | 118.01 | +0.07 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 32.94 | 507.83 | 508.59 | -0.15 % | 328.32 | 328.29 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 50.78 | 1.16 | 105.81 | 105.84 | -0.02 % | 19.96 | 19.95 | +0.04 % | rise/rise |  | ok |
| SLEEP_B v -> X | 10.67 | 0.98 | 88.50 | 88.52 | -0.02 % | 18.36 | 18.36 | +0.04 % | rise/rise |  | ok |
| SLEEP_B v -> X | 57.14 | 159.98 | 1183.40 | 1183.81 | -0.03 % | 1567.71 | 1567.62 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 5.06 | 175.97 | 176.47 | -0.28 % | 56.79 | 56.75 | +0.08 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 23.20 | 411.16 | 411.41 | -0.06 % | 233.35 | 233.33 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 43.37 | 389.72 | 389.59 | +0.04 % | 430.06 | 430.04 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 367.79 | 368.39 | -0.16 % | 18.96 | 18.99 | -0.15 % | rise/rise |  | ok |
| SLEEP_B v -> X | 63.39 | 83.91 | 673.60 | 673.46 | +0.02 % | 825.57 | 825.53 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 257.62 | 33.48 | 395.67 | 396.05 | -0.10 % | 333.60 | 333.58 | +0.01 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.71 % | -0.43 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.50 % | -0.53 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -1.72 % | -0.79 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -3.80 % | +2.98 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 332.52 | 81.92 | 433.18 | 434.00 | -0.19 % | 418.63 | 418.61 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 26.98 | 119.09 | 488.80 | 488.90 | -0.02 % | 597.02 | 597.03 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 250.81 | 1.36 | 138.83 | 139.45 | -0.45 % | 35.72 | 35.72 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 784.56 | 2.79 | 196.53 | 197.94 | -0.71 % | 53.90 | 54.13 | -0.43 % | rise/rise |  | ok |
| A ^ -> X | 15.99 | 2.31 | 78.39 | 78.39 | -0.01 % | 35.91 | 35.91 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 20.66 | 24.16 | 159.53 | 159.63 | -0.06 % | 140.64 | 140.65 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 192.39 | 36.13 | 251.90 | 252.11 | -0.08 % | 198.35 | 198.33 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 164.79 | 0.68 | 118.62 | 119.11 | -0.41 % | 30.28 | 30.30 | -0.05 % | rise/rise |  | ok |
| A ^ -> X | 272.22 | 10.94 | 179.13 | 179.39 | -0.15 % | 79.11 | 79.07 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 554.45 | 45.99 | 334.21 | 335.18 | -0.29 % | 247.00 | 246.92 | +0.03 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.42 | 179.24 | 179.64 | -0.22 % | 29.02 | 28.93 | +0.30 % | fall/fall |  | ok |
| A v -> X | 84.67 | 15.44 | 147.98 | 148.23 | -0.17 % | 38.71 | 38.77 | -0.16 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.24 | 105.58 | 105.57 | +0.01 % | 20.23 | 20.23 | -0.02 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.87 | 385.96 | 387.54 | -0.41 % | 49.46 | 49.73 | -0.53 % | fall/fall |  | ok |
| A v -> X | 29.13 | 193.56 | 297.07 | 297.22 | -0.05 % | 240.64 | 240.37 | +0.11 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 211.44 | 212.50 | -0.50 % | 25.61 | 25.71 | -0.37 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.12 | 274.25 | 275.44 | -0.43 % | 33.65 | 33.80 | -0.44 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.24 | 112.86 | 113.03 | -0.16 % | 31.36 | 31.42 | -0.19 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.12 | 166.59 | 166.94 | -0.21 % | 21.25 | 21.25 | +0.03 % | fall/fall |  | ok |
| A v -> X | 71.26 | 12.18 | 137.82 | 137.87 | -0.04 % | 34.97 | 34.99 | -0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 36.89 | 37.54 | -1.72 % | 87.58 | 87.91 | -0.37 % | fall/fall |  | ok |
| SLEEP ^ -> X | 558.24 | 113.62 | 285.97 | 290.15 | -1.44 % | 233.08 | 234.94 | -0.79 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 28.67 | 28.86 | -0.64 % | 19.26 | 19.33 | -0.34 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 150.63 | 151.22 | 151.38 | -0.10 % | 188.32 | 188.30 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 47.19 | 72.01 | 72.05 | -0.05 % | 65.61 | 65.37 | +0.36 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 1.71 | 30.53 | 30.75 | -0.70 % | 20.51 | 20.59 | -0.41 % | fall/fall |  | ok |
| SLEEP ^ -> X | 252.23 | 3.15 | 49.86 | 50.25 | -0.77 % | 47.36 | 47.56 | -0.43 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.03 | 42.60 | 54.29 | 54.35 | -0.11 % | 60.08 | 60.07 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.90 | 44.98 | 45.20 | -0.49 % | 31.21 | 31.33 | -0.36 % | fall/fall |  | ok |
| SLEEP ^ -> X | 325.59 | 14.67 | 85.49 | 86.50 | -1.17 % | 78.12 | 78.71 | -0.75 % | fall/fall |  | ok |
| SLEEP v -> X | 89.34 | 9.95 | 99.71 | 101.67 | -1.93 % | 73.90 | 73.28 | +0.84 % | rise/rise |  | ok |
| SLEEP v -> X | 20.15 | 7.92 | 72.13 | 73.84 | -2.31 % | 62.10 | 62.11 | -0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 451.02 | 4.41 | 138.36 | 139.81 | -1.04 % | 95.89 | 95.06 | +0.87 % | rise/rise |  | ok |
| SLEEP v -> X | 33.70 | 167.69 | 626.87 | 628.06 | -0.19 % | 830.46 | 830.45 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 512.00 | 59.24 | 399.61 | 402.16 | -0.64 % | 337.16 | 335.19 | +0.59 % | rise/rise |  | ok |
| SLEEP v -> X | 1151.81 | 37.94 | 451.98 | 455.59 | -0.79 % | 333.01 | 334.91 | -0.57 % | rise/rise |  | ok |
| SLEEP v -> X | 27.47 | 8.75 | 77.34 | 79.13 | -2.26 % | 66.14 | 66.15 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.96 | 69.00 | 71.65 | -3.69 % | 38.87 | 37.75 | +2.98 % | rise/rise |  | ok |
| SLEEP v -> X | 167.34 | 22.65 | 167.91 | 169.60 | -1.00 % | 138.68 | 137.76 | +0.67 % | rise/rise |  | ok |
| SLEEP v -> X | 69.81 | 1.74 | 62.96 | 65.45 | -3.80 % | 34.74 | 33.94 | +2.34 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.80 % | +0.75 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.54 % | -0.50 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.60 | 75.13 | 75.13 | -0.00 % | 16.75 | 16.76 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 581.37 | 598.80 | 598.82 | -0.00 % | 717.06 | 717.03 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 31.69 | 221.89 | 223.68 | -0.80 % | 63.77 | 63.73 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 559.25 | 563.27 | 563.38 | -0.02 % | 690.07 | 690.05 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 218.98 | 58.82 | 196.16 | 197.21 | -0.54 % | 84.66 | 84.30 | +0.43 % | rise/rise |  | ok |
| A ^ -> X | 466.02 | 8.29 | 184.84 | 185.84 | -0.54 % | 38.56 | 38.85 | -0.74 % | rise/rise |  | ok |
| A ^ -> X | 14.51 | 20.99 | 95.82 | 95.93 | -0.11 % | 39.64 | 39.64 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 1033.78 | 100.25 | 341.44 | 342.58 | -0.33 % | 145.58 | 144.49 | +0.75 % | rise/rise |  | ok |
| A ^ -> X | 91.78 | 8.25 | 107.29 | 107.53 | -0.23 % | 25.44 | 25.38 | +0.22 % | rise/rise |  | ok |
| A ^ -> X | 950.85 | 1.67 | 209.78 | 210.23 | -0.22 % | 38.35 | 38.40 | -0.13 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 96.46 | 96.47 | -0.01 % | 15.59 | 15.60 | -0.07 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.17 | 118.67 | 118.83 | -0.13 % | 23.72 | 23.80 | -0.34 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.17 | 198.91 | 199.99 | -0.54 % | 21.66 | 21.75 | -0.42 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.92 | 110.97 | 111.17 | -0.17 % | 29.23 | 29.29 | -0.20 % | fall/fall |  | ok |
| A v -> X | 388.80 | 935.73 | 899.53 | 900.25 | -0.08 % | 885.89 | 885.77 | +0.01 % | fall/fall |  | ok |
| A v -> X | 934.60 | 25.32 | 360.50 | 361.82 | -0.37 % | 62.79 | 63.11 | -0.50 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.43 | 99.85 | 99.89 | -0.04 % | 17.21 | 17.24 | -0.18 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.62 | 107.40 | 107.56 | -0.15 % | 25.15 | 25.23 | -0.32 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 131.38 | 508.11 | 510.82 | -0.53 % | 150.77 | 150.12 | +0.43 % | fall/fall |  | ok |
| A v -> X | 56.23 | 205.55 | 264.76 | 264.88 | -0.04 % | 201.23 | 200.91 | +0.16 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.34 % | -1.03 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.19 % | -0.88 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 77.66 | 275.60 | 275.64 | -0.02 % | 296.13 | 296.10 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 15.56 | 195.77 | 198.44 | -1.34 % | 184.67 | 186.60 | -1.03 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 75.35 | 470.23 | 475.30 | -1.07 % | 377.16 | 375.63 | +0.41 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.26 | 46.08 | 46.57 | -1.05 % | 30.02 | 29.81 | +0.72 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.72 | 28.59 | 28.75 | -0.57 % | 16.29 | 16.40 | -0.68 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 33.51 | 138.94 | 138.96 | -0.01 % | 130.92 | 130.25 | +0.51 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 28.88 | 107.50 | 107.55 | -0.05 % | 112.83 | 112.82 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.64 | 25.58 | 25.75 | -0.66 % | 15.05 | 15.15 | -0.63 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.58 | 35.28 | 35.29 | -0.02 % | 25.45 | 25.28 | +0.66 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.37 | 22.76 | 22.93 | -0.73 % | 11.49 | 11.38 | +1.00 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.80 | 51.26 | 51.44 | -0.34 % | 51.16 | 51.28 | -0.23 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 54.57 | 54.89 | -0.59 % | 59.17 | 59.38 | -0.36 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.90 | 34.83 | 35.04 | -0.61 % | 24.59 | 24.71 | -0.49 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 56.31 | 196.78 | 196.77 | +0.00 % | 189.86 | 188.33 | +0.81 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 57.52 | 451.17 | 456.59 | -1.19 % | 347.01 | 349.87 | -0.82 % | rise/rise |  | ok |
| A v -> Y | 596.12 | 33.74 | 281.21 | 284.58 | -1.19 % | 216.15 | 218.07 | -0.88 % | rise/rise |  | ok |
| A v -> Y | 66.54 | 4.67 | 42.34 | 42.66 | -0.76 % | 28.79 | 29.04 | -0.86 % | rise/rise |  | ok |
| A v -> Y | 272.20 | 6.30 | 89.02 | 89.77 | -0.83 % | 70.83 | 71.35 | -0.73 % | rise/rise |  | ok |
| A v -> Y | 398.48 | 6.42 | 105.81 | 106.79 | -0.92 % | 88.76 | 89.49 | -0.82 % | rise/rise |  | ok |
| A v -> Y | 828.74 | 8.21 | 162.75 | 164.15 | -0.85 % | 148.74 | 149.76 | -0.68 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -0.46 % | -0.55 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -0.76 % | -0.61 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.22 % | +0.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.35 % | +0.24 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.71 | 164.04 | 164.57 | -0.32 % | 37.98 | 38.05 | -0.19 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 4.05 | 208.68 | 209.45 | -0.37 % | 62.52 | 62.56 | -0.07 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.62 | 246.33 | 247.48 | -0.46 % | 57.67 | 57.99 | -0.55 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.52 | 160.28 | 160.85 | -0.35 % | 35.85 | 35.90 | -0.13 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 135.46 | 1132.16 | 1132.61 | -0.04 % | 1329.75 | 1329.62 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 111.19 | 111.21 | -0.02 % | 25.18 | 25.19 | -0.07 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 147.26 | 1109.34 | 1109.12 | +0.02 % | 1444.68 | 1444.63 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 36.95 | 364.83 | 364.91 | -0.02 % | 369.03 | 368.92 | +0.03 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.37 | 129.06 | 129.14 | -0.06 % | 41.86 | 41.91 | -0.13 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 23.09 | 281.75 | 281.78 | -0.01 % | 234.87 | 234.74 | +0.05 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.24 | 245.27 | 247.04 | -0.72 % | 64.74 | 65.07 | -0.51 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 68.02 | 615.58 | 616.90 | -0.21 % | 343.21 | 342.75 | +0.14 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.94 | 244.02 | 245.89 | -0.76 % | 49.67 | 49.87 | -0.40 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 246.86 | 248.64 | -0.72 % | 39.46 | 39.58 | -0.30 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 19.57 | 412.78 | 415.08 | -0.55 % | 131.79 | 131.59 | +0.16 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.78 | 510.92 | 513.22 | -0.45 % | 84.09 | 84.61 | -0.61 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.49 | 348.99 | 350.84 | -0.53 % | 110.32 | 110.33 | -0.01 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 110.83 | 718.61 | 719.75 | -0.16 % | 540.54 | 540.18 | +0.07 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 92.38 | 748.19 | 749.74 | -0.21 % | 455.85 | 454.93 | +0.20 % | fall/fall |  | ok |
| D v -> Q | 96.07 | 127.68 | 762.55 | 763.74 | -0.16 % | 619.82 | 619.18 | +0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.81 | 280.08 | 280.47 | -0.14 % | 119.02 | 118.83 | +0.17 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 17.16 | 304.93 | 305.15 | -0.07 % | 178.37 | 178.11 | +0.15 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.49 | 196.70 | 196.84 | -0.07 % | 79.67 | 79.62 | +0.06 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.44 | 270.59 | 271.15 | -0.21 % | 124.83 | 124.59 | +0.19 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.49 | 265.80 | 266.39 | -0.22 % | 116.11 | 115.93 | +0.15 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.71 | 280.41 | 281.00 | -0.21 % | 127.37 | 127.13 | +0.19 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 52.51 | 524.73 | 524.81 | -0.02 % | 520.53 | 520.44 | +0.02 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 47.99 | 533.00 | 532.95 | +0.01 % | 476.49 | 476.37 | +0.02 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 30.28 | 8.29 | 214.26 | 214.39 | -0.06 % | 95.94 | 95.87 | +0.07 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 14.67 | 0.92 | 145.16 | 145.09 | +0.05 % | 27.14 | 27.15 | -0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 53.15 | 478.94 | 479.83 | -0.19 % | 276.48 | 275.82 | +0.24 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 263.85 | 264.23 | -0.15 % | 35.95 | 35.99 | -0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 11.17 | 343.16 | 344.35 | -0.35 % | 96.55 | 96.60 | -0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 31.55 | 433.96 | 435.28 | -0.30 % | 182.16 | 181.82 | +0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 18.60 | 376.65 | 377.95 | -0.34 % | 127.48 | 127.39 | +0.08 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 447.32 | 0.59 | 255.14 | 255.42 | -0.11 % | 36.05 | 36.09 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 170.89 | 128.04 | 770.76 | 771.04 | -0.04 % | 621.48 | 620.87 | +0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 33.29 | 151.35 | 825.94 | 826.88 | -0.11 % | 731.20 | 730.68 | +0.07 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.36 | 260.02 | 260.35 | -0.13 % | 59.85 | 59.95 | -0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 12.81 | 10.78 | 288.99 | 289.71 | -0.25 % | 94.83 | 94.86 | -0.03 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at tt_100C_1v80 — pass

Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.17 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.21 % | +1.00 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -1.75 % | +0.67 % | 0 | - | 0 | 0 | 0 | - | pass |
| B v -> Y | 10 | 10 | -0.71 % | -0.90 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 10.67 | 207.99 | 210.41 | -1.15 % | 192.43 | 193.78 | -0.70 % | fall/fall |  | ok |
| A ^ -> Y | 256.46 | 1.44 | 56.45 | 56.86 | -0.72 % | 55.76 | 55.99 | -0.41 % | fall/fall |  | ok |
| A ^ -> Y | 110.20 | 22.08 | 184.34 | 184.35 | -0.01 % | 191.84 | 191.52 | +0.17 % | fall/fall |  | ok |
| A ^ -> Y | 301.87 | 4.04 | 97.54 | 98.40 | -0.87 % | 88.87 | 89.36 | -0.55 % | fall/fall |  | ok |
| A ^ -> Y | 18.08 | 8.34 | 69.85 | 69.88 | -0.04 % | 77.42 | 77.41 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 29.57 | 29.34 | 202.09 | 202.17 | -0.04 % | 251.83 | 251.81 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 106.62 | 1.19 | 42.17 | 42.48 | -0.73 % | 32.57 | 32.69 | -0.37 % | fall/fall |  | ok |
| A ^ -> Y | 449.33 | 160.89 | 1146.01 | 1146.15 | -0.01 % | 1344.39 | 1344.16 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 70.46 | 12.18 | 110.35 | 110.37 | -0.02 % | 109.62 | 109.31 | +0.28 % | fall/fall |  | ok |
| A ^ -> Y | 566.19 | 1.09 | 53.12 | 53.75 | -1.17 % | 83.26 | 83.67 | -0.49 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.52 | 68.11 | 68.08 | +0.04 % | 54.18 | 53.64 | +1.00 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 57.09 | 430.59 | 430.75 | -0.04 % | 565.46 | 565.43 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 515.89 | 0.63 | 98.96 | 99.45 | -0.49 % | 75.62 | 75.95 | -0.44 % | rise/rise |  | ok |
| A v -> Y | 106.94 | 1.71 | 60.66 | 61.14 | -0.79 % | 40.78 | 41.14 | -0.88 % | rise/rise |  | ok |
| A v -> Y | 73.92 | 17.17 | 159.53 | 159.56 | -0.02 % | 175.97 | 175.95 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 217.15 | 14.67 | 201.69 | 201.82 | -0.07 % | 162.53 | 161.47 | +0.65 % | rise/rise |  | ok |
| A v -> Y | 129.19 | 0.78 | 53.79 | 53.93 | -0.26 % | 36.51 | 36.60 | -0.26 % | rise/rise |  | ok |
| A v -> Y | 13.49 | 7.49 | 69.63 | 69.68 | -0.08 % | 81.55 | 81.54 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 1371.42 | 1.91 | 222.04 | 223.05 | -0.45 % | 177.60 | 178.26 | -0.37 % | rise/rise |  | ok |
| A v -> Y | 831.82 | 33.17 | 568.99 | 575.93 | -1.21 % | 427.96 | 425.09 | +0.67 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 43.66 | 43.98 | -0.73 % | 35.44 | 35.53 | -0.24 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.88 | 38.52 | 38.56 | -0.10 % | 32.09 | 32.08 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.80 | 93.82 | 93.83 | -0.01 % | 89.76 | 89.60 | +0.18 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.97 | 240.78 | 240.81 | -0.01 % | 242.33 | 241.75 | +0.24 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.52 | 114.43 | 114.45 | -0.02 % | 120.46 | 120.45 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 13.12 | 159.26 | 160.32 | -0.66 % | 132.50 | 131.67 | +0.63 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.48 | 48.34 | 49.20 | -1.75 % | 146.05 | 146.70 | -0.44 % | fall/fall |  | ok |
| B ^ -> Y | 304.79 | 19.40 | 215.47 | 216.79 | -0.61 % | 186.43 | 185.18 | +0.67 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 22.87 | 22.89 | -0.06 % | 12.98 | 12.98 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.26 | 71.80 | 72.65 | -1.16 % | 160.25 | 160.88 | -0.39 % | fall/fall |  | ok |
| B v -> Y | 11.33 | 13.62 | 116.83 | 116.92 | -0.07 % | 148.23 | 148.22 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 84.39 | 13.44 | 145.33 | 145.35 | -0.01 % | 146.47 | 146.38 | +0.06 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 0.84 | 85.33 | 85.59 | -0.31 % | 52.05 | 52.22 | -0.33 % | rise/rise |  | ok |
| B v -> Y | 18.28 | 48.33 | 353.68 | 354.05 | -0.11 % | 487.07 | 487.06 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 1303.97 | 6.59 | 367.51 | 370.12 | -0.71 % | 267.71 | 270.14 | -0.90 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 30.65 | 30.65 | +0.00 % | 23.83 | 23.82 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.76 | 125.62 | 126.43 | -0.64 % | 82.30 | 82.97 | -0.81 % | rise/rise |  | ok |
| B v -> Y | 15.78 | 6.49 | 70.20 | 70.24 | -0.05 % | 78.53 | 78.53 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 108.14 | 89.78 | 670.60 | 670.85 | -0.04 % | 891.55 | 891.52 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 10.88 | 54.18 | 389.90 | 390.50 | -0.15 % | 544.17 | 544.15 | +0.00 % | rise/rise |  | ok |

</details>

## Chains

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

### chain at tt_100C_1v80, slew 708.67 ps, load 1.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 413.95 | 429.28 | -3.57 % | ok |
| fall | fall/fall | 711.81 | 714.55 | -0.38 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 129.45 / 306.05 | 128.83 / 306.28 |
| u2/X | 193.90 / 468.30 | 194.47 / 468.03 |
| u3/X | 280.29 / 574.69 | 285.49 / 575.03 |
| u4/X | 364.15 / 666.90 | 377.03 / 667.37 |
| u5/Y | 386.25 / 686.08 | 398.89 / 686.21 |
| u6/Y | 413.95 / 711.81 | 429.28 / 714.55 |

### chain at tt_100C_1v80, slew 1064.14 ps, load 8.50 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 463.94 | 479.43 | -3.23 % | ok |
| fall | fall/fall | 827.03 | 830.08 | -0.37 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 129.15 / 376.30 | 128.47 / 376.49 |
| u2/X | 195.61 / 540.34 | 195.84 / 539.95 |
| u3/X | 282.01 / 646.72 | 286.87 / 646.96 |
| u4/X | 365.87 / 738.94 | 378.41 / 739.31 |
| u5/Y | 387.96 / 758.11 | 400.56 / 758.53 |
| u6/Y | 463.94 / 827.03 | 479.43 / 830.08 |

### chain at tt_100C_1v80, slew 334.03 ps, load 0.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 389.78 | 405.35 | -3.84 % | ok |
| fall | fall/fall | 608.63 | 611.25 | -0.43 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 115.59 / 212.25 | 115.06 / 212.66 |
| u2/X | 177.48 / 371.92 | 178.70 / 372.05 |
| u3/X | 263.87 / 478.31 | 269.72 / 479.05 |
| u4/X | 347.73 / 570.52 | 361.26 / 571.39 |
| u5/Y | 369.83 / 589.70 | 382.99 / 590.03 |
| u6/Y | 389.78 / 608.63 | 405.35 / 611.25 |

### chain at tt_100C_1v80, slew 85.95 ps, load 0.56 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/tt_100C_1v80/joulescale_tt_100C_1v80.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 357.73 | 373.25 | -4.16 % | ok |
| fall | fall/fall | 514.50 | 516.60 | -0.41 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 85.53 / 119.87 | 84.51 / 119.27 |
| u2/X | 145.69 / 278.02 | 146.89 / 277.66 |
| u3/X | 232.08 / 384.40 | 237.90 / 384.66 |
| u4/X | 315.94 / 476.62 | 329.44 / 477.00 |
| u5/Y | 338.03 / 495.80 | 351.17 / 495.62 |
| u6/Y | 357.73 / 514.50 | 373.25 / 516.60 |

