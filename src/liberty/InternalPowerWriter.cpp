#include "liberty/InternalPowerWriter.h"

#include "liberty/LibertyParser.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

std::string quoted(const std::string& s) { return "\"" + s + "\""; }

std::string numberList(const std::vector<double>& v, double unit) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + formatDouble(v[i] / unit, 7);
  return s;
}

std::string placeholders(size_t n) {
  std::string s;
  for (size_t i = 1; i <= n; ++i) s += (i > 1 ? ", " : "") + std::to_string(i);
  return s;
}

}  // namespace

InternalPowerWriter::InternalPowerWriter(const KitLibrary& kit, const Corner& corner)
    : timeUnit_(kit.timeUnit()), capUnit_(kit.capacitanceUnit()), energyUnit_(kit.energyUnit()),
      kitPath_(kit.path()) {
  for (const LibertyGroup* g : kit.library().children("power_lut_template")) {
    auto count = [&](const char* idx) {
      const LibertyAttribute* x = g->attribute(idx);
      return x && !x->values.empty() ? LibertyParser::parseNumberList(x->values.front()).size() : size_t(0);
    };
    if (!g->names.empty())
      templates_.push_back({g->names.front(), g->value("variable_1"), g->value("variable_2"), count("index_1"),
                            count("index_2"), ""});
  }
  if (corner.slewRefine == 1 && corner.loadRefine == 1) return;
  const size_t kitCount = templates_.size();
  for (size_t k = 0; k < kitCount; ++k) {
    const PowerTemplate g = templates_[k];
    if (g.variable1 != "input_transition_time" || g.size1 < 2) continue;
    bool twoD = g.variable2 == "total_output_net_capacitance" && g.size2 >= 2;
    if (!twoD && !g.variable2.empty()) continue;
    PowerTemplate t{"", g.variable1, g.variable2, (g.size1 - 1) * size_t(corner.slewRefine) + 1,
                    twoD ? (g.size2 - 1) * size_t(corner.loadRefine) + 1 : 0,
                    "the kit's with the corner's refined axis lengths"};
    t.name = twoD ? "power_outputs_" + std::to_string(t.size1) + "_" + std::to_string(t.size2)
                  : "power_inputs_" + std::to_string(t.size1);
    bool taken = false;
    for (const auto& other : templates_) taken |= other.name == t.name;
    if (!taken) templates_.push_back(t);
  }
}

void InternalPowerWriter::addChosenShape(size_t slews, size_t loads) {
  auto add = [&](PowerTemplate t) {
    for (const auto& other : templates_)
      if (other.variable2 == t.variable2 && other.size1 == t.size1 && other.size2 == t.size2) return;
    templates_.push_back(t);
  };
  const std::string note = "the kit's variables on a cell's chosen index points";
  add({"power_outputs_" + std::to_string(slews) + "_" + std::to_string(loads), "input_transition_time",
       "total_output_net_capacitance", slews, loads, note});
  add({"power_inputs_" + std::to_string(slews), "input_transition_time", "", slews, 0, note});
}

std::vector<std::string> InternalPowerWriter::headerLines() const {
  std::vector<std::string> out;
  for (const auto& t : templates_) {
    out.push_back("power_lut_template (" + quoted(t.name) + ") {" +
                  (t.note.empty() ? "" : "  /* " + t.note + " */"));
    out.push_back("  variable_1 : " + quoted(t.variable1) + ";");
    if (!t.variable2.empty()) out.push_back("  variable_2 : " + quoted(t.variable2) + ";");
    out.push_back("  index_1(" + quoted(placeholders(t.size1)) + ");");
    if (!t.variable2.empty()) out.push_back("  index_2(" + quoted(placeholders(t.size2)) + ");");
    out.push_back("}");
  }
  return out;
}

const InternalPowerWriter::PowerTemplate& InternalPowerWriter::templateFor(const NldmTable& t) const {
  for (const auto& g : templates_) {
    if (g.variable1 != "input_transition_time" || g.size1 != t.index1.size()) continue;
    if (t.index2.empty() ? g.variable2.empty()
                         : g.variable2 == "total_output_net_capacitance" && g.size2 == t.index2.size())
      return g;
  }
  throw FlowError(3409, kitPath_,
                  "no power_lut_template over input_transition_time" +
                      std::string(t.index2.empty() ? "" : " x total_output_net_capacitance") + " of size " +
                      std::to_string(t.index1.size()) +
                      (t.index2.empty() ? std::string() : "x" + std::to_string(t.index2.size())) +
                      " (kit templates, and slew_refine/load_refine of the corner)");
}

std::vector<std::string> InternalPowerWriter::pinLines(const std::string& cell, const CellTables& tables,
                                                       const std::string& pin) const {
  std::vector<std::string> out;
  for (const auto& g : tables.power) {
    if (g.pin != pin) continue;
    std::string what = cell + " internal_power " + (g.relatedPin.empty() ? "input " + pin : g.relatedPin + "->" + pin) +
                       (g.when.empty() ? "" : " when " + g.when);
    out.push_back("internal_power () {");
    if (!g.relatedPin.empty()) out.push_back("  related_pin : " + quoted(g.relatedPin) + ";");
    if (!g.when.empty()) out.push_back("  when : " + quoted(g.when) + ";");
    for (const auto& t : g.tables) {
      for (size_t i = 0; i < t.status.size(); ++i)
        for (size_t j = 0; j < t.status[i].size(); ++j)
          if (t.status[i][j] != "ok")
            throw FlowError(3408, what + " " + t.name,
                            "point input_net_transition " + formatDouble(t.index1[i]) + " s" +
                                (t.index2.empty() ? std::string()
                                                  : ", total_output_net_capacitance " + formatDouble(t.index2[j]) +
                                                        " F") +
                                ": measurement " + t.status[i][j] + "; refusing to write the cell (no defaults)");
      const PowerTemplate& tmpl = templateFor(t);
      out.push_back("  " + t.name + " (" + quoted(tmpl.name) + ") {");
      out.push_back("    index_1 (" + quoted(numberList(t.index1, timeUnit_)) + ");");
      if (t.index2.empty()) {
        std::vector<double> row;
        for (const auto& r : t.values) row.push_back(r.at(0));
        out.push_back("    values (" + quoted(numberList(row, energyUnit_)) + ");");
      } else {
        out.push_back("    index_2 (" + quoted(numberList(t.index2, capUnit_)) + ");");
        for (size_t r = 0; r < t.values.size(); ++r)
          out.push_back(std::string(r ? "            " : "    values (") + quoted(numberList(t.values[r], energyUnit_)) +
                        (r + 1 < t.values.size() ? ", \\" : ");"));
      }
      out.push_back("  }");
    }
    out.push_back("}");
  }
  return out;
}

}  // namespace js
