#include "deck/PowerProcedure.h"

#include <cmath>
#include <sstream>

#include "deck/DeckCards.h"
#include "deck/PointRow.h"
#include "deck/PulseStimulus.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {
namespace {

const double kSwingTolerance = 0.05;   // as the timing transient's
std::string num(double v) { return formatDouble(v, 10); }
std::string literal(const std::string& pin, bool level) { return (level ? "" : "!") + pin; }

// The supply measures and energy sum of one edge (decks/meas_power.sp).
// Window `edge` starts at edgeStart and the next one at nextStart (deck expressions).
std::string energyLines(const CellModel& cell, const Corner& corner, const std::string& name, int edge,
                        const std::string& edgeStart, const std::string& nextStart, const std::string& loadTerm,
                        const std::string& loadNote) {
  TemplateText tPower = TemplateText::load("meas_power.sp");
  TemplateText tCharge = TemplateText::load("meas_charge.sp");
  SupplyCards supplies = supplyCards(cell, corner, corner.vdds.at(0));
  std::string measures, sum;
  for (const auto& pg : supplies.powerPins) {
    measures += tCharge.fill({{"NAME", name}, {"SUPPLY", pg}});
    std::string q = name + "__q_" + pg, i0 = name + "__i0_" + pg, i1 = name + "__i1_" + pg;
    sum += (sum.empty() ? "" : " + ") + PowerProcedure::railExpression(corner, pg) + "*(" + q +
           " - (pw_b - pw_a)*(" + i0 + " + " + i1 + ")/2)";
  }
  return tPower.fill({{"NAME", name},
                      {"EDGE", std::to_string(edge)},
                      {"EDGE_START", edgeStart},
                      {"NEXT_START", nextStart},
                      {"LOAD_NOTE", loadNote},
                      {"SUPPLY_MEASURES", chop(measures)},
                      {"ENERGY_SUM", sum},
                      {"LOAD_TERM", loadTerm}});
}

const OutputFunction& onlyFunction(const CellModel& cell) {
  if (cell.functions.size() != 1)
    throw FlowError(3400, cell.name, "input pin power supports one output, cell has " +
                                         std::to_string(cell.functions.size()));
  return cell.functions.front();
}

}  // namespace

std::string PowerProcedure::railExpression(const Corner& corner, const std::string& pgPin) {
  auto it = corner.supplies.find(pgPin);
  if (it == corner.supplies.end()) return "{$resplot}.vdd_now";   // read inside the transient's plot
  if (it->second.size() > 1) return "$" + railVariable(pgPin);
  return num(it->second.front());
}

MeasureSpec PowerProcedure::outputMeasure(bool outputRises, const TimingArc& arc, const std::string& suffix) {
  std::string table = outputRises ? "rise_power" : "fall_power";
  return {table + "__" + arc.relatedPin + "__" + arc.pin + suffix, table, arc.pin, arc.relatedPin,
          arc.timingType, arc.timingSense, arc.when};
}

std::string PowerProcedure::outputMeasureLines(const CellModel& cell, const Corner& corner, const std::string& name,
                                               int edge) {
  std::string vout = railExpression(corner, cell.relatedPowerPin());
  // The timing transient's window starts are its ws<k> vectors (decks/timing_transient.sp).
  return energyLines(cell, corner, name, edge, "{$resplot}.ws" + std::to_string(edge),
                     "{$resplot}.ws" + std::to_string(edge + 1), "0.5*$load_v*" + vout + "^2",
                     "and half the load's C V^2");
}

std::vector<InputPowerProbe> PowerProcedure::plan(const CellModel& cell) {
  std::vector<InputPowerProbe> probes;
  const OutputFunction& f = onlyFunction(cell);
  const size_t n = cell.inputs.size();
  for (size_t pi = 0; pi < n; ++pi) {
    const std::string& pin = cell.inputs[pi];
    if (f.latch) {
      // Latch: data moving while closed (state 0), and the enable closing and
      // reopening with the data equal to the state (0): the output holds.
      const LatchInfo& latch = *f.latch;
      bool open = latch.enableActiveHigh;
      int d0 = f.function == "IQ_N" ? 1 : 0;   // data that gives output 0
      InputPowerProbe p;
      p.pin = pin;
      PinLevels base;
      for (const auto& in : cell.inputs) base[in] = false;
      base[latch.dataIn] = d0 != 0;
      if (pin == latch.dataIn) {
        PinLevels a = base, b = base, c = base, d = base;
        a[latch.enablePin] = open;
        b[latch.enablePin] = c[latch.enablePin] = d[latch.enablePin] = !open;
        c[pin] = !base[pin];
        p.phases = {a, b, c, d};
        p.riseEdge = d0 ? 3 : 2;
        p.fallEdge = d0 ? 2 : 3;
        p.when = literal(latch.enablePin, !open) + "&" + literal(f.pin, false);
      } else if (pin == latch.enablePin) {
        PinLevels a = base, b = base;
        a[pin] = open;
        b[pin] = !open;
        p.phases = {a, b, a, a};
        p.riseEdge = open ? 2 : 1;
        p.fallEdge = open ? 1 : 2;
        p.when = literal(latch.dataIn, d0 != 0) + "&" + literal(f.pin, false);
      } else {
        continue;
      }
      p.name = pin + "__latch";
      p.outputLevels = TimingProcedure::simulateLevels(cell, f.pin, p.phases, 0);
      probes.push_back(p);
      continue;
    }
    // Combinational: every side state in which the pin does not reach the output.
    for (size_t v = 0; v < (size_t(1) << n); ++v) {
      if ((v >> pi) & 1) continue;
      if (f.truth.at(v) != f.truth.at(v | (size_t(1) << pi))) continue;
      InputPowerProbe p;
      p.pin = pin;
      p.name = pin;
      PinLevels sides;
      for (size_t i = 0; i < n; ++i) {
        if (i == pi) continue;
        bool level = (v >> i) & 1;
        sides[cell.inputs[i]] = level;
        p.name += "__" + cell.inputs[i] + (level ? "1" : "0");
        p.when += (p.when.empty() ? "" : "&") + literal(cell.inputs[i], level);
      }
      for (int level : {0, 1, 0, 0}) {
        PinLevels phase = sides;
        phase[pin] = level != 0;
        p.phases.push_back(phase);
      }
      p.outputLevels = TimingProcedure::simulateLevels(cell, f.pin, p.phases, 0);
      probes.push_back(p);
    }
  }
  for (const auto& p : probes)
    for (int level : p.outputLevels)
      if (level != p.outputLevels.front())
        throw FlowError(3401, cell.name, "input power probe " + p.name + " changes the output");
  return probes;
}

size_t PowerProcedure::rowCount(const Corner& corner, const CharGrid& grid) {
  return corner.supplyPoints().size() * corner.temps.size() * grid.slews.size();
}

DeckFragment PowerProcedure::write(const CellModel& cell, const std::vector<InputPowerProbe>& probes,
                                   const Corner& corner, const CharGrid& grid) {
  TemplateText tProbe = TemplateText::load("power_input.sp");
  TemplateText tSwing = TemplateText::load("meas_swing.sp");
  TemplateText tCheckSwing = TemplateText::load("check_swing.sp");
  TemplateText tCheckMeas = TemplateText::load("check_meas.sp");
  TemplateText tStore = TemplateText::load("store_power.sp");
  const size_t rows = rowCount(corner, grid);
  DeckFragment f;
  std::ostringstream vectors, blocks;
  f.columns.push_back("pw_index");
  for (const auto& p : probes) {
    const std::string output = onlyFunction(cell).pin;
    std::string measures, swingChecks, checks, store;
    for (int phase = 0; phase <= 3; ++phase) {
      std::string sw = "sw" + std::to_string(phase);
      measures += tSwing.fill({{"NAME", sw}, {"PHASE", std::to_string(phase)}, {"PIN", output}});
      swingChecks += tCheckSwing.fill({{"NAME", sw},
                                       {"LEVEL", std::to_string(p.outputLevels[phase])},
                                       {"SWING_TOLERANCE", num(kSwingTolerance)}});
    }
    vectors << "let pwstatus__" << p.name << " = vector(" << rows << ")*0 - 1\n";
    f.columns.push_back("pwstatus__" + p.name);
    for (const char* table : {"rise_power", "fall_power"}) {
      std::string name = std::string(table) + "__" + p.name;
      int edge = std::string(table) == "rise_power" ? p.riseEdge : p.fallEdge;
      // decks/power_input.sp: windows of equal length win
      measures += energyLines(cell, corner, name, edge, std::to_string(edge - 1) + "*{$resplot}.win",
                              std::to_string(edge) + "*{$resplot}.win", "0", "no output change, so no load term");
      checks += tCheckMeas.fill({{"NAME", name}});
      store += tStore.fill({{"NAME", name}});
      vectors << "let " << name << " = vector(" << rows << ")*0\n";
      f.columns.push_back(name);
    }
    blocks << tProbe.fill({{"PIN", p.pin},
                           {"WHEN", p.when.empty() ? "always" : p.when},
                           {"PROBE", p.name},
                           {"LOAD", num(probeLoad)},
                           {"STIMULUS", chop(PulseStimulus::alterLines(cell, p.phases, "input power of " + p.name))},
                           {"NTEMP", std::to_string(corner.temps.size())},
                           {"NSLEW", std::to_string(grid.slews.size())},
                           {"MEASURES", chop(measures)},
                           {"SWING_CHECKS", chop(swingChecks)},
                           {"MEAS_CHECKS", chop(checks)},
                           {"STORE", chop(store)}});
  }
  f.vectors = vectors.str();
  f.blocks = blocks.str();
  return f;
}

std::vector<Measurement> PowerProcedure::read(const std::string& cell, const std::vector<InputPowerProbe>& probes,
                                              const Corner& corner, const CharGrid& grid,
                                              const WrdataTable& results) {
  const auto supplyPoints = corner.supplyPoints();
  const size_t nv = supplyPoints.size(), nt = corner.temps.size(), ns = grid.slews.size();
  if (probes.empty()) return {};
  if (results.rows() != nv * nt * ns)
    throw FlowError(3402, cell, "input power file has " + std::to_string(results.rows()) + " rows, expected " +
                                    std::to_string(nv * nt * ns));
  std::vector<Measurement> rows;
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (const auto& p : probes)
        for (const char* table : {"rise_power", "fall_power"})
          for (size_t is = 0; is < ns; ++is) {
            size_t q = (iv * nt + it) * ns + is;
            Measurement r = pointRow(cell, corner, supplyPoints[iv], corner.temps[it]);
            r.pin = p.pin;
            r.when = p.when;
            r.table = table;
            r.inputNetTransition = grid.slews[is];
            r.totalOutputNetCapacitance = probeLoad;
            r.unit = "J";
            r.measure = std::string(table) + "__" + p.name;
            r.status = MeasurementSet::statusName(int(std::lround(results.column("pwstatus__" + p.name)[q])));
            r.value = r.status == "ok" ? results.column(r.measure)[q] : 0.0;
            rows.push_back(r);
          }
  return rows;
}

}  // namespace js
