# Internal power and leakage against direct runs

Written by `joulescale power-playback --cell lpflow_inputiso0p_1 --cell lpflow_inputiso1n_1 --cell lpflow_isobufsrc_4 --cell lpflow_clkbufkapwr_8 --cell lpflow_clkinvkapwr_2 --cell lpflow_inputisolatch_1 --cell nand2_1 --corner corners/lab-nominal.corner --lib results/lab-nominal/joulescale_lab-nominal.lib --slew 2e-10 --load 2e-14 --input-slew 1e-11 --input-slew 2e-10 --input-slew 1.5e-09 --report reports/power-playback.md` (`make power-playback`); do not edit by hand. Liberty: `results/lab-nominal/joulescale_lab-nominal.lib`, corner lab-nominal (tt, VDD 1.8 V, 25 C).

Every value is set beside a transistor-level run of its own of the kit netlist (one ngspice process each, fixed cards, no loop; `src/verify/PowerPlayback`), which shares no deck, measure or reading code with the characterisation (`src/deck/PowerProcedure`, `src/deck/LeakageProcedure`). The value is read from the written Liberty as a tool reads it (units from its header, tables interpolated as OpenSTA does). Error = (Liberty - direct) / |direct|; bound 5 %, the requirements' bound against direct transistor-level runs; an input pin's edge below 0.4 fJ is held to 0.02 fJ instead (the direct value itself moved by 0.010 fJ when its window was doubled at the smallest, 0.092 fJ; PowerPlayback::kInputFloor).

- **Output edges** (`decks/power_direct.sp`): one input edge at an off-grid (slew, load) point; supply energy (static current taken off) against `rise_power`/`fall_power` there, bilinearly interpolated, plus the load's C V^2 / 2.
- **Input pins** (`decks/power_direct_input.sp`): for every `internal_power` group of an input pin (no `related_pin`), the state its `when` names is set from the `when` itself (a latch state by opening the latch with the data that gives it, then closing it); the pin rises and falls once (linear ramp, 20-80 % time = the slew); each edge's supply energy over its window, static current taken off, against the group's `rise_power`/`fall_power` at that slew. An output that leaves its level (past half the rail, or more than 2 % at the window ends) is `output_moved`, never a number.
- **Leakage** (`decks/leakage_direct.sp`): for every `leakage_power` group, the state its `when` names, held 1 ms (a latch's internal nodes take microseconds to settle at these currents; the transient's current tolerance is set far below them); the mean power drawn from the power pins over the last fifth against the group's value, after the fifth before it agreed within 1 % (else `not_settled`).

A factor of 2 is +100 %; a swapped `rise_power`/`fall_power` of an input pin is off by the difference of its rise and fall energies; a leakage written under another state's `when` by the ratio of the two states. Here the rise and fall of 19 of 30 input-pin pulses differ in sign, and two leakage states of nand2_1 differ by 87.8x.

- Gate `power-playback-worst-error`: 4.96 % (bound <= 5 %)
- Gate `input-power-playback-worst-error`: 4.01 % (bound <= 5 %)
- Gate `input-power-playback-worst-abs-error`: 0.00471 fJ (bound <= 0.02 fJ)
- Gate `leakage-playback-worst-error`: 1.86 % (bound <= 5 %)

## Output edges

| cell | edge | table | slew (ns) | load (fF) | direct (fJ) | Liberty (fJ) | error |
|---|---|---|---:|---:|---:|---:|---:|
| lpflow_inputiso0p_1 | A ^ -> X | rise_power | 0.2 | 20 | 70.78 | 70.78 | -0.01 % |
| lpflow_inputiso0p_1 | A v -> X | fall_power | 0.2 | 20 | 7.777 | 7.76 | -0.22 % |
| lpflow_inputiso0p_1 | SLEEP ^ -> X | fall_power | 0.2 | 20 | 6.914 | 6.911 | -0.04 % |
| lpflow_inputiso0p_1 | SLEEP v -> X | rise_power | 0.2 | 20 | 75.34 | 75.32 | -0.03 % |
| lpflow_inputiso1n_1 | A ^ -> X | rise_power | 0.2 | 20 | 69.66 | 69.64 | -0.03 % |
| lpflow_inputiso1n_1 | A v -> X | fall_power | 0.2 | 20 | 8.828 | 8.82 | -0.10 % |
| lpflow_inputiso1n_1 | SLEEP_B ^ -> X | fall_power | 0.2 | 20 | 7.124 | 7.119 | -0.08 % |
| lpflow_inputiso1n_1 | SLEEP_B v -> X | rise_power | 0.2 | 20 | 75.3 | 75.26 | -0.05 % |
| lpflow_isobufsrc_4 | A ^ -> X | rise_power | 0.2 | 20 | 85.37 | 85.38 | +0.01 % |
| lpflow_isobufsrc_4 | A v -> X | fall_power | 0.2 | 20 | 24.96 | 24.95 | -0.02 % |
| lpflow_isobufsrc_4 | SLEEP ^ -> X | fall_power | 0.2 | 20 | -2.814 | -2.954 | -4.96 % |
| lpflow_isobufsrc_4 | SLEEP v -> X | rise_power | 0.2 | 20 | 95.57 | 95.57 | +0.01 % |
| lpflow_clkbufkapwr_8 | A ^ -> X | rise_power | 0.2 | 20 | 94.68 | 94.69 | +0.01 % |
| lpflow_clkbufkapwr_8 | A v -> X | fall_power | 0.2 | 20 | 36.59 | 36.6 | +0.03 % |
| lpflow_clkinvkapwr_2 | A ^ -> Y | fall_power | 0.2 | 20 | -5.775 | -5.773 | +0.03 % |
| lpflow_clkinvkapwr_2 | A v -> Y | rise_power | 0.2 | 20 | 76.85 | 76.85 | +0.01 % |
| lpflow_inputisolatch_1 | D ^ -> Q | rise_power | 0.2 | 20 | 76.68 | 76.66 | -0.03 % |
| lpflow_inputisolatch_1 | D v -> Q | fall_power | 0.2 | 20 | 15.71 | 15.68 | -0.16 % |
| nand2_1 | A ^ -> Y | fall_power | 0.2 | 20 | -1.089 | -1.095 | -0.56 % |
| nand2_1 | A v -> Y | rise_power | 0.2 | 20 | 70.15 | 70.14 | -0.01 % |
| nand2_1 | B ^ -> Y | fall_power | 0.2 | 20 | -1.033 | -1.038 | -0.55 % |
| nand2_1 | B v -> Y | rise_power | 0.2 | 20 | 72.42 | 72.38 | -0.06 % |

## Input pins (edges that move no output)

| cell | pin edge | when | table | slew (ns) | direct (fJ) | Liberty (fJ) | error |
|---|---|---|---|---:|---:|---:|---:|
| lpflow_inputiso0p_1 | A ^ | `SLEEP` | rise_power | 0.01 | -1.387 | -1.387 | +0.01 % |
| lpflow_inputiso0p_1 | A v | `SLEEP` | fall_power | 0.01 | 1.42 | 1.427 | +0.52 % |
| lpflow_inputiso0p_1 | A ^ | `SLEEP` | rise_power | 0.2 | -1.387 | -1.386 | +0.08 % |
| lpflow_inputiso0p_1 | A v | `SLEEP` | fall_power | 0.2 | 1.385 | 1.384 | -0.10 % |
| lpflow_inputiso0p_1 | A ^ | `SLEEP` | rise_power | 1.5 | -1.387 | -1.386 | +0.03 % |
| lpflow_inputiso0p_1 | A v | `SLEEP` | fall_power | 1.5 | 1.386 | 1.386 | -0.01 % |
| lpflow_inputiso0p_1 | SLEEP ^ | `!A` | rise_power | 0.01 | 1.022 | 1.022 | -0.02 % |
| lpflow_inputiso0p_1 | SLEEP v | `!A` | fall_power | 0.01 | 3.059 | 3.059 | +0.01 % |
| lpflow_inputiso0p_1 | SLEEP ^ | `!A` | rise_power | 0.2 | 0.7827 | 0.7805 | -0.28 % |
| lpflow_inputiso0p_1 | SLEEP v | `!A` | fall_power | 0.2 | 2.859 | 2.859 | +0.02 % |
| lpflow_inputiso0p_1 | SLEEP ^ | `!A` | rise_power | 1.5 | 1.943 | 1.937 | -0.31 % |
| lpflow_inputiso0p_1 | SLEEP v | `!A` | fall_power | 1.5 | 3.814 | 3.824 | +0.24 % |
| lpflow_inputiso1n_1 | A ^ | `!SLEEP_B` | rise_power | 0.01 | -1.319 | -1.318 | +0.12 % |
| lpflow_inputiso1n_1 | A v | `!SLEEP_B` | fall_power | 0.01 | 1.36 | 1.356 | -0.29 % |
| lpflow_inputiso1n_1 | A ^ | `!SLEEP_B` | rise_power | 0.2 | -1.364 | -1.362 | +0.14 % |
| lpflow_inputiso1n_1 | A v | `!SLEEP_B` | fall_power | 0.2 | 1.365 | 1.363 | -0.16 % |
| lpflow_inputiso1n_1 | A ^ | `!SLEEP_B` | rise_power | 1.5 | -1.372 | -1.372 | +0.02 % |
| lpflow_inputiso1n_1 | A v | `!SLEEP_B` | fall_power | 1.5 | 1.372 | 1.373 | +0.03 % |
| lpflow_inputiso1n_1 | SLEEP_B ^ | `A` | rise_power | 0.01 | 0.09219 | 0.0969 | +0.0047 fJ |
| lpflow_inputiso1n_1 | SLEEP_B v | `A` | fall_power | 0.01 | 4.222 | 4.22 | -0.04 % |
| lpflow_inputiso1n_1 | SLEEP_B ^ | `A` | rise_power | 0.2 | -0.1711 | -0.1749 | -0.0038 fJ |
| lpflow_inputiso1n_1 | SLEEP_B v | `A` | fall_power | 0.2 | 4.071 | 4.072 | +0.03 % |
| lpflow_inputiso1n_1 | SLEEP_B ^ | `A` | rise_power | 1.5 | 0.9305 | 0.9298 | -0.08 % |
| lpflow_inputiso1n_1 | SLEEP_B v | `A` | fall_power | 1.5 | 5.09 | 5.101 | +0.20 % |
| lpflow_isobufsrc_4 | A ^ | `SLEEP` | rise_power | 0.01 | 5.824 | 5.84 | +0.26 % |
| lpflow_isobufsrc_4 | A v | `SLEEP` | fall_power | 0.01 | 17 | 16.99 | -0.03 % |
| lpflow_isobufsrc_4 | A ^ | `SLEEP` | rise_power | 0.2 | 5.296 | 5.312 | +0.30 % |
| lpflow_isobufsrc_4 | A v | `SLEEP` | fall_power | 0.2 | 16.44 | 16.43 | -0.03 % |
| lpflow_isobufsrc_4 | A ^ | `SLEEP` | rise_power | 1.5 | 6.817 | 6.803 | -0.21 % |
| lpflow_isobufsrc_4 | A v | `SLEEP` | fall_power | 1.5 | 18.22 | 18.23 | +0.04 % |
| lpflow_isobufsrc_4 | SLEEP ^ | `!A` | rise_power | 0.01 | -12.18 | -12.17 | +0.11 % |
| lpflow_isobufsrc_4 | SLEEP v | `!A` | fall_power | 0.01 | 12.73 | 12.71 | -0.11 % |
| lpflow_isobufsrc_4 | SLEEP ^ | `!A` | rise_power | 0.2 | -12.79 | -12.78 | +0.04 % |
| lpflow_isobufsrc_4 | SLEEP v | `!A` | fall_power | 0.2 | 12.8 | 12.8 | +0.03 % |
| lpflow_isobufsrc_4 | SLEEP ^ | `!A` | rise_power | 1.5 | -12.86 | -12.86 | +0.02 % |
| lpflow_isobufsrc_4 | SLEEP v | `!A` | fall_power | 1.5 | 12.86 | 12.87 | +0.02 % |
| lpflow_inputisolatch_1 | D ^ | `!SLEEP_B&!Q` | rise_power | 0.01 | -2.051 | -2.057 | -0.28 % |
| lpflow_inputisolatch_1 | D v | `!SLEEP_B&!Q` | fall_power | 0.01 | 2.122 | 2.128 | +0.32 % |
| lpflow_inputisolatch_1 | D ^ | `!SLEEP_B&!Q` | rise_power | 0.2 | -2.068 | -2.068 | -0.02 % |
| lpflow_inputisolatch_1 | D v | `!SLEEP_B&!Q` | fall_power | 0.2 | 2.071 | 2.072 | +0.07 % |
| lpflow_inputisolatch_1 | D ^ | `!SLEEP_B&!Q` | rise_power | 1.5 | -2.102 | -2.086 | +0.72 % |
| lpflow_inputisolatch_1 | D v | `!SLEEP_B&!Q` | fall_power | 1.5 | 2.087 | 2.086 | -0.04 % |
| lpflow_inputisolatch_1 | SLEEP_B ^ | `!D&!Q` | rise_power | 0.01 | 4.202 | 4.199 | -0.06 % |
| lpflow_inputisolatch_1 | SLEEP_B v | `!D&!Q` | fall_power | 0.01 | 8.069 | 8.292 | +2.77 % |
| lpflow_inputisolatch_1 | SLEEP_B ^ | `!D&!Q` | rise_power | 0.2 | 3.698 | 3.715 | +0.46 % |
| lpflow_inputisolatch_1 | SLEEP_B v | `!D&!Q` | fall_power | 0.2 | 7.691 | 7.922 | +3.00 % |
| lpflow_inputisolatch_1 | SLEEP_B ^ | `!D&!Q` | rise_power | 1.5 | 4.963 | 5.083 | +2.41 % |
| lpflow_inputisolatch_1 | SLEEP_B v | `!D&!Q` | fall_power | 1.5 | 8.903 | 9.261 | +4.01 % |
| nand2_1 | A ^ | `!B` | rise_power | 0.01 | -3.249 | -3.239 | +0.33 % |
| nand2_1 | A v | `!B` | fall_power | 0.01 | 3.765 | 3.76 | -0.12 % |
| nand2_1 | A ^ | `!B` | rise_power | 0.2 | -3.234 | -3.226 | +0.25 % |
| nand2_1 | A v | `!B` | fall_power | 0.2 | 3.762 | 3.761 | -0.03 % |
| nand2_1 | A ^ | `!B` | rise_power | 1.5 | -3.165 | -3.189 | -0.76 % |
| nand2_1 | A v | `!B` | fall_power | 1.5 | 3.758 | 3.758 | +0.01 % |
| nand2_1 | B ^ | `!A` | rise_power | 0.01 | -3.251 | -3.251 | +0.01 % |
| nand2_1 | B v | `!A` | fall_power | 0.01 | 3.307 | 3.316 | +0.28 % |
| nand2_1 | B ^ | `!A` | rise_power | 0.2 | -3.25 | -3.25 | +0.03 % |
| nand2_1 | B v | `!A` | fall_power | 0.2 | 3.248 | 3.249 | +0.04 % |
| nand2_1 | B ^ | `!A` | rise_power | 1.5 | -3.25 | -3.25 | +0.02 % |
| nand2_1 | B v | `!A` | fall_power | 1.5 | 3.25 | 3.25 | -0.02 % |

## Leakage per state

| cell | when | direct (pW) | Liberty (pW) | error |
|---|---|---:|---:|---:|
| lpflow_inputiso0p_1 | `!A&!SLEEP` | 2.906 | 2.906 | +0.00 % |
| lpflow_inputiso0p_1 | `A&!SLEEP` | 8.446 | 8.446 | +0.00 % |
| lpflow_inputiso0p_1 | `!A&SLEEP` | 6.844 | 6.844 | -0.00 % |
| lpflow_inputiso0p_1 | `A&SLEEP` | 6.876 | 6.876 | -0.00 % |
| lpflow_inputiso1n_1 | `!A&!SLEEP_B` | 4.374 | 4.374 | +0.00 % |
| lpflow_inputiso1n_1 | `A&!SLEEP_B` | 4.373 | 4.373 | +0.00 % |
| lpflow_inputiso1n_1 | `!A&SLEEP_B` | 6.952 | 6.952 | -0.00 % |
| lpflow_inputiso1n_1 | `A&SLEEP_B` | 4.5 | 4.5 | +0.00 % |
| lpflow_isobufsrc_4 | `!A&!SLEEP` | 11.14 | 11.14 | -0.00 % |
| lpflow_isobufsrc_4 | `A&!SLEEP` | 4.527 | 4.527 | -0.00 % |
| lpflow_isobufsrc_4 | `!A&SLEEP` | 11.13 | 11.13 | -0.00 % |
| lpflow_isobufsrc_4 | `A&SLEEP` | 3.444 | 3.444 | +0.00 % |
| lpflow_clkbufkapwr_8 | `!A` | 21.97 | 21.97 | -0.00 % |
| lpflow_clkbufkapwr_8 | `A` | 6.06 | 6.06 | -0.00 % |
| lpflow_clkinvkapwr_2 | `!A` | 0.1514 | 0.1513 | -0.04 % |
| lpflow_clkinvkapwr_2 | `A` | 8.183 | 8.183 | +0.00 % |
| lpflow_inputisolatch_1 | `!D&!SLEEP_B&!Q` | 8.403 | 8.247 | -1.86 % |
| lpflow_inputisolatch_1 | `!D&!SLEEP_B&Q` | 7.4 | 7.391 | -0.12 % |
| lpflow_inputisolatch_1 | `D&!SLEEP_B&!Q` | 8.323 | 8.32 | -0.03 % |
| lpflow_inputisolatch_1 | `D&!SLEEP_B&Q` | 7.456 | 7.38 | -1.02 % |
| lpflow_inputisolatch_1 | `!D&SLEEP_B&!Q` | 8.256 | 8.256 | -0.00 % |
| lpflow_inputisolatch_1 | `D&SLEEP_B&Q` | 7.336 | 7.336 | +0.00 % |
| nand2_1 | `!A&!B` | 0.06215 | 0.06204 | -0.19 % |
| nand2_1 | `A&!B` | 0.2168 | 0.2168 | +0.03 % |
| nand2_1 | `!A&B` | 0.2249 | 0.2249 | +0.00 % |
| nand2_1 | `A&B` | 5.456 | 5.456 | +0.00 % |
