// CSV rows -> per-arc NLDM tables, pin capacitances and leakage states.
#include "table/CellTables.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <set>

#include "table/PowerTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

// Constraint tables (issue 4): 1220-1225.

const char* const kDelayTables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// CSV numbers are printed with 8 significant digits; two axis values closer
// than this are the same grid point.
bool sameValue(double a, double b) {
  return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

void addUnique(std::vector<double>& axis, double v) {
  for (double x : axis)
    if (sameValue(x, v)) return;
  axis.push_back(v);
}

size_t indexOf(const std::vector<double>& axis, double v) {
  for (size_t i = 0; i < axis.size(); ++i)
    if (sameValue(axis[i], v)) return i;
  return axis.size();
}

std::string arcName(const TimingArc& a) {
  std::string s = a.relatedPin + "->" + a.pin + " " + a.timingType;
  if (!a.when.empty()) s += " when " + a.when;
  return s;
}

bool isDelayTable(const std::string& t) {
  for (const char* n : kDelayTables)
    if (t == n) return true;
  return false;
}

std::string expectedUnit(const std::string& table) {
  if (isDelayTable(table)) return "s";
  if (table == "rise_capacitance" || table == "fall_capacitance") return "F";
  if (table == "leakage_power") return "W";
  if (table == "rise_power" || table == "fall_power") return "J";
  return "";
}

bool startsWith(const std::string& s, const std::string& p) { return s.rfind(p, 0) == 0; }

bool sameArc(const Measurement& m, const TimingArc& a) {
  return m.pin == a.pin && m.relatedPin == a.relatedPin && m.timingType == a.timingType &&
         m.when == a.when;
}

}  // namespace

const NldmTable* ArcTables::table(const std::string& name) const {
  for (const auto& t : tables)
    if (t.name == name) return &t;
  return nullptr;
}

const PinCapacitance* CellTables::pinCapacitance(const std::string& pin) const {
  for (const auto& c : capacitance)
    if (c.pin == pin) return &c;
  return nullptr;
}

double CellTables::cellLeakagePower() const {
  if (leakage.empty()) return 0.0;
  double sum = 0;
  for (const auto& l : leakage) sum += l.value;
  return sum / double(leakage.size());
}

double CellTables::maxOutputTransition() const {
  double m = 0;
  for (const auto& a : arcs)
    for (const auto& t : a.tables) {
      if (t.name != "rise_transition" && t.name != "fall_transition") continue;
      for (size_t i = 0; i < t.values.size(); ++i)
        for (size_t j = 0; j < t.values[i].size(); ++j)
          if (t.status[i][j] == "ok") m = std::max(m, t.values[i][j]);
    }
  return m;
}

CellTables TableAssembler::assemble(const std::vector<Measurement>& rows, const CellModel& cell,
                                    double vdd, double temp, const std::string& process,
                                    const std::string& where) {
  CellTables out;
  out.cell = cell.name;
  out.vdd = vdd;
  out.temp = temp;
  out.process = process;
  if (rows.empty()) throw FlowError(1002, where, "no measurement rows for " + cell.name);

  // Every row must belong to this cell and this PVT point, with the unit its table implies.
  for (const auto& r : rows) {
    std::string at = where + " (" + r.cell + " " + r.table + " " + r.measure + ")";
    if (r.cell != cell.name)
      throw FlowError(1027, at, "row of cell " + r.cell + " in the CSV of " + cell.name);
    std::string unit = expectedUnit(r.table);
    if (unit.empty()) throw FlowError(1028, at, "unknown table '" + r.table + "'");
    if (r.unit != unit)
      throw FlowError(1029, at, "unit '" + r.unit + "' for " + r.table + ", expected '" + unit + "'");
    if (!sameValue(r.vdd, vdd) || !sameValue(r.temp + 273.15, temp + 273.15) || r.process != process)
      throw FlowError(1003, at,
                      "row measured at " + r.process + " " + formatDouble(r.vdd, 6) + " V " +
                          formatDouble(r.temp, 6) + " C, the corner is " + process + " " +
                          formatDouble(vdd, 6) + " V " + formatDouble(temp, 6) + " C");
    // The index grid comes from the delay tables; capacitance rows carry
    // the fixed load of their own short transient.
    if (r.table != "leakage_power" && r.unit == "s") {
      addUnique(out.slews, r.inputNetTransition);
      addUnique(out.loads, r.totalOutputNetCapacitance);
    }
    // A cell without arcs (decap, bleeder): its input ramps are its slew axis.
    if (cell.arcs.empty() && r.unit == "F") addUnique(out.slews, r.inputNetTransition);
  }
  std::sort(out.slews.begin(), out.slews.end());
  std::sort(out.loads.begin(), out.loads.end());
  if ((out.slews.empty() || out.loads.empty()) && !cell.arcs.empty())
    throw FlowError(1004, where, cell.name + ": no timing rows, so no index grid");
  const size_t ns = out.slews.size(), nl = out.loads.size();
  const double nan = std::numeric_limits<double>::quiet_NaN();

  // Delay tables, one set per arc of the cell model.
  std::vector<bool> used(rows.size(), false);
  for (const TimingArc& arc : cell.arcs) {
    ArcTables arcTables;
    arcTables.arc = arc;
    for (const char* tableName : kDelayTables) {
      NldmTable t;
      t.name = tableName;
      t.index1 = out.slews;
      t.index2 = out.loads;
      t.values.assign(ns, std::vector<double>(nl, nan));
      t.status.assign(ns, std::vector<std::string>(nl));
      size_t filled = 0;
      for (size_t k = 0; k < rows.size(); ++k) {
        const Measurement& r = rows[k];
        if (r.table != tableName || !sameArc(r, arc)) continue;
        used[k] = true;
        std::string at = where + " (" + cell.name + " " + arcName(arc) + " " + t.name + ")";
        if (r.timingSense != arc.timingSense)
          throw FlowError(1030, at, "timing_sense " + r.timingSense + " in the CSV, " +
                                           arc.timingSense + " in the cell model");
        size_t i = indexOf(out.slews, r.inputNetTransition);
        size_t j = indexOf(out.loads, r.totalOutputNetCapacitance);
        if (!t.status[i][j].empty())
          throw FlowError(1031, at, "point measured twice: input_net_transition " +
                                            formatDouble(r.inputNetTransition) +
                                            " s, total_output_net_capacitance " +
                                            formatDouble(r.totalOutputNetCapacitance) + " F");
        t.values[i][j] = r.value;
        t.status[i][j] = r.status;
        ++filled;
      }
      std::string at = where + " (" + cell.name + " " + arcName(arc) + " " + t.name + ")";
      if (filled == 0) throw FlowError(1032, at, "no rows for this table in the CSV");
      for (size_t i = 0; i < ns; ++i)
        for (size_t j = 0; j < nl; ++j)
          if (t.status[i][j].empty())
            throw FlowError(1033, at,
                            "grid point not in the CSV: input_net_transition " + formatDouble(out.slews[i]) +
                                " s, total_output_net_capacitance " + formatDouble(out.loads[j]) + " F");
      arcTables.tables.push_back(std::move(t));
    }
    out.arcs.push_back(std::move(arcTables));
  }

  // Input pin capacitance: mean over the grid (see PinCapacitance).
  for (const std::string& pin : cell.inputs) {
    PinCapacitance pc;
    pc.pin = pin;
    double sumRise = 0, sumFall = 0;
    for (size_t k = 0; k < rows.size(); ++k) {
      const Measurement& r = rows[k];
      bool rise = r.table == "rise_capacitance", fall = r.table == "fall_capacitance";
      if ((!rise && !fall) || r.pin != pin) continue;
      used[k] = true;
      if (r.status != "ok") {
        (rise ? pc.riseFailed : pc.fallFailed)
            .push_back({r.inputNetTransition, r.totalOutputNetCapacitance, r.status});
        continue;
      }
      if (rise) {
        sumRise += r.value;
        ++pc.risePoints;
      } else {
        sumFall += r.value;
        ++pc.fallPoints;
      }
    }
    std::string at = where + " (" + cell.name + " pin " + pin + ")";
    if (pc.risePoints + pc.riseFailed.size() == 0)
      throw FlowError(1034, at, "no rise_capacitance rows for input pin " + pin);
    if (pc.fallPoints + pc.fallFailed.size() == 0)
      throw FlowError(1035, at, "no fall_capacitance rows for input pin " + pin);
    if (pc.risePoints) pc.rise = sumRise / double(pc.risePoints);
    if (pc.fallPoints) pc.fall = sumFall / double(pc.fallPoints);
    out.capacitance.push_back(pc);
  }

  std::set<std::string> whens;
  for (size_t k = 0; k < rows.size(); ++k) {
    const Measurement& r = rows[k];
    if (r.table != "leakage_power") continue;
    used[k] = true;
    if (!whens.insert(r.when).second)
      throw FlowError(1036, where + " (" + cell.name + " leakage_power)",
                      "leakage state '" + r.when + "' measured twice");
    out.leakage.push_back({r.when, r.value, r.status});
  }
  if (out.leakage.empty())
    throw FlowError(1037, where + " (" + cell.name + ")", "no leakage_power rows");

  PowerTables::add(out, rows, cell, used, where);

  for (size_t k = 0; k < rows.size(); ++k) {
    if (used[k]) continue;
    const Measurement& r = rows[k];
    throw FlowError(1038, where + " (" + cell.name + " " + r.relatedPin + "->" + r.pin + " " +
                                 r.timingType + " " + r.table + ")",
                    "the CSV has an arc or pin the cell model does not have");
  }
  return out;
}


void TableAssembler::addConstraints(CellTables& out, const std::vector<ConstraintRow>& rows, const CellModel& cell,
                                    const std::string& where) {
  const OutputFunction* latchOut = nullptr;
  for (const auto& f : cell.functions)
    if (f.latch) latchOut = &f;
  if (!latchOut)
    throw FlowError(1224, where + " (" + cell.name + ")",
                    "constraint rows given for a cell without a latch");
  const LatchInfo& latch = *latchOut->latch;
  if (rows.empty()) throw FlowError(1220, where, "no constraint rows for " + cell.name);

  for (const auto& r : rows) {
    std::string at = where + " (" + r.cell + " " + r.pin + " " + r.timingType + " " + r.table + ")";
    if (r.cell != cell.name)
      throw FlowError(1233, at, "row of cell " + r.cell + " in the constraints of " + cell.name);
    if (!sameValue(r.vdd, out.vdd) || !sameValue(r.temp + 273.15, out.temp + 273.15) || r.process != out.process)
      throw FlowError(1221, at,
                      "row measured at " + r.process + " " + formatDouble(r.vdd, 6) + " V " +
                          formatDouble(r.temp, 6) + " C, the corner is " + out.process + " " +
                          formatDouble(out.vdd, 6) + " V " + formatDouble(out.temp, 6) + " C");
    if (r.table != "rise_constraint" && r.table != "fall_constraint")
      throw FlowError(1222, at, "unknown constraint table '" + r.table + "'");
    bool mpw = r.timingType == "min_pulse_width";
    bool check = startsWith(r.timingType, "setup_") || startsWith(r.timingType, "hold_");
    if (!mpw && !check) throw FlowError(1234, at, "unknown timing_type '" + r.timingType + "'");
    // The pins must be the latch's: data to enable for setup/hold, the enable itself for its width.
    std::string pin = mpw ? latch.enablePin : latch.dataIn;
    if (r.pin != pin || r.relatedPin != latch.enablePin)
      throw FlowError(1235, at,
                      "pin " + r.pin + " related " + r.relatedPin + ", the latch has " + pin + " related " +
                          latch.enablePin);
  }

  // Groups in CSV order (setup, hold, min_pulse_width), tables rise then fall.
  std::vector<std::string> types;
  for (const auto& r : rows)
    if (std::find(types.begin(), types.end(), r.timingType) == types.end()) types.push_back(r.timingType);
  for (const auto& type : types) {
    ConstraintGroup g;
    g.timingType = type;
    g.relatedPin = latch.enablePin;
    g.pin = type == "min_pulse_width" ? latch.enablePin : latch.dataIn;
    if (g.oneDimensional()) g.relatedOutputPin = latchOut->pin;
    std::vector<double> i1, i2;
    for (const auto& r : rows)
      if (r.timingType == type) {
        addUnique(i1, r.relatedPinTransition);
        if (!g.oneDimensional()) addUnique(i2, r.constrainedPinTransition);
      }
    std::sort(i1.begin(), i1.end());
    std::sort(i2.begin(), i2.end());
    const size_t n2 = g.oneDimensional() ? 1 : i2.size();
    for (const char* tableName : {"rise_constraint", "fall_constraint"}) {
      ConstraintTable t;
      t.name = tableName;
      t.index1 = i1;
      t.index2 = i2;
      t.values.assign(i1.size(), std::vector<double>(n2, std::numeric_limits<double>::quiet_NaN()));
      t.status.assign(i1.size(), std::vector<std::string>(n2));
      std::string at = where + " (" + cell.name + " " + g.pin + " " + type + " " + t.name + ")";
      size_t filled = 0;
      for (const auto& r : rows) {
        if (r.timingType != type || r.table != tableName) continue;
        size_t i = indexOf(i1, r.relatedPinTransition);
        size_t j = g.oneDimensional() ? 0 : indexOf(i2, r.constrainedPinTransition);
        if (!t.status[i][j].empty())
          throw FlowError(1223, at,
                          "point measured twice: related_pin_transition " + formatDouble(r.relatedPinTransition) +
                              " s, constrained_pin_transition " + formatDouble(r.constrainedPinTransition) + " s");
        t.values[i][j] = r.value;
        t.status[i][j] = r.status;
        ++filled;
      }
      if (filled == 0) continue;   // e.g. min_pulse_width has no fall_constraint
      for (size_t i = 0; i < i1.size(); ++i)
        for (size_t j = 0; j < n2; ++j)
          if (t.status[i][j].empty())
            throw FlowError(1236, at,
                            "grid point not in the CSV: related_pin_transition " + formatDouble(i1[i]) + " s" +
                                (g.oneDimensional() ? std::string()
                                                    : ", constrained_pin_transition " + formatDouble(i2[j]) + " s"));
      g.tables.push_back(std::move(t));
    }
    out.constraints.push_back(std::move(g));
  }
}

}  // namespace js
