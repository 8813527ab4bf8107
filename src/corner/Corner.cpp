#include "corner/Corner.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

bool Corner::runs(const std::string& procedure) const {
  return std::find(procedures.begin(), procedures.end(), procedure) != procedures.end();
}

bool Corner::extrapolated() const {
  for (double t : temps)
    if (extrapolatedTemperature(t)) return true;
  return false;
}

std::vector<std::string> Corner::outsideKitSupplies() const {
  std::vector<std::string> out;
  auto add = [&](const std::string& supply, const std::vector<double>& volts) {
    std::vector<double> outside;
    for (double v : volts)
      if (outsideKitVoltage(v)) outside.push_back(v);
    if (!outside.empty()) out.push_back(supply + " " + joinNumbers(outside) + " V");
  };
  add("VDD", vdds);
  for (const auto& kv : supplies) add(kv.first, kv.second);
  return out;
}

std::string Corner::outsideKitNote() const {
  std::vector<std::string> named = outsideKitSupplies();
  if (named.empty()) return "";
  std::string s;
  for (size_t i = 0; i < named.size(); ++i)
    s += (i == 0 ? "" : i + 1 == named.size() ? " and " : ", ") + named[i];
  return s + " outside the kit's " + formatDouble(kKitVddMin, 6) + ".." + formatDouble(kKitVddMax, 6) + " V";
}

std::string Corner::rangeNote() const {
  std::string s;
  if (extrapolated()) s += ", EXTRAPOLATED beyond -40..125 C";
  if (outsideKitVoltages()) s += ", " + outsideKitNote();
  return s;
}

double Corner::supplyVoltage(const std::string& pgPin, double vdd) const {
  auto it = supplies.find(pgPin);
  return it == supplies.end() || it->second.empty() ? vdd : it->second.front();
}

std::vector<std::string> Corner::sweptRails() const {
  std::vector<std::string> out;
  for (const auto& kv : supplies)
    if (kv.second.size() > 1) out.push_back(kv.first);
  return out;
}

std::string Corner::SupplyPoint::railsText() const { return PvtPoint::railsText(rails); }

std::vector<Corner::SupplyPoint> Corner::supplyPoints() const {
  std::vector<SupplyPoint> out;
  for (double v : vdds) {
    SupplyPoint base;
    base.vdd = v;
    for (const auto& kv : supplies) base.rails[kv.first] = kv.second.front();
    std::vector<SupplyPoint> points = {base};
    for (const auto& kv : supplies) {   // map order: name order, as sweptRails()
      if (kv.second.size() < 2) continue;
      std::vector<SupplyPoint> next;
      for (const auto& p : points)
        for (double r : kv.second) {
          SupplyPoint q = p;
          q.rails[kv.first] = r;
          next.push_back(q);
        }
      points = next;
    }
    out.insert(out.end(), points.begin(), points.end());
  }
  return out;
}

std::vector<Corner> Corner::points() const {
  if (vdds.size() == 1 && temps.size() == 1 && sweptRails().empty()) return {*this};
  std::vector<Corner> out;
  for (const SupplyPoint& sp : supplyPoints())
    for (double t : temps) {
      Corner c = *this;
      c.vdds = {sp.vdd};
      c.temps = {t};
      for (const auto& kv : sp.rails) c.supplies[kv.first] = {kv.second};
      c.name = name + "__" + c.pvt().tag();
      c.description = name + " at " + c.pvt().tag();
      out.push_back(c);
    }
  return out;
}

std::string Corner::summary() const {
  std::string s = process + ", VDD " + joinNumbers(vdds) + " V, " + joinNumbers(temps) + " C";
  for (const auto& kv : supplies) s += ", " + kv.first + " " + joinNumbers(kv.second) + " V";
  return s;
}

PvtPoint Corner::pvt() const {
  PvtPoint p{process, vdds.at(0), temps.at(0), {}};
  for (const auto& kv : supplies) p.rails[kv.first] = kv.second.at(0);
  return p;
}

// Kit points kept exactly; n-1 points between each pair, evenly spaced in log
// (the kit's axes are close to geometric), rounded to 4 significant digits so
// the deck, the CSV and the Liberty index carry the same number.
std::vector<double> Corner::refineAxis(const std::vector<double>& axis, int n) {
  if (n <= 1 || axis.size() < 2) return axis;
  std::vector<double> out;
  for (size_t i = 0; i + 1 < axis.size(); ++i) {
    out.push_back(axis[i]);
    for (int k = 1; k < n; ++k) {
      double v = axis[i] * std::pow(axis[i + 1] / axis[i], double(k) / n);
      double scale = std::pow(10.0, std::floor(std::log10(v)) - 3);
      out.push_back(std::round(v / scale) * scale);
    }
  }
  out.push_back(axis.back());
  return out;
}

CharGrid Corner::scaleGrid(const CharGrid& kitGrid) const {
  CharGrid g = kitGrid;
  auto pick = [](std::vector<double>& axis, const std::vector<int>& keep) {
    if (keep.empty()) return;
    std::vector<double> out;
    for (int i : keep)
      if (i >= 0 && size_t(i) < axis.size()) out.push_back(axis[size_t(i)]);
    axis = out;
  };
  pick(g.slews, slewPick);
  pick(g.loads, loadPick);
  for (double& s : g.slews) s *= slewScale;
  for (double& l : g.loads) l *= loadScale;
  g.slews = refineAxis(g.slews, slewRefine);
  g.loads = refineAxis(g.loads, loadRefine);
  return g;
}

namespace {

// "1.80", "1.8V", "25", "-40C": a number with an optional unit letter.
double parseQuantity(const std::string& word, const std::string& unit, const std::string& where) {
  std::string w = word;
  if (!unit.empty() && w.size() > unit.size() &&
      w.compare(w.size() - unit.size(), unit.size(), unit) == 0)
    w = w.substr(0, w.size() - unit.size());
  char* end = nullptr;
  double v = std::strtod(w.c_str(), &end);
  if (w.empty() || end == nullptr || *end != '\0')
    throw FlowError(202, where, "'" + word + "' is not a number" +
                                     (unit.empty() ? std::string()
                                                   : " in " + unit + " (write 1.8, 1.8" + unit + " or 1.8 " + unit + ")"));
  return v;
}

// Words of a value with a unit standing alone ("1.8 V") joined to its number.
std::vector<std::string> quantityWords(const std::string& value, const std::string& unit) {
  std::vector<std::string> out;
  for (const auto& w : splitWhitespace(value)) {
    if (!unit.empty() && w == unit && !out.empty() && out.back().find(unit) == std::string::npos) out.back() += w;
    else out.push_back(w);
  }
  return out;
}

std::vector<double> parseList(const std::string& value, const std::string& unit,
                              const std::string& where) {
  std::vector<double> out;
  for (const auto& w : quantityWords(value, unit)) out.push_back(parseQuantity(w, unit, where));
  if (out.empty()) throw FlowError(203, where, "empty list");
  return out;
}

}  // namespace

Corner CornerReader::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(201, path, "cannot read corner file");
  return parse(text, path);
}

Corner CornerReader::parse(const std::string& text, const std::string& path) {
  Corner c;
  c.sourcePath = path;
  std::map<std::string, int> seen;   // key -> line it was given on
  int lineNo = 0;
  for (const auto& raw : split(text, '\n')) {
    ++lineNo;
    std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
    std::string where = path + ":" + std::to_string(lineNo);
    size_t eq = line.find('=');
    if (eq == std::string::npos) throw FlowError(204, where, "expected 'key = value'");
    std::string key = trim(line.substr(0, eq));
    std::string value = trim(line.substr(eq + 1));
    if (value.empty()) throw FlowError(205, where, "no value for '" + key + "'");
    // Last-one-wins would leave the description saying one thing and the deck another.
    if (seen.count(key))
      throw FlowError(212, where, "'" + key + "' given twice (first on line " + std::to_string(seen[key]) + ")");
    if (key == "name") {
      c.name = value;
    } else if (key == "process") {
      static const std::set<std::string> known = {"tt", "ss", "ff", "sf", "fs"};
      if (!known.count(value)) throw FlowError(206, where, "unknown process section '" + value + "'");
      c.process = value;
    } else if (key == "vdd") {
      c.vdds = parseList(value, "V", where);
      for (double v : c.vdds)
        if (v <= 0.0 || v > 2.0) throw FlowError(207, where, "vdd out of 0..2 V: " + formatDouble(v));
    } else if (key == "temperature") {
      c.temps = parseList(value, "C", where);
    } else if (key.rfind("supply.", 0) == 0) {
      c.supplies[key.substr(7)] = parseList(value, "V", where);
      for (double v : c.supplies[key.substr(7)])
        if (v < 0.0 || v > 2.0) throw FlowError(213, where, key + " out of 0..2 V: " + formatDouble(v));
    } else if (key == "slew_scale" || key == "load_scale") {
      double v = parseQuantity(value, "", where);
      if (!(v > 0.0)) throw FlowError(208, where, key + " must be a positive factor: " + value);
      (key == "slew_scale" ? c.slewScale : c.loadScale) = v;
    } else if (key == "slew_refine" || key == "load_refine") {
      double v = parseQuantity(value, "", where);
      if (v != std::floor(v) || v < 1 || v > 8)
        throw FlowError(209, where, key + " must be a whole number of steps per kit interval, 1..8: " + value);
      (key == "slew_refine" ? c.slewRefine : c.loadRefine) = int(v);
    } else if (key == "slew_pick" || key == "load_pick") {
      std::vector<int>& keep = key == "slew_pick" ? c.slewPick : c.loadPick;
      keep.clear();
      for (double v : parseList(value, "", where)) {
        if (v != std::floor(v) || v < 0 || v > 31 || (!keep.empty() && int(v) <= keep.back()))
          throw FlowError(3500, where, key + " takes ascending kit index positions from 0: " + value);
        keep.push_back(int(v));
      }
    } else if (key == "kit_corner") {
      c.kitCorner = value;
    } else if (key == "netlist") {
      if (value != "kit" && value != "extracted" && value != "extracted-rc")
        throw FlowError(214, where, "netlist must be kit, extracted or extracted-rc, not '" + value + "'");
      c.netlist = value;
    } else if (key == "models") {
      if (value != "continuous" && value != "discrete")
        throw FlowError(3200, where, "models must be continuous or discrete, not '" + value + "'");
      c.models = value;
    } else if (key == "axes") {
      size_t slash = path.find_last_of('/');
      c.axesFile = value[0] == '/' || slash == std::string::npos ? value : path.substr(0, slash + 1) + value;
    } else if (key == "window_tries") {
      double v = parseQuantity(value, "", where);
      if (v != std::floor(v) || v < 1 || v > 20)
        throw FlowError(216, where, "window_tries must be a whole count of windows, 1..20: " + value);
      c.windowTries = int(v);
    } else if (key == "transient_steps") {
      double v = parseQuantity(value, "", where);
      if (v != std::floor(v) || v < 100 || v > 1e8)
        throw FlowError(218, where, "transient_steps must be a whole count of steps, 100..1e8: " + value);
      c.transientSteps = long(v);
    } else if (key == "procedures") {
      c.procedures.clear();
      const std::vector<std::string> known = Corner::allProcedures();
      for (const auto& w : splitWhitespace(value)) {
        if (std::find(known.begin(), known.end(), w) == known.end())
          throw FlowError(215, where, "unknown procedure '" + w + "' (timing, capacitance, leakage, power)");
        c.procedures.push_back(w);
      }
      if (!c.runs("timing")) throw FlowError(217, where, "procedures must include timing");
    } else if (key == "description") {
      c.description = value;
    } else {
      throw FlowError(210, where, "unknown key '" + key + "'");
    }
    seen[key] = lineNo;
  }
  for (const char* required : {"name", "process", "vdd", "temperature", "kit_corner"})
    if (!seen.count(required))
      throw FlowError(211, path, std::string("missing field '") + required + "'");
  return c;
}

}  // namespace js
