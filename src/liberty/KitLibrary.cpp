// Reads the kit's shipped Liberty and answers the few questions the flow has
// about it (units, grids, arcs); all numbers leave here in SI units.
#include "liberty/KitLibrary.h"

#include <cctype>
#include <cstdlib>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Scale of an SI-prefixed unit suffix after stripping the base letter(s).
bool prefixScale(const std::string& prefix, double& scale) {
  if (prefix.empty()) scale = 1.0;
  else if (prefix == "m") scale = 1e-3;
  else if (prefix == "u") scale = 1e-6;
  else if (prefix == "n") scale = 1e-9;
  else if (prefix == "p") scale = 1e-12;
  else if (prefix == "f") scale = 1e-15;
  else return false;
  return true;
}

// "1ns", "1 V": the number times its SI prefix; false unless the unit letter
// (lower case) ends the text.
bool readUnit(const std::string& text, char unitLetter, double& value) {
  char* end = nullptr;
  double n = std::strtod(text.c_str(), &end);
  std::string suffix = lower(std::string(end));
  while (!suffix.empty() && suffix.front() == ' ') suffix.erase(0, 1);
  double scale = 0;
  if (end == text.c_str() || suffix.empty() || suffix.back() != unitLetter ||
      !prefixScale(suffix.substr(0, suffix.size() - 1), scale))
    return false;
  value = n * scale;
  return true;
}

// Delay arcs only; constraints and pulse-width checks are not arcs we measure.
bool isDelayType(const std::string& t) {
  return t.empty() || t == "combinational" || t == "combinational_rise" ||
         t == "combinational_fall" || t == "rising_edge" || t == "falling_edge";
}

std::string effectiveType(const LibertyGroup& timing) {
  std::string t = timing.value("timing_type");
  return t.empty() ? "combinational" : t;
}

std::vector<std::string> splitBlanks(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream is(s);
  std::string w;
  while (is >> w) out.push_back(w);
  return out;
}

bool relatedMatches(const LibertyGroup& timing, const std::string& relatedPin) {
  for (const auto& r : splitBlanks(timing.value("related_pin")))
    if (r == relatedPin) return true;
  return false;
}

std::string lineOf(const std::string& path, int line) { return path + ":" + std::to_string(line); }

}  // namespace

KitLibrary KitLibrary::read(const std::string& path) {
  std::unique_ptr<LibertyGroup> root = LibertyParser::parseFile(path);
  if (root->type != "library")
    throw FlowError(310, lineOf(path, root->line),
                    "top-level group is '" + root->type + "', expected 'library'");
  KitLibrary lib;
  lib.path_ = path;
  lib.root_ = std::shared_ptr<LibertyGroup>(std::move(root));
  for (const auto& g : lib.root_->groups)
    if (g->type == "cell" && !g->names.empty()) lib.cells_.emplace(g->names.front(), g.get());
  return lib;
}

std::string KitLibrary::headerValue(const std::string& name) const { return root_->value(name); }

double KitLibrary::timeUnit() const {
  const LibertyAttribute* a = root_->attribute("time_unit");
  if (!a || a->values.empty())
    throw FlowError(313, lineOf(path_, root_->line), "library has no time_unit");
  double unit = 0;
  if (!readUnit(a->values.front(), 's', unit))
    throw FlowError(316, lineOf(path_, a->line), "cannot read time_unit \"" + a->values.front() + "\"");
  return unit;
}

double KitLibrary::capacitanceUnit() const {
  const LibertyAttribute* a = root_->attribute("capacitive_load_unit");
  if (!a || a->values.size() != 2)
    throw FlowError(317, lineOf(path_, a ? a->line : root_->line),
                    "library has no capacitive_load_unit(value, unit)");
  char* end = nullptr;
  double n = std::strtod(a->values[0].c_str(), &end);
  std::string u = lower(a->values[1]);
  double scale = 0;
  if (end == a->values[0].c_str() || u.empty() || u.back() != 'f' ||
      !prefixScale(u.substr(0, u.size() - 1), scale))
    throw FlowError(318, lineOf(path_, a->line),
                    "cannot read capacitive_load_unit(" + a->values[0] + ", " + a->values[1] + ")");
  return n * scale;
}

static double numberAttr(const LibertyGroup& g, const std::string& name, const std::string& path) {
  const LibertyAttribute* a = g.attribute(name);
  if (!a || a->values.empty())
    throw FlowError(314, lineOf(path, g.line), "missing attribute " + name);
  char* end = nullptr;
  double v = std::strtod(a->values.front().c_str(), &end);
  if (end == a->values.front().c_str() || *end)
    throw FlowError(319, lineOf(path, a->line),
                    name + " is not a number: \"" + a->values.front() + "\"");
  return v;
}

double KitLibrary::nomVoltage() const { return numberAttr(*root_, "nom_voltage", path_); }
double KitLibrary::nomTemperature() const { return numberAttr(*root_, "nom_temperature", path_); }

std::string KitLibrary::nomProcessCornerName() const {
  // sky130_fd_sc_hd__tt_025C_1v80.lib -> "tt"
  std::string base = path_;
  size_t slash = base.find_last_of('/');
  if (slash != std::string::npos) base = base.substr(slash + 1);
  size_t dunder = base.rfind("__");
  if (dunder != std::string::npos) base = base.substr(dunder + 2);
  size_t cut = base.find_first_of("_.");
  return base.substr(0, cut);
}

std::map<std::string, double> KitLibrary::voltageMap() const {
  std::map<std::string, double> out;
  for (const auto& a : root_->attributes) {
    if (a.name != "voltage_map") continue;
    if (a.values.size() != 2)
      throw FlowError(320, lineOf(path_, a.line), "voltage_map needs (name, value)");
    out[a.values[0]] = std::strtod(a.values[1].c_str(), nullptr);
  }
  return out;
}

bool KitLibrary::hasCell(const std::string& cell) const { return cells_.count(cell) != 0; }

const LibertyGroup* KitLibrary::cell(const std::string& cell) const {
  auto it = cells_.find(cell);
  return it == cells_.end() ? nullptr : it->second;
}

const LibertyGroup& KitLibrary::requireCell(const std::string& name) const {
  const LibertyGroup* c = cell(name);
  if (!c) throw FlowError(311, lineOf(path_, root_->line), "no cell " + name + " in kit");
  return *c;
}

double KitLibrary::area(const std::string& cellName) const {
  return numberAttr(requireCell(cellName), "area", path_);
}

std::vector<KitArc> KitLibrary::arcs(const std::string& cellName) const {
  std::vector<KitArc> out;
  for (const LibertyGroup* pin : requireCell(cellName).children("pin")) {
    if (pin->names.empty()) continue;
    std::string dir = pin->value("direction");
    if (dir != "output" && dir != "inout") continue;
    for (const LibertyGroup* t : pin->children("timing")) {
      std::string type = t->value("timing_type");
      if (!isDelayType(type)) continue;
      // related_pin may name several pins: one arc each.
      for (const auto& rel : splitBlanks(t->value("related_pin"))) {
        KitArc a;
        a.pin = pin->names.front();
        a.relatedPin = rel;
        a.timingType = type.empty() ? "combinational" : type;
        a.timingSense = t->value("timing_sense");
        a.when = t->value("when");
        out.push_back(a);
      }
    }
  }
  return out;
}

const LibertyGroup* KitLibrary::findTiming(const std::string& cellName, const std::string& pin,
                                           const std::string& relatedPin,
                                           const std::string& timingType) const {
  const LibertyGroup* p = requireCell(cellName).child("pin", pin);
  if (!p) return nullptr;
  for (const LibertyGroup* t : p->children("timing")) {
    std::string type = t->value("timing_type");
    if (!relatedMatches(*t, relatedPin)) continue;
    // no type asked: the delay arc; a type asked (setup_falling...): exactly it
    if (timingType.empty() ? !isDelayType(type) : effectiveType(*t) != timingType) continue;
    return t;
  }
  return nullptr;
}

// Index values converted by what the template says the axis is.
double KitLibrary::axisScale(const std::string& variable, const std::string& where) const {
  if (variable == "input_net_transition" || variable == "related_pin_transition" ||
      variable == "constrained_pin_transition" || variable == "input_transition_time")
    return timeUnit();
  if (variable == "total_output_net_capacitance") return capacitanceUnit();
  throw FlowError(315, where, "unsupported table variable " + variable);
}

void KitLibrary::readTable(const LibertyGroup& g, KitTable& out) const {
  std::string where = lineOf(path_, g.line);
  const LibertyGroup* tmpl = nullptr;
  if (!g.names.empty()) {
    tmpl = root_->child("lu_table_template", g.names.front());
    if (!tmpl) tmpl = root_->child("power_lut_template", g.names.front());
  }
  // Indices written in the table override the template's.
  auto index = [&](const std::string& name) {
    const LibertyAttribute* a = g.attribute(name);
    if (!a && tmpl) a = tmpl->attribute(name);
    if (!a || a->values.empty()) return std::vector<double>{};
    return LibertyParser::parseNumberList(a->values.front(), lineOf(path_, a->line));
  };
  out.index1 = index("index_1");
  out.index2 = index("index_2");
  std::string var1 = tmpl ? tmpl->value("variable_1", "input_net_transition") : "input_net_transition";
  std::string var2 = tmpl ? tmpl->value("variable_2", "total_output_net_capacitance")
                          : "total_output_net_capacitance";
  if (!out.index1.empty()) {
    double s = axisScale(var1, where);
    for (double& v : out.index1) v *= s;
  }
  if (!out.index2.empty()) {
    double s = axisScale(var2, where);
    for (double& v : out.index2) v *= s;
  }
  const LibertyAttribute* vals = g.attribute("values");
  if (!vals) throw FlowError(321, where, g.type + " has no values");
  double tu = timeUnit();
  out.values.clear();
  for (const auto& row : vals->values) {
    out.values.push_back(LibertyParser::parseNumberList(row, lineOf(path_, vals->line)));
    for (double& v : out.values.back()) v *= tu;
  }
  size_t cols = out.index2.empty() ? (out.index1.empty() ? 1 : out.index1.size()) : out.index2.size();
  size_t rows = out.index2.empty() ? 1 : out.index1.size();
  bool ok = out.values.size() == rows;
  for (const auto& r : out.values) ok = ok && r.size() == cols;
  if (!ok) throw FlowError(322, lineOf(path_, vals->line), g.type + " values do not match its indices");
}

double KitLibrary::energyUnit() const {
  const LibertyAttribute* a = root_->attribute("voltage_unit");
  if (!a || a->values.empty()) throw FlowError(3410, lineOf(path_, root_->line), "library has no voltage_unit");
  double unit = 0;
  if (!readUnit(a->values.front(), 'v', unit))
    throw FlowError(3411, lineOf(path_, a->line), "cannot read voltage_unit \"" + a->values.front() + "\"");
  return unit * capacitanceUnit();
}

bool KitLibrary::powerTable(const std::string& cellName, const std::string& pin, const std::string& relatedPin,
                            const std::string& when, const std::string& tableName, KitTable& out) const {
  const LibertyGroup* p = requireCell(cellName).child("pin", pin);
  if (!p) return false;
  for (const LibertyGroup* g : p->children("internal_power")) {
    if (relatedPin.empty() ? !g->value("related_pin").empty() : !relatedMatches(*g, relatedPin)) continue;
    if (g->value("when") != when) continue;
    auto tables = g->children(tableName);
    if (tables.empty()) return false;
    const LibertyGroup* t = tables.front();
    readTable(*t, out);
    double scale = energyUnit() / timeUnit();   // readTable scales values as times
    for (auto& row : out.values)
      for (double& v : row) v *= scale;
    return true;
  }
  return false;
}

IndexGrid KitLibrary::delayGrid(const std::string& cellName, const std::string& pin,
                                const std::string& relatedPin) const {
  const LibertyGroup* t = findTiming(cellName, pin, relatedPin, "");
  if (!t)
    throw FlowError(312, lineOf(path_, requireCell(cellName).line),
                    "no delay arc " + relatedPin + "->" + pin + " in " + cellName);
  const LibertyGroup* g = nullptr;
  for (const char* name : {"cell_rise", "cell_fall"}) {
    auto c = t->children(name);
    if (!c.empty()) {
      g = c.front();
      break;
    }
  }
  if (!g)
    throw FlowError(323, lineOf(path_, t->line),
                    "arc " + relatedPin + "->" + pin + " has no cell_rise/cell_fall");
  KitTable tab;
  readTable(*g, tab);
  // The grid is named by meaning; swap if the template lists load first.
  const LibertyGroup* tmpl = g->names.empty() ? nullptr : root_->child("lu_table_template", g->names.front());
  IndexGrid grid;
  if (tmpl && tmpl->value("variable_1") == "total_output_net_capacitance") {
    grid.totalOutputNetCapacitance = tab.index1;
    grid.inputNetTransition = tab.index2;
  } else {
    grid.inputNetTransition = tab.index1;
    grid.totalOutputNetCapacitance = tab.index2;
  }
  return grid;
}

bool KitLibrary::table(const std::string& cellName, const std::string& pin,
                       const std::string& relatedPin, const std::string& timingType,
                       const std::string& tableName, KitTable& out) const {
  const LibertyGroup* t = findTiming(cellName, pin, relatedPin, timingType);
  if (!t) return false;
  auto c = t->children(tableName);
  if (c.empty()) return false;
  readTable(*c.front(), out);
  return true;
}

std::string kitLibertyPath(const std::string& pdkRoot, const std::string& corner) {
  std::string root = pdkRoot;
  while (root.size() > 1 && root.back() == '/') root.pop_back();
  return root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

std::string pdkRootFromEnv() {
  const char* env = std::getenv("PDK_ROOT");
  return (env && *env) ? std::string(env) : std::string("/opt/pdk");
}

Thresholds KitLibrary::thresholds() const {
  auto pct = [&](const char* name) {
    std::string v = headerValue(name);
    if (v.empty()) throw FlowError(902, path_, std::string("header has no ") + name);
    return std::atof(v.c_str()) / 100.0;
  };
  Thresholds th;
  th.inputRise = pct("input_threshold_pct_rise");
  th.inputFall = pct("input_threshold_pct_fall");
  th.outputRise = pct("output_threshold_pct_rise");
  th.outputFall = pct("output_threshold_pct_fall");
  th.slewLower = pct("slew_lower_threshold_pct_rise");
  th.slewUpper = pct("slew_upper_threshold_pct_rise");
  th.slewDerate = std::atof(headerValue("slew_derate_from_library").c_str());
  if (th.inputRise != th.inputFall || th.outputRise != th.outputFall ||
      th.slewLower != pct("slew_lower_threshold_pct_fall") ||
      th.slewUpper != pct("slew_upper_threshold_pct_fall") || th.slewDerate <= 0)
    throw FlowError(907, path_, "rise and fall thresholds differ; the decks assume one set");
  return th;
}

CharGrid KitLibrary::cellGrid(const CellModel& cell) const {
  if (!hasCell(cell.name)) throw FlowError(903, path_, "kit has no cell " + cell.name);
  if (cell.arcs.empty()) throw FlowError(904, cell.name, "no arcs");
  IndexGrid g = delayGrid(cell.name, cell.arcs.front().pin, cell.arcs.front().relatedPin);
  CharGrid grid{g.inputNetTransition, g.totalOutputNetCapacitance};
  if (grid.slews.empty() || grid.loads.empty()) throw FlowError(908, path_, "no index grid for " + cell.name);
  return grid;
}

KitLibrary KitLibrary::forCorner(const Corner& corner) {
  std::string path = kitLibertyPath(pdkRootFromEnv(), corner.kitCorner);
  if (!fileExists(path))
    throw FlowError(1011, corner.sourcePath, "kit_corner " + corner.kitCorner + ": no kit Liberty at " + path);
  return read(path);
}

}  // namespace js
