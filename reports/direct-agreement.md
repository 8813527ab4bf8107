# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid: 6 per arc and input edge drawn log-uniform inside the table's range from `std::mt19937` seeded with 20250505 plus 7919 per arc, and a fixed four at the middle of each corner cell of the table (first or last interval of each axis; the last interval is where a delay that changes sign bends most). Every point whose two sides switch is judged, delay and output transition each against max(5 %, 2 ps) of the direct value (the requirement's bound): relative from 40 ps up, absolute below, negative and near-zero delays included. An arc passes when it has a judged point, no point failed, OpenSTA and the direct run switch the output the same way, and no point is past its bound; a corner with no judged point fails. The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

The gates are the worst |error| over the arcs and chain edges checked. A cell or arc that reports/unmet.md leaves out (its "Left out" table, `--left-out`) is not in the Liberty: it is not sampled, judged or counted, and is named below.

Result: **20 arc or chain edges fail**

- Gate `direct-worst-delay-error`: 4.63 % (bound <= 5 %)
  - from ss_100C_1v40 nand2_1 `A ^ -> Y` (delay -4.63 %)
- Gate `direct-worst-delay-abs-error`: 1.38 ps (bound <= 2 ps)
  - from ff_n40C_1v65 nand2_1 `A ^ -> Y` (delay -1.38 ps)
- Gate `direct-worst-transition-error`: 4.99 % (bound <= 5 %)
  - from ss_n40C_1v40 lpflow_clkbufkapwr_8 `A v -> X` (transition +4.99 %)
- Gate `direct-worst-transition-abs-error`: 0.621 ps (bound <= 2 ps)
  - from ff_n40C_1v56 lpflow_isobufsrc_4 `A v -> X` (transition +0.62 ps)
- Gate `direct-worst-chain-error`: 7.85 % (bound <= 10 %)
  - from cold-near-threshold, VDD outside the kit's 1.28..1.95 V chain at slew 1.064e-06 s, load 0.555 fF, input rise (-7.85 %)
- Figure `direct-failed-edges`: 20 edges (target <= 0 edges)

Left out (reports/unmet.md), not checked:

- `liberty ss_100C_1v60 nand2_1 A Y` (`direct-worst-delay-abs-error`, −3.62 ps (`A ^ -> Y` at 3.99 ns, 0.678 fF, the middle of the last slew and first load interval: OpenSTA 27.82 ps, direct 31.44 ps; `A v -> Y` within +0.02 ps and −1.05 %) when listed, reports/unmet.md:47): the chain at ss_100C_1v60 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_100C_1v60 lpflow_isobufsrc_4 SLEEP X` (`direct-worst-delay-error`, −5.45 % (`SLEEP ^ -> X` at 3.99 ns, 0.697 fF, the middle of the last slew and first load interval: OpenSTA 69.93 ps, direct 73.96 ps) when listed, reports/unmet.md:48): not checked at ss_100C_1v60, the arc is left out
- `liberty ss_100C_1v60 nand2_1 A Y` (`direct-worst-delay-abs-error`, −3.62 ps (`A ^ -> Y` at 3.99 ns, 0.678 fF, the middle of the last slew and first load interval: OpenSTA 27.82 ps, direct 31.44 ps; `A v -> Y` within +0.02 ps and −1.05 %) when listed, reports/unmet.md:47): not checked at ss_100C_1v60, the arc is left out
- `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` (`ring-error-ss-n40c-1v28`, 10.3 % (the row above) when listed, reports/unmet.md:59): not checked at ss_n40C_1v28, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`, 10.3 % (OpenSTA 0.7443 GHz, ngspice 0.6748 GHz) when listed, reports/unmet.md:58): not checked at ss_n40C_1v28, nand2_1 is left out
- `liberty ss_n40C_1v28 lpflow_isobufsrc_4 A X` (`direct-worst-transition-error`, +6.02 % (`A v -> X` at 3.99 ns, 0.639 fF, the middle of the last slew and first load interval: OpenSTA 108.1 ps, direct 102.0 ps; delay −0.21 %) when listed, reports/unmet.md:49): the chain at ss_n40C_1v28 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_n40C_1v28 lpflow_isobufsrc_4 A X` (`direct-worst-transition-error`, +6.02 % (`A v -> X` at 3.99 ns, 0.639 fF, the middle of the last slew and first load interval: OpenSTA 108.1 ps, direct 102.0 ps; delay −0.21 %) when listed, reports/unmet.md:49): not checked at ss_n40C_1v28, the arc is left out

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

| corner | cell | arc | points | judged | worst delay error (>= 40 ps, 5 %) | worst delay error (< 40 ps, 2 ps) | worst transition error (>= 40 ps, 5 %) | worst transition error (< 40 ps, 2 ps) | past the bound | failed or off the axes | edge mismatch | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.30 % | - | +1.47 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.96 % | - | +0.93 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.42 % | - | +1.52 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.96 % | - | +0.38 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.35 % | - | +1.31 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.91 % | - | +0.98 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -1.27 % | - | +0.93 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | +1.75 % | - | +0.38 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | +3.12 % | - | +0.68 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | - | +4.94 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.49 % | - | +3.43 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.54 % | - | +0.17 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.74 % | - | +0.53 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.40 % | - | +4.43 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -2.48 % | - | +1.18 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.33 % | - | +2.36 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.82 % | - | -0.14 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -1.02 % | - | -1.95 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | +1.18 % | - | +0.25 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.04 % | - | -1.96 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.47 % | - | +0.91 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.91 % | - | +4.90 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.11 % | - | +1.64 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.83 % | - | +3.57 % | - | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.99 % | - | -0.62 % | +0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.51 % | - | -0.55 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.92 % | - | +0.06 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.27 % | - | +0.02 % | +0.03 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.34 % | - | -0.58 % | +0.02 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.31 % | - | -0.33 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.54 % | - | -0.24 % | -0.10 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.28 % | - | +0.05 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.69 % | - | -0.49 % | -0.01 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.52 % | - | -0.49 % | +0.15 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.62 % | -0.70 ps | -1.03 % | +0.11 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.84 % | - | -0.70 % | -0.00 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.80 % | - | -0.78 % | -0.01 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.55 % | - | -0.57 % | -0.12 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.35 % | -0.26 ps | +1.21 % | -0.09 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.26 % | -0.21 ps | +1.21 % | +0.29 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.76 % | - | -0.58 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | - | -0.58 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.63 % | - | +0.17 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.36 % | - | +0.24 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.14 % | -0.60 ps | +0.97 % | -0.00 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.85 % | +0.02 ps | +1.02 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.51 % | -0.04 ps | +0.64 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_100C_1v65 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.77 % | +0.01 ps | -0.85 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.64 % | -0.87 ps | +0.02 % | -0.19 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.38 % | - | +0.19 % | -0.12 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.64 % | -0.70 ps | +0.08 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.23 % | - | +0.02 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.46 % | -0.86 ps | +0.24 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.26 % | - | -0.53 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.34 % | -0.53 ps | -0.24 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.23 % | - | +0.06 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.98 % | - | -0.24 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.38 % | - | +0.51 % | -0.15 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.84 % | -0.65 ps | -1.01 % | +0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.57 % | +0.00 ps | +0.56 % | -0.00 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.87 % | - | +0.52 % | -0.17 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.40 % | - | -0.42 % | -0.12 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.40 % | -0.42 ps | +1.15 % | -0.24 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.07 % | -0.17 ps | +1.09 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.15 % | - | -0.31 % | -0.10 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.34 % | - | -0.42 % | +0.11 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.99 % | - | +0.18 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.49 % | - | +0.26 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.20 % | -0.36 ps | +0.96 % | +0.10 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.67 % | +0.03 ps | +0.89 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.83 % | -0.44 ps | +0.66 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.57 % | +0.02 ps | +0.75 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.85 % | - | +0.18 % | -0.11 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.49 % | - | +0.61 % | -0.15 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.70 % | - | +0.02 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.44 % | - | +0.04 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.91 % | - | +0.36 % | -0.14 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.42 % | - | -0.22 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.53 % | - | -0.22 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.45 % | - | +0.02 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.71 % | - | +0.29 % | +0.05 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.44 % | - | +0.47 % | +0.62 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.80 % | -0.19 ps | -0.99 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.57 % | - | +0.44 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.71 % | - | +0.55 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.44 % | - | -0.34 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -3.03 % | -0.16 ps | +1.29 % | +0.12 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.85 % | +0.01 ps | +1.05 % | -0.18 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.72 % | - | -0.30 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.38 % | - | -0.32 % | - | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.65 % | - | +0.09 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.42 % | - | +0.16 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.73 % | +0.00 ps | +1.13 % | -0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.58 % | +0.02 ps | +1.09 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.65 % | -0.02 ps | +0.82 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.66 % | +0.00 ps | -0.61 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.06 % | - | +0.13 % | -0.16 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.51 % | - | +0.13 % | -0.19 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.89 % | - | +0.03 % | +0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.43 % | - | +0.01 % | +0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.16 % | - | +0.40 % | -0.16 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.47 % | - | -0.15 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | - | -0.22 % | -0.05 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.44 % | - | +0.03 % | +0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.86 % | - | -0.18 % | +0.05 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | - | +0.54 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.03 % | -1.27 ps | -1.03 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.67 % | - | +0.53 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.85 % | - | +0.63 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.47 % | - | -0.38 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -1.11 ps | +1.30 % | +0.13 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.94 % | +0.01 ps | +0.72 % | -0.09 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.85 % | - | -0.43 % | -0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | - | -0.35 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.77 % | - | +0.10 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.49 % | - | +0.17 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.17 % | -1.38 ps | +1.14 % | +0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.67 % | +0.02 ps | +0.76 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -3.14 % | -0.02 ps | +0.85 % | -0.09 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.72 % | +0.01 ps | -0.69 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.39 % | - | +0.01 % | -0.21 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.49 % | - | +0.15 % | -0.28 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.28 % | - | +0.04 % | -0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.34 % | - | +0.01 % | +0.02 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.67 % | -0.02 ps | +0.42 % | -0.19 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.41 % | - | +0.27 % | -0.19 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.76 % | - | -0.22 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | - | +0.03 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.07 % | - | -0.29 % | +0.04 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | - | +0.58 % | +0.19 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.71 % | -0.98 ps | -1.08 % | -0.07 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.77 % | - | +0.57 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.01 % | - | +0.66 % | -0.14 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.47 % | - | -0.44 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.97 % | -0.62 ps | +1.31 % | -0.14 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.03 % | +0.01 ps | +0.86 % | +0.12 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.03 % | - | -0.58 % | -0.01 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.48 % | - | -0.39 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.90 % | - | +0.10 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.55 % | - | +0.19 % | -0.06 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.37 % | -0.93 ps | +1.15 % | +0.13 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.69 % | +0.02 ps | +0.86 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.91 % | -1.14 ps | +0.89 % | -0.10 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.76 % | +0.01 ps | -0.84 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.72 % | -1.05 ps | +0.01 % | -0.23 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | - | +0.19 % | -0.18 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.25 % | -0.80 ps | +0.05 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.21 % | - | +0.01 % | +0.04 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.21 % | -1.10 ps | +0.40 % | -0.20 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.35 % | - | +0.26 % | -0.14 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.33 % | -0.63 ps | -0.19 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.24 % | - | +0.02 % | -0.03 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.52 % | - | -0.41 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.44 % | - | +0.57 % | -0.09 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.02 % | -0.52 ps | -1.21 % | -0.08 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.78 % | +0.02 ps | +0.58 % | +0.00 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.27 % | - | +0.50 % | -0.25 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.47 % | - | -0.73 % | -0.17 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -2.26 % | -0.48 ps | +1.33 % | -0.23 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.12 % | -0.21 ps | +0.95 % | -0.13 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.40 % | - | -0.61 % | -0.22 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.42 % | - | -0.72 % | -0.14 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.45 % | - | +0.10 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.71 % | - | +0.23 % | -0.04 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.65 % | -0.34 ps | +1.14 % | +0.10 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.73 % | +0.02 ps | +0.86 % | -0.31 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.17 % | -0.27 ps | +0.90 % | -0.10 ps | 0 | 0 | 0 | pass |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.61 % | +0.01 ps | -0.91 % | +0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.79 % | - | -1.32 % | -0.12 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -1.02 % | - | -0.89 % | -0.18 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.61 % | - | +0.35 % | -0.26 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.27 % | - | +0.29 % | -0.19 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.82 % | - | -1.03 % | +0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.71 % | - | -0.87 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -1.20 % | - | -0.25 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.66 % | - | +0.02 % | -0.21 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.89 % | - | -0.36 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.35 % | - | +0.38 % | -0.03 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.67 % | +0.12 ps | -0.98 % | +0.41 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.73 % | - | +0.68 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.12 % | - | -0.77 % | -0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.89 % | - | -0.81 % | -0.21 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +0.13 ps | +1.97 % | +0.12 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +0.05 ps | +1.80 % | -0.20 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.16 % | - | -1.01 % | -0.07 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.80 % | - | -0.54 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.08 % | - | +0.23 % | -0.17 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.85 % | - | +0.25 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.22 % | -0.90 ps | +2.75 % | -0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -1.47 % | +0.20 ps | +3.18 % | +0.00 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.75 % | -0.06 ps | +1.99 % | +0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.50 % | - | +3.14 % | +0.01 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.17 % | - | +0.01 % | -0.24 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.48 % | - | +0.15 % | -0.30 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.94 % | - | +0.03 % | -0.02 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.34 % | - | +0.02 % | -0.02 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.33 % | - | +0.37 % | -0.22 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.37 % | - | -0.46 % | -0.06 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | - | -0.20 % | -0.07 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | - | +0.06 % | -0.02 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.91 % | - | -0.33 % | +0.03 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | - | -0.54 % | +0.17 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.64 % | -0.96 ps | -1.02 % | +0.09 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.76 % | - | -0.72 % | -0.00 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.82 % | - | -0.47 % | -0.16 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.50 % | - | -0.33 % | -0.20 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -0.62 ps | +1.25 % | +0.18 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.05 % | +0.01 ps | +1.12 % | -0.10 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.87 % | - | -0.61 % | -0.05 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.44 % | - | -0.43 % | -0.06 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.67 % | - | +0.16 % | -0.05 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.47 % | - | +0.21 % | -0.06 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.26 % | -0.90 ps | +1.06 % | -0.00 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.70 % | +0.02 ps | +0.90 % | -0.32 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.84 % | -0.89 ps | +0.73 % | -0.11 ps | 0 | 0 | 0 | pass |
| lab-nominal | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.75 % | -0.00 ps | -0.92 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.73 % | - | -0.87 % | -0.03 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.98 % | - | -0.78 % | -0.06 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.84 % | - | -0.25 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.96 % | - | -0.33 % | -0.03 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.80 % | - | +0.96 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -1.01 % | - | -0.50 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -1.43 % | - | +0.45 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.97 % | - | -0.43 % | +0.02 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.65 % | - | -0.71 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -1.02 % | - | +1.06 % | -0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -3.29 % | +0.02 ps | -1.40 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.89 % | - | -1.42 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.31 % | - | +0.97 % | -0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -1.14 % | - | -0.69 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -2.00 % | +0.05 ps | +2.18 % | +0.55 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.59 % | +0.01 ps | +1.88 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.32 % | - | -1.08 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -1.03 % | - | -0.32 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.35 % | - | -0.72 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.08 % | - | +0.29 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -4.63 % | +0.01 ps | +1.75 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.99 % | - | +1.23 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.94 % | - | +1.10 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v40 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -1.47 % | - | -1.21 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.65 % | - | -1.02 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.78 % | - | -0.98 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.69 % | - | -0.10 % | -0.03 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.65 % | - | +0.02 % | -0.09 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.82 % | - | -1.03 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.71 % | - | -0.87 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -1.20 % | - | -0.25 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.66 % | - | +0.02 % | -0.21 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.43 % | - | -0.74 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.77 % | - | -0.88 % | -0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.12 % | - | -0.77 % | -0.01 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.89 % | - | -0.81 % | -0.21 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +0.05 ps | +1.97 % | +0.12 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +0.01 ps | +1.80 % | -0.20 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.16 % | - | -1.01 % | -0.07 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.80 % | - | -0.54 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.08 % | - | +0.23 % | -0.17 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.85 % | - | +0.25 % | - | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -4.04 % | -0.02 ps | -1.04 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.66 % | - | +1.19 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.45 % | - | +0.19 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.33 % | - | +1.93 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.40 % | - | -0.09 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.42 % | - | +0.03 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.47 % | - | +0.54 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.23 % | - | +0.20 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.40 % | - | +0.20 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | - | +0.04 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -0.92 % | +0.00 ps | -0.80 % | -0.13 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.42 % | - | +0.39 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.47 % | - | +0.32 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.31 % | - | +3.30 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.41 % | - | -0.28 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.36 % | - | -0.42 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.36 % | - | +0.11 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.29 % | - | +0.26 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.74 % | - | +0.57 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.45 % | - | -0.47 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.68 % | - | +0.29 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.43 % | - | -0.09 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.78 % | - | +0.34 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.36 % | - | -0.14 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | - | -0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.43 % | - | +0.02 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.82 % | - | +1.06 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.45 % | - | +0.86 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.37 % | +0.01 ps | -1.15 % | -0.18 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.45 % | - | +0.70 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.70 % | - | +0.28 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.45 % | - | -0.28 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.20 % | -0.12 ps | +2.07 % | +0.41 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.61 % | - | +1.78 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.66 % | - | +0.43 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.33 % | - | -0.37 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.66 % | - | -0.19 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.51 % | - | +0.31 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.54 % | +0.00 ps | +1.93 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.55 % | - | -0.26 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.26 % | -0.00 ps | +1.36 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.59 % | - | +1.37 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.83 % | - | +0.27 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.47 % | - | -0.48 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.78 % | - | -0.10 % | +0.27 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.46 % | - | -0.08 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.87 % | - | +0.54 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.40 % | - | +0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.70 % | - | -0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.46 % | - | -0.04 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.94 % | - | +0.45 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.48 % | - | +2.55 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.56 % | +0.01 ps | -1.18 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.48 % | - | +0.81 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.77 % | - | +0.40 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.47 % | - | +4.99 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.32 % | -0.11 ps | +2.07 % | +0.42 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.65 % | -0.09 ps | +1.99 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.74 % | - | -0.38 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.36 % | - | -0.28 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.77 % | - | -0.19 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.58 % | - | +0.31 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.89 % | +0.00 ps | +1.94 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.59 % | - | +1.14 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.48 % | -0.00 ps | +1.36 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.64 % | - | -0.76 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.64 % | - | +0.34 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.41 % | - | -0.47 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.57 % | - | -0.09 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.38 % | - | -0.09 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.68 % | - | +0.24 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.31 % | - | -0.15 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.50 % | - | +0.17 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.39 % | - | +0.03 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.70 % | - | +0.70 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.41 % | - | +0.57 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.29 % | +0.01 ps | -1.07 % | -0.13 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.39 % | - | +0.61 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.62 % | - | +0.28 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.41 % | - | -0.38 % | +0.09 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.13 % | -0.09 ps | +1.73 % | +0.29 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.51 % | -0.07 ps | +1.61 % | +0.35 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.58 % | - | -0.24 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.34 % | - | -0.50 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.52 % | - | -0.17 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.41 % | - | +0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.43 % | +0.00 ps | +1.61 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.47 % | - | +0.87 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.13 % | -0.01 ps | +1.13 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.42 % | - | -0.25 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.93 % | - | -0.43 % | -0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.49 % | - | +0.69 % | -0.07 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.89 % | - | -0.08 % | +0.09 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.46 % | - | -0.03 % | -0.05 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.98 % | - | +0.58 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.44 % | - | -0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.75 % | - | -0.21 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.47 % | - | +0.01 % | -0.06 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.04 % | - | +0.58 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.51 % | - | +0.62 % | +0.08 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -2.48 % | +0.02 ps | -1.25 % | +0.03 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.48 % | - | +1.11 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.82 % | - | +0.55 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.52 % | - | -0.42 % | -0.14 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.83 % | -0.07 ps | +1.95 % | -0.05 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.83 % | -0.02 ps | +1.37 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.81 % | - | -0.50 % | -0.05 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.43 % | - | -0.53 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.82 % | - | +0.13 % | -0.12 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.60 % | - | +0.25 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -3.54 % | +0.00 ps | +1.62 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.58 % | +0.02 ps | +1.54 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -2.18 % | -0.02 ps | +1.16 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.50 % | - | +0.70 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -0.64 % | - | +0.09 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.39 % | - | +0.28 % | -0.13 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.52 % | - | +0.04 % | -0.02 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.35 % | - | +0.02 % | -0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -0.69 % | - | +0.21 % | -0.08 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.28 % | - | -0.16 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.40 % | - | -0.16 % | -0.03 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.36 % | - | +0.02 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.67 % | - | +0.20 % | +0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.38 % | - | +0.33 % | +0.43 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.61 % | -0.21 ps | -0.94 % | +0.11 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.43 % | - | +0.47 % | +0.01 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.59 % | - | +0.32 % | -0.14 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.38 % | - | -0.14 % | +0.52 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.33 % | -0.17 ps | +1.21 % | +0.38 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -0.70 % | +0.00 ps | +0.82 % | -0.17 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.55 % | - | -0.11 % | +0.04 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.29 % | - | -0.34 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.42 % | - | +0.12 % | -0.04 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.33 % | - | +0.18 % | - | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -2.30 % | +0.00 ps | +1.11 % | -0.00 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.44 % | +0.02 ps | +0.70 % | +0.37 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -1.49 % | -0.02 ps | +0.83 % | -0.09 ps | 0 | 0 | 0 | pass |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.52 % | - | -0.60 % | +0.01 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.17 % | - | +0.01 % | -0.24 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.48 % | - | +0.15 % | -0.30 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.94 % | - | +0.03 % | -0.02 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.34 % | - | +0.02 % | -0.02 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.33 % | - | +0.37 % | -0.22 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.37 % | - | -0.46 % | -0.06 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.62 % | - | -0.20 % | -0.07 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.35 % | - | +0.06 % | -0.02 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.91 % | - | -0.33 % | +0.03 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.47 % | - | -0.54 % | +0.17 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.64 % | -0.96 ps | -1.02 % | +0.09 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.76 % | - | -0.72 % | -0.00 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.82 % | - | -0.47 % | -0.16 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.50 % | - | -0.33 % | -0.20 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.67 % | -0.62 ps | +1.25 % | +0.18 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.05 % | +0.01 ps | +1.12 % | -0.10 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.87 % | - | -0.61 % | -0.05 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.44 % | - | -0.43 % | -0.06 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.67 % | - | +0.16 % | -0.05 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.47 % | - | +0.21 % | -0.06 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.26 % | -0.90 ps | +1.06 % | -0.00 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.70 % | +0.02 ps | +0.90 % | -0.32 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.84 % | -0.89 ps | +0.73 % | -0.11 ps | 0 | 0 | 0 | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.75 % | -0.00 ps | -0.92 % | +0.01 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.06 % | - | +0.01 % | -0.25 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.48 % | - | +0.16 % | -0.26 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -0.91 % | - | +0.04 % | -0.03 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.27 % | - | +0.03 % | -0.03 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.34 % | - | +0.32 % | -0.24 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.29 % | - | -0.41 % | -0.07 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -0.58 % | - | -0.22 % | -0.10 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.29 % | - | +0.07 % | -0.03 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -0.75 % | - | -0.43 % | +0.00 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.50 % | - | -0.54 % | -0.10 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP ^ -> X | 10 | 10 | -1.65 % | -0.75 ps | -1.04 % | +0.13 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP v -> X | 10 | 10 | -0.74 % | - | +0.64 % | -0.00 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -0.80 % | - | +0.43 % | -0.29 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.54 % | - | -0.50 % | -0.20 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.34 % | -0.41 ps | +1.20 % | +0.21 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.19 % | -0.21 ps | +1.25 % | +0.24 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -0.75 % | - | -0.57 % | -0.07 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -0.39 % | - | -0.60 % | -0.05 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -0.59 % | - | +0.18 % | -0.06 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.41 % | - | +0.22 % | -0.05 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | A ^ -> Y | 10 | 10 | -1.16 % | -0.69 ps | +0.97 % | -0.00 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | A v -> Y | 10 | 10 | -0.79 % | +0.02 ps | +0.98 % | +0.00 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -0.73 % | -0.63 ps | +0.61 % | -0.09 ps | 0 | 0 | 0 | pass |
| tt_100C_1v80 | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.71 % | +0.01 ps | -0.90 % | +0.01 ps | 0 | 0 | 0 | pass |

## Points past the bound

No judged point is past its bound.

## Chains

| corner | input slew | output load (fF) | input rise: error | input fall: error | result |
|---|---:|---:|---:|---:|---|
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 6.353e-05 s | 1.41 | -4.43 % | -1.26 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 0.0001397 s | 6.34 | -3.03 % | -1.10 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 1.478e-05 s | 0.583 | -6.59 % | -1.44 % | pass |
| cold-near-threshold, VDD outside the kit's 1.28..1.95 V | 1.064e-06 s | 0.555 | -7.85 % | -1.68 % | pass |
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
| hot-sign-off | 1.973e-09 s | 1.8 | -3.31 % | -0.48 % | pass |
| hot-sign-off | 3.266e-09 s | 11.4 | -2.54 % | -0.23 % | pass |
| hot-sign-off | 7.761e-10 s | 0.604 | -3.93 % | -0.59 % | pass |
| hot-sign-off | 1.441e-10 s | 0.569 | -4.68 % | -0.49 % | pass |
| lab-nominal | 7.087e-10 s | 1.58 | -3.48 % | -0.15 % | pass |
| lab-nominal | 1.064e-09 s | 8.34 | -3.08 % | -0.17 % | pass |
| lab-nominal | 3.34e-10 s | 0.593 | -3.84 % | -0.18 % | pass |
| lab-nominal | 8.595e-11 s | 0.561 | -4.21 % | -0.11 % | pass |
| ss_100C_1v40 | 3.557e-09 s | 1.93 | -2.91 % | -0.61 % | pass |
| ss_100C_1v40 | 6.23e-09 s | 13.6 | -2.26 % | -0.50 % | pass |
| ss_100C_1v40 | 1.261e-09 s | 0.611 | -3.97 % | -0.85 % | pass |
| ss_100C_1v40 | 1.941e-10 s | 0.573 | -5.15 % | -0.84 % | pass |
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
