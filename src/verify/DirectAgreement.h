// Issue 5, part 2: does OpenSTA, reading our Liberty, agree with direct
// transistor-level runs?  Per cell: off-grid (slew, load) points per arc and
// input edge, OpenSTA's delay and output transition (report_dcalc) against a
// one-point ngspice run each (DirectDeck).  Per chain: OpenSTA's path delay
// through six different cells against the whole chain at transistor level.
//
// Usable from tests: pass any Liberty path (a deliberately corrupted copy
// too); the direct side never reads it.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "flow/Characteriser.h"
#include "util/ErrorBound.h"
#include "verify/DirectDeck.h"
#include "verify/DirectPoints.h"
#include "verify/StaDelay.h"

namespace js {

// One point: both sides, the error and a status.
struct DirectComparison {
  DirectPoint point;
  // OpenSTA from the Liberty: the edge it has for this input edge (for a
  // non_unate arc the one matching the direct run's output edge, if any).
  bool staFound = false;
  int staOutputEdge = 0;            // +1 rise, -1 fall, 0 none
  double staDelay = 0, staTransition = 0;   // s
  std::vector<StaEdge> staEdges;    // every edge the Liberty offers for this input edge
  DirectResult direct;              // the reference; direct.outputEdge is its output edge
  // Valid when status is ok or edge_mismatch: every such point is judged,
  // delay and transition each against max(5 %, 2 ps) of the direct value.
  double delayError = 0;            // (sta - direct) / direct
  double transitionError = 0;
  bool delayWithin = false, transitionWithin = false;
  bool judged() const { return status == "ok" || status == "edge_mismatch"; }
  bool withinBound() const { return delayWithin && transitionWithin; }
  // Only for an ok point past its bound: both sides again at the four
  // index-grid points around it (OpenSTA there reads table values).  Worst
  // signed relative error over those corners, and whether every corner is
  // within the bound.  Corners within while the point is not means the error
  // comes from interpolating between them, not from the table values.  A
  // point on the grid is its own check (no further runs).
  bool gridChecked = false;
  double gridDelayError = 0, gridTransitionError = 0;
  bool gridWithin = true;
  int gridUncompared = 0;           // corners where a side failed or the edges differ
  // Folds one grid corner's OpenSTA and direct values into the above.
  void addGridCorner(double staDelay, double directDelay, double staTransition, double directTransition,
                     const ErrorBound& bound);
  // ok | edge_mismatch (output edges differ: a wrong timing_sense) |
  // direct_failed (the direct run's own status in direct.status) | sta_no_arc |
  // outside_axes (OpenSTA read a table off its axes: axesNote says where)
  std::string status;
  std::string axesNote;
};

// Per arc (related_pin, pin, input edge; latch enable also per data level).
struct ArcSummary {
  std::string arc;                  // DirectArc::label()
  std::string relatedPin, pin;      // the Liberty arc (both edges share it)
  size_t points = 0, mismatched = 0;
  size_t failed = 0;                // the direct run failed, or OpenSTA has no such arc
  size_t outsideAxes = 0;           // OpenSTA read the point off a table's axes (extrapolated)
  // Judged: the ok points and the edge-mismatched ones (OpenSTA's value for
  // that input edge, from the other edge's tables), every one against
  // max(5 %, 2 ps).  Where 5 % governs (direct value >= 40 ps) the worst is
  // relative, below it absolute: the two terms of the bound.
  size_t judged = 0, pastBound = 0;
  size_t delayRelative = 0, delayAbsolute = 0;            // judged points on each term of the delay bound
  size_t transitionRelative = 0, transitionAbsolute = 0;
  double worstDelayError = 0;       // signed, largest |relative error| where 5 % governs
  double worstDelayAbsError = 0;    // s, signed, largest |sta - direct| where 2 ps governs
  double worstTransitionError = 0, worstTransitionAbsError = 0;
  // Over the grid corners of the ok points past their bound (DirectComparison::gridChecked).
  size_t outOfTolerance = 0, interpolationOnly = 0;   // ...and of those, corners all within the bound
  double worstGridError = 0;        // signed relative, delay or transition
  bool pass = false;                // judged > 0; no failed, off-axes or mismatched point; none past its bound
  // Adds one point (any status) and sets pass.
  void add(const DirectComparison& c, const ErrorBound& bound);
};

struct CellAgreement {
  std::string cell, liberty, corner;
  std::vector<DirectComparison> points;
  std::vector<ArcSummary> arcs;
  ErrorBound bound;
  bool pass() const;
  // One summary per arc label, in first-seen order, of points whose
  // status and values are set (compareCell; tests).
  static std::vector<ArcSummary> summarise(const std::vector<DirectComparison>& points, const ErrorBound& bound);
  const ArcSummary* arc(const std::string& label) const;
};

struct ChainEdgeAgreement {
  bool inputRises = true;
  StaPath sta;
  ChainDirectResult direct;
  double error = 0;                 // (sta - direct) / direct path delay
  std::string status;               // ok | edge_mismatch | direct_failed | sta_no_path | outside_axes
  std::string axesNote;             // the stages OpenSTA read off a table's axes
  bool pass = false;
};

struct ChainAgreement {
  ChainSpec chain;
  std::string liberty, corner;
  double slew = 0, load = 0;
  std::vector<ChainEdgeAgreement> edges;   // input rise, input fall
  double tolerance = 0.10;
  bool pass() const;
  double worstError() const;               // signed, largest |error|
};

class DirectAgreement {
public:
  struct Options {
    std::string netlist;        // SPICE netlist of the direct runs; "" = the kit's sky130_fd_sc_hd.spice
    std::string workDir;        // sta sessions; "" = <cacheDir>/direct-sta
    unsigned jobs = 2;          // parallel ngspice processes (one per direct point)
    ErrorBound bound;           // every point, delay and transition
    double chainTolerance = 0.10;
  };
  // Fixed seed of the chain points (the cell points use DirectPointGenerator::kSeed).
  static constexpr std::uint32_t kChainSeed = 20250506u;

  explicit DirectAgreement(FlowPaths paths);
  DirectAgreement(FlowPaths paths, Options options);

  // Functions and arcs from the direct netlist's transistors (function deck, cached).
  CellModel cellModel(const std::string& cell);
  // The cell's kit index grid at the corner (slew_scale/load_scale applied) and thresholds.
  void grid(const CellModel& cell, const Corner& corner, CharGrid& grid, Thresholds& th);
  // perArc off-grid points drawn for every arc and input edge of the cell,
  // then the fixed table-corner points (DirectPointGenerator::tableCorners).
  std::vector<DirectPoint> samplePoints(const std::string& cell, const Corner& corner, int perArc,
                                        std::uint32_t seed = DirectPointGenerator::kSeed);
  // Both sides at every point; summary per arc.
  CellAgreement compareCell(const std::string& liberty, const std::string& cell, const Corner& corner,
                            const std::vector<DirectPoint>& points);
  // Off-grid (slew, load) points for the chain, drawn on its last cell's grid.
  std::vector<std::pair<double, double>> chainPoints(const ChainSpec& chain, const Corner& corner, int count,
                                                     std::uint32_t seed = kChainSeed);
  ChainAgreement compareChain(const std::string& liberty, const ChainSpec& chain, const Corner& corner,
                              double slew, double load);

  const Options& options() const { return options_; }

  // The four worst-error columns of an arc row: delay where 5 % governs,
  // where 2 ps governs, then transition the same ("-" where no point fell).
  static std::string worstColumns(const ErrorBound& bound);
  static std::string arcWorsts(const ArcSummary& a);
  // A judged value's error on the term of the bound that governs it: "+1.20 %" or "-3.62 ps".
  static std::string errorText(double sta, double direct, const ErrorBound& bound);
  // Markdown sections for reports/direct-agreement.md.
  static std::string markdownCells(const std::vector<CellAgreement>& cells);
  static std::string markdownChains(const std::vector<ChainAgreement>& chains);

private:
  std::string staDir(const std::string& what);
  std::vector<DirectResult> runPoints(const CellModel& cell, const std::vector<DirectPoint>& points,
                                      const Corner& corner, const Thresholds& th);
  void checkGridCorners(CellAgreement& out, const std::string& liberty, const CellModel& cell, const Corner& corner,
                        const CharGrid& g, const Thresholds& th);
  FlowPaths paths_;
  Options options_;
  std::string modelIdentity_;
  DirectDeck deck_;
};

}  // namespace js
