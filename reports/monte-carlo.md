# Monte Carlo with the kit's statistical models (issue 15)

Regenerate with `make monte-carlo` (runs `joulescale monte-carlo --out results/monte-carlo --cache cache --jobs 4 --samples 100 --seed 1500 --parts vm,spread,pocv --temps 25,-40,125 --lib results/lab-nominal --report reports/monte-carlo.md`).
Every number comes from this project's ngspice runs of `combined/sky130.lib.spice`. One deck per sample: sample i carries `.option seed=1500+i` ahead of the `.lib` line, so it draws the same agauss values on every machine and run, and the run cache keys on it (the seed is in the deck text). How to rerun one sample alone: docs/monte-carlo.md.

## 1. sigma(V_M) against β-ratio modulation for UDVS, Eq. 7b

Stages: the plain inverting stages of the trip-voltage study (`reports/trip-voltage.md`): lpflow_clkinvkapwr_2 A->Y. Section `tt_mm` (MC_MM_SWITCH=1, MC_PR_SWITCH=0), 100 samples, seeds 1500 .. 1599. Each sample deck (`decks/mc_vtc.sp`) sweeps the VTC (DC, VDD/1000 steps, `meas ... when v(out)=v(in)`) at every VDD and temperature, and the Id-Vgs at |V_ds| = 0.05 V of the stage's NMOS and PMOS fingers, wired in parallel as in the cell and each group with its own mismatch draws; V_T by max-gm extrapolation (as the device study).

- sigma: sample standard deviation (n - 1) over the samples where the stage is a working inverter (gain >= 1, full swing; the rest are counted as failed and never get a V_M). 95 % interval: percentile bootstrap, 2000 resamples, fixed seed 15.
- Eq. 7b (β-ratio modulation for UDVS, section 4): sigma(V_M) = (K/S) sqrt(sigma(V_T,n)^2 + sigma(V_T,p)^2) with K = S/(2(1+eta)), so K/S = 1/(2(1+eta)) and S cancels. sigma(V_T,n), sigma(V_T,p): of the finger groups over the same samples at that temperature; eta: the mean of the NMOS and PMOS DIBL factors at |V_ds| = VDD from the device study (tt, `reports/device-parameters.md`).
- Region: subthreshold when VDD < min(mean V_T,n, mean V_T,p), superthreshold when VDD > their sum, near-threshold between (the trip study's rule). Eq. 7b is derived for the subthreshold region; above it the ratio is only reported.

### lpflow_clkinvkapwr_2 A->Y

NMOS 2 x 0.42/0.15 um (sky130_fd_pr__nfet_01v8), PMOS 3 x 1/0.15 um (sky130_fd_pr__pfet_01v8_hvt).

| T (C) | mean V_T,n (mV) | sigma V_T,n stage (mV) | sigma V_T,n one finger (mV) | mean V_T,p (mV) | sigma V_T,p stage (mV) | sigma V_T,p one finger (mV) |
|---|---|---|---|---|---|---|
| 25 | 738.5 | 41.56 | 61.28 | 862.7 | 7.40 | 12.40 |
| -40 | 794.6 | 41.78 | 61.55 | 990.9 | 7.83 | 13.13 |
| 125 | 665.7 | 41.24 | 60.84 | 678.7 | 6.53 | 10.94 |

#### lpflow_clkinvkapwr_2 A->Y at 25 C

| VDD (V) | region | ok / failed | mean V_M (mV) | sigma V_M (mV) | 95 % interval (mV) | eta | Eq. 7b (mV) | measured / Eq. 7b |
|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | 0 / 100 | - | - | - | 0.065 | 19.82 | - |
| 0.15 | subthreshold | 92 / 8 | 63.9 | 14.85 | 13.09 .. 16.41 | 0.075 | 19.64 | 0.76 |
| 0.2 | subthreshold | 100 / 0 | 85.0 | 19.03 | 16.20 .. 21.63 | 0.077 | 19.60 | 0.97 |
| 0.3 | subthreshold | 100 / 0 | 132.6 | 18.92 | 16.05 .. 21.64 | 0.075 | 19.63 | 0.96 |
| 0.4 | subthreshold | 100 / 0 | 182.5 | 18.91 | 16.02 .. 21.65 | 0.072 | 19.69 | 0.96 |
| 0.5 | subthreshold | 100 / 0 | 232.9 | 19.02 | 16.11 .. 21.78 | 0.069 | 19.75 | 0.96 |
| 0.6 | subthreshold | 100 / 0 | 283.4 | 19.18 | 16.25 .. 21.97 | 0.066 | 19.81 | 0.97 |
| 0.7 | subthreshold | 100 / 0 | 333.6 | 19.42 | 16.44 .. 22.25 | 0.063 | 19.85 | 0.98 |
| 0.8 | near-threshold | 100 / 0 | 383.2 | 19.79 | 16.77 .. 22.68 | 0.061 | 19.90 | 0.99 |
| 0.9 | near-threshold | 100 / 0 | 431.6 | 20.37 | 17.26 .. 23.33 | 0.059 | 19.94 | 1.02 |
| 1 | near-threshold | 100 / 0 | 478.0 | 21.13 | 17.93 .. 24.19 | 0.057 | 19.97 | 1.06 |
| 1.1 | near-threshold | 100 / 0 | 522.2 | 21.83 | 18.56 .. 24.98 | 0.055 | 20.00 | 1.09 |
| 1.2 | near-threshold | 100 / 0 | 564.7 | 22.12 | 18.82 .. 25.28 | 0.054 | 20.03 | 1.10 |
| 1.3 | near-threshold | 100 / 0 | 606.8 | 21.83 | 18.60 .. 24.85 | 0.052 | 20.06 | 1.09 |
| 1.4 | near-threshold | 100 / 0 | 649.9 | 21.10 | 17.97 .. 23.97 | 0.051 | 20.09 | 1.05 |
| 1.5 | near-threshold | 100 / 0 | 694.8 | 20.20 | 17.24 .. 22.91 | 0.050 | 20.11 | 1.00 |
| 1.6 | near-threshold | 100 / 0 | 741.6 | 19.42 | 16.58 .. 21.99 | 0.049 | 20.13 | 0.96 |
| 1.7 | superthreshold | 100 / 0 | 789.6 | 18.88 | 16.15 .. 21.34 | 0.048 | 20.15 | 0.94 |
| 1.8 | superthreshold | 100 / 0 | 838.4 | 18.53 | 15.86 .. 20.91 | 0.047 | 20.17 | 0.92 |

#### lpflow_clkinvkapwr_2 A->Y at -40 C

| VDD (V) | region | ok / failed | mean V_M (mV) | sigma V_M (mV) | 95 % interval (mV) | eta | Eq. 7b (mV) | measured / Eq. 7b |
|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | 0 / 100 | - | - | - | 0.084 | 19.60 | - |
| 0.15 | subthreshold | 0 / 100 | - | - | - | 0.085 | 19.60 | - |
| 0.2 | subthreshold | 0 / 100 | - | - | - | 0.082 | 19.65 | - |
| 0.3 | subthreshold | 96 / 4 | 182.8 | 32.16 | 27.17 .. 36.77 | 0.076 | 19.76 | 1.63 |
| 0.4 | subthreshold | 100 / 0 | 189.5 | 34.78 | 29.93 .. 39.31 | 0.071 | 19.85 | 1.75 |
| 0.5 | subthreshold | 100 / 0 | 205.4 | 26.35 | 22.50 .. 29.88 | 0.067 | 19.92 | 1.32 |
| 0.6 | subthreshold | 100 / 0 | 245.6 | 20.61 | 17.50 .. 23.53 | 0.063 | 19.99 | 1.03 |
| 0.7 | subthreshold | 100 / 0 | 294.7 | 19.72 | 16.73 .. 22.55 | 0.060 | 20.04 | 0.98 |
| 0.8 | near-threshold | 100 / 0 | 345.1 | 19.76 | 16.76 .. 22.60 | 0.058 | 20.09 | 0.98 |
| 0.9 | near-threshold | 100 / 0 | 395.1 | 20.09 | 17.02 .. 22.98 | 0.056 | 20.13 | 1.00 |
| 1 | near-threshold | 100 / 0 | 444.0 | 20.75 | 17.56 .. 23.75 | 0.054 | 20.17 | 1.03 |
| 1.1 | near-threshold | 100 / 0 | 490.6 | 21.80 | 18.47 .. 24.95 | 0.052 | 20.20 | 1.08 |
| 1.2 | near-threshold | 100 / 0 | 533.9 | 22.89 | 19.42 .. 26.18 | 0.051 | 20.23 | 1.13 |
| 1.3 | near-threshold | 100 / 0 | 574.8 | 23.33 | 19.83 .. 26.67 | 0.049 | 20.26 | 1.15 |
| 1.4 | near-threshold | 100 / 0 | 615.2 | 22.91 | 19.50 .. 26.15 | 0.048 | 20.29 | 1.13 |
| 1.5 | near-threshold | 100 / 0 | 657.1 | 21.86 | 18.58 .. 24.88 | 0.047 | 20.31 | 1.08 |
| 1.6 | near-threshold | 100 / 0 | 701.7 | 20.60 | 17.54 .. 23.41 | 0.046 | 20.33 | 1.01 |
| 1.7 | near-threshold | 100 / 0 | 748.9 | 19.52 | 16.65 .. 22.17 | 0.045 | 20.35 | 0.96 |
| 1.8 | superthreshold | 100 / 0 | 798.1 | 18.84 | 16.07 .. 21.34 | 0.044 | 20.37 | 0.93 |

#### lpflow_clkinvkapwr_2 A->Y at 125 C

| VDD (V) | region | ok / failed | mean V_M (mV) | sigma V_M (mV) | 95 % interval (mV) | eta | Eq. 7b (mV) | measured / Eq. 7b |
|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | 8 / 92 | 53.9 | 7.35 | 3.92 .. 9.03 | 0.032 | 20.23 | 0.36 |
| 0.15 | subthreshold | 58 / 42 | 100.2 | 10.53 | 7.57 .. 13.07 | 0.052 | 19.85 | 0.53 |
| 0.2 | subthreshold | 96 / 4 | 136.7 | 15.38 | 12.93 .. 17.66 | 0.062 | 19.66 | 0.78 |
| 0.3 | subthreshold | 100 / 0 | 190.3 | 18.15 | 15.41 .. 20.76 | 0.069 | 19.54 | 0.93 |
| 0.4 | subthreshold | 100 / 0 | 240.8 | 18.53 | 15.73 .. 21.20 | 0.069 | 19.53 | 0.95 |
| 0.5 | subthreshold | 100 / 0 | 290.9 | 18.80 | 15.97 .. 21.51 | 0.068 | 19.55 | 0.96 |
| 0.6 | subthreshold | 100 / 0 | 340.4 | 19.11 | 16.26 .. 21.86 | 0.066 | 19.58 | 0.98 |
| 0.7 | near-threshold | 100 / 0 | 389.0 | 19.50 | 16.59 .. 22.29 | 0.064 | 19.61 | 0.99 |
| 0.8 | near-threshold | 100 / 0 | 436.4 | 19.93 | 16.97 .. 22.74 | 0.063 | 19.65 | 1.01 |
| 0.9 | near-threshold | 100 / 0 | 482.6 | 20.31 | 17.31 .. 23.14 | 0.061 | 19.68 | 1.03 |
| 1 | near-threshold | 100 / 0 | 527.7 | 20.52 | 17.48 .. 23.34 | 0.059 | 19.71 | 1.04 |
| 1.1 | near-threshold | 100 / 0 | 572.4 | 20.48 | 17.45 .. 23.21 | 0.058 | 19.74 | 1.04 |
| 1.2 | near-threshold | 100 / 0 | 617.3 | 20.23 | 17.28 .. 22.92 | 0.056 | 19.76 | 1.02 |
| 1.3 | near-threshold | 100 / 0 | 662.8 | 19.89 | 17.01 .. 22.50 | 0.055 | 19.79 | 1.01 |
| 1.4 | superthreshold | 100 / 0 | 708.9 | 19.55 | 16.74 .. 22.11 | 0.054 | 19.81 | 0.99 |
| 1.5 | superthreshold | 100 / 0 | 755.6 | 19.25 | 16.52 .. 21.75 | 0.053 | 19.83 | 0.97 |
| 1.6 | superthreshold | 100 / 0 | 802.8 | 19.00 | 16.28 .. 21.42 | 0.052 | 19.85 | 0.96 |
| 1.7 | superthreshold | 100 / 0 | 850.6 | 18.75 | 16.09 .. 21.12 | 0.051 | 19.87 | 0.94 |
| 1.8 | superthreshold | 100 / 0 | 899.2 | 18.51 | 15.87 .. 20.79 | 0.050 | 19.89 | 0.93 |

Per-sample values: `results/monte-carlo/mc-vm-samples.csv` (V_M), `results/monte-carlo/mc-vt-samples.csv` (V_T); the table above: `results/monte-carlo/mc-vm.csv`.

550 (sample, VDD, temperature) points are not working inverters (the ok / failed column; the status of each is in mc-vm-samples.csv, and none has a V_M) and 0 V_T extractions failed.

## 2. Spread table in the style of Table 2 of delay and power variations in 90nm CMOS

Delay and power variations in 90nm CMOS compares within-chip and chip-to-chip standard deviations of ring-oscillator frequency and power (its Table 2, line 220 of its file, each normalised to the within-chip sigma of the frequency). Its values are measured silicon and are not repeated here; below is the same structure filled with our simulated sigma/mu: **mismatch** (`MC_MM_SWITCH=1`, local, the within-chip analogue), **global** (`MC_PR_SWITCH=1`, the kit's process Monte Carlo, the chip-to-chip analogue) and **both**, and the ratio global/mismatch as the paper's two rows give it. Reported, not passed or failed.

- One deck per sample (`decks/mc_spread.sp`, 100 samples, seeds 1500 .. 1599): section `tt_mm` loaded once (not `mc`: it lacks the latch's legacy `sky130_fd_pr__special_nfet_01v8`; for the other devices MC_PR_SWITCH drives the same `parameters_fet_tt.spice` draws, and the latch's special NMOS gets mismatch but no global variation); the switches and VDD change by `alterparam` + `reset` (the seed option is re-read at the reset, so the three modes of one sample share their underlying draws); `set temp` and `option gmin` are set again after every reset. Configurations per deck: mismatch 1.8 V, mismatch 0.6 V, both 0.6 V, both 1.8 V, global 1.8 V, global 0.6 V. 25 C.
- Every arc edge (related pin rising and falling; the latch enable opening with D = 1 and 0) and every leakage state (`when` as in our Liberty) sits on its own instance, so each has its own mismatch draws. Delay at the cell's reference point: the middle of the kit's 7x7 index grid (slew and load per cell below). Leakage: power drawn from every power pin (VPWR, KAPWR, VPB), averaged over the last 20 % of the last phase.
- Caveat found while building this: ngspice evaluates the kit's process parameters of the form `.param sw_polycd = {...} + process_mc_factor*MC_PR_SWITCH*AGAUSS(...)` afresh at every use, so under MC_PR_SWITCH=1 two identical instances in one sample still differ (a resistor test showed it: two resistors written with the same `sw_polycd` got different values). Our `global` column is therefore the kit's process switch as ngspice evaluates it, not a pure die-to-die shift. `GAUSS(0, rel, 1)` terms in the same file add nothing (relative variation of a zero nominal).
- Why global is the smaller spread here, unlike the silicon of delay and power variations in 90nm CMOS (chip-to-chip several times within-chip): the kit's process draws for nfet_01v8 and pfet_01v8_hvt act on geometry and junctions (`sw_polycd`, `sw_activecd`, `sw_nw_rs_mult`, ...); the per-device threshold terms `sw_vth0_..._mc` are fixed at 0 in `models_global.spice` (their `vary` lines are comments), while mismatch draws V_T of every transistor.

| cell | reference slew (ps) | reference load (fF) |
|---|---|---|
| lpflow_inputiso0p_1 | 122.5 | 9.20 |
| lpflow_inputiso1n_1 | 122.5 | 9.20 |
| lpflow_isobufsrc_4 | 122.5 | 11.28 |
| lpflow_clkbufkapwr_8 | 122.5 | 21.80 |
| lpflow_clkinvkapwr_2 | 122.5 | 14.06 |
| lpflow_inputisolatch_1 | 122.5 | 9.00 |
| nand2_1 | 122.5 | 9.13 |

### Summary: median sigma/mu (%) over the arc edges and leakage states

| VDD (V) | variation | cell_rise | cell_fall | rise_transition | fall_transition | leakage_power |
|---|---|---|---|---|---|---|
| 1.8 | global | 0.83 | 0.95 | 0.83 | 1.00 | 4.58 |
| 1.8 | mismatch | 2.38 | 3.48 | 1.99 | 2.19 | 6.12 |
| 1.8 | both | 2.51 | 3.55 | 2.17 | 2.33 | 7.58 |
| 1.8 | global / mismatch | 0.35 | 0.27 | 0.42 | 0.46 | 0.75 |
| 0.6 | global | 9.57 | 6.74 | 11.51 | 5.47 | 1.89 |
| 0.6 | mismatch | 21.40 | 33.34 | 20.91 | 37.28 | 47.11 |
| 0.6 | both | 25.53 | 32.75 | 23.60 | 37.32 | 49.92 |
| 0.6 | global / mismatch | 0.45 | 0.20 | 0.55 | 0.15 | 0.04 |

### Every arc edge and leakage state: sigma/mu (%) global / mismatch / both, and global/mismatch

| cell | arc or state | table | VDD (V) | global | mismatch | both | global / mismatch |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A ^ -> X | cell_rise | 1.8 | 0.88 | 3.99 | 4.05 | 0.22 |
| lpflow_inputiso0p_1 | A v -> X | cell_fall | 1.8 | 1.13 | 2.72 | 2.92 | 0.41 |
| lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | 1.8 | 1.24 | 4.85 | 4.99 | 0.25 |
| lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | 1.8 | 0.64 | 2.12 | 2.27 | 0.30 |
| lpflow_inputiso0p_1 | !A&!SLEEP | leakage_power | 1.8 | 8.96 | 12.21 | 13.32 | 0.73 |
| lpflow_inputiso0p_1 | A&!SLEEP | leakage_power | 1.8 | 4.16 | 5.93 | 6.04 | 0.70 |
| lpflow_inputiso0p_1 | !A&SLEEP | leakage_power | 1.8 | 4.61 | 0.24 | 4.63 | 18.96 |
| lpflow_inputiso0p_1 | A&SLEEP | leakage_power | 1.8 | 5.29 | 6.54 | 7.83 | 0.81 |
| lpflow_inputiso1n_1 | A ^ -> X | cell_rise | 1.8 | 0.87 | 4.19 | 4.45 | 0.21 |
| lpflow_inputiso1n_1 | A v -> X | cell_fall | 1.8 | 0.84 | 2.61 | 2.70 | 0.32 |
| lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | 1.8 | 1.19 | 4.08 | 4.11 | 0.29 |
| lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | 1.8 | 0.69 | 2.02 | 2.11 | 0.34 |
| lpflow_inputiso1n_1 | !A&!SLEEP_B | leakage_power | 1.8 | 5.67 | 10.64 | 11.71 | 0.53 |
| lpflow_inputiso1n_1 | A&!SLEEP_B | leakage_power | 1.8 | 5.25 | 8.42 | 10.55 | 0.62 |
| lpflow_inputiso1n_1 | !A&SLEEP_B | leakage_power | 1.8 | 4.26 | 12.36 | 11.22 | 0.34 |
| lpflow_inputiso1n_1 | A&SLEEP_B | leakage_power | 1.8 | 4.54 | 4.44 | 6.11 | 1.02 |
| lpflow_isobufsrc_4 | A ^ -> X | cell_rise | 1.8 | 0.77 | 2.63 | 2.75 | 0.29 |
| lpflow_isobufsrc_4 | A v -> X | cell_fall | 1.8 | 0.92 | 1.77 | 2.08 | 0.52 |
| lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | 1.8 | 0.64 | 3.23 | 3.32 | 0.20 |
| lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | 1.8 | 0.55 | 0.76 | 0.99 | 0.72 |
| lpflow_isobufsrc_4 | !A&!SLEEP | leakage_power | 1.8 | 4.43 | 3.01 | 5.43 | 1.47 |
| lpflow_isobufsrc_4 | A&!SLEEP | leakage_power | 1.8 | 6.12 | 14.41 | 16.25 | 0.42 |
| lpflow_isobufsrc_4 | !A&SLEEP | leakage_power | 1.8 | 4.51 | 2.88 | 5.54 | 1.57 |
| lpflow_isobufsrc_4 | A&SLEEP | leakage_power | 1.8 | 7.82 | 0.71 | 7.81 | 10.95 |
| lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | 1.8 | 0.99 | 3.98 | 4.04 | 0.25 |
| lpflow_clkbufkapwr_8 | A v -> X | cell_fall | 1.8 | 0.61 | 1.30 | 1.38 | 0.47 |
| lpflow_clkbufkapwr_8 | !A | leakage_power | 1.8 | 3.54 | 2.94 | 4.54 | 1.20 |
| lpflow_clkbufkapwr_8 | A | leakage_power | 1.8 | 6.15 | 15.08 | 18.05 | 0.41 |
| lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | 1.8 | 1.02 | 5.53 | 5.53 | 0.19 |
| lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | 1.8 | 0.68 | 0.97 | 1.13 | 0.71 |
| lpflow_clkinvkapwr_2 | !A | leakage_power | 1.8 | 12.90 | 123.32 | 109.15 | 0.10 |
| lpflow_clkinvkapwr_2 | A | leakage_power | 1.8 | 5.57 | 0.07 | 5.57 | 77.35 |
| lpflow_inputisolatch_1 | D ^ -> Q | cell_rise | 1.8 | 0.99 | 4.72 | 4.93 | 0.21 |
| lpflow_inputisolatch_1 | D v -> Q | cell_fall | 1.8 | 1.29 | 2.88 | 3.17 | 0.45 |
| lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | cell_rise | 1.8 | 0.78 | 2.93 | 3.02 | 0.26 |
| lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | cell_fall | 1.8 | 0.97 | 3.73 | 3.78 | 0.26 |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&!Q | leakage_power | 1.8 | 0.05 | 0.75 | 0.76 | 0.06 |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&Q | leakage_power | 1.8 | 0.65 | 0.07 | 0.64 | 9.52 |
| lpflow_inputisolatch_1 | D&!SLEEP_B&!Q | leakage_power | 1.8 | 12.50 | 39.84 | 43.55 | 0.31 |
| lpflow_inputisolatch_1 | D&!SLEEP_B&Q | leakage_power | 1.8 | 0.62 | 0.06 | 0.64 | 9.52 |
| lpflow_inputisolatch_1 | !D&SLEEP_B&!Q | leakage_power | 1.8 | 4.10 | 5.06 | 6.77 | 0.81 |
| lpflow_inputisolatch_1 | D&SLEEP_B&Q | leakage_power | 1.8 | 3.08 | 6.31 | 7.34 | 0.49 |
| nand2_1 | A ^ -> Y | cell_fall | 1.8 | 0.88 | 3.95 | 3.98 | 0.22 |
| nand2_1 | A v -> Y | cell_rise | 1.8 | 1.14 | 1.63 | 2.01 | 0.70 |
| nand2_1 | B ^ -> Y | cell_fall | 1.8 | 0.87 | 4.44 | 4.51 | 0.20 |
| nand2_1 | B v -> Y | cell_rise | 1.8 | 0.93 | 1.71 | 1.88 | 0.55 |
| nand2_1 | !A&!B | leakage_power | 1.8 | 1.10 | 31.78 | 31.20 | 0.03 |
| nand2_1 | A&!B | leakage_power | 1.8 | 4.37 | 83.54 | 83.17 | 0.05 |
| nand2_1 | !A&B | leakage_power | 1.8 | 4.76 | 83.09 | 85.03 | 0.06 |
| nand2_1 | A&B | leakage_power | 1.8 | 6.62 | 0.09 | 6.61 | 72.50 |
| lpflow_inputiso0p_1 | A ^ -> X | cell_rise | 0.6 | 11.81 | 28.53 | 28.67 | 0.41 |
| lpflow_inputiso0p_1 | A v -> X | cell_fall | 0.6 | 8.71 | 39.26 | 36.96 | 0.22 |
| lpflow_inputiso0p_1 | SLEEP ^ -> X | cell_fall | 0.6 | 7.27 | 36.67 | 36.89 | 0.20 |
| lpflow_inputiso0p_1 | SLEEP v -> X | cell_rise | 0.6 | 9.17 | 18.94 | 21.50 | 0.48 |
| lpflow_inputiso0p_1 | !A&!SLEEP | leakage_power | 0.6 | 3.70 | 63.21 | 59.84 | 0.06 |
| lpflow_inputiso0p_1 | A&!SLEEP | leakage_power | 0.6 | 2.66 | 70.42 | 61.68 | 0.04 |
| lpflow_inputiso0p_1 | !A&SLEEP | leakage_power | 0.6 | 2.32 | 14.90 | 15.54 | 0.16 |
| lpflow_inputiso0p_1 | A&SLEEP | leakage_power | 0.6 | 5.27 | 118.07 | 99.00 | 0.04 |
| lpflow_inputiso1n_1 | A ^ -> X | cell_rise | 0.6 | 13.01 | 22.73 | 26.27 | 0.57 |
| lpflow_inputiso1n_1 | A v -> X | cell_fall | 0.6 | 4.51 | 30.01 | 28.61 | 0.15 |
| lpflow_inputiso1n_1 | SLEEP_B ^ -> X | cell_fall | 0.6 | 5.60 | 26.75 | 26.36 | 0.21 |
| lpflow_inputiso1n_1 | SLEEP_B v -> X | cell_rise | 0.6 | 9.27 | 20.07 | 21.11 | 0.46 |
| lpflow_inputiso1n_1 | !A&!SLEEP_B | leakage_power | 0.6 | 3.10 | 74.37 | 73.98 | 0.04 |
| lpflow_inputiso1n_1 | A&!SLEEP_B | leakage_power | 0.6 | 3.49 | 62.62 | 63.16 | 0.06 |
| lpflow_inputiso1n_1 | !A&SLEEP_B | leakage_power | 0.6 | 4.48 | 134.53 | 120.45 | 0.03 |
| lpflow_inputiso1n_1 | A&SLEEP_B | leakage_power | 0.6 | 1.85 | 32.40 | 33.24 | 0.06 |
| lpflow_isobufsrc_4 | A ^ -> X | cell_rise | 0.6 | 3.24 | 11.90 | 13.06 | 0.27 |
| lpflow_isobufsrc_4 | A v -> X | cell_fall | 0.6 | 10.00 | 23.34 | 25.48 | 0.43 |
| lpflow_isobufsrc_4 | SLEEP ^ -> X | cell_fall | 0.6 | 3.31 | 36.68 | 37.73 | 0.09 |
| lpflow_isobufsrc_4 | SLEEP v -> X | cell_rise | 0.6 | 3.70 | 9.84 | 11.00 | 0.38 |
| lpflow_isobufsrc_4 | !A&!SLEEP | leakage_power | 0.6 | 1.90 | 48.78 | 49.46 | 0.04 |
| lpflow_isobufsrc_4 | A&!SLEEP | leakage_power | 0.6 | 1.21 | 26.15 | 26.26 | 0.05 |
| lpflow_isobufsrc_4 | !A&SLEEP | leakage_power | 0.6 | 1.62 | 50.42 | 50.38 | 0.03 |
| lpflow_isobufsrc_4 | A&SLEEP | leakage_power | 0.6 | 0.43 | 0.78 | 0.94 | 0.56 |
| lpflow_clkbufkapwr_8 | A ^ -> X | cell_rise | 0.6 | 4.12 | 57.14 | 60.02 | 0.07 |
| lpflow_clkbufkapwr_8 | A v -> X | cell_fall | 0.6 | 7.82 | 17.57 | 18.16 | 0.45 |
| lpflow_clkbufkapwr_8 | !A | leakage_power | 0.6 | 1.89 | 60.20 | 63.26 | 0.03 |
| lpflow_clkbufkapwr_8 | A | leakage_power | 0.6 | 2.99 | 53.89 | 58.29 | 0.06 |
| lpflow_clkinvkapwr_2 | A ^ -> Y | cell_fall | 0.6 | 6.42 | 95.07 | 96.08 | 0.07 |
| lpflow_clkinvkapwr_2 | A v -> Y | cell_rise | 0.6 | 7.99 | 15.00 | 15.88 | 0.53 |
| lpflow_clkinvkapwr_2 | !A | leakage_power | 0.6 | 6.58 | 100.09 | 89.10 | 0.07 |
| lpflow_clkinvkapwr_2 | A | leakage_power | 0.6 | 1.80 | 2.61 | 3.22 | 0.69 |
| lpflow_inputisolatch_1 | D ^ -> Q | cell_rise | 0.6 | 10.98 | 30.08 | 30.37 | 0.36 |
| lpflow_inputisolatch_1 | D v -> Q | cell_fall | 0.6 | 7.07 | 21.42 | 21.81 | 0.33 |
| lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=1) | cell_rise | 0.6 | 9.87 | 21.58 | 25.89 | 0.46 |
| lpflow_inputisolatch_1 | SLEEP_B ^ -> Q (D=0) | cell_fall | 0.6 | 5.37 | 23.57 | 22.88 | 0.23 |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&!Q | leakage_power | 0.6 | 0.50 | 2.41 | 2.64 | 0.21 |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&Q | leakage_power | 0.6 | 0.57 | 2.96 | 3.17 | 0.19 |
| lpflow_inputisolatch_1 | D&!SLEEP_B&!Q | leakage_power | 0.6 | 2.01 | 7.51 | 7.85 | 0.27 |
| lpflow_inputisolatch_1 | D&!SLEEP_B&Q | leakage_power | 0.6 | 0.54 | 3.38 | 3.48 | 0.16 |
| lpflow_inputisolatch_1 | !D&SLEEP_B&!Q | leakage_power | 0.6 | 2.28 | 45.44 | 53.85 | 0.05 |
| lpflow_inputisolatch_1 | D&SLEEP_B&Q | leakage_power | 0.6 | 1.82 | 37.90 | 38.08 | 0.05 |
| nand2_1 | A ^ -> Y | cell_fall | 0.6 | 8.28 | 54.01 | 56.95 | 0.15 |
| nand2_1 | A v -> Y | cell_rise | 0.6 | 13.75 | 22.82 | 27.52 | 0.60 |
| nand2_1 | B ^ -> Y | cell_fall | 0.6 | 6.34 | 67.05 | 65.42 | 0.09 |
| nand2_1 | B v -> Y | cell_rise | 0.6 | 12.98 | 21.22 | 25.16 | 0.61 |
| nand2_1 | !A&!B | leakage_power | 0.6 | 1.37 | 23.60 | 23.58 | 0.06 |
| nand2_1 | A&!B | leakage_power | 0.6 | 1.81 | 55.88 | 56.05 | 0.03 |
| nand2_1 | !A&B | leakage_power | 0.6 | 3.47 | 73.42 | 75.12 | 0.05 |
| nand2_1 | A&B | leakage_power | 0.6 | 1.89 | 3.31 | 3.88 | 0.57 |

Transitions and means: `results/monte-carlo/mc-spread.csv`; every sample: `results/monte-carlo/mc-spread-samples.csv`. 316 (sample, configuration, item) values failed and carry no number (the first 40; all in mc-spread-samples.csv):

- lpflow_inputiso0p_1 SLEEP v -> X cell_rise at 0.6 V, mismatch, sample 0: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X rise_transition at 0.6 V, mismatch, sample 0: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X cell_rise at 0.6 V, both, sample 0: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X rise_transition at 0.6 V, both, sample 0: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, mismatch, sample 1: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, mismatch, sample 1: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=0) cell_fall at 0.6 V, mismatch, sample 1: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=0) fall_transition at 0.6 V, mismatch, sample 1: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, both, sample 1: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, both, sample 1: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=0) cell_fall at 0.6 V, both, sample 1: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=0) fall_transition at 0.6 V, both, sample 1: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, both, sample 3: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, both, sample 3: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X cell_rise at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X rise_transition at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) cell_rise at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) rise_transition at 0.6 V, mismatch, sample 4: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X cell_rise at 0.6 V, both, sample 4: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X rise_transition at 0.6 V, both, sample 4: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, both, sample 4: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, both, sample 4: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) cell_rise at 0.6 V, both, sample 4: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) rise_transition at 0.6 V, both, sample 4: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X cell_rise at 0.6 V, both, sample 5: not_settled
- lpflow_inputiso0p_1 SLEEP v -> X rise_transition at 0.6 V, both, sample 5: not_settled
- lpflow_inputiso0p_1 A ^ -> X cell_rise at 0.6 V, mismatch, sample 8: no_switch
- lpflow_inputiso0p_1 A ^ -> X rise_transition at 0.6 V, mismatch, sample 8: no_switch
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, mismatch, sample 8: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, mismatch, sample 8: not_settled
- lpflow_inputiso0p_1 A ^ -> X cell_rise at 0.6 V, both, sample 8: no_switch
- lpflow_inputiso0p_1 A ^ -> X rise_transition at 0.6 V, both, sample 8: no_switch
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) cell_rise at 0.6 V, mismatch, sample 9: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) rise_transition at 0.6 V, mismatch, sample 9: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) cell_rise at 0.6 V, both, sample 9: not_settled
- lpflow_inputisolatch_1 SLEEP_B ^ -> Q (D=1) rise_transition at 0.6 V, both, sample 9: not_settled
- lpflow_inputisolatch_1 D ^ -> Q cell_rise at 0.6 V, mismatch, sample 11: not_settled
- lpflow_inputisolatch_1 D ^ -> Q rise_transition at 0.6 V, mismatch, sample 11: not_settled

## 3. Variation in Liberty: POCV tables read by OpenSTA

- `results/lab-nominal/joulescale_lab-nominal_pocv.lib`: the lab-nominal library with an `ocv_sigma_cell_rise/_fall` and `ocv_sigma_rise/fall_transition` group (sigma_type early_and_late) after each of its 48 delay and transition tables. Values: sigma/mu of that arc and table under **mismatch** at 1.8 V, 25 C, at the cell's reference point (part 2), times the nominal table: the relative sigma is taken as constant over the slew/load grid (an assumption the chain check below tests). One `lu_table_template` per index grid carries the axes: OpenSTA 3.1 stops its POCV delay calculation with `unsupported table axes` when an ocv_sigma group gives its own index_1/index_2 on the shared template, so the sigma groups take their axes from templates only.
- OpenSTA (tcl/pocv_chain.tcl) read it with zero warnings (any Warning line fails the session). OpenSTA 3.1 has no `sta_pocv_enabled`; its switch is `sta_pocv_mode` (scalar | normal | skew_normal) with `sta_pocv_quantile`. Path: inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1, input slew 122.5 ps, load 9.13 fF (middles of the kit grids of the first and last cell).
- Transistor level: the same chain (`decks/direct_chain.sp`, DirectDeck) under `tt_mm`, one deck per sample and input edge with `.option seed=1500+i`, 100 samples.

| input edge | OpenSTA mean (ps) | OpenSTA +1 sigma (ps) | OpenSTA +3 sigma (ps) | OpenSTA sigma (ps) | SPICE mean (ps) | SPICE sigma (ps) | 95 % interval (ps) | ok / failed | OpenSTA / SPICE sigma | within 20 % |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 426.72 | 432.96 | 445.44 | 6.238 | 443.62 | 8.384 | 7.099 .. 9.568 | 100 / 0 | 0.744 | **no** |
| fall | 596.19 | 602.89 | 616.28 | 6.696 | 599.85 | 7.710 | 6.543 .. 8.681 | 100 / 0 | 0.868 | yes |

- Left out `pocv lab-nominal` (`pocv-chain-sigma-error-rise`): 25.6 % (bound <= 20 %)
- Gate `pocv-chain-sigma-error-fall`: 13.2 % (bound <= 20 %)

These figures are from the run recorded above; that run was not repeated after the POCV library became an accuracy gate (issue 44: it is now published only when both edges pass and `pocv lab-nominal` is not left out, so this run's library would stay unpublished in `results/monte-carlo/pocv/not-published-pocv-tables.lib`), and `make monte-carlo` repeats it.

OpenSTA sigma = (arrival at quantile 3 - scalar arrival) / 3; the quantile-1 column shows the same sigma once. Per-sample chain delays: `results/monte-carlo/pocv/chain-samples.csv`.

## Run time

This run (decks served from the run cache count as 0 s; the cold-cache times of 100 samples are in reports/performance.md):

- vm: 100 sample decks (100 from cache), 0.3 s wall with 4 parallel ngspice, 0.0 s of ngspice in the decks that ran (- s per deck).
- spread: 100 sample decks of 50 instances and 6 configurations (5 alterparam + reset each; 100 from cache), 0.4 s wall with 4 parallel ngspice, 0.0 s of ngspice in the decks that ran.
- pocv: 200 chain decks (one per sample and edge), 0.0 s wall with 4 parallel ngspice.
