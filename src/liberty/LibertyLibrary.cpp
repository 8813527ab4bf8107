#include "liberty/LibertyLibrary.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>

#include "liberty/LibertyParser.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


std::string lower(std::string s) {
  for (auto& c : s) c = char(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// "1ns" -> 1e-9.
double timeUnitOf(const std::string& text, const std::string& where) {
  std::string t = lower(trim(text));
  char* end = nullptr;
  double n = std::strtod(t.c_str(), &end);
  std::string unit = trim(end ? std::string(end) : "");
  static const std::map<std::string, double> units = {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9},
                                                      {"ps", 1e-12}, {"fs", 1e-15}};
  auto it = units.find(unit);
  if (end == t.c_str() || it == units.end()) throw FlowError(2003, where, "time_unit '" + text + "' not understood");
  return n * it->second;
}

double capUnitOf(const LibertyAttribute* a, const std::string& where) {
  if (!a) return 1e-12;
  if (a->values.size() != 2) throw FlowError(2004, where, "capacitive_load_unit needs a number and a unit");
  static const std::map<std::string, double> units = {{"f", 1}, {"mf", 1e-3}, {"uf", 1e-6}, {"nf", 1e-9},
                                                      {"pf", 1e-12}, {"ff", 1e-15}};
  auto it = units.find(lower(trim(a->values[1])));
  if (it == units.end()) throw FlowError(2005, where, "capacitive_load_unit '" + a->values[1] + "' not understood");
  return std::atof(a->values[0].c_str()) * it->second;
}

double toDouble(const std::string& s) { return std::atof(s.c_str()); }

// Index of the interval [i, i+1] OpenSTA uses for x: the first or last
// interval when x is off the axis, else the one holding x.
size_t intervalOf(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) return 0;
  if (x <= axis.front()) return 0;
  if (x >= axis.back()) return axis.size() - 2;
  size_t i = size_t(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
  return i - 1;
}

// Off the axis by more than the rounding of a unit conversion (1e-9 relative).
bool offAxis(const std::vector<double>& axis, double x) {
  const double eps = 1e-9;
  return axis.size() > 1 && (x < axis.front() - eps * std::fabs(axis.front()) ||
                             x > axis.back() + eps * std::fabs(axis.back()));
}

struct Templates {
  std::map<std::string, std::vector<std::string>> variables;   // template name -> variable names
};

double unitOfVariable(const std::string& v, double timeUnit, double capUnit) {
  if (v.find("capacitance") != std::string::npos) return capUnit;
  return timeUnit;   // transitions and constraint pin transitions
}

LibTable readTable(const LibertyGroup& g, const Templates& tpl, double timeUnit, double capUnit,
                   const std::string& file) {
  std::string where = file + ":" + std::to_string(g.line);
  LibTable t;
  std::string tname = g.names.empty() ? "" : g.names.front();
  if (tname == "scalar") {
    t.axes.clear();
  } else {
    auto it = tpl.variables.find(tname);
    if (it == tpl.variables.end()) throw FlowError(2002, where, g.type + " uses unknown template '" + tname + "'");
    t.variables = it->second;
  }
  for (size_t k = 0; k < t.variables.size(); ++k) {
    const LibertyAttribute* a = g.attribute("index_" + std::to_string(k + 1));
    if (!a || a->values.empty())
      throw FlowError(2007, where, g.type + " has no index_" + std::to_string(k + 1));
    auto axis = LibertyParser::parseNumberList(a->values[0], file + ":" + std::to_string(a->line));
    double u = unitOfVariable(t.variables[k], timeUnit, capUnit);
    for (auto& x : axis) x *= u;
    t.axes.push_back(axis);
  }
  const LibertyAttribute* v = g.attribute("values");
  if (!v) throw FlowError(2008, where, g.type + " has no values");
  for (const auto& row : v->values) {
    auto nums = LibertyParser::parseNumberList(row, file + ":" + std::to_string(v->line));
    for (double x : nums) t.values.push_back(x * timeUnit);
  }
  size_t expect = 1;
  for (const auto& a : t.axes) expect *= a.size();
  if (t.values.size() != expect)
    throw FlowError(2001, where,
                    g.type + " has " + std::to_string(t.values.size()) + " values for " + std::to_string(expect) +
                        " grid points");
  return t;
}

}  // namespace

double LibTable::value(size_t i1, size_t i2) const {
  size_t n2 = axes.size() > 1 ? axes[1].size() : 1;
  return values.at(i1 * n2 + i2);
}

double LibTable::lookup(const std::map<std::string, double>& at, bool* extrapolated) const {
  auto coord = [&](size_t k) {
    auto it = at.find(variables[k]);
    if (it == at.end()) throw FlowError(2006, "table lookup", "no value given for " + variables[k]);
    return it->second;
  };
  if (axes.empty()) return values.at(0);
  bool off = false;
  if (axes.size() == 1) {
    const auto& a = axes[0];
    double x = coord(0);
    if (a.size() == 1) return values[0];
    size_t i = intervalOf(a, x);
    off = offAxis(a, x);
    if (extrapolated) *extrapolated = *extrapolated || off;
    double d = (x - a[i]) / (a[i + 1] - a[i]);
    return (1 - d) * values[i] + d * values[i + 1];
  }
  const auto &a1 = axes[0], &a2 = axes[1];
  double x1 = coord(0), x2 = coord(1);
  off = offAxis(a1, x1) || offAxis(a2, x2);
  if (extrapolated) *extrapolated = *extrapolated || off;
  if (a1.size() == 1 && a2.size() == 1) return values[0];
  if (a1.size() == 1) {
    size_t j = intervalOf(a2, x2);
    double d = (x2 - a2[j]) / (a2[j + 1] - a2[j]);
    return (1 - d) * value(0, j) + d * value(0, j + 1);
  }
  if (a2.size() == 1) {
    size_t i = intervalOf(a1, x1);
    double d = (x1 - a1[i]) / (a1[i + 1] - a1[i]);
    return (1 - d) * value(i, 0) + d * value(i + 1, 0);
  }
  size_t i = intervalOf(a1, x1), j = intervalOf(a2, x2);
  double d1 = (x1 - a1[i]) / (a1[i + 1] - a1[i]);
  double d2 = (x2 - a2[j]) / (a2[j + 1] - a2[j]);
  return (1 - d1) * (1 - d2) * value(i, j) + d1 * (1 - d2) * value(i + 1, j) + d1 * d2 * value(i + 1, j + 1) +
         (1 - d1) * d2 * value(i, j + 1);
}

const LibTable* LibTiming::table(const std::string& name) const {
  auto it = tables.find(name);
  return it == tables.end() ? nullptr : &it->second;
}

const LibPin* LibCell::pin(const std::string& n) const {
  for (const auto& p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

std::vector<const LibPin*> LibCell::inputs() const {
  std::vector<const LibPin*> out;
  for (const auto& p : pins)
    if (p.direction == "input") out.push_back(&p);
  return out;
}

std::vector<const LibPin*> LibCell::outputs() const {
  std::vector<const LibPin*> out;
  for (const auto& p : pins)
    if (p.direction == "output") out.push_back(&p);
  return out;
}

std::vector<const LibTiming*> LibCell::delayArcs(const std::string& p) const {
  std::vector<const LibTiming*> out;
  for (const auto& t : timings)
    if (t.pin == p && (t.combinational() || t.timingType == "rising_edge" || t.timingType == "falling_edge"))
      out.push_back(&t);
  return out;
}

std::vector<const LibTiming*> LibCell::constraints() const {
  std::vector<const LibTiming*> out;
  for (const auto& t : timings)
    if (!(t.combinational() || t.timingType == "rising_edge" || t.timingType == "falling_edge")) out.push_back(&t);
  return out;
}

const LibCell* LibertyLibrary::cell(const std::string& n) const {
  auto it = cells_.find(n);
  return it == cells_.end() ? nullptr : &it->second;
}

LibertyLibrary LibertyLibrary::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(2000, path, "cannot read Liberty file");
  return fromText(text, path);
}

LibertyLibrary LibertyLibrary::fromText(const std::string& text, const std::string& file) {
  std::unique_ptr<LibertyGroup> root = LibertyParser::parseText(text, file);
  if (!root || root->type != "library") throw FlowError(2009, file, "not a Liberty library");
  LibertyLibrary lib;
  lib.path_ = file;
  lib.name_ = root->names.empty() ? "" : root->names.front();
  lib.comment_ = root->value("comment");
  lib.timeUnit_ = timeUnitOf(root->value("time_unit", "1ns"), file);
  lib.capUnit_ = capUnitOf(root->attribute("capacitive_load_unit"), file);
  lib.nomVoltage_ = toDouble(root->value("nom_voltage", "0"));
  lib.nomTemperature_ = toDouble(root->value("nom_temperature", "0"));
  Templates tpl;
  for (const LibertyGroup* t : root->children("lu_table_template")) {
    std::vector<std::string> vars;
    for (int k = 1; k <= 3; ++k) {
      std::string v = t->value("variable_" + std::to_string(k));
      if (!v.empty()) vars.push_back(v);
    }
    if (!t->names.empty()) tpl.variables[t->names.front()] = vars;
  }
  for (const LibertyGroup* c : root->children("cell")) {
    LibCell cell;
    cell.name = c->names.empty() ? "" : c->names.front();
    cell.isolationCell = c->value("is_isolation_cell") == "true";
    for (const LibertyGroup* g : c->children("pg_pin"))
      cell.pgPins.push_back({g->names.empty() ? "" : g->names.front(), g->value("pg_type")});
    for (const LibertyGroup* l : c->children("latch")) {
      cell.hasLatch = true;
      cell.latch.iq = l->names.size() > 0 ? l->names[0] : "";
      cell.latch.iqn = l->names.size() > 1 ? l->names[1] : "";
      cell.latch.dataIn = l->value("data_in");
      cell.latch.enable = l->value("enable");
    }
    for (const LibertyGroup* p : c->children("pin")) {
      for (const std::string& pinName : p->names) {
        LibPin pin;
        pin.name = pinName;
        pin.direction = p->value("direction");
        pin.function = p->value("function");
        pin.capacitance = toDouble(p->value("capacitance", "0")) * lib.capUnit_;
        pin.riseCapacitance = p->attribute("rise_capacitance")
                                  ? toDouble(p->value("rise_capacitance")) * lib.capUnit_
                                  : pin.capacitance;
        pin.fallCapacitance = p->attribute("fall_capacitance")
                                  ? toDouble(p->value("fall_capacitance")) * lib.capUnit_
                                  : pin.capacitance;
        pin.relatedPowerPin = p->value("related_power_pin");
        pin.relatedGroundPin = p->value("related_ground_pin");
        pin.isolationData = p->value("isolation_cell_data_pin") == "true";
        pin.isolationEnable = p->value("isolation_cell_enable_pin") == "true";
        cell.pins.push_back(pin);
        for (const LibertyGroup* t : p->children("timing")) {
          LibTiming timing;
          timing.pin = pinName;
          timing.relatedPin = t->value("related_pin");
          timing.timingType = t->value("timing_type", "combinational");
          timing.timingSense = t->value("timing_sense");
          timing.when = t->value("when");
          for (const auto& g : t->groups)
            timing.tables[g->type] = readTable(*g, tpl, lib.timeUnit_, lib.capUnit_, file);
          // one timing group may name several related pins
          for (const auto& rp : splitWhitespace(timing.relatedPin)) {
            LibTiming one = timing;
            one.relatedPin = rp;
            cell.timings.push_back(one);
          }
        }
      }
    }
    lib.cells_[cell.name] = std::move(cell);
  }
  return lib;
}

}  // namespace js
