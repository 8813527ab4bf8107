// reports/vt-model.md and the CSVs of `joulescale vt-model`: every design of
// a cell's model against direct runs at the plan's selection points, which
// choose the cell's design; that design alone against direct runs at the
// held-out points (the test set, which chooses nothing), per cell and VDD
// region; and how the model was fitted.
#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "corner/LeftOut.h"
#include "corner/VtPlan.h"
#include "fit/VtModel.h"
#include "verify/VtHeldOut.h"

namespace js {

struct VtCellRun {
  VtCellModel model;                      // model.design: chosen on `selection`
  std::vector<VtCheckPoint> selection;    // at the plan's selection points: choose the design
  std::vector<VtCheckPoint> checks;       // at the held-out points: judge it
  std::vector<VtInversionRow> inversion;
  double fitSeconds = 0, selectSeconds = 0, checkSeconds = 0, inversionSeconds = 0;
};

// The worst errors of one design over a set of held-out points: the largest
// magnitude of each, its sign kept; worst() is the larger of the two.
struct VtWorst {
  size_t judged = 0, small = 0, rampJudged = 0, uncorrected = 0, interpolated = 0, missing = 0;
  double delay = 0, strictDelay = 0, transition = 0, smallAbs = 0;
  std::string delayAt, transitionAt;
  double worst() const { return std::max(std::fabs(delay), std::fabs(transition)); }
  size_t points() const { return judged + small + missing; }   // switching points of the set (judged or not)
  void add(const VtCheckPoint& c, size_t design);
};

class VtModelReport {
public:
  static constexpr double kTolerance = 0.05;   // the mission's 5 % against direct runs
  static constexpr double kInversionStep = 0.025;   // V: the datasheet sweep's step, the inversion bar
  static std::string heldOutCsv(const std::vector<VtCheckPoint>& checks);
  // A cell's design from its selection points: the fewest VDD regions over
  // 5 % (a point without a value counts as over), then the smallest worst
  // error; on a tie the earlier of allDesigns().  None when no selection
  // point switched.
  static std::optional<VtDesign> chooseDesign(const std::vector<VtCheckPoint>& selection);
  // The report.  Each (cell, region) held-out figure of the cell's own
  // design (model.design, required) is a gate (bound 5 %,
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
