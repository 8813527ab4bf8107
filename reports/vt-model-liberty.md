# Liberty from the V/T model at a point never simulated (issue 22)

Regenerate with `make vt-model-lib VT_LIB_CELL=<cell> VT_LIB_VDD=0.875 VT_LIB_TEMP=50`
after `make vt-model` (docs/vt-model.md, "Liberty at any (VDD, T)").

- Point: **0.875 V, 50 °C**, a held-out point of `corners/lab-vt.plan` (neither
  the VDD nor the temperature is a fit value; nothing was simulated there for
  the fit). Model: the kept design of `reports/vt-model.md`'s run (stage+correction+blend),
  `results/vt-model/<cell>.vtm`.
- `joulescale liberty --model results/vt-model/<cell>.vtm --vdd 0.875 --temp 50 --out …__vt_0.875V_50C.lib`
  writes the Liberty from the model file alone (no ngspice): the kit's index with
  the slew axis × the model's scale there (12.43 for clkinvkapwr_2), each interval
  split in two (13 × 13), pin capacitance and leakage from the spline over the
  fit points' values, and its one-point corner. OpenSTA (`tcl/read_liberty.tcl`)
  reads each: **0 warnings, 0 errors**.
- `joulescale direct` on it (4 off-grid points per input edge, OpenSTA's
  `report_dcalc` against one ngspice process per point, `.temp 50`, fixed 0.875 V
  supplies, no loop):

| cell | arc | worst delay error | worst transition error |
|---|---|---|---|
| lpflow_clkinvkapwr_2 | A ^ -> Y | −0.74 % | +1.71 % |
| lpflow_clkinvkapwr_2 | A v -> Y | −0.55 % | +1.83 % |
| lpflow_isobufsrc_4 | A ^ -> X | −0.32 % | +0.61 % |
| lpflow_isobufsrc_4 | A v -> X | +0.45 % | +2.97 % |
| lpflow_isobufsrc_4 | SLEEP ^ -> X | −0.70 % | +1.24 % |
| lpflow_isobufsrc_4 | SLEEP v -> X | +0.17 % | +0.12 % |

On the kit's 7 × 7 index alone the same clkinvkapwr_2 Liberty was +6.05 %
off in transition (OpenSTA's bilinear interpolation between the model's own
values, which were within 3.6 % at the held-out points): hence the 13 × 13.

These figures are the run above's (`joulescale direct` on each Liberty, the
larger of the worst delay and worst transition error over its arcs); it was not
repeated after they became gates (issue 44). `make vt-model-lib VT_LIB_CELL=<cell>
VT_LIB_VDD=0.875 VT_LIB_TEMP=50` repeats it; 0.875 V is in the `0p5-1p0v` region,
where neither cell's model is left out (reports/unmet.md), so both Liberty files
are written.

- Gate `vt-liberty-clkinvkapwr-2-0p875v-50c-direct-worst`: 1.83 % (bound <= 5 %)
- Gate `vt-liberty-isobufsrc-4-0p875v-50c-direct-worst`: 2.97 % (bound <= 5 %)
