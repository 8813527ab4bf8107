#include "verify/AxisCoverage.h"

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

// Outside with a relative margin for the 7-digit rounding of the Liberty numbers.
std::string axisCheck(const std::vector<double>& axis, double v, const char* what, const char* unit,
                      const std::string& table) {
  if (axis.empty()) return "";
  const double eps = 1e-6;
  if (v < axis.front() * (1 - eps))
    return std::string(what) + " " + formatDouble(v, 4) + " " + unit + " below the axis start " +
           formatDouble(axis.front(), 4) + " " + unit + " of " + table;
  if (v > axis.back() * (1 + eps))
    return std::string(what) + " " + formatDouble(v, 4) + " " + unit + " beyond the axis end " +
           formatDouble(axis.back(), 4) + " " + unit + " of " + table;
  return "";
}

}  // namespace

AxisCoverage::AxisCoverage(const std::string& liberty) : lib_(LibertyLibrary::read(liberty)) {}

std::string AxisCoverage::outside(const std::string& cellName, const std::string& relatedPin, const std::string& pin,
                                  double slew, double load) const {
  const LibCell* cell = lib_.cell(cellName);
  if (!cell) throw FlowError(3020, lib_.path(), "no cell " + cellName);
  for (const LibTiming* t : cell->delayArcs(pin)) {
    if (t->relatedPin != relatedPin) continue;
    for (const auto& kv : t->tables) {
      const LibTable& tab = kv.second;
      std::string where = cellName + " " + relatedPin + "->" + pin + " " + kv.first;
      for (size_t k = 0; k < tab.variables.size() && k < tab.axes.size(); ++k) {
        std::string s;
        if (tab.variables[k] == "input_net_transition") s = axisCheck(tab.axes[k], slew, "slew", "s", where);
        if (tab.variables[k] == "total_output_net_capacitance") s = axisCheck(tab.axes[k], load, "load", "F", where);
        if (!s.empty()) return s;
      }
    }
  }
  return "";
}

std::string AxisCoverage::outsideChain(const ChainSpec& chain, const StaPath& path, double slew, double load) const {
  std::string out;
  for (size_t k = 0; k < chain.stages.size(); ++k) {
    const ChainStage& st = chain.stages[k];
    double in = k == 0 ? slew : (k - 1 < path.stages.size() ? path.stages[k - 1].slew : 0);
    if (k > 0 && k - 1 >= path.stages.size()) continue;   // OpenSTA reported no such stage: the path status says so
    double c = load;
    if (k + 1 < chain.stages.size()) {
      const ChainStage& next = chain.stages[k + 1];
      const LibCell* nc = lib_.cell(next.cell);
      const LibPin* p = nc ? nc->pin(next.inPin) : nullptr;
      if (!p) throw FlowError(3021, lib_.path(), "no pin " + next.inPin + " of " + next.cell);
      c = p->capacitance;
    }
    std::string s = outside(st.cell, st.inPin, st.outPin, in, c);
    if (!s.empty()) out += (out.empty() ? "" : "; ") + std::string("u") + std::to_string(k + 1) + ": " + s;
  }
  return out;
}

}  // namespace js
