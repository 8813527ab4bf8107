// Liberty text for our measured cells under the kit's header.
#include "liberty/LibertyWriter.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>

#include "liberty/LevelShifterAttributes.h"
#include "liberty/LibertyParser.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


const char* const kCellPrefix = "sky130_fd_sc_hd__";

// Header attributes copied from the kit, in the kit's order.  Required ones
// must be there; the defaults are copied when present.
const char* const kUnitAttrs[] = {"delay_model", "time_unit", "voltage_unit", "current_unit",
                                  "pulling_resistance_unit", "leakage_power_unit"};
const char* const kDefaultAttrs[] = {"default_cell_leakage_power", "default_fanout_load",
                                     "default_inout_pin_cap", "default_input_pin_cap",
                                     "default_max_transition", "default_output_pin_cap",
                                     "default_leakage_power_density"};
const char* const kThresholdAttrs[] = {
    "input_threshold_pct_fall",      "input_threshold_pct_rise",
    "output_threshold_pct_fall",     "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library"};

bool isNumber(const std::string& s) {
  if (s.empty()) return false;
  char* end = nullptr;
  std::strtod(s.c_str(), &end);
  return end && *end == '\0' && !std::isalpha(static_cast<unsigned char>(s[0]));
}

std::string quoted(const std::string& s) { return "\"" + s + "\""; }
std::string valueText(const std::string& s) { return isNumber(s) ? s : quoted(s); }

// A comment must not end early.
std::string commentSafe(std::string s) {
  for (size_t p; (p = s.find("*/")) != std::string::npos;) s.replace(p, 2, "* /");
  return s;
}
// A Liberty string must not hold a double quote.
std::string stringSafe(std::string s) {
  std::replace(s.begin(), s.end(), '"', '\'');
  return s;
}

bool startsWith(const std::string& s, const std::string& p) { return s.rfind(p, 0) == 0; }

// "1nW" -> 1e-9
double powerUnitOf(const std::string& text, const std::string& where) {
  char* end = nullptr;
  double n = std::strtod(text.c_str(), &end);
  std::string u(end ? end : "");
  double scale = 0;
  if (u == "W") scale = 1;
  else if (u == "mW") scale = 1e-3;
  else if (u == "uW") scale = 1e-6;
  else if (u == "nW") scale = 1e-9;
  else if (u == "pW") scale = 1e-12;
  else if (u == "fW") scale = 1e-15;
  if (end == text.c_str() || scale == 0 || n <= 0)
    throw FlowError(1008, where, "cannot read leakage_power_unit \"" + text + "\"");
  return n * scale;
}

std::string arcText(const TimingArc& a) {
  std::string s = a.relatedPin + "->" + a.pin + " " + a.timingType;
  if (!a.when.empty()) s += " when " + a.when;
  return s;
}

// Ratio b[i]/a[i] when it is the same for every point, else 0.
double commonRatio(const std::vector<double>& kit, const std::vector<double>& ours) {
  if (kit.empty() || kit.size() != ours.size()) return 0;
  double r = ours.front() / kit.front();
  for (size_t i = 0; i < kit.size(); ++i)
    if (kit[i] <= 0 || std::fabs(ours[i] / kit[i] - r) > 1e-4 * r) return 0;
  return r;
}

bool sameAxis(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (std::fabs(a[i] - b[i]) > 1e-4 * std::fabs(a[i])) return false;
  return true;
}

}  // namespace

LibertyWriter::LibertyWriter(const KitLibrary& kit, const Corner& corner)
    : kit_(kit), corner_(corner), power_(kit, corner) {
  // A swept rail too: the library's voltage_map, comment and range note
  // must hold the voltages of its one point, not the corner's others.
  if (corner.vdds.size() != 1 || corner.temps.size() != 1 || !corner.sweptRails().empty())
    throw FlowError(1001, corner.sourcePath,
                    "corner " + corner.name + " sweeps several vdd, temperature or supply.X values; a Liberty "
                    "library is one PVT point");
  vdd_ = corner.vdds.front();
  temp_ = corner.temps.front();
  kitPoint_ = corner.process == kit.nomProcessCornerName() &&
              std::fabs(vdd_ - kit.nomVoltage()) < 1e-9 && std::fabs(temp_ - kit.nomTemperature()) < 1e-9;
  for (const char* name : kUnitAttrs) requireKitAttribute(name);
  for (const char* name : kThresholdAttrs) requireKitAttribute(name);
  requireKitAttribute("nom_process");
  timeUnit_ = kit.timeUnit();
  capUnit_ = kit.capacitanceUnit();
  powerUnit_ = powerUnitOf(kit.headerValue("leakage_power_unit"), kit.path());
  collectTemplates();
  addChosenTemplates();
}

const LibertyAttribute& LibertyWriter::requireKitAttribute(const std::string& name) const {
  const LibertyAttribute* a = kit_.library().attribute(name);
  if (!a || a->values.empty())
    throw FlowError(1015, kit_.path(), "kit Liberty header has no " + name);
  return *a;
}

std::string LibertyWriter::libraryName(const Corner& corner, const std::string& cell) {
  std::string n = "joulescale_" + corner.name;
  if (!cell.empty()) n += "__" + (startsWith(cell, kCellPrefix) ? cell.substr(17) : cell);
  return n;
}

// ---- output helpers ---------------------------------------------------------

void LibertyWriter::line(const std::string& text) {
  out_.append(size_t(indent_) * 2, ' ');
  out_ += text;
  out_ += '\n';
}
void LibertyWriter::open(const std::string& text) {
  line(text + " {");
  ++indent_;
}
void LibertyWriter::close() {
  --indent_;
  line("}");
}
std::string LibertyWriter::time(double s) const { return formatDouble(s / timeUnit_, 7); }
std::string LibertyWriter::cap(double f) const { return formatDouble(f / capUnit_, 7); }
std::string LibertyWriter::power(double w) const { return formatDouble(w / powerUnit_, 7); }
std::string LibertyWriter::numberList(const std::vector<double>& v, double unit) const {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + formatDouble(v[i] / unit, 7);
  return s;
}

// ---- library and header -----------------------------------------------------

std::string LibertyWriter::writeLibrary(const std::string& name, const std::vector<CellEntry>& cells) {
  out_.clear();
  indent_ = 0;
  notes_.clear();
  writeBanner(name);
  open("library (" + quoted(name) + ")");
  writeHeader();
  for (const auto& c : cells) writeCell(c);
  close();
  return out_;
}

void LibertyWriter::writeBanner(const std::string& name) {
  std::string kitFile = "sky130_fd_sc_hd__" + corner_.kitCorner + ".lib";
  line("/*");
  line(" * " + commentSafe(name) + ": sky130_fd_sc_hd cells characterised by joulescale-datasheets.");
  line(" * Corner " + commentSafe(corner_.name) + " (" + commentSafe(corner_.sourcePath) + "): " +
       corner_.process + ", " + formatDouble(vdd_, 6) + " V, " + formatDouble(temp_, 6) + " C.");
  line(" * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the");
  line(" * kit's " + kitFile + ".");
  if (corner_.slewRefine > 1 || corner_.loadRefine > 1)
    line(" * The corner refines the kit's index grid (slew_refine " + std::to_string(corner_.slewRefine) +
         ", load_refine " + std::to_string(corner_.loadRefine) +
         "):\n * its delay template is the kit's with the refined axis lengths.");
  writeChosenGridBanner();
  if (kitPoint_)
    line(" * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.");
  else
    line(" * The corner is not a kit point: nom_voltage, nom_temperature, operating_conditions and the\n"
         " * supply entries of voltage_map are the corner's own values.");
  line(" * Every table value, pin capacitance and leakage value comes from this project's own");
  line(" * ngspice runs (measurement CSVs); index grids are the measured grid.");
  if (corner_.extrapolated())
    line(" * EXTRAPOLATED: " + formatDouble(temp_, 6) +
         " C lies outside the -40..125 C range the device models are qualified for.");
  if (corner_.outsideKitVoltages())
    line(" * OUTSIDE THE KIT'S RANGE: " + corner_.outsideKitNote() +
         ";\n * no kit table exists to compare with here.");
  line(" */");
}

void LibertyWriter::writeKitAttribute(const LibertyAttribute& a) {
  if (!a.complex) {
    line(a.name + " : " + valueText(a.values.front()) + ";");
    return;
  }
  std::string s = a.name + " (";
  for (size_t i = 0; i < a.values.size(); ++i) s += (i ? ", " : "") + valueText(a.values[i]);
  line(s + ");");
}

void LibertyWriter::writeKitGroup(const LibertyGroup& g) {
  std::string names;
  for (size_t i = 0; i < g.names.size(); ++i) names += (i ? ", " : "") + quoted(g.names[i]);
  open(g.type + " (" + names + ")");
  for (const auto& a : g.attributes) writeKitAttribute(a);
  for (const auto& c : g.groups) writeKitGroup(*c);
  close();
}

void LibertyWriter::writeHeader() {
  const LibertyGroup& lib = kit_.library();
  std::string what = corner_.summary() + (corner_.description.empty() ? "" : " (" + corner_.description + ")");
  std::string comment = "joulescale-datasheets, corner " + corner_.name + ": " + what +
                        "; header from the kit's " + corner_.kitCorner;
  if (corner_.extrapolated()) comment += "; EXTRAPOLATED beyond the -40..125 C model range";
  if (corner_.outsideKitVoltages()) comment += "; " + corner_.outsideKitNote();
  line("comment : " + quoted(stringSafe(comment)) + ";");
  if (const LibertyAttribute* t = lib.attribute("technology")) writeKitAttribute(*t);
  for (const char* name : kUnitAttrs) writeKitAttribute(requireKitAttribute(name));
  writeKitAttribute(requireKitAttribute("capacitive_load_unit"));
  for (const char* name : kDefaultAttrs)
    if (const LibertyAttribute* a = lib.attribute(name)) writeKitAttribute(*a);
  writeOperatingConditions();
  for (const LibertyGroup* t : lib.children("lu_table_template")) writeKitGroup(*t);
  writeRefinedTemplates();
  for (const auto& l : power_.headerLines()) line(l);   // internal power (issue 16)
  writeVoltageMap();
  for (const char* name : kThresholdAttrs) writeKitAttribute(requireKitAttribute(name));
  writeKitAttribute(requireKitAttribute("nom_process"));
  if (kitPoint_) {
    writeKitAttribute(requireKitAttribute("nom_temperature"));
    writeKitAttribute(requireKitAttribute("nom_voltage"));
  } else {
    line("nom_temperature : " + formatDouble(temp_, 6) + ";");
    line("nom_voltage : " + formatDouble(vdd_, 6) + ";");
  }
}

void LibertyWriter::collectTemplates() {
  const LibertyGroup& lib = kit_.library();
  for (const LibertyGroup* g : lib.children("lu_table_template")) {
    auto count = [&](const char* idx) {
      const LibertyAttribute* x = g->attribute(idx);
      return x && !x->values.empty() ? LibertyParser::parseNumberList(x->values.front()).size() : size_t(0);
    };
    if (!g->names.empty())
      templates_.push_back({g->names.front(), g->value("variable_1"), g->value("variable_2"), count("index_1"),
                            count("index_2")});
  }
  if (corner_.slewRefine == 1 && corner_.loadRefine == 1) return;
  const size_t kitCount = templates_.size();
  for (size_t k = 0; k < kitCount; ++k) {
    const TableTemplate g = templates_[k];   // a copy: push_back below may move the element
    bool slewFirst = g.variable1 == "input_net_transition" && g.variable2 == "total_output_net_capacitance";
    bool loadFirst = g.variable2 == "input_net_transition" && g.variable1 == "total_output_net_capacitance";
    if ((!slewFirst && !loadFirst) || g.size1 < 2 || g.size2 < 2) continue;
    TableTemplate t{"", g.variable1, g.variable2,
                    (g.size1 - 1) * size_t(slewFirst ? corner_.slewRefine : corner_.loadRefine) + 1,
                    (g.size2 - 1) * size_t(slewFirst ? corner_.loadRefine : corner_.slewRefine) + 1, true};
    t.name = "del_1_" + std::to_string(t.size1) + "_" + std::to_string(t.size2);
    bool taken = false;
    for (const auto& other : templates_) taken |= other.name == t.name;
    if (!taken) templates_.push_back(t);
  }
}

void LibertyWriter::writeRefinedTemplates() {
  auto placeholders = [](size_t n) {
    std::string s;
    for (size_t i = 1; i <= n; ++i) s += (i > 1 ? ", " : "") + std::to_string(i);
    return s;
  };
  for (const auto& t : templates_) {
    if (!t.refined) continue;
    open("lu_table_template (" + quoted(t.name) + ")");
    line("variable_1 : " + quoted(t.variable1) + ";");
    line("variable_2 : " + quoted(t.variable2) + ";");
    line("index_1(" + quoted(placeholders(t.size1)) + ");");
    line("index_2(" + quoted(placeholders(t.size2)) + ");");
    close();
  }
}

void LibertyWriter::writeOperatingConditions() {
  const LibertyGroup& lib = kit_.library();
  auto ocs = lib.children("operating_conditions");
  if (ocs.empty()) throw FlowError(1016, kit_.path(), "kit Liberty has no operating_conditions");
  if (kitPoint_) {
    if (const LibertyAttribute* d = lib.attribute("default_operating_conditions")) writeKitAttribute(*d);
    for (const LibertyGroup* oc : ocs) writeKitGroup(*oc);
    return;
  }
  // Our own PVT point; process and tree_type as the kit states them.
  const LibertyGroup& kitOc = *ocs.front();
  line("default_operating_conditions : " + quoted(corner_.name) + ";");
  open("operating_conditions (" + quoted(corner_.name) + ")");
  line("voltage : " + formatDouble(vdd_, 6) + ";");
  if (const LibertyAttribute* p = kitOc.attribute("process")) writeKitAttribute(*p);
  line("temperature : " + formatDouble(temp_, 6) + ";");
  if (const LibertyAttribute* t = kitOc.attribute("tree_type")) writeKitAttribute(*t);
  close();
}

void LibertyWriter::writeVoltageMap() {
  for (const auto& a : kit_.library().attributes) {
    if (a.name != "voltage_map") continue;
    // At a kit point the kit's map, unless a rail of its own (a level
    // shifter's LOWLVPWR) sits elsewhere.
    if ((kitPoint_ && corner_.supplies.empty()) || a.values.size() != 2) {
      writeKitAttribute(a);
      continue;
    }
    // Supplies follow the corner (supply.<pin> or vdd); grounds stay at 0.
    double kitV = std::strtod(a.values[1].c_str(), nullptr);
    double v = kitV == 0.0 ? 0.0 : corner_.supplyVoltage(a.values[0], vdd_);
    line("voltage_map (" + quoted(a.values[0]) + ", " + formatDouble(v, 6) + ");");
  }
}

// ---- cells ------------------------------------------------------------------

IsolationRoles LibertyWriter::isolationRoles(const CellModel& m) {
  IsolationRoles r;
  // always_on: the output stage sits on the KAPWR rail (found from the
  // transistors by CellModel::relatedPowerPin), so it runs while VPWR is off.
  r.alwaysOn = m.relatedPowerPin() == "KAPWR";
  // The kit's lpflow naming: inputiso0p/inputiso1n/inputiso1p, isobufsrc and
  // inputisolatch are the isolation cells; their enable is SLEEP or SLEEP_B.
  std::string base = startsWith(m.name, kCellPrefix) ? m.name.substr(17) : m.name;
  if (!startsWith(base, "lpflow_inputiso") && !startsWith(base, "lpflow_isobufsrc")) return r;
  std::vector<std::string> enables, data;
  for (const auto& in : m.inputs) (in == "SLEEP" || in == "SLEEP_B" ? enables : data).push_back(in);
  if (enables.size() != 1 || data.size() != 1 || m.functions.size() != 1)
    throw FlowError(1010, m.name,
                    "isolation cell by name, but not one SLEEP/SLEEP_B enable, one data input and one output");
  r.isolationCell = true;
  r.enablePin = enables.front();
  r.dataPin = data.front();
  const OutputFunction& f = m.functions.front();
  if (f.latch) {
    // The latch isolates by holding: its enable must be the sleep pin, its data the data pin.
    if (f.latch->enablePin != r.enablePin || f.latch->dataIn != r.dataPin)
      throw FlowError(1017, m.name, "latch enable/data are " + f.latch->enablePin + "/" +
                                                 f.latch->dataIn + ", expected " + r.enablePin + "/" +
                                                 r.dataPin);
    return r;
  }
  // Check the clamp in the extracted truth table: with the enable asserted
  // (SLEEP high, SLEEP_B low) the output must not depend on the data pin.
  size_t ei = 0, di = 0;
  for (size_t i = 0; i < m.inputs.size(); ++i) {
    if (m.inputs[i] == r.enablePin) ei = i;
    if (m.inputs[i] == r.dataPin) di = i;
  }
  int asserted = r.enablePin == "SLEEP" ? 1 : 0;
  bool clamps = f.truth.size() == (size_t(1) << m.inputs.size());
  for (size_t v = 0; clamps && v < f.truth.size(); ++v)
    if (int((v >> ei) & 1) == asserted && f.truth[v] != f.truth[v ^ (size_t(1) << di)]) clamps = false;
  if (!clamps)
    throw FlowError(1018, m.name,
                    "output " + f.pin + " = " + f.function + " does not clamp when " + r.enablePin +
                        " is asserted; not an isolation cell");
  return r;
}

void LibertyWriter::writeCell(const CellEntry& c) {
  const CellModel& m = c.model;
  IsolationRoles roles = isolationRoles(m);
  open("cell (" + quoted(m.name) + ")");
  writeGridComment(c);
  line("area : " + formatDouble(c.area, 10) + ";  /* from the kit's Liberty */");
  for (const auto& l : c.tables.leakage)
    if (l.status != "ok")
      throw FlowError(1005, m.name + " leakage_power when \"" + l.when + "\"",
                      "measurement " + l.status + "; refusing to write the cell (no defaults)");
  line("cell_leakage_power : " + power(c.tables.cellLeakagePower()) + ";  /* mean of the " +
       std::to_string(c.tables.leakage.size()) + " leakage states */");
  if (roles.alwaysOn) line("always_on : true;  /* output stage on KAPWR */");
  if (roles.isolationCell) line("is_isolation_cell : true;  /* lpflow isolation cell, SLEEP/SLEEP_B clamps */");
  for (const auto& l : LevelShifterAttributes::cellLines(m, corner_, vdd_)) line(l);
  for (const Pin& p : m.pins)
    if (p.isPg()) writePgPin(m, p);
  writeLeakage(c);
  for (const auto& f : m.functions)
    if (f.latch) writeLatch(f);
  for (const Pin& p : m.pins)
    if (!p.isPg()) writePin(c, p, roles);
  close();
}

void LibertyWriter::writeGridComment(const CellEntry& c) {
  if (writeChosenGridComment(c)) return;
  const CellTables& t = c.tables;
  double slewEnd = t.slews.empty() ? 0 : t.slews.back();
  std::string text = "/* index_1 (input_net_transition) ";
  // What the corner asks: the kit grid scaled and refined (Corner::scaleGrid).
  CharGrid asked = corner_.scaleGrid(CharGrid{c.kitGrid.inputNetTransition, c.kitGrid.totalOutputNetCapacitance});
  auto describe = [&](const std::vector<double>& kitAxis, const std::vector<double>& askedAxis,
                      const std::vector<double>& ours, double scale, int refine, const char* scaleKey,
                      const char* refineKey) {
    std::string s = "= kit " + corner_.kitCorner + " grid x " + formatDouble(scale, 6);
    if (refine > 1) s += ", each interval split in " + std::to_string(refine) + " (" + refineKey + ")";
    if (sameAxis(askedAxis, ours)) return s;
    double r = commonRatio(kitAxis, ours);
    std::string measured = r == 0 ? "a grid that is not the kit grid x a factor (" + std::to_string(ours.size()) +
                                        " points)"
                                  : "the kit grid x " + formatDouble(r, 6);
    notes_.push_back(c.model.name + ": the CSV was measured on " + measured + " but the corner asks " + scaleKey +
                     " " + formatDouble(scale, 6) + ", " + refineKey + " " + std::to_string(refine) +
                     " (stale CSV, or a characteriser that does not apply Corner::scaleGrid)");
    return "is " + measured + " (the corner asks " + std::string(scaleKey) + " " + formatDouble(scale, 6) + ", " +
           refineKey + " " + std::to_string(refine) + ")";
  };
  if (c.kitGrid.inputNetTransition.empty()) {
    text += "and index_2 are the measured grid";
  } else {
    text += describe(c.kitGrid.inputNetTransition, asked.slews, t.slews, corner_.slewScale, corner_.slewRefine,
                     "slew_scale", "slew_refine") +
            ";";
    line(text);
    text = "   index_2 (total_output_net_capacitance) " +
           describe(c.kitGrid.totalOutputNetCapacitance, asked.loads, t.loads, corner_.loadScale,
                    corner_.loadRefine, "load_scale", "load_refine");
  }
  line(text + ".");
  double maxTr = t.maxOutputTransition();
  std::string unit = kit_.headerValue("time_unit");
  if (!unit.empty() && unit[0] == '1') unit.erase(0, 1);
  std::string cover = "   Largest output transition measured: " + time(maxTr) + " " + unit +
                      ", slew axis ends at " + time(slewEnd) + " " + unit;
  // A little beyond the axis is normal (the kit's own tables do that); twice
  // the axis end means the grid does not describe this corner.
  if (maxTr > 2 * slewEnd && !c.kitGrid.inputNetTransition.empty()) {
    double suggest = maxTr / c.kitGrid.inputNetTransition.back();
    cover += ";\n" + std::string(size_t(indent_) * 2, ' ') +
             "   the cell drives slower edges than the axis spans: slew_scale ~ " + formatDouble(suggest, 2) +
             " would cover them (docs/liberty.md)";
    notes_.push_back(c.model.name + ": largest output transition " + time(maxTr) + " " + unit +
                     " is beyond the slew axis; slew_scale ~ " + formatDouble(suggest, 2) + " would cover it");
  }
  line(commentSafe(cover) + ". */");
}

void LibertyWriter::writePgPin(const CellModel& m, const Pin& p) {
  open("pg_pin (" + quoted(p.name) + ")");
  line("pg_type : " + std::string(pgTypeName(p.role)) + ";");
  line("voltage_name : " + quoted(p.name) + ";");
  if (p.role == PinRole::NWell || p.role == PinRole::PWell) line("physical_connection : device_layer;");
  // Primary rails name their well as the bias pin, as the kit does.
  for (const auto& l : LevelShifterAttributes::pgPinLines(m, p)) line(l);
  if (p.role == PinRole::PrimaryPower && LevelShifterAttributes::hasRelatedBiasPin(m, p))
    for (const Pin& w : m.pins)
      if (w.role == PinRole::NWell) line("related_bias_pin : " + quoted(w.name) + ";");
  if (p.role == PinRole::PrimaryGround)
    for (const Pin& w : m.pins)
      if (w.role == PinRole::PWell) line("related_bias_pin : " + quoted(w.name) + ";");
  close();
}

void LibertyWriter::writeLeakage(const CellEntry& c) {
  for (const auto& l : c.tables.leakage) {
    open("leakage_power ()");
    line("value : " + power(l.value) + ";");
    if (!l.when.empty()) line("when : " + quoted(l.when) + ";");
    close();
  }
}

void LibertyWriter::writeLatch(const OutputFunction& f) {
  open("latch (\"IQ\", \"IQ_N\")");
  line("data_in : " + quoted(f.latch->dataIn) + ";");
  line("enable : " + quoted(f.latch->enable) + ";");
  close();
}

void LibertyWriter::writePin(const CellEntry& c, const Pin& p, const IsolationRoles& roles) {
  const CellModel& m = c.model;
  const CellTables& t = c.tables;
  double slewEnd = t.slews.empty() ? 0 : t.slews.back();
  open("pin (" + quoted(p.name) + ")");
  if (p.role == PinRole::Input) {
    line("direction : input;");
    const PinCapacitance* pc = t.pinCapacitance(p.name);
    if (!pc) throw FlowError(1006, m.name + " pin " + p.name, "no capacitance measured for input pin");
    for (const auto* failed : {&pc->riseFailed, &pc->fallFailed})
      if (!failed->empty()) {
        const FailedPoint& f = failed->front();
        throw FlowError(1007,
                        m.name + " pin " + p.name + " " +
                            (failed == &pc->riseFailed ? "rise_capacitance" : "fall_capacitance"),
                        "point input_net_transition " + formatDouble(f.inputNetTransition) +
                            " s, total_output_net_capacitance " + formatDouble(f.totalOutputNetCapacitance) +
                            " F: measurement " + f.status + "; refusing to write the cell (no defaults)");
      }
    line("capacitance : " + cap((pc->rise + pc->fall) / 2) + ";");
    line("rise_capacitance : " + cap(pc->rise) + ";");
    line("fall_capacitance : " + cap(pc->fall) + ";");
    line("max_transition : " + time(slewEnd) + ";");
    for (const auto& f : m.functions)
      if (f.latch && f.latch->enablePin == p.name) line("clock : true;");
    if (roles.isolationCell && p.name == roles.enablePin) line("isolation_cell_enable_pin : true;");
    if (roles.isolationCell && p.name == roles.dataPin) line("isolation_cell_data_pin : true;");
    for (const auto& l : LevelShifterAttributes::inputPinLines(m)) line(l);
    line("related_power_pin : " + quoted(LevelShifterAttributes::inputPowerPin(m)) + ";");
    line("related_ground_pin : " + quoted(m.relatedGroundPin()) + ";");
    for (const auto& g : t.constraints)
      if (g.pin == p.name) writeConstraint(c, g);
    for (const auto& l : power_.pinLines(m.name, t, p.name)) line(l);
    close();
    return;
  }
  line("direction : output;");
  for (const auto& f : m.functions)
    if (f.pin == p.name) line("function : " + quoted(f.function) + ";");
  line("max_capacitance : " + cap(t.loads.empty() ? 0 : t.loads.back()) + ";");
  // Within the characterised range: a larger output transition would drive
  // the next cell past its slew axis (the cell comment states the largest measured).
  line("max_transition : " + time(slewEnd) + ";");
  line("power_down_function : " + quoted(LevelShifterAttributes::powerDownFunction(m)) + ";");
  line("related_power_pin : " + quoted(m.relatedPowerPin()) + ";");
  line("related_ground_pin : " + quoted(m.relatedGroundPin()) + ";");
  for (const auto& a : t.arcs)
    if (a.arc.pin == p.name) writeTiming(c, a);
  for (const auto& l : power_.pinLines(m.name, t, p.name)) line(l);
  close();
}

void LibertyWriter::writeTiming(const CellEntry& c, const ArcTables& a) {
  open("timing ()");
  line("related_pin : " + quoted(a.arc.relatedPin) + ";");
  line("timing_sense : " + a.arc.timingSense + ";");
  line("timing_type : " + a.arc.timingType + ";");
  if (!a.arc.when.empty()) line("when : " + quoted(a.arc.when) + ";");
  for (const auto& t : a.tables) writeTable(c, a, t);
  close();
}

void LibertyWriter::writeTable(const CellEntry& c, const ArcTables& a, const NldmTable& t) {
  // Refuse the whole cell on the first failed point: no defaults, no fill-in.
  for (size_t i = 0; i < t.status.size(); ++i)
    for (size_t j = 0; j < t.status[i].size(); ++j)
      if (t.status[i][j] != "ok")
        throw FlowError(1019, c.model.name + " " + arcText(a.arc) + " " + t.name,
                        "point input_net_transition " + formatDouble(t.index1[i]) +
                            " s, total_output_net_capacitance " + formatDouble(t.index2[j]) +
                            " F: measurement " + t.status[i][j] +
                            "; refusing to write the cell (no defaults)");
  // A template with our axis sizes (the kit's, or a refined one of
  // writeRefinedTemplates); the kit may list load first.
  const TableTemplate* tmpl = nullptr;
  bool swapped = false;
  for (const auto& g : templates_) {
    if (g.variable1 == "input_net_transition" && g.variable2 == "total_output_net_capacitance" &&
        g.size1 == t.index1.size() && g.size2 == t.index2.size()) {
      tmpl = &g;
      break;
    }
    if (g.variable2 == "input_net_transition" && g.variable1 == "total_output_net_capacitance" &&
        g.size2 == t.index1.size() && g.size1 == t.index2.size()) {
      tmpl = &g;
      swapped = true;
      break;
    }
  }
  if (!tmpl)
    throw FlowError(1021, kit_.path(),
                    "no lu_table_template over input_net_transition x total_output_net_capacitance of size " +
                        std::to_string(t.index1.size()) + "x" + std::to_string(t.index2.size()) +
                        " (kit templates, and slew_refine/load_refine of the corner)");
  open(t.name + " (" + quoted(tmpl->name) + ")");
  const std::vector<double>& i1 = swapped ? t.index2 : t.index1;
  const std::vector<double>& i2 = swapped ? t.index1 : t.index2;
  double u1 = swapped ? capUnit_ : timeUnit_, u2 = swapped ? timeUnit_ : capUnit_;
  line("index_1 (" + quoted(numberList(i1, u1)) + ");");
  line("index_2 (" + quoted(numberList(i2, u2)) + ");");
  std::vector<std::string> rows;
  for (size_t r = 0; r < i1.size(); ++r) {
    std::vector<double> row;
    for (size_t k = 0; k < i2.size(); ++k) row.push_back(swapped ? t.values[k][r] : t.values[r][k]);
    rows.push_back(quoted(numberList(row, timeUnit_)));
  }
  std::string pad(size_t(indent_) * 2 + 8, ' ');
  std::string v = "values (";
  for (size_t r = 0; r < rows.size(); ++r) v += (r ? ", \\\n" + pad : "") + rows[r];
  line(v + ");");
  close();
}

void LibertyWriter::writeConstraint(const CellEntry& c, const ConstraintGroup& g) {
  open("timing ()");
  line("related_pin : " + quoted(g.relatedPin) + ";");
  if (!g.relatedOutputPin.empty()) line("related_output_pin : " + quoted(g.relatedOutputPin) + ";");
  line("timing_type : " + g.timingType + ";");
  // Our setup criterion is the kit's: capture with at most this much extra
  // D->Q delay.  The pulse width criterion uses no delay degrade, so none is claimed there.
  if (!g.oneDimensional())
    line("violation_delay_degrade_pct : " + formatDouble(kViolationDelayDegradePct, 6) + ";");
  for (const auto& t : g.tables) writeConstraintTable(c, g, t);
  close();
}

void LibertyWriter::writeConstraintTable(const CellEntry& c, const ConstraintGroup& g, const ConstraintTable& t) {
  // Refuse the whole cell on the first failed point: no defaults, no fill-in.
  for (size_t i = 0; i < t.status.size(); ++i)
    for (size_t j = 0; j < t.status[i].size(); ++j)
      if (t.status[i][j] != "ok") {
        std::string point = "related_pin_transition " + formatDouble(t.index1[i]) + " s";
        if (!g.oneDimensional()) point += ", constrained_pin_transition " + formatDouble(t.index2[j]) + " s";
        throw FlowError(1230,
                        c.model.name + " " + g.relatedPin + "->" + g.pin + " " + g.timingType + " " + t.name,
                        "point " + point + ": measurement " + t.status[i][j] +
                            "; refusing to write the cell (no defaults)");
      }
  // The kit's template of this shape (vio_3_3_1, constraint_3_0_1).
  const LibertyGroup* tmpl = nullptr;
  for (const LibertyGroup* k : kit_.library().children("lu_table_template")) {
    auto count = [&](const char* idx) {
      const LibertyAttribute* x = k->attribute(idx);
      return x && !x->values.empty() ? LibertyParser::parseNumberList(x->values.front()).size() : size_t(0);
    };
    if (k->names.empty() || k->value("variable_1") != "related_pin_transition" || count("index_1") != t.index1.size())
      continue;
    bool ok = g.oneDimensional()
                  ? k->value("variable_2").empty()
                  : k->value("variable_2") == "constrained_pin_transition" && count("index_2") == t.index2.size() &&
                        k->value("variable_3").empty();
    if (ok) {
      tmpl = k;
      break;
    }
  }
  if (!tmpl)
    throw FlowError(1231, kit_.path(),
                    "no lu_table_template over related_pin_transition" +
                        std::string(g.oneDimensional() ? "" : " x constrained_pin_transition") + " of size " +
                        std::to_string(t.index1.size()) +
                        (g.oneDimensional() ? std::string() : "x" + std::to_string(t.index2.size())) + " for " +
                        c.model.name + " " + g.timingType);
  open(t.name + " (" + quoted(tmpl->names.front()) + ")");
  line("index_1 (" + quoted(numberList(t.index1, timeUnit_)) + ");");
  if (g.oneDimensional()) {
    std::vector<double> row;
    for (const auto& r : t.values) row.push_back(r.at(0));
    line("values (" + quoted(numberList(row, timeUnit_)) + ");");
  } else {
    line("index_2 (" + quoted(numberList(t.index2, timeUnit_)) + ");");
    std::string pad(size_t(indent_) * 2 + 8, ' ');
    std::string v = "values (";
    for (size_t r = 0; r < t.values.size(); ++r)
      v += (r ? ", \\\n" + pad : "") + quoted(numberList(t.values[r], timeUnit_));
    line(v + ");");
  }
  close();
}

// ---- merge ------------------------------------------------------------------

std::vector<std::string> LibertyWriter::leaveOutArcs(CellEntry& cell, const LeftOutList& leftOut) const {
  std::vector<std::string> lines;
  auto& arcs = cell.tables.arcs;
  for (auto it = arcs.begin(); it != arcs.end();) {
    if (const LeftOutItem* item = leftOut.arc(corner_, cell.model.name, it->arc.relatedPin, it->arc.pin)) {
      lines.push_back(cell.model.name + ": arc " + it->arc.relatedPin + " -> " + it->arc.pin +
                      " left out, not written: " + item->describe());
      it = arcs.erase(it);
    } else {
      ++it;
    }
  }
  return lines;
}

namespace {

// sky130_fd_sc_hd__nand2_1 from ".../sky130_fd_sc_hd__nand2_1.lib" (how make names a per-cell file).
std::string cellOfPath(const std::string& path) {
  size_t slash = path.find_last_of('/');
  std::string base = path.substr(slash == std::string::npos ? 0 : slash + 1);
  return base.size() > 4 && base.compare(base.size() - 4, 4, ".lib") == 0 ? base.substr(0, base.size() - 4) : base;
}

// The first timing group of `cell` whose arc is left out at `corner`, as "RELATED -> PIN"; "" for none.
std::string leftOutArcIn(const LibertyGroup& cell, const Corner& corner, const LeftOutList& leftOut) {
  const std::string name = cell.names.empty() ? "" : cell.names[0];
  for (const LibertyGroup* pin : cell.children("pin"))
    for (const LibertyGroup* timing : pin->children("timing")) {
      std::string related = timing->value("related_pin"), pinName = pin->names.empty() ? "" : pin->names[0];
      if (leftOut.arc(corner, name, related, pinName)) return related + " -> " + pinName;
    }
  return "";
}

}  // namespace

MergedLibrary LibertyWriter::mergeLibraries(const std::string& name, const std::vector<std::string>& paths,
                                            const LeftOutList& leftOut) {
  MergedLibrary merged;
  // The header every input must carry, written for this corner and kit.
  out_.clear();
  indent_ = 1;
  writeHeader();
  const std::string header = out_;
  std::string cellsText;
  std::set<std::string> cellNames;
  for (const auto& path : paths) {
    std::string text;
    if (!readFile(path, text)) {
      if (const LeftOutItem* item = leftOut.cell(corner_, cellOfPath(path))) {
        notes_.push_back(cellOfPath(path) + " left out, not merged: " + item->describe());
        merged.leftOut.push_back(cellOfPath(path));
        continue;
      }
      throw FlowError(1009, path, "cannot read Liberty file");
    }
    auto parsed = LibertyParser::parseText(text, path);   // syntax check, FlowError 30x with file:line
    size_t lib = text.find("\nlibrary (");
    size_t body = lib == std::string::npos ? lib : text.find('\n', lib + 1);
    size_t firstCell = text.find("\n  cell (");
    if (body == std::string::npos || firstCell == std::string::npos || firstCell < body)
      throw FlowError(1022, path, "not a per-cell Liberty written by joulescale liberty");
    if (text.substr(body + 1, firstCell + 1 - (body + 1)) != header)
      throw FlowError(1023, path,
                      "header differs from corner " + corner_.name + " with kit " + corner_.kitCorner +
                          " (written for another corner or by another version)");
    for (const LibertyGroup* cell : parsed->children("cell")) {
      std::string arc = leftOutArcIn(*cell, corner_, leftOut);
      if (!arc.empty())
        throw FlowError(3612, path,
                        "holds arc " + arc + ", which is left out at " + corner_.name +
                            " (reports/unmet.md): write it again with joulescale liberty");
    }
    // Cell groups: from "  cell (" to the next line that is exactly "  }".
    size_t pos = firstCell + 1;
    while (startsWith(text.substr(pos, 9), "  cell (")) {
      size_t end = text.find("\n  }\n", pos);
      if (end == std::string::npos) throw FlowError(1024, path, "unterminated cell group");
      size_t q1 = text.find('"', pos), q2 = text.find('"', q1 + 1);
      std::string cell = text.substr(q1 + 1, q2 - q1 - 1);
      if (!cellNames.insert(cell).second) throw FlowError(1025, path, "cell " + cell + " given twice");
      if (const LeftOutItem* item = leftOut.cell(corner_, cell)) {
        notes_.push_back(cell + " left out, not merged: " + item->describe());
        merged.leftOut.push_back(cell);
      } else {
        cellsText += text.substr(pos, end + 5 - pos);
        merged.cells.push_back(cell);
      }
      pos = end + 5;
    }
    if (text.substr(pos) != "}\n") throw FlowError(1026, path, "unexpected text after the cell groups");
  }
  if (cellsText.empty())
    throw FlowError(3613, corner_.name, "every cell is left out at this corner (reports/unmet.md): no library to merge");
  out_.clear();
  indent_ = 0;
  writeBanner(name);
  open("library (" + quoted(name) + ")");
  out_ += header + cellsText;
  close();
  merged.text = out_;
  std::sort(merged.leftOut.begin(), merged.leftOut.end());
  return merged;
}

}  // namespace js
