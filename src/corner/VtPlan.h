// The V/T model's characterisation plan (corners/*.plan, docs/vt-model.md):
// the fit points (VDDs x temperatures); the selection points, direct runs
// that choose each cell's design; and the held-out points, the test set:
// fixed before any fit, never simulated inside the fit's sessions, and
// choosing nothing (no selection VDD or temperature is a held-out one).
//
//   name = vt-fit
//   process = tt
//   kit_corner = tt_025C_1v80          header and index grids
//   fit_vdd = 0.25 0.30 ...            ascending
//   fit_temperature = -40 0 25 85 125
//   select_vdd = 0.375 0.625 ...       each strictly between two fit VDDs
//   select_temperature = -20 50 100    each strictly between two fit temperatures
//   held_out_vdd = 0.325 0.475 ...     the same, and none a selection VDD
//   held_out_temperature = -35 15 ...  the same, and none a selection temperature
//   reference_vdd = 1.80               where the kit's slew axis holds as it is
//   reference_temperature = 25         (a fit point)
//   window_tries = 15                  its sessions' window_tries (Corner)
//   procedures = timing capacitance leakage   of the fit points (the default)
//
// A probe session (one per cell: the kit's middle slew and load at every fit
// point) finds where the cell switches and its own output edge there; each
// fit point where every arc switched is then one session of its own, its
// slew axis the kit's x the probe's edge relative to the reference point's.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"

namespace js {

struct VtPlan {
  std::string name, description, process = "tt", kitCorner, sourcePath;
  std::vector<double> fitVdds, fitTemps, selectVdds, selectTemps, heldOutVdds, heldOutTemps;
  double referenceVdd = 0, referenceTemp = 0;
  int windowTries = 11;   // window_tries of its sessions (Corner::windowTries)
  // procedures of its fit points: the model needs timing, its Liberty also
  // capacitance and leakage (input-pin internal power is not part of it).
  std::vector<std::string> procedures = {"timing", "capacitance", "leakage"};

  // Every selection VDD x every selection temperature.
  std::vector<std::pair<double, double>> selectPoints() const;
  // Every held-out VDD x every held-out temperature.
  std::vector<std::pair<double, double>> heldOutPoints() const;
  // The probe: every fit point, the kit grid's middle slew and load only.
  Corner probeCorner(size_t kitSlews, size_t kitLoads) const;
  // One fit point as a corner of its own (slew axis x slewScale).
  Corner pointCorner(double vdd, double temp, double slewScale) const;
  // "tt_0p45V_n40C": a point's tag, as PvtPoint writes it.
  static std::string tag(double vdd, double temp);
};

class VtPlanReader {
public:
  // FlowError (docs/messages.md) naming file:line: unreadable, a syntax
  // error, unknown key or missing field, a selection or held-out value on or
  // outside the fit values, a held-out value that is also a selection value.
  static VtPlan read(const std::string& path);
  static VtPlan parse(const std::string& text, const std::string& path);
};

}  // namespace js
