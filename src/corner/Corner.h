// A named corner: process section, supply voltage(s), temperature(s) and the
// kit Liberty it takes its header and index grids from.  Read from corners/*.corner.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "corner/CharGrid.h"
#include "corner/PvtPoint.h"

namespace js {

struct Corner {
  std::string name;                       // lab-nominal
  std::string process = "tt";             // section of combined/sky130.lib.spice
  std::vector<double> vdds;               // volts; the loop runs over all
  std::vector<double> temps;              // degC
  // Rails of their own: pg pin -> its voltages (supply.X = ...).  Every other
  // power pin is on the primary rail and follows `vdds`.  A rail with several
  // voltages is swept inside the vdd loop (a level shifter's input supply).
  std::map<std::string, std::vector<double>> supplies;
  std::string kitCorner;                  // tt_025C_1v80: header and grids
  // Far from the kit (e.g. 0.60 V) the kit's slew/load axes do not span what
  // the cell produces; the kit grid is multiplied by these (docs/liberty.md).
  double slewScale = 1.0;                 // slew_scale
  double loadScale = 1.0;                 // load_scale
  // Each kit interval split into this many (geometric midpoints, 4 significant
  // digits): OpenSTA interpolates bilinearly, and between the kit's slow-slew
  // rows a light-load delay bends by more than 5 % (reports/direct-agreement.md).
  int slewRefine = 1;                     // slew_refine
  int loadRefine = 1;                     // load_refine
  // Kit index positions kept (0-based, before scaling and refining); empty =
  // all.  A reduced grid (the V/T plan's probe: the middle point only).
  std::vector<int> slewPick;              // slew_pick
  std::vector<int> loadPick;              // load_pick
  // netlist: "kit" (the plain SPICE), "extracted" (Magic on the kit's layout,
  // LVS-checked, parasitic C; src/extract/LayoutExtractor) or "extracted-rc"
  // (the same with Magic's extresist resistances).
  std::string netlist = "kit";
  // models: "continuous" (combined/sky130.lib.spice, the default) or
  // "discrete" (ngspice/sky130.lib.spice: the foundry's binned per-corner
  // models, whose ff/ss spread matches the kit's tables; reports/extraction.md).
  std::string models = "continuous";
  // axes = FILE (relative to the corner file): index points chosen per cell
  // from measured interpolation error (corner/IndexAxes.h, `make choose-grid`).
  std::string axesFile;                   // resolved path; "" = none
  // procedures = timing capacitance leakage power (the default: all).  A
  // probe that only asks where a cell switches and how fast runs `timing`
  // alone: near threshold one input-capacitance transient of isobufsrc_4
  // took 5.4 s of ngspice at 0.20 V (corners/lab-vt.plan).
  std::vector<std::string> procedures = allProcedures();
  // window_tries: how often a timing transient's window grows x4 before the
  // point is no_switch (a count: 11 = 1 ns * 4^10, 1 ms).  Near threshold at
  // -40 C the lab cells' edges take longer (the V/T plan's corners).
  int windowTries = 11;
  // transient_steps: the most time steps one timing transient may take (a
  // count); a point that would need more is `step_budget`, not run.  A grown
  // window at an edge-refined step reached 9e6 steps and 16.5 GB (the latch at
  // 0.35 V, -30 C); a settled edge takes at most ~2e5.
  long transientSteps = 1000000;
  static std::vector<std::string> allProcedures() { return {"timing", "capacitance", "leakage", "power"}; }
  bool runs(const std::string& procedure) const;
  std::string description;
  std::string sourcePath;

  // The kit's models are qualified for -40..125 degC (both ends inside).
  static constexpr double kModelTempMin = -40.0, kModelTempMax = 125.0;
  static bool extrapolatedTemperature(double celsius) { return celsius < kModelTempMin || celsius > kModelTempMax; }
  bool extrapolated() const;
  // The kit characterised sky130_fd_sc_hd from 1.28 V to 1.95 V (its 16
  // Liberty files, every supply of their voltage_map at the file's VDD;
  // CornerTest checks the numbers against them).  A corner with a supply
  // outside that is beyond any kit table: said in every output.
  static constexpr double kKitVddMin = 1.28, kKitVddMax = 1.95;
  static bool outsideKitVoltage(double volts) { return volts < kKitVddMin - 1e-9 || volts > kKitVddMax + 1e-9; }
  // Each supply with a voltage outside the kit's range, named with those
  // voltages only: "VDD 0.6 V" (the primary rail, `vdd`), "LOWLVPWR 1.2 0.95 V"
  // (a rail of its own); none when every voltage is inside.
  std::vector<std::string> outsideKitSupplies() const;
  bool outsideKitVoltages() const { return !outsideKitSupplies().empty(); }
  // "LOWLVPWR 0.95 V outside the kit's 1.28..1.95 V",
  // "VDD 0.6 V and KAPWR 1 V outside ..."; "" when every voltage is inside.
  std::string outsideKitNote() const;
  // ", EXTRAPOLATED beyond -40..125 C", ", " + outsideKitNote(), or both; "" for neither.
  std::string rangeNote() const;
  // A pg pin's voltage: its own rail's first voltage, else `vdd`.
  double supplyVoltage(const std::string& pgPin, double vdd) const;
  // The rails with more than one voltage, in name order.
  std::vector<std::string> sweptRails() const;
  // Every combination of vdd and swept-rail voltages, in loop order (vdd
  // outermost, then the swept rails in name order).
  struct SupplyPoint {
    double vdd = 0;
    std::map<std::string, double> rails;   // every rail of its own at this point
    std::string railsText() const;         // "LOWLVPWR=1.2 VPWRIN=1.65"; "" for none
  };
  std::vector<SupplyPoint> supplyPoints() const;
  // Every (vdd, temp) of the corner as a corner of its own, named
  // <name>__<tag> (tt_0p60V_n40C); a single-point corner returns itself.
  std::vector<Corner> points() const;
  PvtPoint pvt() const;   // the first point
  // "tt, VDD 1.8 V, 25 C[, KAPWR 1.2 V]": what the corner is, from its values
  // (the free-text description may say otherwise; the values are what ran).
  std::string summary() const;
  // The kit grid with slew_scale/load_scale and slew_refine/load_refine applied.
  CharGrid scaleGrid(const CharGrid& kitGrid) const;
  // Kit points kept, n-1 geometric points between each pair (4 significant digits).
  static std::vector<double> refineAxis(const std::vector<double>& axis, int n);
};

class CornerReader {
public:
  // Throws FlowError 201 (unreadable), 202 (syntax, unknown key, bad number or
  // unit, missing field) naming file:line.
  static Corner read(const std::string& path);
  static Corner parse(const std::string& text, const std::string& path);
};

}  // namespace js
