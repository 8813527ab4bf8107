// The proof of the V/T model (issue 13): the model against direct runs
// (DirectDeck: one ngspice process per point, .temp, fixed supplies) at
// (VDD, T) points the fit never saw, and the temperature-inversion voltage
// found by bisection on the model against the one found by bisection on
// direct runs.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "cell/CellModel.h"
#include "corner/VtGrid.h"
#include "fit/VtModel.h"
#include "flow/FlowPaths.h"
#include "verify/DirectDeck.h"

namespace js {

struct VtCheckPoint {
  std::string cell, arc;                // DirectArc::label()
  double vdd = 0, temp = 0, slew = 0, load = 0;
  std::string delayTable, transitionTable;   // of the direct run's output edge ("" when it failed)
  std::string region;                   // sub | near | super (docs/vt-model.md)
  bool extrapolated = false;
  DirectResult direct;
  double modelDelay = 0, modelTransition = 0;
  double delayError = 0, transitionError = 0;   // (model - direct) / |direct|
  bool small = false;                   // |direct delay| <= kSmallDelay: delay reported apart
  std::string status;                   // ok | direct_failed | no_model_arc
};

struct VtInversionRow {
  std::string cell, arc, table;
  double cold = 0, hot = 0;             // degC
  double slew = 0, load = 0, vddMin = 0, vddMax = 0;
  std::vector<double> model, direct;    // crossings, V ascending
  std::vector<std::string> gaps;        // direct runs that failed
  std::vector<double> differenceSteps;
  bool pass = false;
  std::string verdict;
};

class VtHeldOut {
public:
  static constexpr double kSmallDelay = 10e-12;   // as the direct check (reports/direct-agreement.md)
  static constexpr double kNearBelow = 0.0, kNearAbove = 0.6;   // V around V_T(T) of the driving device

  VtHeldOut(FlowPaths paths, unsigned jobs);
  // The region of a point: sub below V_T(T) of the driving device, near up
  // to V_T + kNearAbove, super above.
  static std::string region(const VtCellModel& m, bool outputRises, double vdd, double temp);
  // perArc off-grid (slew, load) points per arc at each (vdd, temp): the
  // kit's axes x the model's slew_scale at that VDD (DirectPointGenerator).
  std::vector<VtCheckPoint> check(const VtCellModel& m, const CellModel& cell,
                                  const std::vector<std::pair<double, double>>& points, int perArc) const;
  // Temperature pairs of the grid at the kit's middle (slew, load); VDDs of
  // the grid whose scaled slew axis holds that slew.
  std::vector<VtInversionRow> inversion(const VtCellModel& m, const CellModel& cell, const VtGrid& grid) const;

  // A one-point corner at (vdd, temp) from the model's kit corner.
  static Corner pointCorner(const VtCellModel& m, double vdd, double temp);

private:
  FlowPaths paths_;
  unsigned jobs_;
};

}  // namespace js
