# Isolation latch: setup, hold and min_pulse_width (issue 4)

Cell `sky130_fd_sc_hd__lpflow_inputisolatch_1` (Q = IQ, latch D when SLEEP_B = 1; it closes on the falling edge of SLEEP_B).
Ours: corner `lab-nominal` (tt, 1.80 V, 25 C), kit netlist without layout parasitics, our own ngspice runs.
Kit: `sky130_fd_sc_hd__tt_025C_1v80.lib`, used only as the reference (and for the header and the index grids).

Regenerate:

    build/joulescale constraints --cell lpflow_inputisolatch_1 --corner corners/lab-nominal.corner --out results/lab-nominal --cache cache
    build/joulescale latch-report --constraints results/lab-nominal/sky130_fd_sc_hd__lpflow_inputisolatch_1.constraints.csv --kit-corner tt_025C_1v80 --out reports/latch.md
    make lib CORNER=lab-nominal        # the latch's .lib depends on that CSV (mk/liberty.mk)

The tables below are the constraints CSV's values (what the Liberty writes) next to the kit's.
diff = ours - kit; % is relative to |kit|. Where the kit value is near 0 the % is large and says little.

## Criterion

- **Setup** (`setup_falling`, timing from D's 50 % crossing to SLEEP_B's falling 50 % crossing; positive means D comes first): the smallest time at which D is captured (Q ends within 10 % of VDD of the new level) **and** the D->Q delay (50 %-50 %) is at most 1.10 x its long-setup value (`violation_delay_degrade_pct : 10`, the kit's number). The long-setup reference is taken at 2.5 ns, or 4x longer until D is captured.
- **Hold** (`hold_falling`, timing from SLEEP_B's falling 50 % crossing to D's 50 % crossing; positive means D comes after the edge): the smallest time at which Q moves by less than 10 % of VDD away from the level it holds.
- `rise_constraint` = D rising, `fall_constraint` = D falling. Index_1 = related_pin_transition (SLEEP_B), index_2 = constrained_pin_transition (D). The grid is the kit's `vio_3_3_1` (0.01, 0.5, 1.5 ns). Sources are linear ramps whose full 0-100 % ramp is slew / 0.6 (20-80 % thresholds, derate 1).
- **min_pulse_width** (`rise_constraint`, `constraint_3_0_1`, related_output_pin Q): the larger of (a) the shortest SLEEP_B high pulse (50 %-50 %) that still moves Q to the new level, within 10 % of VDD, and (b) one full 0-100 % ramp of SLEEP_B (a pulse must reach the rail).
- Search: bisection in one ngspice session (`decks/constraint*.sp`, `check_setup.sp`, `check_hold.sp`). It stops when the bracket is 1e-4 of its start (below 1 ps at 1.8 V, at least 10x finer than the smallest table value). The transient's maximum step is a fiftieth of the fastest ramp or of the D->Q delay, between bound/1000 and bound/200, so a short glitch on Q is resolved (an earlier bound/200 step missed glitches and gave optimistic holds at 1.5 ns slews). Load on Q: 0.5 fF, the smallest on the delay grid.
- A point that does not converge has a status in the CSV. `joulescale liberty` then refuses the cell: JS-1230 names the cell, the arc, the table and the point. No value is filled in.

## Tables at lab-nominal beside the kit at tt_025C_1v80

**setup_falling rise_constraint** (D rising), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.50 ns ours | kit | diff ps | diff % | 1.50 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 5.1 | 0.8 | +4.4 | +561 | 110.6 | 121.0 | -10.4 | -9 | 172.8 | 220.3 | -47.5 | -22 |
| 0.50 ns | -152.9 | -170.7 | +17.9 | +10 | -63.1 | -60.3 | -2.8 | -5 | -1.3 | 32.9 | -34.2 | -104 |
| 1.50 ns | -325.7 | -342.0 | +16.3 | +5 | -251.8 | -247.4 | -4.4 | -2 | -195.2 | -165.2 | -29.9 | -18 |

**setup_falling fall_constraint** (D falling), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.50 ns ours | kit | diff ps | diff % | 1.50 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 172.4 | 303.5 | -131.1 | -43 | 333.4 | 436.0 | -102.6 | -24 | 573.6 | 609.7 | -36.1 | -6 |
| 0.50 ns | 79.3 | 218.7 | -139.4 | -64 | 229.9 | 362.1 | -132.2 | -37 | 460.4 | 583.5 | -123.0 | -21 |
| 1.50 ns | 36.4 | 151.1 | -114.7 | -76 | 139.6 | 288.5 | -148.8 | -52 | 338.7 | 512.3 | -173.6 | -34 |

**hold_falling rise_constraint** (D rising), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.50 ns ours | kit | diff ps | diff % | 1.50 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | 4.1 | 13.0 | -8.9 | -68 | -91.8 | -106.0 | +14.2 | +13 | -140.6 | -209.0 | +68.4 | +33 |
| 0.50 ns | 162.7 | 185.7 | -23.0 | -12 | 79.5 | 75.2 | +4.2 | +6 | 31.6 | -24.0 | +55.6 | +231 |
| 1.50 ns | 338.8 | 361.9 | -23.1 | -6 | 267.3 | 264.9 | +2.5 | +1 | 224.0 | 176.6 | +47.5 | +27 |

**hold_falling fall_constraint** (D falling), ps; rows: SLEEP_B transition, columns: D transition

| SLEEP_B \ D | 0.01 ns ours | kit | diff ps | diff % | 0.50 ns ours | kit | diff ps | diff % | 1.50 ns ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.01 ns | -133.2 | -199.4 | +66.3 | +33 | -290.1 | -352.6 | +62.5 | +18 | -512.8 | -576.4 | +63.6 | +11 |
| 0.50 ns | -42.3 | -97.5 | +55.2 | +57 | -192.9 | -248.2 | +55.3 | +22 | -406.4 | -462.3 | +55.8 | +12 |
| 1.50 ns | 49.4 | -11.6 | +61.1 | +525 | -82.0 | -151.4 | +69.4 | +46 | -284.5 | -360.5 | +76.0 | +21 |

**min_pulse_width rise_constraint** (SLEEP_B high pulse), ps

| SLEEP_B transition | ours | kit | diff ps | diff % |
|---|---:|---:|---:|---:|
| 0.01 ns | 167.3 | 311.5 | -144.2 | -46 |
| 0.50 ns | 833.3 | 833.3 | +0.0 | +0 |
| 1.50 ns | 2500.0 | 2500.0 | +0.0 | +0 |


Reading the tables: setup and hold for D rising follow the kit within a few
tens of ps; for D falling our setup is smaller and our hold larger (less
negative) at every point, a narrower window, as expected of a latch without
layout parasitics (our D->Q cell_fall is about 20 % faster than the kit's).
min_pulse_width equals one full ramp where the ramp is the limit (0.5 and
1.5 ns); at 0.01 ns ours is the shortest pulse that still switches Q.

## Direct validation (tests/unit/verify/LatchDirectTest.cpp, part of `make test`)

Each case is one plain transient: `decks/latch_direct.sp`, fixed supplies, `.temp`, PWL sources, one `tran` with a 1 ps step, no loops and no `alter`. D is placed 5 % of |value| inside the measured constraint (more time) and 5 % outside it (less time). The criterion is the one above. For setup it also needs a long-setup reference run. The points: for each of setup and hold, three points. Each has a new SLEEP_B slew if possible, then a new table, then the largest |value|. 5 % of the value must be at least 10 ps, so the margin is well above the bisection's resolution.

The test asserts, for each case, capture/hold inside and failure outside; it prints the measured values.

## OpenSTA (tests/unit/liberty/LatchLibertyTest.cpp, `make lib-check`)

`tcl/read_liberty.tcl` reads the latch's Liberty with 0 warnings and 0 errors. `tcl/latch_checks.tcl` loads `tests/cases/latch/latch_path.v` (din -> latch D, sleep_b -> SLEEP_B, Q -> dout). It sets a 10 ns clock on sleep_b and 0.5 ns slews, then reports the checks, again with 0 warnings:

The test checks that OpenSTA's library setup time (D rise and fall, shown negated in its time-borrowing table), library hold time and required pulse width equal our table values at (0.5 ns, 0.5 ns) to 5 digits.

## Other corners

`joulescale constraints` runs for every corner file on the kit's constraint
grid of that corner's kit_corner. A point that does not converge is reported
by status and the writer refuses the cell (JS-1230), never fills it.
cold-near-threshold (0.60 V) uses the kit grid of ss_n40C_1v28 unscaled
(0.01-5 ns); its `slew_scale` applies to the delay grid only.
