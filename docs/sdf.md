# Verilog models, SDF and the ring oscillator

Every writer here works from a Liberty file we wrote (`src/liberty/LibertyLibrary`,
built on `LibertyParser`): it never runs ngspice and reads nothing from the kit.

## Verilog models (`joulescale verilog`, `src/verilog/VerilogModelWriter`)

    build/joulescale verilog --lib results/lab-nominal/joulescale_lab-nominal.lib --out results/sdf/verilog
    build/joulescale verilog --corner lab-nominal --cell nand2_1 --out DIR     # results/lab-nominal/joulescale_lab-nominal.lib

One module per cell (`DIR/<cell>.v`, `timescale 1ns / 1fs`):

* the function as a continuous assignment (Liberty `!`, `'`, `&`, `*`, juxtaposition, `|`, `+`, `^`
  become `~ & | ^`); under `USE_POWER_PINS` the pg pins are ports, as in the kit's models, and an
  output is `x` unless its `related_power_pin` is 1 and its `related_ground_pin` 0 (KAPWR for the
  always-on buffer and inverter);
* the latch group as a level-sensitive `always` (transparent while `enable` is 1), with a
  `notifier` whose change makes the stored value `x`;
* a `specify` block: one path per timing group, `(A -=> Y)` / `(A +=> Y)` / `(A => Y)` by
  `timing_sense`, `(posedge SLEEP_B => (Q : D))` for a `rising_edge` arc, `if (...)` for a `when`
  arc; the (rise, fall) delays are `cell_rise`/`cell_fall` at `--slew` (default 0.1 ns) and `--load`
  (default 0.005 pF), stated in the block; SDF overrides them;
* the latch's `setup_falling`/`hold_falling`/`min_pulse_width` groups as `$setup`/`$hold` (both
  limits non-negative) or `$setuphold` (one negative, the only form that allows it) and `$width`,
  with the notifier.  Icarus implements no timing check and warns on each, so the checks sit inside
  `` `ifndef __ICARUS__``; the test lifts the guard once to show Icarus parses every one.

## SDF (`joulescale sdf`, `src/sdf/SdfWriter`)

    build/joulescale sdf --netlist N.v --lib L.lib --out N.sdf [--input-slew 0.05] [--output-load 0.005] [--delays-only]

For a flat gate-level netlist (Yosys `write_verilog`, read by `src/sdf/GateNetlist`):

* **net load**: the sum of the fan-out pins' `rise_capacitance` (driver output rising) or
  `fall_capacitance` (falling), plus `--output-load` on an output port; no wire;
* **input slew**: the driver's output transition for that edge (the input ports get
  `--input-slew`), propagated in topological order; like OpenSTA the max corner keeps the largest
  slew reaching a pin and the min corner the smallest; a loop is refused (JS-2041);
* **IOPATH**: `cell_rise`/`cell_fall` at that slew and load, interpolated exactly as OpenSTA does
  (bilinear in the interval holding the point, linear from the end interval off an axis —
  `LibTable::lookup`); every lookup off an axis is listed on stderr and in `reports/sdf.md`;
  triples are `(min::max)`, `(posedge SLEEP_B)` on the latch's enable arc, `(COND ...)` for `when`;
* **TIMINGCHECK**: `SETUP`/`HOLD`/`WIDTH` from the constraint tables at the pins' slews.
  `--delays-only` leaves them out: Icarus implements none and warns on each, so it reads that file
  while OpenSTA reads the full one.

## The checks (`joulescale sdf-check`, `src/verify/SdfCheck`; `make sdf` -> `reports/sdf.md`)

`make sdf` synthesises `tests/cases/sdf/gated_clock.sv` (`tcl/yosys_gated_clock.tcl`: `read_liberty
-lib`, `read_slang`, `synth`, `dfflibmap` maps the inferred latches onto the isolation latch, `abc
-liberty` the logic onto nand2_1 and the KAPWR inverter; the clock-gating and isolation cells are
instantiated and kept), writes both SDF files, and checks:

1. every IOPATH value against OpenSTA's `write_sdf` (`tcl/write_sdf.tcl`, same input slew and
   output load), bound 2 %; the timing checks are compared too;
2. OpenSTA `read_sdf` of ours (`tcl/read_sdf.tcl`): zero warnings (the session fails on any), no
   cell or check arc unannotated, and `report_checks` from the propagated clock to `q_out[0]` equal
   to the sum of our IOPATH values along the same path within 1 ps;
3. Icarus `-gspecify -Tmax` with `$sdf_annotate` of the delay-only file onto our models: the
   testbench holds every other input at 1 (clock enabled), toggles `clk` four times and records each
   latch enable's change; each must arrive exactly (1 fs units) our path sum after the clock edge.

## Ring oscillator (`joulescale ring`, `src/verify/RingOscillator`; `make ring` -> `reports/ring-oscillator.md`)

N `lpflow_clkinvkapwr_2` (N even, >= 4; 4 by default) closed through `nand2_1` (loop on A, enable
on B): N + 1 inverting stages.

* **ngspice**: `decks/ring.sp`, the whole ring from the kit netlist, no wire; the enable rises at
  0.1 ns; every node is written with `wrdata`, and the period is the mean of 8 periods at n0 after 3
  start-up periods (VDD/2 crossings, linear between points); each stage's rise and fall delay from
  the same waveform.  The window and step are sized from OpenSTA's stage delay (step = d / 40) and
  the window grows x4 (at most 3 runs) when fewer periods were seen; a ring that never gives them is
  JS-2061.
* **OpenSTA**: `tcl/ring_loop.tcl`, the ring opened at the NAND's A pin with a second NAND A pin on
  the loop output, so every net keeps its closed-ring load; the loop input's rise and fall
  transitions are iterated until they equal the loop's own output transitions.  d = (loop delay for
  a rising input + for a falling input) / 2 / (N + 1), f = 1/(2 (N + 1) d) — delay and power variations in 90nm CMOS, Eq. 6.
* The bound is 10 % (requirements, Proof: a whole timed path), an accuracy gate at every corner that
  runs: each prints `- Gate `ring-error-<corner>``, its id from the corner's name alone, and the
  command exits 3 (so `make ring` fails) when any of them misses.  `make ring` runs lab-nominal,
  the V/T grid's three points `RING_GRID_POINTS` of `corners/lab-vt.grid` (1.2 V/25 C, 0.9 V/125 C,
  1.8 V/-40 C; each point's merged Liberty of the two ring cells, `make lib GRID=lab-vt
  POINT=...`) and the kit corners `RING_STANDINS` that stood in for those points before the grid
  existed; `--stand-in` only labels their rows and exempts nothing.  Measured (`make ring`):
  1.2 V/25 C +8.69 %, 1.8 V/-40 C +3.61 %; 0.9 V/125 C missed at +11.0 % and its two cells are
  left out of that point's Liberty (reports/unmet.md).
* A corner where `nand2_1` or `lpflow_clkinvkapwr_2` (or its loop arc A -> Y) is in the Left out
  table of `reports/unmet.md` (`--left-out FILE`) has no Liberty file to time: the liberty command
  wrote none, so the ring does not run there and its `--lib` files are not read; the report has a
  `- Left out `ITEM` (`ring-error-<corner>`): not checked, not written` line per item, and the exit
  status is decided by the corners that ran (none ran: exit 3).  Every other corner's Liberty is
  read before the first run (JS-3620 a ring cell in none of the files, JS-3621 no loop arc A -> Y).
