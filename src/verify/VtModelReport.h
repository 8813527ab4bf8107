// reports/vt-model.md and the held-out CSV of `joulescale vt-model`: every
// design of the model against the same held-out direct runs, the kept
// design's figures per cell and VDD region, and how the model was fitted.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "corner/LeftOut.h"
#include "corner/VtPlan.h"
#include "fit/VtModel.h"
#include "verify/VtHeldOut.h"

namespace js {

struct VtCellRun {
  VtCellModel model;
  std::vector<VtCheckPoint> checks;
  std::vector<VtInversionRow> inversion;
  double fitSeconds = 0, checkSeconds = 0, inversionSeconds = 0;
};

// The worst errors of one design over a set of held-out points: the largest
// magnitude of each, its sign kept; worst() is the larger of the two.
struct VtWorst {
  size_t judged = 0, small = 0, rampJudged = 0, uncorrected = 0, interpolated = 0, missing = 0;
  double delay = 0, strictDelay = 0, transition = 0, smallAbs = 0;
  std::string delayAt, transitionAt;
  double worst() const { return std::max(std::fabs(delay), std::fabs(transition)); }
  void add(const VtCheckPoint& c, size_t design);
};

class VtModelReport {
public:
  static constexpr double kTolerance = 0.05;   // the mission's 5 % against direct runs
  static constexpr double kInversionStep = 0.025;   // V: the datasheet sweep's step, the inversion bar
  static std::string heldOutCsv(const std::vector<VtCheckPoint>& checks);
  // The design with the smallest worst error over every cell and region.
  static VtDesign best(const std::vector<VtCellRun>& runs);
  // The report.  Each (cell, region) held-out figure is a gate (bound 5 %,
  // and no point without a value) unless reports/unmet.md's Left out table
  // names `vt-model CELL REGION`: then it is still measured and printed as a
  // Left out line, and decides nothing.  The inversion rows are a gate per
  // cell over the rows with no crossing in a left-out region.  allPass: every
  // gate met over what is written and no direct run failed.
  static std::string write(const std::vector<VtCellRun>& runs, const std::string& command, const VtPlan& plan,
                           const std::string& outDir, const std::vector<std::pair<double, double>>& points, int perArc,
                           const LeftOutList& leftOut, bool& allPass);
  // lpflow_clkinvkapwr_2 -> lpflow-clkinvkapwr-2 (figure ids are [a-z0-9-]).
  static std::string figureName(const std::string& cell);
};

}  // namespace js
