# joulescale-datasheets

```sh
make setup lab     # install what is missing, build, characterise the 7 lab cells at lab-nominal
make test          # build and run every test (what CI runs: bash .ci/run)
```

A C++17 standard-cell characteriser for sky130: from the transistor netlists of
the `sky130_fd_sc_hd` lpflow cells it runs ngspice over supply voltage,
temperature, input slew and load, and writes measured NLDM data (CSV, one row
per point with its status, and the cell model it was measured from), NLDM
Liberty per cell and corner, Verilog models with specify blocks and SDF, each
checked against SPICE, OpenSTA, Yosys and Icarus.

## What it needs

- Debian packages (installed by `make setup`, i.e. `scripts/setup.sh`): `cmake`,
  `g++`, `libeigen3-dev`, `libgtest-dev`, `tcl`, and for the planted-fault tests
  `patch`, `git` and `ccache` (the build compiles through ccache when it is
  installed); and matplotlib for the one plot script, `scripts/plot.py`, which
  reads only the tool's CSVs. It must import in the `python3` on PATH, which the
  Makefile and `joulescale datasheet` run: a `python3` that reads Debian's packages
  (Debian's own, where pip may not install, PEP 668) gets `python3-matplotlib`
  by apt; another (a virtual environment, pyenv) gets `scripts/requirements.txt`
  by pip. `make setup` fails naming matplotlib when it still cannot be imported.
  A plot that cannot be drawn is a failure: `scripts/plot.py` exits 4 with one
  line naming matplotlib (`make plot-tool` runs that check before the runs whose
  reports or datasheets link the plots: `make trip`, `make kit-agreement`,
  `make kit-agreement-family`, `make datasheets`), and `joulescale datasheet`
  exits 1 with JS-2447 and writes no Markdown.
- On the machine already (checked by `make setup`): ngspice 45, OpenSTA (`sta`),
  Yosys, Icarus Verilog (`iverilog`, `vvp`), Magic and Netgen, and the sky130A kit under `$PDK_ROOT` (default
  `/opt/pdk`). Kit files are read where they lie; none is copied here.

## The flow

```
kit netlist ─► cell model ─► procedures ─► ngspice ─► CSV + cell model ─► tables ─► writers ─────────► checks
 (kit .spice)   pins, rails,   timing,       one session  one row per point  NLDM per   Liberty, Verilog   OpenSTA, Yosys,
                function,      capacitance,  per cell and with its status    PVT point  specify, SDF       Icarus, direct
                arcs (SPICE)   leakage,      corner, cached (.csv, .cell)               (from the files,   ngspice runs
                               constraints   by hash                                      no ngspice)
 V/T grid (corners/*.grid), inversion voltages, datasheets: see "The V/T grid" below
 also: the V/T model (make vt-model: simulated stages with the device law of "β-ratio modulation for UDVS" + a residual spline, reports/vt-model.md),
 Monte Carlo (make monte-carlo), the level shifters on two supplies, extracted netlists
```

`docs/flow.md` tells each stage; the deck templates are in `decks/`.

- **Function and arcs from the transistors.** `decks/function.sp` applies every
  ordered pair of input vectors at 1.80 V and reads each output. An output that
  depends on the previous vector is a latch (the isolation latch: data D,
  enable SLEEP_B); otherwise the truth table gives the function, the arcs
  (`related_pin`, `timing_sense`) and the side-input states that sensitise them.
  A test checks all 7 cells against the kit Liberty's arc list.
- **One ngspice session per cell and corner.** `decks/timing.sp` loads
  `combined/sky130.lib.spice` once and loops with `foreach` over VDD,
  temperature (`set temp`), input slew and load (`alter`); the inputs are PULSE
  sources set with `alter` before each transient, so no `reset` is needed
  (`reset` would revert `set temp` and options). Results are gathered into
  vectors and written with `wrdata`. Each combinational input edge runs in a
  transient of its own from the DC state before it, as the direct reference
  does: a node left floating by the held state (isobufsrc_4's pull-up stack)
  would otherwise start the edge half charged (docs/liberty.md, "State before
  an edge").
- **Honest points.** Each transient's window is sized from the previous
  point's delay and grown ×4 until the output has settled to within 5 % of its
  rail before every edge and at the end; past 1 ms the point is `no_switch`.
  A `meas` that fails leaves its 1e30 preset and the point is `meas_failed`.
  Neither ever becomes a number: the CSV value is empty and the command exits 3
  after naming every failed cell, arc and point.
- **Thresholds and grids from the kit header.** Delay at 50 %, transition
  between 20 % and 80 % (`slew_derate_from_library` 1.0), input ramps built so
  their 20–80 % time equals `input_net_transition`; the 7×7 index grid of each
  cell is the kit's for that cell (its values are never used).
- **Cache.** A run is keyed by SHA-256 of the deck text (which holds the cell's
  subckt), `.spiceinit`, the content of every model file under `combined/` and
  the ngspice version. An entry is served only when its manifest matches its
  files; a corrupt or partial entry is removed and re-run.

## Accuracy gates and what is left out

An accuracy figure is a gate: the median delay error against the kit's
tables per kit corner (25 % plain netlists, 10 % extracted), the worst error
against direct transistor-level runs at points off the index grid (max(5 %, 2 ps)
at every point, negative and near-zero delays included), whole timed
paths (the ring, 10 %). Each is a `- Gate` line in its report, computed over
what is written; a gate that misses fails its command (exit 3) and CI
(`UnmetList` reads every report). What missed is not written: the "Left out"
table of `reports/unmet.md` names each cell, arc, corner or V/T-model region
with the gate it missed and its measured error, and every writer reads it
(`--left-out FILE`, default the source tree's `reports/unmet.md`):
`joulescale liberty` writes no file for a left-out cell and no timing group for
a left-out arc, `merge` passes over the cell (its last line counts the cells
merged and names those left out), `liberty --model` refuses a
left-out region (exit 1, JS-3660), and the POCV library is written only when
its chain check passes and `pocv lab-nominal` is not on the list. The checks
(`direct`, `grid-direct`, `kit-compare`, `kit-cells`, `vt-model`, `ring`,
`monte-carlo`) read the same list: they do not sample what is not written (a
ring whose cells are left out at a corner is not run there), and a gate
judges the items left out for other gates like the rest. The datasheets draw measured tables only, never the
V/T model; an inversion row whose Liberty and direct crossings disagree is
left out of them, and `make datasheets` then exits 3. A left-out item that can still be measured (the kit comparison runs on
the CSVs, the V/T model's held-out points on its fit) stands in its report as a
`- Left out` line with its figure, and `UnmetList` fails once that figure
passes, so the row goes when its gate holds. `make release` is refused while the
list holds any row.

What does not hold yet: the V/T model's held-out gate (`make vt-model`,
docs/vt-model.md "Small delays") does not judge a held-out delay of 10 ps or
less against 2 ps; it lists it apart with its absolute error, so a small delay
there can be off by more than 2 ps without a gate missing. The direct checks
of the written libraries (`direct`, `grid-direct`) judge every point.
The gate between index points (`make grid-report`, reports/grid-choice.md)
judges a written table at the held-back points of a dense grid only: the
middle of every interval of each axis and of every table cell, not every
point between them. It covers the 7 lab cells at the corners in `corners/`;
a corner whose dense grid was not measured is left out whole
(reports/unmet.md), and the V/T grid's point libraries (`make grid`) and
other cells written with `CELLS=...` are not judged between their index
points at all. A table that misses there is not refined past 13 points per
axis: its arc is left out, which at cold-near-threshold is most arcs. The
whole-path check (the lab chain, `make validate-direct`) runs at 5 of the 8
corners that write libraries: at hot-sign-off, ss_100C_1v60 and
cold-near-threshold one of its stages' arcs is left out, and no other path
is timed there.

## Planted faults

CI plants faults and each must fail the validation (OpenSTA on the Liberty
against direct ngspice runs of the kit's own netlist, max(5 %, 2 ps)) on the
named arc by a value, never by a simulator error, while the clean run on the
same path passes (`tests/unit/faults`, figures in `reports/planted-faults.md`).
Each fault is a patch file in `tests/cases/faults/` whose first lines say it is
a deliberate test bug; the product has no switch, option, environment variable
or hook for any of them. A deck or writer patch is applied to a copy of the
source tree, which the test builds (`joulescale` only; through ccache the
unchanged objects are reused, 9-16 s a copy) and whose binary reads the copy's
own `decks/`; a netlist patch is applied to a copy of the kit's netlist file,
given to `characterise --netlist`.

- The temperature loop never applies the temperature (`decks/timing.sp`):
  caught at the hot corner at high VDD (ss, 1.60 V, 100 C) on both arcs of
  lpflow_clkinvkapwr_2.
- The PMOS length doubled in lpflow_clkbufkapwr_8's output stage (X7-X9,
  X12-X16): X = A and those PMOS pull X up, so the rise arc is `A ^ -> X`,
  caught at +112 % delay. **The other arc does not keep passing:** `A v -> X`
  moves +13.8 % (delay) and -7.2 % (transition), because twice the length is
  twice the gate area that the first stage charges when A falls. No set of
  validation points or tolerance is chosen to hide that; the test asserts the
  rise arc is caught and moves more than twice as far as the fall arc.
- Rise and fall swapped, the time unit off by 1000, the timing sense inverted
  (Liberty writer), one NMOS of lpflow_clkinvkapwr_2 twice as long (netlist),
  and the output transition measured 10-90 % (transient deck).

## Commands

```sh
make lab                             # lab-nominal: CSVs, Liberty per cell, merged library, OpenSTA + Yosys read-back
make csv CORNER=hot-sign-off         # the CSVs of any corner in corners/ (one ngspice per cell, make -j)
make lib CORNER=tt_100C_1v80         # ...and its Liberty (the latch also gets setup/hold/min_pulse_width)
make device trip                     # device parameters and V_M beside β-ratio modulation for UDVS, Eq. 4/9/10
make validate                        # kit agreement at the 16 kit corners + direct one-point runs at every corner
make choose-grid CORNER=hot-sign-off # index points per cell chosen from measured interpolation error (corners/NAME.axes)
make grid-report                     # reports/grid-choice.md: the gate between index points over every corner, the grids
make bench                           # reports/performance.md figures
make sdf ring                        # Verilog models, SDF of the gated-clock design, ring oscillator (docs/sdf.md)
make test-fast                       # the unit tests that start no simulator (seconds)
make golden                          # after reviewing a golden diff: copy build/golden-actual over tests/cases
make messages                        # docs/messages.md, every numbered message, from the source
make release                         # a dated tag; refused while reports/unmet.md lists a figure
make kit-agreement NETLIST=extracted # the same on layout-extracted, LVS-checked netlists (reports/extraction.md)
make power-agreement                 # internal energy against the kit's internal_power tables (docs/liberty.md, Internal power)
make power-playback                  # reports/power-playback.md: every internal_power and leakage_power group of the lab cells against runs of its own
make monte-carlo                     # kit mismatch/global samples: sigma(V_M) vs Eq. 7b, spread table, POCV Liberty (docs/monte-carlo.md)

build/joulescale characterise --cell lpflow_clkinvkapwr_2 --corner corners/lab-nominal.corner --out results/lab-nominal
build/joulescale characterise --cell nand2_1 --corner corners/lab-nominal.corner --out DIR --part 2/3   # slew rows 2, 5, 8, 11
build/joulescale join --out DIR/sky130_fd_sc_hd__nand2_1.csv DIR/sky130_fd_sc_hd__nand2_1.part-*-of-3.csv
build/joulescale constraints  --cell lpflow_inputisolatch_1 --corner corners/lab-nominal.corner --out results/lab-nominal
build/joulescale liberty --cell nand2_1 --corner corners/lab-nominal.corner --csv results/lab-nominal/sky130_fd_sc_hd__nand2_1.csv --out nand2_1.lib
build/joulescale arcs --cell lpflow_inputisolatch_1
build/joulescale verilog --lib results/lab-nominal/joulescale_lab-nominal.lib --out results/sdf/verilog
build/joulescale sdf --netlist results/sdf/gated_clock.v --lib results/lab-nominal/joulescale_lab-nominal.lib --out gated_clock.sdf
build/joulescale extract --cell lpflow_clkinvkapwr_2 --out results/netlists   # Magic + Netgen LVS
build/joulescale --help              # every command with its one-line summary
build/joulescale liberty --help      # any command's own help
```

Named corners live in `corners/` (`lab-nominal`, `cold-near-threshold`,
`hot-sign-off` and the kit's 16 PVT points such as `tt_025C_1v80`); a corner
outside −40…125 °C is marked EXTRAPOLATED in every output that uses it: each
CSV row (`extrapolated` column), the `.cell` file beside the CSV, the Liberty
and the command's stderr; `.ci/run` runs `../shared/cases/c-extrapolated`
(`ExtrapolatedCase.*`: 125 and −40 °C flag nothing, 125.5, −41 and 130 °C flag
all four outputs).
`lab-nominal` and the 16 kit points split each interval of the kit's 7×7 index
grid in two (`slew_refine = 2`, `load_refine = 2`, 13×13 tables; the kit's
points are kept, so the kit comparison stays point for point): on 7×7,
OpenSTA's interpolation was up to 7.6 % off direct SPICE runs at slow input,
light load (docs/liberty.md).

A corner can instead name an axes file (`axes = hot-sign-off.axes`): each cell
listed there is measured on index points chosen from measured interpolation
error. `joulescale choose-grid` measures the cell on a dense grid (25×25: the
13-point grid with one point between each pair), and keeps at most 13 points
per axis (the kit's at a kit corner), never two neighbouring dense points, so
that every interval of a written axis holds a dense point the table does not
(a held-back point); far from every kit point the slew axis first spans what
the lab cells produce there (at cold-near-threshold 16 ns … 272 µs, both
edges, from a probe run). `--all-candidates` keeps a kit corner's 13×13 as it
is and only measures it (`make choose-grid CORNER=lab-nominal
CHOOSE_ARGS=--all-candidates`; the decks, and so the tables, are unchanged).
The gate between index points (`make grid-report`, reports/grid-choice.md):
at every held-back point of every arc, OpenSTA's bilinear interpolation
between the written points is within max(5 %, 2 ps) of the measured value,
for the 7 lab cells at every corner in `corners/`; a cell without a dense
grid at a corner is not judged and fails the gate unless reports/unmet.md
leaves it out. Measured by `make choose-grid` at lab-nominal, tt_025C_1v80,
ff_100C_1v65, ff_n40C_1v95, ss_100C_1v60, hot-sign-off and
cold-near-threshold (reports/grid-choice.md): every arc within the bound but
the ones left out and listed (hot-sign-off and ss_100C_1v60 nand2_1 `A->Y`
−3.57 ps and isobufsrc_4 `SLEEP->X` −5.30 % in the last slew interval;
ff_n40C_1v95 nand2_1 `A->Y`/`B->Y` −2.08/−2.12 ps and isobufsrc_4 `SLEEP->X`
−5.84 %; at cold-near-threshold nine arcs of the 7 cells, 5.07–14.45 % on
the output transition); the other kit corners are left out whole until their
dense grids are measured. `../shared/cases/c-cold-interp` runs in CI
(`ColdInterpCase.*`): each of its points is within the bound on the written
Liberty or its arc is left out by this gate.
reports/direct-agreement.md checks the 7 lab cells and the chain at every
corner in `corners/` but the level shifters' two-supply sweep (19 corners,
`make validate-direct`; a corner or cell the list leaves out whole gets no
library and is named, not checked). Per arc and input edge it runs 6 drawn
off-grid points and a fixed 4 at the middle of the table's corner cells, and
judges every point, delay and transition, against max(5 %, 2 ps) of the
direct run (docs/liberty.md, Checks); `direct-failed-edges` is a gate too:
an arc edge not judged in full or a chain edge not compared (a point OpenSTA
would read off a table's axes, a failed or mismatched run) fails it, so a
timed path that cannot be judged is never passed over. Measured by that
command in this session: 166 of 166 arc edges at the 8 corners that write a
library pass (worst delay −4.04 % above 40 ps and −0.96 ps below, worst
transition 1.97 % and 0.52 ps), no failed edge, and the chain within 4.26 %
at the 5 corners where every stage's arc is written (lab-nominal,
tt_025C_1v80, tt_100C_1v80, ff_100C_1v65, ss_n40C_1v76). The chain is not run
where one of its stages' arcs is left out (hot-sign-off and ss_100C_1v60:
nand2_1 `A->Y`; cold-near-threshold): that path is not written there. At
five ff points the cells produce edges faster than the kit's first slew
index, 10 ps (clkinvkapwr_2 gives nand2_1 7.20 ps at ff_n40C_1v95,
`../shared/cases/c-ff-chain-slew`, run in CI by `ChainSlewCase.*`): the
chain would be read off the tables' axes, so those corners are left out
whole (reports/unmet.md, `direct-failed-edges`); their axes are not extended.
Direct checks fail a point that OpenSTA would read off a table's axes, and
name the stage and axis.

## The whole lpflow family and the level shifters

```sh
make lib-check CORNER=lab-nominal CELLS=lpflow JOBS=3   # the 34 lpflow cells (cells/lpflow.cells)
make kit-agreement-family CELLS=lpflow JOBS=3           # the family against the kit at its 16 points: reports/kit-agreement-family.md
make ls-minimum                                         # reports/level-shifter.md: lowest input rail that switches, per temperature
make arcs-family CELLS=lpflow                           # arcs from the transistors against the kit's arc list
```

`CELLS=NAME` with a file `cells/NAME.cells` is a cell set; the default run
stays the 7 lab cells. The level shifters take their input rail from the
corner (`supply.LOWLVPWR = 1.2 0.9`, several values swept inside the vdd
loop); their inputs swing to, and are timed at half of, that rail, their
output on `VPWR`; a point where the output does not switch is `no_switch` and
gets no Liberty. Decaps and the bleeder get leakage per state and pin
capacitance only. The kit netlist of `lpflow_lsbuf_lh_isowell_4` leaves one
ground net floating; it is characterised from a copy with that net joined to
`VGND`, as the kit's layout has it (docs/liberty.md).

## The V/T grid, inversion voltages and datasheets

```sh
make grid GRID=lab-vt                          # every cell over corners/lab-vt.grid: CSVs per band, one Liberty per point
make grid-points GRID=lab-vt                   # the point tags (tt_1p30V_n40C ...)
make lib GRID=lab-vt POINT=tt_1p30V_n40C       # the merged Liberty of one point: results/lab-vt/lib/tt_1p30V_n40C.lib
make inversion GRID=lab-vt                     # reports/inversion.md: inversion VDD per arc, Liberty vs direct runs
make grid-direct GRID=lab-vt                   # direct one-point runs at seeded (VDD, T) pairs of the whole grid
make datasheets GRID=lab-vt                    # results/lab-vt/datasheets/<cell>/: Markdown + PNGs (scripts/plot.py)
make grid GRID=lab-vt GRID_CELLS=lpflow_clkinvkapwr_2   # any of these for some cells only
make vt-model                                  # V/T model (docs/vt-model.md): probe, plan, fit points, fit, design chosen at the selection points, held-out gates -> reports/vt-model.md
make vt-model-lib VT_LIB_VDD=0.725 VT_LIB_TEMP=70   # a cell's Liberty from its model at any (VDD, T), OpenSTA, joulescale direct
```

A grid file (`corners/lab-vt.grid`) holds corner keys shared by all points
(process, temperatures, kit_corner) and `[band NAME]` sections, each a VDD list
with its own `slew_scale`/`load_scale`: one ngspice session per cell and band
(`foreach` over the band's VDDs and every temperature), so each band's axes can
span what the cells produce there. `joulescale grid --plan` writes the bands
and points as corner files and `results/GRID/plan.mk` for make. A point where a
cell did not switch (`no_switch`, counted in the CSV and on stderr, never
filled) gets no Liberty; `make grid` names those points and reads all others
with OpenSTA (zero warnings). `joulescale inversion` finds, per arc, table and
temperature pair (−40/25, 25/125, −40/125), the VDD where both temperatures give
the same value at the middle of the kit's index grid: from the grid's Liberty
files (OpenSTA, linear between grid VDDs, bisection) and from direct one-point
runs (bisection until the bracket is below a quarter of the grid step); "none
in range" when the grid brackets no crossing. `reports/grid-direct.md` and
`reports/vt-model-liberty.md` were written before the direct checks judged
every point against max(5 %, 2 ps) and sampled the table's corner cells
(issue 47); `make grid-direct GRID=lab-vt` and `make vt-model-lib` have not
been run again since (their grid and model data are not on this machine), so
their figures are on the old rule: delays of 10 ps or less not judged, no
fixed point in the last interval of each axis. `joulescale datasheet --cell C`
writes a cell's datasheet from the grid's CSVs and the inversion CSV; its
Markdown is written after `scripts/plot.py` has drawn the PNGs it links, and
when they cannot be drawn the command exits 1 (JS-2445 to JS-2447) and leaves no
Markdown and no PNG of an earlier run. Its delay
against VDD runs from the lowest VDD with a value to the top of the grid: each
VDD is read at a reference point inside its own table (the middle of the kit's
index grid where the table holds it, as `joulescale inversion` uses; else the
middle of the band's own axes, whose slews scale with the supply), and the
datasheet names that point per band; a point without a value (`no_switch`, a
failed measurement) is listed with its reason and never filled. A sample is in
`samples/datasheet/`: lpflow_clkinvkapwr_2's only. What does not hold: the
other six lab cells have no datasheet in the repository; `make datasheets
GRID=lab-vt` over the seven cells needs the whole grid (`make grid`, ≈310 min
projected on 8 cores, `lab-grid-wall-time` in reports/unmet.md), which was not
run on this machine.

Reports (each says the command that regenerates it): `reports/inversion.md`, `reports/performance.md`,
`reports/kit-agreement.md`, `reports/direct-agreement.md`, `reports/latch.md`,
`reports/device-parameters.md`, `reports/trip-voltage.md`, `reports/sdf.md`,
`reports/ring-oscillator.md`, `reports/monte-carlo.md`, `reports/extraction.md`,
`reports/vt-model.md`, `reports/vt-model-liberty.md`.

CSV columns: `cell, pin, related_pin, timing_type, timing_sense, when, table,
vdd, temp, process, input_net_transition, total_output_net_capacitance, value,
unit, status, measure, rails, extrapolated` (`rails`: the voltages of rails of
their own, `supply.X = ...` in the corner, e.g. `LOWLVPWR=1.2`; a rail with
several voltages is swept inside the vdd loop; `extrapolated`: `yes` on a row
whose temperature lies outside −40…125 °C, `no` on every other, −40 and 125 °C
included; a reader refuses a flag that contradicts its row's temperature,
JS-815). Beside each CSV, `NAME.cell` records
the cell model it was measured from (pins, pg roles and rails, functions,
arcs, `when` states and the subckt) and, when the CSV holds a point outside
−40…125 °C, an `extrapolated` record naming those temperatures;
`joulescale liberty` reads both and runs no simulation. A corner with several (VDD, T) points gives one Liberty per
point (`FILE__tt_0p60V_n40C.lib`). SI units (s, F, W, J). `table` is `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition`, `rise_capacitance`,
`fall_capacitance` (charge drawn from the input source over its ramp, divided
by VDD) or `leakage_power` (per `when` state, from the supply currents after the
state has settled), or `rise_power`/`fall_power` (internal energy of an output
or input edge, J; docs/liberty.md "Internal power"). `measure` is the deck's vector name (`cell_rise__A__X`),
the same in the deck, the wrdata file and the CSV.

Errors are one line, `JS-<number> <where>: <what>`, with a non-zero exit (2
for the command line, JS-1…99); one number per message, listed in
`docs/messages.md`. Every output is written to a temporary name and renamed;
the output directory is checked before any simulation. Long runs print one
progress line per finished slew row (points done / total, elapsed time) on
stderr; `-q` silences them. A killed run's temporary cache folders are removed
at the next start; a corrupt cache entry is re-run and said so.

## Layout

One direction, lowest first; a test (`IncludeGraph`) fails on an include from
a higher stage: `src/util` · `src/cell` netlist, cell model, function/arcs,
cell-model file · `src/corner` corners, rails, grids, thresholds · `src/sim`
ngspice runner, run cache, wrdata reader · `src/extract` Magic extraction +
Netgen LVS · `src/measure` measured records and
their CSVs · `src/deck` one file per measurement procedure (timing,
capacitance, leakage, constraints) and the session deck that runs them ·
`src/table` NLDM tables, per-arc records over PVT · `src/fit` Eigen fits of
β-ratio modulation for UDVS · `src/liberty` Liberty reader/writer · `src/verilog`, `src/sdf`
Verilog models, SDF (docs/sdf.md) · `src/flow` characterisation flow, kit paths
· `src/device` device and VTC sweeps · `src/verify` kit, direct, ring and SDF
agreement · `src/app` one file per command, help beside the code · `tcl/`
OpenSTA and Yosys scripts · `samples/` two lab-nominal Liberty files and a sample datasheet ·
`corners/` named corners and V/T grids (`*.grid`) · `tests/unit/<stage>/`, `tests/cases/` (inputs we
wrote), `tests/fixtures/` (inputs from elsewhere) · `bench/` · `reports/`
(`reports/unmet.md`: the one list of figures not yet met).

Tests: `make test` runs all (`ctest -L slow` start ngspice, OpenSTA, Yosys or
Icarus and share one run cache, `build/test-cache`); `make test-fast` the rest.
A missing tool or kit is a failure that names it; nothing is skipped.
