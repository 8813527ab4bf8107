// The parts of `joulescale monte-carlo` (MonteCarloCommand.cpp), one file
// each: McVmPart.cpp, McSpreadPart.cpp, McPocvPart.cpp; McReport.cpp
// assembles reports/monte-carlo.md from the sections they leave.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "corner/LeftOut.h"
#include "flow/Characteriser.h"
#include "liberty/OcvSigmaWriter.h"

namespace js {

struct McOptions {
  std::string outDir, cacheDir = "cache", reportPath, libDir;
  std::string cornerPath = "corners/lab-nominal.corner";   // pocv: the lab corner
  std::string leftOutPath = LeftOutList::defaultPath();    // pocv: is `pocv CORNER` left out?
  unsigned jobs = 2;
  int samples = 100;
  unsigned seed = 1500;                 // sample i: seed + i
  bool partVm = false, partSpread = false, partPocv = false;
  bool deviceStudy = true;              // S, eta for Eq. 7b from the device study
  int writeSample = -1;                 // >= 0: only write that sample's decks (and .spiceinit) under outDir
  std::vector<double> vdds;             // vm: empty = the trip study's grid
  std::vector<double> temps{25, -40, 125};
  std::vector<std::string> spreadCells; // empty = the lab cells
  std::vector<double> spreadVdds{1.8, 0.6};
  std::string command() const;          // the command line that regenerates the report
};

// sigma/mu of one arc edge or leakage state under the three modes.
struct SpreadRow {
  std::string cell, what, pin, relatedPin;   // what: cell_rise | cell_fall | rise_transition | fall_transition | leakage_power
  std::string when;                          // leakage state or arc side inputs
  double vdd = 0;
  // [mode] -> values over the samples that succeeded; mode: global | mismatch | both
  std::map<std::string, std::vector<double>> values;
  std::map<std::string, int> failed;
};

struct McReport {
  std::string vmSection, spreadSection, pocvSection, runtimeSection;
  std::vector<SpreadRow> spread;            // left by the spread part for the POCV part
  std::string markdown(const McOptions& o) const;
};

// One input edge of the POCV chain check: OpenSTA's path sigma against the
// transistor-level samples'.
struct PocvEdge {
  std::string edge;                         // rise | fall
  double staSigma = 0, spiceSigma = 0;      // s
  int failedSamples = 0;
  // |OpenSTA / SPICE - 1|; NaN when a sample failed or a sigma is not a positive number
  double error() const;
};

// Whether the POCV library is published, and its gates' lines.  An edge
// passes when its error() is within `bound`; the library is published into
// --lib's folder only when both pass and no row of reports/unmet.md's Left
// out table names it (`leftOut`: the `pocv CORNER` rows).  A left-out
// library's edges print as Left out lines (the gate of a row always, so the
// row goes once it passes; another edge when it misses).  Exit 3 (`fail`)
// when an edge misses and the library is not left out, or when an error
// could not be computed (a failed sample is never a pass).
struct PocvVerdict {
  bool publish = false, fail = false;
  std::string lines;                        // Gate, Left out or "not computed" line per edge
  std::string whyNot;                       // why it is not published ("" when it is)
};
constexpr double kPocvBound = 0.20;         // sigma of the chain's delay, OpenSTA against the samples (issue 15)
// FlowError 3625 unless `edges` is one rise and one fall edge.
PocvVerdict pocvVerdict(const std::vector<PocvEdge>& edges, const std::vector<LeftOutItem>& leftOut,
                        double bound = kPocvBound);

// sigma/mu of each arc's table under mismatch at `vdd`, from the spread
// part's rows with two or more samples (leakage not): the POCV tables' ratios.
// Two edges onto one table (the rise and fall input of a non-unate arc): the larger.
std::map<OcvKey, double> mismatchSigmaOverMu(const std::vector<SpreadRow>& spread, double vdd);

// The command's exit code over the parts run: the worst (largest) part's, so
// 0 only when every part returned 0 (a part that missed returns 3).
int worstExitCode(int sofar, int part);

int runVmPart(const FlowPaths& paths, const McOptions& o, McReport& report);
int runSpreadPart(const FlowPaths& paths, const McOptions& o, McReport& report);
int runPocvPart(const FlowPaths& paths, const McOptions& o, McReport& report);

}  // namespace js
