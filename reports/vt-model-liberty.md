# Liberty from the V/T model at a point never simulated (issues 22 and 45)

Regenerate with `make vt-model-lib` (isobufsrc_4 at 0.725 V, 70 °C, the
defaults) and `make vt-model-lib VT_LIB_CELL=lpflow_clkinvkapwr_2
VT_LIB_VDD=1.275 VT_LIB_TEMP=70`, after `make vt-model` (docs/vt-model.md,
"Liberty at any (VDD, T)").

- Points: **0.725 V, 70 °C** for lpflow_isobufsrc_4 and **1.275 V, 70 °C** for
  lpflow_clkinvkapwr_2, both held-out (test) points of `corners/lab-vt.plan`:
  neither the VDD nor the temperature is a fit or a selection value, nothing
  was simulated there for the fit, and nothing was chosen there. Each model is
  its own kept design (`results/vt-model/<cell>.vtm`, `design`): isobufsrc_4
  stage+correction+blend, clkinvkapwr_2 stage+correction (`reports/vt-model.md`).
  clkinvkapwr_2 is checked above 1.0 V because its model is left out at
  0.5–1.0 V (`reports/unmet.md`): `make vt-model-lib VT_LIB_CELL=lpflow_clkinvkapwr_2`
  at 0.725 V is refused (JS-3660) and writes no file.
- `joulescale liberty --model results/vt-model/<cell>.vtm --vdd V --temp T --out …__vt_<V>V_<T>C.lib`
  writes the Liberty from the model file alone (no ngspice): the kit's index
  with the slew axis × the model's scale there (55.76 for isobufsrc_4 at
  0.725 V, 70 °C; 1.654 for clkinvkapwr_2 at 1.275 V, 70 °C), each interval
  split in two (13 × 13), pin capacitance and leakage from the spline over the
  fit points' values, and its one-point corner. OpenSTA
  (`tcl/read_liberty.tcl`) reads each: **0 warnings, 0 errors**.
- `joulescale direct` on it (4 off-grid points per input edge, OpenSTA's
  `report_dcalc` against one ngspice process per point, `.temp`, fixed
  supplies, no loop; reports `results/vt-model/direct-<cell>-<V>V-<T>C.md`):

| cell | point | arc | worst delay error | worst transition error |
|---|---|---|---|---|
| lpflow_isobufsrc_4 | 0.725 V, 70 °C | A ^ -> X | −0.35 % | +0.63 % |
| lpflow_isobufsrc_4 | 0.725 V, 70 °C | A v -> X | −0.59 % | −1.03 % |
| lpflow_isobufsrc_4 | 0.725 V, 70 °C | SLEEP ^ -> X | −0.57 % | +2.26 % |
| lpflow_isobufsrc_4 | 0.725 V, 70 °C | SLEEP v -> X | −0.36 % | −0.23 % |
| lpflow_clkinvkapwr_2 | 1.275 V, 70 °C | A ^ -> Y | −1.10 % | +1.48 % |
| lpflow_clkinvkapwr_2 | 1.275 V, 70 °C | A v -> Y | −0.70 % | −2.02 % |

Every point was judged (4 per input edge, none at or below 10 ps). On the
kit's 7 × 7 index alone an earlier clkinvkapwr_2 Liberty (0.875 V, 50 °C, a
point that now chooses the design) was +6.05 % off in transition (OpenSTA's
bilinear interpolation between the model's own values): hence the 13 × 13.

The gates below are the larger of the worst delay and worst transition error
over each Liberty's arcs, from the two runs above.

- Gate `vt-liberty-isobufsrc-4-0p725v-70c-direct-worst`: 2.26 % (bound <= 5 %)
- Gate `vt-liberty-clkinvkapwr-2-1p275v-70c-direct-worst`: 2.02 % (bound <= 5 %)
