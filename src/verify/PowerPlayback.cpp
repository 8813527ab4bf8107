#include "verify/PowerPlayback.h"

#include <cmath>
#include <map>

#include "deck/DeckCards.h"
#include "deck/TimingProcedure.h"
#include "liberty/LibertyLibrary.h"
#include "liberty/LibertyParser.h"
#include "sim/RunCache.h"
#include "sim/WrdataReader.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {
namespace {

std::string num(double v) { return formatDouble(v, 10); }

// Volts per voltage_unit ("1V", "1mV").
double voltageUnit(const LibertyGroup& lib, const std::string& where) {
  std::string text = lib.value("voltage_unit", "1V");
  char* end = nullptr;
  double n = std::strtod(text.c_str(), &end);
  std::string u(end ? end : "");
  if (u == "V") return n;
  if (u == "mV") return n * 1e-3;
  throw FlowError(3416, where, "cannot read voltage_unit \"" + text + "\"");
}

// rise_power / fall_power of pin's internal_power related to `related`, in J.
LibTable powerTable(const LibertyGroup& lib, const std::string& cell, const std::string& pin,
                    const std::string& related, const std::string& table, double timeUnit, double capUnit,
                    double energyUnit, const std::string& where) {
  const LibertyGroup* c = lib.child("cell", cell);
  if (!c) throw FlowError(3412, where, "no cell " + cell);
  const LibertyGroup* p = c->child("pin", pin);
  if (!p) throw FlowError(3413, where, cell + " has no pin " + pin);
  for (const LibertyGroup* g : p->children("internal_power")) {
    if (g->value("related_pin") != related) continue;
    auto ts = g->children(table);
    if (ts.empty()) break;
    const LibertyGroup& t = *ts.front();
    const LibertyGroup* tmpl = t.names.empty() ? nullptr : lib.child("power_lut_template", t.names.front());
    if (!tmpl) throw FlowError(3414, where, cell + " " + pin + " " + table + ": no power_lut_template");
    LibTable out;
    for (int k = 1; k <= 2; ++k) {
      std::string var = tmpl->value("variable_" + std::to_string(k));
      if (var.empty()) continue;
      const LibertyAttribute* idx = t.attribute("index_" + std::to_string(k));
      if (!idx || idx->values.empty()) throw FlowError(3421, where, cell + " " + table + ": no index_" + std::to_string(k));
      auto axis = LibertyParser::parseNumberList(idx->values.front(), where);
      double u = var == "total_output_net_capacitance" ? capUnit : timeUnit;
      for (double& x : axis) x *= u;
      out.variables.push_back(var);
      out.axes.push_back(axis);
    }
    const LibertyAttribute* vals = t.attribute("values");
    if (!vals) throw FlowError(3422, where, cell + " " + table + ": no values");
    for (const auto& row : vals->values)
      for (double v : LibertyParser::parseNumberList(row, where)) out.values.push_back(v * energyUnit);
    return out;
  }
  throw FlowError(3415, where, cell + " pin " + pin + ": no internal_power " + table + " related to " + related);
}

}  // namespace

PowerPlayback::PowerPlayback(std::string netlist, std::string modelLib, std::string cacheDir,
                             std::string modelIdentity)
    : netlist_(std::move(netlist)),
      modelLib_(std::move(modelLib)),
      cacheDir_(std::move(cacheDir)),
      modelIdentity_(std::move(modelIdentity)) {}

std::string PowerPlayback::deck(const CellModel& cell, const DirectArc& arc, double slew, double load,
                                const Corner& corner, const Thresholds& th, double window) const {
  if (arc.phases.size() != 2)
    throw FlowError(3417, cell.name, "power playback takes one-edge (combinational) arcs, not " + arc.label());
  const double vdd = corner.vdds.at(0), temp = corner.temps.at(0);
  const double ramp = th.fullRamp(slew);
  const double tFrom = 0.9 * kTEdge, tTo = kTEdge + window;
  std::string stimulus;
  for (const auto& in : cell.inputs) {
    bool l0 = arc.phases[0].at(in), l1 = arc.phases[1].at(in);
    std::string v0 = num(l0 ? vdd : 0.0), v1 = num(l1 ? vdd : 0.0);
    if (l0 == l1) stimulus += "V_" + in + " " + in + " 0 " + v0 + "\n";
    else
      stimulus += "V_" + in + " " + in + " 0 PWL(0 " + v0 + " " + num(kTEdge) + " " + v0 + " " +
                  num(kTEdge + ramp) + " " + v1 + ")\n";
  }
  TemplateText tCharge = TemplateText::load("power_direct_charge.sp");
  TemplateText tCopy = TemplateText::load("power_direct_copy.sp");
  SupplyCards supplies = supplyCards(cell, corner, vdd);
  std::string charges, copies, columns;
  for (const auto& pg : supplies.powerPins) {
    charges += tCharge.fill({{"SUPPLY", pg},
                             {"T_FROM", num(tFrom)},
                             {"T_TO", num(tTo)},
                             {"T_STATIC0", num(0.6 * kTEdge)},
                             {"T_STATIC1", num(tTo - 0.1 * window)}});
    copies += tCopy.fill({{"SUPPLY", pg}});
    columns += (columns.empty() ? "" : " ") + std::string("q_") + pg + " i0_" + pg + " i1_" + pg;
  }
  return TemplateText::load("power_direct.sp")
      .fill({{"CELL", cell.name},
             {"ARC", arc.label()},
             {"SLEW", num(slew)},
             {"LOAD", num(load)},
             {"PROCESS", corner.process},
             {"TEMP", num(temp)},
             {"MODEL_LIB", modelLib_},
             {"SUBCKT", chop(cell.netlist.text)},
             {"SUPPLIES", chop(supplies.sources)},
             {"RELATED", arc.relatedPin},
             {"T_EDGE", num(kTEdge)},
             {"RAMP", num(ramp)},
             {"STIMULUS", chop(stimulus)},
             {"DUT", dutCard(cell)},
             {"OUTPUT", arc.pin},
             {"TSTEP", num(window / 4000)},
             {"TSTOP", num(tTo + 0.02 * window)},   // measurements end before the last point
             {"T_FROM", num(tFrom)},
             {"T_TO", num(tTo)},
             {"CHARGE_MEASURES", chop(charges)},
             {"COPY_LINES", chop(copies)},
             {"RESULT_FILE", resultFile},
             {"COLUMNS", columns}});
}

PowerPlaybackResult PowerPlayback::run(const CellModel& cell, const DirectArc& arc, double slew, double load,
                                       const Corner& corner, const Thresholds& th,
                                       const std::string& libertyPath) const {
  const double vdd = corner.vdds.at(0);
  const double rail = corner.supplyVoltage(cell.relatedPowerPin(), vdd);
  std::vector<int> levels = TimingProcedure::simulateLevels(cell, arc.pin, arc.phases, 0);
  const bool rises = levels.at(1) > levels.at(0);
  PowerPlaybackResult r;
  r.cell = cell.name;
  r.arc = arc.label();
  r.table = rises ? "rise_power" : "fall_power";
  r.slew = slew;
  r.load = load;

  // Our Liberty at the point: energy, and the delay and transition that size the window.
  std::string text;
  if (!readFile(libertyPath, text)) throw FlowError(3418, libertyPath, "cannot read Liberty file");
  LibertyLibrary lib = LibertyLibrary::fromText(text, libertyPath);
  auto root = LibertyParser::parseText(text, libertyPath);
  double energyUnit = voltageUnit(*root, libertyPath) * lib.capacitanceUnit();
  LibTable power = powerTable(*root, cell.name, arc.pin, arc.relatedPin, r.table, lib.timeUnit(),
                              lib.capacitanceUnit(), energyUnit, libertyPath);
  std::map<std::string, double> at = {{"input_transition_time", slew}, {"total_output_net_capacitance", load},
                                      {"input_net_transition", slew}};
  r.libertyInternal = power.lookup(at);
  r.libertyEnergy = r.libertyInternal + 0.5 * load * rail * rail;
  double settle = 1e-9;
  const LibCell* lc = lib.cell(cell.name);
  if (lc)
    for (const LibTiming* t : lc->delayArcs(arc.pin))
      if (t->relatedPin == arc.relatedPin && t->table(rises ? "cell_rise" : "cell_fall") &&
          t->table(rises ? "rise_transition" : "fall_transition"))
        settle = t->table(rises ? "cell_rise" : "cell_fall")->lookup(at) +
                 t->table(rises ? "rise_transition" : "fall_transition")->lookup(at);
  double window = std::max(1e-9, 10 * settle + 2 * th.fullRamp(slew));

  RunCache cache(cacheDir_, modelIdentity_);
  std::string runDir;
  bool hit = false;
  try {
    runDir = cache.runOrReuse(deck(cell, arc, slew, load, corner, th, window), {resultFile},
                              cell.name + " power playback " + arc.label(), hit, r.seconds);
  } catch (const FlowError& e) {
    r.status = "run_failed";
    r.detail = e.line();
    return r;
  }
  WrdataTable t = WrdataTable::read(runDir + "/" + resultFile);
  auto value = [&](const std::string& c) { return t.column(c).at(0); };
  double vBefore = value("v_before"), vEnd = value("v_end");
  double before = rises ? 0.0 : rail, after = rises ? rail : 0.0;
  if (std::fabs(vBefore - before) > kSettle * rail || std::fabs(vEnd - after) > kSettle * rail) {
    r.status = "not_settled";
    r.detail = "output " + num(vBefore) + " V before, " + num(vEnd) + " V at the end of " + num(window) + " s";
    return r;
  }
  const double span = window + 0.1 * kTEdge;
  SupplyCards supplies = supplyCards(cell, corner, vdd);
  double e = 0;
  for (const auto& pg : supplies.powerPins) {
    double q = value("q_" + pg), i0 = value("i0_" + pg), i1 = value("i1_" + pg);
    if (q > 1e29 || i0 > 1e29 || i1 > 1e29) {
      r.status = "meas_failed";
      r.detail = "supply " + pg + " not measured";
      return r;
    }
    e += -corner.supplyVoltage(pg, vdd) * (q - span * (i0 + i1) / 2);
  }
  r.directEnergy = e;
  r.error = (r.libertyEnergy - e) / std::fabs(e);
  r.status = "ok";
  return r;
}

}  // namespace js
