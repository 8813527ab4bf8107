// The parts of `joulescale monte-carlo` (MonteCarloCommand.cpp), one file
// each: McVmPart.cpp, McSpreadPart.cpp, McPocvPart.cpp; McReport.cpp
// assembles reports/monte-carlo.md from the sections they leave.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "flow/Characteriser.h"

namespace js {

struct McOptions {
  std::string outDir, cacheDir = "cache", reportPath, libDir;
  std::string cornerPath = "corners/lab-nominal.corner";   // pocv: the lab corner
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
  std::vector<std::string> unmet;           // rows for reports/unmet.md
  std::string markdown(const McOptions& o) const;
};

int runVmPart(const FlowPaths& paths, const McOptions& o, McReport& report);
int runSpreadPart(const FlowPaths& paths, const McOptions& o, McReport& report);
int runPocvPart(const FlowPaths& paths, const McOptions& o, McReport& report);

}  // namespace js
