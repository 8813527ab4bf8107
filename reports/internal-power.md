# Internal power (issue 16 section 3)

Definition, unit and measurement: docs/liberty.md, "Internal power". The kit
comparison at the kit's 16 PVT points is the "Internal power" section of
[kit-agreement.md](kit-agreement.md) (`make power-agreement`).

## Playback against a direct run

One transition per arc edge at an off-grid point (input_net_transition
0.2 ns, total_output_net_capacitance 20 fF: between grid points on both axes
of the kit's 7x7 and of lab-nominal's 13x13), simulated on its own
(`decks/power_direct.sp`: fixed cards, no loop); its supply energy (static
current taken off) against our Liberty's `rise_power`/`fall_power` there,
bilinearly interpolated, plus the load's C V^2 / 2.  Error = (Liberty - direct)
/ |direct|; bound 5 %.

- Gate `power-playback-worst-error`: 0.74 % (bound <= 5 %)

| corner | cell | edge | direct (fJ) | Liberty (fJ) | error |
|---|---|---|---:|---:|---:|
| lab-nominal | lpflow_clkinvkapwr_2 | A ^ -> Y (fall_power) | -5.775 | -5.773 | +0.04 % |
| lab-nominal | lpflow_clkinvkapwr_2 | A v -> Y (rise_power) | 76.85 | 76.85 | +0.00 % |
| tt_025C_1v80 | lpflow_inputiso0p_1 | A ^ -> X (rise_power) | 70.78 | 70.78 | -0.01 % |
| tt_025C_1v80 | lpflow_inputiso0p_1 | A v -> X (fall_power) | 7.777 | 7.763 | -0.18 % |
| tt_025C_1v80 | lpflow_inputiso0p_1 | SLEEP ^ -> X (fall_power) | 6.913 | 6.921 | +0.11 % |
| tt_025C_1v80 | lpflow_inputiso0p_1 | SLEEP v -> X (rise_power) | 75.34 | 75.33 | -0.01 % |
| tt_025C_1v80 | lpflow_clkbufkapwr_8 | A ^ -> X (rise_power) | 94.68 | 94.80 | +0.13 % |
| tt_025C_1v80 | lpflow_clkbufkapwr_8 | A v -> X (fall_power) | 36.59 | 36.71 | +0.33 % |
| tt_025C_1v80 | nand2_1 | A ^ -> Y (fall_power) | -1.089 | -1.094 | -0.46 % |
| tt_025C_1v80 | nand2_1 | A v -> Y (rise_power) | 70.15 | 70.17 | +0.03 % |
| tt_025C_1v80 | nand2_1 | B ^ -> Y (fall_power) | -1.032 | -1.040 | -0.74 % |
| tt_025C_1v80 | nand2_1 | B v -> Y (rise_power) | 72.42 | 72.39 | -0.05 % |

A falling output draws almost nothing from the supplies (the inverter and
the nand hand a little charge back), so its internal energy is close to
-C V^2 / 2, as in the kit's own tables.

Commands (`make power-playback` for the first two rows; the Liberty of a kit
corner from `make lib CORNER=tt_025C_1v80`):

```sh
build/joulescale power-playback --cell lpflow_clkinvkapwr_2 --corner corners/lab-nominal.corner \
    --lib results/lab-nominal/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib --slew 0.2e-9 --load 20e-15
build/joulescale power-playback --cell nand2_1 --corner corners/tt_025C_1v80.corner \
    --lib results/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.lib --slew 0.2e-9 --load 20e-15
```

`make test` runs the first (PowerPlayback.ClkinvkapwrOffGridWithinFivePercent).

## OpenSTA report_power on the lab chain

inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 >
nand2_1 (side inputs tied non-controlling), input slew 0.1 ns, 10 fF on the
output, a 10 ns virtual clock and `set_power_activity -input -activity 0.2
-duty 0.5` (`tcl/chain_power.tcl`), at tt_025C_1v80:

| Liberty | internal (uW) | switching (uW) | leakage (nW) | warnings |
|---|---:|---:|---:|---:|
| ours (the six cells, merged) | 1.978 | 0.921 | 0.040 | 0 |
| the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only) | 2.702 | 1.072 | 0.031 | - |

Ours is 27 % below the kit's in internal power on this chain; the per-table
comparison (kit-agreement.md) shows where: the output tables agree within a
few per cent at most points, the input-pin tables are 1.8-2.4x smaller than
the kit's (reports/unmet.md).  `make test` runs the same check at lab-nominal
(PowerSta.ChainReportPowerFromOurLiberty: non-zero internal power, no
warning).
