// Our measured timing tables against the kit's shipped Liberty at the same PVT
// point and index point.  The kit's values are the independent reference we
// measure our error against; nothing here ever writes them anywhere but the
// error report.  Error = (ours - kit) / kit, per point.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include <map>

#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/ReportFigure.h"

namespace js {

// One compared point: a row of kit-errors.csv.
struct KitErrorPoint {
  std::string corner;       // our corner's name (lab-nominal)
  std::string kitCorner;    // the kit's PVT point it was compared at (tt_025C_1v80)
  std::string cell, pin, relatedPin, timingType, table;
  double inputNetTransition = 0, totalOutputNetCapacitance = 0;   // s, F
  double ours = 0, kit = 0;                                        // s
  double error = 0;                                                // (ours - kit) / kit
};

// Statistics of the errors of one group of points (a row of kit-summary.csv).
struct KitErrorStats {
  std::string corner;   // a corner name, or "all" over every corner compared
  std::string cell, pin, relatedPin, timingType, table;
  size_t points = 0;
  double medianAbs = 0, maxAbs = 0, signedMean = 0, signedMedian = 0;
};

// What one corner's (or several corners') rows gave.
struct KitComparison {
  std::vector<KitErrorPoint> points;
  std::vector<std::string> failed;      // rows whose status is not ok, one line each
  std::vector<std::string> unmatched;   // rows/arcs without a kit point to compare with
  // Rows on a refined grid (slew_refine/load_refine) between kit index points,
  // inside the kit's axes: no kit value there, so counted and not compared.
  size_t betweenKitPoints = 0;
  size_t comparedRows = 0;
};

// Rise/fall balance of one arc at one corner: signed median error of the rise
// table minus that of the fall table.  Plain netlists lack the layout
// parasitics on both edges alike, so this difference stays small; a fault on
// one edge only (a weak pull-up) moves it.
struct BalanceResult {
  std::string corner, kitCorner, cell, pin, relatedPin, timingType;
  std::string kind;                     // "delay" (cell_rise - cell_fall) or "transition"
  double riseSignedMedian = 0, fallSignedMedian = 0;
  double imbalance = 0;                 // rise - fall, fraction
  double bound = 0;
  bool pass = true;
};

// Balance bounds of one kit PVT point, as fractions.
struct BalanceBound {
  double delay = 0, transition = 0;
};

struct DelayAgreementResult {
  size_t points = 0;
  double medianAbs = 0;                 // over every cell_rise and cell_fall point
  double limit = 0;
  bool pass = false;                    // points > 0 and medianAbs <= limit
};

// What reports/unmet.md leaves out of the written libraries (a corner, or a
// cell at a corner) taken out of the comparison: the gates are over the
// written points; each left-out item keeps its own points, so its figure is
// still measured and reported (ReportFigure::leftOutLine).
struct KitLeftOut {
  LeftOutItem item;
  std::vector<KitErrorPoint> points;    // none when its CSV is missing
};

struct KitWritten {
  std::vector<KitErrorPoint> written;
  std::vector<KitLeftOut> leftOut;      // in order of first point
};

// One accuracy gate on median |delay error| (cell_rise, cell_fall points):
// over all written points, or the worst of per-group medians.
struct KitGate {
  ReportFigure figure;                  // value in %, gate = true
  std::string from;                     // the group that gives a worst-of value, with its median
  std::vector<std::string> misses;      // each group (or the whole) past the bound or without a delay point
  bool met() const { return misses.empty(); }
  std::string markdown() const;         // the Gate line, then the group that gives it
};

class KitAgreement {
public:
  // Tables compared: the delay and transition tables of each arc.
  static const std::vector<std::string>& timingTables();
  static bool isDelayTable(const std::string& table);   // cell_rise, cell_fall

  // The overall median |delay error| must not exceed this: plain netlists
  // carry no layout parasitics, so ours are expected faster than the kit's.
  static constexpr double kDelayMedianLimit = 0.25;
  // The balance bound of a kit PVT point: the largest fault-free |imbalance|
  // over all 7 cells, every arc, at that point, plus kBalanceMargin (table in
  // the .cpp, measurements in reports/kit-agreement.md).  False for a point
  // without a measured bound.
  static bool balanceBound(const std::string& kitCorner, BalanceBound& out);
  static constexpr double kBalanceMargin = 0.05;
  // Kit PVT point named by a kit Liberty path (..._tt_025C_1v80.lib -> tt_025C_1v80).
  static std::string kitCornerOf(const KitLibrary& kit);

  // Compares the timing rows of one corner with the kit Liberty of the same
  // PVT point.  Throws FlowError 1401 if a row's vdd/temp is not the kit's
  // nominal point (comparing different PVT points would measure nothing).
  // Failed rows and rows without a kit point are listed, never compared.
  static void compare(const std::vector<Measurement>& rows, const KitLibrary& kit,
                      const std::string& corner, KitComparison& into);

  // Per corner x cell x arc x table (and, with acrossCorners, the same over
  // all corners with corner = "all").
  static std::vector<KitErrorStats> summarise(const std::vector<KitErrorPoint>& points,
                                              bool perCorner, bool acrossCorners);

  // The checks, on points from compare().
  static DelayAgreementResult checkDelayAgreement(const std::vector<KitErrorPoint>& points,
                                                  double limit = kDelayMedianLimit);
  // Bounds per kit PVT point (balanceBound); FlowError 1402 for a point
  // without one.
  static std::vector<BalanceResult> checkRiseFallBalance(const std::vector<KitErrorPoint>& points);
  // One bound for every point and both kinds (the plain form of the check).
  static std::vector<BalanceResult> checkRiseFallBalance(const std::vector<KitErrorPoint>& points,
                                                         double bound);
  // Same, straight from CSV rows of one corner.
  static DelayAgreementResult checkDelayAgreement(const std::vector<Measurement>& rows,
                                                  const KitLibrary& kit, double limit = kDelayMedianLimit);
  static std::vector<BalanceResult> checkRiseFallBalance(const std::vector<Measurement>& rows,
                                                         const KitLibrary& kit);
  static bool allPass(const std::vector<BalanceResult>& results);
  // kit-compare's report figures.  The result of largest |imbalance| of one
  // kind (nullptr when none); the largest |imbalance| per kit PVT point
  // (first: delay, second: transition); every result by |imbalance| / bound,
  // largest first.
  static const BalanceResult* largestImbalance(const std::vector<BalanceResult>& results, const std::string& kind);
  static std::map<std::string, std::pair<double, double>> largestImbalanceByKitPoint(
      const std::vector<BalanceResult>& results);
  static std::vector<BalanceResult> closestToBound(std::vector<BalanceResult> results);
  // Of the rows over all corners (corner "all"): the one of largest median
  // |error|, and the one of largest single |error| (nullptr when none).
  static const KitErrorStats* largestMedianOverCorners(const std::vector<KitErrorStats>& stats);
  static const KitErrorStats* largestMaxOverCorners(const std::vector<KitErrorStats>& stats);

  static double median(std::vector<double> v);   // NaN when empty
  // Median |error| over the cell_rise and cell_fall points; NaN when none.
  static double medianAbsDelay(const std::vector<KitErrorPoint>& points);

  // Splits points by the list (LeftOutList::cell: the whole corner or the
  // cell).  `corners` maps a point's corner name to its corner (its netlist
  // names the item: ss_n40C_1v28@extracted); FlowError 3645 for a point
  // whose corner is not there.
  static KitWritten splitLeftOut(const std::vector<KitErrorPoint>& points, const std::map<std::string, Corner>& corners,
                                 const LeftOutList& list);
  // The median over all points against `limit` (a fraction).
  static KitGate overallGate(const std::string& id, const std::vector<KitErrorPoint>& points, double limit);
  // The worst per-corner (byCell false) or per-cell median against `limit`;
  // every group past it is named.
  static KitGate worstGroupGate(const std::string& id, const std::vector<KitErrorPoint>& points, double limit,
                                bool byCell);
  // One line per left-out item: ReportFigure::leftOutLine of its own median
  // when its gate is one of `gates` (the list's row is then checked against
  // it), else a plain line naming the item and its gate.
  static std::string leftOutLines(const std::vector<KitLeftOut>& leftOut, const std::vector<KitGate>& gates);

  // CSV text of the outputs.
  static std::string errorsCsv(const std::vector<KitErrorPoint>& points);
  static std::string summaryCsv(const std::vector<KitErrorStats>& stats);
  static std::string balanceCsv(const std::vector<BalanceResult>& results);
};

}  // namespace js
