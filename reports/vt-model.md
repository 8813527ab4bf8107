# Voltage-temperature model (issue 22)

Regenerate with `make vt-model` (runs `joulescale vt-model --plan corners/lab-vt.plan --results results/vt --out results/vt-model --cells lpflow_clkinvkapwr_2,lpflow_isobufsrc_4,nand2_1,lpflow_inputiso1n_1,lpflow_inputiso0p_1,lpflow_clkbufkapwr_8 --cache cache --jobs 8 --report reports/vt-model.md --reuse`). The model and its equations by number: `docs/vt-model.md`. Model files: `results/vt-model/<cell>.vtm`; every selection point with every design's values: `results/vt-model/<cell>.selection.csv`; every held-out point: `results/vt-model/<cell>.heldout.csv`.

## The fit, the selection points and the held-out points

Plan `corners/lab-vt.plan`: fit VDDs 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45, 1.50, 1.55, 1.60, 1.70, 1.80, 1.90, 1.95 V at -40, -30, -10, 0, 25, 85, 125 C, each where the cell switches (the probe), the kit's 7 x 7 index scaled per point by the cell's own edge there. **Selection points**, never simulated in the fit's sessions, choose each cell's design (below): 0.375, 0.625, 0.875, 1.125, 1.475, 1.825 V x -20, 50, 100 C. **Held out** (the test set), never simulated in the fit's sessions and choosing nothing (none of their VDDs or temperatures is a selection one): 0.325, 0.475, 0.725, 0.975, 1.275, 1.750 V x -35, 10, 70, 115 C; checked here: 24 (VDD, T) points. At both, 3 off-grid (slew, load) points per input edge of every arc (log-uniform on the scaled axes, fixed seed), each a direct run (`decks/direct_point.sp`: one ngspice process, `.temp`, fixed supplies, no loop).

Errors: transition (model - direct) / direct; delay (model - direct) / max(|direct|, 0.1 x input slew, but at most 2 x |direct|: a wider bound for a class is at most twice the requirement's), with the strict (model - direct) / |direct| beside it. A delay below a tenth of its own input ramp is set by where in the ramp the cell trips: judged to 5 % of itself it would need the trip point V_M within 0.3 % of VDD (5 % x 0.1 x slew = dV_M / VDD x slew / 0.6), 3 mV at 1 V, while the kit's own mismatch moves V_M by sigma = 19-22 mV (`reports/monte-carlo.md`, clkinvkapwr_2 at 25 C). A delay at or below 10 ps is listed apart with its absolute error. A point whose direct run does not switch is counted and listed, never given a value.

## Designs compared on the selection points

- **stage**: the simulated chain alone (the device law of "β-ratio modulation for UDVS", Eq. 1 and Eq. 9; fitted numbers only).
- **stage+correction**: the chain plus the residual spline per arc, table and index entry over (ln VDD, -1/T).
- **stage+correction+blend**: the same, except between two slew entries where the residual moves across the interval as much as the corrected value does (the chain's shape there is not the cell's): there the corrected table at the query's (VDD, T) is interpolated over the index instead, in proportion (transitions; M3b of docs/vt-model.md).
- **interpolation**: the same splines over the measured values, no physics (a delay as a share of its own transition).

Each cell keeps the design with the fewest VDD regions over 5 % on its own selection points, then the smallest worst error (`VtModelReport::chooseDesign`); the choice is written into its model file, and the Liberty from the model and the inversion use it. Variants tried before these, with what they measured: `docs/vt-model.md`, "Tried and dropped".

| cell | design | region | judged | worst delay | strict delay | worst transition | small (<= 10 ps) worst abs | judged against the ramp | stage alone (no fit point reaches) | tables alone (the chain does not switch) | no value |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | below-0p5v | 18 | -13.02 % | -13.02 % | -8.80 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | 0p5-1p0v | 36 | -41.64 % | -41.64 % | -46.69 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage | above-1p0v | 54 | +21.91 % | +21.91 % | +32.08 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | below-0p5v | 18 | -0.28 % | -0.28 % | -0.47 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | 0p5-1p0v | 36 | -0.30 % | -0.30 % | +1.37 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | above-1p0v | 54 | +0.53 % | +0.53 % | +3.56 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend | below-0p5v | 18 | -0.28 % | -0.28 % | +1.06 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend | 0p5-1p0v | 36 | -0.30 % | -0.30 % | +1.94 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction+blend | above-1p0v | 54 | +0.53 % | +0.53 % | +3.66 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | below-0p5v | 18 | +4.13 % | +4.13 % | -5.27 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | 0p5-1p0v | 36 | -7.99 % | -7.99 % | +2.97 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | interpolation | above-1p0v | 54 | -5.33 % | -5.33 % | +3.96 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | below-0p5v | 36 | -47.56 % | -47.56 % | -59.70 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | 0p5-1p0v | 72 | -42.15 % | -42.15 % | +68.92 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage | above-1p0v | 108 | -37.04 % | -74.07 % | +66.30 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | below-0p5v | 36 | -1.51 % | -1.51 % | -9.44 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | 0p5-1p0v | 72 | -0.83 % | -0.83 % | -6.39 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction | above-1p0v | 108 | -1.05 % | -1.05 % | +2.08 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | below-0p5v | 36 | -1.51 % | -1.51 % | -8.36 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | 0p5-1p0v | 72 | -0.83 % | -0.83 % | -3.66 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | above-1p0v | 108 | -1.05 % | -1.05 % | -1.91 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | below-0p5v | 36 | -11.14 % | -11.14 % | -6.77 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | 0p5-1p0v | 72 | -5.99 % | -5.99 % | -8.96 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | interpolation | above-1p0v | 108 | -3.49 % | -3.49 % | -3.21 % | - | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | below-0p5v | 36 | +29.66 % | +29.66 % | -29.09 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | 0p5-1p0v | 72 | -48.58 % | -48.58 % | -55.01 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage | above-1p0v | 108 | +43.74 % | +43.74 % | +36.81 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | below-0p5v | 36 | -0.54 % | -0.54 % | -1.17 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | 0p5-1p0v | 72 | -0.50 % | -0.50 % | -1.68 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction | above-1p0v | 108 | +0.97 % | +0.97 % | -1.71 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | below-0p5v | 36 | -0.54 % | -0.54 % | +1.21 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | 0p5-1p0v | 72 | -0.50 % | -0.50 % | -1.60 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | above-1p0v | 108 | +0.97 % | +0.97 % | +1.23 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | below-0p5v | 36 | -4.52 % | -4.52 % | +3.47 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | 0p5-1p0v | 72 | -6.65 % | -6.65 % | -2.66 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | interpolation | above-1p0v | 108 | -2.11 % | -2.11 % | +1.97 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | below-0p5v | 33 | +2188.21 % | +2188.21 % | +12688.42 % | - | 0 | 0 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | 0p5-1p0v | 72 | +39.75 % | +39.75 % | -52.62 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage | above-1p0v | 108 | -37.06 % | -37.06 % | +45.15 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | below-0p5v | 33 | +2188.21 % | +2188.21 % | +12688.42 % | - | 0 | 15 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | 0p5-1p0v | 72 | +0.66 % | +0.66 % | +0.63 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction | above-1p0v | 108 | -0.33 % | -0.33 % | +2.12 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | below-0p5v | 36 | -1.63 % | -1.63 % | +7.34 % | - | 0 | 0 | 18 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | 0p5-1p0v | 72 | +0.66 % | +0.66 % | +0.63 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | above-1p0v | 108 | -0.33 % | -0.33 % | +1.63 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | below-0p5v | 36 | +2.98 % | +2.98 % | +8.30 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | 0p5-1p0v | 72 | -1.52 % | -1.52 % | -0.71 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | interpolation | above-1p0v | 108 | -1.33 % | -1.33 % | +2.28 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | below-0p5v | 33 | -47.89 % | -47.89 % | +272.72 % | - | 0 | 0 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | 0p5-1p0v | 72 | +41.02 % | +41.02 % | +48.23 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage | above-1p0v | 108 | -36.83 % | -36.83 % | +58.02 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | below-0p5v | 33 | +7.28 % | +7.28 % | +272.72 % | - | 0 | 3 | 0 | 3 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | 0p5-1p0v | 72 | -0.41 % | -0.41 % | +16.57 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction | above-1p0v | 108 | +0.23 % | +0.23 % | +1.29 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend | below-0p5v | 36 | -5.58 % | -5.58 % | -18.18 % | - | 0 | 0 | 6 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend | 0p5-1p0v | 72 | -0.41 % | -0.41 % | +13.56 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | stage+correction+blend | above-1p0v | 108 | +0.23 % | +0.23 % | +1.98 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | below-0p5v | 36 | -3.48 % | -3.48 % | -2.72 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | 0p5-1p0v | 72 | -2.93 % | -2.93 % | +7.56 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | above-1p0v | 108 | -2.49 % | -2.49 % | +4.93 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | below-0p5v | 18 | -28.71 % | -28.71 % | -44.33 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | 0p5-1p0v | 36 | +46.12 % | +46.12 % | -53.40 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage | above-1p0v | 54 | -24.27 % | -24.27 % | +45.59 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | below-0p5v | 18 | +1.21 % | +1.21 % | -3.02 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | 0p5-1p0v | 36 | +1.17 % | +1.17 % | +4.06 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | above-1p0v | 54 | -0.23 % | -0.23 % | +1.05 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend | below-0p5v | 18 | +1.21 % | +1.21 % | -3.13 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend | 0p5-1p0v | 36 | +1.17 % | +1.17 % | +4.10 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction+blend | above-1p0v | 54 | -0.23 % | -0.23 % | +1.12 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | below-0p5v | 18 | +2.87 % | +2.87 % | +7.43 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | 0p5-1p0v | 36 | +3.02 % | +3.02 % | +4.21 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | interpolation | above-1p0v | 54 | +1.72 % | +1.72 % | +2.23 % | - | 0 | 0 | 0 | 0 |

Kept per cell: lpflow_clkinvkapwr_2 **stage+correction**; lpflow_isobufsrc_4 **stage+correction+blend**; nand2_1 **stage+correction+blend**; lpflow_inputiso1n_1 **stage+correction+blend**; lpflow_inputiso0p_1 **interpolation**; lpflow_clkbufkapwr_8 **stage+correction**.

## The kept design on the held-out points (the gates)

| cell | design | region | judged | worst delay | strict delay | worst transition | small (<= 10 ps) worst abs | judged against the ramp | stage alone (no fit point reaches) | tables alone (the chain does not switch) | no value |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | below-0p5v | 48 | +4.28 % | +4.28 % | -11.70 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | 0p5-1p0v | 48 | -0.70 % | -0.70 % | -5.25 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | stage+correction (kept) | above-1p0v | 48 | -0.41 % | -0.41 % | -0.64 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | below-0p5v | 84 | +1.99 % | +1.99 % | -3.14 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | 0p5-1p0v | 96 | +1.41 % | +1.41 % | +3.52 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | stage+correction+blend (kept) | above-1p0v | 96 | +0.73 % | +0.73 % | -1.98 % | - | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | below-0p5v | 90 | +66.57 % | +66.57 % | +66.94 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | 0p5-1p0v | 96 | -0.84 % | -0.84 % | -3.20 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | stage+correction+blend (kept) | above-1p0v | 96 | +0.75 % | +0.75 % | -2.89 % | - | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | below-0p5v | 84 | +47.52 % | +47.52 % | -5.37 % | - | 0 | 0 | 18 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | 0p5-1p0v | 96 | +0.70 % | +0.70 % | +4.18 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | stage+correction+blend (kept) | above-1p0v | 96 | -0.30 % | -0.30 % | -1.71 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | below-0p5v | 84 | -1.90 % | -1.90 % | -4.75 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | 0p5-1p0v | 96 | -2.67 % | -2.67 % | +6.85 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | interpolation (kept) | above-1p0v | 96 | -0.97 % | -0.97 % | +1.55 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | below-0p5v | 42 | +1.31 % | +1.31 % | -3.60 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | 0p5-1p0v | 48 | -0.75 % | -0.75 % | +10.64 % | - | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | stage+correction (kept) | above-1p0v | 48 | +0.25 % | +0.25 % | +1.92 % | - | 0 | 0 | 0 | 0 |

## Figures (kept design)

- Figure `vt-model-lab-cells`: 6 cells (target >= 7 cells)
- Left out `vt-model lpflow_clkinvkapwr_2 below-0p5v` (`vt-heldout-lpflow-clkinvkapwr-2-below-0p5v`): 11.7 % (bound <= 5 %)
- Left out `vt-model lpflow_clkinvkapwr_2 0p5-1p0v` (`vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v`): 5.25 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-clkinvkapwr-2-above-1p0v`: 0.645 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-isobufsrc-4-below-0p5v`: 3.14 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-isobufsrc-4-0p5-1p0v`: 3.52 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-isobufsrc-4-above-1p0v`: 1.98 % (bound <= 5 %)
- Left out `vt-model nand2_1 below-0p5v` (`vt-heldout-nand2-1-below-0p5v`): 66.9 % (bound <= 5 %)
- Gate `vt-heldout-nand2-1-0p5-1p0v`: 3.2 % (bound <= 5 %)
- Gate `vt-heldout-nand2-1-above-1p0v`: 2.89 % (bound <= 5 %)
- Left out `vt-model lpflow_inputiso1n_1 below-0p5v` (`vt-heldout-lpflow-inputiso1n-1-below-0p5v`): 47.5 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-inputiso1n-1-0p5-1p0v`: 4.18 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-inputiso1n-1-above-1p0v`: 1.71 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-inputiso0p-1-below-0p5v`: 4.75 % (bound <= 5 %)
- Left out `vt-model lpflow_inputiso0p_1 0p5-1p0v` (`vt-heldout-lpflow-inputiso0p-1-0p5-1p0v`): 6.85 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-inputiso0p-1-above-1p0v`: 1.55 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-clkbufkapwr-8-below-0p5v`: 3.6 % (bound <= 5 %)
- Left out `vt-model lpflow_clkbufkapwr_8 0p5-1p0v` (`vt-heldout-lpflow-clkbufkapwr-8-0p5-1p0v`): 10.6 % (bound <= 5 %)
- Gate `vt-heldout-lpflow-clkbufkapwr-8-above-1p0v`: 1.92 % (bound <= 5 %)
- Figure `vt-inversion-lab-cells`: 6 cells (target >= 7 cells)
- Gate `vt-inversion-rows-disagreeing-lpflow-clkinvkapwr-2`: 0 rows (bound <= 0 rows)
- Gate `vt-inversion-rows-disagreeing-lpflow-isobufsrc-4`: 0 rows (bound <= 0 rows)
- Gate `vt-inversion-rows-disagreeing-nand2-1`: 0 rows (bound <= 0 rows)
- Gate `vt-inversion-rows-disagreeing-lpflow-inputiso1n-1`: 0 rows (bound <= 0 rows)
- Gate `vt-inversion-rows-disagreeing-lpflow-inputiso0p-1`: 0 rows (bound <= 0 rows)
- Gate `vt-inversion-rows-disagreeing-lpflow-clkbufkapwr-8`: 0 rows (bound <= 0 rows)

Lab cells without a model in this run: lpflow_inputisolatch_1.

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2

Selection: 108 direct runs (3 s), kept **stage+correction**. Held out: 144 direct runs (4 s); 0 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

- below-0p5v: worst delay +4.28 % at A v -> Y at 0.325 V -35 C, slew 0.04107 s, load 1.695e-13 F; worst transition -11.70 % at A v -> Y at 0.325 V -35 C, slew 0.2831 s, load 2.732e-14 F
- 0p5-1p0v: worst delay -0.70 % at A v -> Y at 0.725 V 70 C, slew 1.553e-09 s, load 2.259e-13 F; worst transition -5.25 % at A v -> Y at 0.975 V -35 C, slew 2.172e-08 s, load 2.802e-15 F
- above-1p0v: worst delay -0.41 % at A ^ -> Y at 1.750 V 10 C, slew 2.021e-11 s, load 1.568e-15 F; worst transition -0.64 % at A v -> Y at 1.275 V 70 C, slew 1.934e-09 s, load 2.833e-13 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.156 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.096 | 0.7199 | -0.467 | 1.3 | 1.836 | 0.04509 | 0 | 0.5189 | 0 | 83.8 |
| nfet_01v8 | cell tables | 6.096 | 0.7248 | -0.4094 | 1.316 | 1.838 | 0.05233 | 0 | 0.4146 | 0.2756 | 84.7 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.6844 | -1.779 | 2.175 | 2.952 | 0.04244 | 0.2764 | 0.3166 | 0.4687 | 87.2 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->Y rise | 1 | 0.865 | 3.75 | 0.76 | 0.533 | 14.8 | - |
| A->Y fall | 1 | 0.898 | 3.36 | 0.416 | 0.832 | 0.8 | - |

Stage fit: 4212 residuals (delay / transition, the sampled index entries), rms 0.183, worst 3.000, 5 iterations; 26 fitted numbers. Tables complete at 884 of 896 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 1 s.

## sky130_fd_sc_hd__lpflow_isobufsrc_4

Selection: 216 direct runs (9 s), kept **stage+correction+blend**. Held out: 288 direct runs (11 s); 12 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

Not judged:

- A ^ -> X at 0.325 V -35 C, slew 0.01211 s, load 5.447e-15 F: not_settled (output at 0.07145662 V at the end of a 661.2585604 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.1238 s, load 8.187e-14 F: not_settled (output at 0.07145825 V at the end of a 6759.268702 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.09321 s, load 1.446e-13 F: not_settled (output at 0.07145128 V at the end of a 5090.57623 s window)
- A v -> X at 0.325 V -35 C, slew 0.4131 s, load 1.252e-13 F: not_settled (output at 0.07144682 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.03027 s, load 2.481e-15 F: not_settled (output at 0.07144682 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.3499 s, load 5.368e-16 F: not_settled (output at 0.07144682 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.005093 s, load 7.119e-16 F: not_settled (output at 0.07144682 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.01462 s, load 7.142e-15 F: not_settled (output at 0.07144682 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.004464 s, load 6.886e-14 F: not_settled (output at 0.07144682 V before the edge)
- SLEEP v -> X at 0.325 V -35 C, slew 0.01333 s, load 1.442e-13 F: not_settled (output at 0.07145053 V at the end of a 728.0755508 s window)
- SLEEP v -> X at 0.325 V -35 C, slew 0.004552 s, load 1.958e-13 F: not_settled (output at 0.07145134 V at the end of a 248.6203966 s window)
- SLEEP v -> X at 0.325 V -35 C, slew 0.191 s, load 2.491e-14 F: not_settled (output at 0.07144958 V at the end of a 10430.77848 s window)

- below-0p5v: worst delay +1.99 % at A v -> X at 0.325 V 70 C, slew 6.217e-06 s, load 5.194e-14 F; worst transition -3.14 % at A v -> X at 0.325 V 10 C, slew 0.001776 s, load 1.018e-14 F
- 0p5-1p0v: worst delay +1.41 % at A ^ -> X at 0.725 V -35 C, slew 2.56e-08 s, load 7.355e-15 F; worst transition +3.52 % at A v -> X at 0.725 V 70 C, slew 5.866e-08 s, load 1.996e-14 F
- above-1p0v: worst delay +0.73 % at SLEEP v -> X at 1.750 V 10 C, slew 3.645e-11 s, load 6.685e-16 F; worst transition -1.98 % at SLEEP v -> X at 1.275 V -35 C, slew 2.767e-09 s, load 9.45e-16 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.5616 | -0.386 | 1.318 | 1.727 | 0.05624 | 0 | 0.5271 | 0 | 90.3 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.7928 | -1.685 | 2.444 | 2.923 | 0.07704 | 0 | 0.2626 | 2.5 | 98.9 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 0.708 | 7.94 | 2.67 | 0.928 | 15.0 | 0.805 / 4.08 / 165.6 / 9.9 |
| A->X fall | 2 | 2.24 | 0.183 | 7.57 | 0.0001 | 178.2 | 0.377 / 5.58 / -6.7 / 9.9 |
| SLEEP->X rise | 1 | 0.13 | 8.4 | 0.001 | 3.92 | 17.1 | - |
| SLEEP->X fall | 1 | 2.19 | 22.2 | 3.08 | 2.16 | 166.8 | - |

Stage fit: 8136 residuals (delay / transition, the sampled index entries), rms 0.291, worst 1.769, 8 iterations; 42 fitted numbers. Tables complete at 1728 of 1792 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 4 s.

## sky130_fd_sc_hd__nand2_1

Selection: 216 direct runs (6 s), kept **stage+correction+blend**. Held out: 288 direct runs (8 s); 6 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

Not judged:

- B ^ -> Y at 0.325 V -35 C, slew 0.003799 s, load 3.185e-14 F: not_settled (output at 0.1977237 V before the edge)
- B ^ -> Y at 0.325 V -35 C, slew 0.01244 s, load 1.015e-15 F: not_settled (output at 0.1977237 V before the edge)
- B ^ -> Y at 0.325 V -35 C, slew 0.1858 s, load 6.131e-15 F: not_settled (output at 0.1977237 V before the edge)
- B v -> Y at 0.325 V -35 C, slew 0.003089 s, load 2.286e-15 F: not_settled (output at 0.1977205 V at the end of a 168.6889447 s window)
- B v -> Y at 0.325 V -35 C, slew 0.00203 s, load 3.839e-15 F: not_settled (output at 0.1977284 V at the end of a 110.8511364 s window)
- B v -> Y at 0.325 V -35 C, slew 0.08127 s, load 1.562e-14 F: not_settled (output at 0.1977277 V at the end of a 4438.153543 s window)

- below-0p5v: worst delay +66.57 % at A v -> Y at 0.325 V -35 C, slew 0.007637 s, load 7.123e-15 F; worst transition +66.94 % at A v -> Y at 0.325 V -35 C, slew 0.008703 s, load 5.289e-14 F
- 0p5-1p0v: worst delay -0.84 % at B v -> Y at 0.975 V -35 C, slew 2.636e-08 s, load 1.107e-15 F; worst transition -3.20 % at B v -> Y at 0.975 V -35 C, slew 2.636e-08 s, load 1.107e-15 F
- above-1p0v: worst delay +0.75 % at A ^ -> Y at 1.750 V -35 C, slew 7.011e-10 s, load 1.232e-13 F; worst transition -2.89 % at A ^ -> Y at 1.275 V 10 C, slew 2.657e-11 s, load 5.174e-16 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->Y rise | 1 | 0.373 | 0.934 | 0.753 | 0.157 | -6.2 | - |
| A->Y fall | 1 | 0.308 | 0.415 | 0.532 | 0.137 | -0.3 | - |
| B->Y rise | 1 | 0.605 | 0.911 | 0.825 | 0.452 | -7.8 | - |
| B->Y fall | 1 | 0.328 | 0.382 | 0.001 | 0.733 | 5.6 | - |

Stage fit: 8208 residuals (delay / transition, the sampled index entries), rms 0.221, worst 1.144, 1 iterations; 36 fitted numbers. Tables complete at 1736 of 1792 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 2 s.

## sky130_fd_sc_hd__lpflow_inputiso1n_1

Selection: 216 direct runs (29 s), kept **stage+correction+blend**. Held out: 288 direct runs (45 s); 12 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

Not judged:

- A ^ -> X at 0.325 V -35 C, slew 0.06134 s, load 3.217e-14 F: not_settled (output at 0.3041097 V at the end of a 3350.180423 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.2109 s, load 7.143e-16 F: not_settled (output at 0.3041094 V at the end of a 11515.46052 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.04374 s, load 7.757e-14 F: not_settled (output at 0.3041078 V at the end of a 2389.058909 s window)
- A v -> X at 0.325 V -35 C, slew 0.4282 s, load 1.955e-14 F: not_settled (output at 0.3041103 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.02704 s, load 5.635e-16 F: not_settled (output at 0.3041103 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.1803 s, load 3.221e-14 F: not_settled (output at 0.3041103 V before the edge)
- SLEEP_B ^ -> X at 0.325 V -35 C, slew 0.03947 s, load 1.1e-15 F: not_settled (output at 0.3043681 V before the edge)
- SLEEP_B ^ -> X at 0.325 V -35 C, slew 0.0281 s, load 8.096e-14 F: not_settled (output at 0.3043681 V before the edge)
- SLEEP_B ^ -> X at 0.325 V -35 C, slew 0.02509 s, load 5.148e-15 F: not_settled (output at 0.3043681 V before the edge)
- SLEEP_B v -> X at 0.325 V -35 C, slew 0.06803 s, load 7.324e-14 F: not_settled (output at 0.3043659 V at the end of a 3715.072216 s window)
- SLEEP_B v -> X at 0.325 V -35 C, slew 0.03733 s, load 1.732e-15 F: not_settled (output at 0.3043665 V at the end of a 2038.852756 s window)
- SLEEP_B v -> X at 0.325 V -35 C, slew 0.5025 s, load 1.803e-15 F: not_settled (output at 0.3043653 V at the end of a 27441.00493 s window)

- below-0p5v: worst delay +47.52 % at SLEEP_B ^ -> X at 0.475 V 115 C, slew 1.516e-07 s, load 7.992e-14 F; worst transition -5.37 % at A v -> X at 0.475 V -35 C, slew 0.00368 s, load 2.233e-15 F
- 0p5-1p0v: worst delay +0.70 % at SLEEP_B ^ -> X at 0.725 V 70 C, slew 1.074e-09 s, load 2.103e-14 F; worst transition +4.18 % at A v -> X at 0.725 V 10 C, slew 5.516e-07 s, load 1.579e-15 F
- above-1p0v: worst delay -0.30 % at A v -> X at 1.750 V 10 C, slew 9.937e-10 s, load 5.95e-16 F; worst transition -1.71 % at A v -> X at 1.275 V 115 C, slew 7.361e-10 s, load 7.992e-16 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.7258 | -0.4445 | 1.357 | 1.84 | 0.05109 | 0 | 0.4617 | 0.6537 | 87.3 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.6762 | -1.791 | 2.183 | 2.942 | 0.03849 | 0.2575 | 0.5779 | 0 | 87.8 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 29.2 | 0.898 | 0.624 | 0.0001 | 10.8 | 0.468 / 0.322 / 7.5 / 2.48 |
| A->X fall | 2 | 0.859 | 0.623 | 1.76 | 0.487 | 12.8 | 0.0869 / 0.18 / -41.7 / 2.48 |
| SLEEP_B->X rise | 3 | 1e+03 | 0.854 | 0.539 | 0.0001 | 3.0 | 0.499 / 137 / 11.0 / 2.48; 0.221 / 0.352 / -20.0 / 1.26 |
| SLEEP_B->X fall | 3 | 0.805 | 0.001 | 1.59 | 0.0001 | -8.3 | 1e+03 / 0.151 / -47.2 / 2.48; 0.615 / 0.685 / 15.7 / 1.26 |

Stage fit: 8352 residuals (delay / transition, the sampled index entries), rms 0.903, worst 4.243, 6 iterations; 54 fitted numbers. Tables complete at 1752 of 1792 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 25 s.

## sky130_fd_sc_hd__lpflow_inputiso0p_1

Selection: 216 direct runs (38 s), kept **interpolation**. Held out: 288 direct runs (38 s); 12 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

Not judged:

- A ^ -> X at 0.325 V -35 C, slew 0.0106 s, load 1.263e-14 F: not_settled (output at 0.3031772 V at the end of a 578.904538 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.02683 s, load 5.721e-16 F: not_settled (output at 0.3031745 V at the end of a 1465.155682 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.00808 s, load 3.291e-14 F: not_settled (output at 0.3031735 V at the end of a 441.27094 s window)
- A v -> X at 0.325 V -35 C, slew 0.01416 s, load 1.158e-13 F: not_settled (output at 0.303175 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.006049 s, load 1.366e-13 F: not_settled (output at 0.303175 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.03467 s, load 2.467e-15 F: not_settled (output at 0.303175 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.4147 s, load 8.995e-14 F: not_settled (output at 0.303175 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.008877 s, load 1.545e-13 F: not_settled (output at 0.303175 V before the edge)
- SLEEP ^ -> X at 0.325 V -35 C, slew 0.1009 s, load 2.279e-14 F: not_settled (output at 0.303175 V before the edge)
- SLEEP v -> X at 0.325 V -35 C, slew 0.005793 s, load 1.009e-13 F: not_settled (output at 0.3031757 V at the end of a 316.365391 s window)
- SLEEP v -> X at 0.325 V -35 C, slew 0.01798 s, load 8.524e-14 F: not_settled (output at 0.3031737 V at the end of a 981.7237518 s window)
- SLEEP v -> X at 0.325 V -35 C, slew 0.1401 s, load 1.21e-15 F: not_settled (output at 0.3031757 V at the end of a 7650.210489 s window)

- below-0p5v: worst delay -1.90 % at A v -> X at 0.475 V -35 C, slew 0.002836 s, load 4.15e-14 F; worst transition -4.75 % at A v -> X at 0.475 V 10 C, slew 4.547e-05 s, load 5.623e-15 F
- 0p5-1p0v: worst delay -2.67 % at A v -> X at 0.725 V -35 C, slew 2.876e-06 s, load 1.626e-14 F; worst transition +6.85 % at A v -> X at 0.725 V -35 C, slew 2.876e-06 s, load 1.626e-14 F
- above-1p0v: worst delay -0.97 % at A v -> X at 1.275 V 70 C, slew 7.04e-10 s, load 5.861e-16 F; worst transition +1.55 % at A v -> X at 1.750 V 115 C, slew 2.076e-10 s, load 3.087e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.151 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.121 | 0.7192 | -0.3995 | 1.355 | 1.835 | 0.04605 | 0 | 0.5846 | 0 | 87.4 |
| nfet_01v8 | cell tables | 6.121 | 0.7208 | -0.4632 | 1.337 | 1.839 | 0.06043 | 0 | 0.574 | 1.609 | 86.0 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.7107 | -1.474 | 2.502 | 3.043 | 0.02387 | 0.4155 | 0.08103 | 1.173 | 97.3 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 81.5 | 2.41 | 0.101 | 0.624 | 48.5 | 0.433 / 0.118 / 21.1 / 2.48 |
| A->X fall | 2 | 1.24 | 0.0672 | 2.3 | 0.0001 | 23.4 | 2.41 / 0.843 / -4.1 / 2.48 |
| SLEEP->X rise | 3 | 1e+03 | 2.33 | 0.491 | 0.0001 | 43.6 | 0.325 / 0.0529 / 24.5 / 2.48; 0.812 / 1.31 / 28.6 / 1.26 |
| SLEEP->X fall | 3 | 1.21 | 0.001 | 0.941 | 0.0001 | 11.2 | 1e+03 / 0.993 / -2.8 / 2.48; 0.381 / 0.304 / 3.0 / 1.26 |

Stage fit: 8280 residuals (delay / transition, the sampled index entries), rms 0.667, worst 4.503, 6 iterations; 54 fitted numbers. Tables complete at 1744 of 1792 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 28 s.

## sky130_fd_sc_hd__lpflow_clkbufkapwr_8

Selection: 108 direct runs (8 s), kept **stage+correction**. Held out: 144 direct runs (10 s); 6 did not switch or did not settle to a rail (the cell does not work there: no value, not judged), 0 failed (selection and held out).

Not judged:

- A ^ -> X at 0.325 V -35 C, slew 0.01122 s, load 3.301e-13 F: not_settled (output at 0.3046236 V at the end of a 612.8343092 s window)
- A ^ -> X at 0.325 V -35 C, slew 0.8205 s, load 8.224e-15 F: not_settled (output at 0.3046241 V at the end of a 44812.21347 s window)
- A ^ -> X at 0.325 V -35 C, slew 1.269 s, load 8.178e-15 F: not_settled (output at 0.3046257 V at the end of a 69280.56866 s window)
- A v -> X at 0.325 V -35 C, slew 1.046 s, load 3.388e-15 F: not_settled (output at 0.3046262 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.1597 s, load 5.619e-13 F: not_settled (output at 0.3046262 V before the edge)
- A v -> X at 0.325 V -35 C, slew 0.1294 s, load 8.444e-16 F: not_settled (output at 0.3046262 V before the edge)

- below-0p5v: worst delay +1.31 % at A v -> X at 0.325 V 70 C, slew 3.2e-06 s, load 3.239e-14 F; worst transition -3.60 % at A ^ -> X at 0.325 V 115 C, slew 1.573e-05 s, load 3.58e-14 F
- 0p5-1p0v: worst delay -0.75 % at A v -> X at 0.725 V 115 C, slew 2.586e-09 s, load 1.142e-13 F; worst transition +10.64 % at A v -> X at 0.975 V -35 C, slew 6.731e-08 s, load 4.814e-15 F
- above-1p0v: worst delay +0.25 % at A ^ -> X at 1.750 V -35 C, slew 5.252e-10 s, load 3.974e-13 F; worst transition +1.92 % at A v -> X at 1.275 V -35 C, slew 1.283e-09 s, load 1.62e-15 F

Device laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms 0.156 n, 0.267 p), then fitted to the cell's tables:

| device | source | ln_beta | vt0 | dvt_dT_mV_per_K | m | alpha | eta | lambda | mu | theta | S(25 C) mV/dec |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | sweeps | 6.096 | 0.7199 | -0.467 | 1.3 | 1.836 | 0.04509 | 0 | 0.5189 | 0 | 83.8 |
| nfet_01v8 | cell tables | 6.096 | 0.566 | -0.3724 | 1.658 | 2.299 | 0.1028 | 0 | 0.2923 | 2.056 | 85.3 |
| pfet_01v8_hvt | sweeps | 4.516 | 0.6637 | -1.892 | 2.042 | 2.982 | 0.04469 | 0 | 0.5074 | 0 | 81.0 |
| pfet_01v8_hvt | cell tables | 4.516 | 0.8723 | -1.674 | 2.408 | 3.046 | 0.05491 | 0 | 0.2964 | 3.132 | 93.5 |

Chains (one per arc and output edge; stages from the netlist's channel-connected groups; widths effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / C (held)):

| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |
|---|---|---|---|---|---|---|---|
| A->X rise | 2 | 6.5 | 39.7 | 3.5 | 0.0001 | -95.8 | 2.55 / 31.3 / 167.1 / 17 |
| A->X fall | 2 | 8.25 | 1e+03 | 6.65 | 0.0001 | 178.6 | 0.446 / 12.3 / -113.9 / 17 |

Stage fit: 4176 residuals (delay / transition, the sampled index entries), rms 0.402, worst 2.812, 13 iterations; 32 fitted numbers. Tables complete at 876 of 896 (table, fit point) pairs; 0 entries did not switch (listed in the model file, never given a value). Fit 5 s.

## Inversion voltages (each cell's kept design against direct bisection)

Per arc edge, table, reference slew and temperature pair: the VDDs where the two temperatures give the same value. Model: a 5 mV scan over the VDDs where both temperatures switch, each sign change bisected. Direct: one-point runs at 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50, 1.60, 1.70, 1.80, 1.90, 1.95 V (no crossing below: every lab cell is orders of magnitude faster hot than cold there), each sign change bisected with new runs until the bracket is below a quarter of 25 mV, then linear. Reference: the kit's middle (slew, load), and a self-consistent slew (the model's own output transition of that edge at the middle load and that (VDD, T), the same slew for both methods). A row passes when both find the same number of crossings, each within one 25 mV step. A row with a crossing (the model's or the direct one) in a VDD region where the cell's model is left out (reports/unmet.md) gives no model voltage and is not judged; the direct crossings are shown.

| cell | arc | table | reference | T pair | model (V) | direct (V) | difference (steps) | result |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | kit-middle | -40/25 C | 1.208 | 1.210 | 0.10 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | kit-middle | 25/125 C | 1.286 | 1.284 | 0.08 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | kit-middle | -40/125 C | 1.249 | 1.251 | 0.06 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | kit-middle | -40/25 C | 1.145 | 1.144 | 0.06 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | kit-middle | 25/125 C | 1.153 | 1.153 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | kit-middle | -40/125 C | 1.149 | 1.149 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | self-consistent | -40/25 C | 1.169 | 1.169 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | self-consistent | 25/125 C | 1.198 | 1.199 | 0.03 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | self-consistent | -40/125 C | 1.184 | 1.185 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | self-consistent | -40/25 C | 1.145 | 1.144 | 0.06 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | self-consistent | 25/125 C | 1.153 | 1.153 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | fall_transition | self-consistent | -40/125 C | 1.149 | 1.149 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | kit-middle | -40/25 C | 1.873 | 1.875 | 0.08 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | kit-middle | 25/125 C | 1.690 | 1.688 | 0.10 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | kit-middle | -40/125 C | 1.777 | 1.775 | 0.09 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | rise_transition | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | kit-middle | -40/25 C | 1.598 | 1.600 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | kit-middle | 25/125 C | 1.457 | 1.458 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | kit-middle | -40/125 C | 1.529 | 1.529 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | cell_fall | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | self-consistent | -40/25 C | 1.602 | 1.602 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | self-consistent | 25/125 C | 1.460 | 1.460 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | fall_transition | self-consistent | -40/125 C | 1.531 | 1.531 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | kit-middle | -40/25 C | 1.090 | 1.086 | 0.15 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | kit-middle | 25/125 C | 1.111 | 1.096 | 0.60 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | kit-middle | -40/125 C | 1.100 | 1.091 | 0.39 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | kit-middle | -40/25 C | 1.043 | 1.042 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | kit-middle | 25/125 C | 1.002 | 0.999 | 0.14 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | kit-middle | -40/125 C | 1.024 | 1.020 | 0.17 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | self-consistent | -40/25 C | 1.047 | 1.026 | 0.84 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | self-consistent | 25/125 C | 0.998 | 0.998 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | self-consistent | -40/125 C | 1.027 | 1.014 | 0.53 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | self-consistent | -40/25 C | 1.037 | 1.040 | 0.13 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | self-consistent | 25/125 C | 0.995 | 0.997 | 0.10 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_transition | self-consistent | -40/125 C | 1.018 | 1.019 | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | kit-middle | 25/125 C | 1.902 | 1.912 | 0.39 | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | kit-middle | -40/25 C | 1.107 | 1.106 | 0.02 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | kit-middle | 25/125 C | 1.111 | 1.111 | 0.01 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | kit-middle | -40/125 C | 1.109 | 1.109 | 0.00 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | kit-middle | -40/25 C | 1.092 | 1.090 | 0.08 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | kit-middle | 25/125 C | 1.081 | 1.082 | 0.05 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | kit-middle | -40/125 C | 1.087 | 1.086 | 0.03 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | self-consistent | -40/25 C | 1.114 | 1.115 | 0.03 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | self-consistent | 25/125 C | 1.124 | 1.124 | 0.00 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | cell_fall | self-consistent | -40/125 C | 1.119 | 1.120 | 0.02 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | self-consistent | -40/25 C | 1.088 | 1.090 | 0.08 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | self-consistent | 25/125 C | 1.085 | 1.082 | 0.13 | pass |
| sky130_fd_sc_hd__nand2_1 | A ^ -> Y | fall_transition | self-consistent | -40/125 C | 1.087 | 1.086 | 0.03 | pass |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | A v -> Y | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | kit-middle | -40/25 C | 1.102 | 1.101 | 0.00 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | kit-middle | 25/125 C | 1.113 | 1.113 | 0.01 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | kit-middle | -40/125 C | 1.107 | 1.107 | 0.01 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | kit-middle | -40/25 C | 1.091 | 1.090 | 0.02 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | kit-middle | 25/125 C | 1.081 | 1.082 | 0.03 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | kit-middle | -40/125 C | 1.086 | 1.086 | 0.00 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | self-consistent | -40/25 C | 1.116 | 1.116 | 0.01 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | self-consistent | 25/125 C | 1.129 | 1.131 | 0.06 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | cell_fall | self-consistent | -40/125 C | 1.122 | 1.123 | 0.04 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | self-consistent | -40/25 C | 1.089 | 1.090 | 0.06 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | self-consistent | 25/125 C | 1.084 | 1.082 | 0.08 | pass |
| sky130_fd_sc_hd__nand2_1 | B ^ -> Y | fall_transition | self-consistent | -40/125 C | 1.087 | 1.086 | 0.01 | pass |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__nand2_1 | B v -> Y | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | cell_rise | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | rise_transition | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | kit-middle | -40/25 C | 1.409 | 1.411 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | kit-middle | 25/125 C | 1.338 | 1.339 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | kit-middle | -40/125 C | 1.375 | 1.375 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | self-consistent | -40/25 C | 1.826 | 1.827 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | cell_fall | self-consistent | -40/125 C | 1.891 | 1.893 | 0.08 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | self-consistent | -40/25 C | 1.410 | 1.411 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | self-consistent | 25/125 C | 1.338 | 1.339 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | fall_transition | self-consistent | -40/125 C | 1.375 | 1.375 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | kit-middle | -40/25 C | 1.868 | 1.868 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | kit-middle | 25/125 C | 1.906 | 1.906 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | kit-middle | -40/125 C | 1.890 | 1.890 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | kit-middle | -40/25 C | 1.411 | 1.411 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | kit-middle | 25/125 C | 1.339 | 1.339 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | kit-middle | -40/125 C | 1.375 | 1.375 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | self-consistent | -40/25 C | 1.788 | 1.788 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | self-consistent | 25/125 C | 1.840 | 1.840 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | self-consistent | -40/125 C | 1.816 | 1.816 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | self-consistent | -40/25 C | 1.411 | 1.411 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | self-consistent | 25/125 C | 1.339 | 1.339 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_transition | self-consistent | -40/125 C | 1.375 | 1.375 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_transition | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | kit-middle | -40/25 C | 1.320 | 1.321 | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | kit-middle | 25/125 C | 1.249 | 1.250 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | kit-middle | -40/125 C | 1.285 | 1.286 | 0.03 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | self-consistent | -40/25 C | 1.697 | 1.695 | 0.07 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | self-consistent | 25/125 C | 1.715 | 1.713 | 0.09 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | cell_fall | self-consistent | -40/125 C | 1.707 | 1.705 | 0.08 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | self-consistent | -40/25 C | 1.321 | 1.321 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | self-consistent | 25/125 C | 1.250 | 1.250 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | fall_transition | self-consistent | -40/125 C | 1.286 | 1.286 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | kit-middle | -40/25 C | 1.730 | 1.730 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | kit-middle | 25/125 C | 1.736 | 1.735 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | kit-middle | -40/125 C | 1.733 | 1.733 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | kit-middle | -40/25 C | 1.320 | 1.320 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | kit-middle | 25/125 C | 1.251 | 1.251 | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | kit-middle | -40/125 C | 1.286 | 1.286 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | self-consistent | -40/25 C | 1.619 | 1.619 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | self-consistent | 25/125 C | 1.615 | 1.615 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | self-consistent | -40/125 C | 1.616 | 1.617 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | self-consistent | -40/25 C | 1.320 | 1.320 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | self-consistent | 25/125 C | 1.251 | 1.251 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_transition | self-consistent | -40/125 C | 1.286 | 1.286 | 0.00 | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | kit-middle | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | kit-middle | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | kit-middle | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | self-consistent | -40/25 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | self-consistent | 25/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | rise_transition | self-consistent | -40/125 C | none in range (0.40-1.95 V) | none in range (0.40-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | kit-middle | -40/25 C | 1.804 | 1.805 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | kit-middle | 25/125 C | 1.779 | 1.780 | 0.06 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | kit-middle | -40/125 C | 1.789 | 1.790 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | kit-middle | -40/25 C | 1.920 | 1.930 | 0.39 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | kit-middle | 25/125 C | 1.725 | 1.723 | 0.10 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | kit-middle | -40/125 C | 1.812 | 1.812 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | self-consistent | -40/25 C | 1.727 | 1.728 | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | self-consistent | 25/125 C | 1.664 | 1.665 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | self-consistent | -40/125 C | 1.692 | 1.693 | 0.03 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | self-consistent | 25/125 C | 1.734 | 1.735 | 0.06 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | rise_transition | self-consistent | -40/125 C | 1.828 | 1.830 | 0.09 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | kit-middle | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | kit-middle | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | kit-middle | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | kit-middle | -40/25 C | 1.536 | 1.535 | 0.05 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | kit-middle | 25/125 C | 1.405 | 1.407 | 0.10 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | kit-middle | -40/125 C | 1.468 | 1.469 | 0.07 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | self-consistent | -40/25 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | self-consistent | 25/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | cell_fall | self-consistent | -40/125 C | none in range (0.35-1.95 V) | none in range (0.35-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | self-consistent | -40/25 C | 1.535 | 1.535 | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | self-consistent | 25/125 C | 1.409 | 1.408 | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | fall_transition | self-consistent | -40/125 C | 1.471 | 1.470 | 0.02 | pass |

