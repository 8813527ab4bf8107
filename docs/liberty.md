# Liberty output

`joulescale liberty` writes one cell's Liberty at one named corner from that
cell's measurement CSV; `joulescale merge` joins the per-cell files of a corner
into one library (its last line counts the cells merged and names the cells
reports/unmet.md left out).  `make lib CORNER=name` does both for every cell
in `CELLS`:

    results/<corner>/sky130_fd_sc_hd__<cell>.lib    one per cell
    results/<corner>/joulescale_<corner>.lib        merged

Each file depends on its CSV, the corner file, the kit Liberty named by the
corner's `kit_corner` and the binary, so make rebuilds only what changed.
`make lib-check CORNER=name` then runs the two tool checks below.

## Where each part comes from

| part | source |
|---|---|
| units, thresholds, `slew_derate_from_library`, `nom_process`, `lu_table_template`, `default_*` | the kit's `sky130_fd_sc_hd__<kit_corner>.lib` header, copied |
| `nom_voltage`, `nom_temperature`, `operating_conditions`, `voltage_map` | the kit's, when the corner *is* the kit point (same process, vdd, temperature); otherwise the corner's own values (supplies follow `vdd` or `supply.<pin>`, grounds stay 0) |
| `area` | the kit's cell (stated in a comment) |
| every table value, pin capacitance, leakage | our own ngspice runs (the CSV) |
| index grids | the grid the CSV was measured on (see below) |
| functions, arcs, pin roles, latch | the cell model found from the SPICE netlist |

Values are SI inside the program and converted only when written, by the
kit's `time_unit` (1ns), `capacitive_load_unit` (1 pf) and
`leakage_power_unit` (1nW).

Choices the kit's format leaves open:

* `rise_capacitance` / `fall_capacitance` of an input: the **mean over all
  grid points** of the CSV's measurements (they vary slightly with slew and
  with the load the output drives); `capacitance` is the mean of the two.
* `leakage_power`: one group per measured `when` state; `cell_leakage_power`
  is the **mean of the states** (states taken as equally likely).
* `max_transition` of an input is the end of the slew axis; of an output, the
  larger of that and the largest transition the cell itself produced.
  `max_capacitance` is the end of the load axis.
* Isolation cells: the kit's lpflow naming (`lpflow_inputiso*`,
  `lpflow_isobufsrc*`, `lpflow_inputisolatch*`) says which cells isolate; the
  enable is the `SLEEP`/`SLEEP_B` input, the data pin the other input.  The
  writer checks this against the cell model: the extracted truth table must
  clamp the output when the enable is asserted, or the latch's enable/data
  must be those pins.  `nand2_1` clamps too but is not an isolation cell.
* `always_on`: the output stage sits on `KAPWR` (found from the transistors),
  which is the case for `lpflow_clkbufkapwr_*` and `lpflow_clkinvkapwr_*`;
  their `KAPWR` pg_pin is `backup_power` and their pins are related to it.
* A point whose CSV status is not `ok` is never filled in: the writer stops
  with JS-1005 naming the cell, the arc, the table and the point, and no
  output file is left (an older one is removed).

### State before an edge

Every combinational arc's edge is measured in a transient of its own that
starts from the DC operating point of the inputs before the edge (related pin
low for the first, high for the second), as the direct reference deck
(`decks/direct_point.sp`) does.  Until this change both edges of an arc ran in
one transient, the second starting one window after the first, with only the
output checked as settled (within 5 % of its rail).  An internal node that
floats in the held state does not settle in a window: in
`lpflow_isobufsrc_4` with `SLEEP` high and `A` high, the pull-up stack's middle
node `a_27_297#` sits at 0.29 V at DC (ss, 1.60 V, 100 °C) but still at 0.71 V
1 ns after `SLEEP` rose (0.59 V after 10 ns, 0.42 V after 1 µs), so `SLEEP`
falling found it half charged, and `cell_rise` `SLEEP -> X` came out up to
4.9 % short of the direct runs at light load (reports/direct-agreement.md,
before: −4.47 % delay, +5.74 % transition at hot-sign-off).  Measured at
tt_025C_1v80 (one slew row, every lab cell), the change moves that arc by up
to 3.8 %, `lpflow_inputiso1n_1` `cell_fall A -> X` by 1.3 % and the latch's
`D -> Q` `cell_fall` by 1.0 % (light load); every other delay and transition
by less than 0.1 %.  Such a table value is the cell's delay after the state
has been held long; an edge that follows the previous one within a few
nanoseconds can be faster.  The latch's opening arcs keep their three edges
(close, move the data, open): the state they hold is the latch's own.

## The lpflow family: level shifters, decaps, bleeder (issue 16)

`make lib CELLS=lpflow` (or any `CELLS=NAME` with a `cells/NAME.cells` file)
runs the 34 `lpflow_*` cells of the kit's `sky130_fd_sc_hd.spice`
(`cells/lpflow.cells`, `mk/family.mk`); the default run stays the 7 lab cells.

**Level shifters** (`lpflow_lsbuf_lh_isowell_4`, `_tap_1/2/4` with `LOWLVPWR`;
`lpflow_lsbuf_lh_hl_isowell_tap_1/2/4` with `VPWRIN`) have two supply domains:
the input on `LOWLVPWR`/`VPWRIN` (`CellModel::inputRailPin`), the output on
`VPWR`.  A corner gives the input rail its own voltages with
`supply.LOWLVPWR = 1.2 0.9 ...` (several values are swept inside the vdd loop,
`Corner::supplyPoints`; the CSV's `rails` column says which point a row is);
without it the rail follows `vdd`, which is what the kit's 16 Liberty files
assume (their `voltage_map` has `LOWLVPWR` = `VPWRIN` = `VPWR`).  In the deck
the input pulses swing from 0 to the input rail and the input threshold of
the delay is 50 % of the input rail (`vin_now`, set by `supplyCards`), while
the output threshold, the slew thresholds and the swing check are on `VPWR`
(`vdd_now`); the input capacitance is the charge per volt of the input rail.
Other cells' decks are unchanged (same text, same cache key).  Where the input
rail is too low for the cross-coupled stage to flip, the output never reaches
within 5 % of its rail and every timing point there is `no_switch`; the writer
refuses such a point (JS-1019), so a corner point that does not switch has no
Liberty.  `make ls-minimum` measures the lowest input rail at which each
shifter switches, per temperature (`reports/level-shifter.md`).

Their Liberty (`src/liberty/LevelShifterAttributes`), as OpenSTA's
LibertyReader parses it (`is_level_shifter`, `level_shifter_type`,
`level_shifter_data_pin`), with the two domains described:

| attribute | where | value |
|---|---|---|
| `is_level_shifter : true`, `level_shifter_type` | cell | `LH`; `HL_LH` for the `lsbuf_lh_hl` cells (their `VPWRIN` may sit above or below `VPWR`) |
| `input_voltage_range`, `output_voltage_range` | cell | the input-rail and `VPWR` voltages of the library's one PVT point (the shifter's working range is the minimum in `reports/level-shifter.md` upwards) |
| `pg_pin` per rail, `voltage_name` = the pin | cell | `LOWLVPWR`/`VPWRIN` and `VPWR` both `primary_power`; `std_cell_main_rail : true` on `VPWR` |
| `related_bias_pin` | pg_pin | only a well pin the cell has (`VPB` for `VPWR`, `VNB` for `VGND` where it exists); none on the input rail, whose PMOS bulk is the rail itself; a `related_bias_pin` never names a pin the cell lacks (issue 16 cites skywater-pdk issues 58 and 183 for that defect in kit files; the lpflow cells of this kit's tt Liberty do not show it) |
| `level_shifter_data_pin : true`, `input_signal_level`, `related_power_pin` | input `A` | the input rail |
| `related_power_pin`, `power_down_function` | output `X` | `VPWR`; `(!LOWLVPWR+!VPWR+VGND)` |
| `voltage_map` | library | both rails at the corner's voltages (the kit's map at a kit point without rails of its own) |

No `contention_condition` is written: it describes an input state that makes
two drivers fight (Liberty uses it for multi-driver outputs and retention
cells), and no lpflow cell has one; the shifters have one data input and no
enable.

**`lpflow_lsbuf_lh_isowell_4` and the kit netlist.**  In the kit's
`sky130_fd_sc_hd.spice` the net `a_424_82#` of this cell (the source of the
output stage's and the input inverter's NMOS and of the `A`-gated pull-downs)
is not connected to `VGND`, so the cell cannot pull its output low
(`joulescale arcs` stops with JS-139).  Magic's extraction of the kit's layout
has those devices on `VGND` (Netgen LVS of the layout against the kit netlist:
11 nets against 12).  `make` therefore characterises this one cell from
`results/netlists/lpflow_lsbuf_lh_isowell_4_vgnd_joined.spice`, a copy of its
subckt with that net renamed `VGND` (an awk rule in `mk/family.mk`; never
committed); every other cell comes from the kit's file as it is.

**Cells without outputs** (`lpflow_decapkapwr_*`, `lpflow_bleeder_1`) get
what the kit's Liberty gives them: leakage per state, pin capacitance (the
bleeder's `SHORT`, measured with one ramp of the header's
`default_max_transition`), no timing arcs, and `is_decap_cell : true` on the
decaps (a Liberty cell attribute).  A decap's leakage is gate and junction
leakage that the device models hardly carry: our value is of the order of
1e-17 W and may come out slightly negative (solver noise around zero); it is
written as measured.

## Corners

`corners/*.corner` hold one PVT point each: `process`, `vdd` (and optional
`supply.<pin>`), `temperature`, `kit_corner` (header and grid source) and
optionally `slew_scale` / `load_scale`.  There is a file for each of the 16
kit points (named like the kit, `tt_025C_1v80`), `lab-nominal` (tt, 1.80 V,
25 C), `hot-sign-off` (ss, 1.60 V, 100 C, the kit's `ss_100C_1v60`) and
`cold-near-threshold` (tt, 0.60 V, -40 C).  A corner outside -40..125 C is
marked EXTRAPOLATED in the file's banner, in the library's `comment` and in
the command's report line; the CSV it is written from says so on every row
(`extrapolated` column) and in the `.cell` file beside it.

## Index grids, and how they are scaled far from the kit

At a kit corner the grid is the kit's own grid for the cell (the 7x7
`input_net_transition` x `total_output_net_capacitance` axes of its
`cell_rise` table), so our tables can be compared point by point with the
kit's.

Far from every kit point the kit's axes stop describing the cell.  At
0.60 V and -40 C (tt) a `nand2_1` measured on the nearest kit grid
(`ss_n40C_1v28`: slews 0.01..5 ns, loads 0.5..95 fF) produces output
transitions from ~66 ns at the smallest load to ~250 us at the largest; every
input slew on the axis is then far faster than anything the cell itself
drives, and STA would extrapolate off the table for every real net.

So the corner scales the kit grid:

    index_1' = slew_scale x index_1      (input_net_transition)
    index_2' = load_scale x index_2      (total_output_net_capacitance)

A single factor keeps the kit's logarithmic spacing and the number of points
(so the kit's `del_1_7_7` template still fits).  How the factor is chosen:

1. characterise the cells once with `slew_scale = 1`;
2. `joulescale liberty` reports, and writes in each cell's comment, the
   largest output transition the cell produced and where the slew axis ends,
   and when the transition exceeds twice the axis end it suggests
   `slew_scale ~ largest transition / kit's largest slew`;
3. put the factor, rounded, in the corner file and characterise again.

For `cold-near-threshold` this gives `slew_scale = 50000` (axis 0.5 us ..
250 us).  `load_scale` stays 1: the load is what the cell drives (fan-out and
wire), which does not shrink with the supply.

Each cell's comment states the grid actually written, as a multiple of the kit
grid (`= kit ss_n40C_1v28 grid x 50000`), and says so when the CSV's grid
does not match what the corner asks (a stale CSV, or a characteriser that does
not apply the factor: `Corner::scaleGrid` must be applied to the kit grid
before the deck is written).

## Refined grids (`slew_refine`, `load_refine`)

OpenSTA interpolates a table bilinearly between index points.  On the kit's
7x7 axes that is not close enough everywhere: between the two slowest slew
rows (0.65 and 1.5 ns) at light load a cell's delay bends (it can fall by
half, even cross zero, as the output starts switching before the input
midpoint), and `make validate-direct` measured OpenSTA up to 7.6 % away from
a direct run there while every table point around it agreed with SPICE
within 0.13 % (reports/direct-agreement.md, before refinement).

A corner can split each kit interval into n:

    slew_refine = 2      # 13 input_net_transition points instead of 7
    load_refine = 1      # default: the kit's axis

The kit's points are kept exactly (after `slew_scale`/`load_scale`); the new
points are evenly spaced in log between them, rounded to 4 significant
digits, so the deck, the CSV and the Liberty index carry the same numbers.
The writer adds a template of the refined shape named like the kit's
(`del_1_13_7`, placeholder index as the kit's `del_1_7_7`), and each cell's
comment states the refinement.  Kit comparison (`make kit-agreement`)
compares the rows at kit index points and counts the others ("rows between
kit index points") without comparing them: the kit has no value there.

The corners whose Liberty is checked against direct runs, `lab-nominal` and
`tt_100C_1v80`, use `slew_refine = 2` and `load_refine = 2` (13x13, 3.4x the
ngspice time).  Measured at lab-nominal, 10 points per arc: 7x7 left 4 arc
edges out of 5 % (worst -7.57 %), 13x7 one (nand2_1 `B ^ -> Y`, -5.85 %, at
1.36 ns and 2.24 fF: the load interval bends too), 13x13 none (worst 3.61 %,
a point whose own grid corners are 3.5 % off).  Other corners stay on the kit
grid unless their file says otherwise.

## Chosen grids (`axes = FILE`, `make choose-grid`)

Issue 11.  Instead of a fixed refinement, a corner can name an axes file
(`axes = hot-sign-off.axes`, written by `joulescale choose-grid`, one block per
cell).  The flow (`characterise`, `direct`) then measures each listed cell on
its own axes; cells the file does not list keep the kit grid as the corner
says.  How the axes are chosen:

1. The dense grid.  At a kit corner: the kit's 7 points with three points
   between each pair (25, geometric, 4 significant digits).  Far from every
   kit point (a supply outside the kit's 1.28..1.95 V, or a scaled grid): the
   slew axis spans what the lab cells produce there -- a probe run of the 7
   lab cells at the smallest and largest load of their kit grids, with the
   span's ends as input slews, repeated with the measured output transitions
   (both edges) until they move less than 10 %; the axis runs from 0.9 x the
   fastest to the slowest (25 geometric points).  The load axis is the kit's
   (the cell's fan-out range, which does not shrink with the supply), three
   points between each pair.
2. The cell is measured on the dense grid (one session, or `--parts N`).
3. A subset is chosen: at most 13 points per axis, the kit's points kept at a
   kit corner, the axis ends always, and never two neighbouring dense points,
   so that every interval of a chosen axis (and every cell of the table)
   holds at least one dense point that is not a table point.  Every dense
   point left out ("held back") is interpolated bilinearly from the subset,
   as OpenSTA does (linear in each axis between the two index points around
   it), and compared with its measured value.  Two greedy searches -- adding
   the point that lowers the summed excess over the design target most, and
   dropping the point whose absence raises the worst error least -- and the
   better result is kept, then moved one point at a time while a move lowers
   it: within the gate's bound first, then the least excess over the bound,
   then the lowest worst error against the design target (2 % of the value,
   delays above 10 ps).
4. The gate between index points (issue 56): every held-back point, delay
   and transition of every arc, against max(5 %, 2 ps) of its measured value
   (relative from 40 ps up, absolute below; `verify/HeldBackGate`).  The
   axes file records, per arc and term of that bound, the worst error, the
   number of points and where (`heldback` lines), and how many intervals
   hold no held-back point (`unjudged_intervals`); it also keeps the design
   target's worsts.  `make grid-report` writes reports/grid-choice.md from
   every corner file and its axes file: the five gates
   (`heldback-worst-delay-error`, `-delay-abs-error`, `-transition-error`,
   `-transition-abs-error`, `heldback-unjudged-cells`) over the 7 lab cells at
   every corner.  A cell with no dense grid at a corner is not judged, which
   fails `heldback-unjudged-cells` unless reports/unmet.md leaves the cell (or
   the corner) out; an arc past the bound is left out and listed there with
   its error.  Each cell's Liberty comment states its grid, and the writer
   adds a `del_1_<n>_<m>` template per chosen size.

What the gate does not see: the error between two held-back points, and
between a held-back point and the table points around it, is not measured;
the held-back points are the middles of the 13-point grid's intervals (the
dense grid is the 13-point grid with one point between each pair).  A table
whose held-back error misses is not refined further: that needs a denser
measured grid, which `choose-grid` does not build; the arc is left out.

`--target F` chooses against a tighter design target for one cell.

`--all-candidates` keeps a corner's 13-point grid as it is (at a kit corner:
the kit's points with one between each pair, the grid `slew_refine = 2`,
`load_refine = 2` gives) and only measures its held-back points: `make
choose-grid CORNER=lab-nominal CHOOSE_ARGS=--all-candidates` writes
corners/lab-nominal.axes, which the corner file names; the decks, and so the
tables, are the ones the corner gave before.  `--no-dense` records the
13-point starting grid without measuring a dense grid: such a cell is not
judged (the Liberty comment and the report say so).

The one-off cost (probe + dense grid) and the per-run cost are in
reports/performance.md.

## Checks

* `tcl/read_liberty.tcl`: OpenSTA reads every file inside
  `log_begin`/`log_end` and fails on any `Warning` or `Error` (warnings do not
  change sta's exit status).
  `JS_LIBERTY_FILES="a.lib b.lib" sta -no_init -exit tcl/read_liberty.tcl`
* `tcl/yosys_map.tcl`: Yosys `read_liberty -lib` the merged library and maps
  `tests/cases/liberty/yosys/small.v` with `abc -liberty`, with `-dont_use`
  for the isolation cells (power intent, not logic).  The KAPWR buffer and
  inverter stay usable: abc refuses a library of fewer than three cell
  classes.  `JS_LIBERTY=results/lab-nominal/joulescale_lab-nominal.lib yosys -c tcl/yosys_map.tcl`
* `make test` runs `tests/unit/liberty/LibertyWriterTest.cpp` (golden text on
  a hand-made 2x3 table, refusals, corners, merge) and
  `LibertyCheckTest.cpp` (five cells at lab-nominal end to end: header
  equality with the kit at every corner file, attributes per cell, OpenSTA,
  Yosys, failed point and bad corner file).

* Against direct runs: `joulescale direct` (`make direct`, `make validate`)
  compares OpenSTA on the written Liberty with one ngspice run of the kit's
  netlist per point.  Per arc and input edge the points are `--points N`
  drawn off the grid (log-uniform, fixed seed) and a fixed four: the middle
  of each corner cell of the table (first or last interval of each axis, the
  linear middle of both), so the last interval of each axis, where a delay
  that changes sign within one interval bends most, is always sampled.
  Every point whose two sides switch is judged, delay and output transition
  each against max(5 %, 2 ps) of the direct value, the requirements' bound
  (src/util/ErrorBound.h): relative from 40 ps up, in ps below, so a
  negative or near-zero delay is judged like any other.  An arc with no
  judged point fails, and so does a corner.  The report's gates are the
  worst error on each term, for delay and for transition.  Where a table's
  interpolation misses, the cell's axes are chosen for the corner
  (`make choose-grid`, below) or the arc is left out of the Liberty and
  listed in reports/unmet.md.
* Off the axes: `joulescale direct` (`make direct`, `make validate`) checks
  every (slew, load) it asks OpenSTA for, and every stage of the chain path as
  OpenSTA computed it (input slew from the previous stage, load from the next
  stage's pin capacitance), against the index axes of the delay and
  transition tables of that arc (src/verify/AxisCoverage).  A point outside
  fails as `outside_axes`, with the axis and value named: OpenSTA would
  otherwise extrapolate without a word.  Such a point or chain edge counts in
  the gate `direct-failed-edges` (issue 57): a path that cannot be judged
  fails the check; the corner is then left out (reports/unmet.md) until its
  axes cover what its cells produce.
* A supply outside the kit's 1.28..1.95 V (the kit's 16 files put every
  supply of their `voltage_map` at the file's VDD) is named with its voltage:
  "VDD 0.6 V outside the kit's 1.28..1.95 V", "LOWLVPWR 0.95 V outside ...".
  The summary lines of `characterise`, `constraints` and `merge` and the
  corner column of reports/direct-agreement.md and reports/grid-choice.md
  name every value of the corner that lies outside (`Corner::rangeNote`).  A
  library's banner and `comment` name that library's own voltages only: a
  library is one point (VDD and one value per rail; `joulescale liberty`
  writes one per swept rail value, and the writer refuses a corner that
  sweeps a rail, JS-1001), so the library of a rail value inside the range
  carries no note, whatever other values the corner sweeps.

`samples/` holds the lab-nominal Liberty of `nand2_1` and
`lpflow_inputisolatch_1` as examples; everything else is generated.

## Latch constraints

The isolation latch's `setup_falling`, `hold_falling` (pin D, related
SLEEP_B) and `min_pulse_width` (pin SLEEP_B) groups come from
`joulescale constraints` (decks/constraint.sp: bisection inside one ngspice
session; criterion in `reports/latch.md`), passed to the writer with
`joulescale liberty ... --constraints CELL.constraints.csv`. `make lib` does
this for the latch; the isolatch sample in `samples/` carries them.

## Internal power

Every output pin carries one `internal_power` group per timing arc
(`related_pin`, and `when` where the arc has one) with `rise_power` and
`fall_power` over `input_transition_time` x `total_output_net_capacitance`
(the kit's `power_outputs_1` template; a refined corner adds
`power_outputs_13_13`, the same with the refined axis lengths).  Every input
pin carries one group per state of the other inputs (and, for the latch, of
its output) in which the pin's edge changes no output, with `when` naming the
state and `rise_power`/`fall_power` over `input_transition_time`
(`power_inputs_1`).  An input whose every edge moves the output (the input of
an inverter or buffer) has none: that energy is in the output pin's tables, as
in the kit's own files.  `rise`/`fall` name the output edge on output pins and
the input edge on input pins.

**Unit.** The kit's header names no energy unit; Liberty's is `voltage_unit`
x `capacitive_load_unit`, 1 V x 1 pF = 1 pJ for every kit corner
(`KitLibrary::energyUnit`).

**Definition.** For one edge, over a window that starts just before the input
edge and ends once every node has settled,

    E = sum over power pins r of  V_r * (Q_r - T * (I_r,before + I_r,after) / 2)
        - C_load * V_out^2 / 2        (output groups only; rise and fall alike)

`Q_r` is the charge the source of pg pin `r` (VPWR, KAPWR, VPB) delivers over
the window of length `T` (ngspice `meas ... INTEG i(V_r)`), `I_r` its static
current just before the edge and one window later (`meas ... AVG`): static
current is leakage, reported in `leakage_power`.  Ground pins are not summed
(their charge is the same charge on its way back).  The input's own charge
comes from the driver, not the cell's supplies, and is not in `E`.  The load's
share follows the kit header's `switching_power_split_model : "true"`: the
energy stored in or drawn from the load is split half to each output edge and
left to the tool (OpenSTA's switching power is C V^2 / 2 per transition), so
`C V^2 / 2` is taken off both edges.  A falling output draws nearly nothing
from the supplies, so its `fall_power` is close to `-C V^2 / 2`: negative, as
in the kit's tables.

**Measurement.** Output edges are measured inside the timing transients
themselves (`decks/meas_power.sp`, `decks/meas_charge.sp`, inserted by
`src/deck/PowerProcedure` into each `timing_transient.sp` block): no extra
transient, three `meas` per power pin per edge.  The CSV gets rows with table
`rise_power`/`fall_power`, unit `J`, measure `rise_power__A__Y` (no new
columns; a CSV without them gives a Liberty without `internal_power`).  On
`lpflow_clkinvkapwr_2` at `tt_025C_1v80` the session's ngspice CPU time with
and without these measurements was 12.0/13.0 s and 12.2/12.5 s (two runs
each, shared machine): within the noise.  Input edges run a short transient
of their own per slew (`decks/power_input.sp`, file `power.txt`), with the
output checked to stay at its level in every phase (else `no_switch`, never
a number).

**Checks.** `joulescale power-playback` (`make power-playback`, which
writes `reports/power-playback.md`) sets each value of the written Liberty
beside a transistor-level run of its own of the kit netlist, with fixed cards
and no loop, sharing no deck, measure or reading code with
`src/deck/PowerProcedure` and `src/deck/LeakageProcedure`: each output edge at
an off-grid point (`decks/power_direct.sp`: supply energy against the table
interpolated there plus `C V^2 / 2`); each input pin's group, the state its
`when` names set from the `when` itself (a latch state by opening the latch
with the data that gives it, then closing it) and the pin pulsed once
(`decks/power_direct_input.sp`: each edge's energy against
`rise_power`/`fall_power`; an output that moves fails the run); each
`leakage_power` state held 1 ms (`decks/leakage_direct.sp`, the transient's
current tolerance far below the pA currents, the last two fifths agreeing
within 1 %).  Each within 5 %, the requirements' bound against direct runs;
an input pin's edge below 0.4 fJ within 0.02 fJ instead (its own direct
value moved by 0.010 fJ when its window was doubled at the smallest group,
inputiso1n_1 SLEEP_B rising with A = 1, 0.092 fJ; `PowerPlayback::kInputFloor`,
the report's `input-power-playback-worst-abs-error`).  The playback found the
closed latch's leakage written 10-40x too high: the leakage hold was 5 ns
after the data moved, and its inner nodes settle in 100 us .. 1 ms; the hold
is now at least 1 ms (`LeakageProcedure`).
`make test` runs them on lpflow_clkinvkapwr_2's output edges, every input
group of nand2_1 and inputisolatch_1 and every leakage state of
clkinvkapwr_2 and nand2_1 (`PowerPlayback.*`, the case
`../shared/cases/c-power-states` in `PowerStatesCase`), and plants a doubled
input-pin energy and leakage written under the next state's `when`
(`PlantedFault.InputPowerDoubledAtLabNominal`,
`PlantedFault.LeakageStatesShiftedAtLabNominal`).  `joulescale power-kit`
(`make power-agreement`): median |error| against the kit's tables at its 16
points, in `reports/kit-agreement.md`.  OpenSTA `report_power` on the lab
chain (`tcl/chain_power.tcl`) gives a non-zero internal power with no warning.
