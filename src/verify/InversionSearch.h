// Issue 12, part 2: the temperature-inversion voltage of every arc -- the VDD
// at which an arc's delay (or output transition) is the same at two stated
// temperatures -- found by bisection on VDD two ways:
//   liberty: OpenSTA's delay from each grid point's Liberty (report_dcalc),
//            linear in VDD between grid VDDs;
//   direct:  one-point direct decks (DirectDeck: no loop, .temp, fixed
//            supplies) at every grid VDD and then at each bisection step,
//            until the bracket is below a quarter of the grid step.
// A sign change of d(T1) - d(T2) between neighbouring grid VDDs is a
// crossing; none in the grid's VDD range is "none in range" (never clamped to
// an end); several are all reported.  The two methods agree when they find
// the same number of crossings, each within one grid step of the other.
#pragma once
#include <string>
#include <vector>

#include "corner/VtGrid.h"
#include "flow/FlowPaths.h"
#include "verify/DirectDeck.h"

namespace js {

struct TempPair {
  double cold = 0, hot = 0;
  std::string text() const;   // "-40/25 C"
};

// One method's answer for one arc, table and pair.
struct InversionSide {
  std::vector<double> crossings;   // V, ascending; empty = none in range
  std::vector<std::string> gaps;   // grid VDDs left out: "1.2 V at -40 C: no_switch (...)"
  int directRuns = 0;              // direct: runs made (grid scan + bisection)
};

struct InversionRow {
  std::string cell, arc;           // DirectArc::label(): "A ^ -> Y"
  std::string table;               // cell_rise | cell_fall | rise_transition | fall_transition
  TempPair pair;
  double slew = 0, load = 0;       // the reference point, s and F
  double vddMin = 0, vddMax = 0;   // the VDD range searched (grid VDDs with the reference inside the table)
  InversionSide liberty, direct;
  std::vector<double> differenceSteps;   // |liberty - direct| per crossing, in grid steps
  bool pass = false;
  std::string verdict;             // "pass", "fail: 1 crossing from Liberty, none from direct"...
  bool extrapolated = false;       // a temperature outside -40..125 C
  std::string crossingText(const InversionSide& s) const;   // "1.263 V" | "none in range (up to 1.4 V)"
};

// The delay (or transition) of one table at the reference point at every
// grid VDD, both temperatures: what the crossings were found on.
struct InversionSamples {
  std::string cell, arc, table;
  double temp = 0;
  std::vector<double> vdd, liberty, direct;   // NaN where that side has no value
};

class InversionSearch {
public:
  struct Options {
    unsigned jobs = 2;
    std::vector<TempPair> pairs = {{-40, 25}, {25, 125}, {-40, 125}};
    std::string workDir;         // sta sessions; "" = <cacheDir>/inversion-sta
  };
  InversionSearch(FlowPaths paths, VtGrid grid, Options options);

  // Every arc and input edge of the cell; tables cell_* and *_transition of
  // the output edge; every pair whose temperatures are both in the grid.
  // libDir holds one Liberty per point, <libDir>/<tag>.lib.
  std::vector<InversionRow> searchCell(const std::string& cell, const std::string& libDir);
  const std::vector<InversionSamples>& samples() const { return samples_; }

  // Sign changes of f over ascending x (NaN skipped), each refined by
  // bisection on the linear interpolant to 1e-6 V; a zero at a sample is a
  // crossing there.  For the Liberty side and tests.
  static std::vector<double> linearCrossings(const std::vector<double>& x, const std::vector<double>& f);

  static std::string markdown(const std::vector<InversionRow>& rows, const std::string& gridPath);
  static std::string csv(const std::vector<InversionRow>& rows);
  static std::string samplesCsv(const std::vector<InversionSamples>& samples);

private:
  FlowPaths paths_;
  VtGrid grid_;
  Options options_;
  std::vector<InversionSamples> samples_;
};

}  // namespace js
