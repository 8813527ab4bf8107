// What OpenSTA computes from a Liberty file: arc delays and output slews of
// one cell (report_dcalc, tcl/dcalc_cell.tcl) and the path delay through a
// chain (report_checks, tcl/chain_path.tcl).  SI units out.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "verify/DirectDeck.h"

namespace js {

// One "FROM ^ -> TO v" block of report_dcalc.
struct StaEdge {
  std::string from, to;
  bool inputRises = true, outputRises = true;
  double delay = 0, slew = 0;   // s
};

struct StaArcQuery {
  std::string relatedPin, pin;
  double slew = 0, load = 0;    // s, F
};

struct StaPathStage {
  std::string pin;               // u3/X
  bool rises = true;
  double arrival = 0, slew = 0;  // s
};

struct StaPath {
  bool inputRises = true;
  bool found = false;
  double arrival = 0;            // data arrival time at the output port, s
  bool outputRises = true;
  double outputSlew = 0;
  std::vector<StaPathStage> stages;   // cell output pins along the path
};

class StaDelay {
public:
  // One sta session for all queries of one cell: per query every edge the
  // Liberty has for related_pin -> pin.  workDir keeps script and log.
  static std::vector<std::vector<StaEdge>> cellArcs(const std::string& liberty, const CellModel& cell,
                                                    const std::vector<StaArcQuery>& queries,
                                                    const std::string& workDir);
  // Rise (index 0) and fall (1) at the chain input.
  // models: the stages' cell models (pins and roles), DirectDeck::chainModels.
  static std::vector<StaPath> chainPaths(const std::string& liberty, const ChainSpec& chain,
                                         const std::vector<CellModel>& models, double slew, double load,
                                         const std::string& workDir);

  // One-cell netlist (every signal pin on a port of the same name, instance u).
  static std::string cellVerilog(const CellModel& cell, const std::string& top);
  static std::string chainVerilog(const ChainSpec& chain, const std::vector<CellModel>& models,
                                  const std::string& top);
  // Parsers, for tests: JS_POINT-separated report_dcalc output, and
  // JS_PATH-separated report_checks output.  Values in ns are returned in s.
  static std::vector<std::vector<StaEdge>> parseDcalc(const std::string& output, size_t points);
  static std::vector<StaPath> parsePaths(const std::string& output);
};

}  // namespace js
