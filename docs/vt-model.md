# The voltage-temperature model (issue 13)

`make vt-model` fits, per cell, a model of every arc's delay and output
transition over supply voltage, temperature, input slew and output load, and
checks it against direct transistor-level runs at points the fit never saw.
Results: `reports/vt-model.md`. Code: `src/fit/OnCurrentModel`,
`src/fit/VtModel`, `src/verify/VtHeldOut`, `src/app/VtModelCommand.cpp`,
`src/app/ModelLibertyPart.cpp`.

The equations cited are document 1's (see `shared/reference/INDEX.md`; they
are not retyped here). The model's own equations are numbered M1–M3.

## M1: the on-current of a device (shared across the arcs of a cell)

For the device that drives an output edge — the NMOS for a falling output,
the hvt PMOS for a rising one, each at the size found on the cell's output
pin — the current at V_gs = |V_ds| = VDD per unit width is one smooth
expression:

    I/W = kappa(T) * Vov^n / (1 + theta(T) * Vov)
    Vov = s * ln(1 + exp(u)),   u = (VDD - V_T(T) + eta * (VDD - V_ref)) / s,   s = n * S(T) / ln 10

- **Below threshold** (u << 0) it tends to I_o · 10^((V_gs − V_T + η V_ds)/S),
  i.e. **Eq. 1** (γ = 0, V_bs = 0) with I_o = κ s^n and the DIBL term
  referred to V_ref = 1.8 V, where the device extraction defines I_o.
- **Above threshold** (u >> 0) Vov → VDD − V_T (+ DIBL) and with θ = 0 it is
  **Eq. 9**'s velocity-saturated current κ (V − V_T)^n (as in Eq. 8 with
  λ ignored); θ lets the effective exponent fall from n towards n − 1 at high
  drive (velocity saturation).
- **The bridge across near-threshold** is the softplus s·ln(1 + e^u): C∞,
  monotonic, equal to both limits to first order a few s away from V_T
  (s ≈ 75–95 mV here). No switch, no blend weight.

Temperature: S(T) = m · ln10 · kT/q (m fitted), V_T(T) = V_T0 + dV_T/dT ·
(T − 25 °C), κ(T) and θ(T) power laws in T/298.15 K. η is the device
extraction's (`reports/device-parameters.md`, 25 °C), fixed.

**Fitted per device: 8 numbers** (V_T0, dV_T/dT, m, ln κ, κ T-exponent, n,
ln θ, θ T-exponent), by Levenberg–Marquardt on ln I over the device sweeps
(`joulescale device`: the cells' own sizes, channel current) at the **fit
temperatures only** (−40, 25, 125 °C), VDD 0.2–1.8 V in 50 mV steps.

## M2: the switching point

v_M(VDD, T) is where W_n I_n(v_M) = W_p I_p(VDD − v_M) with M1 for both
devices of the output stage (W = total width on the output pin). Its
subthreshold limit is Eq. 3/Eq. 4's balance of Eq. 1 currents, its
above-threshold limit Eq. 8/Eq. 9's. σ = v_M/VDD − ½, signed so that it
delays the output (input rising: +, falling: −), is the share of the input
slew that shows in the delay.

## M3: one arc and table

For each arc (related pin → pin, `when`) and each of cell_rise, cell_fall,
rise_transition, fall_transition, with C the load in fF and x the input slew
(s):

    tau_d = VDD / (W_d I_d(VDD, T, dV)) * 1 fF      (driving device, M1 with V_T shifted by dV)
    tau_o = VDD / (W_o I_o(VDD, T, dV)) * 1 fF      (the other device of the output stage)
    y = tau_d (p0 + p1 C) + p2 tau_o + x (p3 + p4 sigma) + p5 sqrt(x tau_d (1 + C))
        + p6 tau_o C + VDD (p7 tau_d C + p8 tau_d + p9 x)

p0 (fF) is an effective intrinsic capacitance, p1 (1) the load share, p2 the
other device's share (a two-stage cell's first stage), p3, p4 the slew share
through the switching point, p5 the slew–drive interplay, p6–p9 first-order
corrections in load and VDD. dV is a per-arc threshold shift (stacked or
body-biased devices), scanned over ±150 mV (10 mV steps, then golden
section); p0..p9 are linear least squares on the relative error
(y − value)/|value| at each dV.

**Fitted per arc and table: 11 numbers** (dV, p0..p9). **Per cell:
16 shared + 11 × (number of arc tables)**: lpflow_clkinvkapwr_2 (1 arc, 4
tables) 60, lpflow_isobufsrc_4 (2 arcs, 8 tables) 104.

## Data, exclusions, extrapolation

- Fit data: `corners/vt-fit.grid` — lab-vt's bands and per-band slew_scale,
  temperatures −40/25/125 °C, every second kit slew and load index (4 × 4;
  `slew_pick`/`load_pick`, a corner key added for this). 1.25 V is left out of
  the grid: it is a held-out VDD.
- A point whose output did not switch (`no_switch`, any failed status) is
  excluded from the fit and listed in the model file (`excluded` lines) and
  counted in the report; it never gets a value.
- A (VDD, T) outside −40..125 °C or outside the fitted VDD range is flagged
  EXTRAPOLATED in every output (model Liberty description and command line,
  `VtCellModel::rangeNote`, the held-out CSV column `extrapolated`).

## Side quantities (not judged)

For a Liberty at any corner the model file also carries pin capacitance
(rise/fall, per input) and leakage power (per state) as
a + b V + c V² + d T + e V T (leakage: of ln P), least squares over the fit
grid. They are not part of the 5 % proof.

## The model file (`<cell>.vtm`)

Tab-separated lines: `cell`, `fit_grid`, `kit_corner`, `process`,
`vdd_range`, `fit_temps`, `held_out_temps`, `held_out_vdds`, `widths`
(W_n W_p on the output, m), two `device` lines (M1, key=value, with the fit's
rms and worst ln-residual), `slew_scale` per grid VDD (the Liberty's slew axis
at any VDD is the kit's times the geometric interpolation of these), one `arc`
line per arc and table (dV, p0..p9, fit points, rms, worst), `excluded` lines,
`side` lines, and the characterise cell-model sidecar between
`begin_cell_model` / `end_cell_model` (pins, function, arcs, subckt), so the
file alone writes a Liberty.

## Commands

    make vt-model                     # grid (VT_CELLS), fit, held-out check, inversion, report, Liberty at 0.9 V 60 C
    make vt-model-direct              # joulescale direct on that Liberty
    joulescale vt-model --help
    joulescale liberty --model FILE.vtm --vdd 0.9 --temp 60 --out X.lib   # + X.corner for joulescale direct
