# Voltage-temperature model (issue 22)

Regenerate with `make vt-model` (runs `joulescale vt-model --plan corners/lab-vt.plan --results results/vt --out results/vt-model --cells lpflow_clkinvkapwr_2,lpflow_isobufsrc_4,nand2_1,lpflow_inputiso1n_1,lpflow_inputiso0p_1,lpflow_clkbufkapwr_8 --jobs 6 --reuse --no-inversion --report reports/vt-model.md`). The model and its equations by number: `docs/vt-model.md`. Model files: `results/vt-model/<cell>.vtm`; every held-out point with every design's values: `results/vt-model/<cell>.heldout.csv`.

## The fit and the held-out points (fixed before the fit)

Plan `corners/lab-vt.plan`: fit VDDs 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45, 1.50, 1.55, 1.60, 1.70, 1.80, 1.90, 1.95 V at -40, 0, 25, 85, 125 C, each where the cell switches (the probe), the kit's 7 x 7 index scaled per point by the cell's own edge there. **Held out**, never simulated in the fit's sessions: 0.375, 0.625, 0.875, 1.125, 1.475, 1.825 V x -20, 50, 100 C. Checked here: 18 (VDD, T) points, 3 off-grid (slew, load) points per input edge of every arc (log-uniform on the scaled axes, fixed seed), each a direct run (`decks/direct_point.sp`: one ngspice process, `.temp`, fixed supplies, no loop).

Errors: transition (model - direct) / direct; delay (model - direct) / max(|direct|, 0.1 x input slew), with the strict (model - direct) / |direct| beside it. A delay below a tenth of its own input ramp is set by where in the ramp the cell trips: judged to 5 % of itself it would need the trip point V_M within 0.3 % of VDD (5 % x 0.1 x slew = dV_M / VDD x slew / 0.6), 3 mV at 1 V, while the kit's own mismatch moves V_M by sigma = 19-22 mV (`reports/monte-carlo.md`, clkinvkapwr_2 at 25 C). A delay at or below 10 ps is listed apart with its absolute error. A held-out point whose direct run does not switch is counted and listed, never given a value.

## Designs compared on the same held-out points

- **stage**: the simulated chain alone (document 1's device law, fitted numbers only).
- **stage+correction**: the chain plus the residual spline per arc, table and index entry over (ln VDD, -1/T).
- **stage+correction+blend**: the same, except between two slew entries where the residual moves across the interval as much as the corrected value does (the chain's shape there is not the cell's): there the corrected table at the query's (VDD, T) is interpolated over the index instead, in proportion (transitions; M3b of docs/vt-model.md).
- **interpolation**: the same splines over the measured values, no physics (a delay as a share of its own transition).

Variants tried before these, with what they measured: `docs/vt-model.md`, "Tried and dropped".

| cell | design | region | judged | worst delay | strict delay | worst transition | small (<= 10 ps) worst abs | judged against the ramp | stage alone (no fit point reaches) | tables alone (the chain does not switch) | no value |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | below-0p5v | 18 | -11.07 % | -11.07 % | +8.78 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | 0p5-1p0v | 36 | -43.32 % | -43.32 % | -48.02 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | above-1p0v | 54 | +20.58 % | +20.58 % | +28.86 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction | below-0p5v | 18 | +0.94 % | +0.94 % | -2.36 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction | 0p5-1p0v | 36 | +1.12 % | +1.12 % | +2.56 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction | above-1p0v | 54 | +0.51 % | +0.51 % | +3.64 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend (kept) | below-0p5v | 18 | +0.94 % | +0.94 % | -2.16 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend (kept) | 0p5-1p0v | 36 | +1.12 % | +1.12 % | +2.98 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend (kept) | above-1p0v | 54 | +0.51 % | +0.51 % | +3.72 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | below-0p5v | 18 | +3.27 % | +3.27 % | -5.10 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | 0p5-1p0v | 36 | -7.00 % | -7.00 % | +2.95 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | above-1p0v | 54 | -5.26 % | -5.26 % | +3.96 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | below-0p5v | 36 | -51.55 % | -51.55 % | -62.96 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | 0p5-1p0v | 72 | -41.46 % | -41.46 % | +81.89 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | above-1p0v | 108 | -40.73 % | -82.58 % | +66.52 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | below-0p5v | 36 | +2.25 % | +2.25 % | -14.01 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | 0p5-1p0v | 72 | +2.05 % | +2.05 % | -8.86 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | above-1p0v | 108 | -1.19 % | -1.19 % | +2.37 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | below-0p5v | 36 | +2.25 % | +2.25 % | -13.89 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | 0p5-1p0v | 72 | +2.05 % | +2.05 % | -4.12 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | above-1p0v | 108 | -1.19 % | -1.19 % | -2.09 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | below-0p5v | 36 | -10.66 % | -10.66 % | +12.59 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | 0p5-1p0v | 72 | -6.18 % | -6.18 % | -8.89 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | above-1p0v | 108 | -3.50 % | -3.50 % | -3.21 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | below-0p5v | 36 | -34.24 % | -34.24 % | -37.23 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | 0p5-1p0v | 72 | -41.37 % | -41.37 % | +49.52 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | above-1p0v | 108 | +27.05 % | +27.05 % | +40.65 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | below-0p5v | 36 | +4.41 % | +4.41 % | -5.32 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | 0p5-1p0v | 72 | +1.03 % | +1.03 % | -4.62 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | above-1p0v | 108 | +0.88 % | +0.88 % | -1.35 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | below-0p5v | 36 | +4.41 % | +4.41 % | -5.34 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | 0p5-1p0v | 72 | +1.03 % | +1.03 % | -4.47 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | above-1p0v | 108 | +0.88 % | +0.88 % | -1.00 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | below-0p5v | 36 | -16.17 % | -16.17 % | +13.42 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | 0p5-1p0v | 72 | -6.79 % | -6.79 % | -3.42 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | above-1p0v | 108 | -2.11 % | -2.11 % | +2.43 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | below-0p5v | 33 | -67.36 % | -67.36 % | +898.79 % | - | 0 | 0 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | 0p5-1p0v | 72 | -87.28 % | -87.28 % | +396.18 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | above-1p0v | 108 | +82.68 % | +82.68 % | +990.44 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | below-0p5v | 33 | +9.50 % | +9.50 % | +21.78 % | - | 0 | 0 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | 0p5-1p0v | 72 | -2.24 % | -2.24 % | +3.66 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | above-1p0v | 108 | +1.82 % | +1.82 % | +4.15 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | below-0p5v | 36 | +9.50 % | +9.50 % | +23.94 % | - | 0 | 0 | 3 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | 0p5-1p0v | 72 | -2.24 % | -2.24 % | -2.69 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | above-1p0v | 108 | +1.82 % | +1.82 % | +1.57 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | below-0p5v | 36 | +7.19 % | +7.19 % | +20.10 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | 0p5-1p0v | 72 | -1.70 % | -1.70 % | -1.83 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | above-1p0v | 108 | -1.30 % | -1.30 % | +2.27 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | below-0p5v | 36 | -77.00 % | -77.00 % | +914.40 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | 0p5-1p0v | 72 | -87.01 % | -87.01 % | +655.74 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | above-1p0v | 108 | -56.17 % | -56.17 % | +1359.29 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | below-0p5v | 36 | -11.69 % | -11.69 % | -10.70 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | 0p5-1p0v | 72 | -2.38 % | -2.38 % | +17.20 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | above-1p0v | 108 | -0.99 % | -0.99 % | +8.46 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend (kept) | below-0p5v | 36 | -11.69 % | -11.69 % | -10.57 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend (kept) | 0p5-1p0v | 72 | -2.38 % | -2.38 % | +13.06 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend (kept) | above-1p0v | 108 | -0.99 % | -0.99 % | +2.40 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation | below-0p5v | 36 | +22.26 % | +22.26 % | -10.60 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation | 0p5-1p0v | 72 | -2.81 % | -2.81 % | +7.42 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation | above-1p0v | 108 | -2.47 % | -2.47 % | +4.93 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | below-0p5v | 18 | -31.25 % | -31.25 % | -47.73 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | 0p5-1p0v | 36 | +47.19 % | +47.19 % | -56.08 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | above-1p0v | 54 | -19.81 % | -19.81 % | +40.04 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction | below-0p5v | 18 | -4.78 % | -4.78 % | +4.72 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction | 0p5-1p0v | 36 | +2.00 % | +2.00 % | +3.04 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction | above-1p0v | 54 | -0.20 % | -0.20 % | +1.51 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend (kept) | below-0p5v | 18 | -4.78 % | -4.78 % | +4.75 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend (kept) | 0p5-1p0v | 36 | +2.00 % | +2.00 % | +2.94 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend (kept) | above-1p0v | 54 | -0.20 % | -0.20 % | +1.64 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | below-0p5v | 18 | -10.91 % | -10.91 % | +7.99 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | 0p5-1p0v | 36 | +3.22 % | +3.22 % | -4.23 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | above-1p0v | 54 | +1.72 % | +1.72 % | +2.23 % | - | 0 | 0 | 0 | 0 |

Kept: **stage+correction+blend** (the fewest cell and region pairs over 5 %, then the smallest worst error; one design for every cell).

## Figures (kept design)

- Figure `vt-model-lab-cells`: 6 cells (target >= 7 cells)
- Figure `vt-heldout-lpflow-clkinvkapwr-2-below-0p5v`: 2.16 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v`: 2.98 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkinvkapwr-2-above-1p0v`: 3.72 % (target <= 5 %)
- Figure `vt-heldout-lpflow-isobufsrc-4-below-0p5v`: 13.9 % (target <= 5 %)
- Figure `vt-heldout-lpflow-isobufsrc-4-0p5-1p0v`: 4.12 % (target <= 5 %)
- Figure `vt-heldout-lpflow-isobufsrc-4-above-1p0v`: 2.09 % (target <= 5 %)
- Figure `vt-heldout-nand2-1-below-0p5v`: 5.34 % (target <= 5 %)
- Figure `vt-heldout-nand2-1-0p5-1p0v`: 4.47 % (target <= 5 %)
- Figure `vt-heldout-nand2-1-above-1p0v`: 0.999 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso1n-1-below-0p5v`: 23.9 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso1n-1-0p5-1p0v`: 2.69 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso1n-1-above-1p0v`: 1.82 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso0p-1-below-0p5v`: 11.7 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso0p-1-0p5-1p0v`: 13.1 % (target <= 5 %)
- Figure `vt-heldout-lpflow-inputiso0p-1-above-1p0v`: 2.4 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkbufkapwr-8-below-0p5v`: 4.78 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkbufkapwr-8-0p5-1p0v`: 2.94 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkbufkapwr-8-above-1p0v`: 1.64 % (target <= 5 %)
- Figure `vt-inversion-lab-cells`: 0 cells (target >= 7 cells)

Lab cells without a model in this run: lpflow_inputisolatch_1.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2

Held out: 108 direct runs (2 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay +0.94 % at A v -> Y at 0.375 V -20 C, slew 0.002116 s, load 4.751e-14 F; worst transition -2.16 % at A v -> Y at 0.375 V -20 C, slew 0.001482 s, load 1.987e-15 F
- 0p5-1p0v: worst delay +1.12 % at A v -> Y at 0.875 V -20 C, slew 2.212e-08 s, load 1.75e-13 F; worst transition +2.98 % at A v -> Y at 0.625 V -20 C, slew 4.545e-06 s, load 1.029e-14 F
- above-1p0v: worst delay +0.51 % at A ^ -> Y at 1.825 V 50 C, slew 1.416e-11 s, load 5.457e-15 F; worst transition +3.72 % at A v -> Y at 1.825 V 100 C, slew 2.031e-11 s, load 5.426e-16 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.156 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.096 | 0.7199 | -0.467 | 1.3 | 1.836 | 0.04509 | 0 | 0.5189 | 0 | 83.8 |
| nfet_01v8 | cell tables | 6.096 | 0.7245 | -0.3987 | 1.312 | 1.832 | 0.05283 | 0 | 0.3929 | 0.313 | 84.7 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.6857 | -1.76 | 2.16 | 2.934 | 0.04373 | 0.281 | 0.2562 | 0.5679 | 87.1 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->Y rise | 1 | 0.965 | 3.94 | 0.645 | 0.614 | 16.6 | - | - | - | - |
| A->Y fall | 1 | 0.922 | 3.48 | 0.372 | 0.86 | 3.1 | - | - | - | - |

Stage fit: 5376 residuals (delay / transition, the sampled index entries), rms 0.176, worst 3.000, 24 iterations; 26 fitted numbers. Tables complete at 632 of 640 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 0 s.

## sky130_fd_sc_hd__lpflow_isobufsrc_4

Held out: 216 direct runs (5 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay +2.25 % at SLEEP ^ -> X at 0.375 V -20 C, slew 0.002115 s, load 1.271e-15 F; worst transition -13.89 % at SLEEP v -> X at 0.375 V -20 C, slew 0.007099 s, load 6.096e-16 F
- 0p5-1p0v: worst delay +2.05 % at A v -> X at 0.875 V -20 C, slew 2.166e-08 s, load 7.109e-14 F; worst transition -4.12 % at A v -> X at 0.875 V -20 C, slew 1.056e-07 s, load 2.706e-15 F
- above-1p0v: worst delay -1.19 % at SLEEP v -> X at 1.825 V -20 C, slew 1.008e-10 s, load 1.488e-15 F; worst transition -2.09 % at SLEEP ^ -> X at 1.475 V 50 C, slew 1.633e-11 s, load 1.746e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.5177 | -0.2507 | 1.624 | 2.203 | 0.05631 | 0 | 0.3632 | 2.396 | 87.2 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.9083 | -1.653 | 2.351 | 2.73 | 0.07775 | 0 | 0.2539 | 2.74 | 101.9 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 0.988 | 8.47 | 2.75 | 0.953 | -73.4 | 2.56 | 10.6 | 211.0 | 9.9 |
| A->X fall | 2 | 7.09 | 1.36 | 7.02 | 0.0001 | 221.0 | 0.739 | 5.68 | -97.0 | 9.9 |
| SLEEP->X rise | 1 | 0.272 | 9.05 | 0.001 | 3.96 | -70.0 | - | - | - | - |
| SLEEP->X fall | 1 | 6.95 | 48.8 | 3.16 | 2.2 | 213.1 | - | - | - | - |

Stage fit: 10496 residuals (delay / transition, the sampled index entries), rms 0.264, worst 1.767, 24 iterations; 42 fitted numbers. Tables complete at 1248 of 1280 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 1 s.

## sky130_fd_sc_hd__nand2_1

Held out: 216 direct runs (3 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay +4.41 % at A v -> Y at 0.375 V -20 C, slew 0.000131 s, load 1.018e-15 F; worst transition -5.34 % at B ^ -> Y at 0.375 V -20 C, slew 0.00167 s, load 4.615e-15 F
- 0p5-1p0v: worst delay +1.03 % at B v -> Y at 0.875 V -20 C, slew 1.347e-09 s, load 5.747e-14 F; worst transition -4.47 % at B v -> Y at 0.625 V -20 C, slew 1.258e-06 s, load 1.208e-15 F
- above-1p0v: worst delay +0.88 % at B ^ -> Y at 1.825 V 50 C, slew 3.629e-10 s, load 2.108e-14 F; worst transition -1.00 % at A ^ -> Y at 1.475 V -20 C, slew 2.496e-11 s, load 1.8e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.6482 | -0.2595 | 1.591 | 2.079 | 0.07247 | 0 | 0.4974 | 1.274 | 90.5 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.7948 | -1.578 | 2.266 | 2.794 | 0.06742 | 9.333e-06 | 0.1302 | 2.371 | 96.0 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->Y rise | 1 | 0.483 | 3.94 | 0.469 | 0.377 | 2.0 | - | - | - | - |
| A->Y fall | 1 | 0.673 | 1.77 | 0.376 | 0.278 | 104.8 | - | - | - | - |
| B->Y rise | 1 | 0.721 | 3.83 | 0.421 | 0.785 | -1.0 | - | - | - | - |
| B->Y fall | 1 | 0.734 | 1.19 | 0.001 | 0.833 | 112.3 | - | - | - | - |

Stage fit: 10496 residuals (delay / transition, the sampled index entries), rms 0.161, worst 0.711, 13 iterations; 36 fitted numbers. Tables complete at 1248 of 1280 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 1 s.

## sky130_fd_sc_hd__lpflow_inputiso1n_1

Held out: 216 direct runs (6 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay +9.50 % at SLEEP_B v -> X at 0.375 V -20 C, slew 0.0001802 s, load 1.849e-15 F; worst transition +23.94 % at A v -> X at 0.375 V -20 C, slew 0.007649 s, load 1.098e-14 F
- 0p5-1p0v: worst delay -2.24 % at SLEEP_B ^ -> X at 0.875 V -20 C, slew 1.72e-08 s, load 1.238e-13 F; worst transition -2.69 % at SLEEP_B ^ -> X at 0.875 V -20 C, slew 1.72e-08 s, load 1.238e-13 F
- above-1p0v: worst delay +1.82 % at SLEEP_B ^ -> X at 1.125 V -20 C, slew 4.894e-10 s, load 2.521e-15 F; worst transition +1.57 % at A v -> X at 1.125 V 100 C, slew 1.504e-09 s, load 1.56e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.7372 | -0.5231 | 1.383 | 1.802 | 0.08694 | 0.0171 | 0.121 | 0.9079 | 90.8 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.6809 | -1.695 | 2.236 | 2.942 | 0.06023 | 0.07749 | 0.5799 | 0 | 89.9 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 15.3 | 1.12 | 0.511 | 0.0001 | 28.7 | 0.436 | 0.641 | 22.9 | 2.48 |
| A->X fall | 2 | 0.846 | 0.001 | 0.528 | 2.39 | 20.2 | 0.015 | 0.233 | -20.8 | 2.48 |
| SLEEP_B->X rise | 1 | 0.921 | 1.12 | 0.001 | 4.07 | 6.8 | - | - | - | - |
| SLEEP_B->X fall | 1 | 0.903 | 0.95 | 0.001 | 14.3 | 3.2 | - | - | - | - |

Stage fit: 10752 residuals (delay / transition, the sampled index entries), rms 1.201, worst 7.868, 23 iterations; 42 fitted numbers. Tables complete at 1264 of 1280 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 2 s.

## sky130_fd_sc_hd__lpflow_inputiso0p_1

Held out: 216 direct runs (5 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay -11.69 % at SLEEP ^ -> X at 0.375 V -20 C, slew 0.0002583 s, load 1.211e-13 F; worst transition -10.57 % at SLEEP ^ -> X at 0.375 V -20 C, slew 0.0001069 s, load 2.578e-14 F
- 0p5-1p0v: worst delay -2.38 % at SLEEP ^ -> X at 0.875 V -20 C, slew 7.757e-09 s, load 1.138e-13 F; worst transition +13.06 % at A v -> X at 0.875 V -20 C, slew 1.12e-07 s, load 7.535e-15 F
- above-1p0v: worst delay -0.99 % at SLEEP ^ -> X at 1.125 V 50 C, slew 6.219e-10 s, load 2.772e-14 F; worst transition +2.40 % at SLEEP ^ -> X at 1.475 V -20 C, slew 1.412e-10 s, load 1.105e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.6422 | -0.4286 | 1.524 | 1.912 | 0.1227 | 0 | 0.07771 | 2.396 | 94.3 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.7149 | -1.336 | 2.149 | 2.564 | 0.01783 | 0 | 0.3128 | 2.081 | 99.2 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 1.32 | 4.24 | 0.449 | 0.324 | 100.0 | 0.55 | 0.715 | 155.7 | 2.48 |
| A->X fall | 2 | 1.72 | 29.5 | 0.424 | 0.0001 | 159.3 | 0.106 | 1.1 | 40.9 | 2.48 |
| SLEEP->X rise | 1 | 0.3 | 4.28 | 0.001 | 4.33 | 71.3 | - | - | - | - |
| SLEEP->X fall | 1 | 3.08 | 2.5 | 0.001 | 18.9 | 150.2 | - | - | - | - |

Stage fit: 10624 residuals (delay / transition, the sampled index entries), rms 0.994, worst 6.451, 22 iterations; 42 fitted numbers. Tables complete at 1256 of 1280 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 2 s.

## sky130_fd_sc_hd__lpflow_clkbufkapwr_8

Held out: 108 direct runs (4 s); 0 did not switch (no value, not judged), 0 failed.

- below-0p5v: worst delay -4.78 % at A v -> X at 0.375 V -20 C, slew 0.001222 s, load 6.022e-13 F; worst transition +4.75 % at A ^ -> X at 0.375 V -20 C, slew 0.03169 s, load 3.303e-14 F
- 0p5-1p0v: worst delay +2.00 % at A v -> X at 0.875 V -20 C, slew 1.616e-08 s, load 2.756e-14 F; worst transition +2.94 % at A v -> X at 0.875 V -20 C, slew 1.616e-08 s, load 2.756e-14 F
- above-1p0v: worst delay -0.20 % at A ^ -> X at 1.125 V 50 C, slew 1.569e-10 s, load 5.143e-13 F; worst transition +1.64 % at A ^ -> X at 1.825 V 50 C, slew 9.123e-11 s, load 5.367e-16 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.156 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.096 | 0.7199 | -0.467 | 1.3 | 1.836 | 0.04509 | 0 | 0.5189 | 0 | 83.8 |
| nfet_01v8 | cell tables | 6.096 | 0.5721 | -0.3663 | 1.612 | 2.246 | 0.09472 | 0 | 0.3203 | 2.335 | 84.9 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.9118 | -1.668 | 2.293 | 2.846 | 0.05651 | 0 | 0.3057 | 2.461 | 95.3 |

Chains (one per arc and output edge; widths effective, um; capacitances fF):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | wn first | wp first | dV_T first (mV) | C first (held) |
|---|---|---|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 11.2 | 32.1 | 3.8 | 0.0001 | -124.6 | 2.74 | 30.1 | 163.2 | 17 |
| A->X fall | 2 | 9.05 | 482 | 5.61 | 0.0001 | 178.2 | 0.652 | 9.54 | -144.3 | 17 |

Stage fit: 5376 residuals (delay / transition, the sampled index entries), rms 0.375, worst 2.819, 26 iterations; 32 fitted numbers. Tables complete at 632 of 640 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 1 s.

Inversion voltages: not computed in this run (`--no-inversion`).

