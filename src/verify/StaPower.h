// OpenSTA's report_power of the lab chain from a Liberty file
// (tcl/chain_power.tcl): the check that our internal_power groups are read and
// used (issue 16 section 3).  Watts out.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "verify/DirectDeck.h"

namespace js {

struct StaPowerTotals {
  double internal = 0, switching = 0, leakage = 0, total = 0;   // W
};

class StaPower {
public:
  // activity: input transitions per clock period (set_power_activity -input);
  // period in s.  FlowError 1311 (StaSession) on any Warning/Error line,
  // 3419 when the report has no Total line.
  static StaPowerTotals chainPower(const std::string& liberty, const ChainSpec& chain,
                                   const std::vector<CellModel>& models, double slew, double load, double period,
                                   double activity, const std::string& workDir);
  static StaPowerTotals parseTotals(const std::string& output, const std::string& where);
};

}  // namespace js
