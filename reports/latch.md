# Isolation latch: setup, hold and min_pulse_width (issue 4)

Cell `sky130_fd_sc_hd__lpflow_inputisolatch_1` (Q = IQ, latch D when SLEEP_B = 1; it closes on the falling edge of SLEEP_B).
Ours: corner `lab-nominal` (tt, 1.80 V, 25 C), kit netlist without layout parasitics, our own ngspice runs.
Kit: `sky130_fd_sc_hd__tt_025C_1v80.lib`, used only as the reference (and for the header and the index grids).

Regenerate:

    build/joulescale constraints --cell lpflow_inputisolatch_1 --corner corners/lab-nominal.corner --out results/lab-nominal --cache cache
    make lib CORNER=lab-nominal        # the latch's .lib now depends on that CSV (mk/liberty.mk)

The Liberty is `samples/sky130_fd_sc_hd__lpflow_inputisolatch_1.lib`. The tables below are its values next to the kit's.
diff = ours - kit; % is relative to |kit|. Where the kit value is near 0 the % is large and says little.

## Criterion

- **Setup** (`setup_falling`, timing from D's 50 % crossing to SLEEP_B's falling 50 % crossing; positive means D comes first): the smallest time at which D is captured (Q ends within 10 % of VDD of the new level) **and** the D->Q delay (50 %-50 %) is at most 1.10 x its long-setup value (`violation_delay_degrade_pct : 10`, the kit's number). The long-setup reference is taken at 2.5 ns, or 4x longer until D is captured.
- **Hold** (`hold_falling`, timing from SLEEP_B's falling 50 % crossing to D's 50 % crossing; positive means D comes after the edge): the smallest time at which Q moves by less than 10 % of VDD away from the level it holds.
- `rise_constraint` = D rising, `fall_constraint` = D falling. Index_1 = related_pin_transition (SLEEP_B), index_2 = constrained_pin_transition (D). The grid is the kit's `vio_3_3_1` (0.01, 0.5, 1.5 ns). Sources are linear ramps whose full 0-100 % ramp is slew / 0.6 (20-80 % thresholds, derate 1).
- **min_pulse_width** (`rise_constraint`, `constraint_3_0_1`, related_output_pin Q): the larger of (a) the shortest SLEEP_B high pulse (50 %-50 %) that still moves Q to the new level, within 10 % of VDD, and (b) one full 0-100 % ramp of SLEEP_B (a pulse must reach the rail).
- Search: bisection in one ngspice session (`decks/constraint*.sp`, `check_setup.sp`, `check_hold.sp`). It stops when the bracket is 1e-4 of its start. Load on Q: 0.5 fF, the smallest on the delay grid.
- A point that does not converge has a status in the CSV. `joulescale liberty` then refuses the cell: JS-1230 names the cell, the arc, the table and the point. No value is filled in.

## Tables at lab-nominal beside the kit at tt_025C_1v80

**setup_falling rise_constraint** (D rising), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.5 ns ours | kit | diff ps | diff % | 1.5 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 5.3 | 0.8 | +4.5 | +575 | 111.1 | 121.0 | -9.9 | -8 | 165.0 | 220.3 | -55.3 | -25 |
| 0.5 ns | -150.7 | -170.7 | +20.0 | +12 | -58.1 | -60.3 | +2.1 | +4 | 8.8 | 32.9 | -24.2 | -73 |
| 1.5 ns | -320.0 | -342.0 | +22.0 | +6 | -228.2 | -247.4 | +19.2 | +8 | -161.6 | -165.2 | +3.6 | +2 |

**setup_falling fall_constraint** (D falling), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.5 ns ours | kit | diff ps | diff % | 1.5 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 172.5 | 303.5 | -131.0 | -43 | 333.2 | 436.0 | -102.7 | -24 | 571.2 | 609.7 | -38.5 | -6 |
| 0.5 ns | 80.6 | 218.7 | -138.1 | -63 | 232.8 | 362.1 | -129.3 | -36 | 470.0 | 583.5 | -113.5 | -19 |
| 1.5 ns | 35.3 | 151.1 | -115.8 | -77 | 146.7 | 288.5 | -141.8 | -49 | 353.4 | 512.3 | -158.8 | -31 |

**hold_falling rise_constraint** (D rising), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.5 ns ours | kit | diff ps | diff % | 1.5 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 4.0 | 13.0 | -8.9 | -69 | -93.5 | -106.0 | +12.5 | +12 | -141.4 | -209.0 | +67.6 | +32 |
| 0.5 ns | 162.5 | 185.7 | -23.2 | -12 | 70.9 | 75.2 | -4.4 | -6 | 16.6 | -24.0 | +40.7 | +169 |
| 1.5 ns | 337.2 | 361.9 | -24.7 | -7 | 241.1 | 264.9 | -23.8 | -9 | 198.8 | 176.6 | +22.3 | +13 |

**hold_falling fall_constraint** (D falling), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.5 ns ours | kit | diff ps | diff % | 1.5 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | -133.4 | -199.4 | +66.0 | +33 | -295.2 | -352.6 | +57.4 | +16 | -517.7 | -576.4 | +58.7 | +10 |
| 0.5 ns | -42.9 | -97.5 | +54.6 | +56 | -199.4 | -248.2 | +48.8 | +20 | -425.7 | -462.3 | +36.6 | +8 |
| 1.5 ns | 46.7 | -11.6 | +58.3 | +501 | -86.9 | -151.4 | +64.5 | +43 | -317.8 | -360.5 | +42.7 | +12 |

**min_pulse_width rise_constraint** (SLEEP_B high pulse), ps

| SLEEP_B transition | ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|
| 0.01 ns | 167.3 | 311.5 | -144.2 | -46 |
| 0.5 ns | 833.3 | 833.3 | +0.0 | +0 |
| 1.5 ns | 2500.0 | 2500.0 | +0.0 | +0 |

### Summary

- **setup rise** and **hold rise**: mostly within 25 ps of the kit. The largest differences are at the 1.5 ns D slew: -55 ps (setup) and +68 ps (hold).
- **setup fall**: 40-160 ps below the kit at every point. **hold fall**: 37-66 ps above the kit (less negative) at every point.
- Our setup+hold window for D falling is narrower than the kit's everywhere. This fits a faster latch. The same netlist gives a D->Q cell_fall of 0.209 ns against the kit's 0.258 ns (0.01 ns, smallest load) and a cell_rise of 0.089 ns against 0.121 ns. Our netlist has no layout parasitics; the kit's numbers come from extracted layout.
- **min_pulse_width**: at 0.5 ns and 1.5 ns both sides equal one full ramp (0.5/0.6 and 1.5/0.6 ns). At 0.01 ns ours is 167 ps, the shortest pulse that still switches Q; the kit has 311 ps.

## Direct validation (tests/unit/verify/LatchDirectTest.cpp, part of `make test`)

Each case is one plain transient: `decks/latch_direct.sp`, fixed supplies, `.temp`, PWL sources, one `tran` with a 1 ps step, no loops and no `alter`. D is placed 5 % of |value| inside the measured constraint (more time) and 5 % outside it (less time). The criterion is the one above. For setup it also needs a long-setup reference run. The points: for each of setup and hold, three points. Each has a new SLEEP_B slew if possible, then a new table, then the largest |value|. 5 % of the value must be at least 10 ps, so the margin is well above the bisection's resolution.

| check | table | SLEEP_B / D slew (ns) | measured (ps) | 5 % inside | 5 % outside |
|---|---|---|---:|---|---|
| setup_falling | fall | 0.01 / 1.5 | 571.2 | captured, D->Q 606.6 ps (ref 606.2) | not captured |
| setup_falling | rise | 1.5 / 0.01 | -320.0 | captured, D->Q 89.7 ps (ref 89.3) | not captured |
| setup_falling | fall | 0.5 / 1.5 | 470.0 | captured, D->Q 609.8 ps (ref 606.2) | not captured |
| hold_falling | fall | 0.01 / 1.5 | -517.7 | held, Q moves 5.8 % of VDD | lost, Q moves 36.9 % |
| hold_falling | rise | 1.5 / 0.01 | 337.2 | held, Q moves 0.3 % | lost, Q moves 100 % |
| hold_falling | fall | 0.5 / 1.5 | -425.7 | held, Q moves 9.4 % | lost, Q moves 55.2 % |

All six pass at lab-nominal: inside captures or holds, outside fails. At this corner the setup limit is the capture cliff. Just before it, the D->Q delay stays within 1 % of the reference.

**Warning: the bisection's time step.** In `decks/constraint_bisect.sp` the transient step is bound/200. The bound grows with the slews (about 4 x (D->Q + both full ramps)), so the step reaches 20-80 ps at the 1.5 ns slews. A Q glitch shorter than that is under-sampled. The hold search then reads "held" too early, which gives an optimistic (too small) hold.

- Lab-nominal, hold fall at 0.5 / 1.5 ns: at the measured -425.7 ps, a 1 ps-step run shows Q moving 28 % of VDD, not 10 %. The 10 % point is near -405 ps, about 20 ps later. The 5 % margin (21 ps) only just covers this.
- The same check (a throw-away driver around `LatchDirect::validate`, not in the test suite) at other corners finds three mismatches:
  - tt_100C_1v80: hold fall 0.5 / 1.5 ns, inside already lost (Q moves 14 %).
  - ff_n40C_1v95: hold fall 0.5 / 1.5 ns (inside lost); setup rise 1.5 / 0.5 ns (outside still captured, within the delay limit).
  - ss_100C_1v60 (= hot-sign-off): setup fall 2.5 / 5 ns (outside still captured).
- ss_n40C_1v28 passes all six.
- Confirmed on one cached deck (ff_n40C_1v95, hold fall, D 330 ps before the edge), run again with a coarser step: Q's minimum reads 1.740 V at 1 ps, 1.781 V at 20 ps and 1.921 V at 76 ps, the bisection's step there. The same point changes from a violation to "held" at the bisection's step.
- Fix, in `decks/constraint_bisect.sp` / `ConstraintDeck`: give `tran` a maximum step tied to the edges, for example `tran tstep tstop 0 tmax` with tmax of about 1-2 ps or min(full ramps, D->Q)/50. The deck will run slower. This is not done here because those files belong to the constraint measurement.

## OpenSTA (tests/unit/liberty/LatchLibertyTest.cpp, `make lib-check`)

`tcl/read_liberty.tcl` reads the latch's Liberty with 0 warnings and 0 errors. `tcl/latch_checks.tcl` loads `tests/cases/latch/latch_path.v` (din -> latch D, sleep_b -> SLEEP_B, Q -> dout). It sets a 10 ns clock on sleep_b and 0.5 ns slews, then reports the checks, again with 0 warnings:

| OpenSTA line | value (ns) | our table at (0.5, 0.5) |
|---|---:|---:|
| library setup time, D rise (time-borrowing table, negated) | 0.05814 | -0.05814 |
| library setup time, D fall (ditto) | -0.23280 | 0.23280 |
| library hold time, D rise | 0.07085 | 0.07085 |
| library hold time, D fall | -0.19940 | -0.19940 |
| required pulse width (high) | 0.83333 | 0.83333 |

## Other corners

`joulescale constraints` was run for every corner file, on the kit's constraint grid of each corner's kit_corner:

- 16 of 19 corners measure every point. Their Liberty reads in OpenSTA with zero warnings, and `latch_checks.tcl` passes.
- ss_100C_1v40, ss_n40C_1v40 and ss_n40C_1v44 fail, all on setup_falling rise_constraint at SLEEP_B slew 5 ns (and 10 ns at 1.40 V) with D slew 0.01 ns: `out_of_bracket`. The Liberty for these corners is refused (JS-1230 naming the point).
  - Direct 1 ps-step runs at ss_100C_1v40 (10 ns / 0.01 ns) capture at +2.5, +10, +30 and +60 ns with D->Q 0.234 ns, and fail at -2 and -5 ns. So the point is measurable.
  - The most likely cause is the same coarse step (about 0.34 ns there, above the 0.23 ns delay), which breaks the delay check at the +bound probe.
- cold-near-threshold (0.60 V) uses the kit grid of ss_n40C_1v28 unscaled (0.01-5 ns). Its `slew_scale` (5e4) applies to the delay grid only.
