// Chooses a cell's index points from measured interpolation error (issue 11).
// The cell is measured on a dense grid; OpenSTA interpolates a table
// bilinearly between its index points, so for a subset of the dense axes
// every dense point left out ("held back") is interpolated from the subset
// and compared with its measured value.  Points are added one at a time
// (the candidate that lowers the summed excess over the target most; the
// worst alone stalls when the worst point needs a point on both axes) until the worst
// error is within the target or the axes are full.
//
// Two measures of the held-back points (issue 56): the design target that
// steers the search (a fraction, delays above smallDelay), and the accuracy
// gate, max(5 %, 2 ps) at every held-back point, per arc.  The search never
// takes two neighbouring dense points, so every interval of the chosen axes
// (and every cell of the table) holds a held-back point the gate judges.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "corner/CharGrid.h"
#include "corner/IndexAxes.h"
#include "table/CellTables.h"
#include "util/ErrorBound.h"

namespace js {

struct GridChoiceResult {
  std::vector<size_t> slewIndex, loadIndex;    // into the dense axes, ascending
  std::vector<double> slews, loads;            // the chosen values
  double worstDelayError = 0;                  // signed, held-back points with |delay| > smallDelay
  double worstTransitionError = 0;             // signed, every held-back point
  std::string worstDelayAt, worstTransitionAt;
  double excess = 0;                           // sum over held-back points of max(0, |error| - target)
  bool metTarget = false;
  // The gate: per arc (relatedPin, pin), every held-back point on its term of the bound.
  std::vector<HeldBackArc> arcs;
  size_t unjudgedSlewIntervals = 0, unjudgedLoadIntervals = 0;   // neighbouring dense points chosen
  double gateExcess = 0;                       // sum over held-back points of max(0, |error| - bound)
  bool withinBound = false;                    // every arc within, every interval judged
};

class GridChoice {
public:
  struct Options {
    double target = 0.02;          // worst |error| wanted, a fraction of the value
    double smallDelay = 10e-12;    // delays at or below are not judged in %
    size_t maxPoints = 13;         // per axis
    ErrorBound bound;              // the gate
  };
  // Bilinear interpolation over (xs, ys) of the values at (x, y), as OpenSTA
  // does inside a table (Table2::findValue): linear in each axis.
  static double bilinear(const std::vector<double>& xs, const std::vector<double>& ys,
                         const std::vector<std::vector<double>>& v, double x, double y);
  // Worst held-back errors of the subset (slewIndex x loadIndex) of the dense tables.
  static GridChoiceResult evaluate(const CellTables& dense, const std::vector<size_t>& slewIndex,
                                   const std::vector<size_t>& loadIndex, const Options& options);
  // candidates*: the dense indices the choice may take; forced*: the ones it
  // must (kit points, axis ends).  FlowError 3010 when a table has a failed point.
  static GridChoiceResult choose(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                 const std::vector<size_t>& loadCandidates, const std::vector<size_t>& forcedSlews,
                                 const std::vector<size_t>& forcedLoads, const Options& options);
  // The slew span a corner far from the kit builds its axes over
  // (choose-grid): from the span cells' kit grids, the smallest first slew ..
  // the largest last slew; from a probe's rows, the fastest .. the slowest
  // rise or fall output transition (0 .. 0 when there is none).
  static std::pair<double, double> kitSlewSpan(const std::vector<CharGrid>& kitGrids);
  static std::pair<double, double> transitionSpan(const std::vector<std::vector<Measurement>>& probeRows);
  // Of two results, the one choose() keeps: within the gate's bound first;
  // then within the target with fewer table points, else the lower worst
  // held-back error (ties: the first).
  static const GridChoiceResult& better(const GridChoiceResult& a, const GridChoiceResult& b);
  // The two greedy searches choose() compares.  addPoints: from the forced
  // points, the candidate that lowers the summed excess most, one at a time.
  // dropPoints: from every candidate, the point whose absence raises the
  // worst held-back error least, one at a time.
  static GridChoiceResult addPoints(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                    const std::vector<size_t>& loadCandidates, const std::vector<size_t>& forcedSlews,
                                    const std::vector<size_t>& forcedLoads, const Options& options);
  // From a result of either search: the best single move of one unforced
  // point to another candidate (never beside a chosen one), repeated while a
  // move lowers the result (within the bound first, then the summed excess
  // over it, then the worst error against the target).
  static GridChoiceResult movePoints(const CellTables& dense, const GridChoiceResult& start,
                                     const std::vector<size_t>& slewCandidates,
                                     const std::vector<size_t>& loadCandidates, const std::vector<size_t>& forcedSlews,
                                     const std::vector<size_t>& forcedLoads, const Options& options);
  static GridChoiceResult dropPoints(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                     const std::vector<size_t>& loadCandidates, const std::vector<size_t>& forcedSlews,
                                     const std::vector<size_t>& forcedLoads, const Options& options);
};

}  // namespace js
