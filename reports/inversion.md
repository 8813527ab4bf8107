# Temperature-inversion voltages

Written by `joulescale inversion` (`make inversion GRID=...`); do not edit by hand. Grid: `corners/lab-vt.grid`.

For each arc and table, at the reference point (the middle of the kit's index grid: input_net_transition and total_output_net_capacitance below), the VDD where the value is the same at the two temperatures of a pair. **Liberty**: OpenSTA's `report_dcalc` on each grid point's Liberty, linear in VDD between grid VDDs, bisected to 1 uV. **Direct**: one-point direct decks (`decks/direct_point.sp`: no loop, `.temp`, fixed supplies) at every grid VDD, then bisection with new runs until the bracket is below a quarter of the grid step (linear within the last bracket). A crossing not bracketed by the grid's VDDs is *none in range*, never an end of the range. The two agree when they find the same crossings, each within one grid step. A temperature outside -40..125 C is marked EXTRAPOLATED.

Result: **every row agrees**

- Gate `inversion-worst-difference`: 0.052 grid steps (bound <= 1 grid steps)
- Gate `inversion-rows-disagreeing`: 0 rows (bound <= 0 rows)

The VDD range searched per row is the grid VDDs whose band's table holds the reference point (a band whose slew_scale puts its slew axis above the reference slew is left out, not extrapolated).

| cell | arc | table | T pair | slew (ps) | load (fF) | Liberty | direct | difference (grid steps) | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | cell_fall | -40/25 C | 122.5 | 14.06 | 1.212 V | 1.210 V | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | cell_fall | 25/125 C | 122.5 | 14.06 | 1.285 V | 1.284 V | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | cell_fall | -40/125 C | 122.5 | 14.06 | 1.250 V | 1.251 V | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | fall_transition | -40/25 C | 122.5 | 14.06 | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | fall_transition | 25/125 C | 122.5 | 14.06 | 1.154 V | 1.154 V | 0.01 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A ^ -> Y` | fall_transition | -40/125 C | 122.5 | 14.06 | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | cell_rise | -40/25 C | 122.5 | 14.06 | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | cell_rise | 25/125 C | 122.5 | 14.06 | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | cell_rise | -40/125 C | 122.5 | 14.06 | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | rise_transition | -40/25 C | 122.5 | 14.06 | 1.879 V | 1.875 V | 0.04 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | rise_transition | 25/125 C | 122.5 | 14.06 | 1.690 V | 1.688 V | 0.02 | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | `A v -> Y` | rise_transition | -40/125 C | 122.5 | 14.06 | 1.780 V | 1.775 V | 0.05 | pass |
