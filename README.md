# joulescale-datasheets

```sh
make setup lab     # install what is missing, build, characterise the 7 lab cells at lab-nominal
make test          # build and run every test (what CI runs: bash .ci/run)
```

A C++17 standard-cell characteriser for sky130: from the transistor netlists of
the `sky130_fd_sc_hd` lpflow cells it runs ngspice over supply voltage,
temperature, input slew and load, and writes measured NLDM data (CSV, one row
per point with its status) for the Liberty, Verilog and SDF writers.

## What it needs

- Debian packages (installed by `make setup`, i.e. `scripts/setup.sh`): `cmake`,
  `g++`, `libeigen3-dev`, `libgtest-dev`, `tcl`; matplotlib from PyPI
  (`scripts/requirements.txt`) for the one plot script, `scripts/plot.py`,
  which reads only the tool's CSVs.
- On the machine already (checked by `make setup`): ngspice 45, OpenSTA (`sta`),
  Yosys, Icarus Verilog, and the sky130A kit under `$PDK_ROOT` (default
  `/opt/pdk`). Kit files are read where they lie; none is copied here.

## The flow

```
kit SPICE netlist ─► cell model ─► function deck ─► arcs ─► timing deck ─► ngspice ─► CSV ─► tables/fits ─► Liberty, specify, SDF ─► checks
 (sky130_fd_sc_hd    pins, FETs,   every ordered    related_pin,  one per cell   one session,   one row       (writers)               OpenSTA, Yosys,
  .spice)            pg roles      pair of vectors  sense, when,  and corner     cached by hash  per point                            Icarus, ngspice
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
  vectors and written with `wrdata`.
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

## Commands

```sh
make lab                             # lab-nominal: CSVs, Liberty per cell, merged library, OpenSTA + Yosys read-back
make csv CORNER=hot-sign-off         # the CSVs of any corner in corners/ (one ngspice per cell, make -j)
make lib CORNER=tt_100C_1v80         # ...and its Liberty (the latch also gets setup/hold/min_pulse_width)
make device trip                     # device parameters and V_M beside document 1's Eq. 4/9/10
make validate                        # kit agreement at the 16 kit corners + direct one-point runs
make bench                           # reports/performance.md figures
make monte-carlo                     # kit mismatch/global samples: sigma(V_M) vs Eq. 7b, spread table, POCV Liberty (docs/monte-carlo.md)

build/joulescale characterise --cell lpflow_clkinvkapwr_2 --corner corners/lab-nominal.corner --out results/lab-nominal
build/joulescale constraints  --cell lpflow_inputisolatch_1 --corner corners/lab-nominal.corner --out results/lab-nominal
build/joulescale liberty --cell nand2_1 --corner corners/lab-nominal.corner --csv results/lab-nominal/sky130_fd_sc_hd__nand2_1.csv --out nand2_1.lib
build/joulescale arcs --cell lpflow_inputisolatch_1
build/joulescale --help              # every command: merge, device, trip, kit-compare, direct
```

Named corners live in `corners/` (`lab-nominal`, `cold-near-threshold`,
`hot-sign-off` and the kit's 16 PVT points such as `tt_025C_1v80`); a corner
outside −40…125 °C is marked EXTRAPOLATED in every output that uses it.
`lab-nominal` and `tt_100C_1v80` split each interval of the kit's 7×7 index
grid in two (`slew_refine = 2`, `load_refine = 2`, 13×13 tables): on 7×7,
OpenSTA's interpolation was up to 7.6 % off direct SPICE runs at slow input,
light load (docs/liberty.md).

Reports (each says the command that regenerates it): `reports/performance.md`,
`reports/kit-agreement.md`, `reports/direct-agreement.md`, `reports/latch.md`,
`reports/device-parameters.md`, `reports/trip-voltage.md`, `reports/monte-carlo.md`.

CSV columns: `cell, pin, related_pin, timing_type, timing_sense, when, table,
vdd, temp, process, input_net_transition, total_output_net_capacitance, value,
unit, status, measure`. SI units (s, F, W). `table` is `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition`, `rise_capacitance`,
`fall_capacitance` (charge drawn from the input source over its ramp, divided
by VDD) or `leakage_power` (per `when` state, from the supply currents after the
state has settled). `measure` is the deck's vector name (`cell_rise__A__X`),
the same in the deck, the wrdata file and the CSV.

Errors are one line, `JS-<number> <where>: <what>`, with a non-zero exit; every
output is written to a temporary name and renamed.

## Layout

`decks/` templates · `src/cell` netlist, cell model, function/arcs ·
`src/deck` corners, deck writers · `src/sim` ngspice runner, run cache ·
`src/measure` wrdata reader, CSV · `src/table` NLDM tables · `src/fit` Eigen
fits of document 1 · `src/device` device and VTC sweeps · `src/liberty` Liberty
reader/writer · `src/verify` kit and direct agreement · `src/app` commands ·
`tcl/` OpenSTA and Yosys scripts · `samples/` two lab-nominal Liberty files · `corners/` named corners · `tests/unit/<stage>/`,
`tests/cases/` (inputs we wrote), `tests/fixtures/` (inputs from elsewhere) ·
`bench/` · `reports/`.
