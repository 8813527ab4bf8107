# Index grids chosen from measured interpolation error

Written by `joulescale grid-report` (`make grid-report`) from the corner files, their axes files and reports/unmet.md; do not edit by hand. Each cell was measured on a dense grid — at a kit corner the kit's 7 points with three between each pair (25), far from every kit point 25 geometric slews over the measured span of the lab cells' output transitions (0.9 × the fastest to the slowest, both edges) and the kit's loads with three between each pair — and `joulescale choose-grid` (`make choose-grid CORNER=name`) added dense points one at a time to the kit's points (far from the kit: to the axis ends), at most 13 per axis and never two neighbouring dense points, until OpenSTA's bilinear interpolation at every held-back dense point (delays above 10 ps, transitions everywhere) is within the design target (2 % of the value); `--all-candidates` keeps the 13-point grid (the kit's points with one between each pair) as it is and only measures it. The corner file names the result (`axes = FILE`); `characterise` then measures the cell on it, and the Liberty comment states it.

## The gate between index points

Every held-back point is judged against max(5 %, 2 ps) of its measured value (the requirements' bound; relative at or above 40 ps, absolute below), per arc, for every cell of 7 at every corner file given (20). No two chosen points are neighbours on the dense axes, so every interval of a written axis, and every cell of a written table, holds at least one held-back point; the error between held-back points is not measured. A cell with no dense grid at a corner is not judged and fails the gate unless reports/unmet.md leaves it out there; an arc past the bound is left out and listed with its error.

- Gate `heldback-worst-delay-error`: 4.03 % (bound <= 5 %)
  - from ff_n40C_1v95 lpflow_clkinvkapwr_2 `A->Y` -4.03 % (cell_fall at slew 1.217e-09 s load 1.256e-14 F)
- Gate `heldback-worst-delay-abs-error`: 1.79 ps (bound <= 2 ps)
  - from ff_n40C_1v95 lpflow_clkinvkapwr_2 `A->Y` -1.79 ps (cell_fall at slew 1.217e-09 s load 6.988e-15 F)
- Gate `heldback-worst-transition-error`: 2.17 % (bound <= 5 %)
  - from hot-sign-off lpflow_inputiso1n_1 `A->X` +2.17 % (fall_transition at slew 4.862e-10 s load 8.656e-16 F)
- Gate `heldback-worst-transition-abs-error`: 0.907 ps (bound <= 2 ps)
  - from hot-sign-off lpflow_inputiso1n_1 `A->X` +0.91 ps (fall_transition at slew 4.862e-10 s load 5e-16 F)
- Gate `heldback-unjudged-cells`: 0 cells (bound <= 0 cells)
- Left out `liberty cold-near-threshold lpflow_inputiso0p_1 A X` (`heldback-worst-transition-error`): 5.19 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_inputiso1n_1 A X` (`heldback-worst-transition-error`): 6.59 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_isobufsrc_4 A X` (`heldback-worst-transition-error`): 14.4 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-transition-error`): 7.03 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_clkbufkapwr_8 A X` (`heldback-worst-transition-error`): 14.2 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_clkinvkapwr_2 A Y` (`heldback-worst-transition-error`): 5.72 % (bound <= 5 %)
- Left out `liberty cold-near-threshold lpflow_inputisolatch_1 D Q` (`heldback-worst-transition-error`): 8.39 % (bound <= 5 %)
- Left out `liberty cold-near-threshold nand2_1 A Y` (`heldback-worst-transition-error`): 5.07 % (bound <= 5 %)
- Left out `liberty cold-near-threshold nand2_1 B Y` (`heldback-worst-transition-error`): 6.01 % (bound <= 5 %)
- Left out `liberty ff_100C_1v95` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ff_n40C_1v56` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ff_n40C_1v65` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ff_n40C_1v76` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ff_n40C_1v95 lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-delay-error`): 5.84 % (bound <= 5 %)
- Left out `liberty ff_n40C_1v95 nand2_1 A Y` (`heldback-worst-delay-abs-error`): 2.08 ps (bound <= 2 ps)
- Left out `liberty ff_n40C_1v95 nand2_1 B Y` (`heldback-worst-delay-abs-error`): 2.12 ps (bound <= 2 ps)
- Left out `liberty hot-sign-off lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-delay-error`): 5.3 % (bound <= 5 %)
- Left out `liberty hot-sign-off nand2_1 A Y` (`heldback-worst-delay-abs-error`): 3.57 ps (bound <= 2 ps)
- Left out `liberty ls-two-supplies` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_100C_1v40` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_100C_1v60 lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-delay-error`): 5.3 % (bound <= 5 %)
- Left out `liberty ss_100C_1v60 nand2_1 A Y` (`heldback-worst-delay-abs-error`): 3.57 ps (bound <= 2 ps)
- Left out `liberty ss_n40C_1v28` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_n40C_1v35` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_n40C_1v40` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_n40C_1v44` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)
- Left out `liberty ss_n40C_1v60` (`heldback-unjudged-cells`): 7 cells (bound <= 0 cells)

## Grids

| corner | cell | grid chosen | slews (s) | loads (F) | measured on | design target: worst held-back delay / transition (delays above 10 ps) | gate: worst delay | gate: worst transition | intervals |
|---|---|---|---|---|---|---:|---|---|---|
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1.64e-08 .. 0.000272 | 5e-16 .. 4.48e-13 | 25×25 | -1.29 % / +14.20 % | -1.29 % (A->X, cell_rise at slew 0.0001813 s load 5e-16 F) | +14.20 % (A->X, fall_transition at slew 0.0001813 s load 2.637e-14 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1.64e-08 .. 0.000272 | 5e-16 .. 2.45e-13 | 25×25 | -1.98 % / +5.72 % | -1.98 % (A->Y, cell_fall at slew 0.0001813 s load 6.472e-16 F) | +5.72 % (A->Y, fall_transition at slew 6.277e-07 s load 1.404e-15 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 12×12 | 1.64e-08 .. 0.000272 | 5e-16 .. 1.03e-13 | 25×25 | +2.46 % / +5.19 % | +2.46 % (SLEEP->X, cell_rise at slew 4.749e-06 s load 1.03e-13 F) | +5.19 % (A->X, fall_transition at slew 3.593e-05 s load 5e-16 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 12×11 | 1.64e-08 .. 0.000272 | 5e-16 .. 1.02e-13 | 25×25 | -2.75 % / +6.59 % | -2.75 % (A->X, cell_rise at slew 0.000121 s load 5e-16 F) | +6.59 % (A->X, fall_transition at slew 0.000121 s load 5.258e-14 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1.64e-08 .. 0.000272 | 5e-16 .. 9.31e-14 | 25×25 | +2.77 % / +8.39 % | +2.77 % (SLEEP_B->Q, cell_rise at slew 1.244e-07 s load 9.309e-14 F) | +8.39 % (D->Q, fall_transition at slew 0.0001813 s load 3.133e-14 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 11×11 | 1.64e-08 .. 0.000272 | 5e-16 .. 1.01e-13 | 25×25 | -3.95 % / +14.45 % | -3.95 % (SLEEP->X, cell_fall at slew 2.397e-05 s load 2.673e-14 F) | +14.45 % (A->X, fall_transition at slew 0.0001813 s load 9.705e-16 F) | every interval holds a held-back point |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | 13×13 | 1.64e-08 .. 0.000272 | 5e-16 .. 9.46e-14 | 25×25 | -2.58 % / +6.01 % | -2.58 % (A->Y, cell_fall at slew 0.0001813 s load 6.221e-16 F) | +6.01 % (B->Y, fall_transition at slew 6.277e-07 s load 5e-16 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.11e-12 | 25×25 | -1.02 % / +3.07 % | -1.02 % (A->X, cell_rise at slew 1.217e-09 s load 3.247e-14 F) | +0.49 ps (A->X, fall_transition at slew 1.509e-10 s load 5e-16 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.94e-13 | 25×25 | -1.95 % / -5.09 % | -1.69 % (A->Y, cell_rise at slew 1.217e-09 s load 9.813e-14 F) | -0.61 ps (A->Y, rise_transition at slew 2.84e-11 s load 5e-16 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.99e-13 | 25×25 | -1.11 % / +1.82 % | -1.11 % (A->X, cell_rise at slew 1.217e-09 s load 2.864e-15 F) | -0.84 % (A->X, rise_transition at slew 1.217e-09 s load 1.74e-15 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.99e-13 | 25×25 | -1.40 % / -0.84 % | -1.40 % (A->X, cell_rise at slew 1.217e-09 s load 2.864e-15 F) | -0.83 % (A->X, rise_transition at slew 1.217e-09 s load 1.74e-15 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.9e-13 | 25×25 | -0.89 % / -0.78 % | -0.89 % (D->Q, cell_rise at slew 1.217e-09 s load 4.643e-15 F) | -0.78 % (D->Q, rise_transition at slew 1.217e-09 s load 1.724e-15 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.03e-13 | 25×25 | -2.53 % / -1.41 % | -0.80 ps (SLEEP->X, cell_fall at slew 1.217e-09 s load 1.9e-15 F) | +1.21 % (SLEEP->X, fall_transition at slew 5.281e-10 s load 2.321e-13 F) | every interval holds a held-back point |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.94e-13 | 25×25 | -1.70 % / -2.37 % | -1.65 % (A->Y, cell_fall at slew 1.217e-09 s load 1.053e-15 F) | -0.57 ps (A->Y, rise_transition at slew 6.547e-11 s load 8.217e-16 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.24e-12 | 25×25 | -1.56 % / +2.08 % | -1.56 % (A->X, cell_rise at slew 1.217e-09 s load 3.452e-14 F) | -1.33 % (A->X, fall_transition at slew 1.217e-09 s load 3.452e-14 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 5.67e-13 | 25×25 | -11.13 % / -3.96 % | -1.79 ps (A->Y, cell_fall at slew 1.217e-09 s load 6.988e-15 F) | -1.45 % (A->Y, fall_transition at slew 8.018e-10 s load 4.055e-14 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.23e-13 | 25×25 | -7.89 % / +1.08 % | -2.94 % (A->X, cell_rise at slew 1.217e-09 s load 1.783e-15 F) | -0.41 ps (A->X, fall_transition at slew 8.018e-10 s load 2.964e-15 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.23e-13 | 25×25 | -10.34 % / +1.64 % | -1.45 ps (A->X, cell_rise at slew 1.217e-09 s load 2.964e-15 F) | -0.75 % (A->X, fall_transition at slew 1.217e-09 s load 4.929e-15 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.14e-13 | 25×25 | -1.41 % / +1.16 % | -1.41 % (D->Q, cell_rise at slew 1.217e-09 s load 1.767e-15 F) | -0.81 % (D->Q, fall_transition at slew 3.478e-10 s load 2.928e-15 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.51e-13 | 25×25 | +6.74 % / +2.22 % | -5.84 % (SLEEP->X, cell_fall at slew 1.217e-09 s load 3.004e-14 F) | +1.31 % (SLEEP->X, fall_transition at slew 3.478e-10 s load 2.669e-13 F) | every interval holds a held-back point |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.22e-13 | 25×25 | -12.21 % / +2.16 % | -2.12 ps (B->Y, cell_fall at slew 1.217e-09 s load 4.914e-15 F) | -1.21 % (A->Y, rise_transition at slew 1.217e-09 s load 1.357e-14 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 2.06e-12 | 25×25 | -1.44 % / +3.69 % | -1.44 % (A->X, cell_rise at slew 3.859e-09 s load 4.544e-14 F) | +0.79 ps (A->X, fall_transition at slew 2.897e-10 s load 5e-16 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 7.32e-13 | 25×25 | -2.30 % / +4.14 % | -2.30 % (A->Y, cell_fall at slew 3.859e-09 s load 1.412e-14 F) | +2.08 % (A->Y, rise_transition at slew 1.726e-10 s load 1.412e-14 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 10×10 | 1e-11 .. 5e-09 | 5e-16 .. 3.63e-13 | 25×25 | -1.94 % / -1.87 % | -1.94 % (A->X, cell_rise at slew 3.859e-09 s load 8.658e-16 F) | -1.87 % (A->X, rise_transition at slew 3.859e-09 s load 8.658e-16 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.62e-13 | 25×25 | -1.86 % / +2.31 % | -1.86 % (A->X, cell_rise at slew 3.859e-09 s load 1.972e-15 F) | +0.91 ps (A->X, fall_transition at slew 4.862e-10 s load 5e-16 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 9×9 | 1e-11 .. 5e-09 | 5e-16 .. 3.46e-13 | 25×25 | -1.85 % / -1.83 % | -1.85 % (SLEEP_B->Q, cell_fall at slew 3.753e-10 s load 7.63e-15 F) | -1.83 % (D->Q, rise_transition at slew 3.859e-09 s load 8.624e-16 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 5.34e-13 | 25×25 | -5.30 % / +2.54 % | -5.30 % (SLEEP->X, cell_fall at slew 3.859e-09 s load 5e-16 F) | +0.74 ps (SLEEP->X, rise_transition at slew 1.028e-10 s load 5e-16 F) | every interval holds a held-back point |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.2e-13 | 25×25 | -18.54 % / +2.33 % | -3.57 ps (A->Y, cell_fall at slew 3.859e-09 s load 6.544e-16 F) | +1.79 % (A->Y, rise_transition at slew 2.299e-09 s load 8.321e-14 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 9.5e-13 | 25×25 | -1.08 % / +1.92 % | -1.08 % (A->X, cell_rise at slew 1.217e-09 s load 2.986e-14 F) | -1.04 % (A->X, fall_transition at slew 1.217e-09 s load 1.592e-14 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.96e-13 | 25×25 | -4.04 % / +2.09 % | -2.96 % (A->Y, cell_fall at slew 1.217e-09 s load 2.008e-15 F) | +1.44 % (A->Y, rise_transition at slew 1.509e-10 s load 1.857e-14 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.69e-13 | 25×25 | -1.19 % / +1.03 % | -1.19 % (A->X, cell_rise at slew 1.217e-09 s load 1.683e-15 F) | -0.84 % (A->X, fall_transition at slew 1.217e-09 s load 1.683e-15 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.69e-13 | 25×25 | -1.33 % / +1.46 % | -1.33 % (A->X, cell_rise at slew 1.217e-09 s load 1.036e-15 F) | +0.36 ps (A->X, fall_transition at slew 2.291e-10 s load 5e-16 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.62e-13 | 25×25 | -0.91 % / +1.27 % | -0.91 % (D->Q, cell_rise at slew 1.217e-09 s load 1.668e-15 F) | +0.48 ps (D->Q, fall_transition at slew 3.478e-10 s load 8.095e-16 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.55e-13 | 25×25 | -9.05 % / +1.82 % | -3.05 % (SLEEP->X, cell_fall at slew 1.217e-09 s load 5.176e-15 F) | +1.25 % (SLEEP->X, fall_transition at slew 2.291e-10 s load 1.168e-13 F) | every interval holds a held-back point |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.67e-13 | 25×25 | -7.09 % / -2.05 % | -3.74 % (A->Y, cell_fall at slew 1.217e-09 s load 1.677e-15 F) | +1.20 % (A->Y, rise_transition at slew 1.217e-09 s load 4.968e-14 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 2.06e-12 | 25×25 | -1.44 % / +3.69 % | -1.44 % (A->X, cell_rise at slew 3.859e-09 s load 4.544e-14 F) | +0.79 ps (A->X, fall_transition at slew 2.897e-10 s load 5e-16 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 7.32e-13 | 25×25 | -2.30 % / +4.14 % | -2.30 % (A->Y, cell_fall at slew 3.859e-09 s load 1.412e-14 F) | +2.08 % (A->Y, rise_transition at slew 1.726e-10 s load 1.412e-14 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.63e-13 | 25×25 | -1.72 % / +1.31 % | -1.72 % (A->X, cell_rise at slew 3.859e-09 s load 3.416e-15 F) | -1.10 % (A->X, rise_transition at slew 3.859e-09 s load 1.139e-15 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.62e-13 | 25×25 | -1.86 % / +2.31 % | -1.86 % (A->X, cell_rise at slew 3.859e-09 s load 1.972e-15 F) | +0.91 ps (A->X, fall_transition at slew 4.862e-10 s load 5e-16 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.46e-13 | 25×25 | -1.27 % / -1.25 % | -1.27 % (D->Q, cell_rise at slew 3.859e-09 s load 3.369e-15 F) | -1.25 % (D->Q, rise_transition at slew 3.859e-09 s load 1.953e-15 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 5.34e-13 | 25×25 | -5.30 % / +2.54 % | -5.30 % (SLEEP->X, cell_fall at slew 3.859e-09 s load 5e-16 F) | +0.74 ps (SLEEP->X, rise_transition at slew 1.028e-10 s load 5e-16 F) | every interval holds a held-back point |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 5e-09 | 5e-16 .. 3.2e-13 | 25×25 | -18.54 % / +2.33 % | -3.57 ps (A->Y, cell_fall at slew 3.859e-09 s load 6.544e-16 F) | +1.79 % (A->Y, rise_transition at slew 2.299e-09 s load 8.321e-14 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 6.03e-13 | 25×25 | -0.69 % / +2.97 % | -0.69 % (A->X, cell_rise at slew 1.217e-09 s load 1.292e-14 F) | +0.54 ps (A->X, fall_transition at slew 3.478e-10 s load 1.631e-15 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.85e-13 | 25×25 | -1.45 % / +2.39 % | -1.45 % (A->Y, cell_fall at slew 1.217e-09 s load 5.398e-15 F) | +1.42 % (A->Y, rise_transition at slew 1.217e-09 s load 7.593e-14 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.08e-13 | 25×25 | -0.65 % / +2.67 % | -0.65 % (A->X, cell_rise at slew 1.217e-09 s load 6.255e-16 F) | +0.47 ps (A->X, fall_transition at slew 3.478e-10 s load 5e-16 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.09e-13 | 25×25 | -0.69 % / +1.16 % | -0.69 % (A->X, cell_rise at slew 1.217e-09 s load 9.801e-16 F) | +0.46 ps (A->X, fall_transition at slew 5.281e-10 s load 1.921e-15 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.03e-13 | 25×25 | -0.56 % / +0.82 % | -0.56 % (D->Q, cell_rise at slew 1.217e-09 s load 6.244e-16 F) | +0.82 % (D->Q, fall_transition at slew 8.018e-10 s load 2.957e-15 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.56e-13 | 25×25 | -1.62 % / +2.31 % | -1.62 % (SLEEP->X, cell_fall at slew 1.217e-09 s load 5e-16 F) | +0.52 ps (A->X, fall_transition at slew 3.478e-10 s load 5e-16 F) | every interval holds a held-back point |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.06e-13 | 25×25 | -2.29 % / -1.92 % | -2.29 % (A->Y, cell_fall at slew 1.217e-09 s load 6.251e-16 F) | +1.16 % (A->Y, rise_transition at slew 1.217e-09 s load 3.478e-14 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 9.5e-13 | 25×25 | -1.08 % / +1.92 % | -1.08 % (A->X, cell_rise at slew 1.217e-09 s load 2.986e-14 F) | -1.04 % (A->X, fall_transition at slew 1.217e-09 s load 1.592e-14 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.96e-13 | 25×25 | -4.04 % / +2.09 % | -2.96 % (A->Y, cell_fall at slew 1.217e-09 s load 2.008e-15 F) | +1.44 % (A->Y, rise_transition at slew 1.509e-10 s load 1.857e-14 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.69e-13 | 25×25 | -1.19 % / +1.03 % | -1.19 % (A->X, cell_rise at slew 1.217e-09 s load 1.683e-15 F) | -0.84 % (A->X, fall_transition at slew 1.217e-09 s load 1.683e-15 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.69e-13 | 25×25 | -1.33 % / +1.46 % | -1.33 % (A->X, cell_rise at slew 1.217e-09 s load 1.036e-15 F) | +0.36 ps (A->X, fall_transition at slew 2.291e-10 s load 5e-16 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.62e-13 | 25×25 | -0.91 % / +1.27 % | -0.91 % (D->Q, cell_rise at slew 1.217e-09 s load 1.668e-15 F) | +0.48 ps (D->Q, fall_transition at slew 3.478e-10 s load 8.095e-16 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.55e-13 | 25×25 | -9.05 % / +1.82 % | -3.05 % (SLEEP->X, cell_fall at slew 1.217e-09 s load 5.176e-15 F) | +1.25 % (SLEEP->X, fall_transition at slew 2.291e-10 s load 1.168e-13 F) | every interval holds a held-back point |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.67e-13 | 25×25 | -7.09 % / -2.05 % | -3.74 % (A->Y, cell_fall at slew 1.217e-09 s load 1.677e-15 F) | +1.20 % (A->Y, rise_transition at slew 1.217e-09 s load 4.968e-14 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.01e-12 | 25×25 | -0.98 % / +2.55 % | -0.98 % (A->X, cell_rise at slew 1.217e-09 s load 3.078e-14 F) | -1.12 % (A->X, rise_transition at slew 1.217e-09 s load 1.633e-14 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 3.5e-13 | 25×25 | -1.63 % / -4.66 % | -1.63 % (A->Y, cell_fall at slew 1.217e-09 s load 8.935e-14 F) | -1.37 % (A->Y, rise_transition at slew 8.018e-10 s load 2.999e-14 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.79e-13 | 25×25 | -1.14 % / +1.87 % | -1.14 % (A->X, cell_rise at slew 1.217e-09 s load 2.777e-15 F) | -0.85 % (A->X, fall_transition at slew 1.217e-09 s load 2.777e-15 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.78e-13 | 25×25 | -1.38 % / +1.10 % | -1.38 % (A->X, cell_rise at slew 1.217e-09 s load 1.7e-15 F) | +0.39 ps (A->X, fall_transition at slew 2.291e-10 s load 2.171e-15 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.71e-13 | 25×25 | -0.86 % / -0.74 % | -0.86 % (D->Q, cell_rise at slew 1.217e-09 s load 4.461e-15 F) | -0.74 % (D->Q, fall_transition at slew 8.018e-10 s load 2.743e-15 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 2.69e-13 | 25×25 | -3.78 % / +1.56 % | -0.92 ps (SLEEP->X, cell_fall at slew 1.217e-09 s load 3.13e-15 F) | +1.18 % (SLEEP->X, fall_transition at slew 2.291e-10 s load 1.227e-13 F) | every interval holds a held-back point |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | 13×13 | 1e-11 .. 1.5e-09 | 5e-16 .. 1.73e-13 | 25×25 | -2.89 % / -2.41 % | -0.91 ps (A->Y, cell_fall at slew 1.217e-09 s load 1.038e-15 F) | -1.23 % (A->Y, rise_transition at slew 1.217e-09 s load 1.932e-14 F) | every interval holds a held-back point |

Corners without an axes file (no dense grid measured; kit grid, scaled or refined as the corner file says): ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ls-two-supplies, ss_100C_1v40, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60.
