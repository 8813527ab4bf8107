# The flow, stage by stage

```
netlist ──► cell model ──► function deck ──► arcs ──► procedures ──► session deck ──► ngspice ──► CSV + .cell ──► tables ──► writers ──► checks
src/cell    src/cell       src/deck/          src/cell   src/deck/       src/deck/        src/sim     src/measure      src/table   src/liberty  src/verify
            CellModel      FunctionDeck       Function   Timing-,        DeckWriter       Ngspice-    Measurement,     CellTables, src/verilog  tcl/
                                              Extractor  Capacitance-,                    Runner,     CellModelFile    PvtTables   src/sdf
                                                         Leakage-,                        RunCache
                                                         Constraint-
                                                         Procedure
corners, rails, grids, thresholds: src/corner (Corner, CharGrid, Thresholds, PvtPoint); orchestration: src/flow (Characteriser, FlowPaths)
```

1. **Netlist** (`NetlistReader`): the `.subckt` of one cell from
   `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`,
   kept verbatim for the decks, and its transistors (W, L in metres; the kit's
   `w=420000u` is 0.42 µm under `.option scale=1e-6`).
2. **Cell model** (`makeCellModel`): pg pins by name (VPWR primary_power, VGND
   primary_ground, VPB nwell, VNB pwell, KAPWR backup_power); signal pins that
   drive a gate are inputs, the rest outputs.
3. **Function deck** (`decks/function.sp`): one transient through every
   ordered pair of input vectors; each output is read at the end of the second.
   `FunctionExtractor` turns the levels into a function, a latch, and arcs.
4. **Measurement procedures** (`src/deck/*Procedure`, one file each, as
   CharLib's `procedures/`): each owns its plan, its deck templates and its
   result columns, and reads its wrdata file back into rows. `TimingProcedure`
   (`timing_transient.sp` and the `meas_*`/`check_*`/`track_*` pieces),
   `CapacitanceProcedure` (`capacitance_transient.sp`), `LeakageProcedure`
   (`leakage_state.sp`, `meas_current.sp`) and `ConstraintProcedure` (the
   latch's bisections, `constraint*.sp`). `DeckWriter` stitches the first
   three into one session deck (`decks/timing.sp`) per cell and corner that
   loops over VDD (and every swept rail of its own, `supply.X = a b`),
   temperature and slew inside ngspice. Per arc a *transient kind*: the input
   levels before and after each edge, the output levels expected, and the
   measurements (`cell_rise__A__X`...). A combinational arc has one kind per
   input edge (related pin 0→1, and 1→0, the side inputs at their
   sensitising levels), each starting from the DC state before its edge
   (docs/liberty.md, "State before an edge"); the latch's SLEEP_B→Q arc uses
   three edges in one transient (close the latch, move D, open it).
5. **ngspice** (`NgspiceRunner`): `ngspice -b deck.sp -o ngspice.log` in its
   own folder with a `.spiceinit` from `decks/spiceinit` (`set num_threads=1`:
   parallel sessions run ~10× slower without it). A deck ngspice rejects, or
   one that stops before its end marker, is an error.
6. **Measurements** (`WrdataTable`, `MeasurementSet`, `CellModelFile`): the
   wrdata columns become CSV rows with a status per point, written beside the
   cell model they were measured from (`NAME.cell`); every writer works from
   these two files alone. A timing point's status: `ok`; `no_switch` (the
   output has not settled after its window grew ×4 `window_tries` times);
   `meas_failed`; `step_budget` (the transient would take more than the
   corner's `transient_steps` time steps, default 1e6, a count: a grown window
   at an edge-refined step once took 9e6 steps and 16.5 GB for the latch at
   0.35 V, −30 °C). None of them is ever a value.
7. **Tables** (`TableAssembler`, `PvtTables`): NLDM tables per PVT point, and
   per arc a record across the points (for the V/T fits and the inversion search).

Run control is `make`: one `joulescale characterise` per cell and corner,
`make -j` in parallel.  A heavy cell's session is split by slew rows
(`mk/parts.mk`, `PARTS_<cell>`): `characterise --part K/N` runs rows K, K+N, ...
in a session of its own (each row starts its window afresh, so the numbers are
the whole session's; leakage only in the part holding the slowest row), and
`joulescale join` makes the cell's CSV of the N parts.  All share make's
jobserver; `make lib` starts the heaviest first.

Study copies: `characterise --netlist FILE` measures another netlist holding
the subckt (the level shifter of `mk/family.mk`), `characterise --decks DIR`
reads every deck template from DIR (a copy of `decks/` with a template changed,
`scripts/deck_accuracy_sample.sh`) instead of `decks/`.  The run cache keys on
the deck text, so neither mixes with the kit's runs.  Without `--decks` the
binary reads the `decks/` of the source tree it was built from
(`util/SourceTree.h`).

Planted faults (`tests/unit/faults`, `reports/planted-faults.md`) are patch
files in `tests/cases/faults/`, never a switch of the product: a source patch
(deck template, Liberty writer) is applied to a copy of the source tree, which
the test builds (`joulescale` only, through ccache) and whose binary reads its
own decks; a netlist patch is applied to a copy of the kit's netlist file,
given to `--netlist`.


## Extracted netlists (`netlist = extracted`, `NETLIST=extracted`)

A corner with `netlist = extracted` (or `make ... NETLIST=extracted`, which
writes such corners under `results/extracted/corners/`) runs the same flow on
the cell's layout: `LayoutExtractor` (src/extract) runs Magic in batch mode on
the kit's `.mag` where it lies (`tcl/extract_cell.tcl`, `ext2spice cthresh 0`,
`scale off`: devices with ad/as/pd/ps and every parasitic capacitance, no
resistances; reports/extraction.md says why), Netgen LVS with the kit's
`sky130A_setup.tcl` against the kit's SPICE subckt, and writes the subckt with
the kit's pin order and its parasitics in a canonical order (Magic's own order
changes from run to run, and the cache keys on the deck text). A mismatch is
`JS-2105` and nothing is simulated. Functions and arcs come from the plain
netlist (LVS has shown it is the same circuit); the timing decks simulate the
extracted subckt. `joulescale extract --cell C --out DIR` does the extraction
alone.

## Model library (`models = continuous | discrete`, `MODELS=discrete`)

A corner's decks load `.lib <library> <process>`. `models = continuous` (the
default) is the kit's `libs.tech/combined/sky130.lib.spice`; `models = discrete`
is `libs.tech/ngspice/sky130.lib.spice`, the foundry's binned per-corner models,
whose ff/ss spread is the one the kit's ff/ss tables show (reports/extraction.md,
`scripts/model_sections.sh`). `make ... MODELS=discrete` writes such corners
under `results/discrete/corners/` (with `NETLIST=extracted`:
`results/discrete/extracted/`). The run cache keys on the library folder used.

`make -j` in parallel.

## The V/T grid (issue 12)

`corners/*.grid` (`VtGrid`, src/corner): shared corner keys and `[band NAME]`
sections; each band is parsed as a corner (the grid file's line numbers kept in
messages) and carries the grid's name, so its points (`Corner::points()`) are
the grid's points, `<grid>__<tag>`. `joulescale grid --plan DIR` writes
`DIR/corners/<band>.corner`, `DIR/points/<tag>.corner` and `DIR/plan.mk`;
`mk/grid.mk` runs one `characterise` per cell and band (exit 3, failed points,
keeps the CSV), `liberty --point TAG` per cell and point, and `merge` per point
into `DIR/lib/<tag>.lib`. `verify/InversionSearch` finds inversion voltages from
those libraries (`StaDelay`, report_dcalc) and from `DirectDeck` one-point runs
(each bisection step is a corner of one VDD and one temperature: the direct
reference never sees a loop). A direct deck loads only the model cards of its
cell's devices (`verify/DirectModelCards`, the reference's own code: the
section's parameters and the files that define them, the latch's discrete
`special_nfet_01v8` by its own file family): `.lib … tt` spent 6–7 s of every
one-point run loading the whole kit, the cards 0.2 s, with the same currents and
edges (`DirectModelCardsRun`); the characterisation decks, one session per
corner, keep the whole section. `joulescale grid-direct` runs `DirectAgreement`
at seeded (VDD, T) pairs of the whole grid, one split point at a time.
`joulescale datasheet` turns the grid's CSVs into plot CSVs and Markdown;
`scripts/plot.py --datasheet DIR` draws them and lists the inversion markers it
drew (`inversion_markers.csv`); the Markdown, which links the PNGs, is written
only after they are drawn.
