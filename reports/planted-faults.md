# Planted faults through the product path (issue 11, item 5)

Each fault is planted where a real bug would be. The run then goes through
characterise → Liberty → validation, and the validation must fail on the
named arc by a value outside its 5 % tolerance. The clean run takes the same
path and must pass. Tests: `tests/unit/faults/PlantedFaultTest.cpp` (the path
is in `PlantedFaultBench.h`). The cell is lpflow_clkinvkapwr_2, the fastest
lab cell. Corners:

- `hot-7x7`: ss, 1.60 V, 100 °C, on the kit's own 7×7 grid (`tests/cases/faults/hot-7x7.corner`).
- `lab-nominal`: 13×13 (`corners/lab-nominal.corner`).

**How each stage is planted**

- Deck templates: a copy of `decks/` with one template edited, given to
  `joulescale characterise --decks DIR`.
- Netlist: a copy of the cell with transistors changed, given to `--netlist FILE`.
- Writer: a subclass of `LibertyWriter` that overrides the timing-group or
  table method (virtual, protected: no command-line switch reaches it). The
  subclass is run in process through `CellEntryBuilder`, the code the
  `liberty` command itself uses. A test checks that the base writer on this
  path writes exactly the command's text.

**How the validation works**

DirectAgreement runs OpenSTA on the Liberty and compares it with one-point
ngspice runs of the kit netlist. Those runs always use the source tree's
`decks/`, so the reference never shares the fault.

The validation points are on the run's own index grid: per input edge, the
two fastest slews at the heaviest load and the second-slowest slew at the
middle load. On the grid, OpenSTA reads table values, so the interpolation
error of a 7×7 grid (items 1–2 of the issue) can neither hide a fault nor fail
the clean baseline. The tests also assert that every fault in a table value
is not "interpolation only".

## Figures (worst signed error over the points of each arc, OpenSTA vs direct)

| fault | planted in | corner | `A ^ -> Y` (Y falls) | `A v -> Y` (Y rises) |
|---|---|---|---|---|
| none (clean baseline) | — | hot-7x7 | delay −0.04 %, transition +0.02 % | delay −0.21 %, transition +0.02 % |
| none (clean baseline) | — | lab-nominal | delay −0.05 %, transition +0.01 % | delay −0.06 %, transition +0.02 % |
| rise/fall tables swapped | writer (`writeTable`) | hot-7x7 | delay −20.6 % | delay +25.8 % |
| rise/fall tables swapped | writer | lab-nominal | delay +59.6 % | delay −37.3 % |
| delays and transitions in ps under the ns header (×1000) | writer (`writeTable`) | hot-7x7 | delay +99 900 % | delay +99 900 % |
| time unit ×1000 | writer | lab-nominal | delay +99 900 % | delay +99 900 % |
| load index in fF under the pF header (×1000) | writer (`writeTable`) | hot-7x7 | delay −99.3 % (2 points), 1 point off the table's axes | the same |
| load index ×1000 | writer | lab-nominal | 3 of 3 points off the table's axes | 3 of 3 off the axes |
| timing_sense inverted | writer (`writeTiming`) | hot-7x7 | 3 of 3 points edge-mismatched | 3 of 3 edge-mismatched |
| timing_sense inverted | writer | lab-nominal | 3 of 3 edge-mismatched | 3 of 3 edge-mismatched |
| output transition measured 10–90 % (the header says 20–80 %) | `decks/timing_transient.sp` | hot-7x7 | transition +46.2 % (delay −0.04 %) | transition +49.9 % (delay −0.07 %) |
| output transition measured 10–90 % | deck | lab-nominal | transition +44.2 % (delay −0.07 %) | transition +47.5 % (delay −0.08 %) |
| output PMOS X0–X2 twice as long | netlist | hot-7x7 | delay +0.28 % (clean, as asserted) | delay +115 % |
| output PMOS twice as long | netlist | lab-nominal | delay −0.68 % (clean, as asserted) | delay +98.1 % |
| `set temp` left out of the loop (27 °C simulated) | `decks/timing.sp` | hot-7x7 | delay −8.45 % | delay +33.9 % |

The load unit fault moves the whole load axis 1000× up, past every load the
cell was measured at: a validation load below the new first point is one that
OpenSTA would extrapolate to, which the axis check refuses before any value is
compared (issue 11, item 3), and the test asserts each point is caught that
way or by a value, never by a failed run (`outsideAxes`, counted apart from
`failed` since both merged).  The time unit fault is the one caught by value
at every point.

At lab-nominal the rise and fall delays of clkinvkapwr_2 are balanced within
5 % at fast input slews. The swap is visible only at the slow-slew point (the
test checks this from its own clean rows before it asserts the catch). The
temperature fault runs at hot-7x7 only: at lab-nominal it is 27 °C against
25 °C, inside any tolerance. At lab-nominal the netlist fault is also caught by
the kit's rise/fall balance check (KitAgreement).

Command (prints the figures above):
`cd build && ctest -R Planted -V | grep -A2 'validation of'`

## Wall time of the planted-fault tests, cold cache

The machine (8 cores) was shared with about six other sessions: the load
average was 17–28 during every measurement. User CPU is the steadier figure.

| tests | command | wall | user CPU |
|---|---|---|---|
| before (6 tests, 13×13, 4 cells) | `JS_TEST_CACHE=<empty> taskset -c 0,1 ctest -R Planted --timeout 3000` | 3237 s | 1609 s |
| after (7 tests, clkinvkapwr_2, hot-7x7 and lab-nominal) | the same | 324 s | 302 s |
| before, not pinned | `JS_TEST_CACHE=<empty> ctest -R Planted --timeout 3000` | 3842 s (the whole suite and the "after" runs were going at the same time) | 2321 s |
| after, not pinned | `JS_TEST_CACHE=<empty> ctest -R Planted --timeout 3000` | 675 s (the "before" run was going at the same time) | 321 s |
| after, as CI runs them (2 jobs) | `JS_TEST_CACHE=<empty> taskset -c 2,3 ctest -R 'PlantedFault\|DecksOption' -j2` | 500 s | 338 s |

Per test, pinned to 2 cores, serial, cold:

| test | s |
|---|---|
| WriterBugsAtHot7x7 | 92 |
| WriterBugsAtLabNominal | 98 |
| TransitionBetween10And90PercentAtHot7x7 | 17 |
| TransitionBetween10And90PercentAtLabNominal | 27 |
| LongerPmosAtHot7x7 | 30 |
| LongerPmosAtLabNominal | 36 |
| TemperatureNeverSetAtHot7x7 | 24 |

The order matters. The first test at each corner pays for the function deck,
the clean characterisation and the direct runs; the others find them in the
run cache.

Where the cost goes: 7 session decks (4 at hot-7x7, about 14 s of CPU each;
3 at lab-nominal, about 27 s each), 2 function decks (about 9 s each), and 12
direct points. Each direct point is one ngspice process at about 4.5 s,
mostly the model-library load. That is about 210 s of ngspice CPU in all.

A point exactly on the index grid is now its own grid check in
DirectAgreement. Before this change, each out-of-tolerance point cost three
more direct runs at its neighbours: 32 direct runs in place of 12.

## The rest of the suite

One whole-suite run was made in this worktree:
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
