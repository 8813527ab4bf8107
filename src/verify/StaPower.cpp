#include "verify/StaPower.h"

#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/StaDelay.h"
#include "verify/StaSession.h"

namespace js {

StaPowerTotals StaPower::parseTotals(const std::string& output, const std::string& where) {
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string word;
    StaPowerTotals t;
    if (ls >> word && word == "Total" && ls >> t.internal >> t.switching >> t.leakage >> t.total) return t;
  }
  throw FlowError(3419, where, "report_power printed no Total line");
}

StaPowerTotals StaPower::chainPower(const std::string& liberty, const ChainSpec& chain,
                                    const std::vector<CellModel>& models, double slew, double load, double period,
                                    double activity, const std::string& workDir) {
  std::string out = StaSession::run("chain_power.tcl",
                                    {{"LIBERTY", absolutePath(liberty)},
                                     {"VERILOG", "chain.v"},
                                     {"TOP", "js_chain"},
                                     {"PERIOD", formatDouble(period / 1e-9, 8)},
                                     {"SLEW", formatDouble(slew / 1e-9, 8)},
                                     {"LOAD", formatDouble(load / 1e-12, 8)},
                                     {"ACTIVITY", formatDouble(activity, 6)},
                                     {"INPUT", "in"},
                                     {"OUTPUT", "out"}},
                                    {{"chain.v", StaDelay::chainVerilog(chain, models, "js_chain")}}, workDir,
                                    "chain power in " + liberty);
  return parseTotals(out, workDir + "/sta.log");
}

}  // namespace js
