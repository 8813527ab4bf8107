# Voltage-temperature model (issue 13)

Regenerate with `make vt-model` (runs `joulescale vt-model --grid corners/vt-fit.grid --results results/vt-fit --out results/vt-model --cells lpflow_clkinvkapwr_2,lpflow_isobufsrc_4 --cache cache --jobs 3 --points 1 --also-vdds none --report reports/vt-model.md`). The model is described, with its equations by number, in `docs/vt-model.md`; one model file per cell in `results/vt-model/` (`<cell>.vtm`; the held-out points with both values in `<cell>.heldout.csv`). Measured on a shared machine (8 cores, other jobs running).

Fit grid: `corners/vt-fit.grid` (0.30-1.95 V at -40, 25, 125 C; every 2nd kit slew and load index). **Held out, fixed before the fit:** the temperatures 0, 85 C and the VDDs 0.55, 0.75, 1.25, 1.65 V; checked at every held-out VDD with every fitted and held-out temperature, and at the held-out temperatures on grid VDDs. At each point the (slew, load) points per arc are drawn off-grid (log-uniform on the kit's axes x the model's slew_scale at that VDD, fixed seed) and run directly (`decks/direct_point.sp`: one ngspice process per point, `.temp`, fixed supplies, no loop).

Error = (model - direct) / |direct|. A delay with |direct| <= 10 ps is reported apart (absolute), as in `reports/direct-agreement.md`. Regions per point, by the driving device's V_T(T) of the model: **sub** VDD < V_T, **near** V_T <= VDD < V_T + 0.6 V, **super** above.

Result: **not met (see the figures and reports/unmet.md)**

- Figure `vt-heldout-lpflow-clkinvkapwr-2-sub`: 56.5 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkinvkapwr-2-near`: 57.5 % (target <= 5 %)
- Figure `vt-heldout-lpflow-clkinvkapwr-2-super`: 24.3 % (target <= 5 %)
- Figure `vt-inversion-rows-disagreeing-lpflow-clkinvkapwr-2`: 8 rows (target <= 0 rows)
- Figure `vt-heldout-lpflow-isobufsrc-4-sub`: 84.6 % (target <= 5 %)
- Figure `vt-heldout-lpflow-isobufsrc-4-near`: 73.2 % (target <= 5 %)
- Figure `vt-heldout-lpflow-isobufsrc-4-super`: 35.9 % (target <= 5 %)
- Figure `vt-inversion-rows-disagreeing-lpflow-isobufsrc-4`: 7 rows (target <= 0 rows)

## sky130_fd_sc_hd__lpflow_clkinvkapwr_2

Shared (fitted to the swept on-currents at -40/25/125 C, docs/vt-model.md Eq. M1):

| device | width on output (um) | V_T(25 C) (V) | dV_T/dT (mV/K) | m (S = m ln10 kT/q) | S(25 C) (mV/dec) | eta | I_o(25 C) = kappa s^n (uA/um) | kappa(25 C) (uA/um/V^n) | kappa T-exp | n | theta(25 C) (1/V) | theta T-exp | rms ln I | worst ln I |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 | 0.84 | 0.639 | -0.129 | 1.400 | 82.9 | 0.052 | 4.79 | 1.22e+03 | 1.15 | 2.177 | 2.17 | 2.25 | 0.078 | 0.291 |
| sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 | 3.00 | 0.926 | -1.463 | 1.318 | 78.0 | 0.041 | 4.74e+03 | 1.27e+06 | -7.93 | 2.123 | 9.25e+03 | -7.82 | 0.084 | 0.212 |

Per arc and table (11 fitted numbers each: dV and p0..p9 of docs/vt-model.md Eq. M3, units there). Fit error over the fit grid's switching points; `excluded` = points that did not switch (listed in the model file).

| arc | table | dV (mV) | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 | fit points | excluded | fit rms | fit worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y | cell_fall | 2.0 | 0.535 | 0.2889 | 6.832e-05 | 0.3719 | 0.04259 | 0.8672 | 0.003176 | 0.02406 | 0.5237 | -0.2397 | 1184 | 16 | 24.56 % | 215.76 % |
| A->Y | fall_transition | 12.8 | 0.4185 | 0.4815 | 0.001231 | 0.1089 | 0.2106 | 0.04068 | 0.001428 | 0.1195 | 0.07852 | -0.004102 | 1184 | 16 | 14.84 % | 57.81 % |
| A->Y | cell_rise | 15.5 | 0.407 | 0.2934 | 0.4971 | 0.1452 | 1.936 | 1.153 | -0.04434 | -0.02263 | -0.229 | -0.1122 | 1184 | 16 | 31.66 % | 167.36 % |
| A->Y | rise_transition | 0.5 | 0.962 | 0.912 | 0.2968 | 0.1226 | -0.2637 | 0.01548 | -0.04315 | -0.09584 | -0.3097 | -0.005088 | 1184 | 16 | 16.63 % | 71.87 % |

Held-out worst error against direct runs (40 points, 481 s):

| arc | output edge | region | points | delay judged | worst delay error | small delays (<= 10 ps) worst |abs| | worst transition error | result |
|---|---|---|---|---|---|---|---|---|
| A ^ -> Y | cell_fall | near | 5 | 5 | -57.52 % | - | -24.60 % | **fail** |
| A ^ -> Y | cell_fall | sub | 5 | 5 | +31.97 % | - | +34.46 % | **fail** |
| A ^ -> Y | cell_fall | super | 10 | 10 | -17.84 % | - | -22.23 % | **fail** |
| A v -> Y | cell_rise | near | 5 | 5 | -44.10 % | - | +16.43 % | **fail** |
| A v -> Y | cell_rise | sub | 9 | 9 | -56.47 % | - | -28.78 % | **fail** |
| A v -> Y | cell_rise | super | 5 | 5 | +24.34 % | - | +15.67 % | **fail** |

Points whose direct run did not switch or failed (no value, not judged):

- A v -> Y at 0.550 V -40 C slew 2.193e-06 s load 2.416e-14 F: not_settled (output at 0.4013543 V at the end of a 0.0001170062974 s window)

Inversion voltage (reference point: the kit's middle slew and load; VDDs of `corners/lab-vt.grid` whose scaled slew axis holds it; 1164 s):

| arc | table | T pair | model | direct | difference (grid steps) | result |
|---|---|---|---|---|---|---|
| A ^ -> Y | cell_fall | -40/25 C | 1.394 V | 1.210 V | 3.67 | **fail: more than one grid step apart** |
| A ^ -> Y | cell_fall | 25/125 C | none in range (1.15-1.95 V) | 1.284 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| A ^ -> Y | cell_fall | -40/125 C | 1.238 V | 1.251 V | 0.25 | pass |
| A ^ -> Y | fall_transition | -40/25 C | 1.373 V | none in range (1.15-1.95 V) | - | **fail: 1 crossing(s) from the model, 0 from direct runs** |
| A ^ -> Y | fall_transition | 25/125 C | none in range (1.15-1.95 V) | 1.154 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| A ^ -> Y | fall_transition | -40/125 C | 1.226 V | none in range (1.15-1.95 V) | - | **fail: 1 crossing(s) from the model, 0 from direct runs** |
| A v -> Y | cell_rise | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> Y | cell_rise | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> Y | cell_rise | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> Y | rise_transition | -40/25 C | none in range (1.15-1.95 V) | 1.875 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| A v -> Y | rise_transition | 25/125 C | none in range (1.15-1.95 V) | 1.688 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| A v -> Y | rise_transition | -40/125 C | none in range (1.15-1.95 V) | 1.775 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |

Fit 5.2 s; model file `results/vt-model/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.vtm` (60 fitted numbers: 16 shared, 11 per arc and table).

## sky130_fd_sc_hd__lpflow_isobufsrc_4

Shared (fitted to the swept on-currents at -40/25/125 C, docs/vt-model.md Eq. M1):

| device | width on output (um) | V_T(25 C) (V) | dV_T/dT (mV/K) | m (S = m ln10 kT/q) | S(25 C) (mV/dec) | eta | I_o(25 C) = kappa s^n (uA/um) | kappa(25 C) (uA/um/V^n) | kappa T-exp | n | theta(25 C) (1/V) | theta T-exp | rms ln I | worst ln I |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 | 5.20 | 0.638 | -0.056 | 1.459 | 86.3 | 0.053 | 5.34 | 1.22e+03 | 1.00 | 2.163 | 2.11 | 2.11 | 0.070 | 0.258 |
| sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 | 4.00 | 0.926 | -1.463 | 1.318 | 78.0 | 0.041 | 4.74e+03 | 1.27e+06 | -7.93 | 2.123 | 9.25e+03 | -7.82 | 0.084 | 0.212 |

Per arc and table (11 fitted numbers each: dV and p0..p9 of docs/vt-model.md Eq. M3, units there). Fit error over the fit grid's switching points; `excluded` = points that did not switch (listed in the model file).

| arc | table | dV (mV) | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 | fit points | excluded | fit rms | fit worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X | cell_rise | -15.2 | 19.77 | 2.947 | 82.73 | 0.2824 | -2.197 | 0.3651 | -1.666 | -0.9894 | -9.314 | -0.1916 | 1168 | 32 | 20.66 % | 102.51 % |
| A->X | rise_transition | 1.7 | 7.909 | 2.414 | 5.47 | 0.03052 | 0.1728 | -0.04784 | -1.061 | -0.4084 | -1.381 | -0.0007184 | 1168 | 32 | 11.95 % | 48.90 % |
| A->X | cell_fall | -15.9 | 202.8 | 1.53 | 38.16 | -0.1325 | 2.32 | 0.3438 | 0.05656 | -0.4938 | -154.5 | 0.2368 | 1168 | 32 | 30.26 % | 122.89 % |
| A->X | fall_transition | 13.1 | 4.775 | 1.069 | 4.428 | 0.02822 | -0.1884 | -0.02311 | 0.002788 | 0.177 | -1.491 | 0.002492 | 1168 | 32 | 11.99 % | 49.82 % |
| SLEEP->X | cell_fall | -3.4 | 7.357 | 0.5866 | -0.009163 | 0.2858 | -0.4996 | 1.36 | 0.0008835 | -0.09284 | 3.986 | -0.2039 | 1168 | 32 | 34.15 % | 214.25 % |
| SLEEP->X | fall_transition | 16.3 | 1.061 | 0.7345 | 0.0005045 | 0.1137 | 0.2474 | 0.1932 | 0.0001995 | 0.3093 | 3.433 | -0.00893 | 1168 | 32 | 17.96 % | 73.31 % |
| SLEEP->X | cell_rise | -32.2 | 38.64 | 3.869 | -8.567 | -0.02043 | -0.5096 | 0.9814 | -3.411 | -1.405 | -14.42 | 0.01715 | 1168 | 32 | 44.30 % | 345.23 % |
| SLEEP->X | rise_transition | 4.7 | 6.856 | 2.173 | 1.621 | 0.1115 | -0.7927 | -0.01337 | -0.8723 | -0.3081 | -0.8451 | 0.01511 | 1168 | 32 | 13.91 % | 66.12 % |

Held-out worst error against direct runs (80 points, 1091 s):

| arc | output edge | region | points | delay judged | worst delay error | small delays (<= 10 ps) worst |abs| | worst transition error | result |
|---|---|---|---|---|---|---|---|---|
| A ^ -> X | cell_rise | near | 5 | 5 | -35.81 % | - | -13.63 % | **fail** |
| A ^ -> X | cell_rise | sub | 9 | 9 | -45.42 % | - | -33.99 % | **fail** |
| A ^ -> X | cell_rise | super | 5 | 5 | +5.58 % | - | +9.89 % | **fail** |
| A v -> X | cell_fall | near | 4 | 4 | -73.20 % | - | -21.72 % | **fail** |
| A v -> X | cell_fall | sub | 4 | 4 | -72.14 % | - | -31.14 % | **fail** |
| A v -> X | cell_fall | super | 10 | 10 | -34.62 % | - | +20.25 % | **fail** |
| SLEEP ^ -> X | cell_fall | near | 5 | 5 | -54.87 % | - | -27.24 % | **fail** |
| SLEEP ^ -> X | cell_fall | sub | 5 | 5 | -44.44 % | - | +35.26 % | **fail** |
| SLEEP ^ -> X | cell_fall | super | 10 | 10 | -35.87 % | - | -19.46 % | **fail** |
| SLEEP v -> X | cell_rise | near | 5 | 5 | -66.14 % | - | -11.32 % | **fail** |
| SLEEP v -> X | cell_rise | sub | 8 | 8 | -84.57 % | - | +23.54 % | **fail** |
| SLEEP v -> X | cell_rise | super | 5 | 5 | -29.42 % | - | +13.64 % | **fail** |

Points whose direct run did not switch or failed (no value, not judged):

- A ^ -> X at 0.550 V -40 C slew 1.896e-06 s load 1.692e-13 F: no_switch (output at 0.02377643 V at the end of a 0.0001012416844 s window)
- A v -> X at 0.550 V -40 C slew 6.226e-07 s load 2.313e-15 F: not_settled (output at 0.5836445 V at the end of a 3.322085968e-05 s window)
- SLEEP v -> X at 0.550 V -40 C slew 1.801e-07 s load 6.196e-15 F: no_switch (output at -0.02440901 V at the end of a 9.623869329e-06 s window)
- A v -> X at 0.750 V -40 C slew 3.731e-09 s load 1.46e-15 F: not_settled (output at 0.8115395 V at the end of a 2.156895475e-07 s window)
- SLEEP v -> X at 0.750 V -40 C slew 1.827e-08 s load 7.106e-14 F: not_settled (output at 0.1342321 V at the end of a 1.02431453e-06 s window)

Inversion voltage (reference point: the kit's middle slew and load; VDDs of `corners/lab-vt.grid` whose scaled slew axis holds it; 2114 s):

| arc | table | T pair | model | direct | difference (grid steps) | result |
|---|---|---|---|---|---|---|
| A ^ -> X | cell_rise | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A ^ -> X | cell_rise | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A ^ -> X | cell_rise | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A ^ -> X | rise_transition | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A ^ -> X | rise_transition | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A ^ -> X | rise_transition | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> X | cell_fall | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> X | cell_fall | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> X | cell_fall | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| A v -> X | fall_transition | -40/25 C | none in range (1.15-1.95 V) | 1.600 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| A v -> X | fall_transition | 25/125 C | 1.723 V | 1.458 V | 5.31 | **fail: more than one grid step apart** |
| A v -> X | fall_transition | -40/125 C | 1.827 V | 1.529 V | 5.96 | **fail: more than one grid step apart** |
| SLEEP ^ -> X | cell_fall | -40/25 C | 1.381 V | none in range (1.15-1.95 V) | - | **fail: 1 crossing(s) from the model, 0 from direct runs** |
| SLEEP ^ -> X | cell_fall | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP ^ -> X | cell_fall | -40/125 C | 1.216 V | none in range (1.15-1.95 V) | - | **fail: 1 crossing(s) from the model, 0 from direct runs** |
| SLEEP ^ -> X | fall_transition | -40/25 C | 1.219 V | none in range (1.15-1.95 V) | - | **fail: 1 crossing(s) from the model, 0 from direct runs** |
| SLEEP ^ -> X | fall_transition | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP ^ -> X | fall_transition | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP v -> X | cell_rise | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP v -> X | cell_rise | 25/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP v -> X | cell_rise | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP v -> X | rise_transition | -40/25 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |
| SLEEP v -> X | rise_transition | 25/125 C | none in range (1.15-1.95 V) | 1.912 V | - | **fail: 0 crossing(s) from the model, 1 from direct runs** |
| SLEEP v -> X | rise_transition | -40/125 C | none in range (1.15-1.95 V) | none in range (1.15-1.95 V) | - | pass (none in range) |

Fit 9.7 s; model file `results/vt-model/sky130_fd_sc_hd__lpflow_isobufsrc_4.vtm` (104 fitted numbers: 16 shared, 11 per arc and table).

