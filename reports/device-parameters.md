# Device parameters from ngspice sweeps (issue 6)

Regenerate with `make device` (runs `joulescale device --out results/device --cache cache --report reports/device-parameters.md`).
Every number below comes from this project's ngspice runs of the kit models (`combined/sky130.lib.spice`, section tt); a value that could not be extracted is printed as `failed` and listed at the end.

## Method

- One deck per model (`decks/device_iv.sp`), every size side by side; per temperature one nested DC sweep: |V_gs| 0 .. 1.8 V in 5 mV steps inside |V_ds| 0.05 .. 1.8 V in 50 mV steps. Source and body at 0 V; a PMOS sees negative gate and drain. `option gmin=1e-15`, `.option scale=1e-6` (w, l in um as in the kit netlist).
- Temperatures: -40, 0, 25, 85, 125 C. Supply grid (|V_ds| = VDD rows of `device-vdd.csv`): 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8 V.
- Current: the **channel current read at the source**. The drain current also carries the drain-body junction current and GIDL; it is reported as `I_off,drain`. The kit netlists (and these decks) give no ad/as/pd/ps, and BSIM4 then takes a fixed 1e-14 A junction saturation current at every temperature, so at -40 C the drain current of every device sits near 1e-14 A or above while the channel's falls to 1e-17 .. 1e-19 A.
- **S**: the smallest swing, 1 / the steepest least-squares slope of log10(I_d) over 5 consecutive points (20 mV), at |V_ds| = 0.05 V (S_lin) and 1.8 V (S_sat).
- **eta** (DIBL): shift in V_gs of the subthreshold characteristic between |V_ds| = 0.05 V and 1.8 V (or VDD) at one current, divided by the V_ds difference. Both currents are first divided by (1 - exp(-V_ds/(kT/q))), the diffusion factor that Eq. 1 leaves out (at 50 mV it would otherwise add ~6 mV of apparent shift). The current level is the low-V_ds curve's steepest point, raised to half a decade above the high-V_ds curve's I_off when needed.
- **V_T**: maximum-transconductance linear extrapolation at |V_ds| = 0.05 V: V_gs(gm max) - I_d/gm - V_ds/2.
- **I_off**: channel current at V_gs = 0, |V_ds| = 1.8 V (per VDD in the CSV).
- **I_o** (Eq. 1): channel current per unit width at V_gs = V_T, |V_ds| = 1.8 V (as β-ratio modulation for UDVS, Eq. 1, defines it: V_gs = V_T, V_bs = 0, V_ds = V_dd).
- **kappa, n** (Eq. 8/9, lambda ignored): I_d = kappa W (V_gs - V_T,ap)^n fitted at |V_ds| = 1.8 V over V_gs from V_T + 0.1 V to 1.8 V, least squares on ln I_d with Eigen; V_T,ap is fitted too (scan, then golden section). `rms` is the rms of ln(I_fit/I).

## Sizes swept

The cells use **sky130_fd_pr__pfet_01v8_hvt for every PMOS**; sky130_fd_pr__pfet_01v8 is swept at the same sizes for comparison only. sky130_fd_pr__special_nfet_01v8 occurs only in lpflow_inputisolatch_1.

| model | W (um) | L (um) | used by |
|---|---|---|---|
| sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputisolatch_1 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_2, lpflow_inputisolatch_1, nand2_1 |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_4, lpflow_inputisolatch_1, nand2_1 |
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_2, lpflow_inputisolatch_1 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | lpflow_inputisolatch_1 |
| sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | lpflow_inputisolatch_1 |
| sky130_fd_pr__pfet_01v8_hvt | 0.55 | 0.15 | lpflow_inputisolatch_1 |
| sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | (comparison only) |
| sky130_fd_pr__pfet_01v8 | 1 | 0.15 | (comparison only) |
| sky130_fd_pr__pfet_01v8 | 0.64 | 0.15 | (comparison only) |
| sky130_fd_pr__pfet_01v8 | 0.55 | 0.15 | (comparison only) |

## Parameters per model, size and temperature

S in mV/decade; eta in mV/V; V_T and V_T,ap in V; I_off in A (whole device); I_o in uA/um; kappa in uA/um/V^n.

| model | W | L | T (C) | S_lin | S_sat | eta | V_T | I_off | I_off,drain | I_o | n | kappa | V_T,ap | rms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt | 0.42 | 0.15 | -40 | 60.6 | 60.6 | 25.6 | 0.941 | 2.93e-19 | 2.26e-12 | 1.15 | 1.650 | 161 | 0.925 | 0.017 |
| pfet_01v8_hvt | 0.42 | 0.15 | 0 | 71.0 | 71.0 | 26.0 | 0.872 | 1.23e-16 | 2.26e-12 | 1.26 | 1.696 | 146 | 0.846 | 0.018 |
| pfet_01v8_hvt | 0.42 | 0.15 | 25 | 77.6 | 77.6 | 26.2 | 0.830 | 2.36e-15 | 2.26e-12 | 1.35 | 1.715 | 137 | 0.798 | 0.019 |
| pfet_01v8_hvt | 0.42 | 0.15 | 85 | 93.4 | 93.5 | 26.6 | 0.731 | 5.35e-13 | 2.8e-12 | 1.56 | 1.759 | 120 | 0.682 | 0.020 |
| pfet_01v8_hvt | 0.42 | 0.15 | 125 | 104.5 | 104.8 | 26.9 | 0.667 | 8.01e-12 | 1.03e-11 | 1.72 | 1.776 | 110 | 0.607 | 0.021 |
| pfet_01v8_hvt | 1 | 0.15 | -40 | 60.6 | 60.6 | 38.7 | 0.991 | 2.27e-19 | 1.51e-12 | 2.16 | 1.470 | 165 | 0.972 | 0.014 |
| pfet_01v8_hvt | 1 | 0.15 | 0 | 71.0 | 71.0 | 40.5 | 0.911 | 1.77e-16 | 1.51e-12 | 2.26 | 1.534 | 152 | 0.881 | 0.016 |
| pfet_01v8_hvt | 1 | 0.15 | 25 | 77.5 | 77.5 | 41.4 | 0.863 | 4.57e-15 | 1.52e-12 | 2.34 | 1.571 | 144 | 0.824 | 0.017 |
| pfet_01v8_hvt | 1 | 0.15 | 85 | 93.4 | 93.4 | 43.4 | 0.750 | 1.73e-12 | 3.25e-12 | 2.58 | 1.633 | 126 | 0.693 | 0.018 |
| pfet_01v8_hvt | 1 | 0.15 | 125 | 104.4 | 104.6 | 44.8 | 0.679 | 3.31e-11 | 3.46e-11 | 2.78 | 1.669 | 116 | 0.605 | 0.019 |
| nfet_01v8 | 0.65 | 0.15 | -40 | 66.2 | 69.3 | 49.3 | 0.791 | 2.83e-16 | 1.21e-14 | 10.5 | 1.158 | 507 | 0.794 | 0.009 |
| nfet_01v8 | 0.65 | 0.15 | 0 | 77.6 | 81.2 | 51.5 | 0.758 | 1.58e-14 | 2.77e-14 | 9.28 | 1.206 | 458 | 0.758 | 0.011 |
| nfet_01v8 | 0.65 | 0.15 | 25 | 84.7 | 88.6 | 52.7 | 0.739 | 1.13e-13 | 1.25e-13 | 8.57 | 1.227 | 431 | 0.737 | 0.013 |
| nfet_01v8 | 0.65 | 0.15 | 85 | 101.8 | 106.5 | 54.9 | 0.697 | 4.12e-12 | 4.14e-12 | 7.36 | 1.253 | 380 | 0.698 | 0.015 |
| nfet_01v8 | 0.65 | 0.15 | 125 | 113.2 | 118.4 | 56.1 | 0.673 | 2.48e-11 | 2.48e-11 | 6.91 | 1.265 | 352 | 0.675 | 0.018 |
| nfet_01v8 | 0.42 | 0.15 | -40 | 63.4 | 66.5 | 48.6 | 0.800 | 5e-17 | 1.18e-14 | 10 | 1.142 | 493 | 0.805 | 0.009 |
| nfet_01v8 | 0.42 | 0.15 | 0 | 74.3 | 77.9 | 50.6 | 0.765 | 3.69e-15 | 1.55e-14 | 8.97 | 1.184 | 447 | 0.767 | 0.012 |
| nfet_01v8 | 0.42 | 0.15 | 25 | 81.1 | 85.0 | 51.7 | 0.744 | 3.02e-14 | 4.2e-14 | 8.35 | 1.201 | 423 | 0.746 | 0.013 |
| nfet_01v8 | 0.42 | 0.15 | 85 | 97.5 | 102.1 | 53.6 | 0.698 | 1.42e-12 | 1.43e-12 | 7.24 | 1.224 | 375 | 0.702 | 0.015 |
| nfet_01v8 | 0.42 | 0.15 | 125 | 108.4 | 113.6 | 54.6 | 0.671 | 9.7e-12 | 9.72e-12 | 6.82 | 1.228 | 349 | 0.678 | 0.017 |
| special_nfet_01v8 | 0.36 | 0.15 | -40 | 61.8 | 64.8 | 47.3 | 0.782 | 6.89e-17 | 1.19e-14 | 12.9 | 1.094 | 555 | 0.787 | 0.008 |
| special_nfet_01v8 | 0.36 | 0.15 | 0 | 72.4 | 75.9 | 49.2 | 0.746 | 5e-15 | 1.68e-14 | 11.6 | 1.131 | 507 | 0.750 | 0.010 |
| special_nfet_01v8 | 0.36 | 0.15 | 25 | 79.0 | 82.9 | 50.2 | 0.725 | 4.06e-14 | 5.24e-14 | 10.9 | 1.153 | 480 | 0.727 | 0.012 |
| special_nfet_01v8 | 0.36 | 0.15 | 85 | 94.9 | 99.6 | 52.0 | 0.677 | 1.88e-12 | 1.9e-12 | 9.32 | 1.174 | 428 | 0.683 | 0.014 |
| special_nfet_01v8 | 0.36 | 0.15 | 125 | 105.6 | 110.8 | 52.8 | 0.649 | 1.28e-11 | 1.28e-11 | 8.69 | 1.183 | 400 | 0.656 | 0.017 |
| pfet_01v8_hvt | 0.64 | 0.15 | -40 | 60.6 | 60.6 | 33.2 | 0.952 | 4.59e-19 | 1.44e-12 | 1.55 | 1.583 | 158 | 0.931 | 0.016 |
| pfet_01v8_hvt | 0.64 | 0.15 | 0 | 71.0 | 71.0 | 34.3 | 0.877 | 2.65e-16 | 1.44e-12 | 1.69 | 1.635 | 144 | 0.845 | 0.017 |
| pfet_01v8_hvt | 0.64 | 0.15 | 25 | 77.6 | 77.6 | 34.9 | 0.830 | 5.93e-15 | 1.45e-12 | 1.79 | 1.660 | 136 | 0.792 | 0.018 |
| pfet_01v8_hvt | 0.64 | 0.15 | 85 | 93.5 | 93.6 | 36.2 | 0.724 | 1.74e-12 | 3.18e-12 | 2.09 | 1.710 | 119 | 0.663 | 0.019 |
| pfet_01v8_hvt | 0.64 | 0.15 | 125 | 104.8 | 105.1 | 37.3 | 0.656 | 2.94e-11 | 3.08e-11 | 2.32 | 1.717 | 109 | 0.584 | 0.019 |
| pfet_01v8_hvt | 0.55 | 0.15 | -40 | 60.6 | 60.6 | 29.8 | 0.941 | 4.96e-19 | 1.43e-12 | 1.3 | 1.626 | 154 | 0.921 | 0.016 |
| pfet_01v8_hvt | 0.55 | 0.15 | 0 | 71.0 | 71.0 | 30.6 | 0.867 | 2.6e-16 | 1.43e-12 | 1.45 | 1.676 | 140 | 0.835 | 0.018 |
| pfet_01v8_hvt | 0.55 | 0.15 | 25 | 77.6 | 77.6 | 31.0 | 0.822 | 5.56e-15 | 1.43e-12 | 1.56 | 1.699 | 133 | 0.783 | 0.018 |
| pfet_01v8_hvt | 0.55 | 0.15 | 85 | 93.5 | 93.7 | 32.0 | 0.717 | 1.52e-12 | 2.94e-12 | 1.86 | 1.736 | 115 | 0.658 | 0.019 |
| pfet_01v8_hvt | 0.55 | 0.15 | 125 | 104.9 | 105.3 | 32.8 | 0.651 | 2.46e-11 | 2.61e-11 | 2.1 | 1.737 | 106 | 0.580 | 0.020 |
| pfet_01v8 | 0.42 | 0.15 | -40 | 69.4 | 70.1 | 44.3 | 0.845 | 1.67e-14 | 1.18e-12 | 1.95 | 1.653 | 174 | 0.809 | 0.015 |
| pfet_01v8 | 0.42 | 0.15 | 0 | 82.9 | 85.3 | 45.7 | 0.764 | 1.38e-12 | 2.54e-12 | 2.07 | 1.695 | 159 | 0.719 | 0.017 |
| pfet_01v8 | 0.42 | 0.15 | 25 | 92.7 | 96.8 | 47.0 | 0.715 | 1.15e-11 | 1.26e-11 | 2.16 | 1.722 | 151 | 0.663 | 0.018 |
| pfet_01v8 | 0.42 | 0.15 | 85 | 122.5 | 132.1 | 50.7 | 0.601 | 4.8e-10 | 4.81e-10 | 2.46 | 1.768 | 133 | 0.532 | 0.020 |
| pfet_01v8 | 0.42 | 0.15 | 125 | 147.6 | 160.2 | 52.8 | 0.528 | 2.8e-09 | 2.8e-09 | 2.71 | 1.800 | 122 | 0.443 | 0.022 |
| pfet_01v8 | 1 | 0.15 | -40 | 67.2 | 78.1 | 126.2 | 0.886 | 9.71e-13 | 2.33e-12 | 9.07 | 1.529 | 161 | 0.751 | 0.007 |
| pfet_01v8 | 1 | 0.15 | 0 | 80.1 | 107.6 | 124.6 | 0.797 | 4.67e-11 | 4.81e-11 | 8.22 | 1.589 | 146 | 0.651 | 0.008 |
| pfet_01v8 | 1 | 0.15 | 25 | 89.7 | 128.4 | 123.3 | 0.743 | 2.79e-10 | 2.8e-10 | 7.88 | 1.625 | 137 | 0.589 | 0.009 |
| pfet_01v8 | 1 | 0.15 | 85 | 121.4 | 175.3 | 120.4 | 0.621 | 6.27e-09 | 6.28e-09 | 7.52 | 1.701 | 118 | 0.442 | 0.010 |
| pfet_01v8 | 1 | 0.15 | 125 | 150.1 | 197.9 | 120.7 | 0.545 | 2.87e-08 | 2.87e-08 | 7.59 | 1.752 | 106 | 0.343 | 0.011 |
| pfet_01v8 | 0.64 | 0.15 | -40 | 68.2 | 74.3 | 94.1 | 0.853 | 3.17e-13 | 1.57e-12 | 5.26 | 1.626 | 163 | 0.751 | 0.009 |
| pfet_01v8 | 0.64 | 0.15 | 0 | 81.9 | 98.3 | 94.4 | 0.769 | 1.68e-11 | 1.8e-11 | 5.02 | 1.670 | 149 | 0.658 | 0.011 |
| pfet_01v8 | 0.64 | 0.15 | 25 | 92.1 | 116.6 | 94.4 | 0.718 | 1.07e-10 | 1.08e-10 | 4.96 | 1.694 | 141 | 0.600 | 0.012 |
| pfet_01v8 | 0.64 | 0.15 | 85 | 124.6 | 163.5 | 93.5 | 0.600 | 2.67e-09 | 2.68e-09 | 5.04 | 1.750 | 123 | 0.461 | 0.013 |
| pfet_01v8 | 0.64 | 0.15 | 125 | 152.6 | 191.2 | 93.2 | 0.525 | 1.25e-08 | 1.25e-08 | 5.25 | 1.775 | 113 | 0.372 | 0.014 |
| pfet_01v8 | 0.55 | 0.15 | -40 | 68.7 | 72.6 | 77.8 | 0.845 | 1.48e-13 | 1.38e-12 | 3.8 | 1.658 | 161 | 0.761 | 0.011 |
| pfet_01v8 | 0.55 | 0.15 | 0 | 82.5 | 93.5 | 78.6 | 0.763 | 8.6e-12 | 9.83e-12 | 3.75 | 1.693 | 148 | 0.671 | 0.012 |
| pfet_01v8 | 0.55 | 0.15 | 25 | 92.7 | 109.8 | 79.2 | 0.713 | 5.83e-11 | 5.95e-11 | 3.78 | 1.714 | 141 | 0.615 | 0.013 |
| pfet_01v8 | 0.55 | 0.15 | 85 | 124.8 | 154.6 | 79.5 | 0.596 | 1.64e-09 | 1.64e-09 | 3.98 | 1.759 | 125 | 0.481 | 0.015 |
| pfet_01v8 | 0.55 | 0.15 | 125 | 151.9 | 183.7 | 79.5 | 0.522 | 8.01e-09 | 8.01e-09 | 4.22 | 1.785 | 115 | 0.392 | 0.016 |

## Per supply voltage, the devices of lpflow_clkinvkapwr_2 at 25 C

|V_ds| = VDD; eta from 0.05 V to VDD. S in mV/decade, eta in mV/V, channel I_off per um of width in fA/um.

| VDD (V) | S_n | eta_n | I_off,n | S_p (hvt) | eta_p (hvt) | I_off,p (hvt) |
|---|---|---|---|---|---|---|
| 0.1 | 81.2 | 88.8 | 5.81 | 77.5 | 41.5 | 0.555 |
| 0.15 | 81.3 | 95.4 | 6.84 | 77.5 | 54.3 | 0.624 |
| 0.2 | 81.4 | 95.3 | 7.87 | 77.5 | 58.7 | 0.691 |
| 0.3 | 81.7 | 90.5 | 10 | 77.5 | 59.9 | 0.83 |
| 0.4 | 81.9 | 85.2 | 12.3 | 77.5 | 58.6 | 0.979 |
| 0.5 | 82.1 | 80.5 | 14.8 | 77.5 | 56.8 | 1.14 |
| 0.6 | 82.3 | 76.4 | 17.5 | 77.5 | 55.0 | 1.31 |
| 0.7 | 82.6 | 72.9 | 20.4 | 77.5 | 53.4 | 1.49 |
| 0.8 | 82.8 | 69.8 | 23.6 | 77.5 | 51.8 | 1.69 |
| 0.9 | 83.0 | 67.1 | 27 | 77.5 | 50.3 | 1.9 |
| 1 | 83.2 | 64.6 | 30.7 | 77.5 | 49.0 | 2.12 |
| 1.1 | 83.4 | 62.4 | 34.7 | 77.5 | 47.8 | 2.36 |
| 1.2 | 83.7 | 60.5 | 39 | 77.5 | 46.7 | 2.62 |
| 1.3 | 83.9 | 58.7 | 43.6 | 77.5 | 45.6 | 2.89 |
| 1.4 | 84.1 | 57.0 | 48.5 | 77.5 | 44.7 | 3.19 |
| 1.5 | 84.3 | 55.5 | 53.8 | 77.5 | 43.8 | 3.5 |
| 1.6 | 84.6 | 54.2 | 59.4 | 77.5 | 42.9 | 3.84 |
| 1.7 | 84.8 | 52.9 | 65.4 | 77.5 | 42.1 | 4.19 |
| 1.8 | 85.0 | 51.7 | 71.9 | 77.5 | 41.4 | 4.57 |

## Failures

None.

CSV: `results/device/device-parameters.csv` (this table, SI units) and `results/device/device-vdd.csv` (per VDD, every size and temperature).

<!-- section junction: begin -->
## What the extracted junction areas change (issue 17)

Regenerate with `make junction` (runs `joulescale junction --out results/junction --cache cache --trip-report reports/trip-voltage.md --device-report reports/device-parameters.md`). The transistors of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 with a terminal on its output Y, each twice in one deck (`decks/junction_iv.sp`, tt): as the kit netlist gives it (w, l only) and with the ad/as/pd/ps Magic extracts from the layout (drain = the output side). Off state: V_gs = 0, |V_ds| = 0.3 V, source and body at 0. The drain current carries the drain junction's current, the source current the channel's.

| device | model | W (um) | drain ad (um^2) / pd (um) | T (C) | drain I_off kit netlist (A) | drain I_off extracted (A) | extracted / kit | channel I_off (A) |
|---|---|---|---|---|---|---|---|---|
| X0 | nfet_01v8 | 0.42 | 0.0588 / 0.7 | -40 | 1.03e-14 | 3.05e-16 | 0.0296 | 4.91e-18 |
| X0 | nfet_01v8 | 0.42 | 0.0588 / 0.7 | 25 | 1.45e-14 | 4.68e-15 | 0.323 | 4.2e-15 |
| X1 | pfet_01v8_hvt | 1 | 0.14 / 1.28 | -40 | 1.03e-14 | 3e-16 | 0.0291 | 3.13e-20 |
| X1 | pfet_01v8_hvt | 1 | 0.14 / 1.28 | 25 | 1.11e-14 | 1.25e-15 | 0.113 | 8.3e-16 |
| X2 | pfet_01v8_hvt | 1 | 0.265 / 2.53 | -40 | 1.03e-14 | 3e-16 | 0.0291 | 3.13e-20 |
| X2 | pfet_01v8_hvt | 1 | 0.265 / 2.53 | 25 | 1.11e-14 | 1.8e-15 | 0.161 | 8.3e-16 |
| X3 | nfet_01v8 | 0.42 | 0.0588 / 0.7 | -40 | 1.03e-14 | 3.05e-16 | 0.0296 | 4.91e-18 |
| X3 | nfet_01v8 | 0.42 | 0.0588 / 0.7 | 25 | 1.45e-14 | 4.68e-15 | 0.323 | 4.2e-15 |
| X4 | pfet_01v8_hvt | 1 | 0.14 / 1.28 | -40 | 1.03e-14 | 3e-16 | 0.0291 | 3.13e-20 |
| X4 | pfet_01v8_hvt | 1 | 0.14 / 1.28 | 25 | 1.11e-14 | 1.25e-15 | 0.113 | 8.3e-16 |

Drain I_off extracted / kit netlist, over these devices: 0.0291 .. 0.0296 at -40 C; 0.113 .. 0.323 at 25 C.

<!-- section junction: end -->
