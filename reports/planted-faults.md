# Planted faults through the product path (issue 11, item 5; issues 46, 58)

Each fault is a patch file in `tests/cases/faults/`. Its first lines say that it
is a deliberate test bug and what it breaks. The test applies it to a copy:

- Deck templates and the Liberty writer: a copy of the source tree (the files
  git lists: tracked and not ignored), patched with `patch -p1 --fuzz=0` and
  built (`joulescale` only). The copy's binary reads the `decks/` of the tree it
  was built from (`util/SourceTree.h`), so it runs the patched decks with no
  switch. Writer faults characterise with the copy's binary too (its decks
  are this tree's, so the runs come from the run cache).
- Netlist: a copy of the kit's `sky130_fd_sc_hd.spice`, patched, given to
  `joulescale characterise --netlist FILE` (a study option of the product, also
  used for the level shifter in `mk/family.mk`).

The product has no option, environment variable or virtual hook for a fault:
`characterise --decks` stays only as the deck-accuracy study's option
(`scripts/deck_accuracy_sample.sh`), `kit-compare --fault-*` and `JS_DECK_DIR`
are gone, and `LibertyWriter` has no virtual method.

The run is characterise → liberty (that binary) → validation. The validation
is DirectAgreement in the test process: OpenSTA on that Liberty against
one-point ngspice runs of the kit's own netlist with this tree's `decks/`, so
the reference never shares the fault. The named arc must fail by a value
past max(5 %, 2 ps) of the direct run (the bound of every direct check since
issue 47; the figures below were measured when the bound was 5 % alone, and
`.ci/run` runs the same tests under the new bound), with every CSV row `ok`, no failed direct run and no
point off the table's axes. Every other arc must pass (one exception below).
The clean run on the same path (this build's binary, the kit's netlist) must
pass first. A patch that does not apply, a copy that does not build or a
missing tool fails the test.

The validation points are on the run's own index grid: per input edge, the
two fastest slews at the heaviest load and the second-slowest slew at the
middle load. On the grid, OpenSTA reads table values, so the interpolation
error of a 7×7 grid can neither hide a fault nor fail the clean baseline. The
tests also assert that a fault in the table values is not "interpolation
only".

Corners: `hot-7x7` is ss, 1.60 V, 100 °C on the kit's own 7×7 grid
(`tests/cases/faults/hot-7x7.corner`); `lab-nominal` is 13×13
(`corners/lab-nominal.corner`).

## Figures (worst signed error over the points of each arc, OpenSTA vs direct)

| fault (patch) | planted in | cell | corner | caught on | other arc |
|---|---|---|---|---|---|
| none (clean baseline) | — | clkinvkapwr_2 | hot-7x7 | `A ^ -> Y` delay −0.04 %, `A v -> Y` delay −0.10 % | — |
| none (clean baseline) | — | clkinvkapwr_2 | lab-nominal | `A ^ -> Y` −0.05 %, `A v -> Y` −0.06 % | — |
| none (clean baseline) | — | clkbufkapwr_8 | hot-7x7 | `A ^ -> X` −0.05 %, `A v -> X` −0.03 % | — |
| `set temp` left out of the loop (`temperature-never-set`) | `decks/timing.sp` | clkinvkapwr_2 | hot-7x7 | `A ^ -> Y` delay −8.45 %, `A v -> Y` delay +33.9 % | (both arcs named) |
| output PMOS X7–X9, X12–X16 twice as long (`clkbufkapwr_8-output-pmos-length-doubled`) | kit netlist | clkbufkapwr_8 | hot-7x7 | `A ^ -> X` delay +112 %, transition +101 % | `A v -> X` delay +13.8 %, transition −7.2 %: **fails too** (below) |
| rise and fall tables swapped (`writer-rise-fall-swapped`) | `LibertyWriter::writeTable` | clkinvkapwr_2 | hot-7x7 | `A ^ -> Y` −20.5 %, `A v -> Y` +25.8 % | (both arcs named) |
| the same | | | lab-nominal | `A ^ -> Y` +59.6 %, `A v -> Y` −37.3 % | |
| time values 1000× (`writer-time-unit-off-by-1000`) | `LibertyWriter::writeTable` | clkinvkapwr_2 | hot-7x7, lab-nominal | both arcs +99 900 % (delay and transition) | (both arcs named) |
| timing_sense inverted (`writer-timing-sense-inverted`) | `LibertyWriter::writeTiming` | clkinvkapwr_2 | hot-7x7 | `A ^ -> Y` −20.5 %, `A v -> Y` +25.8 % | (both arcs named) |
| the same | | | lab-nominal | `A ^ -> Y` +59.6 %, `A v -> Y` −37.3 % | |
| one NMOS (X3 of two) twice as long (`clkinvkapwr_2-one-nmos-length-doubled`) | kit netlist | clkinvkapwr_2 | hot-7x7 | `A ^ -> Y` delay +11.9 %, transition +13.5 % | `A v -> Y` +0.74 %: passes |
| the same | | | lab-nominal | `A ^ -> Y` +12.6 %, transition +13.9 % | `A v -> Y` +0.92 %: passes |
| output transition 10–90 % where the header says 20–80 % (`transition-thresholds-widened`) | `decks/timing_transient.sp` | clkinvkapwr_2 | hot-7x7 | transition +46.0 % and +49.7 %, delays −0.04 % and −0.09 % | (both arcs named) |

- Figure `planted-fault-clkbufkapwr-8-other-arcs-failing`: 1 arcs (target <= 0 arcs)

(The issue asks that every arc but the named one keep passing under each
fault; under the clkbufkapwr_8 fault the fall arc does not, for the reason
given below. Made by `ctest -R PlantedFault.ClkbufOutputPmosLengthDoubledAtHot7x7`.)

**Wrong timing sense, judged by a value.** With the sense inverted, OpenSTA
times each input edge of the inverter with the other output edge's tables.
DirectAgreement now judges what OpenSTA gives for that input edge against
the transistors' delay for the same input edge (an `edge_mismatch` point
carries its value error, counted in the arc's worst errors); the figures are
those of the swap, as they must be. The test asserts the value, not the
mismatch count.

**lpflow_clkbufkapwr_8: the rise arc, and why the fall arc fails too.** X = A;
the output PMOS (gate `a_110_47#`, between KAPWR and X) pull X up after A
rises, so the rise arc is `A ^ -> X` (issue 46 names it `A v -> X`, the arc in
which X falls). Twice the length is also twice the gate area of those 8 PMOS,
which the first stage (X1, X3) charges when A falls: the fall arc slows by
13.8 %, outside the tolerance. No choice of validation points or tolerance is
made to hide it. The test asserts that the rise arc is caught by value, that
the fall arc moves by value only (no failed run, no point off the axes), and
that the rise arc moves more than twice as far.

The unit fault is on the time values. The former load-index fault (fF under
the pF header) is not kept: it moved the load axis past every validation load,
so most points were refused as off the axes rather than caught by value.

Command (prints the figures above):
`cd build && ctest -R PlantedFault -V | grep -A3 'validation of'`

## Power read back (issue 58)

Two faults in the reading of the characterisation's power results, each a
source patch built into a copy as above; the copy characterises with this
tree's decks (from the run cache) and writes the Liberty. The validation is
`verify/PowerPlayback` in the test process: every power value of that
Liberty at lab-nominal against a transistor-level run of its own (output
edges at 0.2 ns / 20 fF, input-pin groups at 0.01, 0.2 and 1.5 ns, every
leakage state; docs/liberty.md, "Checks"), bound 5 %. The runs depend on the
cell and the state only, so the clean and the faulty Liberty share them.

| fault (patch) | planted in | cell | caught on | untouched, passing |
|---|---|---|---|---|
| none (clean baseline) | — | nand2_1 | input pins 0.756 %, output edges 0.558 %, leakage 0.124 % | — |
| none (clean baseline) | — | clkinvkapwr_2 | output edges 0.0327 %, leakage 0.0361 % | — |
| every input-pin energy doubled (`input-power-doubled`) | `PowerProcedure::read` | nand2_1 | all 12 input-pin values (A in `!B`, B in `!A`, rise and fall, three slews): Liberty/direct 1.993–2.015, |error| 99.3–101.5 % | output edges 0.558 %, leakage 0.124 % |
| each leakage under the next state's `when` (`leakage-states-shifted`) | `LeakageProcedure::read` | clkinvkapwr_2 | `!A` +5 306 % (holds A's 8.18 pW), `A` −98.2 % | output edges 0.0327 % |

Made by `ctest -R 'PlantedFault.(InputPowerDoubled|LeakageStatesShifted)' -V`
(the gate lines it prints per Liberty). Cost, measured on the shared machine
pinned to 2 cores (`taskset -c 6,7`) with the lab-nominal characterisations
in the run cache and none of the playback runs: the two tests and the four
other new power tests together 104 s wall (143 s user CPU); each copy built
in 4 s (ccache).

## Cost

Measured on the shared machine (8 cores, load average about 10 from other
sessions' ngspice), pinned to 2 cores (`taskset -c 6,7`, `nice -n 19`). The
build compiled through ccache, so its objects were in the cache, as in CI
after `make build`; the run cache was cold:
`JS_TEST_CACHE=<empty> ctest -R 'PlantedFault|DecksOption' -j 2 --timeout 3000`.
Two runs: **215 s** wall (344 s user CPU, 38 s system) and **271 s** wall
(330 s user, 37 s system; the clkbufkapwr_8 test came last and ran alone).
The planted-fault tests before issue 46 took 500 s the same way.

Building a patched copy (configure + `joulescale -j 2`), from the tests' own
line: 9–16 s each over the two runs. ccache found 125 of the 127 objects (it
compiles the patched file and `SourceTree.cpp`), both with this worktree's
layout (build folder outside the tree) and with CI's (`build/` inside a
tree; checked on a scratch copy of the tree: 15 s, 125 of 127 hits). Without
ccache a copy compiles all 127 objects: `make joulescale -j2` took 296 s
(553 s user CPU).

| test (second run: cold run cache, 2 jobs) | s |
|---|---|
| TemperatureNeverSetAtHot7x7 | 55 |
| TransitionThresholdsWidenedAtHot7x7 | 28 |
| ClkbufOutputPmosLengthDoubledAtHot7x7 | 151 |
| OneNmosLengthDoubledAtHot7x7 | 21 |
| OneNmosLengthDoubledAtLabNominal | 85 |
| WriterRiseFallSwapped | 18 |
| WriterTimeUnitOffBy1000 | 16 |
| WriterTimingSenseInverted | 17 |

The first test at each corner pays for the clean characterisation and the
direct runs; the others find them in the run cache. The clkbufkapwr_8 test
characterises a larger cell twice (clean and faulty) and pays its own direct
runs.

## The rest of the suite

Before issue 46, one whole-suite run was made in an earlier worktree:
`cd build && time ctest -j3 --timeout 3000`. It used the worktree's test
cache, which was partly warm, on the shared machine (load average about 20).
All 242 tests passed, in 2264 s of wall time. The slowest tests:
DirectAgreement.LabNominalCellsAndChainAgreeWithDirectRuns 1569 s,
SdfCheck.GatedClockAgainstOpenStaAndIcarus 1559 s,
GridInversion.ClkinvFallCrossesRiseNoneInRange 1051 s,
RingOscillator.LabNominalFrequencyWithinTenPercent 474 s,
UserHit.ProgressLinesWhileSimulatingAndQuietWithQ 343 s,
MonteCarloCommand.TenSampleSigmaVmAtOneVdd 326 s and
McVtcDeck.ReproducibleIndependentAndMismatchOn 264 s. The seven planted-fault
tests took 73–227 s each, since the cache was cold for them.

Several tests need the 13×13 lab-nominal characterisation of the lab cells:
DirectAgreement, SdfCheck, LibertyCheck.LabNominalEndToEnd, LatchLiberty and
LatchDirect. The test cache shares it, so in a cold CI run the first of these
tests pays for it and the others wait on the cache locks. That block is now
the largest part of CI on 2 cores.
