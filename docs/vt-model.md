# The voltage-temperature model (issue 22)

`make vt-model` characterises each cell of `VT_CELLS` at the fit points of its
plan, fits the model, chooses each cell's design on direct transistor-level
runs at the plan's selection points, and judges that design against direct
runs at held-out points that neither the fit nor the choice saw. Results:
`reports/vt-model.md`. Code: `src/corner/VtPlan`, `src/fit/SlewReference`,
`src/fit/StageModel`, `src/fit/StageFit`, `src/fit/CubicSpline`,
`src/fit/VtModel`, `src/fit/VtModelFit`, `src/verify/VtHeldOut`,
`src/verify/VtModelReport`, `src/app/VtPlanCommand.cpp`,
`src/app/VtModelCommand.cpp`, `src/app/ModelLibertyPart.cpp`.

The equations cited are those of "β-ratio modulation for UDVS" (see
`shared/reference/INDEX.md`; they are not retyped here). The model's own equations are numbered M1–M3.

## The plan (`corners/lab-vt.plan`)

- **Fit points**: every fit VDD (0.05 V apart from 0.25 to 1.60 V, then 1.70,
  1.80, 1.90, 1.95 V) at every fit temperature (−40, −30, −10, 0, 25, 85,
  125 °C: the issue's five and two about the selection point −20 °C, below)
  where the cell switches.
- **Selection points**, never simulated in the fit's sessions: every selection
  VDD (0.375 … 1.825 V, each between two fit VDDs) at every selection
  temperature (−20, 50, 100 °C). Direct runs there choose each cell's design
  (below). Until issue 45 these were called the held-out points and were also
  the gate; they chose the two cold fit temperatures and, through a prototype,
  the 0.05 V fit spacing, so they are no test set.
- **Held out** (the test set), fixed in issue 45 before any run at them, never
  simulated in the fit's sessions and choosing nothing: every held-out VDD
  (0.325, 0.475, 0.725, 0.975, 1.275, 1.75 V: two per VDD region) at every
  held-out temperature (−35, 10, 70, 115 °C). The plan reader refuses a
  held-out VDD or temperature that is also a selection one (JS-3582, JS-3583).
- **The probe** (`joulescale vt-plan --probe-corners`, one ngspice session per
  fit temperature, timing only): the kit's middle slew and load at every fit
  point. A fit point *switches* when every timing row of the probe is ok there
  (the deck's own rule: an output that has not settled after its window grew
  `MAX_TRIES` times is `no_switch`); its *reference edge* is the geometric mean
  of the cell's output transitions there.
- **The index of a fit point** is the kit's 7 × 7 with the slew axis multiplied
  by the reference edge over the reference point's (1.80 V, 25 °C, where the
  kit's axis holds as it is). One index position is then the same ramp relative
  to the cell's own speed over the whole plane. Between fit points the scale is
  the spline of its logarithm over (ln VDD, T) (`SlewReference::scaleAt`).
  Measured for clkinvkapwr_2 from the probe: the scale runs from 1 at the
  reference to 5.6e6 at 0.40 V, −40 °C (rising output); at 0.50 V the edge is
  25 000× slower at −40 °C than at 125 °C, so one scale per VDD (the earlier
  grid's bands) would put the cold and hot points of one VDD at unrelated
  index positions.
- **One session per switching fit point** (`joulescale characterise` on
  `points/<tag>.corner`, `procedures = timing capacitance leakage`): all cells'
  points are jobs of one `xargs -P $(JOBS)`.

## M1: the device law

Per device type of the cells (`sky130_fd_pr__nfet_01v8`,
`sky130_fd_pr__pfet_01v8_hvt`), `DeviceLaw::current` in `src/fit/StageModel.h`:
a forward minus a reverse term, each a softplus of the gate overdrive raised to
a power, times (T/T0)^−μ and (1 + λ V_ds).

- Well below threshold the softplus is an exponential: the current is **Eq. 1**
  (γ = 0, V_bs = 0) with the slope S = ln10 · 2mφ/α and the DIBL factor η as in
  Eq. 1, and the reverse term gives the (1 − e^(−V_ds/…)) that Eq. 1 leaves out.
- Well above threshold the softplus is the overdrive itself: β W (V_gs − V_T +
  η V_ds)^α, **Eq. 9**'s velocity-saturated power law (Eq. 8 with its n as α).
- V_T(T) = vt0 + dV_T/dT · (T − 25 °C); φ = kT/q.
- Eight numbers per device type. **Starting values**: a fit (ln I, Levenberg–
  Marquardt) to the device sweeps of `joulescale device` at the cell's widest
  size of that type, every fit temperature; reported beside the cell fit.

## M2: the simulated stages

Per arc and output edge a **chain** of inverting stages (`StageChain`), as many
as the netlist has between the related pin and the output (`cell/StagePath`):
a stage is a channel-connected group of transistors (nets joined through drain
and source, the supplies not joining), driven by the nets at its gates; the
chain is the shortest path of such stages with the parity of the edge (odd when
the output moves against the input), at most four. inputiso0p_1's `SLEEP` and
inputiso1n_1's `SLEEP_B` reach the output through three stages (inverter, nand
or nor, output inverter), the latch's `SLEEP_B` through three for a falling
`Q` and four for a rising one (through the enable's second inverter); without
the netlist's path, one stage when the output moves against the input and two
when with it, as before. The starting widths of a stage are those of the
devices of its group that the stage before drives. Each node obeys

    (C_node + C_load + C_m) dV/dt = W_p I_p(V_in(t), V) − W_n I_n(V_in(t), V) + C_m dV_in/dt

(C_load and the Miller C_m on the last stage only), the first stage's input the
real ramp (its 0–100 % time from `input_net_transition` and the kit header's
slew thresholds), each later stage's input the node before it, from the DC
state before the edge. Bogacki–Shampine 3(2) integration (error ≤ 2e−5 VDD per
step, no node moving more than 2 % of VDD per step), smooth in the fitted
numbers as the fit's finite differences need; a stiff edge (near threshold a
node's own time constant can be microseconds under a millisecond ramp) that
takes more than `kExplicitSteps` steps is integrated again with a fourth-order
Rosenbrock method (Shampine's coefficients, a tenth of the tolerance). Delay
and transition are measured on the cubic Hermite between steps at the kit
header's thresholds. Against a 2000× tighter tolerance the integration error
was at most 7.7e−5 of the transition for clkinvkapwr_2 (every fit point's
corner entries) and 4.1e−3 of the transition (0.03 % of the delay: slow ramps,
light loads) for isobufsrc_4.

**Fitted per chain**: effective widths of the last stage (W_n, W_p), its own
capacitance and C_m, a threshold shift of its driving device (stacks, body
effect), and for each earlier stage its W_n, W_p and the threshold shift of its
driving device. An earlier stage's node capacitance is held at 1.5 fF per µm of
the next stage's starting widths: only its ratio to the stage's widths sets that
stage's speed, and fitted together the pair wandered off (to 0.06 µm and
0.16 fF for isobufsrc_4).
**Shared**: the two device laws but β (the widths carry it). First the chains
with the sweeps' laws, then all together, Levenberg–Marquardt on the residuals
below at every third index entry (0, 3, 6 of the 7 on each axis) of every other
fit VDD, at most 40 iterations, converged once an iteration gains less than
0.1 % of the cost. Each iteration simulates every sample once per fitted number:
a chain of three stages costs about 1.4 ms a sample, and with every second
index entry and a 1e-6 gain the first of inputiso0p_1's two fits had not ended
after 45 minutes on one core.

Residuals: transition ln(model/measured); delay (model − measured) / measured
transition.

## M3: the residual spline

What the chain leaves is corrected per arc, table and index entry:
r_tr = ln(measured/simulated) for a transition, r_d = (measured −
simulated)/measured transition for a delay, at every fit point where that edge's
tables are complete. At a query (VDD, T, slew, load):

1. the slew is placed on the relative index, u = ln(slew / scale(VDD, T)), and
   held at the index ends (beyond them the chain carries the ramp);
2. r is the not-a-knot cubic spline over the 7 × 7 index (ln slew, ln load),
   then over ln VDD through the fit VDDs where the edge's tables are complete at
   each fit temperature, then over −1/T (kelvin) through those temperatures
   (`CubicSpline::Ragged`; a linear continuation of at most 30 °C past the last
   temperature that reaches the query, where the coldest do not switch). −1/T
   rather than T: near threshold the residual is nearer linear in it (measured
   on isobufsrc_4 at 0.85 V: slopes per interval 0.70, 0.76, 0.62, 0.24 in
   1000/K against 0.011, 0.0092, 0.0059, 0.0017 per K), and the worst of
   clkinvkapwr_2 at the selection points (then called held out) fell from
   3.6 % to 3.3 %;
3. transition = simulated · e^r_tr; delay = simulated + r_d · transition.

The spline passes through every fit point: the fit error is zero there by
construction, so the selection and held-out points are the only measure of the
model.

## M3b: the blend between slew entries

M3 trusts the chain's shape between two index entries: the residual is
interpolated, the chain supplies the rest. Where the chain bends and the cell
does not, that is wrong by the bend. Measured on isobufsrc_4, `A v -> X` at
0.875 V, 0 °C (a fit temperature), 1.9 fF, between slew entries 5 and 6: the
cell's transition 2.013, 2.018, 2.026, 2.11 ns at u = 5, 5.5, 5.75, 6, the
chain's 1.098, 1.104, 1.170, 1.388 ns (its first stage leaves its floor
there), so the residual falls from 0.606 to 0.419 inside one interval and M3
misses by −5.0 % at u = 5.5. Interpolating the corrected table itself (the
chain × e^r at the entries, at the query's VDD and T) over the index gives
+1.2 % there, but −10 % at 100 °C, 1.0 fF, where the cell's own transition
leaves its floor between the same two entries and the chain follows it.

So per query, on the slew interval [p, p+1] that holds it (each load entry
weighted by the load spline): dr = r_tr(p+1) − r_tr(p), dm = the corrected ln
transition's change across it, and β = |dr| / (|dr| + |dm|). The result is
(1 − β) · M3 + β · (the corrected table's spline at the query), in ln, for a
transition. A delay keeps M3's form: blended the same way (as a share of its
transition, as the interpolation design has it) clkinvkapwr_2's worst delay at
0.5–1.0 V went from 1.12 % to 5.32 %. β is near 0 where the chain
carries the interval's change (the 100 °C case: 0.15) and near 1 where the
residual does (the 0 °C case: 0.8). Beyond the index ends the residual form is
M3's, and the table's value at the end is moved to the query by the chain (its
ratio for a transition, its difference for a delay).

Where the chain does not switch at the query or at an index entry it needs
(near threshold and hot, leakage can hold a simulated node short of its swing:
inputiso1n_1 `A v -> X` at 0.375 V, 100 °C), or where it switches at the query
but its values reach no fit point (the correction needs the chain's value at
every entry of a fit point's table: a chain of three stages that stops
switching at some hot, low-VDD fit entries leaves the spline nothing there;
uncorrected it missed inputiso1n_1's `SLEEP_B ^ -> X` by +12 688 % at
0.375 V, 100 °C), the blended design gives the interpolation design's value,
and the report counts those points ("tables alone") instead of leaving them
without a value.

The corrected table needs the chain at the index entries of the query's
(VDD, T): `VtEdgeModel` simulates each once, as first asked, for every query
at that (VDD, T) (a Liberty, the self-consistent slew's iterations).

## The designs compared, and the one each cell keeps

Four designs are evaluated at every selection and held-out point:

- **stage**: M2 alone;
- **stage+correction**: M2 plus M3;
- **stage+correction+blend**: M2, M3 and M3b;
- **interpolation**: M3's splines over the measured values themselves (ln of
  the transition; a delay as a share of its own transition), no physics.

Each cell keeps the design with the fewest VDD regions over 5 % at its own
selection points (a point the design gives no value for counts as over), then
the smallest worst error; on a tie the earlier in the list above
(`VtModelReport::chooseDesign`). The choice is written into the cell's model
file (`design`); `joulescale liberty --model` and the inversion use it, and a
model without one (`--fit-only`) writes no Liberty (JS-3585). The held-out
points are run after the choice and judge only the kept design: the report
shows every design at the selection points and the kept one at the held-out
points, so no held-out figure can move the choice. Until issue 45 one design
for every cell was chosen on the points that were also the gate.

## What the test set showed (issue 45)

The run of `reports/vt-model.md` (`make vt-model VT_CELLS="<the six cells>"
VT_FLAGS=--reuse`, on fit data made again for it by `make vt-data`): each
cell's worst error of its kept design per region, at its selection points →
at the held-out test points (bold: over 5 %, left out in `reports/unmet.md`):

| cell | kept design | below 0.5 V | 0.5–1.0 V | above 1.0 V |
|---|---|---|---|---|
| clkinvkapwr_2 | stage+correction | 0.47 → **11.70 %** | 1.37 → **5.25 %** | 3.56 → 0.64 % |
| isobufsrc_4 | stage+correction+blend | 8.36 → 3.14 % | 3.66 → 3.52 % | 1.91 → 1.98 % |
| nand2_1 | stage+correction+blend | 1.21 → **66.94 %** | 1.60 → 3.20 % | 1.23 → 2.89 % |
| inputiso1n_1 | stage+correction+blend | 7.34 → **47.52 %** | 0.66 → 4.18 % | 1.63 → 1.71 % |
| inputiso0p_1 | interpolation | 3.48 → 4.75 % | 7.56 → **6.85 %** | 4.93 → 1.55 % |
| clkbufkapwr_8 | stage+correction | 3.02 → 3.60 % | 4.06 → **10.64 %** | 1.05 → 1.92 % |

The points that chose the design and the two cold fit temperatures did not
measure the model where it misses: most of the new misses are at −35 °C, the
coldest test temperature, between the −40 and −30 °C fit points and below the
VDD where the coldest fit temperatures stop switching (0.325 V, −35 °C for
clkinvkapwr_2 and nand2_1), and one is hot near threshold (inputiso1n_1's
`SLEEP_B ^ -> X` at 0.475 V, 115 °C: +47.5 % with the kept design, 0.75 % with
the interpolation design). At 0.325 V, −35 °C three cells' outputs do not
reach a rail (`not_settled`: the output holds short of it, as in the fit
sessions' `no_switch`): such a point gets no value and is listed in the
report, not judged.

## Two more cold fit temperatures

These two temperatures were chosen on the points now called selection points
(−20 °C is a selection temperature), not on the held-out test set. Every miss
of the kept design on the five issue temperatures was at −20 °C: at
0.5–1.0 V the residual bends between the −40 and 0 °C fit points, and at
0.375 V the coldest fit temperature that switches was 0 °C for most cells (at
−40 °C they stop switching between 0.35 and 0.40 V), so the residual was
carried 20 °C past it. Measured first on isobufsrc_4 (13.9 → 6.30 % below
0.5 V), the plan now fits at −40, −30, −10, 0, 25, 85, 125 °C (+38 % fit
points). The run of `reports/vt-model.md` before issue 45 (six cells, one design
for all, at the points now called selection points; with the netlist's stage
counts, the stage fit's coarser samples and the blend's fallback to the tables,
all above) against the five-temperature run:

| cell | below 0.5 V | 0.5–1.0 V | above 1.0 V |
|---|---|---|---|
| clkinvkapwr_2 | 2.16 → 1.06 % | 2.98 → 1.94 % | 3.72 → 3.66 % |
| isobufsrc_4 | 13.9 → 8.36 % | 4.12 → 3.66 % | 2.09 → 1.91 % |
| nand2_1 | 5.34 → 1.21 % | 4.47 → 1.60 % | 1.00 → 1.23 % |
| inputiso1n_1 | 23.9 → 7.34 % | 2.69 → 0.66 % | 1.82 → 1.63 % |
| inputiso0p_1 | 11.7 → 18.2 % | 13.1 → 13.6 % | 2.40 → 1.98 % |
| clkbufkapwr_8 | 4.78 → 3.13 % | 2.94 → 4.10 % | 1.64 → 1.12 % |

isobufsrc_4's region below 0.5 V is 8.36 % with the stage fit's present samples
(every third index entry, a 0.1 % convergence gain) and was 7.09 % with every
second entry and a 1e-6 gain on the same data. inputiso0p_1's 0.5–1.0 V miss is
neither the temperature interpolation nor the `SLEEP` chains: it is `A v -> X`
at 0.875 V, −20 °C, a 113 ns ramp near the top of the index, where the `A`
chain misses the transition by 16.6 % before the blend. Its region below 0.5 V
got worse (18.2 %, `SLEEP v -> X` at 0.375 V, 50 °C): its three-stage chains
stop switching at some hot low-VDD fit entries, and the interpolation design
alone is 2.72 % there.

## Tried and dropped (measured at the selection points, then called held out)

- **Issue 13's compact model** (one 11-number formula per arc and table over
  VDD, T, slew and load on separately fitted on-currents): 24–85 %
  (the earlier `reports/vt-model.md`).
- **Fit sessions with the default 1 ms window** (`window_tries` 11): no fit
  point below 0.50 V at −40 °C, so at 0.375 V, −20 °C the residual was carried
  20–45 °C past the coldest fit point: clkinvkapwr_2 −9.97 % (transition) and
  isobufsrc_4's chains alone at 12 of these points, −53 %. With 15 windows
  (0.27 s) both cells switch at −40 °C from 0.35 and 0.40 V.
- **The first stage's node capacitance fitted** with its widths: the pair
  wandered off together (0.06 µm, 0.16 fF); stage residual rms 0.26–0.29.
- **A temperature coefficient of each chain's threshold shifts**: isobufsrc_4
  below 0.5 V went from −14 % to chains that no longer switch at −20 °C (6
  points without a value) and +159 %.
- **The residual spline over T** instead of −1/T: clkinvkapwr_2's worst 3.6 %
  instead of 3.3 %.
- **Other interpolants over −1/T** (isobufsrc_4, stage+correction, the
  same direct runs; not-a-knot gave −14.0 % below 0.5 V and −8.86 % at
  0.5–1.0 V, worst transition): the broken line −19.6 % and −8.19 % (delays
  +6.05 %, +4.59 %); a local cubic Hermite (each knot's slope from the
  parabola through it and its neighbours) −14.3 % and −8.98 %.
- **The residual carried half a VDD step below the lowest switching fit VDD**
  (25 mV, at −40 °C, where isobufsrc_4 switches from 0.40 V) instead of 20 °C
  past 0 °C at 0.375 V: +52.9 % below 0.5 V (transition): near the VDD where
  a cold cell stops switching its residual moves too fast to carry.
- **The corrected table alone over the index** (M3b with β = 1 everywhere):
  −8.91 % at 0.5–1.0 V for isobufsrc_4 (the light-load bend at 100 °C of M3b's
  second example), against −4.12 % blended.
- **Explicit integration only**: 420 of isobufsrc_4's 7497 fit entries ran out
  of 20000 steps (stiff, near threshold). **An implicit method only** (second-
  then fourth-order Rosenbrock): step-size choices made the result jump with
  the fitted numbers; the joint fit's finite differences stalled after one
  iteration (rms 0.176 against 0.133 with the explicit method first).

## Small delays

A delay at or below 10 ps is listed apart with its absolute error, and no
bound applies to it: unlike the direct checks of the written libraries, which
judge every point against max(5 %, 2 ps) (docs/liberty.md, Checks), the
held-out gate does not yet hold such a delay to 2 ps (README, "What does not
hold yet"). A delay
smaller than a tenth of its own input slew is judged against 0.1 × slew: such a
delay is set by where in the ramp the cell trips, and 5 % of 0.1 × slew is a
trip-point shift of 0.3 % of VDD (3 mV at 1 V), while the kit's own mismatch
moves V_M by σ = 19–22 mV (`reports/monte-carlo.md`). The denominator is capped
at twice the delay itself (`VtHeldOut::judgedAgainst`): a wider bound for a class
of arcs is at most twice the requirement's, so such a delay is held to 10 % of
itself, never less. In the run of `reports/vt-model.md` the kept design's strict
figure equals the judged one in every region (no point needed the wider bound).
The strict relative figure is reported beside it for every region.

## Liberty at any (VDD, T)

`joulescale liberty --model OUT/<cell>.vtm --vdd V --temp T --out X.lib` writes the
cell's Liberty from the model file alone (no ngspice): the kit's index with the
slew axis × scale(V, T), pin capacitance and leakage from the same spline over
the fit points' values (not part of the 5 % proof), and `X.corner` for
`joulescale direct`. Outside −40…125 °C or the fit VDDs it says EXTRAPOLATED.
Where the cell's model is left out in V's region (below), it writes nothing:
JS-3660 names the list's row, the command exits 1, and an older `X.lib` and
`X.corner` are removed (any refused Liberty removes them: they are not this
model's Liberty at this point). `--left-out FILE` reads another list than
`reports/unmet.md`.

## Gates and what is left out (issues 44 and 45)

The held-out error of each cell's kept design per VDD region — regions below
0.5 V, 0.5–1.0 V (both ends in) and above 1.0 V, `vtRegion()` in
`src/corner/LeftOut` — is an accuracy gate, `vt-heldout-CELL-REGION` ≤ 5 %, and
so is the count of held-out points the model gives no value for, `…-no-value`
≤ 0 points. A region that holds a fit VDD and has no judged held-out point
(none planned there, or none switched) is a gate that did not run,
`…-judged` ≥ 1 point, and fails. A pair that
misses is named in `reports/unmet.md`'s Left out table as
`vt-model CELL REGION` with its measured error. `joulescale vt-model` still
fits and checks such a pair and prints its figure as a Left out line, which
decides nothing; the Liberty from the model is refused in that region (above);
an inversion row of that cell with a crossing in that region shows no model
voltage and is not judged. The rest are judged: the command exits 3 when a
written pair misses 5 % or has a point without a value, a judged inversion row
disagrees (`vt-inversion-rows-disagreeing-CELL` ≤ 0 rows), or a direct run
failed. The pair stays on the list until a run of `make vt-model` shows it
within 5 % (the UnmetList test then asks for its row to go). The design is
chosen at the selection points over every region, left out or not. The lab-cell counts
(`vt-model-lab-cells`, `vt-inversion-lab-cells`) are coverage figures, not
gates. The datasheets (`joulescale datasheet`) draw only the grid's measured
tables and the inversion of `joulescale inversion` (grid Liberty files against
direct runs), never the model; a row of that inversion whose two methods
disagree is left out of the datasheet and named there.

## The model file (`<cell>.vtm`)

Tab-separated records: the plan's points, the kit index, the thresholds, the
slew reference per fit point, the device laws (fitted and from the sweeps), the
chains, every table's measured entries per fit point (`measured`), the points
that did not switch (`excluded`), the side quantities, and the characterise
cell model between `begin_cell_model` / `end_cell_model`. The simulated entries
are recomputed on reading.

## Commands

    make vt-data                     # probe, plan, one session per switching fit point (VT_CELLS)
    make vt-model                    # fit, design chosen at the selection points, held-out gates, reports/vt-model.md
    make vt-model-lib                # Liberty at VT_LIB_VDD, VT_LIB_TEMP from the model, OpenSTA, joulescale direct
    joulescale vt-plan --help
    joulescale vt-model --help
