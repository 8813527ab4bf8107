# Internal power (issue 16 section 3)

Definition, unit and measurement: docs/liberty.md, "Internal power". The kit
comparison at the kit's 16 PVT points is the "Internal power" section of
[kit-agreement.md](kit-agreement.md) (`make power-agreement`).

## Playback against direct runs

Moved to [power-playback.md](power-playback.md), which `make power-playback`
writes whole (`joulescale power-playback --report`): every output edge, every
input pin's `internal_power` group and every `leakage_power` state of the lab
cells at lab-nominal against a transistor-level run of its own, with one gate
per kind.  The rows that stood here were typed in, and so was their gate line
(`power-playback-worst-error`: no source wrote it, issue 58); by the old
report's own account its two lab-nominal rows of lpflow_clkinvkapwr_2 came
from `make power-playback` and its ten rows at tt_025C_1v80 from hand-run
`joulescale power-playback` commands on a Liberty of that corner.  They are dropped; the generated report covers
lab-nominal only.

## OpenSTA report_power on the lab chain

inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 >
nand2_1 (side inputs tied non-controlling), input slew 0.1 ns, 10 fF on the
output, a 10 ns virtual clock and `set_power_activity -input -activity 0.2
-duty 0.5` (`tcl/chain_power.tcl`), at tt_025C_1v80:

| Liberty | internal (uW) | switching (uW) | leakage (nW) | warnings |
|---|---:|---:|---:|---:|
| ours (the six cells, merged) | 1.978 | 0.921 | 0.040 | 0 |
| the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only) | 2.702 | 1.072 | 0.031 | - |

No command writes this table: nothing in `mk/` or `src/app/` runs
`tcl/chain_power.tcl` at tt_025C_1v80 (`StaPower::chainPower` is called by the
test below only, at lab-nominal, and keeps no numbers); it was not run again
for this report.  Ours is 27 %
below the kit's in internal power on this chain; the per-table
comparison (kit-agreement.md) shows where: the output tables agree within a
few per cent at most points, the input-pin tables are 1.8-2.4x smaller than
the kit's (reports/unmet.md).  `make test` runs the same check at lab-nominal
(PowerSta.ChainReportPowerFromOurLiberty: non-zero internal power, no
warning).
