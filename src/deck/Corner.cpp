#include "deck/Corner.h"

#include <cmath>
#include <cstdlib>
#include <set>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

bool Corner::extrapolated() const {
  for (double t : temps)
    if (t < -40.0 || t > 125.0) return true;
  return false;
}

double Corner::supplyVoltage(const std::string& pgPin, double vdd) const {
  auto it = supplies.find(pgPin);
  return it == supplies.end() ? vdd : it->second;
}

namespace {

// Kit points kept exactly; n-1 points between each pair, evenly spaced in log
// (the kit's axes are close to geometric), rounded to 4 significant digits so
// the deck, the CSV and the Liberty index carry the same number.
std::vector<double> refineAxis(const std::vector<double>& axis, int n) {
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

}  // namespace

CharGrid Corner::scaleGrid(const CharGrid& kitGrid) const {
  CharGrid g = kitGrid;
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
                                     (unit.empty() ? std::string() : " in " + unit));
  return v;
}

std::vector<double> parseList(const std::string& value, const std::string& unit,
                              const std::string& where) {
  std::vector<double> out;
  for (const auto& w : splitWhitespace(value)) out.push_back(parseQuantity(w, unit, where));
  if (out.empty()) throw FlowError(202, where, "empty list");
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
  std::set<std::string> seen;
  int lineNo = 0;
  for (const auto& raw : split(text, '\n')) {
    ++lineNo;
    std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
    std::string where = path + ":" + std::to_string(lineNo);
    size_t eq = line.find('=');
    if (eq == std::string::npos) throw FlowError(202, where, "expected 'key = value'");
    std::string key = trim(line.substr(0, eq));
    std::string value = trim(line.substr(eq + 1));
    if (value.empty()) throw FlowError(202, where, "no value for '" + key + "'");
    if (key == "name") {
      c.name = value;
    } else if (key == "process") {
      static const std::set<std::string> known = {"tt", "ss", "ff", "sf", "fs"};
      if (!known.count(value)) throw FlowError(202, where, "unknown process section '" + value + "'");
      c.process = value;
    } else if (key == "vdd") {
      c.vdds = parseList(value, "V", where);
      for (double v : c.vdds)
        if (v <= 0.0 || v > 2.0) throw FlowError(202, where, "vdd out of 0..2 V: " + formatDouble(v));
    } else if (key == "temperature") {
      c.temps = parseList(value, "C", where);
    } else if (key.rfind("supply.", 0) == 0) {
      c.supplies[key.substr(7)] = parseQuantity(value, "V", where);
    } else if (key == "slew_scale" || key == "load_scale") {
      double v = parseQuantity(value, "", where);
      if (!(v > 0.0)) throw FlowError(202, where, key + " must be a positive factor: " + value);
      (key == "slew_scale" ? c.slewScale : c.loadScale) = v;
    } else if (key == "slew_refine" || key == "load_refine") {
      double v = parseQuantity(value, "", where);
      if (v != std::floor(v) || v < 1 || v > 8)
        throw FlowError(202, where, key + " must be a whole number of steps per kit interval, 1..8: " + value);
      (key == "slew_refine" ? c.slewRefine : c.loadRefine) = int(v);
    } else if (key == "kit_corner") {
      c.kitCorner = value;
    } else if (key == "netlist") {
      if (value != "kit" && value != "extracted" && value != "extracted-rc")
        throw FlowError(2109, where, "netlist must be kit, extracted or extracted-rc, not '" + value + "'");
      c.netlist = value;
    } else if (key == "description") {
      c.description = value;
    } else {
      throw FlowError(202, where, "unknown key '" + key + "'");
    }
    seen.insert(key);
  }
  for (const char* required : {"name", "process", "vdd", "temperature", "kit_corner"})
    if (!seen.count(required))
      throw FlowError(202, path, std::string("missing field '") + required + "'");
  return c;
}

}  // namespace js
