# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result: **1 arc or chain edges fail**

- Figure `direct-worst-delay-error`: 5.04 % (target <= 5 %)
- Figure `direct-worst-transition-error`: 4.9 % (target <= 5 %)
- Figure `direct-worst-chain-error`: 7.87 % (target <= 10 %)

Failing:

- cold-near-threshold, VDD outside the kit's 1.28..1.95 V sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -5.04 %, worst transition 2.44 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -0.113 %

## Every corner and arc

| corner | cell | arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | failed or off the axes | edge mismatch | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.51 % | +0.15 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | +0.16 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.83 % | +0.13 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.28 % | +0.08 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.71 % | +0.37 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.19 % | -0.22 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.28 % | -0.20 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.29 % | -0.11 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.79 % | -0.16 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | +0.80 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.37 % | -0.87 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.76 % | +1.08 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.78 % | +0.70 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.54 % | +0.45 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -1.10 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.05 % | +0.97 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.52 % | -0.46 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.44 % | -0.43 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.21 % | +0.16 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.34 % | +0.21 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.69 % | -0.64 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.93 % | +1.11 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.81 % | +0.65 % | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.75 % | -0.92 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.65 % | +0.82 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -1.02 % | -0.70 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.74 % | -0.69 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.32 % | -0.32 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.19 % | +0.72 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.27 % | +0.28 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | -0.30 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.49 % | +0.10 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.89 % | +0.25 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | +0.38 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.67 % | +1.24 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.75 % | +0.91 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.05 % | +0.97 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.83 % | +0.77 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +2.19 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +1.54 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.66 % | -0.99 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.80 % | -0.49 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.32 % | -0.32 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.44 % | +0.25 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.05 % | -0.91 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.49 % | +1.06 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.72 % | -0.88 % | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -1.03 % | -1.05 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.52 % | +0.13 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.18 % | +0.29 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.60 % | +0.30 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | +1.77 % | +0.13 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.02 % | +0.34 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.23 % | +0.22 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.95 % | +0.19 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | +1.75 % | +0.06 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | +3.12 % | +0.14 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | +2.48 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -5.04 % | +2.44 % | 0 | 0 | 0 | FAIL |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.54 % | +0.90 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.12 % | +0.39 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.66 % | -1.49 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.23 % | +1.18 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.01 % | +4.18 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.57 % | +0.41 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.18 % | +2.65 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | +1.14 % | +0.06 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.68 % | +0.66 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.49 % | +1.76 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.62 % | +4.90 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.69 % | +1.64 % | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.78 % | +3.57 % | 0 | 0 | 0 | pass |

## Points at or below 10 ps (not judged in %)

No point has a direct delay of 10 ps or less.

## Cells

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.51 % | +0.15 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.47 % | +0.16 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.83 % | +0.13 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.28 % | +0.08 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 39.38 | 26.24 | 266.08 | 266.03 | +0.02 % | 283.05 | 283.02 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 71.59 | 2.51 | 95.45 | 95.55 | -0.10 % | 36.65 | 36.61 | +0.11 % | rise/rise |  | ok |
| A ^ -> X | 10.47 | 2.51 | 79.89 | 79.98 | -0.11 % | 36.52 | 36.50 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 113.19 | 2.62 | 105.88 | 106.11 | -0.22 % | 38.23 | 38.18 | +0.13 % | rise/rise |  | ok |
| A ^ -> X | 58.90 | 1.85 | 86.69 | 86.77 | -0.09 % | 30.05 | 30.04 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 682.28 | 1.62 | 152.20 | 152.87 | -0.44 % | 37.68 | 37.70 | -0.06 % | rise/rise |  | ok |
| A ^ -> X | 239.39 | 0.69 | 108.49 | 109.05 | -0.51 % | 21.19 | 21.18 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 260.77 | 4.53 | 145.96 | 146.42 | -0.31 % | 58.91 | 58.83 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 25.79 | 22.83 | 237.55 | 237.50 | +0.02 % | 247.33 | 247.30 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 18.79 | 26.89 | 265.60 | 265.63 | -0.01 % | 289.84 | 289.81 | +0.01 % | rise/rise |  | ok |
| A v -> X | 117.44 | 1.13 | 141.34 | 141.40 | -0.04 % | 18.72 | 18.74 | -0.12 % | fall/fall |  | ok |
| A v -> X | 84.50 | 2.72 | 135.73 | 135.87 | -0.11 % | 25.60 | 25.63 | -0.12 % | fall/fall |  | ok |
| A v -> X | 10.82 | 20.57 | 170.17 | 170.42 | -0.15 % | 96.33 | 96.19 | +0.15 % | fall/fall |  | ok |
| A v -> X | 342.36 | 10.15 | 281.28 | 282.61 | -0.47 % | 57.43 | 57.41 | +0.04 % | fall/fall |  | ok |
| A v -> X | 500.16 | 91.41 | 605.26 | 606.61 | -0.22 % | 392.65 | 392.40 | +0.06 % | fall/fall |  | ok |
| A v -> X | 75.41 | 0.63 | 117.54 | 117.57 | -0.03 % | 16.23 | 16.25 | -0.12 % | fall/fall |  | ok |
| A v -> X | 11.10 | 19.75 | 167.53 | 167.79 | -0.15 % | 93.01 | 92.87 | +0.16 % | fall/fall |  | ok |
| A v -> X | 18.09 | 69.10 | 330.09 | 330.37 | -0.08 % | 298.03 | 297.97 | +0.02 % | fall/fall |  | ok |
| A v -> X | 20.96 | 19.97 | 172.42 | 172.60 | -0.10 % | 93.91 | 93.77 | +0.15 % | fall/fall |  | ok |
| A v -> X | 258.90 | 38.00 | 340.72 | 341.14 | -0.12 % | 167.87 | 167.77 | +0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1037.55 | 68.82 | 359.35 | 359.70 | -0.10 % | 296.52 | 296.46 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1332.26 | 110.55 | 483.18 | 483.91 | -0.15 % | 472.60 | 472.54 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 57.46 | 3.17 | 120.05 | 120.26 | -0.17 % | 26.45 | 26.48 | -0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1441.91 | 14.31 | 168.08 | 168.54 | -0.27 % | 71.00 | 70.98 | +0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 27.82 | 0.55 | 95.92 | 96.01 | -0.09 % | 14.63 | 14.64 | -0.08 % | fall/fall |  | ok |
| SLEEP ^ -> X | 108.59 | 3.80 | 131.34 | 131.66 | -0.24 % | 29.10 | 29.11 | -0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1248.92 | 6.86 | 147.49 | 148.72 | -0.83 % | 41.71 | 41.72 | -0.03 % | fall/fall |  | ok |
| SLEEP ^ -> X | 909.69 | 28.79 | 233.41 | 234.03 | -0.27 % | 129.41 | 129.25 | +0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 18.50 | 5.30 | 119.67 | 119.78 | -0.09 % | 35.10 | 35.12 | -0.04 % | fall/fall |  | ok |
| SLEEP ^ -> X | 55.84 | 51.46 | 284.34 | 284.31 | +0.01 % | 223.61 | 223.45 | +0.07 % | fall/fall |  | ok |
| SLEEP v -> X | 605.39 | 133.46 | 1274.92 | 1273.90 | +0.08 % | 1407.62 | 1407.53 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 17.40 | 1.07 | 106.66 | 106.69 | -0.02 % | 22.26 | 22.27 | -0.04 % | rise/rise |  | ok |
| SLEEP v -> X | 691.26 | 61.99 | 766.53 | 766.72 | -0.02 % | 658.10 | 658.01 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 41.58 | 20.53 | 266.43 | 266.45 | -0.01 % | 223.21 | 223.17 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 1329.56 | 2.35 | 443.62 | 444.84 | -0.28 % | 36.60 | 36.59 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 66.52 | 0.99 | 127.97 | 128.03 | -0.05 % | 21.52 | 21.53 | -0.04 % | rise/rise |  | ok |
| SLEEP v -> X | 617.20 | 7.44 | 346.20 | 346.75 | -0.16 % | 87.13 | 87.06 | +0.08 % | rise/rise |  | ok |
| SLEEP v -> X | 58.00 | 148.60 | 1217.50 | 1217.11 | +0.03 % | 1566.36 | 1566.30 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 936.83 | 66.27 | 848.16 | 848.32 | -0.02 % | 702.89 | 702.80 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 13.31 | 17.69 | 233.12 | 233.32 | -0.09 % | 193.50 | 193.45 | +0.03 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.71 % | +0.37 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.19 % | -0.22 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.28 % | -0.20 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -0.29 % | -0.11 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 1113.76 | 6.08 | 180.31 | 181.60 | -0.71 % | 78.47 | 78.18 | +0.37 % | rise/rise |  | ok |
| A ^ -> X | 157.27 | 82.21 | 691.52 | 691.65 | -0.02 % | 869.38 | 869.32 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 137.09 | 50.99 | 457.41 | 457.68 | -0.06 % | 541.89 | 541.86 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 160.07 | 17.34 | 213.11 | 213.54 | -0.20 % | 189.03 | 188.97 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 38.48 | 1.45 | 61.15 | 61.19 | -0.07 % | 22.94 | 22.92 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 16.34 | 1.05 | 49.47 | 49.50 | -0.07 % | 18.92 | 18.91 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 167.99 | 34.63 | 342.59 | 342.90 | -0.09 % | 370.31 | 370.27 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 217.71 | 1.97 | 106.33 | 106.90 | -0.53 % | 30.16 | 30.11 | +0.16 % | rise/rise |  | ok |
| A ^ -> X | 11.33 | 1.11 | 48.11 | 48.14 | -0.06 % | 19.48 | 19.47 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 360.16 | 19.76 | 256.18 | 256.92 | -0.29 % | 214.93 | 214.93 | +0.00 % | rise/rise |  | ok |
| A v -> X | 25.57 | 1.54 | 163.96 | 164.08 | -0.07 % | 31.19 | 31.25 | -0.19 % | fall/fall |  | ok |
| A v -> X | 250.25 | 6.89 | 281.21 | 281.73 | -0.18 % | 56.62 | 56.61 | +0.01 % | fall/fall |  | ok |
| A v -> X | 234.04 | 21.26 | 335.66 | 336.20 | -0.16 % | 113.50 | 113.45 | +0.05 % | fall/fall |  | ok |
| A v -> X | 158.62 | 21.42 | 308.84 | 309.25 | -0.13 % | 114.03 | 114.02 | +0.01 % | fall/fall |  | ok |
| A v -> X | 55.30 | 1.11 | 170.87 | 170.98 | -0.07 % | 28.63 | 28.69 | -0.19 % | fall/fall |  | ok |
| A v -> X | 19.46 | 59.38 | 385.82 | 386.29 | -0.12 % | 265.44 | 265.17 | +0.10 % | fall/fall |  | ok |
| A v -> X | 14.15 | 7.51 | 198.32 | 198.69 | -0.19 % | 58.88 | 58.99 | -0.19 % | fall/fall |  | ok |
| A v -> X | 294.39 | 19.02 | 348.74 | 349.40 | -0.19 % | 105.04 | 104.94 | +0.10 % | fall/fall |  | ok |
| A v -> X | 106.13 | 10.47 | 245.88 | 246.23 | -0.14 % | 71.02 | 71.09 | -0.10 % | fall/fall |  | ok |
| A v -> X | 100.99 | 4.38 | 212.84 | 213.16 | -0.15 % | 45.38 | 45.48 | -0.22 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 27.57 | 2.51 | 174.03 | 174.27 | -0.14 % | 36.45 | 36.53 | -0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 139.08 | 12.09 | 240.99 | 241.67 | -0.28 % | 77.45 | 77.54 | -0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 136.29 | 76.24 | 460.82 | 460.96 | -0.03 % | 334.87 | 334.43 | +0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 65.23 | 11.74 | 230.80 | 231.40 | -0.26 % | 76.04 | 76.13 | -0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 68.72 | 16.64 | 251.54 | 252.00 | -0.18 % | 95.39 | 95.40 | -0.01 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 100.29 | 7.25 | 214.73 | 215.32 | -0.27 % | 57.79 | 57.91 | -0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 323.14 | 0.57 | 180.51 | 180.95 | -0.24 % | 24.96 | 24.98 | -0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 14.14 | 160.05 | 710.47 | 711.22 | -0.11 % | 685.42 | 685.25 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40.25 | 54.19 | 376.25 | 376.38 | -0.03 % | 244.46 | 244.06 | +0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 21.91 | 19.11 | 251.63 | 252.09 | -0.18 % | 105.01 | 105.02 | -0.01 % | fall/fall |  | ok |
| SLEEP_B v -> X | 858.88 | 31.84 | 563.77 | 564.90 | -0.20 % | 340.94 | 340.92 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 50.78 | 1.15 | 108.87 | 108.89 | -0.02 % | 20.11 | 20.10 | +0.04 % | rise/rise |  | ok |
| SLEEP_B v -> X | 10.67 | 0.98 | 89.92 | 89.93 | -0.01 % | 18.38 | 18.37 | +0.05 % | rise/rise |  | ok |
| SLEEP_B v -> X | 57.14 | 152.69 | 1230.61 | 1231.09 | -0.04 % | 1608.52 | 1608.41 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 162.96 | 4.96 | 187.49 | 188.03 | -0.29 % | 59.27 | 59.23 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 674.87 | 22.49 | 457.25 | 457.61 | -0.08 % | 242.88 | 242.87 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 38.99 | 41.83 | 406.78 | 406.74 | +0.01 % | 445.73 | 445.71 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1399.45 | 0.68 | 428.61 | 429.45 | -0.20 % | 18.38 | 18.41 | -0.11 % | rise/rise |  | ok |
| SLEEP_B v -> X | 63.39 | 80.51 | 703.02 | 702.78 | +0.03 % | 851.36 | 851.31 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 257.62 | 32.36 | 423.65 | 424.04 | -0.09 % | 346.40 | 346.37 | +0.01 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.79 % | -0.16 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.47 % | +0.80 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.37 % | -0.87 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.76 % | +1.08 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 332.52 | 78.29 | 451.22 | 452.01 | -0.18 % | 431.26 | 431.19 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 26.98 | 113.43 | 509.18 | 509.50 | -0.06 % | 613.62 | 613.59 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 250.81 | 1.35 | 140.47 | 141.08 | -0.43 % | 33.83 | 33.80 | +0.08 % | rise/rise |  | ok |
| A ^ -> X | 784.56 | 2.75 | 203.00 | 204.62 | -0.79 % | 51.42 | 51.50 | -0.16 % | rise/rise |  | ok |
| A ^ -> X | 15.99 | 2.28 | 77.13 | 77.13 | -0.01 % | 35.56 | 35.56 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 20.66 | 23.35 | 163.24 | 163.38 | -0.08 % | 145.45 | 145.45 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 192.39 | 34.78 | 260.21 | 260.40 | -0.07 % | 205.04 | 205.00 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 164.79 | 0.68 | 119.08 | 119.56 | -0.40 % | 28.75 | 28.75 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 272.22 | 10.65 | 182.65 | 182.90 | -0.14 % | 80.40 | 80.39 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 554.45 | 44.17 | 347.17 | 348.25 | -0.31 % | 254.77 | 254.76 | +0.01 % | rise/rise |  | ok |
| A v -> X | 196.37 | 6.28 | 192.50 | 192.74 | -0.12 % | 27.26 | 27.09 | +0.62 % | fall/fall |  | ok |
| A v -> X | 84.67 | 14.98 | 154.11 | 154.34 | -0.15 % | 35.83 | 35.87 | -0.10 % | fall/fall |  | ok |
| A v -> X | 44.99 | 1.23 | 111.68 | 111.67 | +0.01 % | 20.34 | 20.35 | -0.02 % | fall/fall |  | ok |
| A v -> X | 1134.58 | 2.82 | 468.62 | 470.72 | -0.45 % | 49.15 | 49.41 | -0.54 % | fall/fall |  | ok |
| A v -> X | 29.13 | 183.57 | 277.61 | 277.77 | -0.06 % | 204.56 | 204.29 | +0.14 % | fall/fall |  | ok |
| A v -> X | 334.18 | 0.70 | 236.36 | 237.46 | -0.47 % | 24.39 | 24.47 | -0.32 % | fall/fall |  | ok |
| A v -> X | 575.27 | 1.11 | 318.15 | 319.48 | -0.42 % | 32.45 | 32.57 | -0.36 % | fall/fall |  | ok |
| A v -> X | 20.72 | 9.00 | 116.89 | 117.07 | -0.15 % | 29.62 | 29.66 | -0.12 % | fall/fall |  | ok |
| A v -> X | 194.74 | 1.11 | 180.25 | 180.48 | -0.13 % | 20.63 | 20.46 | +0.80 % | fall/fall |  | ok |
| A v -> X | 71.26 | 11.84 | 143.78 | 143.83 | -0.03 % | 32.65 | 32.66 | -0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 803.90 | 0.90 | 33.28 | 34.09 | -2.37 % | 79.05 | 79.39 | -0.43 % | fall/fall |  | ok |
| SLEEP ^ -> X | 558.24 | 108.27 | 272.26 | 276.18 | -1.42 % | 211.99 | 213.86 | -0.87 % | fall/fall |  | ok |
| SLEEP ^ -> X | 70.21 | 0.63 | 27.72 | 27.90 | -0.65 % | 16.99 | 17.05 | -0.37 % | fall/fall |  | ok |
| SLEEP ^ -> X | 10.52 | 143.17 | 130.22 | 130.29 | -0.05 % | 158.43 | 158.41 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 48.64 | 45.32 | 65.42 | 65.45 | -0.04 % | 55.62 | 55.34 | +0.50 % | fall/fall |  | ok |
| SLEEP ^ -> X | 68.86 | 1.69 | 29.47 | 29.68 | -0.71 % | 18.16 | 18.24 | -0.42 % | fall/fall |  | ok |
| SLEEP ^ -> X | 252.23 | 3.10 | 49.37 | 49.79 | -0.85 % | 42.93 | 43.12 | -0.46 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.03 | 40.95 | 47.65 | 47.69 | -0.09 % | 50.81 | 50.81 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 83.29 | 8.67 | 43.14 | 43.35 | -0.49 % | 27.95 | 28.05 | -0.38 % | fall/fall |  | ok |
| SLEEP ^ -> X | 325.59 | 14.24 | 83.87 | 84.91 | -1.23 % | 71.73 | 72.29 | -0.78 % | fall/fall |  | ok |
| SLEEP v -> X | 89.34 | 9.69 | 111.74 | 111.77 | -0.03 % | 74.82 | 74.51 | +0.42 % | rise/rise |  | ok |
| SLEEP v -> X | 20.15 | 7.73 | 77.89 | 77.91 | -0.02 % | 63.83 | 63.83 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 451.02 | 4.32 | 184.47 | 185.01 | -0.29 % | 87.49 | 87.60 | -0.13 % | rise/rise |  | ok |
| SLEEP v -> X | 33.70 | 159.23 | 660.62 | 660.88 | -0.04 % | 851.42 | 851.40 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 512.00 | 56.78 | 450.93 | 451.86 | -0.21 % | 336.59 | 334.99 | +0.48 % | rise/rise |  | ok |
| SLEEP v -> X | 1151.81 | 36.51 | 552.69 | 556.93 | -0.76 % | 325.70 | 326.88 | -0.36 % | rise/rise |  | ok |
| SLEEP v -> X | 27.47 | 8.53 | 83.88 | 83.92 | -0.05 % | 68.05 | 68.04 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 91.79 | 1.93 | 81.03 | 81.41 | -0.47 % | 36.12 | 36.00 | +0.35 % | rise/rise |  | ok |
| SLEEP v -> X | 167.34 | 21.89 | 188.09 | 188.11 | -0.01 % | 140.30 | 139.79 | +0.36 % | rise/rise |  | ok |
| SLEEP v -> X | 69.81 | 1.72 | 72.45 | 72.54 | -0.11 % | 33.30 | 32.94 | +1.08 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.78 % | +0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.54 % | +0.45 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 30.77 | 1.59 | 73.37 | 73.37 | -0.01 % | 15.32 | 15.32 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 86.84 | 551.83 | 612.48 | 612.50 | -0.00 % | 731.32 | 731.28 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 509.44 | 30.73 | 226.28 | 228.06 | -0.78 % | 60.99 | 60.76 | +0.39 % | rise/rise |  | ok |
| A ^ -> X | 39.06 | 530.99 | 575.39 | 575.52 | -0.02 % | 703.98 | 703.95 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 218.98 | 56.78 | 197.26 | 198.22 | -0.48 % | 85.30 | 84.99 | +0.36 % | rise/rise |  | ok |
| A ^ -> X | 466.02 | 8.12 | 190.15 | 191.26 | -0.58 % | 36.06 | 36.22 | -0.44 % | rise/rise |  | ok |
| A ^ -> X | 14.51 | 20.42 | 92.79 | 92.88 | -0.09 % | 38.65 | 38.64 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 1033.78 | 96.40 | 348.04 | 349.10 | -0.30 % | 145.11 | 144.10 | +0.70 % | rise/rise |  | ok |
| A ^ -> X | 91.78 | 8.08 | 106.28 | 106.50 | -0.21 % | 23.87 | 23.81 | +0.24 % | rise/rise |  | ok |
| A ^ -> X | 950.85 | 1.66 | 216.86 | 217.43 | -0.26 % | 38.80 | 38.87 | -0.19 % | rise/rise |  | ok |
| A v -> X | 48.23 | 1.27 | 102.31 | 102.32 | -0.01 % | 15.58 | 15.59 | -0.07 % | fall/fall |  | ok |
| A v -> X | 74.86 | 8.01 | 125.19 | 125.35 | -0.13 % | 22.43 | 22.48 | -0.24 % | fall/fall |  | ok |
| A v -> X | 339.56 | 1.16 | 225.65 | 226.77 | -0.50 % | 20.52 | 20.60 | -0.40 % | fall/fall |  | ok |
| A v -> X | 38.27 | 13.59 | 115.16 | 115.34 | -0.16 % | 27.16 | 27.20 | -0.14 % | fall/fall |  | ok |
| A v -> X | 388.80 | 885.07 | 838.85 | 839.65 | -0.09 % | 755.28 | 755.23 | +0.01 % | fall/fall |  | ok |
| A v -> X | 934.60 | 24.60 | 433.22 | 434.70 | -0.34 % | 57.61 | 57.80 | -0.33 % | fall/fall |  | ok |
| A v -> X | 50.99 | 2.40 | 105.77 | 105.82 | -0.04 % | 16.95 | 16.98 | -0.16 % | fall/fall |  | ok |
| A v -> X | 42.53 | 9.41 | 112.23 | 112.39 | -0.14 % | 23.65 | 23.70 | -0.23 % | fall/fall |  | ok |
| A v -> X | 1258.63 | 126.09 | 593.82 | 597.04 | -0.54 % | 133.27 | 132.67 | +0.45 % | fall/fall |  | ok |
| A v -> X | 56.23 | 196.61 | 252.59 | 252.72 | -0.05 % | 174.68 | 174.36 | +0.18 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.67 % | -1.10 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.05 % | +0.97 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 127.12 | 85.37 | 277.29 | 277.33 | -0.02 % | 292.70 | 292.67 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 774.60 | 16.60 | 200.88 | 204.30 | -1.67 % | 186.12 | 188.18 | -1.10 % | fall/fall |  | ok |
| A ^ -> Y | 726.04 | 82.80 | 483.97 | 489.16 | -1.06 % | 369.72 | 367.54 | +0.59 % | fall/fall |  | ok |
| A ^ -> Y | 64.89 | 5.50 | 45.37 | 45.88 | -1.10 % | 28.48 | 28.30 | +0.63 % | fall/fall |  | ok |
| A ^ -> Y | 49.05 | 1.76 | 27.81 | 27.98 | -0.60 % | 15.39 | 15.47 | -0.55 % | fall/fall |  | ok |
| A ^ -> Y | 93.88 | 36.27 | 138.24 | 138.27 | -0.02 % | 127.20 | 126.56 | +0.50 % | fall/fall |  | ok |
| A ^ -> Y | 41.26 | 31.16 | 105.61 | 105.66 | -0.04 % | 109.30 | 109.29 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 67.81 | 0.65 | 24.89 | 25.07 | -0.72 % | 14.38 | 14.46 | -0.53 % | fall/fall |  | ok |
| A ^ -> Y | 26.87 | 5.83 | 33.94 | 33.95 | -0.05 % | 23.81 | 23.61 | +0.82 % | fall/fall |  | ok |
| A ^ -> Y | 30.07 | 1.39 | 21.89 | 22.04 | -0.70 % | 10.79 | 10.71 | +0.76 % | fall/fall |  | ok |
| A v -> Y | 398.68 | 0.81 | 80.94 | 81.19 | -0.31 % | 52.80 | 52.97 | -0.33 % | rise/rise |  | ok |
| A v -> Y | 521.42 | 0.65 | 90.69 | 91.14 | -0.49 % | 60.71 | 61.03 | -0.51 % | rise/rise |  | ok |
| A v -> Y | 84.70 | 1.95 | 42.91 | 43.15 | -0.55 % | 23.59 | 23.69 | -0.40 % | rise/rise |  | ok |
| A v -> Y | 150.18 | 61.53 | 228.89 | 228.90 | -0.01 % | 220.30 | 219.70 | +0.27 % | rise/rise |  | ok |
| A v -> Y | 920.86 | 62.88 | 553.53 | 559.40 | -1.05 % | 349.26 | 350.93 | -0.47 % | rise/rise |  | ok |
| A v -> Y | 596.12 | 36.52 | 345.66 | 349.33 | -1.05 % | 216.26 | 217.62 | -0.63 % | rise/rise |  | ok |
| A v -> Y | 66.54 | 4.87 | 48.78 | 49.10 | -0.64 % | 28.08 | 27.81 | +0.97 % | rise/rise |  | ok |
| A v -> Y | 272.20 | 6.60 | 115.69 | 116.61 | -0.79 % | 70.55 | 71.01 | -0.65 % | rise/rise |  | ok |
| A v -> Y | 398.48 | 6.74 | 143.56 | 144.87 | -0.90 % | 90.06 | 90.80 | -0.81 % | rise/rise |  | ok |
| A v -> Y | 828.74 | 8.65 | 236.05 | 238.01 | -0.83 % | 155.11 | 156.38 | -0.82 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -0.52 % | -0.46 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -0.44 % | -0.43 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.21 % | +0.16 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.34 % | +0.21 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 258.93 | 1.69 | 166.13 | 166.65 | -0.32 % | 35.99 | 36.04 | -0.13 % | rise/rise |  | ok |
| D ^ -> Q | 398.92 | 3.97 | 213.74 | 214.51 | -0.36 % | 60.81 | 60.82 | -0.01 % | rise/rise |  | ok |
| D ^ -> Q | 1414.65 | 1.60 | 267.25 | 268.64 | -0.52 % | 55.23 | 55.48 | -0.46 % | rise/rise |  | ok |
| D ^ -> Q | 250.17 | 1.50 | 162.18 | 162.76 | -0.35 % | 33.86 | 33.88 | -0.08 % | rise/rise |  | ok |
| D ^ -> Q | 609.59 | 128.50 | 1168.59 | 1169.04 | -0.04 % | 1355.75 | 1355.66 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 66.50 | 0.74 | 108.09 | 108.12 | -0.02 % | 23.45 | 23.47 | -0.05 % | rise/rise |  | ok |
| D ^ -> Q | 25.54 | 139.58 | 1134.56 | 1134.33 | +0.02 % | 1471.91 | 1471.85 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 27.70 | 35.48 | 368.22 | 368.08 | +0.04 % | 380.25 | 380.19 | +0.02 % | rise/rise |  | ok |
| D ^ -> Q | 66.55 | 2.33 | 125.52 | 125.59 | -0.06 % | 40.50 | 40.55 | -0.11 % | rise/rise |  | ok |
| D ^ -> Q | 72.45 | 22.27 | 282.63 | 282.62 | +0.00 % | 242.28 | 242.18 | +0.04 % | rise/rise |  | ok |
| D v -> Q | 10.46 | 4.15 | 255.86 | 256.48 | -0.24 % | 61.60 | 61.84 | -0.38 % | fall/fall |  | ok |
| D v -> Q | 359.36 | 64.95 | 618.88 | 619.17 | -0.05 % | 295.01 | 294.74 | +0.09 % | fall/fall |  | ok |
| D v -> Q | 90.38 | 1.92 | 261.70 | 261.92 | -0.08 % | 48.97 | 49.16 | -0.38 % | fall/fall |  | ok |
| D v -> Q | 159.32 | 0.89 | 269.56 | 269.66 | -0.04 % | 39.67 | 39.72 | -0.15 % | fall/fall |  | ok |
| D v -> Q | 305.44 | 18.91 | 436.63 | 437.48 | -0.19 % | 117.77 | 117.67 | +0.09 % | fall/fall |  | ok |
| D v -> Q | 1220.53 | 4.68 | 605.49 | 608.15 | -0.44 % | 78.57 | 78.91 | -0.43 % | fall/fall |  | ok |
| D v -> Q | 149.36 | 14.04 | 364.27 | 364.51 | -0.07 % | 99.63 | 99.61 | +0.02 % | fall/fall |  | ok |
| D v -> Q | 159.83 | 105.33 | 685.05 | 685.08 | -0.00 % | 458.98 | 458.69 | +0.06 % | fall/fall |  | ok |
| D v -> Q | 541.30 | 87.95 | 751.30 | 752.20 | -0.12 % | 388.46 | 387.74 | +0.18 % | fall/fall |  | ok |
| D v -> Q | 96.07 | 121.19 | 714.96 | 715.07 | -0.02 % | 524.87 | 524.23 | +0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 412.24 | 10.50 | 282.94 | 283.28 | -0.12 % | 121.61 | 121.44 | +0.14 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 166.53 | 16.60 | 306.11 | 306.39 | -0.09 % | 183.63 | 183.45 | +0.10 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 18.11 | 6.33 | 192.89 | 192.96 | -0.04 % | 80.14 | 80.10 | +0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 216.20 | 11.11 | 271.10 | 271.65 | -0.20 % | 127.69 | 127.50 | +0.16 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 235.88 | 10.20 | 266.38 | 266.96 | -0.21 % | 118.54 | 118.39 | +0.12 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 310.93 | 11.37 | 282.33 | 282.87 | -0.19 % | 130.37 | 130.16 | +0.16 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 57.74 | 50.26 | 533.34 | 533.28 | +0.01 % | 535.09 | 535.04 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 398.86 | 45.97 | 545.38 | 545.38 | +0.00 % | 490.13 | 490.08 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 30.28 | 8.07 | 210.96 | 211.03 | -0.03 % | 97.30 | 97.25 | +0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 14.67 | 0.92 | 141.50 | 141.46 | +0.03 % | 25.43 | 25.43 | -0.02 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 54.74 | 50.86 | 460.83 | 461.46 | -0.14 % | 239.60 | 239.10 | +0.21 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 685.21 | 0.58 | 276.34 | 276.83 | -0.18 % | 36.19 | 36.23 | -0.13 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 384.64 | 10.85 | 349.66 | 350.85 | -0.34 % | 87.92 | 87.91 | +0.01 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 352.85 | 30.35 | 429.73 | 431.11 | -0.32 % | 160.56 | 160.36 | +0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 323.60 | 17.98 | 378.58 | 379.86 | -0.34 % | 114.23 | 114.16 | +0.06 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 447.32 | 0.58 | 266.51 | 266.87 | -0.14 % | 36.29 | 36.34 | -0.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 170.89 | 121.53 | 714.71 | 714.80 | -0.01 % | 526.28 | 525.63 | +0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 33.29 | 143.42 | 755.58 | 755.98 | -0.05 % | 617.26 | 616.73 | +0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 110.90 | 3.30 | 267.91 | 268.26 | -0.13 % | 57.55 | 57.64 | -0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 12.81 | 10.47 | 291.62 | 292.17 | -0.19 % | 86.47 | 86.44 | +0.03 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at lab-nominal — pass

Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.69 % | -0.64 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -0.93 % | +1.11 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -2.81 % | +0.65 % | 0 | - | 0 | 0 | 0 | - | pass |
| B v -> Y | 10 | 10 | -0.75 % | -0.92 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 584.61 | 10.46 | 198.32 | 200.85 | -1.26 % | 178.91 | 180.06 | -0.64 % | fall/fall |  | ok |
| A ^ -> Y | 256.46 | 1.43 | 53.87 | 54.35 | -0.87 % | 53.18 | 53.43 | -0.48 % | fall/fall |  | ok |
| A ^ -> Y | 110.20 | 21.54 | 165.03 | 165.04 | -0.01 % | 161.48 | 160.96 | +0.32 % | fall/fall |  | ok |
| A ^ -> Y | 301.87 | 3.99 | 93.40 | 94.32 | -0.97 % | 83.04 | 83.50 | -0.55 % | fall/fall |  | ok |
| A ^ -> Y | 18.08 | 8.19 | 61.13 | 61.15 | -0.03 % | 65.42 | 65.41 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 29.57 | 28.58 | 174.45 | 174.50 | -0.03 % | 211.29 | 211.27 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 106.62 | 1.18 | 40.30 | 40.62 | -0.79 % | 29.94 | 30.05 | -0.35 % | fall/fall |  | ok |
| A ^ -> Y | 449.33 | 155.00 | 999.82 | 999.88 | -0.01 % | 1115.81 | 1115.57 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 70.46 | 11.93 | 99.33 | 99.35 | -0.02 % | 92.69 | 92.22 | +0.50 % | fall/fall |  | ok |
| A ^ -> Y | 566.19 | 1.09 | 45.62 | 46.40 | -1.69 % | 80.68 | 81.17 | -0.60 % | fall/fall |  | ok |
| A v -> Y | 62.54 | 4.45 | 73.86 | 73.84 | +0.03 % | 56.23 | 55.73 | +0.90 % | rise/rise |  | ok |
| A v -> Y | 76.30 | 55.37 | 457.58 | 457.77 | -0.04 % | 589.53 | 589.50 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 515.89 | 0.63 | 134.29 | 134.95 | -0.49 % | 78.96 | 79.47 | -0.64 % | rise/rise |  | ok |
| A v -> Y | 106.94 | 1.70 | 69.46 | 69.95 | -0.70 % | 39.26 | 39.59 | -0.82 % | rise/rise |  | ok |
| A v -> Y | 73.92 | 16.78 | 171.44 | 171.49 | -0.03 % | 184.74 | 184.73 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 217.15 | 14.36 | 219.31 | 219.32 | -0.00 % | 165.61 | 164.62 | +0.60 % | rise/rise |  | ok |
| A v -> Y | 129.19 | 0.78 | 64.70 | 64.87 | -0.26 % | 35.65 | 35.72 | -0.20 % | rise/rise |  | ok |
| A v -> Y | 13.49 | 7.36 | 74.64 | 74.70 | -0.08 % | 85.94 | 85.93 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 1371.42 | 1.89 | 307.78 | 309.09 | -0.42 % | 185.03 | 185.99 | -0.52 % | rise/rise |  | ok |
| A v -> Y | 831.82 | 32.28 | 631.61 | 637.53 | -0.93 % | 419.34 | 414.76 | +1.11 % | rise/rise |  | ok |
| B ^ -> Y | 210.39 | 0.59 | 45.18 | 45.56 | -0.84 % | 32.52 | 32.63 | -0.32 % | fall/fall |  | ok |
| B ^ -> Y | 14.00 | 2.85 | 34.22 | 34.25 | -0.09 % | 27.21 | 27.20 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 59.83 | 9.62 | 84.71 | 84.72 | -0.02 % | 75.87 | 75.69 | +0.24 % | fall/fall |  | ok |
| B ^ -> Y | 191.71 | 27.25 | 218.91 | 218.96 | -0.02 % | 204.24 | 203.72 | +0.25 % | fall/fall |  | ok |
| B ^ -> Y | 51.26 | 13.23 | 101.67 | 101.69 | -0.02 % | 101.53 | 101.52 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 241.47 | 12.84 | 151.54 | 152.61 | -0.70 % | 115.35 | 114.80 | +0.48 % | fall/fall |  | ok |
| B ^ -> Y | 1332.95 | 1.47 | 41.16 | 42.35 | -2.81 % | 138.70 | 139.28 | -0.42 % | fall/fall |  | ok |
| B ^ -> Y | 304.79 | 18.94 | 203.75 | 205.05 | -0.63 % | 161.29 | 160.24 | +0.65 % | fall/fall |  | ok |
| B ^ -> Y | 11.64 | 0.58 | 20.63 | 20.64 | -0.07 % | 10.98 | 10.98 | +0.02 % | fall/fall |  | ok |
| B ^ -> Y | 1355.19 | 2.24 | 66.79 | 67.96 | -1.72 % | 152.72 | 153.29 | -0.37 % | fall/fall |  | ok |
| B v -> Y | 11.33 | 13.34 | 125.05 | 125.16 | -0.09 % | 155.63 | 155.62 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 84.39 | 13.15 | 156.99 | 157.02 | -0.02 % | 153.73 | 153.70 | +0.02 % | rise/rise |  | ok |
| B v -> Y | 199.49 | 0.84 | 102.37 | 102.69 | -0.31 % | 50.22 | 50.34 | -0.25 % | rise/rise |  | ok |
| B v -> Y | 18.28 | 46.93 | 375.32 | 375.82 | -0.13 % | 508.19 | 508.18 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 1303.97 | 6.48 | 466.08 | 469.62 | -0.75 % | 274.09 | 276.65 | -0.92 % | rise/rise |  | ok |
| B v -> Y | 14.20 | 0.90 | 33.21 | 33.21 | -0.01 % | 24.83 | 24.82 | +0.03 % | rise/rise |  | ok |
| B v -> Y | 338.16 | 1.74 | 153.77 | 154.76 | -0.64 % | 81.03 | 81.60 | -0.70 % | rise/rise |  | ok |
| B v -> Y | 15.78 | 6.39 | 75.56 | 75.60 | -0.05 % | 82.60 | 82.59 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 108.14 | 86.82 | 710.90 | 711.21 | -0.04 % | 926.77 | 926.72 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 10.88 | 52.57 | 413.23 | 413.97 | -0.18 % | 567.38 | 567.36 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.65 % | +0.82 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -1.02 % | -0.70 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.74 % | -0.69 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.32 % | -0.32 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 54.74 | 215.84 | 2325.57 | 2325.96 | -0.02 % | 3103.92 | 3103.89 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 683.87 | 6.65 | 347.65 | 349.94 | -0.65 % | 115.65 | 114.70 | +0.82 % | rise/rise |  | ok |
| A ^ -> X | 55.94 | 0.53 | 119.48 | 119.73 | -0.21 % | 25.62 | 25.63 | -0.05 % | rise/rise |  | ok |
| A ^ -> X | 55.84 | 12.15 | 250.10 | 250.57 | -0.19 % | 187.20 | 186.97 | +0.12 % | rise/rise |  | ok |
| A ^ -> X | 58.50 | 5.15 | 177.33 | 177.82 | -0.28 % | 89.02 | 88.83 | +0.22 % | rise/rise |  | ok |
| A ^ -> X | 40.45 | 128.91 | 1435.27 | 1436.02 | -0.05 % | 1858.65 | 1858.62 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 34.98 | 32.53 | 452.13 | 452.30 | -0.04 % | 478.14 | 478.02 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 13.99 | 36.40 | 483.23 | 483.79 | -0.12 % | 533.55 | 533.48 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 105.07 | 1.74 | 152.47 | 153.01 | -0.35 % | 42.66 | 42.46 | +0.48 % | rise/rise |  | ok |
| A ^ -> X | 589.56 | 1.15 | 263.11 | 264.52 | -0.53 % | 41.26 | 41.40 | -0.34 % | rise/rise |  | ok |
| A v -> X | 212.27 | 1.26 | 250.34 | 250.61 | -0.11 % | 28.97 | 29.08 | -0.38 % | fall/fall |  | ok |
| A v -> X | 141.12 | 3.39 | 232.43 | 233.16 | -0.31 % | 43.11 | 43.35 | -0.56 % | fall/fall |  | ok |
| A v -> X | 11.02 | 1.55 | 153.24 | 153.31 | -0.04 % | 31.04 | 31.06 | -0.08 % | fall/fall |  | ok |
| A v -> X | 527.51 | 52.06 | 678.12 | 680.32 | -0.32 % | 350.28 | 349.52 | +0.22 % | fall/fall |  | ok |
| A v -> X | 248.21 | 85.70 | 705.34 | 705.58 | -0.03 % | 568.24 | 567.63 | +0.11 % | fall/fall |  | ok |
| A v -> X | 2589.45 | 7.12 | 1100.00 | 1111.33 | -1.02 % | 108.73 | 109.50 | -0.70 % | fall/fall |  | ok |
| A v -> X | 12.83 | 0.57 | 142.62 | 142.73 | -0.07 % | 23.65 | 23.71 | -0.25 % | fall/fall |  | ok |
| A v -> X | 504.96 | 1.09 | 390.29 | 393.57 | -0.83 % | 31.48 | 31.61 | -0.42 % | fall/fall |  | ok |
| A v -> X | 1921.22 | 1.32 | 865.50 | 869.70 | -0.48 % | 62.85 | 63.30 | -0.70 % | fall/fall |  | ok |
| A v -> X | 511.11 | 36.05 | 591.57 | 593.95 | -0.40 % | 247.33 | 246.65 | +0.28 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3165.37 | 131.14 | 1033.56 | 1034.46 | -0.09 % | 862.81 | 862.79 | +0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 4316.10 | 204.89 | 1391.80 | 1393.34 | -0.11 % | 1343.06 | 1343.02 | +0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3171.51 | 4.98 | 405.17 | 406.62 | -0.36 % | 54.04 | 54.08 | -0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 71.63 | 344.79 | 1879.90 | 1880.15 | -0.01 % | 2254.03 | 2254.00 | +0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 358.13 | 1.92 | 248.12 | 249.12 | -0.40 % | 32.65 | 32.83 | -0.57 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.14 | 23.19 | 284.53 | 285.10 | -0.20 % | 164.56 | 163.98 | +0.35 % | fall/fall |  | ok |
| SLEEP ^ -> X | 192.61 | 4.96 | 240.87 | 242.67 | -0.74 % | 52.11 | 52.14 | -0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3983.81 | 9.66 | 433.31 | 435.61 | -0.53 % | 82.95 | 82.95 | -0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2688.97 | 48.95 | 625.00 | 627.89 | -0.46 % | 329.24 | 328.74 | +0.15 % | fall/fall |  | ok |
| SLEEP ^ -> X | 21.45 | 0.85 | 155.64 | 156.19 | -0.35 % | 24.76 | 24.93 | -0.69 % | fall/fall |  | ok |
| SLEEP v -> X | 1622.65 | 277.35 | 3511.62 | 3514.21 | -0.07 % | 3985.17 | 3985.06 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 19.88 | 1.18 | 177.38 | 177.47 | -0.05 % | 34.75 | 34.84 | -0.27 % | rise/rise |  | ok |
| SLEEP v -> X | 1912.83 | 116.53 | 1936.75 | 1939.23 | -0.13 % | 1681.39 | 1681.38 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 58.55 | 33.39 | 533.79 | 533.84 | -0.01 % | 490.56 | 490.44 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 4305.27 | 2.88 | 1194.05 | 1196.97 | -0.24 % | 63.53 | 63.34 | +0.29 % | rise/rise |  | ok |
| SLEEP v -> X | 104.89 | 1.08 | 216.65 | 217.24 | -0.27 % | 33.45 | 33.56 | -0.32 % | rise/rise |  | ok |
| SLEEP v -> X | 1662.02 | 10.59 | 800.90 | 803.50 | -0.32 % | 166.45 | 165.99 | +0.28 % | rise/rise |  | ok |
| SLEEP v -> X | 88.49 | 313.19 | 3397.55 | 3398.35 | -0.02 % | 4498.45 | 4498.36 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 2788.79 | 125.65 | 2200.10 | 2202.74 | -0.12 % | 1812.01 | 1812.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 14.26 | 28.22 | 460.35 | 460.92 | -0.12 % | 416.56 | 416.41 | +0.04 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.19 % | +0.72 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.27 % | +0.28 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.62 % | -0.30 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | -0.49 % | +0.10 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 3456.23 | 8.43 | 553.31 | 559.97 | -1.19 % | 162.64 | 161.69 | +0.59 % | rise/rise |  | ok |
| A ^ -> X | 304.93 | 160.06 | 1804.77 | 1805.71 | -0.05 % | 2303.52 | 2303.41 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 4815.75 | 15.61 | 672.28 | 675.04 | -0.41 % | 262.32 | 260.44 | +0.72 % | rise/rise |  | ok |
| A ^ -> X | 1389.19 | 19.14 | 533.83 | 537.52 | -0.69 % | 287.98 | 287.56 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 439.45 | 2.94 | 230.10 | 231.67 | -0.68 % | 57.21 | 57.07 | +0.25 % | rise/rise |  | ok |
| A ^ -> X | 31.16 | 0.95 | 80.99 | 81.03 | -0.05 % | 25.92 | 25.92 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 22.11 | 20.39 | 280.63 | 280.83 | -0.07 % | 302.81 | 302.79 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 919.38 | 28.67 | 577.37 | 579.56 | -0.38 % | 422.90 | 422.97 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 43.10 | 0.59 | 81.41 | 81.45 | -0.04 % | 20.95 | 20.95 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 23.37 | 55.56 | 639.54 | 640.10 | -0.09 % | 806.64 | 806.60 | +0.01 % | rise/rise |  | ok |
| A v -> X | 32.04 | 1.78 | 281.91 | 282.14 | -0.08 % | 51.10 | 51.21 | -0.22 % | fall/fall |  | ok |
| A v -> X | 542.47 | 9.70 | 562.91 | 564.42 | -0.27 % | 106.62 | 106.34 | +0.27 % | fall/fall |  | ok |
| A v -> X | 499.23 | 34.69 | 689.63 | 690.94 | -0.19 % | 257.12 | 256.64 | +0.18 % | fall/fall |  | ok |
| A v -> X | 308.16 | 34.98 | 613.79 | 614.58 | -0.13 % | 258.66 | 258.34 | +0.12 % | fall/fall |  | ok |
| A v -> X | 3072.22 | 4.73 | 1234.93 | 1237.30 | -0.19 % | 116.77 | 116.99 | -0.18 % | fall/fall |  | ok |
| A v -> X | 23.48 | 0.89 | 265.24 | 265.20 | +0.02 % | 43.05 | 43.06 | -0.04 % | fall/fall |  | ok |
| A v -> X | 22.84 | 110.80 | 869.66 | 871.35 | -0.19 % | 738.30 | 737.80 | +0.07 % | fall/fall |  | ok |
| A v -> X | 15.38 | 10.70 | 354.73 | 355.62 | -0.25 % | 111.73 | 111.95 | -0.20 % | fall/fall |  | ok |
| A v -> X | 663.56 | 30.58 | 732.82 | 734.55 | -0.24 % | 233.01 | 232.37 | +0.28 % | fall/fall |  | ok |
| A v -> X | 187.22 | 15.57 | 457.07 | 457.88 | -0.18 % | 141.52 | 141.58 | -0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 35.18 | 3.10 | 303.30 | 303.72 | -0.14 % | 61.58 | 61.73 | -0.25 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 261.81 | 18.32 | 466.31 | 467.98 | -0.36 % | 158.02 | 158.08 | -0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 255.31 | 146.98 | 1108.49 | 1109.35 | -0.08 % | 972.49 | 972.01 | +0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 102.37 | 17.72 | 430.01 | 431.37 | -0.31 % | 154.40 | 154.46 | -0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 109.19 | 26.29 | 480.35 | 481.32 | -0.20 % | 206.01 | 205.81 | +0.10 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 174.52 | 10.28 | 399.52 | 400.98 | -0.36 % | 109.13 | 109.36 | -0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 744.85 | 0.58 | 376.04 | 377.69 | -0.44 % | 39.78 | 39.83 | -0.11 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 45.72 | 0.79 | 275.12 | 275.21 | -0.03 % | 41.93 | 41.97 | -0.09 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 4706.73 | 3.12 | 470.14 | 472.99 | -0.60 % | 62.73 | 62.92 | -0.30 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 1482.33 | 1.40 | 432.24 | 434.93 | -0.62 % | 48.11 | 48.16 | -0.11 % | fall/fall |  | ok |
| SLEEP_B v -> X | 2503.96 | 54.77 | 1394.82 | 1400.13 | -0.38 % | 795.01 | 794.96 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 75.03 | 1.28 | 178.46 | 178.50 | -0.02 % | 30.79 | 30.78 | +0.04 % | rise/rise |  | ok |
| SLEEP_B v -> X | 10.83 | 1.07 | 146.06 | 146.10 | -0.03 % | 27.85 | 27.84 | +0.04 % | rise/rise |  | ok |
| SLEEP_B v -> X | 86.85 | 322.30 | 3456.04 | 3458.86 | -0.08 % | 4627.36 | 4627.20 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1709.26 | 19.59 | 878.74 | 880.10 | -0.16 % | 291.39 | 291.34 | +0.02 % | rise/rise |  | ok |
| SLEEP_B v -> X | 115.75 | 126.85 | 1483.80 | 1483.24 | +0.04 % | 1827.47 | 1827.40 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 580.10 | 2.99 | 409.81 | 411.14 | -0.33 % | 54.77 | 54.71 | +0.10 % | rise/rise |  | ok |
| SLEEP_B v -> X | 1124.74 | 330.82 | 3909.96 | 3912.03 | -0.05 % | 4749.41 | 4749.19 | +0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 13.95 | 5.66 | 197.75 | 197.80 | -0.02 % | 91.99 | 91.93 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 2261.24 | 35.77 | 1153.98 | 1159.65 | -0.49 % | 522.98 | 522.93 | +0.01 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.89 % | +0.25 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.35 % | +0.38 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -2.67 % | +1.24 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | -0.75 % | +0.91 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 16.28 | 65.61 | 473.85 | 474.43 | -0.12 % | 521.80 | 521.80 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 1543.11 | 1.99 | 418.26 | 422.02 | -0.89 % | 75.97 | 76.11 | -0.19 % | rise/rise |  | ok |
| A ^ -> X | 2233.39 | 44.31 | 725.05 | 730.29 | -0.72 % | 370.40 | 369.47 | +0.25 % | rise/rise |  | ok |
| A ^ -> X | 26.91 | 216.70 | 1310.00 | 1310.67 | -0.05 % | 1640.60 | 1640.55 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 54.75 | 0.96 | 123.56 | 123.61 | -0.03 % | 41.90 | 41.90 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 45.47 | 1.37 | 122.41 | 122.44 | -0.02 % | 44.96 | 44.96 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 461.76 | 30.64 | 425.10 | 427.07 | -0.46 % | 263.07 | 263.01 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 687.11 | 24.70 | 438.84 | 440.28 | -0.33 % | 220.24 | 220.18 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 13.50 | 49.66 | 384.47 | 384.97 | -0.13 % | 403.61 | 403.59 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 211.05 | 133.67 | 927.06 | 927.52 | -0.05 % | 1025.87 | 1025.83 | +0.00 % | rise/rise |  | ok |
| A v -> X | 401.59 | 8.48 | 351.03 | 352.26 | -0.35 % | 43.27 | 43.11 | +0.38 % | fall/fall |  | ok |
| A v -> X | 141.47 | 4.05 | 212.32 | 212.44 | -0.06 % | 33.45 | 33.48 | -0.10 % | fall/fall |  | ok |
| A v -> X | 24.63 | 362.11 | 621.54 | 622.23 | -0.11 % | 602.76 | 602.59 | +0.03 % | fall/fall |  | ok |
| A v -> X | 56.21 | 2.21 | 164.70 | 164.73 | -0.02 % | 29.96 | 29.98 | -0.07 % | fall/fall |  | ok |
| A v -> X | 3609.43 | 66.07 | 1346.77 | 1351.05 | -0.32 % | 198.59 | 198.39 | +0.10 % | fall/fall |  | ok |
| A v -> X | 13.90 | 140.71 | 345.73 | 346.30 | -0.16 % | 245.68 | 245.28 | +0.16 % | fall/fall |  | ok |
| A v -> X | 22.24 | 1.38 | 145.64 | 145.65 | -0.01 % | 28.28 | 28.29 | -0.05 % | fall/fall |  | ok |
| A v -> X | 178.56 | 31.16 | 283.53 | 283.68 | -0.05 % | 76.35 | 76.34 | +0.01 % | fall/fall |  | ok |
| A v -> X | 22.18 | 7.69 | 164.36 | 164.55 | -0.12 % | 39.67 | 39.72 | -0.11 % | fall/fall |  | ok |
| A v -> X | 234.64 | 17.23 | 288.31 | 288.43 | -0.04 % | 55.26 | 55.23 | +0.07 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2306.71 | 0.96 | 122.18 | 125.53 | -2.67 % | 193.82 | 195.47 | -0.85 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1467.41 | 1.65 | 137.00 | 139.42 | -1.74 % | 147.94 | 148.88 | -0.64 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2132.09 | 7.53 | 207.75 | 212.08 | -2.04 % | 243.52 | 245.92 | -0.98 % | fall/fall |  | ok |
| SLEEP ^ -> X | 12.62 | 0.54 | 18.38 | 18.31 | +0.39 % | 11.99 | 11.88 | +0.93 % | fall/fall |  | ok |
| SLEEP ^ -> X | 2817.18 | 4.52 | 171.00 | 172.94 | -1.12 % | 268.40 | 269.54 | -0.42 % | fall/fall |  | ok |
| SLEEP ^ -> X | 894.73 | 7.33 | 167.25 | 169.72 | -1.46 % | 132.86 | 133.98 | -0.84 % | fall/fall |  | ok |
| SLEEP ^ -> X | 16.94 | 1.96 | 22.46 | 22.37 | +0.40 % | 14.52 | 14.34 | +1.24 % | fall/fall |  | ok |
| SLEEP ^ -> X | 547.82 | 3.85 | 121.08 | 122.45 | -1.12 % | 84.03 | 84.57 | -0.64 % | fall/fall |  | ok |
| SLEEP ^ -> X | 11.30 | 69.14 | 105.97 | 106.06 | -0.09 % | 123.96 | 123.93 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 81.92 | 9.55 | 60.46 | 60.65 | -0.31 % | 33.18 | 33.13 | +0.14 % | fall/fall |  | ok |
| SLEEP v -> X | 49.05 | 10.53 | 141.79 | 141.87 | -0.06 % | 112.85 | 112.85 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 192.18 | 1.33 | 140.78 | 141.49 | -0.51 % | 52.40 | 52.16 | +0.45 % | rise/rise |  | ok |
| SLEEP v -> X | 153.37 | 100.29 | 681.88 | 681.89 | -0.00 % | 778.66 | 778.61 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 85.89 | 2.71 | 111.43 | 111.51 | -0.07 % | 54.59 | 54.42 | +0.31 % | rise/rise |  | ok |
| SLEEP v -> X | 3132.21 | 119.64 | 1895.87 | 1909.78 | -0.73 % | 1176.52 | 1176.56 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 1120.24 | 369.78 | 2551.61 | 2551.83 | -0.01 % | 2774.12 | 2773.78 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 721.15 | 2.04 | 274.01 | 276.09 | -0.75 % | 109.87 | 109.93 | -0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 169.24 | 10.94 | 191.73 | 191.82 | -0.05 % | 117.99 | 116.92 | +0.91 % | rise/rise |  | ok |
| SLEEP v -> X | 38.54 | 2.95 | 93.04 | 93.03 | +0.00 % | 56.12 | 56.11 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 329.32 | 34.31 | 385.50 | 385.51 | -0.00 % | 293.59 | 292.01 | +0.54 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.05 % | +0.97 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.83 % | +0.77 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 40.32 | 1.79 | 120.00 | 120.02 | -0.01 % | 24.01 | 24.01 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 145.98 | 1133.31 | 1627.12 | 1627.30 | -0.01 % | 2042.12 | 2042.03 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 1310.04 | 46.92 | 559.17 | 565.12 | -1.05 % | 124.50 | 123.78 | +0.58 % | rise/rise |  | ok |
| A ^ -> X | 54.19 | 1086.19 | 1526.76 | 1527.66 | -0.06 % | 1957.75 | 1957.67 | +0.00 % | rise/rise |  | ok |
| A ^ -> X | 459.71 | 92.33 | 419.62 | 422.21 | -0.62 % | 182.20 | 181.45 | +0.41 % | rise/rise |  | ok |
| A ^ -> X | 1173.00 | 10.82 | 465.22 | 468.93 | -0.79 % | 69.81 | 70.24 | -0.61 % | rise/rise |  | ok |
| A ^ -> X | 15.87 | 29.89 | 161.58 | 161.79 | -0.13 % | 72.35 | 72.33 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 3151.08 | 165.50 | 991.03 | 995.06 | -0.41 % | 337.33 | 334.10 | +0.97 % | rise/rise |  | ok |
| A ^ -> X | 156.34 | 10.76 | 190.17 | 190.59 | -0.22 % | 40.54 | 40.52 | +0.04 % | rise/rise |  | ok |
| A ^ -> X | 2840.67 | 1.87 | 635.55 | 637.88 | -0.37 % | 87.89 | 88.13 | -0.28 % | rise/rise |  | ok |
| A v -> X | 70.39 | 1.39 | 154.99 | 155.01 | -0.01 % | 22.87 | 22.89 | -0.07 % | fall/fall |  | ok |
| A v -> X | 121.42 | 10.64 | 200.61 | 200.95 | -0.17 % | 37.28 | 37.37 | -0.25 % | fall/fall |  | ok |
| A v -> X | 792.07 | 1.26 | 457.98 | 461.80 | -0.83 % | 36.41 | 36.62 | -0.58 % | fall/fall |  | ok |
| A v -> X | 52.83 | 19.07 | 180.73 | 181.10 | -0.21 % | 48.85 | 48.90 | -0.11 % | fall/fall |  | ok |
| A v -> X | 936.93 | 1908.04 | 2587.76 | 2590.49 | -0.11 % | 2727.56 | 2727.38 | +0.01 % | fall/fall |  | ok |
| A v -> X | 2780.56 | 36.70 | 1032.93 | 1038.41 | -0.53 % | 128.63 | 128.93 | -0.23 % | fall/fall |  | ok |
| A v -> X | 75.42 | 2.83 | 161.41 | 161.50 | -0.06 % | 25.42 | 25.46 | -0.16 % | fall/fall |  | ok |
| A v -> X | 60.22 | 12.72 | 174.12 | 174.46 | -0.20 % | 40.17 | 40.26 | -0.23 % | fall/fall |  | ok |
| A v -> X | 4022.23 | 222.51 | 1495.72 | 1507.82 | -0.80 % | 362.42 | 359.63 | +0.77 % | fall/fall |  | ok |
| A v -> X | 85.16 | 363.18 | 576.38 | 576.58 | -0.03 % | 528.41 | 528.22 | +0.04 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.93 % | +2.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.45 % | +1.54 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 234.17 | 137.12 | 704.93 | 705.06 | -0.02 % | 787.64 | 787.58 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 2202.89 | 22.92 | 668.28 | 681.42 | -1.93 % | 487.33 | 494.01 | -1.35 % | fall/fall |  | ok |
| A ^ -> Y | 2032.92 | 132.60 | 1448.04 | 1465.28 | -1.18 % | 972.67 | 962.81 | +1.02 % | fall/fall |  | ok |
| A ^ -> Y | 101.70 | 6.86 | 86.73 | 87.32 | -0.67 % | 51.29 | 50.30 | +1.97 % | fall/fall |  | ok |
| A ^ -> Y | 71.88 | 1.98 | 50.51 | 50.89 | -0.76 % | 23.97 | 23.85 | +0.49 % | fall/fall |  | ok |
| A ^ -> Y | 160.80 | 53.83 | 316.56 | 316.64 | -0.02 % | 313.50 | 313.30 | +0.06 % | fall/fall |  | ok |
| A ^ -> Y | 58.00 | 45.61 | 237.04 | 237.14 | -0.04 % | 266.49 | 266.47 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 107.40 | 0.66 | 49.81 | 50.27 | -0.92 % | 23.14 | 23.30 | -0.68 % | fall/fall |  | ok |
| A ^ -> Y | 34.07 | 7.32 | 61.31 | 61.37 | -0.10 % | 48.43 | 48.43 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 39.18 | 1.53 | 36.17 | 36.14 | +0.07 % | 16.57 | 16.21 | +2.19 % | fall/fall |  | ok |
| A v -> Y | 966.55 | 0.84 | 164.19 | 165.24 | -0.64 % | 120.13 | 120.77 | -0.52 % | rise/rise |  | ok |
| A v -> Y | 1348.33 | 0.67 | 182.67 | 184.64 | -1.07 % | 146.30 | 147.62 | -0.89 % | rise/rise |  | ok |
| A v -> Y | 141.52 | 2.21 | 74.39 | 74.98 | -0.79 % | 36.90 | 37.10 | -0.54 % | rise/rise |  | ok |
| A v -> Y | 287.97 | 95.88 | 481.28 | 481.33 | -0.01 % | 465.05 | 464.35 | +0.15 % | rise/rise |  | ok |
| A v -> Y | 2729.95 | 98.19 | 1530.17 | 1552.26 | -1.42 % | 887.78 | 895.39 | -0.85 % | rise/rise |  | ok |
| A v -> Y | 1591.89 | 54.23 | 879.39 | 892.32 | -1.45 % | 507.53 | 512.24 | -0.92 % | rise/rise |  | ok |
| A v -> Y | 104.92 | 6.01 | 81.73 | 82.52 | -0.97 % | 43.52 | 42.86 | +1.54 % | rise/rise |  | ok |
| A v -> Y | 602.09 | 8.38 | 248.73 | 251.52 | -1.11 % | 143.41 | 144.53 | -0.78 % | rise/rise |  | ok |
| A v -> Y | 965.94 | 8.57 | 326.60 | 331.11 | -1.36 % | 199.63 | 201.58 | -0.97 % | rise/rise |  | ok |
| A v -> Y | 2395.42 | 11.25 | 595.81 | 604.38 | -1.42 % | 405.49 | 409.92 | -1.08 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -0.66 % | -0.99 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -0.80 % | -0.49 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.32 % | -0.32 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.44 % | +0.25 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 565.90 | 1.98 | 364.39 | 365.90 | -0.41 % | 63.54 | 63.82 | -0.43 % | rise/rise |  | ok |
| D ^ -> Q | 967.28 | 5.22 | 504.71 | 507.13 | -0.48 % | 112.72 | 112.78 | -0.05 % | rise/rise |  | ok |
| D ^ -> Q | 4649.61 | 1.86 | 872.22 | 878.01 | -0.66 % | 124.47 | 125.72 | -0.99 % | rise/rise |  | ok |
| D ^ -> Q | 542.26 | 1.73 | 353.78 | 355.44 | -0.47 % | 59.44 | 59.65 | -0.35 % | rise/rise |  | ok |
| D ^ -> Q | 1636.65 | 266.40 | 3309.36 | 3311.00 | -0.05 % | 3829.60 | 3829.22 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 104.85 | 0.78 | 205.78 | 205.82 | -0.02 % | 39.79 | 39.83 | -0.10 % | rise/rise |  | ok |
| D ^ -> Q | 32.00 | 292.54 | 3187.51 | 3188.00 | -0.02 % | 4203.76 | 4203.59 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 35.38 | 62.12 | 840.82 | 841.46 | -0.08 % | 903.06 | 902.96 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 104.95 | 2.85 | 241.12 | 241.36 | -0.10 % | 71.58 | 71.73 | -0.21 % | rise/rise |  | ok |
| D ^ -> Q | 116.60 | 36.68 | 607.81 | 607.76 | +0.01 % | 539.21 | 539.03 | +0.03 % | rise/rise |  | ok |
| D v -> Q | 10.58 | 5.48 | 426.49 | 427.74 | -0.29 % | 100.83 | 101.20 | -0.36 % | fall/fall |  | ok |
| D v -> Q | 849.75 | 123.10 | 1362.39 | 1363.87 | -0.11 % | 820.40 | 819.88 | +0.06 % | fall/fall |  | ok |
| D v -> Q | 153.38 | 2.29 | 439.20 | 439.73 | -0.12 % | 76.95 | 77.33 | -0.49 % | fall/fall |  | ok |
| D v -> Q | 309.85 | 0.96 | 466.16 | 466.42 | -0.06 % | 60.51 | 60.63 | -0.18 % | fall/fall |  | ok |
| D v -> Q | 694.59 | 30.47 | 843.43 | 845.66 | -0.26 % | 246.38 | 245.62 | +0.31 % | fall/fall |  | ok |
| D v -> Q | 3871.78 | 6.28 | 1412.99 | 1424.36 | -0.80 % | 155.90 | 156.49 | -0.37 % | fall/fall |  | ok |
| D v -> Q | 10.35 | 17.05 | 519.87 | 521.50 | -0.31 % | 167.92 | 167.84 | +0.05 % | fall/fall |  | ok |
| D v -> Q | 360.64 | 18.63 | 659.49 | 660.90 | -0.21 % | 177.02 | 176.94 | +0.04 % | fall/fall |  | ok |
| D v -> Q | 3146.42 | 91.57 | 1801.53 | 1805.86 | -0.24 % | 636.09 | 634.06 | +0.32 % | fall/fall |  | ok |
| D v -> Q | 2592.04 | 9.59 | 1201.27 | 1208.44 | -0.59 % | 155.03 | 155.04 | -0.01 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 1007.48 | 15.67 | 629.02 | 630.11 | -0.17 % | 243.12 | 242.60 | +0.22 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 327.35 | 26.30 | 636.86 | 637.75 | -0.14 % | 391.75 | 391.40 | +0.09 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 20.89 | 8.84 | 359.90 | 360.27 | -0.10 % | 150.91 | 150.65 | +0.17 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 452.48 | 16.69 | 561.83 | 563.48 | -0.29 % | 257.29 | 256.69 | +0.23 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 504.10 | 15.16 | 554.82 | 556.60 | -0.32 % | 236.01 | 235.55 | +0.19 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 710.11 | 17.14 | 607.15 | 608.91 | -0.29 % | 263.55 | 262.94 | +0.23 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 88.00 | 92.11 | 1241.27 | 1241.69 | -0.03 % | 1332.44 | 1332.41 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 967.11 | 83.27 | 1316.29 | 1316.93 | -0.05 % | 1205.84 | 1205.78 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 27.23 | 2.12 | 277.38 | 277.62 | -0.09 % | 60.94 | 61.13 | -0.32 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 198.90 | 0.82 | 315.10 | 315.79 | -0.22 % | 40.58 | 40.60 | -0.05 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 82.35 | 93.36 | 947.32 | 948.25 | -0.10 % | 631.46 | 630.18 | +0.20 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1892.10 | 0.59 | 630.36 | 632.26 | -0.30 % | 54.57 | 54.66 | -0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 924.53 | 16.25 | 705.90 | 709.04 | -0.44 % | 163.43 | 163.39 | +0.03 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 830.72 | 52.05 | 894.14 | 897.46 | -0.37 % | 374.63 | 373.68 | +0.25 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 746.17 | 28.79 | 758.60 | 761.84 | -0.43 % | 235.91 | 235.59 | +0.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1114.91 | 0.60 | 559.14 | 560.37 | -0.22 % | 54.71 | 54.80 | -0.17 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 338.00 | 250.11 | 1787.21 | 1787.33 | -0.01 % | 1642.51 | 1641.99 | +0.03 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 44.44 | 301.67 | 1949.25 | 1952.01 | -0.14 % | 1977.75 | 1977.43 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 197.71 | 4.23 | 474.97 | 475.87 | -0.19 % | 92.76 | 92.91 | -0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 13.59 | 15.62 | 510.01 | 511.45 | -0.28 % | 159.69 | 159.63 | +0.04 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at hot-sign-off — pass

Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -2.05 % | -0.91 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.49 % | +1.06 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -2.72 % | -0.88 % | 0 | - | 0 | 0 | 0 | - | pass |
| B v -> Y | 10 | 10 | -1.03 % | -1.05 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 1553.86 | 14.71 | 553.52 | 562.47 | -1.59 % | 437.27 | 441.26 | -0.90 % | fall/fall |  | ok |
| A ^ -> Y | 559.23 | 1.61 | 129.62 | 131.12 | -1.14 % | 107.87 | 108.57 | -0.64 % | fall/fall |  | ok |
| A ^ -> Y | 196.15 | 32.86 | 386.39 | 386.44 | -0.01 % | 401.77 | 401.64 | +0.03 % | fall/fall |  | ok |
| A ^ -> Y | 684.53 | 5.03 | 229.78 | 232.67 | -1.24 % | 177.21 | 178.54 | -0.74 % | fall/fall |  | ok |
| A ^ -> Y | 20.84 | 11.20 | 125.79 | 125.84 | -0.04 % | 144.67 | 144.66 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 38.36 | 44.99 | 432.07 | 432.32 | -0.06 % | 545.60 | 545.57 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 188.29 | 1.30 | 80.44 | 81.31 | -1.06 % | 51.99 | 52.24 | -0.48 % | fall/fall |  | ok |
| A ^ -> Y | 1121.12 | 294.96 | 3075.12 | 3075.40 | -0.01 % | 3512.16 | 3511.82 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 112.64 | 17.03 | 212.93 | 212.98 | -0.02 % | 213.82 | 213.78 | +0.02 % | fall/fall |  | ok |
| A ^ -> Y | 1493.39 | 1.18 | 136.69 | 139.56 | -2.05 % | 190.24 | 191.98 | -0.91 % | fall/fall |  | ok |
| A v -> Y | 97.15 | 5.69 | 124.16 | 124.15 | +0.01 % | 94.76 | 94.07 | +0.74 % | rise/rise |  | ok |
| A v -> Y | 124.33 | 93.88 | 1038.49 | 1039.17 | -0.07 % | 1357.34 | 1357.30 | +0.00 % | rise/rise |  | ok |
| A v -> Y | 1330.62 | 0.65 | 296.56 | 299.05 | -0.83 % | 175.65 | 177.37 | -0.97 % | rise/rise |  | ok |
| A v -> Y | 188.98 | 1.95 | 122.32 | 123.62 | -1.05 % | 62.89 | 63.34 | -0.71 % | rise/rise |  | ok |
| A v -> Y | 119.54 | 24.88 | 332.91 | 333.01 | -0.03 % | 368.97 | 368.94 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 454.95 | 20.92 | 459.10 | 459.23 | -0.03 % | 325.00 | 321.88 | +0.97 % | rise/rise |  | ok |
| A v -> Y | 238.92 | 0.82 | 116.77 | 117.26 | -0.42 % | 59.16 | 59.34 | -0.31 % | rise/rise |  | ok |
| A v -> Y | 14.50 | 9.95 | 128.82 | 128.95 | -0.10 % | 155.05 | 155.04 | +0.01 % | rise/rise |  | ok |
| A v -> Y | 4474.01 | 2.20 | 808.75 | 814.33 | -0.69 % | 498.98 | 502.99 | -0.80 % | rise/rise |  | ok |
| A v -> Y | 2406.47 | 51.52 | 1699.81 | 1725.52 | -1.49 % | 1005.91 | 995.34 | +1.06 % | rise/rise |  | ok |
| B ^ -> Y | 437.45 | 0.60 | 103.14 | 104.33 | -1.14 % | 59.41 | 59.62 | -0.36 % | fall/fall |  | ok |
| B ^ -> Y | 15.17 | 3.46 | 59.92 | 59.97 | -0.08 % | 52.77 | 52.77 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 91.96 | 13.40 | 175.50 | 175.53 | -0.01 % | 170.77 | 170.72 | +0.03 % | fall/fall |  | ok |
| B ^ -> Y | 389.81 | 42.67 | 536.45 | 536.52 | -0.01 % | 520.05 | 518.81 | +0.24 % | fall/fall |  | ok |
| B ^ -> Y | 75.91 | 19.11 | 220.92 | 220.95 | -0.02 % | 238.53 | 238.51 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 518.97 | 18.48 | 357.25 | 360.38 | -0.87 % | 261.57 | 259.46 | +0.82 % | fall/fall |  | ok |
| B ^ -> Y | 4318.89 | 1.66 | 168.22 | 172.92 | -2.72 % | 383.58 | 386.99 | -0.88 % | fall/fall |  | ok |
| B ^ -> Y | 692.76 | 28.48 | 505.33 | 509.30 | -0.78 % | 386.12 | 383.02 | +0.81 % | fall/fall |  | ok |
| B ^ -> Y | 12.07 | 0.59 | 32.25 | 32.25 | -0.03 % | 18.66 | 18.65 | +0.01 % | fall/fall |  | ok |
| B ^ -> Y | 4408.42 | 2.64 | 250.48 | 255.30 | -1.89 % | 426.12 | 429.27 | -0.73 % | fall/fall |  | ok |
| B v -> Y | 4843.52 | 0.59 | 810.22 | 811.65 | -0.18 % | 406.04 | 407.09 | -0.26 % | rise/rise |  | ok |
| B v -> Y | 335.48 | 7.82 | 275.14 | 276.10 | -0.35 % | 155.31 | 153.80 | +0.98 % | rise/rise |  | ok |
| B v -> Y | 330.55 | 23.71 | 436.74 | 436.76 | -0.01 % | 362.63 | 361.35 | +0.35 % | rise/rise |  | ok |
| B v -> Y | 17.40 | 1.09 | 47.86 | 47.89 | -0.05 % | 36.47 | 36.46 | +0.02 % | rise/rise |  | ok |
| B v -> Y | 1288.78 | 266.87 | 3395.84 | 3396.42 | -0.02 % | 3845.54 | 3845.28 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 154.98 | 4.46 | 150.80 | 150.80 | +0.00 % | 89.38 | 88.52 | +0.97 % | rise/rise |  | ok |
| B v -> Y | 15.44 | 0.96 | 45.62 | 45.63 | -0.03 % | 34.64 | 34.64 | +0.02 % | rise/rise |  | ok |
| B v -> Y | 788.04 | 2.00 | 322.56 | 325.91 | -1.03 % | 160.81 | 162.52 | -1.05 % | rise/rise |  | ok |
| B v -> Y | 17.61 | 8.50 | 125.15 | 125.26 | -0.08 % | 143.03 | 143.02 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 191.61 | 154.81 | 1702.28 | 1703.44 | -0.07 % | 2240.03 | 2239.94 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso0p_1 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -0.52 % | +0.13 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.18 % | +0.29 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -0.60 % | +0.30 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP v -> X | 10 | 10 | +1.77 % | +0.13 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 234313.92 | 18.71 | 33289484.38 | 33307830.00 | -0.06 % | 50629863.28 | 50626810.00 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 746507.72 | 2.19 | 6372865.72 | 6387903.00 | -0.24 % | 7288671.39 | 7288942.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 17960.29 | 2.18 | 5823593.26 | 5840996.00 | -0.30 % | 7280227.54 | 7280264.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 1814230.57 | 2.27 | 7199573.73 | 7197240.00 | +0.03 % | 7513187.01 | 7513654.00 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 511405.12 | 1.66 | 5322779.79 | 5350596.00 | -0.52 % | 5896555.18 | 5896796.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 59024261.63 | 1.46 | 37800601.56 | 37969750.00 | -0.45 % | 5544977.54 | 5537856.00 | +0.13 % | rise/rise |  | ok |
| A ^ -> X | 7749753.35 | 0.67 | 8408121.09 | 8442830.00 | -0.41 % | 3300421.14 | 3300613.00 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 9147761.25 | 3.76 | 14467066.41 | 14491540.00 | -0.17 % | 11401423.83 | 11401600.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 103149.39 | 16.48 | 29583976.56 | 29522410.00 | +0.21 % | 44786421.88 | 44764260.00 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 55807.77 | 19.14 | 33957351.56 | 33831910.00 | +0.37 % | 51763160.16 | 51734080.00 | +0.06 % | rise/rise |  | ok |
| A v -> X | 1948770.74 | 1.06 | 6742960.94 | 6742419.00 | +0.01 % | 908400.45 | 909348.40 | -0.10 % | fall/fall |  | ok |
| A v -> X | 1029507.76 | 2.35 | 6265110.35 | 6266960.00 | -0.03 % | 959980.47 | 961699.80 | -0.18 % | fall/fall |  | ok |
| A v -> X | 19143.69 | 14.98 | 6185071.29 | 6193768.00 | -0.14 % | 1142431.89 | 1143239.00 | -0.07 % | fall/fall |  | ok |
| A v -> X | 15505477.30 | 7.85 | 17184814.45 | 17186880.00 | -0.01 % | 1062185.18 | 1063400.00 | -0.11 % | fall/fall |  | ok |
| A v -> X | 32331066.26 | 58.60 | 30453599.61 | 30454330.00 | -0.00 % | 1678646.36 | 1673750.00 | +0.29 % | fall/fall |  | ok |
| A v -> X | 825676.64 | 0.62 | 5843788.09 | 5842440.00 | +0.02 % | 881406.37 | 882127.50 | -0.08 % | fall/fall |  | ok |
| A v -> X | 20121.47 | 14.43 | 6169646.00 | 6179097.00 | -0.15 % | 1136589.84 | 1137464.00 | -0.08 % | fall/fall |  | ok |
| A v -> X | 51885.28 | 45.37 | 6747896.97 | 6754892.00 | -0.10 % | 1497304.81 | 1495417.00 | +0.13 % | fall/fall |  | ok |
| A v -> X | 69001.01 | 14.58 | 6200698.73 | 6211943.00 | -0.18 % | 1138181.27 | 1139041.00 | -0.08 % | fall/fall |  | ok |
| A v -> X | 9020760.58 | 26.25 | 12940345.70 | 12940180.00 | +0.00 % | 1263402.10 | 1263343.00 | +0.00 % | fall/fall |  | ok |
| SLEEP ^ -> X | 436894.80 | 69.61 | 7004681.64 | 7005405.00 | -0.01 % | 1809249.39 | 1807506.00 | +0.10 % | fall/fall |  | ok |
| SLEEP ^ -> X | 60537402.06 | 90.80 | 36446660.16 | 36652590.00 | -0.56 % | 2139540.28 | 2133136.00 | +0.30 % | fall/fall |  | ok |
| SLEEP ^ -> X | 116880069.15 | 69.72 | 58325617.19 | 58432240.00 | -0.18 % | 1861532.47 | 1858019.00 | +0.19 % | fall/fall |  | ok |
| SLEEP ^ -> X | 487449.35 | 2.70 | 5632642.09 | 5635032.00 | -0.04 % | 949880.80 | 951154.60 | -0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 251767799.79 | 10.75 | 101916484.38 | 102419600.00 | -0.49 % | 1428980.96 | 1426861.00 | +0.15 % | fall/fall |  | ok |
| SLEEP ^ -> X | 119493.51 | 0.55 | 5068864.75 | 5075759.00 | -0.14 % | 856511.90 | 857016.60 | -0.06 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1674177.62 | 3.20 | 6499689.45 | 6509151.00 | -0.15 % | 962686.28 | 963915.70 | -0.13 % | fall/fall |  | ok |
| SLEEP ^ -> X | 23075208.76 | 84.78 | 19740062.50 | 19764770.00 | -0.13 % | 2038371.46 | 2032818.00 | +0.27 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1293879.00 | 60.52 | 7487363.77 | 7498237.00 | -0.15 % | 1680425.42 | 1677627.00 | +0.17 % | fall/fall |  | ok |
| SLEEP ^ -> X | 14158629.82 | 0.96 | 13351644.53 | 13432440.00 | -0.60 % | 883309.27 | 883693.40 | -0.04 % | fall/fall |  | ok |
| SLEEP v -> X | 46813187.63 | 82.83 | 175549593.75 | 175610400.00 | -0.03 % | 218792078.12 | 218774900.00 | +0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 48125.18 | 1.00 | 6970623.54 | 6979048.00 | -0.12 % | 4170046.39 | 4170603.00 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 60539981.42 | 41.08 | 116643296.88 | 116361600.00 | +0.24 % | 109283828.12 | 109283100.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 260353.28 | 14.95 | 30173160.16 | 30153790.00 | +0.06 % | 40757832.03 | 40759280.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 215132387.44 | 2.06 | 145001578.12 | 146157000.00 | -0.79 % | 6982376.47 | 6975886.00 | +0.09 % | rise/rise |  | ok |
| SLEEP v -> X | 647508.30 | 0.93 | 7249606.45 | 7264891.00 | -0.21 % | 4001887.70 | 4002301.00 | -0.01 % | rise/rise |  | ok |
| SLEEP v -> X | 48600254.82 | 5.90 | 50146289.06 | 50255790.00 | -0.22 % | 17036974.61 | 17037060.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 496434.72 | 91.38 | 158838750.00 | 156073900.00 | +1.77 % | 241529093.75 | 241205100.00 | +0.13 % | rise/rise |  | ok |
| SLEEP v -> X | 109133242.17 | 43.66 | 152046390.62 | 152043800.00 | +0.00 % | 116051195.31 | 116051500.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 28635.07 | 13.05 | 26888779.30 | 26886010.00 | +0.01 % | 35772121.09 | 35771970.00 | +0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputiso1n_1 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.02 % | +0.34 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.23 % | +0.22 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> X | 10 | 10 | -0.95 % | +0.19 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B v -> X | 10 | 10 | +1.75 % | +0.06 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 152617195.05 | 4.90 | 79955500.00 | 80780190.00 | -1.02 % | 15150223.63 | 15099560.00 | +0.34 % | rise/rise |  | ok |
| A ^ -> X | 3432580.81 | 52.83 | 90750828.13 | 91130220.00 | -0.42 % | 140098296.88 | 140099600.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 256309138.82 | 8.06 | 123751210.94 | 124133100.00 | -0.31 % | 23989900.39 | 23954100.00 | +0.15 % | rise/rise |  | ok |
| A ^ -> X | 36722101.09 | 9.50 | 38028394.53 | 38222870.00 | -0.51 % | 26465974.61 | 26459200.00 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 6076921.46 | 2.09 | 9255112.31 | 9279244.00 | -0.26 % | 7022959.96 | 7023027.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 97154.85 | 0.84 | 3129429.69 | 3133344.00 | -0.12 % | 3746709.47 | 3746923.00 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 56808.63 | 10.00 | 18280769.53 | 18274310.00 | +0.04 % | 27768453.12 | 27766070.00 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 19263748.19 | 13.17 | 35171039.06 | 35216710.00 | -0.13 % | 36075964.84 | 36077010.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 161274.98 | 0.57 | 2707647.22 | 2712979.00 | -0.20 % | 3035849.85 | 3036078.00 | -0.01 % | rise/rise |  | ok |
| A ^ -> X | 61973.65 | 22.48 | 38838289.06 | 38784730.00 | +0.14 % | 60497355.47 | 60482900.00 | +0.02 % | rise/rise |  | ok |
| A v -> X | 101443.77 | 1.39 | 10785271.48 | 10801550.00 | -0.15 % | 1678881.59 | 1680798.00 | -0.11 % | fall/fall |  | ok |
| A v -> X | 8445868.86 | 5.49 | 17394892.58 | 17411750.00 | -0.10 % | 1815196.17 | 1817965.00 | -0.15 % | fall/fall |  | ok |
| A v -> X | 7417392.68 | 15.36 | 17298654.30 | 17316000.00 | -0.10 % | 1950855.23 | 1952368.00 | -0.08 % | fall/fall |  | ok |
| A v -> X | 3489599.44 | 15.47 | 14478874.02 | 14485580.00 | -0.05 % | 1952096.68 | 1953797.00 | -0.09 % | fall/fall |  | ok |
| A v -> X | 126957489.02 | 3.07 | 100038585.94 | 100267900.00 | -0.23 % | 2326349.12 | 2321158.00 | +0.22 % | fall/fall |  | ok |
| A v -> X | 62421.65 | 1.01 | 10644472.66 | 10662040.00 | -0.16 % | 1651950.93 | 1653646.00 | -0.10 % | fall/fall |  | ok |
| A v -> X | 47337398.39 | 0.72 | 44185187.50 | 44194840.00 | -0.02 % | 1632608.03 | 1633343.00 | -0.04 % | fall/fall |  | ok |
| A v -> X | 1507010.61 | 18.14 | 13171867.19 | 13172010.00 | -0.00 % | 1982479.74 | 1983512.00 | -0.05 % | fall/fall |  | ok |
| A v -> X | 7089575.88 | 6.14 | 16486335.94 | 16502820.00 | -0.10 % | 1827578.12 | 1830152.00 | -0.14 % | fall/fall |  | ok |
| A v -> X | 2620675.95 | 5.83 | 13238699.22 | 13245450.00 | -0.05 % | 1821526.49 | 1824384.00 | -0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 117403.60 | 2.19 | 10992806.64 | 10919070.00 | +0.68 % | 1720394.90 | 1722781.00 | -0.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 2704846.27 | 9.17 | 13292457.03 | 13315210.00 | -0.17 % | 1875421.75 | 1878068.00 | -0.14 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 259502565.91 | 8.01 | 107584695.31 | 107892500.00 | -0.29 % | 2022192.87 | 2022371.00 | -0.01 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 71816491.05 | 3.66 | 43968796.88 | 44389260.00 | -0.95 % | 1784373.17 | 1784224.00 | +0.01 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 3170775.39 | 3.87 | 13077994.14 | 13101860.00 | -0.18 % | 1778111.82 | 1780886.00 | -0.16 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 5674483.82 | 5.78 | 14784156.25 | 14820130.00 | -0.24 % | 1820975.71 | 1823802.00 | -0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 1420117.69 | 20.03 | 13004339.84 | 13018410.00 | -0.11 % | 2003241.94 | 2004231.00 | -0.05 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 20286.19 | 0.72 | 10429620.12 | 10435430.00 | -0.06 % | 1626798.95 | 1627901.00 | -0.07 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 247298492.38 | 2.19 | 102892515.62 | 103452200.00 | -0.54 % | 1874769.41 | 1871173.00 | +0.19 % | fall/fall |  | ok |
| SLEEP_B ^ -> X | 40641929.95 | 1.15 | 30791111.33 | 31005140.00 | -0.69 % | 1665604.74 | 1665674.00 | -0.00 % | fall/fall |  | ok |
| SLEEP_B v -> X | 92221041.22 | 22.22 | 105529187.50 | 106050400.00 | -0.49 % | 59797156.25 | 59797690.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 383584.21 | 1.07 | 7217686.04 | 7248323.00 | -0.42 % | 4347267.58 | 4347632.00 | -0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 18629.51 | 0.92 | 6771754.88 | 6775831.00 | -0.06 % | 3957584.47 | 3957930.00 | -0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 482152.27 | 93.00 | 161433953.12 | 158664100.00 | +1.75 % | 245593937.50 | 245436700.00 | +0.06 % | rise/rise |  | ok |
| SLEEP_B v -> X | 50776398.54 | 9.68 | 57890136.72 | 57945520.00 | -0.10 % | 26930941.41 | 26931160.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 755271.78 | 43.78 | 78369117.19 | 77882820.00 | +0.62 % | 116358789.06 | 116363000.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 9379043.49 | 2.12 | 15535114.26 | 15531080.00 | +0.03 % | 7098913.09 | 7099150.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 26398993.11 | 94.98 | 180986453.12 | 180853600.00 | +0.07 % | 250657828.12 | 250629800.00 | +0.01 % | rise/rise |  | ok |
| SLEEP_B v -> X | 27650.11 | 3.55 | 11152675.78 | 11159260.00 | -0.06 % | 10854572.27 | 10854970.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B v -> X | 78635734.65 | 15.75 | 86128421.88 | 86632430.00 | -0.58 % | 42835351.56 | 42835640.00 | -0.00 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_isobufsrc_4 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — FAIL

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | +3.12 % | +0.14 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.35 % | +2.48 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP ^ -> X | 10 | 10 | -5.04 % | +2.44 % | 0 | - | 0 | 0 | 1 (1) | -0.11 % | FAIL |
| SLEEP v -> X | 10 | 10 | -0.54 % | +0.90 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 35227.95 | 20.43 | 33191378.91 | 33148300.00 | +0.13 % | 40228652.34 | 40217930.00 | +0.03 % | rise/rise |  | ok |
| A ^ -> X | 43276350.41 | 1.43 | 31518117.19 | 31705710.00 | -0.59 % | 8354756.84 | 8343218.00 | +0.14 % | rise/rise |  | ok |
| A ^ -> X | 77127604.33 | 15.16 | 64250214.84 | 64281570.00 | -0.05 % | 31382345.70 | 31375670.00 | +0.02 % | rise/rise |  | ok |
| A ^ -> X | 77252.33 | 50.71 | 71660039.06 | 71500280.00 | +0.22 % | 91113828.12 | 91041760.00 | +0.08 % | rise/rise |  | ok |
| A ^ -> X | 234403.82 | 0.82 | 8439250.00 | 8183806.00 | +3.12 % | 7300214.84 | 7296099.00 | +0.06 % | rise/rise |  | ok |
| A ^ -> X | 175342.88 | 1.08 | 8739919.92 | 8495253.00 | +2.88 % | 7729782.23 | 7725665.00 | +0.05 % | rise/rise |  | ok |
| A ^ -> X | 6566021.93 | 11.45 | 25454253.91 | 25530370.00 | -0.30 % | 25135400.39 | 25133080.00 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 12220139.04 | 9.72 | 26394486.33 | 26588680.00 | -0.73 % | 22230359.38 | 22227940.00 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 26272.72 | 16.53 | 28216941.41 | 28185450.00 | +0.11 % | 33670085.94 | 33668190.00 | +0.01 % | rise/rise |  | ok |
| A ^ -> X | 1931319.73 | 35.11 | 52810093.75 | 52767930.00 | +0.08 % | 64859378.91 | 64858670.00 | +0.00 % | rise/rise |  | ok |
| A v -> X | 5278810.81 | 4.31 | 21900958.98 | 21901090.00 | -0.00 % | 4630661.62 | 4633402.00 | -0.06 % | fall/fall |  | ok |
| A v -> X | 1033556.85 | 9.03 | 19417011.72 | 19480170.00 | -0.32 % | 4831239.26 | 4850547.00 | -0.40 % | fall/fall |  | ok |
| A v -> X | 303347.87 | 1.08 | 17541728.52 | 17557900.00 | -0.09 % | 4401135.74 | 4403199.00 | -0.05 % | fall/fall |  | ok |
| A v -> X | 158196043.12 | 2.18 | 135417187.50 | 135444900.00 | -0.02 % | 4673875.98 | 4560847.00 | +2.48 % | fall/fall |  | ok |
| A v -> X | 130595.82 | 76.26 | 21942876.95 | 22019180.00 | -0.35 % | 5750949.22 | 5760967.00 | -0.17 % | fall/fall |  | ok |
| A v -> X | 14795383.35 | 0.66 | 28121410.16 | 28110510.00 | +0.04 % | 4363903.81 | 4365388.00 | -0.03 % | fall/fall |  | ok |
| A v -> X | 42404348.36 | 0.99 | 48766160.16 | 48763480.00 | +0.01 % | 4400175.78 | 4402420.00 | -0.05 % | fall/fall |  | ok |
| A v -> X | 67459.41 | 5.86 | 18393636.72 | 18409030.00 | -0.08 % | 4711024.41 | 4716658.00 | -0.12 % | fall/fall |  | ok |
| A v -> X | 5193879.73 | 0.99 | 21083621.09 | 21081870.00 | +0.01 % | 4392477.05 | 4394732.00 | -0.05 % | fall/fall |  | ok |
| A v -> X | 739795.32 | 7.39 | 19041277.34 | 19063410.00 | -0.12 % | 4780582.52 | 4785892.00 | -0.11 % | fall/fall |  | ok |
| SLEEP ^ -> X | 40786.88 | 35.37 | 137028.98 | 137274.60 | -0.18 % | 166487.84 | 166461.10 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 86680.49 | 48.65 | 206274.37 | 206613.20 | -0.16 % | 222884.05 | 222864.70 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 718936.10 | 0.53 | 504702.67 | 505811.70 | -0.22 % | 78523.28 | 78514.71 | +0.01 % | fall/fall |  | ok |
| SLEEP ^ -> X | 110874491.63 | 2.67 | 34598148.44 | 35312700.00 | -2.02 % | 12862383.79 | 12860300.00 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 18462520.15 | 3.86 | 8575189.45 | 8794490.00 | -2.49 % | 2172959.47 | 2175010.00 | -0.09 % | fall/fall |  | ok |
| SLEEP ^ -> X | 37483.58 | 1.41 | 44095.34 | 44118.06 | -0.05 % | 22180.29 | 22040.97 | +0.63 % | fall/fall |  | ok |
| SLEEP ^ -> X | 8576226.31 | 0.55 | 4070154.54 | 4285957.00 | -5.04 % | 912704.41 | 911444.90 | +0.14 % | fall/fall | +0.02 % / -0.11 % | ok |
| SLEEP ^ -> X | 15763072.85 | 4.72 | 7560452.15 | 7833145.00 | -3.48 % | 1887012.09 | 1886685.00 | +0.02 % | fall/fall |  | ok |
| SLEEP ^ -> X | 1403537.29 | 19.98 | 1080636.35 | 1091779.00 | -1.02 % | 200221.79 | 195450.50 | +2.44 % | fall/fall |  | ok |
| SLEEP ^ -> X | 3037981.12 | 37.66 | 2276894.29 | 2300786.00 | -1.04 % | 434499.24 | 433003.70 | +0.35 % | fall/fall |  | ok |
| SLEEP v -> X | 10907688.82 | 1.94 | 17750939.45 | 17740310.00 | +0.06 % | 9183135.74 | 9178743.00 | +0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 1146864.86 | 6.24 | 16045109.38 | 16132660.00 | -0.54 % | 16386816.41 | 16383830.00 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 63913.47 | 5.14 | 14195134.77 | 14204910.00 | -0.07 % | 14553638.67 | 14550350.00 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 26458092.76 | 3.14 | 30776574.22 | 30779260.00 | -0.01 % | 11182429.69 | 11179480.00 | +0.03 % | rise/rise |  | ok |
| SLEEP v -> X | 173259.69 | 67.56 | 93185203.13 | 93214940.00 | -0.03 % | 119333585.94 | 119334400.00 | -0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 33831206.44 | 28.09 | 67853132.81 | 67888010.00 | -0.05 % | 53066230.47 | 53064500.00 | +0.00 % | rise/rise |  | ok |
| SLEEP v -> X | 162886083.95 | 19.28 | 151383328.12 | 151394100.00 | -0.01 % | 38814375.00 | 38467050.00 | +0.90 % | rise/rise |  | ok |
| SLEEP v -> X | 116581.36 | 5.59 | 14723320.31 | 14762640.00 | -0.27 % | 15310506.84 | 15307510.00 | +0.02 % | rise/rise |  | ok |
| SLEEP v -> X | 1208528.33 | 1.58 | 10175610.35 | 10212070.00 | -0.36 % | 8575616.21 | 8571356.00 | +0.05 % | rise/rise |  | ok |
| SLEEP v -> X | 195047.17 | 9.88 | 20163478.52 | 20236320.00 | -0.36 % | 22497419.92 | 22494730.00 | +0.01 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkbufkapwr_8 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> X | 10 | 10 | -1.12 % | +0.39 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> X | 10 | 10 | -0.66 % | -1.49 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> X | 145288.87 | 1.41 | 1907236.33 | 1924108.00 | -0.88 % | 1767332.15 | 1767675.00 | -0.02 % | rise/rise |  | ok |
| A ^ -> X | 1085492.48 | 274.53 | 58898332.03 | 58878110.00 | +0.03 % | 91299648.44 | 91299810.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 33504576.30 | 20.39 | 27269996.09 | 27344890.00 | -0.27 % | 8053693.36 | 8022657.00 | +0.39 % | rise/rise |  | ok |
| A ^ -> X | 230652.16 | 265.18 | 56362289.06 | 56320760.00 | +0.07 % | 88233320.31 | 88233340.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 6520453.23 | 91.71 | 25156455.08 | 25237970.00 | -0.32 % | 31365183.59 | 31365510.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 593603.27 | 0.83 | 2114074.46 | 2123737.00 | -0.45 % | 1575561.89 | 1576029.00 | -0.03 % | rise/rise |  | ok |
| A ^ -> X | 1943253.31 | 270.28 | 58636472.66 | 58639260.00 | -0.00 % | 89905750.00 | 89906020.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 14313228.09 | 10.12 | 13452631.84 | 13605190.00 | -1.12 % | 4636165.04 | 4620615.00 | +0.34 % | rise/rise |  | ok |
| A ^ -> X | 590040.37 | 241.30 | 51703949.22 | 51668590.00 | +0.07 % | 80404265.62 | 80404320.00 | -0.00 % | rise/rise |  | ok |
| A ^ -> X | 76806.34 | 0.76 | 1716680.66 | 1727162.00 | -0.61 % | 1553674.81 | 1554147.00 | -0.03 % | rise/rise |  | ok |
| A v -> X | 347146.45 | 1.15 | 15436218.75 | 15469470.00 | -0.21 % | 3493028.08 | 3508421.00 | -0.44 % | fall/fall |  | ok |
| A v -> X | 813974.16 | 6.07 | 16484417.97 | 16553220.00 | -0.42 % | 3738887.45 | 3771096.00 | -0.85 % | fall/fall |  | ok |
| A v -> X | 15260638.71 | 1.07 | 26446865.23 | 26487110.00 | -0.15 % | 3489135.25 | 3502555.00 | -0.38 % | fall/fall |  | ok |
| A v -> X | 221695.01 | 9.78 | 16479933.59 | 16517380.00 | -0.23 % | 3883538.82 | 3901475.00 | -0.46 % | fall/fall |  | ok |
| A v -> X | 19841629.95 | 420.07 | 36563343.75 | 36615400.00 | -0.14 % | 6055341.80 | 6056546.00 | -0.02 % | fall/fall |  | ok |
| A v -> X | 108630691.58 | 16.68 | 97622054.69 | 97797100.00 | -0.18 % | 4026470.46 | 4087345.00 | -1.49 % | fall/fall |  | ok |
| A v -> X | 386673.54 | 2.06 | 15595202.15 | 15672030.00 | -0.49 % | 3538123.05 | 3568318.00 | -0.85 % | fall/fall |  | ok |
| A v -> X | 54830976.06 | 3.56 | 56294003.91 | 56412040.00 | -0.21 % | 3620231.69 | 3664123.00 | -1.20 % | fall/fall |  | ok |
| A v -> X | 717414.42 | 353.00 | 21900623.05 | 22045720.00 | -0.66 % | 5805672.36 | 5811947.00 | -0.11 % | fall/fall |  | ok |
| A v -> X | 20216892.46 | 5.21 | 30735882.81 | 30841690.00 | -0.34 % | 3697770.51 | 3736778.00 | -1.04 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_clkinvkapwr_2 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.23 % | +1.18 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -1.01 % | +4.18 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 2272040.41 | 59.02 | 2475648.44 | 2475713.00 | -0.00 % | 1235071.04 | 1232993.00 | +0.17 % | fall/fall |  | ok |
| A ^ -> Y | 75487473.92 | 12.91 | 40855742.19 | 41366000.00 | -1.23 % | 9967182.62 | 9968418.00 | -0.01 % | fall/fall |  | ok |
| A ^ -> Y | 66584214.85 | 57.36 | 44007988.28 | 44499960.00 | -1.11 % | 9176334.96 | 9187361.00 | -0.12 % | fall/fall |  | ok |
| A ^ -> Y | 538930.96 | 3.57 | 474289.28 | 474289.10 | +0.00 % | 103168.28 | 101963.10 | +1.18 % | fall/fall |  | ok |
| A ^ -> Y | 102852.11 | 7.97 | 203401.58 | 203731.40 | -0.16 % | 188428.27 | 188429.30 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 8393747.11 | 2.88 | 5261079.10 | 5306735.00 | -0.86 % | 994207.21 | 994395.90 | -0.02 % | fall/fall |  | ok |
| A ^ -> Y | 6729992.43 | 5.33 | 4554716.31 | 4600827.00 | -1.00 % | 841181.76 | 841563.00 | -0.05 % | fall/fall |  | ok |
| A ^ -> Y | 23973.55 | 1.70 | 64584.92 | 64680.69 | -0.15 % | 60150.28 | 60146.36 | +0.01 % | fall/fall |  | ok |
| A ^ -> Y | 587284.24 | 1.95 | 489608.64 | 489825.90 | -0.04 % | 77792.91 | 77137.37 | +0.85 % | fall/fall |  | ok |
| A ^ -> Y | 72965.32 | 128.55 | 1709026.98 | 1712199.00 | -0.19 % | 2655638.43 | 2655676.00 | -0.00 % | fall/fall |  | ok |
| A v -> Y | 20830639.06 | 0.78 | 16778664.06 | 16842540.00 | -0.38 % | 2588597.41 | 2528870.00 | +2.36 % | rise/rise |  | ok |
| A v -> Y | 35047660.25 | 0.64 | 26320480.47 | 26587900.00 | -1.01 % | 4051906.25 | 4043844.00 | +0.20 % | rise/rise |  | ok |
| A v -> Y | 433732.40 | 7.01 | 5193881.84 | 5213147.00 | -0.37 % | 7230156.25 | 7231070.00 | -0.01 % | rise/rise |  | ok |
| A v -> Y | 118831.00 | 43.55 | 25017177.73 | 25035500.00 | -0.07 % | 39166304.69 | 39167040.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 105556016.71 | 44.44 | 104105968.75 | 104095000.00 | +0.01 % | 40160824.22 | 39951170.00 | +0.52 % | rise/rise |  | ok |
| A v -> Y | 45433544.77 | 26.83 | 49596476.56 | 49591600.00 | +0.01 % | 24553958.98 | 24554870.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 647772.15 | 4.14 | 3766216.31 | 3776415.00 | -0.27 % | 4716935.06 | 4718008.00 | -0.02 % | rise/rise |  | ok |
| A v -> Y | 9940699.08 | 5.49 | 11405461.91 | 11405240.00 | +0.00 % | 5894628.91 | 5895579.00 | -0.02 % | rise/rise |  | ok |
| A v -> Y | 20810175.31 | 5.59 | 19564025.39 | 19562400.00 | +0.01 % | 6047189.45 | 6007935.00 | +0.65 % | rise/rise |  | ok |
| A v -> Y | 86049995.73 | 7.05 | 67795476.56 | 68443970.00 | -0.95 % | 12399835.94 | 11902010.00 | +4.18 % | rise/rise |  | ok |

</details>

### sky130_fd_sc_hd__lpflow_inputisolatch_1 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| D ^ -> Q | 10 | 10 | -0.57 % | +0.41 % | 0 | - | 0 | 0 | 0 | - | pass |
| D v -> Q | 10 | 10 | -0.18 % | +2.65 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=1) | 10 | 10 | +1.14 % | +0.06 % | 0 | - | 0 | 0 | 0 | - | pass |
| SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.68 % | +0.66 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| D ^ -> Q | 9022739.89 | 1.50 | 11013611.33 | 11043430.00 | -0.27 % | 5511020.02 | 5511504.00 | -0.01 % | rise/rise |  | ok |
| D ^ -> Q | 20855221.80 | 3.26 | 21569847.66 | 21634590.00 | -0.30 % | 10105363.28 | 10104410.00 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 242623272.20 | 1.43 | 125922234.38 | 126646000.00 | -0.57 % | 7265741.70 | 7236341.00 | +0.41 % | rise/rise |  | ok |
| D ^ -> Q | 8440595.44 | 1.35 | 10351195.31 | 10386320.00 | -0.34 % | 5109169.43 | 5109659.00 | -0.01 % | rise/rise |  | ok |
| D ^ -> Q | 47445795.25 | 75.47 | 156092125.00 | 156030600.00 | +0.04 % | 199473296.88 | 199475400.00 | -0.00 % | rise/rise |  | ok |
| D ^ -> Q | 647136.25 | 0.71 | 3789844.48 | 3798633.00 | -0.23 % | 3438923.34 | 3438954.00 | -0.00 % | rise/rise |  | ok |
| D ^ -> Q | 101247.13 | 81.33 | 136375234.38 | 136162300.00 | +0.16 % | 214851140.62 | 214848500.00 | +0.00 % | rise/rise |  | ok |
| D ^ -> Q | 399553.16 | 1.45 | 4853065.92 | 4875032.00 | -0.45 % | 5364941.41 | 5365371.00 | -0.01 % | rise/rise |  | ok |
| D ^ -> Q | 21182128.10 | 3.61 | 22363931.64 | 22422640.00 | -0.26 % | 11031398.44 | 11030710.00 | +0.01 % | rise/rise |  | ok |
| D ^ -> Q | 218469.61 | 3.95 | 8864383.79 | 8911096.00 | -0.52 % | 11906819.34 | 11906790.00 | +0.00 % | rise/rise |  | ok |
| D v -> Q | 17942.09 | 3.39 | 18944562.50 | 18976850.00 | -0.17 % | 3381323.24 | 3388132.00 | -0.20 % | fall/fall |  | ok |
| D v -> Q | 17032778.39 | 40.73 | 34170273.44 | 34183180.00 | -0.04 % | 2992354.98 | 2991804.00 | +0.02 % | fall/fall |  | ok |
| D v -> Q | 35328.38 | 4.97 | 19449742.19 | 19475340.00 | -0.13 % | 3298596.92 | 3299282.00 | -0.02 % | fall/fall |  | ok |
| D v -> Q | 157192.68 | 8.98 | 20212511.72 | 20244680.00 | -0.16 % | 3073286.38 | 3060482.00 | +0.42 % | fall/fall |  | ok |
| D v -> Q | 42987.10 | 17.70 | 20947777.34 | 20963830.00 | -0.08 % | 2895567.87 | 2889802.00 | +0.20 % | fall/fall |  | ok |
| D v -> Q | 7354986.20 | 75.07 | 28050515.62 | 28077230.00 | -0.10 % | 3329927.25 | 3324332.00 | +0.17 % | fall/fall |  | ok |
| D v -> Q | 704851.55 | 8.39 | 20500658.20 | 20530090.00 | -0.14 % | 3102497.07 | 3090257.00 | +0.40 % | fall/fall |  | ok |
| D v -> Q | 4461941.95 | 9.01 | 23299156.25 | 23316860.00 | -0.08 % | 3071066.16 | 3057957.00 | +0.43 % | fall/fall |  | ok |
| D v -> Q | 131782127.22 | 32.15 | 115335812.50 | 115548400.00 | -0.18 % | 3007089.36 | 2929386.00 | +2.65 % | fall/fall |  | ok |
| D v -> Q | 97341339.39 | 5.30 | 88931140.62 | 88995800.00 | -0.07 % | 3284599.37 | 3283853.00 | +0.02 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=1) | 22225755.36 | 7.84 | 30866894.53 | 30852830.00 | +0.05 % | 22119816.41 | 22119540.00 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 3835170.39 | 11.86 | 26855201.17 | 26831470.00 | +0.09 % | 32661742.19 | 32661010.00 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 51989.49 | 4.96 | 12799978.52 | 12781200.00 | +0.15 % | 14572855.47 | 14573100.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 6360794.85 | 8.25 | 22529361.33 | 22497990.00 | +0.14 % | 23185193.36 | 23183590.00 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 7530856.80 | 7.64 | 22235628.91 | 22213030.00 | +0.10 % | 21580367.19 | 21579550.00 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 12865400.81 | 8.43 | 26708957.03 | 26673370.00 | +0.13 % | 23652742.19 | 23650620.00 | +0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 492113.19 | 32.30 | 58790687.50 | 58126450.00 | +1.14 % | 86309242.19 | 86253390.00 | +0.06 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 20849639.91 | 29.80 | 66642796.88 | 66271650.00 | +0.56 % | 79693781.25 | 79691530.00 | +0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 78681.04 | 1.59 | 7216151.37 | 7198351.00 | +0.25 % | 5733816.90 | 5734195.00 | -0.01 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=1) | 1760371.54 | 0.75 | 6993287.11 | 6995824.00 | -0.04 % | 3523865.97 | 3523961.00 | -0.00 % | rise/rise |  | ok |
| SLEEP_B ^ -> Q (D=0) | 51625429.17 | 2.95 | 44581847.66 | 44660970.00 | -0.18 % | 3402134.28 | 3403658.00 | -0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 38783840.72 | 41.11 | 41560585.94 | 41808610.00 | -0.59 % | 2996598.88 | 2995275.00 | +0.04 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 20847.76 | 22.51 | 19763658.20 | 19813390.00 | -0.25 % | 2896203.86 | 2888962.00 | +0.25 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 2891079.01 | 20.57 | 21528718.75 | 21647630.00 | -0.55 % | 2897068.85 | 2887165.00 | +0.34 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 16286789.41 | 18.80 | 29238076.17 | 29414470.00 | -0.60 % | 2897363.28 | 2888382.00 | +0.31 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 192210.91 | 12.75 | 19201703.12 | 19314070.00 | -0.58 % | 2959060.30 | 2939608.00 | +0.66 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 26039322.27 | 0.58 | 30419269.53 | 30507690.00 | -0.29 % | 2937813.23 | 2942158.00 | -0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 4031896.71 | 71.76 | 23901441.41 | 23993070.00 | -0.38 % | 3294149.41 | 3289127.00 | +0.15 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 169153.73 | 83.35 | 21612328.13 | 21729720.00 | -0.54 % | 3421045.65 | 3417006.00 | +0.12 % | fall/fall |  | ok |
| SLEEP_B ^ -> Q (D=0) | 1743920.23 | 2.76 | 18351462.89 | 18477830.00 | -0.68 % | 3402730.96 | 3406969.00 | -0.12 % | fall/fall |  | ok |

</details>

### sky130_fd_sc_hd__nand2_1 at cold-near-threshold, VDD outside the kit's 1.28..1.95 V — pass

Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | worst small abs error (ps) | failed or off the axes | edge mismatch | out of tolerance (of which interpolation only) | worst error at their grid corners | result |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| A ^ -> Y | 10 | 10 | -1.49 % | +1.76 % | 0 | - | 0 | 0 | 0 | - | pass |
| A v -> Y | 10 | 10 | -0.62 % | +4.90 % | 0 | - | 0 | 0 | 0 | - | pass |
| B ^ -> Y | 10 | 10 | -1.69 % | +1.64 % | 0 | - | 0 | 0 | 0 | - | pass |
| B v -> Y | 10 | 10 | -0.78 % | +3.57 % | 0 | - | 0 | 0 | 0 | - | pass |

<details><summary>points</summary>

| arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| A ^ -> Y | 43748452.20 | 7.78 | 22582507.81 | 22839710.00 | -1.13 % | 6165821.78 | 6170547.00 | -0.08 % | fall/fall |  | ok |
| A ^ -> Y | 8857191.07 | 1.29 | 4821310.06 | 4863088.00 | -0.86 % | 1123736.82 | 1123689.00 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 1722416.80 | 14.93 | 1746605.35 | 1745928.00 | +0.04 % | 761886.54 | 755051.00 | +0.91 % | fall/fall |  | ok |
| A ^ -> Y | 12148427.67 | 3.26 | 6895305.18 | 6953256.00 | -0.83 % | 1661077.27 | 1662854.00 | -0.11 % | fall/fall |  | ok |
| A ^ -> Y | 51804.86 | 6.24 | 306662.54 | 307007.00 | -0.11 % | 339261.90 | 339257.40 | +0.00 % | fall/fall |  | ok |
| A ^ -> Y | 134433.21 | 19.27 | 828138.12 | 829078.70 | -0.11 % | 959762.94 | 959771.40 | -0.00 % | fall/fall |  | ok |
| A ^ -> Y | 1615756.50 | 1.09 | 1123541.75 | 1133175.00 | -0.85 % | 222719.22 | 222606.70 | +0.05 % | fall/fall |  | ok |
| A ^ -> Y | 26266242.05 | 88.63 | 20929490.23 | 21030290.00 | -0.48 % | 5514589.84 | 5419218.00 | +1.76 % | fall/fall |  | ok |
| A ^ -> Y | 723885.65 | 8.76 | 850362.61 | 850161.00 | +0.02 % | 459818.36 | 459369.80 | +0.10 % | fall/fall |  | ok |
| A ^ -> Y | 41117058.90 | 1.01 | 16517166.02 | 16766530.00 | -1.49 % | 5161980.47 | 5158185.00 | +0.07 % | fall/fall |  | ok |
| A v -> Y | 574418.07 | 3.60 | 8292124.02 | 8339993.00 | -0.57 % | 11733529.30 | 11735570.00 | -0.02 % | rise/rise |  | ok |
| A v -> Y | 844638.83 | 35.00 | 60083050.78 | 60265670.00 | -0.30 % | 94081648.44 | 94083210.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 34331085.80 | 0.62 | 28260546.88 | 28436790.00 | -0.62 % | 5084231.93 | 4846557.00 | +4.90 % | rise/rise |  | ok |
| A v -> Y | 1625083.96 | 1.51 | 5593573.73 | 5602998.00 | -0.17 % | 6242892.58 | 6245270.00 | -0.04 % | rise/rise |  | ok |
| A v -> Y | 794303.43 | 11.91 | 22130146.48 | 22221160.00 | -0.41 % | 33538574.22 | 33540070.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 6415280.95 | 7.27 | 18648308.59 | 18672810.00 | -0.13 % | 21366625.00 | 21368310.00 | -0.01 % | rise/rise |  | ok |
| A v -> Y | 34777.41 | 0.68 | 3157187.26 | 3172773.00 | -0.49 % | 4087435.79 | 4089298.00 | -0.05 % | rise/rise |  | ok |
| A v -> Y | 1474549.87 | 86.15 | 144574781.25 | 144819900.00 | -0.17 % | 228195343.75 | 228197300.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 152469.33 | 51.05 | 86144414.06 | 86163790.00 | -0.02 % | 136171625.00 | 136173700.00 | -0.00 % | rise/rise |  | ok |
| A v -> Y | 17474731.90 | 1.11 | 16699794.92 | 16695720.00 | +0.02 % | 5259285.16 | 5202545.00 | +1.09 % | rise/rise |  | ok |
| B ^ -> Y | 6033828.76 | 0.58 | 3785990.23 | 3825203.00 | -1.03 % | 499452.48 | 499145.20 | +0.06 % | fall/fall |  | ok |
| B ^ -> Y | 31548.32 | 2.40 | 162910.32 | 163380.20 | -0.29 % | 156859.56 | 156854.60 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 527158.28 | 7.21 | 701790.16 | 701992.60 | -0.03 % | 385675.02 | 385667.70 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 5038721.78 | 18.46 | 4390408.20 | 4395288.00 | -0.11 % | 999188.84 | 983046.10 | +1.64 % | fall/fall |  | ok |
| B ^ -> Y | 390617.06 | 9.62 | 687605.77 | 687980.30 | -0.05 % | 500334.32 | 500333.70 | +0.00 % | fall/fall |  | ok |
| B ^ -> Y | 7881057.26 | 9.36 | 5919129.88 | 5979934.00 | -1.02 % | 1007875.24 | 999831.20 | +0.80 % | fall/fall |  | ok |
| B ^ -> Y | 216197058.96 | 1.32 | 72531781.25 | 73780870.00 | -1.69 % | 20915865.23 | 20872610.00 | +0.21 % | fall/fall |  | ok |
| B ^ -> Y | 12377508.68 | 13.29 | 9137259.77 | 9215085.00 | -0.84 % | 1581138.18 | 1583603.00 | -0.16 % | fall/fall |  | ok |
| B ^ -> Y | 22059.15 | 0.57 | 90677.19 | 90772.04 | -0.10 % | 69740.97 | 69741.04 | -0.00 % | fall/fall |  | ok |
| B ^ -> Y | 223242424.05 | 1.93 | 78315148.44 | 79448120.00 | -1.43 % | 22446275.39 | 22412110.00 | +0.15 % | fall/fall |  | ok |
| B v -> Y | 258623146.47 | 0.57 | 175051812.50 | 175366900.00 | -0.18 % | 27956429.69 | 28010790.00 | -0.19 % | rise/rise |  | ok |
| B v -> Y | 3985101.52 | 4.66 | 13297572.27 | 13307250.00 | -0.07 % | 14993021.48 | 14991100.00 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 38615.69 | 9.56 | 18597570.31 | 18597740.00 | -0.00 % | 27902962.89 | 27901720.00 | +0.00 % | rise/rise |  | ok |
| B v -> Y | 5442305.65 | 0.80 | 7918275.88 | 7918383.00 | -0.00 % | 4796425.78 | 4796654.00 | -0.00 % | rise/rise |  | ok |
| B v -> Y | 52921.57 | 30.15 | 52526300.78 | 52516410.00 | +0.02 % | 81951867.19 | 81953800.00 | -0.00 % | rise/rise |  | ok |
| B v -> Y | 207178891.86 | 5.05 | 162428781.25 | 163698500.00 | -0.78 % | 28811664.06 | 27819150.00 | +3.57 % | rise/rise |  | ok |
| B v -> Y | 440680.91 | 0.72 | 4131200.20 | 4139232.00 | -0.19 % | 4594216.80 | 4593667.00 | +0.01 % | rise/rise |  | ok |
| B v -> Y | 43941.54 | 19.91 | 35655320.31 | 35652080.00 | +0.01 % | 55068957.03 | 55071700.00 | -0.00 % | rise/rise |  | ok |
| B v -> Y | 132487.97 | 0.81 | 4077514.40 | 4093599.00 | -0.39 % | 4819185.55 | 4818423.00 | +0.02 % | rise/rise |  | ok |
| B v -> Y | 1163411.38 | 6.04 | 13504731.45 | 13538420.00 | -0.25 % | 18625708.98 | 18624610.00 | +0.01 % | rise/rise |  | ok |

</details>

## Chains

### chain at lab-nominal, slew 708.67 ps, load 1.58 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 425.21 | 440.53 | -3.48 % | ok |
| fall | fall/fall | 769.09 | 770.28 | -0.15 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 145.62 / 350.01 | 145.25 / 350.50 |
| u2/X | 208.63 / 518.81 | 209.45 / 516.98 |
| u3/X | 294.09 / 629.67 | 299.50 / 628.31 |
| u4/X | 375.87 / 725.94 | 388.68 / 724.60 |
| u5/Y | 396.01 / 746.24 | 408.67 / 744.95 |
| u6/Y | 425.21 / 769.09 | 440.53 / 770.28 |

### chain at lab-nominal, slew 1064.14 ps, load 8.34 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 484.60 | 500.01 | -3.08 % | ok |
| fall | fall/fall | 897.00 | 898.48 | -0.17 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 151.20 / 438.37 | 150.81 / 438.88 |
| u2/X | 216.43 / 609.76 | 216.83 / 607.77 |
| u3/X | 301.89 / 720.62 | 306.89 / 719.10 |
| u4/X | 383.67 / 816.88 | 396.06 / 815.40 |
| u5/Y | 403.81 / 837.19 | 416.31 / 836.19 |
| u6/Y | 484.60 / 897.00 | 500.01 / 898.48 |

### chain at lab-nominal, slew 334.03 ps, load 0.59 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 391.70 | 407.33 | -3.84 % | ok |
| fall | fall/fall | 642.54 | 643.70 | -0.18 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 123.00 / 232.70 | 122.60 / 233.24 |
| u2/X | 183.49 / 398.13 | 184.97 / 396.82 |
| u3/X | 268.95 / 508.99 | 275.02 / 508.14 |
| u4/X | 350.73 / 605.25 | 364.20 / 604.43 |
| u5/Y | 370.87 / 625.55 | 384.09 / 624.54 |
| u6/Y | 391.70 / 642.54 | 407.33 / 643.70 |

### chain at lab-nominal, slew 85.95 ps, load 0.56 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 352.38 | 367.88 | -4.21 % | ok |
| fall | fall/fall | 533.48 | 534.09 | -0.11 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 85.48 / 125.26 | 84.52 / 124.73 |
| u2/X | 144.45 / 289.26 | 145.82 / 287.44 |
| u3/X | 229.92 / 400.12 | 235.88 / 398.76 |
| u4/X | 311.69 / 496.38 | 325.05 / 495.05 |
| u5/Y | 331.84 / 516.68 | 344.93 / 515.15 |
| u6/Y | 352.38 / 533.48 | 367.88 / 534.09 |

### chain at hot-sign-off, slew 1972.78 ps, load 1.80 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 866.03 | 896.01 | -3.35 % | ok |
| fall | fall/fall | 1541.67 | 1549.27 | -0.49 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 416.32 / 869.84 | 418.90 / 874.24 |
| u2/X | 522.14 / 1164.10 | 526.13 / 1164.10 |
| u3/X | 653.09 / 1329.22 | 664.07 / 1330.60 |
| u4/X | 787.21 / 1472.52 | 811.42 / 1474.83 |
| u5/Y | 820.87 / 1502.40 | 845.63 / 1505.60 |
| u6/Y | 866.03 / 1541.67 | 896.01 / 1549.27 |

### chain at hot-sign-off, slew 3266.29 ps, load 11.44 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 1042.09 | 1069.49 | -2.56 % | ok |
| fall | fall/fall | 1946.02 | 1950.76 | -0.24 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 483.61 / 1178.82 | 484.22 / 1180.83 |
| u2/X | 597.84 / 1481.86 | 598.57 / 1478.53 |
| u3/X | 728.80 / 1646.97 | 736.52 / 1645.05 |
| u4/X | 862.93 / 1790.28 | 883.88 / 1789.29 |
| u5/Y | 896.58 / 1820.15 | 918.52 / 1820.65 |
| u6/Y | 1042.09 / 1946.02 | 1069.49 / 1950.76 |

### chain at hot-sign-off, slew 776.11 ps, load 0.60 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 717.35 | 747.12 | -3.99 % | ok |
| fall | fall/fall | 1149.47 | 1156.62 | -0.62 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 290.16 / 499.06 | 291.69 / 502.50 |
| u2/X | 387.20 / 783.49 | 391.71 / 783.88 |
| u3/X | 518.14 / 948.61 | 529.62 / 950.37 |
| u4/X | 652.27 / 1091.91 | 676.97 / 1094.59 |
| u5/Y | 685.93 / 1121.79 | 710.99 / 1125.00 |
| u6/Y | 717.35 / 1149.47 | 747.12 / 1156.62 |

### chain at hot-sign-off, slew 144.13 ps, load 0.57 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/hot-sign-off/joulescale_hot-sign-off.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 576.39 | 605.12 | -4.75 % | ok |
| fall | fall/fall | 857.75 | 862.30 | -0.53 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 153.76 / 211.70 | 153.42 / 211.12 |
| u2/X | 246.67 / 492.13 | 250.18 / 489.98 |
| u3/X | 377.62 / 657.25 | 388.09 / 656.46 |
| u4/X | 511.74 / 800.55 | 535.44 / 800.68 |
| u5/Y | 545.40 / 830.43 | 569.45 / 831.06 |
| u6/Y | 576.39 / 857.75 | 605.12 / 862.30 |

### chain at cold-near-threshold, VDD outside the kit's 1.28..1.95 V, slew 63531259.90 ps, load 1.41 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 72661312.50 | 76035180.00 | -4.44 % | ok |
| fall | fall/fall | 105812187.50 | 107233500.00 | -1.33 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 38588289.06 / 51115894.53 | 38737220.00 / 51443930.00 |
| u2/X | 44923113.28 / 62545277.34 | 45674520.00 / 62857100.00 |
| u3/X | 57676546.88 / 81308992.19 | 59286700.00 / 81648650.00 |
| u4/X | 66648429.69 / 99964328.13 | 69404900.00 / 100725200.00 |
| u5/Y | 68202039.06 / 104298320.31 | 71357630.00 / 105319600.00 |
| u6/Y | 72661312.50 / 105812187.50 | 76035180.00 / 107233500.00 |

### chain at cold-near-threshold, VDD outside the kit's 1.28..1.95 V, slew 139712870.81 ps, load 6.34 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 115401156.25 | 119011900.00 | -3.03 % | ok |
| fall | fall/fall | 157301593.75 | 159114000.00 | -1.14 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 72752078.13 / 101406570.31 | 73206400.00 / 102025700.00 |
| u2/X | 79503085.94 / 113768429.69 | 80478070.00 / 114353700.00 |
| u3/X | 92256484.38 / 132532140.63 | 94090560.00 / 133145100.00 |
| u4/X | 101228367.19 / 151187484.38 | 104209400.00 / 152222300.00 |
| u5/Y | 102781976.56 / 155521468.75 | 106163800.00 / 156828400.00 |
| u6/Y | 115401156.25 / 157301593.75 | 119011900.00 / 159114000.00 |

### chain at cold-near-threshold, VDD outside the kit's 1.28..1.95 V, slew 14782506.50 ps, load 0.58 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 45299300.78 | 48500990.00 | -6.60 % | ok |
| fall | fall/fall | 70424203.12 | 71524010.00 | -1.54 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 12769700.20 / 16006612.31 | 12713800.00 / 15998260.00 |
| u2/X | 18946123.05 / 27239726.56 | 19533800.00 / 27266770.00 |
| u3/X | 31699572.27 / 46003449.22 | 33145750.00 / 46058170.00 |
| u4/X | 40671453.12 / 64658781.25 | 43263960.00 / 65134610.00 |
| u5/Y | 42225066.41 / 68992781.25 | 45215650.00 / 69720030.00 |
| u6/Y | 45299300.78 / 70424203.12 | 48500990.00 / 71524010.00 |

### chain at cold-near-threshold, VDD outside the kit's 1.28..1.95 V, slew 1064033.77 ps, load 0.56 fF — pass

Cells: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1. Liberty: `results/cold-near-threshold/joulescale_cold-near-threshold.lib`

| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status |
|---|---|---:|---:|---:|---|
| rise | rise/rise | 36527683.59 | 39647010.00 | -7.87 % | ok |
| fall | fall/fall | 60429003.91 | 61529740.00 | -1.79 % | ok |

| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |
|---|---:|---:|
| u1/X | 4050224.61 / 6016194.34 | 3905827.00 / 6008489.00 |
| u2/X | 10220700.20 / 17247800.78 | 10726070.00 / 17277010.00 |
| u3/X | 22974154.30 / 36011523.44 | 24337750.00 / 36068780.00 |
| u4/X | 31946039.06 / 54666855.47 | 34456410.00 / 55145280.00 |
| u5/Y | 33499652.34 / 59000855.47 | 36408670.00 / 59730080.00 |
| u6/Y | 36527683.59 / 60429003.91 | 39647010.00 / 61529740.00 |

