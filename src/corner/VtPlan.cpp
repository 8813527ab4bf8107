#include "corner/VtPlan.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>

#include "corner/PvtPoint.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

std::vector<double> numbers(const std::string& value, const std::string& where) {
  std::vector<double> out;
  for (const auto& w : splitWhitespace(value)) {
    char* end = nullptr;
    double v = std::strtod(w.c_str(), &end);
    if (*end) throw FlowError(3532, where, "'" + w + "' is not a number");
    out.push_back(v);
  }
  return out;
}

void ascending(const std::vector<double>& v, const std::string& key, const std::string& where) {
  for (size_t i = 1; i < v.size(); ++i)
    if (!(v[i] > v[i - 1])) throw FlowError(3551, where, key + " must ascend: " + joinNumbers(v));
}

bool has(const std::vector<double>& v, double x) {
  return std::any_of(v.begin(), v.end(), [&](double f) { return std::fabs(f - x) < 1e-9; });
}

// Strictly between two values of `fit`, never on one.
void between(const std::vector<double>& held, const std::vector<double>& fit, const std::string& what,
             const std::string& where) {
  for (double h : held) {
    bool onFit = has(fit, h);
    if (onFit || fit.empty() || h < fit.front() || h > fit.back())
      throw FlowError(3533, where, what + " " + formatDouble(h) + (onFit ? " is a fit value" : " lies outside the fit values"));
  }
}

std::vector<std::pair<double, double>> product(const std::vector<double>& vdds, const std::vector<double>& temps) {
  std::vector<std::pair<double, double>> out;
  for (double v : vdds)
    for (double t : temps) out.push_back({v, t});
  return out;
}

}  // namespace

std::vector<std::pair<double, double>> VtPlan::selectPoints() const { return product(selectVdds, selectTemps); }

std::vector<std::pair<double, double>> VtPlan::heldOutPoints() const { return product(heldOutVdds, heldOutTemps); }

Corner VtPlan::probeCorner(size_t kitSlews, size_t kitLoads) const {
  Corner c;
  c.name = name + "-probe";
  c.description = "probe of " + name + ": the kit's middle slew and load at every fit point";
  c.process = process;
  c.vdds = fitVdds;
  c.temps = fitTemps;
  c.kitCorner = kitCorner;
  c.slewPick = {int(kitSlews / 2)};
  c.windowTries = windowTries;
  c.procedures = {"timing"};   // where it switches and how fast: nothing else
  c.loadPick = {int(kitLoads / 2)};
  c.sourcePath = sourcePath;
  return c;
}

Corner VtPlan::pointCorner(double vdd, double temp, double slewScale) const {
  Corner c;
  c.name = name;
  c.description = name + " fit point " + tag(vdd, temp);
  c.process = process;
  c.vdds.assign(1, vdd);
  c.temps.assign(1, temp);
  c.kitCorner = kitCorner;
  // 4 significant digits: the corner file and the deck carry the same number.
  c.slewScale = std::stod(formatNumber("%.4g", slewScale));
  // The model needs the tables, pin capacitance and leakage; input-pin
  // internal power is not part of it.
  c.procedures = procedures;
  c.windowTries = windowTries;
  c.sourcePath = sourcePath;
  return c;
}

std::string VtPlan::tag(double vdd, double temp) {
  PvtPoint p;
  p.process = "tt";
  p.vdd = vdd;
  p.temp = temp;
  return p.tag();
}

VtPlan VtPlanReader::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3531, path, "cannot read the V/T plan");
  return parse(text, path);
}

VtPlan VtPlanReader::parse(const std::string& text, const std::string& path) {
  VtPlan p;
  p.sourcePath = path;
  std::map<std::string, int> seen;
  std::map<std::string, std::string> lineOf;
  int lineNo = 0;
  for (const auto& raw : split(text, '\n')) {
    ++lineNo;
    std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
    std::string where = path + ":" + std::to_string(lineNo);
    size_t eq = line.find('=');
    if (eq == std::string::npos) throw FlowError(3552, where, "expected 'key = value'");
    std::string key = trim(line.substr(0, eq)), value = trim(line.substr(eq + 1));
    if (value.empty()) throw FlowError(3553, where, "no value for '" + key + "'");
    if (seen.count(key))
      throw FlowError(3554, where, "'" + key + "' given twice (first on line " + std::to_string(seen[key]) + ")");
    seen[key] = lineNo;
    lineOf[key] = where;
    if (key == "name") p.name = value;
    else if (key == "description") p.description = value;
    else if (key == "process") p.process = value;
    else if (key == "kit_corner") p.kitCorner = value;
    else if (key == "fit_vdd") p.fitVdds = numbers(value, where);
    else if (key == "fit_temperature") p.fitTemps = numbers(value, where);
    else if (key == "select_vdd") p.selectVdds = numbers(value, where);
    else if (key == "select_temperature") p.selectTemps = numbers(value, where);
    else if (key == "held_out_vdd") p.heldOutVdds = numbers(value, where);
    else if (key == "held_out_temperature") p.heldOutTemps = numbers(value, where);
    else if (key == "procedures") {
      p.procedures = splitWhitespace(value);
      for (const auto& w : p.procedures)
        if (w != "timing" && w != "capacitance" && w != "leakage")
          throw FlowError(3555, where, "procedures of a plan: timing, capacitance, leakage; not '" + w + "'");
      if (std::find(p.procedures.begin(), p.procedures.end(), "timing") == p.procedures.end())
        throw FlowError(3556, where, "procedures must include timing");
    } else if (key == "window_tries") {
      auto v = numbers(value, where);
      if (v.size() != 1 || v[0] != std::floor(v[0]) || v[0] < 1 || v[0] > 20)
        throw FlowError(3557, where, "window_tries takes one whole count, 1..20");
      p.windowTries = int(v[0]);
    } else if (key == "reference_vdd" || key == "reference_temperature") {
      auto v = numbers(value, where);
      if (v.size() != 1) throw FlowError(3558, where, key + " takes one number");
      (key == "reference_vdd" ? p.referenceVdd : p.referenceTemp) = v[0];
    } else {
      throw FlowError(3559, where, "unknown key '" + key + "'");
    }
  }
  for (const char* k : {"name", "process", "kit_corner", "fit_vdd", "fit_temperature", "select_vdd",
                        "select_temperature", "held_out_vdd", "held_out_temperature", "reference_vdd",
                        "reference_temperature"})
    if (!seen.count(k)) throw FlowError(3560, path, std::string("missing field '") + k + "'");
  ascending(p.fitVdds, "fit_vdd", lineOf["fit_vdd"]);
  ascending(p.fitTemps, "fit_temperature", lineOf["fit_temperature"]);
  for (double v : p.fitVdds)
    if (v <= 0 || v > 2.0) throw FlowError(3561, lineOf["fit_vdd"], "fit_vdd out of 0..2 V: " + formatDouble(v));
  between(p.selectVdds, p.fitVdds, "selection VDD", lineOf["select_vdd"]);
  between(p.selectTemps, p.fitTemps, "selection temperature", lineOf["select_temperature"]);
  between(p.heldOutVdds, p.fitVdds, "held-out VDD", lineOf["held_out_vdd"]);
  between(p.heldOutTemps, p.fitTemps, "held-out temperature", lineOf["held_out_temperature"]);
  // The test set chooses nothing: not one of its VDDs or temperatures is one the choice looked at.
  for (double v : p.heldOutVdds)
    if (has(p.selectVdds, v))
      throw FlowError(3582, lineOf["held_out_vdd"], "held-out VDD " + formatDouble(v) + " is a selection VDD");
  for (double t : p.heldOutTemps)
    if (has(p.selectTemps, t))
      throw FlowError(3583, lineOf["held_out_temperature"], "held-out temperature " + formatDouble(t) +
                                                                " is a selection temperature");
  if (!has(p.fitVdds, p.referenceVdd) || !has(p.fitTemps, p.referenceTemp))
    throw FlowError(3562, lineOf["reference_vdd"], "the reference point must be a fit point");
  return p;
}

}  // namespace js
