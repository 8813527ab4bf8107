// The accuracy gate between a written table's index points (issue 56): at
// every held-back point of the dense grid `choose-grid` measured (recorded per
// arc in the corner's axes file), OpenSTA's bilinear interpolation between
// the written points is within max(5 %, 2 ps) of the measured value.  Every
// cell written at every corner is judged: a cell with no dense measurement, or
// with an interval of its axes that holds no held-back point, is not judged,
// and that fails the gate unless reports/unmet.md leaves the cell out.  Items
// the list leaves out for one of these gates are reported on their own lines
// and do not count; items left out for any other gate are judged like the rest.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"
#include "corner/IndexAxes.h"
#include "corner/LeftOut.h"
#include "util/ErrorBound.h"
#include "util/ReportFigure.h"

namespace js {

// One cell written at one corner, with its record (null: none in an axes file).
struct HeldBackEntry {
  Corner corner;
  std::string cell;            // full name
  const CellAxes* record = nullptr;
};

struct HeldBackVerdict {
  std::vector<ReportFigure> figures;     // the gate lines, in report order
  std::vector<std::string> worstRows;    // per figure: where its value comes from ("" when none)
  std::vector<std::string> misses;       // one line per arc past its bound or cell not judged
  std::string leftOutLines;              // "- Left out `ITEM` (`gate`): ..." lines
  std::string markdown() const;
};

class HeldBackGate {
public:
  // heldback-worst-delay-error, -delay-abs-error, -transition-error,
  // -transition-abs-error, heldback-unjudged-cells.
  static const std::vector<std::string>& gateIds();
  static HeldBackVerdict judge(const std::vector<HeldBackEntry>& entries, const LeftOutList& leftOut,
                               const ErrorBound& bound = {});
};

}  // namespace js
