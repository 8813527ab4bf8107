# Layout-extracted netlists (issue 17)

How `netlist = extracted` gets its netlists, what LVS checks, why there are no
resistances in them, and where the 10 % bar is met. The kit-agreement rows
themselves are the "Extracted netlists" section of
[kit-agreement.md](kit-agreement.md) (`make kit-agreement NETLIST=extracted`).

## What runs

Per cell and run (`src/extract/LayoutExtractor.cpp`, `tcl/extract_cell.tcl`):

1. Magic 8.3.629, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`,
   loads `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag` where it lies (`extract path` keeps the
   `.ext` files in the run folder), `extract all`, then two `ext2spice` runs
   (`lvs`, `format ngspice`, `scale off`): devices only for LVS, and with `cthresh 0` every
   coupling and ground capacitance for simulation. Devices carry ad/as/pd/ps (um, um^2; the
   decks' `.option scale=1e-6` makes them SI), which the plain netlist lacks.
2. Netgen 1.5.321, `netgen -batch lvs "<cell>.lvs.spice <cell>" "<kit spice> <cell>"
   $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out`. Anything but
   `Final result: Circuits match uniquely.` without `Property errors` (w, l) is `JS-2105` and
   nothing is simulated. All 7 lab cells match. A planted mismatch (one pull-down's source
   moved to VPWR in the reference) is refused (tests/unit/extract).
3. The simulation netlist's transistors must equal the LVS netlist's (`JS-2107`); its pins
   are put in the kit subckt's order (`JS-2106` if the sets differ) and its C (and R) cards
   sorted: Magic writes them in hash-table order, which changed between two runs of the same
   cell and would have defeated the run cache, which keys on the deck text.

Magic and Netgen take about 0.6 s each per cell, so each `characterise` run extracts
afresh into its own folder under the cache (`make -j` runs one cell at several corners at
once) and removes it once read. `joulescale extract --cell C --out DIR` keeps everything.

**Functions and arcs come from the plain netlist.** The function deck changes inputs
simultaneously; on the extracted latch the slower enable path lets D win the race when
SLEEP_B falls as D rises (pair D=0,SLEEP_B=1 -> D=1,SLEEP_B=0, read as 1.8 V), and the
power-up state before the latch first opens came out 1 instead of 0, so the latch was not
recognised (`JS-123`). LVS has shown the layout is the plain netlist's circuit, so the
cell model is taken from it and only the timing decks simulate the extracted subckt.

Cost: `make kit-csvs NETLIST=extracted JOBS=4` over the 16 kit corners and 7 cells took
40.5 min of wall time from a cold cache on the shared 8-core machine (112 ngspice sessions,
100 min CPU); with the cache warm, `make kit-agreement NETLIST=extracted` takes 1.2 min
(112 extractions + LVS, every deck served by the cache). The histogram beside the plain one
reads the plain run's `results/validate/kit-errors.csv` (`make kit-agreement` first).
The 16-corner figures were measured before the slew-row parts (issue 18) were merged; on the
merged tree, `make kit-agreement NETLIST=extracted` ran the five parted cells on the plain
corner file and `joulescale join` refused an extracted cell's parts (each named its removed
run folder as the cell model's source, JS-2312); both are fixed (mk/parts.mk reads the
generated corner, the cell model names the layout), and the four-corner run below went
through them.

## Resistance: extresist works, and is not used

`ext2sim` + `extresist tolerance 10` + `extresist all` + `ext2spice extresist on` runs on
all 7 cells and the result passes LVS (resistor subnodes `net.tN`/`net.nN`; Magic also
drops the `#` of generated net names there, which the device check allows for). Counts:

| cell | transistors | C only: capacitances | with R: capacitances | resistances |
|---|---:|---:|---:|---:|
| lpflow_inputiso0p_1 | 8 | 37 | 71 | 61 |
| lpflow_inputiso1n_1 | 8 | 41 | 67 | 52 |
| lpflow_isobufsrc_4 | 18 | 33 | 150 | 153 |
| lpflow_clkbufkapwr_8 | 20 | 28 | 172 | 190 |
| lpflow_clkinvkapwr_2 | 5 | 21 | 58 | 48 |
| lpflow_inputisolatch_1 | 16 | 66 | 124 | 120 |
| nand2_1 | 4 | 24 | 40 | 22 |

Measured at tt_025C_1v80 on the 7 cells (median |error| over all points of the cell's
delay or transition tables; the kit's tables are the reference):

| cell | delay: C only | delay: C + R | transition: C only | transition: C + R |
|---|---:|---:|---:|---:|
| lpflow_clkbufkapwr_8 | 4.5 % | 2.9 % | 8.6 % | 7.6 % |
| lpflow_clkinvkapwr_2 | 5.7 % | 10.6 % | 3.5 % | 12.4 % |
| lpflow_inputiso0p_1 | 4.9 % | 6.0 % | 5.6 % | 13.1 % |
| lpflow_inputiso1n_1 | 10.2 % | 9.8 % | 15.7 % | 20.1 % |
| lpflow_isobufsrc_4 | 7.6 % | 6.5 % | 6.3 % | 12.5 % |
| nand2_1 | 10.7 % | 19.9 % | 8.7 % | 20.7 % |
| **all 6** | **6.8 %** | **9.4 %** | 7.5 % | 15.3 % |

This comparison was run on the 6 combinational cells (the latch joined once its cell model
came from the plain netlist; with it, C only gives 6.1 % at this corner, the section in
kit-agreement.md).

With the resistances our delays and transitions move above the kit's on the small cells, most
on the rising edges (gate poly
and the contact/diffusion resistances at the device terminals come out at 150-250 ohm
per terminal), and ngspice takes about 1.9 times as long (sum over the 6 cells: 696 s against 375 s of ngspice time, the same
loaded machine). The kit's tables agree
better with capacitance-only extraction, so `netlist = extracted` uses that;
`netlist = extracted-rc` (and `joulescale extract --resistance on`) keeps the
resistances for anyone who wants them. Regenerate the comparison with

```sh
C6="lpflow_inputiso0p_1 lpflow_inputiso1n_1 lpflow_isobufsrc_4 lpflow_clkbufkapwr_8 lpflow_clkinvkapwr_2 nand2_1"
for n in extracted extracted-rc; do
  make csv CORNER=tt_025C_1v80 NETLIST=$n CELLS="$C6" JOBS=4 CACHE=cache
  build/joulescale kit-compare --results results/$n --out results/$n/tt --section extracted \
      --corners tt_025C_1v80 --cells "$C6"
done
```

(per point in `results/<n>/tt/kit-errors.csv`; the medians above are over each cell's
`cell_rise`+`cell_fall` and `rise_transition`+`fall_transition` points).

## Where the 10 % bar is met

`make kit-agreement NETLIST=extracted` loads the kit's discrete foundry models
(`libs.tech/ngspice/sky130.lib.spice`; `MODELS=discrete` is the default for extracted
netlists since the measurement in the next section). Measured over the 16 kit corners and
7 cells (`make kit-csvs NETLIST=extracted MODELS=discrete JOBS=6` on the kit's 7×7 points,
then `joulescale kit-compare --section extracted`, 2026-12-16, deck with each edge from its
DC state); the continuous-library columns are the earlier run of the same netlists:

| corner | continuous: median abs delay err | continuous: signed | discrete: median abs | discrete: signed |
|---|---:|---:|---:|---:|
| ff_100C_1v65 | 18.1 % | +18.1 % | 7.4 % | -5.0 % |
| ff_100C_1v95 | 15.7 % | +15.3 % | 8.2 % | -6.4 % |
| ff_n40C_1v56 | 18.5 % | +18.5 % | 8.2 % | -2.5 % |
| ff_n40C_1v65 | 17.9 % | +17.9 % | 8.2 % | -3.3 % |
| ff_n40C_1v76 | 17.1 % | +17.1 % | 7.4 % | -4.2 % |
| ff_n40C_1v95 | 14.9 % | +14.9 % | 7.6 % | -5.5 % |
| ss_100C_1v40 | 15.1 % | -13.9 % | 8.1 % | +0.5 % |
| ss_100C_1v60 | 14.3 % | -13.4 % | 7.6 % | -0.9 % |
| ss_n40C_1v28 | 15.2 % | -7.6 % | **10.8 %** | +7.6 % |
| ss_n40C_1v35 | 14.3 % | -9.6 % | 9.0 % | +4.0 % |
| ss_n40C_1v40 | 13.6 % | -10.2 % | 8.3 % | +3.0 % |
| ss_n40C_1v44 | 12.2 % | -10.4 % | 8.1 % | +2.9 % |
| ss_n40C_1v60 | 11.0 % | -10.2 % | 7.9 % | +0.6 % |
| ss_n40C_1v76 | 8.9 % | -8.7 % | 6.7 % | -0.3 % |
| tt_025C_1v80 | 6.1 % | +3.8 % | 7.2 % | -3.5 % |
| tt_100C_1v80 | 5.7 % | +2.5 % | 6.9 % | -4.1 % |
| **all** | **13.0 %** | +3.3 % | **7.8 %** | -1.6 % |

With the discrete models the bar is met overall (7.8 %) and at 15 of the 16 points; the
ff/ss spread of the signed error shrinks from 26 points (-13.9 … +18.5 %) to 14 (-6.4 …
+7.6 %). The one point left is ss_n40C_1v28 (10.8 %; left out of the extracted libraries,
`liberty ss_n40C_1v28@extracted` in reports/unmet.md's Left out table): the coldest, lowest
supply, where ours is slower on the rising outputs, which hvt PMOS pull-ups drive near their
threshold (per arc, median signed: inputiso1n_1 SLEEP_B→X +45.6 %, A→X +31.2 %, nand2_1
+37–39 %, inputiso0p_1 +19–22 %; the falling outputs -9 … +15 %), and where the same
netlists with the continuous library were 15.2 %. Resistances (extresist, below) would slow
these edges further. Cost: the 16 corners' 384 sessions with the discrete library took
≈ 52 min on 6 cores of this machine, 11 890 s of ngspice CPU (the discrete library costs ≈ 3× the continuous one's
ngspice time).

## The ff/ss offset is the model library (measured)

Every corner loads `.lib <library> <process>` with the corner's own section (the decks'
first card; `process = ff` at the ff points, `ss` at the ss points), by default from
`libs.tech/combined/sky130.lib.spice`: the *continuous* models, one model per device whose
ff/ss sections shift a few parameters (`continuous/parameters_fet_<section>.spice`; the hvt
PMOS and the 1.8 V NMOS shift together, `MC_MM_SWITCH=0`, no mismatch). The kit ships a
second library, `libs.tech/ngspice/sky130.lib.spice`: the *discrete* (binned) foundry models
with one model file per device and corner (`corners/ff.spice` includes
`sky130_fd_pr__nfet_01v8__ff.pm3.spice`, `sky130_fd_pr__pfet_01v8_hvt__ff.pm3.spice`, ...).
The kit's Liberty headers do not say which was used (all 16 give `nom_process : 1`,
`operating_conditions` process 1, the same 20/80 % slew and 50 % delay thresholds,
`slew_derate_from_library : 1`, ns and pF; the provenance of the tables is not published,
<https://github.com/fossi-foundation/ciel/issues/127>). Thresholds and units therefore do
not differ between the kit's tt and ff/ss tables.

The corner key `models = discrete` (`MODELS=discrete` in make; default `continuous`) loads
the discrete library in the same section. lpflow_clkinvkapwr_2 from its extracted netlist,
each library in each kit point's own section, and the continuous library's mixed sections
(`bash scripts/model_sections.sh`; median over the cell's 98 delay points; signed / absolute):

| kit point | continuous, own section | discrete, own section | continuous, sf | continuous, fs |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | -2.5 % / 5.7 % | -7.2 % / 8.3 % | | |
| ff_n40C_1v56 | +9.5 % / 9.5 % | -5.9 % / 8.5 % | +24.4 % / 44.4 % | +31.1 % / 31.1 % |
| ff_100C_1v95 | +5.6 % / 17.0 % | -10.5 % / 11.0 % | | |
| ss_100C_1v60 | -11.0 % / 13.5 % | -3.8 % / 7.5 % | -28.4 % / 39.9 % | -24.5 % / 26.1 % |
| ss_n40C_1v44 | -7.7 % / 11.1 % | +0.2 % / 8.2 % | | |

With the continuous library the signed error runs from -11.0 % (ss) to +9.5 % (ff), 20.5
points; with the discrete one from -10.5 % (ff) to +0.2 % (ss), 10.7 points: a residual in
the same direction, half as large. The mixed sections are far off (the kit's ff/ss are not sf/fs).
The same with all 7 cells at four kit points (`make kit-csvs NETLIST=extracted
MODELS=discrete KIT_CORNERS="ff_100C_1v65 ff_n40C_1v56 ss_100C_1v60 tt_025C_1v80" JOBS=3`,
then `build/joulescale kit-compare --results results/discrete/extracted --out
results/discrete/extracted/validate --report results/discrete/extracted/kit-4.md --section
extracted --limit 0.10 --corners "<the 4>" --cells "<the 7>"`):

| corner | continuous (kit-agreement.md): median abs / signed | discrete: median abs / signed |
|---|---:|---:|
| ff_100C_1v65 | 18.1 % / +18.1 % | 7.5 % / -5.2 % |
| ff_n40C_1v56 | 18.5 % / +18.5 % | 8.4 % / -2.8 % |
| ss_100C_1v60 | 14.3 % / -13.4 % | 7.7 % / -1.1 % |
| tt_025C_1v80 | 6.1 % / +3.8 % | 7.3 % / -3.7 % |
| **the four** | | **7.6 %** / -3.1 % (median abs transition 8.1 %) |

So the ff/ss offset is mostly the model library: the kit's ff/ss tables follow the
discrete foundry corner models, whose ff and ss lie further from tt than the continuous
library's ff/ss sections do, and with them the two worst corners of the extracted comparison
(ff_n40C_1v56, ff_100C_1v65) meet the 10 % bar. `ExtractedKitAgreement.ClkinvkapwrAtFfDiscrete`
(tests/unit/extract/DiscreteModelsTest.cpp) holds lpflow_clkinvkapwr_2 at ff_n40C_1v56 to it in CI. It is not the netlist, nor
the sections (sf/fs), nor the thresholds or units; the half that remains with the discrete
library is not explained here (extresist at ff/ss was not measured). The other 12 kit points were measured since, with all 7 cells (the table in the previous
section), and the discrete library became the default for extracted netlists.

## What the extracted junction areas change: leakage

The plain netlist has no ad/as/pd/ps, so BSIM4 gives every drain and source the same fixed
junction saturation current (1e-14 A; reports/device-parameters.md, reports/trip-voltage.md).
The extracted devices carry their real areas and perimeters. Measured on the
`leakage_power` rows of the same CSVs (plain: `make kit-agreement`, extracted: `make
kit-agreement NETLIST=extracted`; per cell the median over its `when` states of plain and
extracted, and the median over states of extracted / plain):

| corner | cell | plain (W) | extracted (W) | extracted / plain |
|---|---|---:|---:|---:|
| ss_n40C_1v28 | lpflow_clkbufkapwr_8 | 2.09e-13 | 8.08e-14 | 0.37 |
| ss_n40C_1v28 | lpflow_clkinvkapwr_2 | 5.56e-14 | 2.36e-14 | 0.33 |
| ss_n40C_1v28 | lpflow_inputiso0p_1 | 8.75e-14 | 4.90e-14 | 0.56 |
| ss_n40C_1v28 | lpflow_inputiso1n_1 | 8.82e-14 | 3.71e-14 | 0.49 |
| ss_n40C_1v28 | lpflow_inputisolatch_1 | 2.02e-12 | 1.12e-11 | 0.91 |
| ss_n40C_1v28 | lpflow_isobufsrc_4 | 1.34e-13 | 4.51e-14 | 0.34 |
| ss_n40C_1v28 | nand2_1 | 2.85e-14 | 2.93e-15 | 0.12 |
| ss_100C_1v40 | lpflow_clkinvkapwr_2 | 1.05e-12 | 3.15e-12 | 3.8 |
| ss_100C_1v40 | nand2_1 | 1.89e-12 | 3.98e-12 | 1.9 |

At the cold, low-VDD point the plain netlist's fixed junction current is most of the cell's
leakage; with the real (smaller) junctions the extracted cells leak 0.12 to 0.56 times as
much (the latch, whose leakage is dominated by its internal states, 0.91). Hot, the
area-scaled junction current exceeds the fixed one (ss_100C_1v40: 1.8 to 6.5 times over the
7 cells). At tt_025C_1v80 and ff_100C_1v95, where the channels dominate, the two agree
within 16 % (latch at tt: 1.44). What the extracted junctions change at cold, low VDD
in V_M and in each device's off-state current is the `junction` section of
[trip-voltage.md](trip-voltage.md) and of [device-parameters.md](device-parameters.md)
(`make junction`): for lpflow_clkinvkapwr_2 at -40 C the extracted drain junctions carry
about 0.03 times the kit netlist's fixed drain current, and V_M at 0.3 V moves from 197.8
to 90.2 mV (0.4 V: -57.1 mV; 0.6 V and above: within 2.2 mV); at 25 C it moves by at most
3.1 mV.
