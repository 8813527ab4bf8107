#include "table/PowerTables.h"

#include <cmath>
#include <limits>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

bool isPower(const std::string& t) { return t == "rise_power" || t == "fall_power"; }

size_t indexOf(const std::vector<double>& axis, double v) {
  for (size_t i = 0; i < axis.size(); ++i)
    if (std::fabs(axis[i] - v) <= 1e-6 * std::max(std::fabs(axis[i]), std::fabs(v))) return i;
  return axis.size();
}

std::string groupName(const PowerGroup& g) {
  std::string s = g.relatedPin.empty() ? "input " + g.pin : g.relatedPin + "->" + g.pin;
  if (!g.when.empty()) s += " when " + g.when;
  return s;
}

}  // namespace

void PowerTables::add(CellTables& out, const std::vector<Measurement>& rows, const CellModel& cell,
                      std::vector<bool>& used, const std::string& where) {
  bool any = false;
  for (const auto& r : rows) any = any || isPower(r.table);
  if (!any) return;
  const double nan = std::numeric_limits<double>::quiet_NaN();

  // Groups in first-appearance order; an output group per arc of the model.
  auto find = [&](const std::string& pin, const std::string& related, const std::string& when) -> PowerGroup* {
    for (auto& g : out.power)
      if (g.pin == pin && g.relatedPin == related && g.when == when) return &g;
    return nullptr;
  };
  for (size_t k = 0; k < rows.size(); ++k) {
    const Measurement& r = rows[k];
    if (!isPower(r.table)) continue;
    bool input = r.relatedPin.empty();
    if (!input) {
      bool known = false;
      for (const auto& a : cell.arcs) known = known || (a.pin == r.pin && a.relatedPin == r.relatedPin && a.when == r.when);
      if (!known)
        throw FlowError(3406, where + " (" + cell.name + " " + r.relatedPin + "->" + r.pin + " " + r.table + ")",
                        "power row of an arc the cell model does not have");
    }
    PowerGroup* g = find(r.pin, r.relatedPin, r.when);
    if (!g) {
      out.power.push_back({r.pin, r.relatedPin, r.when, {}});
      g = &out.power.back();
      for (const char* name : {"rise_power", "fall_power"}) {
        NldmTable t;
        t.name = name;
        t.index1 = out.slews;
        if (!input) t.index2 = out.loads;
        size_t cols = input ? 1 : out.loads.size();
        t.values.assign(out.slews.size(), std::vector<double>(cols, nan));
        t.status.assign(out.slews.size(), std::vector<std::string>(cols));
        g->tables.push_back(t);
      }
    }
    NldmTable& t = g->tables[r.table == "rise_power" ? 0 : 1];
    size_t i = indexOf(out.slews, r.inputNetTransition);
    size_t j = input ? 0 : indexOf(out.loads, r.totalOutputNetCapacitance);
    std::string at = where + " (" + cell.name + " " + groupName(*g) + " " + r.table + ")";
    if (i == out.slews.size() || (!input && j == out.loads.size()))
      throw FlowError(3407, at, "point off the delay grid: input_net_transition " +
                                    formatDouble(r.inputNetTransition) + " s, total_output_net_capacitance " +
                                    formatDouble(r.totalOutputNetCapacitance) + " F");
    if (!t.status[i][j].empty())
      throw FlowError(3403, at, "point measured twice: input_net_transition " + formatDouble(r.inputNetTransition) +
                                    " s, total_output_net_capacitance " +
                                    formatDouble(r.totalOutputNetCapacitance) + " F");
    t.values[i][j] = r.value;
    t.status[i][j] = r.status;
    used[k] = true;
  }
  for (const auto& g : out.power)
    for (const auto& t : g.tables)
      for (size_t i = 0; i < t.status.size(); ++i)
        for (size_t j = 0; j < t.status[i].size(); ++j)
          if (t.status[i][j].empty())
            throw FlowError(3404, where + " (" + cell.name + " " + groupName(g) + " " + t.name + ")",
                            "grid point not in the CSV: input_net_transition " + formatDouble(t.index1[i]) + " s" +
                                (t.index2.empty() ? std::string()
                                                  : ", total_output_net_capacitance " + formatDouble(t.index2[j]) +
                                                        " F"));
  for (const auto& a : cell.arcs)
    if (!find(a.pin, a.relatedPin, a.when))
      throw FlowError(3405, where + " (" + cell.name + " " + a.relatedPin + "->" + a.pin + ")",
                      "the CSV has power rows, but none for this arc");
}

}  // namespace js
