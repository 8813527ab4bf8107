# Monte Carlo with the kit's statistical models (issue 15)

`make monte-carlo` runs `joulescale monte-carlo` (src/app/MonteCarloCommand.cpp)
and writes `reports/monte-carlo.md`; `results/monte-carlo/` holds every sample.

## How the kit varies a device

`combined/sky130.lib.spice` has three kinds of section:

| section | MC_MM_SWITCH | MC_PR_SWITCH | what varies |
|---|---|---|---|
| `tt` (and the other corners) | 0 | 0 | nothing |
| `tt_mm` (and `ss_mm` ...) | 1 | 0 | local mismatch: inside each transistor subckt, e.g. `sky130_fd_pr__nfet_01v8`, `swx_vth` adds `sw_mm_vth0_... * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)` |
| `mc` | 0 | 1 | global process: `parameters_fet_tt.spice` adds `process_mc_factor * MC_PR_SWITCH * AGAUSS(...)` to `sw_polycd`, `sw_activecd` ..., and `parameters/critical.spice` draws the legacy process parameters |

The `mc` section leaves out the legacy models (`corners/tt.spice`), among them
`sky130_fd_pr__special_nfet_01v8` of the isolation latch: a deck with the latch
stops with `unknown subckt` under `mc`. The spread decks therefore load
`tt_mm` and set the switches by `alterparam` + `reset`: global =
MC_PR_SWITCH=1, MC_MM_SWITCH=0; both = 1, 1. For nfet_01v8 and pfet_01v8_hvt
(every other transistor of the lab cells) MC_PR_SWITCH drives the same
`parameters_fet_tt.spice` draws as under `mc`; the latch's special NMOS gets
mismatch but no global variation.

What we found by running it (ngspice 45, `/tmp` test decks during development):

- A subckt parameter with `AGAUSS` is drawn once per instance: two instances of
  one size in one sample differ under `tt_mm` and are identical under `tt`
  (tested: `McVtcDeck.ReproducibleIndependentAndMismatchOn`).
- ngspice also re-draws the kit's *global* parameters of the form
  `.param sw_polycd = {...} + process_mc_factor*MC_PR_SWITCH*AGAUSS(...)` at
  every use, so with MC_PR_SWITCH=1 two identical instances differ as well
  (two resistors written with `sw_polycd` got different values). The
  `global` column of the spread table is the kit's process switch as ngspice
  evaluates it, not a pure die-to-die shift.
- `GAUSS(0, rel, 1)` terms (relative variation of a zero nominal) add nothing.

## Seeds: one deck per sample

ngspice seeds its random generator from `rndseed` (1 when nothing sets it).
`.option seed=N` in the deck is read before the model library is parsed, so
every agauss of the deck draws from seed N. `set rndseed=N` inside `.control`
comes too late: it changes the variable, not the draws already made, and a
following `reset` continues the old sequence (`setseed N` + `reset` does
re-draw as seed N). `McVtcDeck.ReproducibleIndependentAndMismatchOn`
(tests/unit/device/McVtcDeckTest.cpp, in CI) runs seed 1500 twice in separate
run caches and requires every output file to be the same, and seed 1501 to
draw other thresholds.

So sample i of a study is one deck with `.option seed=<seed>+i` ahead of its
`.lib` line (default seed 1500). The run cache keys on the deck text, which
holds the seed. `reset` re-reads the circuit *and* the seed option, so after
an `alterparam` + `reset` the same underlying draws return: the global /
mismatch / both runs of one spread sample share them.

`reset` also reverts `set temp` and options: every deck sets `temp` and
`option gmin` again after each reset (`decks/mc_spread_config.sp`).

## Reproducing one sample alone

```sh
build/joulescale monte-carlo --out /tmp/s17 --write-sample 17   # add --seed S if the study used another seed
cd /tmp/s17/sample-17-vm-lpflow_clkinvkapwr_2_A__Y && ngspice -b deck.sp   # V_M and V_T of sample 17
cd /tmp/s17/sample-17-spread && ngspice -b deck.sp                         # delay and leakage of sample 17
```

`--write-sample I` writes sample I's decks (with the `.spiceinit` every deck
runs with, from `decks/spiceinit`) and runs nothing. The deck is byte for
byte the one the study ran (the same text is in `cache/<key>/deck.sp`), so
its output files (`mc_vtc.txt`, `mc_iv_t25.txt`, `mc_spread_c0.txt` ...) equal
the study's. The vm deck sweeps the trip grid's VDDs at -40, 25 and 125 C
unless `--vdds`/`--temps` say otherwise; pass the same flags as the study.

A chain sample of the POCV check is `decks/direct_chain.sp` with
`.option seed=<seed>+i` inserted ahead of its `.lib` line
(`DirectDeck::setSeed`), section `tt_mm`.

## Parts

- **vm**: `decks/mc_vtc.sp` per sample and plain inverting stage (only
  lpflow_clkinvkapwr_2 A->Y among the lab cells): the VTC at every VDD and
  temperature (as `decks/vtc.sp`) and Id-Vgs at |V_ds| = 50 mV of the stage's
  NMOS and PMOS fingers in parallel, one finger of each, and a twin NMOS
  finger (the mismatch-on check). sigma(V_M) with a percentile-bootstrap 95 %
  interval (2000 resamples, fixed seed); β-ratio modulation for UDVS, Eq. 7b, with sigma(V_T)
  of the finger groups and eta from the device study.
- **spread**: `decks/mc_spread.sp` per sample: every arc edge and leakage
  state of the lab cells on its own instance, at each cell's reference point
  (middle of the kit grid); configurations global / both / mismatch at 1.8
  and 0.6 V by `alterparam` + `reset`.
- **pocv**: `ocv_sigma_*` tables from the mismatch sigma/mu at 1.8 V times
  the nominal tables (`OcvSigmaWriter`), a separate library; OpenSTA
  (`tcl/pocv_chain.tcl`, one session per `sta_pocv_mode`: OpenSTA 3.1 has no
  `sta_pocv_enabled`, and crashes when the mode changes after a report) against
  the lab chain simulated per sample.  The chain's sigma error per input edge
  is an accuracy gate (`pocv-chain-sigma-error-rise`/`-fall`, bound 20 %).
  OpenSTA reads the tables from `results/monte-carlo/pocv/not-published-pocv-tables.lib`;
  they are published as `results/lab-nominal/joulescale_lab-nominal_pocv.lib`
  only when both edges pass and `pocv lab-nominal` is not in the Left out
  table of `reports/unmet.md` (`--left-out FILE`).  Otherwise an older
  published file is removed, the tables stay in the work folder, and the
  report says the library was not written and why; while the library is left
  out, its figures print as `- Left out `pocv lab-nominal` (...)` lines, so
  the row goes once they pass.

## Exit status

`joulescale monte-carlo` writes the report in every case and exits 3 when a
value failed (a spread point that did not settle, a chain sample that did not
switch: each is named in the report with cell, arc, VDD, mode and sample, and
none gets a number; such a POCV edge is "not computed", never a pass) or when
a POCV edge misses its 20 % and the library is not left out (it then needs a
`pocv lab-nominal` row in the Left out table of `reports/unmet.md`).
