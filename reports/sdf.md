# SDF for the gated-clock design: ours against OpenSTA and Icarus

Regenerate: `make sdf` (its last step: `build/joulescale sdf-check --netlist results/sdf/gated_clock.v --lib results/lab-nominal/joulescale_lab-nominal.lib --input-slew 0.05 --output-load 0.005 --sdf results/sdf/gated_clock.sdf --sdf-delays results/sdf/gated_clock.delays.sdf --clock clk --to q_out[0] --work results/sdf/check --report reports/sdf.md`)

Design: `tests/cases/sdf/gated_clock.sv` synthesised by Yosys (`tcl/yosys_gated_clock.tcl`) onto our lab-nominal Liberty; SDF from our tables by `joulescale sdf` (src/sdf/SdfWriter).

## 1. Against OpenSTA write_sdf (same netlist, Liberty, input slew, output load)

35 IOPATHs (140 values: rise/fall x min/max) compared; worst |difference| 0.0245 % at `u_iso0 IOPATH A X fall min` (ours 0.126558 ns, OpenSTA 0.126589 ns); bound 2 %: **met**.

25 timing checks (50 values) compared; worst |difference| 0.0000 % at `_14_ HOLD posedge D negedge SLEEP_B min`.

OpenSTA also writes an INTERCONNECT of 0 for every net; we write none (no wire), which is the same delay.

## 2. OpenSTA read_sdf of our SDF

Warnings and errors: 0 (the session fails on any).  Cell and check arcs left unannotated: 0.

| output edge | report_checks arrival (ns) | sum of our IOPATHs (ns) | difference (ps) | path |
|---|---|---|---|---|
| rise | 0.406374 | 0.406374 | 0.0000 | u_gate/A->Y v, u_gate_inv/A->Y ^, u_clk_tree/A->X ^, _14_/SLEEP_B->Q ^, u_iso0/A->X ^ |
| fall | 0.498955 | 0.498955 | 0.0000 | u_gate/A->Y v, u_gate_inv/A->Y ^, u_clk_tree/A->X ^, _14_/SLEEP_B->Q v, u_iso0/A->X v |

## 3. Icarus -gspecify, $sdf_annotate of our delay-only SDF onto our Verilog models

Icarus implements no timing checks and warns on each, so it reads the same SDF written with `--delays-only`; OpenSTA reads the full one above.  Compile and run logs: no warning or error.

| clock pin | clock edge | pin edge | SDF path sum (ns) | Icarus (ns) | exact |
|---|---|---|---|---|---|
| _14_/SLEEP_B | rise | rise | 0.157403 | 0.157403 | yes |
| _15_/SLEEP_B | rise | rise | 0.157403 | 0.157403 | yes |
| _16_/SLEEP_B | rise | rise | 0.157403 | 0.157403 | yes |
| _17_/SLEEP_B | rise | rise | 0.157403 | 0.157403 | yes |
| u_en_latch/SLEEP_B | rise | fall | 0.025089 | 0.025089 | yes |
| _14_/SLEEP_B | fall | fall | 0.199259 | 0.199259 | yes |
| _15_/SLEEP_B | fall | fall | 0.199259 | 0.199259 | yes |
| _16_/SLEEP_B | fall | fall | 0.199259 | 0.199259 | yes |
| _17_/SLEEP_B | fall | fall | 0.199259 | 0.199259 | yes |
| u_en_latch/SLEEP_B | fall | rise | 0.029481 | 0.029481 | yes |

## Extrapolated lookups

None: every lookup lies on the tables' axes.
