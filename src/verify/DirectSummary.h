// reports/direct-agreement.md over every corner (issue 11): one row per
// corner x cell x arc, every judged point past its bound listed with its
// values, and one row per chain point.
// And the accuracy gates (issue 44) over what was checked: what
// reports/unmet.md leaves out of the Liberty is never sampled or judged.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "util/ReportFigure.h"
#include "verify/DirectAgreement.h"

namespace js {

// Every judged point is held to max(5 %, 2 ps).  The gates are the worst
// |error| on each term of that bound, for delay and for transition (relative
// where the direct value is 40 ps or more, in ps below), and the chain's over
// its compared edges, each a Gate line.  Nothing judged at all misses (the
// values NaN, lines no check reads as met); so does a corner with no judged
// point.  A term no point fell on is a plain line.  And PREFIX-failed-edges
// (issue 57): every arc edge not judged in full (a failed, off-axes or
// edge-mismatched point, or none judged), every chain edge not compared
// (refused off the axes, failed, mismatched) and every corner with no judged
// point; a path that cannot be judged fails this gate, never a figure.
struct DirectGates {
  std::vector<ReportFigure> figures;   // in report order
  std::vector<std::string> worstRows;  // per figure: the row that gives it ("" when none was judged)
  std::vector<std::string> misses;     // one line per arc or chain edge past its bound, naming it
  std::string notRun;                  // plain lines for a gate with nothing to judge (no chain compared)
  size_t arcs = 0, chainEdges = 0;     // arc edges and compared chain edges the gates are over
  size_t failedEdges = 0;              // edges not judged in full: the failed-edges gate's value
  bool met() const { return misses.empty(); }
  // Each Gate line, then the row that gives its value; a gate with nothing
  // to judge is a plain line, never a 0 % that passes.
  std::string markdown() const;
};

struct DirectSummary {
  static std::string arcRows(const std::vector<CellAgreement>& cells);
  static std::string pointsPastBound(const std::vector<CellAgreement>& cells);
  static std::string chainRows(const std::vector<ChainAgreement>& chains);

  // Gate ids are PREFIX-worst-delay-error, -delay-abs-error,
  // -transition-error, -transition-abs-error, -failed-edges and (withChain) -chain-error:
  // "direct" for `joulescale direct`, "grid-direct" for the V/T grid.
  static DirectGates gates(const std::vector<CellAgreement>& cells, const std::vector<ChainAgreement>& chains,
                           const std::string& prefix = "direct", bool withChain = true, const ErrorBound& bound = {},
                           double chainTolerance = 0.10);

  // `points` without those of arcs the list leaves out of `cell` at `corner`
  // (LeftOutList::arc: both edges, every data level); each item that took
  // one out is appended to `leftOut` once.
  static std::vector<DirectPoint> withoutLeftOut(const std::vector<DirectPoint>& points, const Corner& corner,
                                                 const std::string& cell, const LeftOutList& list,
                                                 std::vector<LeftOutItem>& leftOut);
  // The row of the list that keeps the chain from being checked at this
  // corner (a stage's cell or its arc is left out), or null.
  static const LeftOutItem* chainLeftOut(const ChainSpec& chain, const Corner& corner, const LeftOutList& list);
};

}  // namespace js
