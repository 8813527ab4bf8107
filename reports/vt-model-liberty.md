# Liberty from the V/T model at a corner never simulated (issue 13)

Regenerate with `make vt-model` (the Liberty and OpenSTA's read) and `make vt-model-direct`
(`joulescale direct` on it). Measured on a shared machine.

- Corner: lpflow_clkinvkapwr_2 at **0.9 V, 60 °C** (60 °C is no grid temperature; the fit saw
  −40/25/125 °C only). Model: `results/vt-model/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.vtm`
  (docs/vt-model.md). Slew axis: the kit's × slew_scale 50 (the model's value at 0.9 V).
- `joulescale liberty --model results/vt-model/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.vtm --vdd 0.9 --temp 60
  --out results/vt-model/lib/sky130_fd_sc_hd__lpflow_clkinvkapwr_2__vt_0.9V_60C.lib` writes the Liberty and
  its one-point corner; OpenSTA (`tcl/read_liberty.tcl`) reads it: **0 warnings, 0 errors**.
- `joulescale direct --corner results/vt-model/lib/…__vt_0.9V_60C.corner --lib results/vt-model/lib/…__vt_0.9V_60C.lib
  --cells lpflow_clkinvkapwr_2 --points 4 --chain-points 0` (4 off-grid points per input edge, one ngspice
  process per point, `.temp 60`, fixed 0.9 V supplies): the 5 % bar is **not** held.

| arc | worst delay error | worst transition error | at the 4 grid corners around the worst point |
|---|---|---|---|
| A ^ -> Y | −40.63 % | −24.17 % | −39.98 % / −25.05 % |
| A v -> Y | −65.19 % | +26.82 % | −64.74 % / −27.58 % |

The table values themselves are off (the grid corners show the same error), not the interpolation
between them: the model's error at this corner, as at the held-out points of reports/vt-model.md.

- Figure `vt-liberty-0p9v-60c-direct-worst`: 65.2 % (target <= 5 %)
