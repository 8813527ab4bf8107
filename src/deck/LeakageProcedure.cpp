#include "deck/LeakageProcedure.h"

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
const double kLeakWinFactor = 40.0;
// A closed latch's inner nodes settle in 100 us .. 1 ms after its data moves
// (inputisolatch_1 !D&!SLEEP_B&Q at 1.80 V, 25 C: 322 pW measured after the
// 5 ns window this used to be, 7.70 pW after 100 us, 7.39 pW after 1 ms, 7.38
// pW after 10 ms; issue 58's playback).  A static circuit takes few steps over
// a long hold: the latch's one-point session ran 7.3 s with 1 ms, 9.4 s with 100 us.
const double kLeakWinMin = 1e-3;
const double kLeakRamp = 100e-12;


std::string num(double v) { return formatDouble(v, 10); }
}  // namespace

std::vector<LeakageState> LeakageProcedure::plan(const CellModel& cell) {
  std::vector<LeakageState> states;
  const OutputFunction* latchOut = nullptr;
  for (const auto& f : cell.functions)
    if (f.latch) latchOut = &f;
  auto literal = [](const std::string& pin, bool level) { return (level ? "" : "!") + pin; };

  size_t n = cell.inputs.size();
  for (size_t v = 0; v < (size_t(1) << n); ++v) {
    PinLevels levels;
    std::string when;
    for (size_t i = 0; i < n; ++i) {
      levels[cell.inputs[i]] = (v >> i) & 1;
      when += (when.empty() ? "" : "&") + literal(cell.inputs[i], levels[cell.inputs[i]]);
    }
    if (!latchOut) {
      states.push_back({"leakage__s" + std::to_string(states.size()), when,
                        {levels, levels, levels, levels}});
      continue;
    }
    const LatchInfo& latch = *latchOut->latch;
    bool enabled = levels[latch.enablePin] == latch.enableActiveHigh;
    for (int q : {0, 1}) {
      PinLevels open = levels, closedOld = levels;
      open[latch.enablePin] = latch.enableActiveHigh;
      int dForQ = (latchOut->function == "IQ_N") ? 1 - q : q;
      if (enabled) {
        if (levels[latch.dataIn] != (dForQ != 0)) continue;  // transparent: output follows data
        states.push_back({"leakage__s" + std::to_string(states.size()),
                          when + "&" + literal(latchOut->pin, q), {levels, levels, levels, levels}});
      } else {
        // open with data giving q, close, then move data to its final level
        open[latch.dataIn] = dForQ != 0;
        closedOld[latch.dataIn] = dForQ != 0;
        states.push_back({"leakage__s" + std::to_string(states.size()),
                          when + "&" + literal(latchOut->pin, q), {open, closedOld, levels, levels}});
      }
    }
  }
  return states;
}

DeckFragment LeakageProcedure::write(const CellModel& cell, const std::vector<LeakageState>& states,
                                     const Corner& corner, const std::vector<std::string>& powerPins) {
  TemplateText tLeak = TemplateText::load("leakage_state.sp");
  TemplateText tCurrent = TemplateText::load("meas_current.sp");
  TemplateText tCheckMeas = TemplateText::load("check_meas.sp");
  const std::string nt = std::to_string(corner.temps.size());
  DeckFragment f;
  std::ostringstream vectors, blocks;
  f.columns.push_back("lk_index");
  for (const auto& state : states) {
    std::string currents, checks, sum;
    for (const auto& pg : powerPins) {
      std::string m = "i__" + pg;
      currents += tCurrent.fill({{"NAME", m}, {"SUPPLY", pg}});
      checks += tCheckMeas.fill({{"NAME", m}});
      auto it = corner.supplies.find(pg);
      std::string v = it == corner.supplies.end() ? "$vdd_s"
                      : it->second.size() > 1    ? "$" + railVariable(pg)
                                                 : num(it->second.front());
      sum += (sum.empty() ? "" : " + ") + v + " * {$tplot}." + m;
    }
    vectors << "let " << state.name << " = vector(" << corner.supplyPoints().size() * corner.temps.size()
                  << ")*0\n";
    vectors << "let lkstatus__" << state.name << " = vector("
                  << corner.supplyPoints().size() * corner.temps.size() << ")*0 - 1\n";
    f.columns.push_back("lkstatus__" + state.name);
    f.columns.push_back(state.name);
    blocks << tLeak.fill({{"STATE", state.name},
                              {"WHEN", state.when},
                              {"NTEMP", nt},
                              {"LEAK_WIN_FACTOR", num(kLeakWinFactor)},
                              {"LEAK_WIN_MIN", num(kLeakWinMin)},
                              {"LEAK_RAMP", num(kLeakRamp)},
                              {"STIMULUS", chop(PulseStimulus::alterLines(cell, state.phases, state.name))},
                              {"CURRENT_MEASURES", chop(currents)},
                              {"MEAS_CHECKS", chop(checks)},
                              {"POWER_SUM", sum}});
  }

  f.vectors = vectors.str();
  f.blocks = blocks.str();
  return f;
}

std::vector<Measurement> LeakageProcedure::read(const std::string& cell, const std::vector<LeakageState>& states,
                                                const Corner& corner, const WrdataTable& results) {
  const auto supplyPoints = corner.supplyPoints();
  const size_t nv = supplyPoints.size(), nt = corner.temps.size();
  if (results.rows() != nv * nt)
    throw FlowError(807, cell, "leakage file has " + std::to_string(results.rows()) + " rows, expected " +
                                   std::to_string(nv * nt));
  std::vector<Measurement> rows;
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it) {
      size_t q = iv * nt + it;
      for (const auto& state : states) {
        Measurement r = pointRow(cell, corner, supplyPoints[iv], corner.temps[it]);
        r.when = state.when;
        r.table = "leakage_power";
        r.unit = "W";
        r.measure = state.name;
        r.status = MeasurementSet::statusName(int(std::lround(results.column("lkstatus__" + state.name)[q])));
        r.value = r.status == "ok" ? results.column(state.name)[q] : 0.0;
        rows.push_back(r);
      }
    }
  return rows;
}

}  // namespace js
