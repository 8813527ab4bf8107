# Figures measured below their target

| figure | target | measured | command | reason |
|---|---|---|---|---|
| ring-oscillator frequency, OpenSTA vs ngspice, at the stand-in corner ss_n40C_1v28 (1.28 V, -40 C, kit 7x7 grid) | within 10 % | +10.80 % (OpenSTA 0.7476 GHz, ngspice 0.6748 GHz) | `make ring` (reports/ring-oscillator.md) | Not yet measured to its cause.  Not the grid: at 1.80 V/25 C the kit 7x7 grid gives +3.25 % (`make CORNER=tt_025C_1v80 results/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.lib results/tt_025C_1v80/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib`, then `build/joulescale ring --corner corners/tt_025C_1v80.corner --lib` those two files) and lab-nominal's 13x13 +2.94 %.  The per-stage table shows OpenSTA 11-18 % short on the inverters' rise delays at 1.28 V (ngspice 141-174 ps, OpenSTA 123-143 ps) while the nand2_1 stage is within 6 %; a stand-in kit corner (ss), not a grid point; lab-nominal, the required point, is +2.94 %. |
