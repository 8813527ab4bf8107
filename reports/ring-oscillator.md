# Ring oscillator: transistor-level frequency against OpenSTA on our Liberty

Regenerate: `make ring` (its last step: `build/joulescale ring --inverters 4 --cache cache --work results/ring --corner corners/lab-nominal.corner --lib results/lab-nominal/sky130_fd_sc_hd__nand2_1.lib --lib results/lab-nominal/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --corner corners/ss_n40C_1v28.corner --lib results/ss_n40C_1v28/sky130_fd_sc_hd__nand2_1.lib --lib results/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --corner corners/ss_100C_1v40.corner --lib results/ss_100C_1v40/sky130_fd_sc_hd__nand2_1.lib --lib results/ss_100C_1v40/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --corner corners/ff_n40C_1v76.corner --lib results/ff_n40C_1v76/sky130_fd_sc_hd__nand2_1.lib --lib results/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --note "The V/T grid does not exist yet: its three points (1.2 V/25 C, 0.9 V/125 C, 1.8 V/-40 C) wait for the grid issue." --note "Rows marked stand-in are existing kit corners (their own process section, VDD and temperature) run in their place; lab-nominal is the required point." --report reports/ring-oscillator.md`)

Ring: 4 `lpflow_clkinvkapwr_2` closed through a `nand2_1` (loop on A, enable on B): N + 1 = 5 inverting stages.  Document 2, Eq. 6 gives f = 1/(2 N d) with N the stage count, here 5.

- **ngspice**: the whole ring at transistor level from the kit netlist (`decks/ring.sp`), no wire; the period is the mean over 8 periods at n0 after 3 start-up periods.  d_spice = period / (2 (N+1)).
- **OpenSTA**: `tcl/ring_loop.tcl` on our Liberty, the ring opened at the NAND's loop pin with its load kept; the loop input's transition is iterated until it equals the loop's own output transition.  d = (loop rise + loop fall) / 2 / (N+1), f = 1/(2 (N+1) d).

| corner | VDD (V) | T (C) | f ngspice (GHz) | f OpenSTA (GHz) | error | d ngspice (ps) | d OpenSTA (ps) | within 10 % |
|---|---|---|---|---|---|---|---|---|
| lab-nominal | 1.80 | 25 | 3.0827 | 3.1734 | +2.94 % | 32.44 | 31.51 | yes |
| ss_n40C_1v28 (stand-in) | 1.28 | -40 | 0.6748 | 0.7476 | +10.80 % | 148.19 | 133.76 | **no** |
| ss_100C_1v40 (stand-in) | 1.40 | 100 | 1.4164 | 1.5443 | +9.03 % | 70.60 | 64.76 | yes |
| ff_n40C_1v76 (stand-in) | 1.76 | -40 | 3.5556 | 3.6593 | +2.92 % | 28.12 | 27.33 | yes |

- Figure `ring-error-lab-nominal`: 2.94 % (target <= 10 %)
- Figure `ring-error-ss-n40c-1v28-stand-in`: 10.8 % (target <= 10 %)
- Figure `ring-error-ss-100c-1v40-stand-in`: 9.03 % (target <= 10 %)
- Figure `ring-error-ff-n40c-1v76-stand-in`: 2.92 % (target <= 10 %)

## Per-stage delays (ps): output rise / fall

### lab-nominal

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 54.08 | 50.99 | 34.54 | 37.70 |
| 1 | lpflow_clkinvkapwr_2 | 39.04 | 35.04 | 36.82 | 40.32 |
| 2 | lpflow_clkinvkapwr_2 | 31.71 | 29.21 | 27.89 | 27.67 |
| 3 | lpflow_clkinvkapwr_2 | 29.41 | 26.48 | 27.07 | 27.26 |
| 4 | lpflow_clkinvkapwr_2 | 22.22 | 20.03 | 21.61 | 20.41 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 11.53 ps, fall 10.66 ps; loop delay rise-in 147.30 ps, fall-in 167.82 ps.

### ss_n40C_1v28 (stand-in)

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 279.75 | 264.11 | 102.49 | 95.80 |
| 1 | lpflow_clkinvkapwr_2 | 174.40 | 143.08 | 198.62 | 203.80 |
| 2 | lpflow_clkinvkapwr_2 | 163.88 | 137.62 | 109.71 | 96.79 |
| 3 | lpflow_clkinvkapwr_2 | 141.49 | 123.34 | 106.24 | 96.79 |
| 4 | lpflow_clkinvkapwr_2 | 109.83 | 91.53 | 95.53 | 84.70 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 61.49 ps, fall 25.14 ps; loop delay rise-in 543.71 ps, fall-in 793.84 ps.

### ss_100C_1v40 (stand-in)

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 105.25 | 96.42 | 74.57 | 77.96 |
| 1 | lpflow_clkinvkapwr_2 | 86.86 | 73.76 | 87.06 | 88.60 |
| 2 | lpflow_clkinvkapwr_2 | 67.91 | 56.53 | 62.60 | 57.70 |
| 3 | lpflow_clkinvkapwr_2 | 62.92 | 53.82 | 59.77 | 56.69 |
| 4 | lpflow_clkinvkapwr_2 | 49.86 | 42.41 | 49.20 | 43.68 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 21.23 ps, fall 21.95 ps; loop delay rise-in 306.90 ps, fall-in 340.65 ps.

### ff_n40C_1v76 (stand-in)

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 53.55 | 50.58 | 26.39 | 28.84 |
| 1 | lpflow_clkinvkapwr_2 | 34.17 | 30.36 | 29.99 | 32.54 |
| 2 | lpflow_clkinvkapwr_2 | 29.46 | 27.80 | 22.02 | 22.03 |
| 3 | lpflow_clkinvkapwr_2 | 26.81 | 24.57 | 21.54 | 21.83 |
| 4 | lpflow_clkinvkapwr_2 | 19.92 | 18.04 | 17.40 | 16.69 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 11.52 ps, fall 8.90 ps; loop delay rise-in 122.49 ps, fall-in 150.79 ps.

## Notes

- The V/T grid does not exist yet: its three points (1.2 V/25 C, 0.9 V/125 C, 1.8 V/-40 C) wait for the grid issue.
- Rows marked stand-in are existing kit corners (their own process section, VDD and temperature) run in their place; lab-nominal is the required point.
