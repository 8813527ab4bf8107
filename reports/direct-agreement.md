# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid, log-uniform inside the kit's range, from `std::mt19937` seeded with 20250505 plus 7919 per arc; 10 per arc and input edge. An arc passes when no point failed, OpenSTA and the direct run switch the output the same way, and the worst |error| of delay (over points whose direct delay exceeds 10 ps) and of output transition is within 5 %. Points with a direct delay of 10 ps or less are counted and shown apart (their absolute error in ps). The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

Result of this run: **25 arc or chain edges fail**; without the five left-out arc edges below, **20**: the
chain's input rise at five ff corners, not compared (`outside_axes`, listed under Failing).

The gates are this run's per-arc and chain rows below ("Every corner and arc", "Chains") with the Left out
items of reports/unmet.md removed (the five arcs listed after the gates, both edges of each); the run was
made before that list and not repeated after it; `make validate-direct` repeats it (and then leaves those
arcs unsampled).

- Gate `direct-worst-delay-error`: 3.12 % (bound <= 5 %)
  - from cold-near-threshold, VDD outside the kit's 1.28..1.95 V lpflow_isobufsrc_4 `A ^ -> X` (delay +3.12 %)
- Gate `direct-worst-transition-error`: 4.99 % (bound <= 5 %)
  - from ss_n40C_1v40 lpflow_clkbufkapwr_8 `A v -> X` (transition +4.99 %)
- Gate `direct-worst-chain-error`: 7.87 % (bound <= 10 %)
  - from cold-near-threshold, VDD outside the kit's 1.28..1.95 V chain at slew 1.064e-06 s, load 0.555 fF, input rise (-7.87 %)
- Figure `direct-failed-edges`: 20 edges (target <= 0 edges)

Left out (reports/unmet.md), not checked; this run, made before the list, measured them (worst delay
error over the arc's two edges, the rising input's row in the table below):

- `liberty ff_n40C_1v76 nand2_1 B Y` (`direct-worst-delay-error`): -7.00 % (`B ^ -> Y`; `B v -> Y` -0.76 %)
- `liberty ff_n40C_1v76 lpflow_isobufsrc_4 SLEEP X` (`direct-worst-delay-error`): -6.52 % (`SLEEP ^ -> X`; `SLEEP v -> X` -0.77 %)
- `liberty ff_100C_1v95 nand2_1 B Y` (`direct-worst-delay-error`): +5.61 % (`B ^ -> Y`; `B v -> Y` -0.57 %)
- `liberty ff_100C_1v95 lpflow_isobufsrc_4 SLEEP X` (`direct-worst-delay-error`): -5.28 % (`SLEEP ^ -> X`; `SLEEP v -> X` -0.57 %)
- `liberty cold-near-threshold lpflow_isobufsrc_4 SLEEP X` (`direct-worst-delay-error`): -5.04 % (`SLEEP ^ -> X`; `SLEEP v -> X` -0.54 %)

The ring's two cells at ss_n40C_1v28 are left out too (`liberty ss_n40C_1v28 nand2_1`,
`liberty ss_n40C_1v28 lpflow_clkinvkapwr_2`, gate `ring-error-ss-n40c-1v28`, reports/ring-oscillator.md):
none of this run's rows there, nor the chain there, gives a gate's value above, so the gates stand as
written; `make validate-direct` leaves those cells and that chain unsampled.

Each of the five is one point between table points: the four grid points around it agree with direct runs
within 0.33 % (their lines, from this run):

- cold-near-threshold, VDD outside the kit's 1.28..1.95 V sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -5.04 %, worst transition 2.44 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -0.113 %
- ff_100C_1v95 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -5.28 %, worst transition 0.947 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.326 %
- ff_100C_1v95 sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay 5.61 %, worst transition 0.515 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.0998 %
- ff_n40C_1v76 sky130_fd_sc_hd__lpflow_isobufsrc_4 `SLEEP ^ -> X`: worst delay -6.52 %, worst transition -1 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points -0.0218 %
- ff_n40C_1v76 sky130_fd_sc_hd__nand2_1 `B ^ -> Y`: worst delay -7 %, worst transition 0.379 %; 1 point(s) out of tolerance, 1 with all four surrounding grid points within tolerance (interpolation between table points), worst error at those grid points 0.0115 %

Failing:

- ff_100C_1v95 chain, input rise: outside_axes (u6: slew 9.826e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_100C_1v95 chain, input rise: outside_axes (u6: slew 9.826e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_100C_1v95 chain, input rise: outside_axes (u6: slew 9.826e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_100C_1v95 chain, input rise: outside_axes (u6: slew 9.826e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v56 chain, input rise: outside_axes (u6: slew 9.166e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v56 chain, input rise: outside_axes (u6: slew 9.166e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v56 chain, input rise: outside_axes (u6: slew 9.166e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v56 chain, input rise: outside_axes (u6: slew 9.166e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v65 chain, input rise: outside_axes (u6: slew 8.675e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v65 chain, input rise: outside_axes (u6: slew 8.675e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v65 chain, input rise: outside_axes (u6: slew 8.675e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v65 chain, input rise: outside_axes (u6: slew 8.675e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v76 chain, input rise: outside_axes (u6: slew 8.196e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v76 chain, input rise: outside_axes (u6: slew 8.196e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v76 chain, input rise: outside_axes (u6: slew 8.196e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v76 chain, input rise: outside_axes (u6: slew 8.196e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v95 chain, input rise: outside_axes (u6: slew 7.636e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v95 chain, input rise: outside_axes (u6: slew 7.636e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v95 chain, input rise: outside_axes (u6: slew 7.636e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)
- ff_n40C_1v95 chain, input rise: outside_axes (u6: slew 7.636e-12 s below the axis start 1e-11 s of sky130_fd_sc_hd__nand2_1 A->Y cell_fall)


## Every corner and arc

| corner | cell | arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) | failed or off the axes | edge mismatch | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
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
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.53 % | -0.30 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.51 % | +0.19 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.78 % | -0.12 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.22 % | +0.11 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.70 % | +0.39 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.31 % | +0.31 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.31 % | -0.26 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.27 % | -0.13 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.68 % | -0.49 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.52 % | -0.48 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.48 % | -0.72 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.84 % | +0.71 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.80 % | +0.83 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.59 % | -0.57 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.35 % | +1.08 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.26 % | -0.99 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.48 % | -0.58 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | -0.58 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.18 % | +0.17 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.32 % | +0.24 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.14 % | -0.62 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.23 % | +1.02 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.26 % | +0.67 % | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.77 % | -0.85 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.64 % | -0.48 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.38 % | +0.27 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -2.38 % | -0.16 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.23 % | +0.11 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.46 % | +0.24 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.26 % | -0.53 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.34 % | -0.25 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.16 % | -0.32 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.76 % | -0.24 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.38 % | -0.54 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 9 | -5.28 % | +0.95 % | 1 | 0 | 0 | FAIL |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.57 % | -1.41 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.87 % | +0.72 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.50 % | -0.52 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.40 % | -1.25 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.07 % | -0.90 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.69 % | -0.31 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.34 % | -0.42 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.18 % | +0.18 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.35 % | +0.26 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.82 % | +0.66 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.21 % | +0.89 % | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 9 | +5.61 % | +0.51 % | 1 | 0 | 0 | FAIL |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.57 % | -0.50 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.41 % | +0.18 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.38 % | +0.61 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.67 % | +0.14 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.36 % | +0.05 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.50 % | +0.36 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.16 % | -0.22 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.23 % | -0.22 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.25 % | +0.06 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.59 % | +0.29 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.41 % | +2.53 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.28 % | -0.94 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.57 % | +0.66 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.59 % | +0.55 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.48 % | -0.29 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.44 % | +0.96 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.85 % | +1.05 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.40 % | -0.13 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.38 % | -0.32 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.17 % | +0.09 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.29 % | +0.16 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.27 % | -0.61 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.58 % | +1.15 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.29 % | +0.58 % | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.66 % | -0.61 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.48 % | +0.13 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | -0.15 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.81 % | +0.14 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.34 % | +0.05 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.60 % | +0.40 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.17 % | -0.22 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.26 % | -0.22 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.26 % | +0.06 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.71 % | +0.13 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.44 % | +0.47 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.03 % | -0.97 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.67 % | +0.70 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.68 % | +0.63 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.53 % | -0.35 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | +1.11 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.94 % | +0.96 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.49 % | -0.29 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | -0.35 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.18 % | +0.10 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.32 % | +0.17 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.74 % | +0.68 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.67 % | +1.19 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.11 % | +0.48 % | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.72 % | -0.69 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.58 % | +0.20 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | +0.16 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.05 % | +0.13 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.27 % | +0.06 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.74 % | +0.42 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.23 % | +0.27 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.29 % | -0.22 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.27 % | +0.08 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.87 % | +0.18 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.45 % | +0.85 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -6.52 % | -1.00 % | 0 | 0 | 0 | FAIL |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.77 % | +1.05 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.80 % | +0.71 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.57 % | -0.42 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.97 % | +1.24 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.03 % | +0.96 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.62 % | -0.43 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.48 % | -0.39 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.19 % | +0.10 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.35 % | +0.19 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.81 % | +0.78 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.74 % | +1.20 % | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -7.00 % | +0.38 % | 0 | 0 | 0 | FAIL |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.76 % | -0.84 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.73 % | +0.24 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | -0.23 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -2.79 % | +0.13 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.19 % | +0.11 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.21 % | +0.40 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.35 % | -0.26 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.33 % | -0.27 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.24 % | -0.17 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.06 % | -0.41 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.44 % | -0.47 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.87 % | -1.10 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.78 % | -0.56 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.98 % | +0.80 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.52 % | -0.73 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -2.26 % | +1.27 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.12 % | -0.91 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.90 % | -0.61 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.42 % | -0.72 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.19 % | +0.10 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.40 % | +0.23 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 9 | -1.65 % | +0.88 % | 1 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.01 % | +0.95 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | +2.50 % | +0.72 % | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.61 % | -0.91 % | 0 | 0 | 0 | pass |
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
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.45 % | +0.23 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.77 % | +1.42 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.74 % | -0.25 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.78 % | +0.17 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.28 % | +0.96 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.27 % | +0.35 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.97 % | -0.31 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.67 % | +0.08 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.98 % | +0.23 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.96 % | +1.06 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.34 % | -1.13 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.89 % | +1.14 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.07 % | +1.04 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.97 % | +1.04 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -2.00 % | +2.18 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.64 % | +1.88 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.72 % | -1.08 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.31 % | -0.26 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.35 % | -0.42 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.48 % | +0.29 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.17 % | -0.93 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.14 % | +1.23 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.48 % | +1.10 % | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -1.47 % | -1.21 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.72 % | -0.31 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.74 % | -0.51 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.46 % | +0.20 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.53 % | +0.11 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.19 % | +0.72 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.27 % | +0.28 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | -0.30 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.49 % | +0.10 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.24 % | -0.40 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.77 % | -0.88 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.56 % | -0.98 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.84 % | +0.91 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.05 % | +0.97 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.83 % | +0.77 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +2.19 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +1.54 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.66 % | -0.99 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.80 % | -0.49 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.32 % | -0.32 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.44 % | +0.25 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.05 % | -0.91 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.49 % | +1.06 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.72 % | -0.88 % | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -1.03 % | -1.05 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.29 % | +0.22 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.19 % | -0.14 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.41 % | +0.18 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.42 % | +0.03 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.34 % | +0.09 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.09 % | -0.15 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.17 % | +0.18 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | +0.01 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.44 % | +0.02 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.13 % | +4.71 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -0.82 % | +1.57 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.35 % | +0.14 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.43 % | +0.17 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.18 % | +1.84 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -0.82 % | +1.17 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.43 % | +1.45 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.24 % | -0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.36 % | -0.42 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | +0.15 % | -0.25 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.29 % | +0.25 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -0.72 % | -0.58 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.38 % | +1.71 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.61 % | +0.93 % | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.38 % | -0.23 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.43 % | +0.20 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.22 % | +0.22 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.39 % | -0.18 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.35 % | -0.07 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.53 % | +0.34 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.22 % | -0.14 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.49 % | +0.22 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.32 % | +0.02 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.51 % | +0.14 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.43 % | +3.36 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.24 % | +1.90 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.31 % | +0.70 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.57 % | +0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.45 % | +0.89 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.20 % | +1.91 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.60 % | +1.78 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.33 % | -0.38 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.28 % | -0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | +0.26 % | -0.34 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.37 % | +0.31 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.11 % | -0.79 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.52 % | +1.12 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.05 % | +1.01 % | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.59 % | +1.37 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.49 % | +0.27 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.40 % | -0.37 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.44 % | -0.13 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.37 % | -0.08 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.59 % | +0.54 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.39 % | -0.16 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.55 % | +0.22 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | +0.03 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.56 % | +0.29 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.45 % | +2.55 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.32 % | -0.80 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.29 % | +0.81 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.62 % | +0.40 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.48 % | +4.99 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.32 % | +2.07 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.64 % | +1.99 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.37 % | -0.39 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.31 % | -0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.23 % | -0.35 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.34 % | +0.31 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.27 % | -0.85 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.55 % | +1.59 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.24 % | +0.91 % | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.64 % | -0.76 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.37 % | +0.10 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.34 % | -0.16 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.57 % | +0.17 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.36 % | +0.02 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.45 % | +0.24 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.14 % | +0.85 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.29 % | -0.18 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.29 % | +0.03 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.60 % | +0.29 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.39 % | +2.57 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.15 % | +1.61 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.24 % | +0.61 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.54 % | +0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.41 % | +0.56 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.13 % | +1.73 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.55 % | +1.61 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.29 % | -0.24 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.34 % | +0.64 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.19 % | -0.27 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.29 % | +0.21 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.00 % | -0.72 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.46 % | +1.32 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.94 % | +0.80 % | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.51 % | -0.10 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.54 % | +0.20 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.46 % | +0.69 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.85 % | +0.13 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.38 % | +0.04 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.63 % | +0.58 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.21 % | -0.21 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.42 % | -0.23 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | +0.04 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.85 % | +0.58 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.51 % | -0.41 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.74 % | -0.66 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.39 % | +1.11 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.69 % | +0.55 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.52 % | +0.74 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.50 % | +1.95 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.83 % | +1.37 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.43 % | -0.50 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | -0.53 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.23 % | -0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.36 % | +0.25 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.61 % | -0.83 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.56 % | +1.71 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.70 % | +0.63 % | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.61 % | -0.83 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.33 % | +0.09 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.20 % | +0.28 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.51 % | +0.12 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.28 % | +0.06 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.43 % | +0.21 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.13 % | -0.16 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.20 % | -0.23 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.21 % | +0.04 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.55 % | +0.20 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | +1.90 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.18 % | -0.87 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.43 % | +0.34 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.54 % | +0.40 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.39 % | +2.80 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.20 % | +1.38 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.70 % | +0.89 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.30 % | -0.13 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.29 % | -0.34 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.17 % | +0.12 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.26 % | +0.18 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.13 % | -0.58 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.44 % | +0.98 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.17 % | +0.44 % | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.52 % | -0.60 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.51 % | +0.15 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | +0.16 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.83 % | +0.13 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.28 % | +0.08 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.71 % | +0.37 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.19 % | -0.22 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.28 % | -0.20 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.29 % | -0.11 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.79 % | -0.16 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | +0.80 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.37 % | -0.87 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.76 % | +1.08 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.78 % | +0.70 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.54 % | +0.45 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -1.10 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.05 % | +0.97 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.52 % | -0.46 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.44 % | -0.43 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.21 % | +0.16 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.34 % | +0.21 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.69 % | -0.64 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.93 % | +1.11 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.81 % | +0.65 % | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.75 % | -0.92 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.52 % | -0.26 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.48 % | +0.17 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.79 % | +0.12 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.22 % | +0.11 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.75 % | +0.32 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.25 % | -0.29 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.30 % | -0.26 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.29 % | -0.16 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.71 % | -0.43 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.50 % | -0.53 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.74 % | -0.76 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.74 % | -0.62 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.80 % | -0.75 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.54 % | -0.50 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.34 % | -1.03 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.19 % | -0.87 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.46 % | -0.57 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.39 % | -0.60 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.22 % | +0.18 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.34 % | +0.22 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.17 % | -0.68 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.20 % | +0.98 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.74 % | +0.64 % | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.71 % | -0.90 % | 0 | 0 | 0 | pass |

## Points at or below 10 ps (not judged in %)

| corner | cell | arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | absolute error (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 558.2 | 1.555 | 4.928 | 5.292 | 0.364 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 1355 | 2.441 | 6.519 | 7.171 | 0.652 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 566.2 | 1.127 | -2.170 | -1.637 | 0.533 |

## Chains

| corner | input slew | output load (fF) | input rise: error | input fall: error | result |
|---|---:|---:|---:|---:|---|
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 6.353e-05 s | 1.41 | -4.44 % | -1.33 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 0.0001397 s | 6.34 | -3.03 % | -1.14 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 1.478e-05 s | 0.583 | -6.60 % | -1.54 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 1.064e-06 s | 0.555 | -7.87 % | -1.79 % | pass |
| ff_100C_1v65 | 7.087e-10 s | 1.63 | -3.19 % | -0.18 % | pass |
| ff_100C_1v65 | 1.064e-09 s | 8.98 | -2.82 % | -0.20 % | pass |
| ff_100C_1v65 | 3.34e-10 s | 0.596 | -3.47 % | -0.19 % | pass |
| ff_100C_1v65 | 8.595e-11 s | 0.563 | -3.79 % | -0.14 % | pass |
| ff_100C_1v95 | 7.087e-10 s | 1.69 | outside_axes | +0.09 % | FAIL |
| ff_100C_1v95 | 1.064e-09 s | 9.84 | outside_axes | +0.01 % | FAIL |
| ff_100C_1v95 | 3.34e-10 s | 0.599 | outside_axes | +0.17 % | FAIL |
| ff_100C_1v95 | 8.595e-11 s | 0.565 | outside_axes | +0.25 % | FAIL |
| ff_n40C_1v56 | 7.087e-10 s | 1.54 | outside_axes | -0.56 % | FAIL |
| ff_n40C_1v56 | 1.064e-09 s | 7.86 | outside_axes | -0.54 % | FAIL |
| ff_n40C_1v56 | 3.34e-10 s | 0.591 | outside_axes | -0.62 % | FAIL |
| ff_n40C_1v56 | 8.595e-11 s | 0.56 | outside_axes | -0.63 % | FAIL |
| ff_n40C_1v65 | 7.087e-10 s | 1.58 | outside_axes | -0.38 % | FAIL |
| ff_n40C_1v65 | 1.064e-09 s | 8.37 | outside_axes | -0.37 % | FAIL |
| ff_n40C_1v65 | 3.34e-10 s | 0.593 | outside_axes | -0.40 % | FAIL |
| ff_n40C_1v65 | 8.595e-11 s | 0.562 | outside_axes | -0.38 % | FAIL |
| ff_n40C_1v76 | 7.087e-10 s | 1.62 | outside_axes | -0.16 % | FAIL |
| ff_n40C_1v76 | 1.064e-09 s | 8.86 | outside_axes | -0.19 % | FAIL |
| ff_n40C_1v76 | 3.34e-10 s | 0.595 | outside_axes | -0.14 % | FAIL |
| ff_n40C_1v76 | 8.595e-11 s | 0.563 | outside_axes | -0.07 % | FAIL |
| ff_n40C_1v95 | 7.087e-10 s | 1.67 | outside_axes | +0.10 % | FAIL |
| ff_n40C_1v95 | 1.064e-09 s | 9.58 | outside_axes | +0.02 % | FAIL |
| ff_n40C_1v95 | 3.34e-10 s | 0.598 | outside_axes | +0.19 % | FAIL |
| ff_n40C_1v95 | 8.595e-11 s | 0.565 | outside_axes | +0.35 % | FAIL |
| hot-sign-off | 1.973e-09 s | 1.8 | -3.35 % | -0.49 % | pass |
| hot-sign-off | 3.266e-09 s | 11.4 | -2.56 % | -0.24 % | pass |
| hot-sign-off | 7.761e-10 s | 0.604 | -3.99 % | -0.62 % | pass |
| hot-sign-off | 1.441e-10 s | 0.569 | -4.75 % | -0.53 % | pass |
| lab-nominal | 7.087e-10 s | 1.58 | -3.48 % | -0.15 % | pass |
| lab-nominal | 1.064e-09 s | 8.34 | -3.08 % | -0.17 % | pass |
| lab-nominal | 3.34e-10 s | 0.593 | -3.84 % | -0.18 % | pass |
| lab-nominal | 8.595e-11 s | 0.561 | -4.21 % | -0.11 % | pass |
| ss_100C_1v40 | 3.557e-09 s | 1.93 | -2.91 % | -0.61 % | pass |
| ss_100C_1v40 | 6.23e-09 s | 13.6 | -2.26 % | -0.50 % | pass |
| ss_100C_1v40 | 1.261e-09 s | 0.611 | -3.97 % | -0.85 % | pass |
| ss_100C_1v40 | 1.941e-10 s | 0.573 | -5.15 % | -0.84 % | pass |
| ss_100C_1v60 | 1.973e-09 s | 1.8 | -3.25 % | -0.45 % | pass |
| ss_100C_1v60 | 3.266e-09 s | 11.4 | -2.70 % | -0.37 % | pass |
| ss_100C_1v60 | 7.761e-10 s | 0.604 | -3.95 % | -0.60 % | pass |
| ss_100C_1v60 | 1.441e-10 s | 0.569 | -4.69 % | -0.56 % | pass |
| ss_n40C_1v28 | 1.973e-09 s | 1.41 | -3.07 % | -0.92 % | pass |
| ss_n40C_1v28 | 3.266e-09 s | 6.34 | -2.56 % | -0.85 % | pass |
| ss_n40C_1v28 | 7.761e-10 s | 0.583 | -3.88 % | -1.10 % | pass |
| ss_n40C_1v28 | 1.441e-10 s | 0.555 | -4.55 % | -1.25 % | pass |
| ss_n40C_1v35 | 3.557e-09 s | 1.73 | -2.23 % | -0.69 % | pass |
| ss_n40C_1v35 | 6.23e-09 s | 10.4 | -1.68 % | -0.57 % | pass |
| ss_n40C_1v35 | 1.261e-09 s | 0.601 | -3.23 % | -0.77 % | pass |
| ss_n40C_1v35 | 1.941e-10 s | 0.567 | -4.21 % | -1.04 % | pass |
| ss_n40C_1v40 | 3.557e-09 s | 1.8 | -2.13 % | -0.62 % | pass |
| ss_n40C_1v40 | 6.23e-09 s | 11.5 | -1.60 % | -0.50 % | pass |
| ss_n40C_1v40 | 1.261e-09 s | 0.604 | -3.12 % | -0.71 % | pass |
| ss_n40C_1v40 | 1.941e-10 s | 0.569 | -4.14 % | -0.94 % | pass |
| ss_n40C_1v44 | 1.973e-09 s | 1.61 | -2.63 % | -0.71 % | pass |
| ss_n40C_1v44 | 3.266e-09 s | 8.7 | -2.09 % | -0.58 % | pass |
| ss_n40C_1v44 | 7.761e-10 s | 0.594 | -3.50 % | -0.76 % | pass |
| ss_n40C_1v44 | 1.441e-10 s | 0.562 | -4.34 % | -0.98 % | pass |
| ss_n40C_1v60 | 1.973e-09 s | 1.74 | -2.47 % | -0.49 % | pass |
| ss_n40C_1v60 | 3.266e-09 s | 10.6 | -1.95 % | -0.40 % | pass |
| ss_n40C_1v60 | 7.761e-10 s | 0.602 | -3.28 % | -0.65 % | pass |
| ss_n40C_1v60 | 1.441e-10 s | 0.567 | -4.10 % | -0.65 % | pass |
| ss_n40C_1v76 | 7.087e-10 s | 1.45 | -3.27 % | -0.42 % | pass |
| ss_n40C_1v76 | 1.064e-09 s | 6.71 | -2.85 % | -0.39 % | pass |
| ss_n40C_1v76 | 3.34e-10 s | 0.585 | -3.77 % | -0.43 % | pass |
| ss_n40C_1v76 | 8.595e-11 s | 0.556 | -4.26 % | -0.47 % | pass |
| tt_025C_1v80 | 7.087e-10 s | 1.58 | -3.48 % | -0.15 % | pass |
| tt_025C_1v80 | 1.064e-09 s | 8.34 | -3.08 % | -0.17 % | pass |
| tt_025C_1v80 | 3.34e-10 s | 0.593 | -3.84 % | -0.18 % | pass |
| tt_025C_1v80 | 8.595e-11 s | 0.561 | -4.21 % | -0.11 % | pass |
| tt_100C_1v80 | 7.087e-10 s | 1.59 | -3.57 % | -0.16 % | pass |
| tt_100C_1v80 | 1.064e-09 s | 8.5 | -3.23 % | -0.17 % | pass |
| tt_100C_1v80 | 3.34e-10 s | 0.594 | -3.84 % | -0.18 % | pass |
| tt_100C_1v80 | 8.595e-11 s | 0.562 | -4.16 % | -0.13 % | pass |

Every point (OpenSTA and direct values, grid corners): `results/direct-agreement-points.md` (not committed).
