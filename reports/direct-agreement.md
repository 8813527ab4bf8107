# Direct transistor-level agreement

Written by `joulescale direct` (`make direct`); do not edit by hand.

OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point (`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid: 6 per arc and input edge drawn log-uniform inside the table's range from `std::mt19937` seeded with 20250505 plus 7919 per arc, and a fixed four at the middle of each corner cell of the table (first or last interval of each axis; the last interval is where a delay that changes sign bends most). Every point whose two sides switch is judged, delay and output transition each against max(5 %, 2 ps) of the direct value (the requirement's bound): relative from 40 ps up, absolute below, negative and near-zero delays included. An arc passes when it has a judged point, no point failed, OpenSTA and the direct run switch the output the same way, and no point is past its bound; a corner with no judged point fails. The chain (inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay (`report_checks`, net loads from our Liberty pin capacitances): within 10 %.

The gates are the worst |error| over the arcs and chain edges checked, and `direct-failed-edges`: the arc edges not judged in full and the chain edges not compared (a point OpenSTA would read off a table's axes, a failed or edge-mismatched run, a corner with no judged point), so a timed path that cannot be judged fails a gate (issue 57). A cell or arc that reports/unmet.md leaves out (its "Left out" table, `--left-out`) is not in the Liberty: it is not sampled, judged or counted, and is named below.

Result: **all arcs and chains pass**

- Gate `direct-worst-delay-error`: 4.04 % (bound <= 5 %)
  - from hot-sign-off nand2_1 `B ^ -> Y` (delay -4.04 %)
- Gate `direct-worst-delay-abs-error`: 0.963 ps (bound <= 2 ps)
  - from lab-nominal lpflow_isobufsrc_4 `SLEEP ^ -> X` (delay -0.96 ps)
- Gate `direct-worst-transition-error`: 1.97 % (bound <= 5 %)
  - from hot-sign-off lpflow_clkinvkapwr_2 `A ^ -> Y` (transition +1.97 %)
- Gate `direct-worst-transition-abs-error`: 0.525 ps (bound <= 2 ps)
  - from ss_n40C_1v76 lpflow_clkbufkapwr_8 `A v -> X` (transition +0.52 ps)
- Gate `direct-failed-edges`: 0 edges (bound <= 0 edges)
- Gate `direct-worst-chain-error`: 4.26 % (bound <= 10 %)
  - from ss_n40C_1v76 chain at slew 8.595e-11 s, load 0.556 fF, input rise (-4.26 %)

Left out (reports/unmet.md), not checked:

- `liberty cold-near-threshold lpflow_inputiso0p_1 A X` (`heldback-worst-transition-error`, +5.19 % (fall_transition at 35.9 µs, 0.5 fF) when listed, reports/unmet.md:67): the chain at cold-near-threshold is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty cold-near-threshold lpflow_inputiso0p_1 A X` (`heldback-worst-transition-error`, +5.19 % (fall_transition at 35.9 µs, 0.5 fF) when listed, reports/unmet.md:67): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_inputiso1n_1 A X` (`heldback-worst-transition-error`, +6.59 % (fall_transition at 121 µs, 52.6 fF) when listed, reports/unmet.md:68): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_isobufsrc_4 A X` (`heldback-worst-transition-error`, +14.45 % (fall_transition at 181.3 µs, 0.97 fF; the case c-cold-interp reads +5.03 … +5.10 % at its three points) when listed, reports/unmet.md:64): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-transition-error`, +7.03 % (fall_transition at 0.628 µs, 21.4 fF; the case c-cold-interp reads −5.24 % cell_fall and +5.69 % rise_transition) when listed, reports/unmet.md:65): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_clkbufkapwr_8 A X` (`heldback-worst-transition-error`, +14.20 % (fall_transition at 181.3 µs, 26.4 fF) when listed, reports/unmet.md:69): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_clkinvkapwr_2 A Y` (`heldback-worst-transition-error`, +5.72 % (fall_transition at 0.628 µs, 1.40 fF; the case c-cold-interp reads +5.36 % at 940.9 ns, 3.94 fF) when listed, reports/unmet.md:66): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold lpflow_inputisolatch_1 D Q` (`heldback-worst-transition-error`, +8.39 % (fall_transition at 181.3 µs, 31.3 fF) when listed, reports/unmet.md:70): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold nand2_1 A Y` (`heldback-worst-transition-error`, +5.07 % (rise_transition at 35.9 µs, 0.5 fF) when listed, reports/unmet.md:71): not checked at cold-near-threshold, the arc is left out
- `liberty cold-near-threshold nand2_1 B Y` (`heldback-worst-transition-error`, +6.01 % (fall_transition at 0.628 µs, 0.5 fF) when listed, reports/unmet.md:72): not checked at cold-near-threshold, the arc is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_inputiso0p_1 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_inputiso1n_1 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_isobufsrc_4 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_clkbufkapwr_8 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_clkinvkapwr_2 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, lpflow_inputisolatch_1 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): not checked at ff_100C_1v95, nand2_1 is left out
- `liberty ff_100C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:78): the chain at ff_100C_1v95 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_inputiso0p_1 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_inputiso1n_1 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_isobufsrc_4 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_clkbufkapwr_8 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_clkinvkapwr_2 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, lpflow_inputisolatch_1 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): not checked at ff_n40C_1v56, nand2_1 is left out
- `liberty ff_n40C_1v56` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:79): the chain at ff_n40C_1v56 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_inputiso0p_1 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_inputiso1n_1 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_isobufsrc_4 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_clkbufkapwr_8 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_clkinvkapwr_2 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, lpflow_inputisolatch_1 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): not checked at ff_n40C_1v65, nand2_1 is left out
- `liberty ff_n40C_1v65` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:80): the chain at ff_n40C_1v65 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_inputiso0p_1 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_inputiso1n_1 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_isobufsrc_4 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_clkbufkapwr_8 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_clkinvkapwr_2 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, lpflow_inputisolatch_1 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): not checked at ff_n40C_1v76, nand2_1 is left out
- `liberty ff_n40C_1v76` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:81): the chain at ff_n40C_1v76 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_inputiso0p_1 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_inputiso1n_1 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_isobufsrc_4 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_clkbufkapwr_8 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_clkinvkapwr_2 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, lpflow_inputisolatch_1 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): not checked at ff_n40C_1v95, nand2_1 is left out
- `liberty ff_n40C_1v95` (`direct-failed-edges`, 4 chain edges not judged (input rise: `outside_axes`, clkinvkapwr_2 gives nand2_1 a slew below the tables' first index, 10 ps; at ff_n40C_1v95 7.20 ps, the case c-ff-chain-slew) when listed, reports/unmet.md:82): the chain at ff_n40C_1v95 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty hot-sign-off nand2_1 A Y` (`heldback-worst-delay-abs-error`, −3.57 ps (cell_fall at 3.859 ns, 0.654 fF: the middle of the last slew interval 2.979–5 ns; −5.54 % at 0.857 fF) when listed, reports/unmet.md:62): the chain at hot-sign-off is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty hot-sign-off lpflow_isobufsrc_4 SLEEP X` (`heldback-worst-delay-error`, −5.30 % (cell_fall at 3.859 ns, 0.5 fF) when listed, reports/unmet.md:63): not checked at hot-sign-off, the arc is left out
- `liberty hot-sign-off nand2_1 A Y` (`heldback-worst-delay-abs-error`, −3.57 ps (cell_fall at 3.859 ns, 0.654 fF: the middle of the last slew interval 2.979–5 ns; −5.54 % at 0.857 fF) when listed, reports/unmet.md:62): not checked at hot-sign-off, the arc is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_inputiso0p_1 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_inputiso1n_1 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_isobufsrc_4 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_clkbufkapwr_8 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_clkinvkapwr_2 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, lpflow_inputisolatch_1 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): not checked at ss_100C_1v40, nand2_1 is left out
- `liberty ss_100C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:87): the chain at ss_100C_1v40 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_100C_1v60 nand2_1 A Y` (`direct-worst-delay-abs-error`, −3.62 ps (`A ^ -> Y` at 3.99 ns, 0.678 fF, the middle of the last slew and first load interval: OpenSTA 27.82 ps, direct 31.44 ps; `A v -> Y` within +0.02 ps and −1.05 %) when listed, reports/unmet.md:46): the chain at ss_100C_1v60 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_100C_1v60 lpflow_isobufsrc_4 SLEEP X` (`direct-worst-delay-error`, −5.45 % (`SLEEP ^ -> X` at 3.99 ns, 0.697 fF, the middle of the last slew and first load interval: OpenSTA 69.93 ps, direct 73.96 ps) when listed, reports/unmet.md:47): not checked at ss_100C_1v60, the arc is left out
- `liberty ss_100C_1v60 nand2_1 A Y` (`direct-worst-delay-abs-error`, −3.62 ps (`A ^ -> Y` at 3.99 ns, 0.678 fF, the middle of the last slew and first load interval: OpenSTA 27.82 ps, direct 31.44 ps; `A v -> Y` within +0.02 ps and −1.05 %) when listed, reports/unmet.md:46): not checked at ss_100C_1v60, the arc is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): not checked at ss_n40C_1v28, lpflow_inputiso0p_1 is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): not checked at ss_n40C_1v28, lpflow_inputiso1n_1 is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): not checked at ss_n40C_1v28, lpflow_isobufsrc_4 is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): not checked at ss_n40C_1v28, lpflow_clkbufkapwr_8 is left out
- `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` (`ring-error-ss-n40c-1v28`, 10.3 % (the row above) when listed, reports/unmet.md:58): not checked at ss_n40C_1v28, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): not checked at ss_n40C_1v28, lpflow_inputisolatch_1 is left out
- `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`, 10.3 % (OpenSTA 0.7443 GHz, ngspice 0.6748 GHz) when listed, reports/unmet.md:57): not checked at ss_n40C_1v28, nand2_1 is left out
- `liberty ss_n40C_1v28` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:88): the chain at ss_n40C_1v28 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_inputiso0p_1 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_inputiso1n_1 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_isobufsrc_4 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_clkbufkapwr_8 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, lpflow_inputisolatch_1 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): not checked at ss_n40C_1v35, nand2_1 is left out
- `liberty ss_n40C_1v35` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:89): the chain at ss_n40C_1v35 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_inputiso0p_1 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_inputiso1n_1 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_isobufsrc_4 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_clkbufkapwr_8 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, lpflow_inputisolatch_1 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): not checked at ss_n40C_1v40, nand2_1 is left out
- `liberty ss_n40C_1v40` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:90): the chain at ss_n40C_1v40 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_inputiso0p_1 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_inputiso1n_1 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_isobufsrc_4 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_clkbufkapwr_8 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, lpflow_inputisolatch_1 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): not checked at ss_n40C_1v44, nand2_1 is left out
- `liberty ss_n40C_1v44` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:91): the chain at ss_n40C_1v44 is not checked (`direct-worst-chain-error`): a stage is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_inputiso0p_1 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_inputiso1n_1 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_isobufsrc_4 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_clkbufkapwr_8 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_clkinvkapwr_2 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, lpflow_inputisolatch_1 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): not checked at ss_n40C_1v60, nand2_1 is left out
- `liberty ss_n40C_1v60` (`heldback-unjudged-cells`, 7 cells not judged between index points when listed, reports/unmet.md:92): the chain at ss_n40C_1v60 is not checked (`direct-worst-chain-error`): a stage is left out

## Every corner and arc

| corner | cell | arc | points | judged | worst delay error (>= 40 ps, 5 %) | worst delay error (< 40 ps, 2 ps) | worst transition error (>= 40 ps, 5 %) | worst transition error (< 40 ps, 2 ps) | past the bound | failed or off the axes | edge mismatch | result |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.42 % | - | +1.52 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.96 % | - | +0.38 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -2.52 % | - | +1.31 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -1.96 % | - | +0.59 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.37 % | - | +0.05 % | - | 0 | 0 | 0 | pass |
| cold-near-threshold, VDD 0.6 V outside the kit's 1.28..1.95 V | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -1.06 % | - | +0.66 % | - | 0 | 0 | 0 | pass |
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
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A ^ -> X | 10 | 10 | -1.93 % | - | -1.86 % | -0.12 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A v -> X | 10 | 10 | -0.88 % | - | -1.49 % | -0.18 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP ^ -> X | 10 | 10 | -1.79 % | - | +0.05 % | -0.18 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP v -> X | 10 | 10 | -0.69 % | - | +0.02 % | -0.17 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A ^ -> X | 10 | 10 | -1.82 % | - | -1.03 % | +0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A v -> X | 10 | 10 | -0.71 % | - | -0.87 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B ^ -> X | 10 | 10 | -1.20 % | - | -0.25 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B v -> X | 10 | 10 | -0.66 % | - | +0.02 % | -0.21 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A ^ -> X | 10 | 10 | -1.43 % | - | -0.74 % | +0.00 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A v -> X | 10 | 10 | -0.77 % | - | -0.88 % | -0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A ^ -> X | 10 | 10 | -1.12 % | - | -0.77 % | -0.01 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A v -> X | 10 | 10 | -0.89 % | - | -0.81 % | -0.21 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A ^ -> Y | 10 | 10 | -1.93 % | +0.05 ps | +1.97 % | +0.12 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A v -> Y | 10 | 10 | -1.45 % | +0.01 ps | +1.80 % | -0.20 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D ^ -> Q | 10 | 10 | -1.35 % | - | -1.79 % | -0.23 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D v -> Q | 10 | 10 | -1.07 % | - | -1.36 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | 10 | 10 | -1.16 % | - | -0.76 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | 10 | 10 | -0.95 % | - | -1.10 % | - | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B ^ -> Y | 10 | 10 | -4.04 % | -0.02 ps | -1.04 % | +0.00 ps | 0 | 0 | 0 | pass |
| hot-sign-off | sky130_fd_sc_hd__nand2_1 | B v -> Y | 10 | 10 | -0.66 % | - | +1.19 % | +0.01 ps | 0 | 0 | 0 | pass |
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
| ff_100C_1v65 | 7.087e-10 s | 1.63 | -3.19 % | -0.18 % | pass |
| ff_100C_1v65 | 1.064e-09 s | 8.98 | -2.82 % | -0.20 % | pass |
| ff_100C_1v65 | 3.34e-10 s | 0.596 | -3.47 % | -0.19 % | pass |
| ff_100C_1v65 | 8.595e-11 s | 0.563 | -3.79 % | -0.14 % | pass |
| lab-nominal | 7.087e-10 s | 1.58 | -3.48 % | -0.15 % | pass |
| lab-nominal | 1.064e-09 s | 8.34 | -3.08 % | -0.17 % | pass |
| lab-nominal | 3.34e-10 s | 0.593 | -3.84 % | -0.18 % | pass |
| lab-nominal | 8.595e-11 s | 0.561 | -4.21 % | -0.11 % | pass |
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
