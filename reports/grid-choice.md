# Index grids chosen from measured interpolation error

Written by `joulescale grid-report` (`make grid-report`); do not edit by hand. Each cell was measured on a dense grid — at a kit corner the kit's 7 points with three between each pair (25), far from every kit point 25 geometric slews over the measured span of the lab cells' output transitions (0.9 × the fastest to the slowest, both edges) and the kit's loads with three between each pair — and `joulescale choose-grid` (`make choose-grid CORNER=name`) added dense points one at a time to the kit's points (far from the kit: to the axis ends), at most 13 per axis, until OpenSTA's bilinear interpolation at every held-back dense point (delays above 10 ps, transitions everywhere) is within the target (2 % of the value, 40 % of the 5 % bar); `--all-candidates` keeps a 13-point grid as it is and only measures its held-back error. The corner file names the result (`axes = FILE`); `characterise` then measures the cell on it, and the Liberty comment states it.

- Figure `grid-choice-worst-heldback-error`: 5.68 % (target <= 2 %)

| corner | cell | grid chosen | slews (s) | loads (F) | measured on | worst held-back delay error | worst held-back transition error | where (delay; transition) |
|---|---|---|---|---|---|---:|---:|---|
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 10×9 (del_1_10_9) | 1.64e-08 .. 0.000272 | 5e-16 .. 4.48e-13 | 25×25 | -0.87 % | +0.76 % | cell_rise A->X at slew 2.397e-05 s load 1.169e-15 F; rise_transition A->X at slew 2.397e-05 s load 2.061e-15 F |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 (del_1_13_13) | 1.64e-08 .. 0.000272 | 5e-16 .. 2.45e-13 | 25×25 | -2.59 % | +5.39 % | cell_fall A->Y at slew 0.0001813 s load 1.084e-15 F; fall_transition A->Y at slew 9.409e-07 s load 3.941e-15 F |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 13×13 starting grid, not chosen | 1.64e-08 .. 0.000272 | 5e-16 .. 1.03e-13 | not measured | - | - | no dense grid was run |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 13×13 starting grid, not chosen | 1.64e-08 .. 0.000272 | 5e-16 .. 1.02e-13 | not measured | - | - | no dense grid was run |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 11×10 (del_1_11_10) | 1.64e-08 .. 0.000272 | 5e-16 .. 9.31e-14 | 25×25 | -1.80 % | -1.96 % | cell_rise SLEEP_B->Q at slew 1.864e-07 s load 7.487e-14 F; fall_transition SLEEP_B->Q at slew 3.593e-05 s load 9.61e-16 F |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 (del_1_13_13) | 1.64e-08 .. 0.000272 | 5e-16 .. 1.01e-13 | 25×25 | -5.26 % | +5.68 % | cell_fall SLEEP->X at slew 1.067e-05 s load 5e-16 F; rise_transition SLEEP->X at slew 0.000121 s load 2.931e-15 F |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | 13×13 starting grid, not chosen | 1.64e-08 .. 0.000272 | 5e-16 .. 9.46e-14 | not measured | - | - | no dense grid was run |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 13×13 (del_1_13_13) | 1e-11 .. 5e-09 | 5e-16 .. 7.32e-13 | 25×25 | -2.30 % | -2.58 % | cell_fall A->Y at slew 3.859e-09 s load 1.412e-14 F; rise_transition A->Y at slew 6.127e-11 s load 9.178e-16 F |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 11×8 (del_1_11_8) | 1e-11 .. 5e-09 | 5e-16 .. 3.63e-13 | 25×25 | -1.92 % | +1.81 % | cell_rise A->X at slew 2.299e-09 s load 2.596e-15 F; rise_transition A->X at slew 1.332e-10 s load 5e-16 F |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13×13 (del_1_13_13) | 1e-11 .. 5e-09 | 5e-16 .. 5.34e-13 | 25×25 | -2.65 % | +3.43 % | cell_fall SLEEP->X at slew 2.299e-09 s load 6.686e-16 F; fall_transition SLEEP->X at slew 2.174e-11 s load 5e-16 F |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | 13×13 (del_1_13_13) | 1e-11 .. 5e-09 | 5e-16 .. 3.2e-13 | 25×25 | -3.23 % | +3.49 % | cell_fall A->Y at slew 5e-09 s load 1.121e-15 F; rise_transition A->Y at slew 5e-09 s load 1.866e-13 F |

3 cell × corner rows use the 13-point starting grid without a measured dense grid: their interpolation error is known only from the direct runs (reports/direct-agreement.md).

Corners without chosen axes (kit grid, scaled or refined as the corner file says): ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, lab-nominal, ls-two-supplies, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80.
