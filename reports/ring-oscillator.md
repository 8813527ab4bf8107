# Ring oscillator: transistor-level frequency against OpenSTA on our Liberty

Regenerate: `make ring` (its last step: `build/joulescale ring --inverters 4 --cache cache --work results/ring --left-out reports/unmet.md --corner corners/lab-nominal.corner --lib results/lab-nominal/sky130_fd_sc_hd__nand2_1.lib --lib results/lab-nominal/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --corner results/lab-vt/points/tt_1p20V_25C.corner --lib results/lab-vt/lib/tt_1p20V_25C.lib --label "lab-vt tt_1p20V_25C" --corner results/lab-vt/points/tt_0p90V_125C.corner --lib results/lab-vt/lib/tt_0p90V_125C.lib --label "lab-vt tt_0p90V_125C" --corner results/lab-vt/points/tt_1p80V_n40C.corner --lib results/lab-vt/lib/tt_1p80V_n40C.lib --label "lab-vt tt_1p80V_n40C" --corner corners/ss_n40C_1v28.corner --lib results/ss_n40C_1v28/sky130_fd_sc_hd__nand2_1.lib --lib results/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --corner corners/ss_100C_1v40.corner --lib results/ss_100C_1v40/sky130_fd_sc_hd__nand2_1.lib --lib results/ss_100C_1v40/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --corner corners/ff_n40C_1v76.corner --lib results/ff_n40C_1v76/sky130_fd_sc_hd__nand2_1.lib --lib results/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --stand-in --note "The V/T grid's three points (1.2 V/25 C, 0.9 V/125 C, 1.8 V/-40 C) are points of corners/lab-vt.grid, each with its merged Liberty of the two ring cells (make lib GRID=lab-vt POINT=...)." --note "Rows marked stand-in are kit corners (their own process section, VDD and temperature) that stood in for the grid points before the grid existed; they are judged like any other row." --report reports/ring-oscillator.md`)

Ring: 4 `lpflow_clkinvkapwr_2` closed through a `nand2_1` (loop on A, enable on B): N + 1 = 5 inverting stages.  Delay and power variations in 90nm CMOS, Eq. 6, gives f = 1/(2 N d) with N the stage count, here 5.

- **ngspice**: the whole ring at transistor level from the kit netlist (`decks/ring.sp`), no wire; the period is the mean over 8 periods at n0 after 3 start-up periods.  d_spice = period / (2 (N+1)).
- **OpenSTA**: `tcl/ring_loop.tcl` on our Liberty, the ring opened at the NAND's loop pin with its load kept; the loop input's transition is iterated until it equals the loop's own output transition.  d = (loop rise + loop fall) / 2 / (N+1), f = 1/(2 (N+1) d).
- **Gate**: |error| <= 10 % at every corner that ran, whatever its label; a corner where a ring cell or loop arc is left out (reports/unmet.md, Left out) has no Liberty to time and is not run.

| corner | VDD (V) | T (C) | f ngspice (GHz) | f OpenSTA (GHz) | error | d ngspice (ps) | d OpenSTA (ps) | within 10 % |
|---|---|---|---|---|---|---|---|---|
| lab-nominal | 1.80 | 25 | 3.0827 | 3.1734 | +2.94 % | 32.44 | 31.51 | yes |
| lab-vt tt_1p20V_25C | 1.20 | 25 | 1.0255 | 1.1147 | +8.69 % | 97.51 | 89.71 | yes |
| lab-vt tt_0p90V_125C | 0.90 | 125 | - | - | - | - | - | not run (left out, reports/unmet.md) |
| lab-vt tt_1p80V_n40C | 1.80 | -40 | 3.1200 | 3.2326 | +3.61 % | 32.05 | 30.93 | yes |
| ss_n40C_1v28 (stand-in) | 1.28 | -40 | - | - | - | - | - | not run (left out, reports/unmet.md) |
| ss_100C_1v40 (stand-in) | 1.40 | 100 | 1.4164 | 1.5371 | +8.52 % | 70.60 | 65.06 | yes |
| ff_n40C_1v76 (stand-in) | 1.76 | -40 | 3.5556 | 3.6444 | +2.50 % | 28.12 | 27.44 | yes |

- Gate `ring-error-lab-nominal`: 2.94 % (bound <= 10 %)
- Gate `ring-error-lab-vt--tt-1p20v-25c`: 8.69 % (bound <= 10 %)
- Left out `liberty lab-vt__tt_0p90V_125C nand2_1` (`ring-error-lab-vt--tt-0p90v-125c`): not checked, not written
- Left out `liberty lab-vt__tt_0p90V_125C lpflow_clkinvkapwr_2` (`ring-error-lab-vt--tt-0p90v-125c`): not checked, not written
- Gate `ring-error-lab-vt--tt-1p80v-n40c`: 3.61 % (bound <= 10 %)
- Left out `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`): not checked, not written
- Left out `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` (`ring-error-ss-n40c-1v28`): not checked, not written
- Gate `ring-error-ss-100c-1v40`: 8.52 % (bound <= 10 %)
- Gate `ring-error-ff-n40c-1v76`: 2.5 % (bound <= 10 %)

## Per-stage delays (ps): output rise / fall

### lab-nominal

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 54.08 | 50.99 | 34.54 | 37.71 |
| 1 | lpflow_clkinvkapwr_2 | 39.04 | 35.04 | 36.82 | 40.33 |
| 2 | lpflow_clkinvkapwr_2 | 31.71 | 29.21 | 27.89 | 27.66 |
| 3 | lpflow_clkinvkapwr_2 | 29.41 | 26.48 | 27.07 | 27.26 |
| 4 | lpflow_clkinvkapwr_2 | 22.22 | 20.03 | 21.61 | 20.41 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 11.53 ps, fall 10.66 ps; loop delay rise-in 147.30 ps, fall-in 167.82 ps.

### lab-vt tt_1p20V_25C

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 163.46 | 153.25 | 89.23 | 90.45 |
| 1 | lpflow_clkinvkapwr_2 | 124.28 | 105.43 | 124.05 | 132.71 |
| 2 | lpflow_clkinvkapwr_2 | 100.17 | 84.94 | 77.09 | 69.49 |
| 3 | lpflow_clkinvkapwr_2 | 88.75 | 75.88 | 73.75 | 69.36 |
| 4 | lpflow_clkinvkapwr_2 | 70.18 | 56.84 | 64.15 | 58.76 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 32.75 ps, fall 19.08 ps; loop delay rise-in 400.01 ps, fall-in 497.11 ps.

### lab-vt tt_1p80V_n40C

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 57.36 | 53.93 | 29.99 | 32.64 |
| 1 | lpflow_clkinvkapwr_2 | 39.64 | 34.52 | 35.35 | 39.43 |
| 2 | lpflow_clkinvkapwr_2 | 33.23 | 30.62 | 25.77 | 25.53 |
| 3 | lpflow_clkinvkapwr_2 | 30.38 | 27.23 | 25.16 | 25.44 |
| 4 | lpflow_clkinvkapwr_2 | 23.16 | 20.44 | 20.48 | 19.57 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 11.84 ps, fall 9.65 ps; loop delay rise-in 139.49 ps, fall-in 169.85 ps.

### ss_100C_1v40 (stand-in)

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 105.25 | 96.75 | 74.57 | 78.05 |
| 1 | lpflow_clkinvkapwr_2 | 86.86 | 74.53 | 87.06 | 90.30 |
| 2 | lpflow_clkinvkapwr_2 | 67.91 | 56.50 | 62.60 | 57.55 |
| 3 | lpflow_clkinvkapwr_2 | 62.92 | 53.96 | 59.77 | 56.82 |
| 4 | lpflow_clkinvkapwr_2 | 49.86 | 42.48 | 49.20 | 43.63 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 20.85 ps, fall 21.66 ps; loop delay rise-in 307.72 ps, fall-in 342.86 ps.

### ff_n40C_1v76 (stand-in)

| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |
|---|---|---|---|---|---|
| 0 | nand2_1 | 53.55 | 50.73 | 26.39 | 28.82 |
| 1 | lpflow_clkinvkapwr_2 | 34.17 | 30.50 | 29.99 | 33.11 |
| 2 | lpflow_clkinvkapwr_2 | 29.46 | 27.99 | 22.02 | 22.04 |
| 3 | lpflow_clkinvkapwr_2 | 26.81 | 24.55 | 21.54 | 21.90 |
| 4 | lpflow_clkinvkapwr_2 | 19.92 | 17.98 | 17.40 | 16.76 |

Loop input transition (self-consistent, 2 OpenSTA passes): rise 11.28 ps, fall 8.72 ps; loop delay rise-in 122.68 ps, fall-in 151.71 ps.

## Notes

- The V/T grid's three points (1.2 V/25 C, 0.9 V/125 C, 1.8 V/-40 C) are points of corners/lab-vt.grid, each with its merged Liberty of the two ring cells (make lib GRID=lab-vt POINT=...).
- Rows marked stand-in are kit corners (their own process section, VDD and temperature) that stood in for the grid points before the grid existed; they are judged like any other row.
