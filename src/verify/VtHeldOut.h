// The proof of the V/T model (issue 22): the model against direct runs
// (DirectDeck: one ngspice process per point, `.temp`, fixed supplies, no
// loop) at the plan's held-out (VDD, T) points, off-grid (slew, load) points
// drawn with a fixed seed on the kit's index x the slew scale there; and the
// temperature-inversion voltage from the model against direct bisection.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "fit/VtModel.h"
#include "flow/FlowPaths.h"
#include "verify/DirectDeck.h"

namespace js {

struct VtDesignError {
  VtPrediction delay, transition;
  double delayError = 0;        // (model - direct) / VtHeldOut::judgedAgainst(direct, slew)
  double strictDelayError = 0;  // (model - direct) / |direct|
  double transitionError = 0;   // (model - direct) / direct
};

struct VtCheckPoint {
  std::string cell, arc;                // DirectArc::label()
  double vdd = 0, temp = 0, slew = 0, load = 0;
  std::string delayTable, transitionTable;   // of the direct run's output edge
  std::string region;                   // vtRegion(vdd) (corner/LeftOut.h)
  bool placed = true;                   // the plan's switching points reach (vdd, temp)
  DirectResult direct;
  std::vector<VtDesignError> designs;   // allDesigns() order
  bool small = false;                   // |direct delay| <= kSmallDelay: reported apart, absolute
  bool rampJudged = false;              // judged against more than |direct delay| (the ramp share, capped)
  // ok | no_switch (direct did not switch) | not_settled (its output stays short
  // of a rail) | direct_failed | no_model_arc
  std::string status;
};

// One inversion row: an arc's table at one reference slew and temperature
// pair; the VDDs where the two temperatures give the same value.
struct VtInversionRow {
  std::string cell, arc, table;
  std::string reference;                // kit-middle | self-consistent
  double cold = 0, hot = 0;             // degC
  double load = 0, vddMin = 0, vddMax = 0;
  std::vector<double> model, direct;    // crossings, V ascending
  std::vector<std::string> gaps;        // direct runs that failed or did not switch
  std::vector<double> differenceSteps;  // |model - direct| / step, per crossing
  bool pass = false;
  std::string verdict;
};

class VtHeldOut {
public:
  static constexpr double kSmallDelay = 10e-12;   // the 10 ps floor, as reports/direct-agreement.md
  // A delay small against its own input ramp is judged against this share
  // of the ramp as well (docs/vt-model.md "Small delays": the measured reason),
  // but never against more than twice itself: a wider bound for a class of
  // arcs is at most twice the requirement's (10 % of the delay for 5 %).
  static constexpr double kRampShare = 0.1;
  static constexpr double kWiderBoundCap = 2.0;
  // What (model - direct) is divided by: max(|direct|, min(kRampShare x slew, kWiderBoundCap x |direct|)).
  static double judgedAgainst(double directDelay, double slew);

  VtHeldOut(FlowPaths paths, unsigned jobs);
  // perArc off-grid points per input edge of every arc at each (vdd, temp).
  std::vector<VtCheckPoint> check(const VtCellModel& m, const CellModel& cell,
                                  const std::vector<std::pair<double, double>>& points, int perArc) const;
  // The inversion voltage of every arc's delay and transition for -40/25,
  // 25/125 and -40/125 C, at the kit's middle (slew, load) and at a
  // self-consistent slew (the model's own output transition of that edge at
  // that load and (VDD, T), used by both methods): bisection on the model
  // (5 mV scan) against direct runs (a scan at kDirectScan, then bisection
  // until the bracket is below a quarter of `step`).  A row passes when both
  // find the same number of crossings, each within one step.
  std::vector<VtInversionRow> inversion(const VtCellModel& m, const CellModel& cell, VtDesign design,
                                        double step) const;
  static const std::vector<double>& directScan();
  // Where the inversion scans start: the highest of the temperatures' lowest
  // switching VDDs, so every temperature compared switches from there up.
  static double lowestScannedVdd(const SlewReference& ref, const std::vector<double>& temps);
  // The fixed point s = transition(VDD, T, s, load) of an edge on the model.
  static double selfConsistentSlew(const VtCellModel& m, const VtEdgeModel& edge, double vdd, double temp, double load,
                                   VtDesign design);
  // A one-point corner at (vdd, temp) for the direct runs and a model Liberty.
  static Corner pointCorner(const VtCellModel& m, double vdd, double temp);
  // The slew scale for direct points at (vdd, temp): the model's where its
  // switching points reach, else the nearest hotter temperature's at that VDD.
  static double checkScale(const VtCellModel& m, double vdd, double temp, bool& placed);

private:
  FlowPaths paths_;
  unsigned jobs_;
};

}  // namespace js
