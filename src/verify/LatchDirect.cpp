#include "verify/LatchDirect.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>
#include <tuple>

#include "util/ParallelJobs.h"
#include "sim/RunCache.h"
#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {


const double kLead = 1e-9;      // quiet time before the first edge
const double kSettle = 2e-9;    // plus 8 full ramps after the last edge, as long as the bisection's runs
const double kStep = 1e-12;
const int kReferenceTries = 10;   // as the bisection deck's MAX_TRIES     // finer than the bisection's, so its step cannot hide in our result

std::string num(double v) { return formatDouble(v, 10); }

const OutputFunction& latchOutput(const CellModel& cell) {
  for (const auto& f : cell.functions)
    if (f.latch) return f;
  throw FlowError(1201, cell.name, "no latch output: nothing to check directly");
}

bool isSetup(const ConstraintRow& r) { return r.timingType.rfind("setup_", 0) == 0; }
bool isHold(const ConstraintRow& r) { return r.timingType.rfind("hold_", 0) == 0; }

std::string pointText(const ConstraintRow& r) {
  return r.cell + " " + r.relatedPin + "->" + r.pin + " " + r.timingType + " " + r.table +
         " related_pin_transition " + formatDouble(r.relatedPinTransition) + " s constrained_pin_transition " +
         formatDouble(r.constrainedPinTransition) + " s";
}

std::string ps(double s) { return formatDouble(s * 1e12, 5) + " ps"; }

}  // namespace

std::string LatchDirect::deck(const CellModel& cell, const Corner& corner, const Thresholds& th, double load,
                              const std::string& modelLib, const LatchDirectCase& c) {
  const OutputFunction& out = latchOutput(cell);
  const LatchInfo& latch = *out.latch;
  bool inverted = out.function == "IQ_N";
  SupplyCards supplies = supplyCards(cell, corner, c.vdd);

  // Layout: the enable closes with its 50 % point at tClk50, the data's 50 %
  // point sits `offset` before it (setup) or after it (hold).
  const double trc = th.fullRamp(c.relatedPinTransition), trd = th.fullRamp(c.constrainedPinTransition);
  const double sgn = c.setup ? 1.0 : -1.0;
  const double tClk50 = kLead + std::max(0.5 * trc, sgn * c.offset + 0.5 * trd);
  const double tClk = tClk50 - 0.5 * trc;
  const double tData = tClk50 - sgn * c.offset - 0.5 * trd;
  const double tStop = std::max(tClk + trc, tData + trd) + kSettle + 8 * (trc + trd);
  const int enOpen = latch.enableActiveHigh ? 1 : 0;
  const int qNew = inverted ? 1 - c.dataTo : c.dataTo;
  std::string what = std::string(c.setup ? "setup" : "hold") + " check, data " +
                     (c.dataTo ? "rising" : "falling") + ", enable slew " + num(c.relatedPinTransition) +
                     " s, data slew " + num(c.constrainedPinTransition) + " s";
  TemplateText t = TemplateText::load("latch_direct.sp");
  return t.fill({{"CELL", cell.name},
                 {"PROCESS", corner.process},
                 {"VDD", num(c.vdd)},
                 {"TEMP", num(c.temp)},
                 {"CASE", what},
                 {"DATA", latch.dataIn},
                 {"ENABLE", latch.enablePin},
                 {"OUTPUT", out.pin},
                 {"D_FROM", std::to_string(c.dataFrom)},
                 {"D_TO", std::to_string(c.dataTo)},
                 {"OFFSET", num(c.offset)},
                 {"WHERE", c.setup ? "before" : "after"},
                 {"MODEL_LIB", modelLib},
                 {"SUBCKT", chop(cell.netlist.text)},
                 {"SUPPLIES", chop(supplies.sources)},
                 {"D_V1", num(c.dataFrom * c.vdd)},
                 {"D_V2", num(c.dataTo * c.vdd)},
                 {"T_DATA", num(tData)},
                 {"T_DATA_END", num(tData + trd)},
                 {"EN_V1", num(enOpen * c.vdd)},
                 {"EN_V2", num((1 - enOpen) * c.vdd)},
                 {"T_CLK", num(tClk)},
                 {"T_CLK_END", num(tClk + trc)},
                 {"DUT", dutCard(cell)},
                 {"LOAD", num(load)},
                 {"TSTEP", num(kStep)},
                 {"TSTOP", num(tStop)},
                 {"T_END", num(tStop * 0.9999)},
                 {"VHALF", num(0.5 * c.vdd)},
                 {"D_EDGE", c.dataTo ? "RISE" : "FALL"},
                 {"Q_EDGE", qNew ? "RISE" : "FALL"},
                 {"RESULT_FILE", resultFile}});
}

LatchDirectWave LatchDirect::read(const WrdataTable& table, const std::string& where) {
  if (table.rows() != 1) throw FlowError(1203, where, "direct check result must have one row");
  LatchDirectWave w;
  w.qEnd = table.column("qend").front();
  w.qDelay = table.column("qdelay").front();
  w.qMax = table.column("qmax").front();
  w.qMin = table.column("qmin").front();
  // The level measurements cannot fail on a finished transient; if they did, the run is not a result.
  if (w.qEnd > 1e29 || w.qMax > 1e29 || w.qMin > 1e29)
    throw FlowError(1205, where, "output level not measured");
  return w;
}

std::vector<ConstraintRow> LatchDirect::pickPoints(const std::vector<ConstraintRow>& rows, size_t perType,
                                                   double minMargin) {
  std::vector<ConstraintRow> picked;
  for (bool setup : {true, false}) {
    std::vector<ConstraintRow> cand;
    for (const auto& r : rows)
      if (r.status == "ok" && (setup ? isSetup(r) : isHold(r)) && marginFraction * std::fabs(r.value) >= minMargin)
        cand.push_back(r);
    std::set<double> relatedUsed;
    std::set<std::string> tablesUsed;
    for (size_t k = 0; k < perType; ++k) {
      // Prefer a new enable slew, then a new table, then the largest |value|.
      auto score = [&](const ConstraintRow& r) {
        return std::make_tuple(!relatedUsed.count(r.relatedPinTransition), !tablesUsed.count(r.table),
                               std::fabs(r.value));
      };
      auto best = cand.end();
      for (auto it = cand.begin(); it != cand.end(); ++it)
        if (best == cand.end() || score(*it) > score(*best)) best = it;
      if (best == cand.end())
        throw FlowError(1202, rows.empty() ? std::string("constraints") : rows.front().cell,
                        std::string("fewer than ") + std::to_string(perType) + " ok " + (setup ? "setup" : "hold") +
                            " points with 5 % of the value >= " + ps(minMargin));
      relatedUsed.insert(best->relatedPinTransition);
      tablesUsed.insert(best->table);
      picked.push_back(*best);
      cand.erase(best);
    }
  }
  return picked;
}

std::vector<LatchDirectPoint> LatchDirect::validate(const FlowPaths& paths, const std::string& cellName,
                                                    const Corner& corner, const std::vector<ConstraintRow>& points,
                                                    unsigned jobs) {
  Characteriser flow(paths);
  CellModel cell = flow.cellModel(cellName);
  const OutputFunction& out = latchOutput(cell);
  const bool inverted = out.function == "IQ_N";
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid delayGrid = kit.cellGrid(cell);
  // The load of the constraint runs (Characteriser::constraints): the smallest of the delay grid.
  const double load = delayGrid.loads.front();
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));

  std::vector<LatchDirectPoint> result(points.size());
  std::vector<LatchDirectCase> cases;   // 3 per point: reference, inside, outside
  for (size_t i = 0; i < points.size(); ++i) {
    const ConstraintRow& r = points[i];
    if (r.status != "ok" || (!isSetup(r) && !isHold(r)) || r.cell != cell.name ||
        (r.table != "rise_constraint" && r.table != "fall_constraint"))
      throw FlowError(1204, pointText(r), "not a measured setup or hold point of " + cell.name);
    LatchDirectPoint& p = result[i];
    p.row = r;
    p.margin = marginFraction * std::fabs(r.value);
    // More time than the constraint asks is inside, for setup and hold alike.
    p.insideOffset = r.value + p.margin;
    p.outsideOffset = r.value - p.margin;
    LatchDirectCase c;
    c.setup = isSetup(r);
    c.dataFrom = r.table == "rise_constraint" ? 0 : 1;
    c.dataTo = 1 - c.dataFrom;
    c.relatedPinTransition = r.relatedPinTransition;
    c.constrainedPinTransition = r.constrainedPinTransition;
    c.vdd = r.vdd;
    c.temp = r.temp;
    // The reference is a long setup (the delay degrade needs it); then inside and outside.
    c.setup = true;
    c.offset = referenceOffset;
    cases.push_back(c);
    c.setup = isSetup(r);
    c.offset = p.insideOffset;
    cases.push_back(c);
    c.offset = p.outsideOffset;
    cases.push_back(c);
  }

  std::vector<LatchDirectWave> waves(cases.size());
  std::vector<std::function<void()>> work;
  for (size_t k = 0; k < cases.size(); ++k) {
    // A hold point needs no reference run.
    if (k % 3 == 0 && !isSetup(points[k / 3])) continue;
    work.push_back([&, k]() {
      const ConstraintRow& r = points[k / 3];
      std::string label = pointText(r) + (k % 3 == 0 ? " reference" : k % 3 == 1 ? " inside" : " outside");
      auto runCase = [&](const LatchDirectCase& c) {
        bool hit = false;
        double seconds = 0;
        std::string dir = cache.runOrReuse(deck(cell, corner, th, load, paths.modelLib(), c), {resultFile}, label,
                                           hit, seconds);
        return read(WrdataTable::read(dir + "/" + resultFile), label);
      };
      if (k % 3 != 0) {
        waves[k] = runCase(cases[k]);
        return;
      }
      // As the bisection deck's phase 0: 2.5 ns, then 4x longer until the data is captured.
      LatchDirectCase c = cases[k];
      const int qNew = inverted ? c.dataFrom : c.dataTo;
      for (int tries = 0; tries < kReferenceTries; ++tries, c.offset *= 4) {
        waves[k] = runCase(c);
        result[k / 3].referenceOffset = c.offset;
        if (waves[k].qDelay < 1e29 && std::fabs(waves[k].qEnd - qNew * c.vdd) < captureFraction * c.vdd) return;
      }
    });
  }
  runParallel(work, jobs);

  // The criterion of the bisection deck (decks/check_setup.sp, check_hold.sp).
  for (size_t i = 0; i < result.size(); ++i) {
    LatchDirectPoint& p = result[i];
    const ConstraintRow& r = p.row;
    const double vdd = r.vdd;
    const int dataFrom = r.table == "rise_constraint" ? 0 : 1;
    const int qNew = inverted ? dataFrom : 1 - dataFrom;
    const int qHeld = 1 - qNew;
    p.reference = waves[3 * i];
    p.inside = waves[3 * i + 1];
    p.outside = waves[3 * i + 2];
    auto judge = [&](const LatchDirectWave& w, std::string& why) {
      if (isSetup(r)) {
        bool captured = std::fabs(w.qEnd - qNew * vdd) < captureFraction * vdd;
        if (!captured) {
          why = "not captured: Q ends at " + formatDouble(w.qEnd, 4) + " V";
          return false;
        }
        double limit = (1.0 + ConstraintProcedure::degradePct / 100.0) * p.reference.qDelay;
        if (!(w.qDelay < limit)) {
          why = "captured, but D->Q " + ps(w.qDelay) + " exceeds " + formatDouble(100 + ConstraintProcedure::degradePct, 4) +
                " % of the reference " + ps(p.reference.qDelay);
          return false;
        }
        why = "captured, D->Q " + ps(w.qDelay) + " (reference " + ps(p.reference.qDelay) + ")";
        return true;
      }
      double move = qHeld ? qHeld * vdd - w.qMin : w.qMax;
      bool held = move < captureFraction * vdd;
      why = std::string(held ? "held" : "lost") + ": Q moves " + formatDouble(100 * move / vdd, 4) + " % of VDD";
      return held;
    };
    if (isSetup(r) && (p.reference.qDelay > 1e29 ||
                       std::fabs(p.reference.qEnd - qNew * vdd) >= captureFraction * vdd))
      throw FlowError(1206, pointText(r), "the long-setup reference run did not capture the data");
    p.insidePass = judge(p.inside, p.insideWhy);
    p.outsidePass = judge(p.outside, p.outsideWhy);
  }
  return result;
}

}  // namespace js
