# sky130_fd_sc_hd__lpflow_clkinvkapwr_2

Datasheet written by `joulescale datasheet --cell lpflow_clkinvkapwr_2 --grid corners/lab-vt.grid` (`make datasheets`); plots by `python3 scripts/plot.py --datasheet <this folder>` from the CSVs beside this file. Grid `lab-vt`: process tt, VDD 0.30-1.95 V (26 values), temperatures -40 0 25 85 125 C.

## Function and pins

- `Y = (!A)`

| pin | role |
|---|---|
| A | input |
| KAPWR | backup_power |
| VGND | primary_ground |
| VNB | pwell |
| VPB | nwell |
| VPWR | primary_power |
| Y | output |

## Arcs

| related_pin | pin | timing_type | timing_sense | when |
|---|---|---|---|---|
| A | Y | combinational | negative_unate | - |

## Delay against VDD

From the lowest VDD with a value, 0.30 V (every temperature and table from 0.35 V), to the top of the grid, 1.95 V. Each VDD's value is read at a reference point inside that VDD's own table, bilinear as Liberty readers do: the middle of the kit's index grid where the table holds it, else the middle of the band's own axes (the bands scale the input slew with the supply, so one point cannot lie inside every table). A line joins only the VDDs of one reference point:

| VDD (V) | input_net_transition | total_output_net_capacitance | point |
|---|---:|---:|---|
| 0.30-0.40 | 12.25 us | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 0.45-0.50 | 2.449 us | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 0.60-0.70 | 244.9 ns | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 0.80-0.90 | 6.124 ns | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 1.00 | 7.348 ns | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 1.05-1.10 | 3.307 ns | 14.06 fF | the middle of this band's own axes (the kit's middle lies outside its table), read at the table's entry |
| 1.15-1.95 | 122.5 ps | 14.06 fF | the middle of the kit's index grid (as `joulescale inversion`) |

Vertical lines: the inversion voltages from the Liberty files (`reports/inversion.md`), one line style per temperature pair, named in the legend; "none in range" is written where an arc has none. Over the whole tables 676 of 87880 timing points are `no_switch`.

Points without a value at the reference point (not plotted, never filled):

| VDD (V) | temperature | tables | status | why |
|---|---|---|---|---|
| 0.30 | -40 C | cell_fall `A -> Y`, cell_rise `A -> Y`, fall_transition `A -> Y`, rise_transition `A -> Y` | `no_switch` | the output did not switch (it did not reach a rail); no value |

![delay against VDD](delay_vs_vdd.png)

## Delay against temperature

![delay against temperature](delay_vs_temp.png)

## Leakage against temperature

![leakage against temperature](leakage_vs_temp.png)

## Input capacitance against VDD

![input capacitance against VDD](capacitance_vs_vdd.png)

## Key numbers

Delay and transition at the reference point at the lab corners (grid points with the corner's process, VDD and temperature):

| corner | point | cell_fall `A -> Y` (ps) | cell_rise `A -> Y` (ps) | fall_transition `A -> Y` (ps) | rise_transition `A -> Y` (ps) |
|---|---|---|---|---|---|
| lab-nominal | tt_1p80V_25C | 90.33 | 98.83 | 62.17 | 62.31 |
| cold-near-threshold | tt_0p60V_n40C | 387318.30 | 8927960.00 | 313159.50 | 13391850.00 |
| hot-sign-off | not on this grid (ss, VDD 1.6 V, 100 C) | - | - | - | - |

Inversion voltages (`joulescale inversion`, both methods):

| arc and table | T pair | Liberty | direct |
|---|---|---|---|
| `A ^ -> Y` cell_fall | -40/125 C | 1.250 V | 1.251 V |
| `A ^ -> Y` cell_fall | -40/25 C | 1.212 V | 1.210 V |
| `A ^ -> Y` cell_fall | 25/125 C | 1.285 V | 1.284 V |
| `A ^ -> Y` fall_transition | -40/125 C | none in range (up to 1.95 V) | none in range (up to 1.95 V) |
| `A ^ -> Y` fall_transition | -40/25 C | none in range (up to 1.95 V) | none in range (up to 1.95 V) |
| `A ^ -> Y` fall_transition | 25/125 C | 1.154 V | 1.154 V |
| `A v -> Y` cell_rise | -40/125 C | none in range (up to 1.95 V) | none in range (up to 1.95 V) |
| `A v -> Y` cell_rise | -40/25 C | none in range (up to 1.95 V) | none in range (up to 1.95 V) |
| `A v -> Y` cell_rise | 25/125 C | none in range (up to 1.95 V) | none in range (up to 1.95 V) |
| `A v -> Y` rise_transition | -40/125 C | 1.780 V | 1.775 V |
| `A v -> Y` rise_transition | -40/25 C | 1.879 V | 1.875 V |
| `A v -> Y` rise_transition | 25/125 C | 1.690 V | 1.688 V |

Leakage per state (W):

| when | VDD (V) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|---|
| `!A` | 0.60 | 1.27e-14 | 1.37e-14 | 2.15e-14 | 5.01e-13 | 3.65e-12 |
| `!A` | 1.20 | 2.69e-14 | 3.15e-14 | 6.62e-14 | 2.01e-12 | 1.41e-11 |
| `!A` | 1.80 | 4.3e-14 | 5.6e-14 | 1.51e-13 | 5.15e-12 | 3.5e-11 |
| `A` | 0.60 | 1.91e-14 | 1.92e-14 | 2.15e-14 | 1.04e-12 | 2.09e-11 |
| `A` | 1.20 | 5.82e-14 | 5.87e-14 | 6.78e-14 | 3.85e-12 | 7.49e-11 |
| `A` | 1.80 | 8.16e-12 | 8.16e-12 | 8.18e-12 | 1.75e-11 | 1.87e-10 |
