#include "verify/DirectDeck.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include "sim/WrdataReader.h"
#include "sim/RunCache.h"
#include "verify/DirectModelCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {

const double kUnset = 1e29;   // meas presets are 1e30: anything above is "failed"

std::string num(double v) { return formatDouble(v, 10); }


// Subckts read once per netlist file and cell (the kit file is large).
Subckt subcktOf(const std::string& netlist, const std::string& cell) {
  static std::mutex mu;
  static std::map<std::pair<std::string, std::string>, Subckt> cache;
  std::lock_guard<std::mutex> lock(mu);
  auto key = std::make_pair(netlist, cell);
  auto it = cache.find(key);
  if (it == cache.end()) it = cache.emplace(key, NetlistReader::readCell(netlist, cell)).first;
  return it->second;
}

bool groundRole(PinRole r) { return r == PinRole::PrimaryGround || r == PinRole::PWell; }

// One source per pg pin, on a node of the pin's name.
std::string supplyLines(const std::vector<const CellModel*>& cells, const Corner& corner, double vdd) {
  std::ostringstream out;
  std::set<std::string> done;
  for (const CellModel* c : cells)
    for (const auto& pin : c->pins) {
      if (!pin.isPg() || !done.insert(pin.name).second) continue;
      double v = groundRole(pin.role) ? 0.0 : corner.supplyVoltage(pin.name, vdd);
      out << "V_" << pin.name << " " << pin.name << " 0 " << num(v) << "\n";
    }
  return out.str();
}

// Input source for a pin that takes `levels` after each phase; edge k
// (1-based) starts at edgeTime(k) and ramps linearly over `ramp`.
std::string sourceLine(const std::string& pin, const std::vector<bool>& levels, double vdd, double ramp,
                       const std::vector<double>& edgeTimes) {
  bool changes = false;
  for (size_t k = 1; k < levels.size(); ++k) changes |= levels[k] != levels[k - 1];
  std::string v0 = num(levels[0] ? vdd : 0.0);
  if (!changes) return "V_" + pin + " " + pin + " 0 " + v0 + "\n";
  std::string pwl = "0 " + v0;
  for (size_t k = 1; k < levels.size(); ++k) {
    if (levels[k] == levels[k - 1]) continue;
    double t = edgeTimes[k - 1];
    pwl += " " + num(t) + " " + num(levels[k - 1] ? vdd : 0.0) + " " + num(t + ramp) + " " +
           num(levels[k] ? vdd : 0.0);
  }
  return "V_" + pin + " " + pin + " 0 PWL(" + pwl + ")\n";
}

struct Levels {
  double vBefore = 1e30, vEnd = 1e30, tEnd = 0, transRise = 1e30, transFall = 1e30;
};

// Shared classification of a finished run: rails, switching, settling.
// Returns false when a longer window may help.
bool classify(DirectResult& r, const Levels& lv, double delay, double tstop, double rail, double derate,
              bool lastTry) {
  auto near = [&](double v, double target) { return v < kUnset && std::fabs(v - target) <= DirectDeck::kSettle * rail; };
  if (lv.tEnd < tstop * (1 - 1e-6)) {
    r.status = "not_converged";
    r.detail = "transient stopped at " + num(lv.tEnd) + " s of " + num(tstop) + " s";
    return true;
  }
  bool lowBefore = near(lv.vBefore, 0), highBefore = near(lv.vBefore, rail);
  if (!lowBefore && !highBefore) {
    // A latch's set-up phases last a window each: a longer one may settle them.
    if (!lastTry) return false;
    r.status = "not_settled";
    r.detail = "output at " + num(lv.vBefore) + " V before the edge";
    return true;
  }
  double target = lowBefore ? rail : 0.0;
  if (!near(lv.vEnd, target)) {
    if (!lastTry) return false;
    bool back = near(lv.vEnd, lowBefore ? 0.0 : rail);
    r.status = back ? "no_switch" : "not_settled";
    r.detail = "output at " + num(lv.vEnd) + " V at the end of a " + num(r.window) + " s window";
    return true;
  }
  r.outputEdge = lowBefore ? +1 : -1;
  double trans = lowBefore ? lv.transRise : lv.transFall;
  if (delay >= kUnset || trans >= kUnset) {
    r.status = "meas_failed";
    r.detail = delay >= kUnset ? "delay not measured" : "transition not measured";
    return true;
  }
  r.status = "ok";
  r.delay = delay;
  r.transition = trans / derate;
  return true;
}

double column(const WrdataTable& t, const std::string& name) {
  const auto& c = t.column(name);
  if (c.empty()) throw FlowError(1307, name, "empty result column");
  return c[0];
}

// One attempt of a direct deck: runs it (or reuses the cache), records the
// window and run time in `r`, and reads the result table with its levels.
// False, with r.status run_failed, when ngspice did not finish.
bool runAttempt(RunCache& cache, const std::string& deck, const std::string& what, int attempt, double window,
                DirectResult& r, WrdataTable& t, Levels& lv) {
  r.window = window;
  r.tries = attempt;
  double seconds = 0;
  try {
    r.runDir = cache.runOrReuse(deck, {DirectDeck::resultFile}, what, r.cacheHit, seconds);
  } catch (const FlowError& e) {
    r.status = "run_failed";
    r.detail = e.line();
    return false;
  }
  r.seconds += seconds;
  t = WrdataTable::read(r.runDir + "/" + DirectDeck::resultFile);
  lv = Levels{column(t, "v_before"), column(t, "v_end"), column(t, "t_end"), column(t, "trans_rise"),
              column(t, "trans_fall")};
  return true;
}

}  // namespace

ChainSpec ChainSpec::labChain() {
  const std::string p = "sky130_fd_sc_hd__";
  ChainSpec c;
  c.name = "inputiso0p_1 > inputiso1n_1 > isobufsrc_4 > clkbufkapwr_8 > clkinvkapwr_2 > nand2_1";
  c.stages = {{p + "lpflow_inputiso0p_1", "A", "X", {{"SLEEP", false}}},
              {p + "lpflow_inputiso1n_1", "A", "X", {{"SLEEP_B", true}}},
              {p + "lpflow_isobufsrc_4", "A", "X", {{"SLEEP", false}}},
              {p + "lpflow_clkbufkapwr_8", "A", "X", {}},
              {p + "lpflow_clkinvkapwr_2", "A", "Y", {}},
              {p + "nand2_1", "A", "Y", {{"B", true}}}};
  return c;
}

std::string ChainSpec::netAfter(const ChainSpec& chain, size_t k) {
  return k + 1 == chain.stages.size() ? "out" : "n" + std::to_string(k + 1);
}

std::vector<CellModel> DirectDeck::chainModels(const ChainSpec& chain) const {
  std::vector<CellModel> models;
  for (const auto& st : chain.stages) models.push_back(makeCellModel(subcktOf(netlist_, st.cell)));
  return models;
}

DirectDeck::DirectDeck(std::string netlist, std::string modelLib, std::string cacheDir, std::string modelIdentity)
    : netlist_(std::move(netlist)),
      modelLib_(std::move(modelLib)),
      cacheDir_(std::move(cacheDir)),
      modelIdentity_(std::move(modelIdentity)) {}

std::string DirectDeck::modelCards(const std::vector<const Subckt*>& subckts, const std::string& section) const {
  // A seeded (Monte Carlo) deck loads the whole section: which files are
  // loaded decides the order of the kit's random draws.
  if (seed_ != 0) return ".option seed=" + std::to_string(seed_) + "\n" + DirectModelCards::wholeSection(modelLib_, section);
  std::set<std::string> devices;
  for (const Subckt* s : subckts)
    for (const auto& t : s->transistors) devices.insert(t.model);
  return DirectModelCards::forDevices(modelLib_, section, devices);
}

double DirectDeck::firstWindow(double ramp, double load) { return 1e-9 + 2 * ramp + 3e4 * load; }

double DirectDeck::measuredEdge(size_t phases, double ramp, double window) {
  return kTEdge + double(phases - 2) * (std::max(kPrePhase, window) + ramp);
}

void DirectDeck::pvt(const Corner& corner, double& vdd, double& temp) {
  if (corner.vdds.size() != 1 || corner.temps.size() != 1)
    throw FlowError(1306, corner.sourcePath.empty() ? corner.name : corner.sourcePath,
                    "direct validation needs one vdd and one temperature");
  vdd = corner.vdds[0];
  temp = corner.temps[0];
}

std::string DirectDeck::pointDeck(const CellModel& cell, const DirectPoint& point, const Corner& corner,
                                  const Thresholds& th, double window) const {
  double vdd, temp;
  pvt(corner, vdd, temp);
  const DirectArc& arc = point.arc;
  if (arc.phases.size() < 2) throw FlowError(1303, cell.name, "arc " + arc.label() + " has no edge");
  Subckt sub = subcktOf(netlist_, cell.name);
  double ramp = th.fullRamp(point.slew);
  std::vector<double> edges;
  for (size_t k = 1; k < arc.phases.size(); ++k) edges.push_back(measuredEdge(k + 1, ramp, window));
  double tEdge = edges.back();
  double tstop = tEdge + window, tstep = window / kStepsPerWindow;
  double rail = corner.supplyVoltage(cell.relatedPowerPin(), vdd);

  std::string stimulus;
  for (const auto& in : cell.inputs) {
    std::vector<bool> levels;
    for (const auto& ph : arc.phases) {
      auto it = ph.find(in);
      if (it == ph.end()) throw FlowError(1314, cell.name, "arc " + arc.label() + " leaves input " + in + " open");
      levels.push_back(it->second);
    }
    stimulus += sourceLine(in, levels, vdd, ramp, edges);
  }
  std::string dut = "XDUT";
  for (const auto& p : sub.pins) dut += " " + p;
  dut += " " + cell.name;

  TemplateText t = TemplateText::load("direct_point.sp");
  return t.fill({{"CELL", cell.name},
                 {"ARC", arc.label()},
                 {"SLEW", num(point.slew)},
                 {"LOAD", num(point.load)},
                 {"PROCESS", corner.process},
                 {"TEMP", num(temp)},
                 {"NETLIST", netlist_},
                 {"MODEL_CARDS", modelCards({&sub}, corner.process)},
                 {"SUBCKT", chop(sub.text)},
                 {"SUPPLIES", chop(supplyLines({&cell}, corner, vdd))},
                 {"RELATED", arc.relatedPin},
                 {"T_EDGE", num(tEdge)},
                 {"RAMP", num(ramp)},
                 {"STIMULUS", chop(stimulus)},
                 {"DUT", dut},
                 {"OUTPUT", arc.pin},
                 {"TSTEP", num(tstep)},
                 {"TSTOP", num(tstop)},
                 {"VIN_TH", num(th.inputRise * vdd)},
                 {"VOUT_TH", num(th.outputRise * rail)},
                 {"VLO", num(th.slewLower * rail)},
                 {"VHI", num(th.slewUpper * rail)},
                 {"IN_EDGE", arc.inputRises ? "RISE" : "FALL"},
                 {"T_OPEN", num(tEdge)},
                 {"T_LAST", num(tstop - tstep)},
                 {"RESULT_FILE", resultFile}});
}

DirectResult DirectDeck::runPoint(const CellModel& cell, const DirectPoint& point, const Corner& corner,
                                  const Thresholds& th) const {
  double vdd, temp;
  pvt(corner, vdd, temp);
  double rail = corner.supplyVoltage(cell.relatedPowerPin(), vdd);
  DirectResult r;
  RunCache cache(cacheDir_, modelIdentity_);
  double window = firstWindow(th.fullRamp(point.slew), point.load);
  for (int attempt = 1; attempt <= kMaxTries; ++attempt, window *= 4) {
    std::string deck = pointDeck(cell, point, corner, th, window);
    double tEdge = measuredEdge(point.arc.phases.size(), th.fullRamp(point.slew), window);
    WrdataTable t;
    Levels lv;
    if (!runAttempt(cache, deck, cell.name + " direct " + point.arc.label(), attempt, window, r, t, lv)) return r;
    if (classify(r, lv, column(t, "delay"), tEdge + window, rail, th.slewDerate, attempt == kMaxTries)) return r;
  }
  return r;
}

std::string DirectDeck::chainDeck(const ChainSpec& chain, bool inputRises, double slew, double load,
                                  const Corner& corner, const Thresholds& th, double window) const {
  double vdd, temp;
  pvt(corner, vdd, temp);
  if (chain.stages.size() < 2) throw FlowError(1315, chain.name, "a chain needs at least two stages");
  std::vector<CellModel> models;
  std::set<std::string> seen;
  std::string subckts, instances, measures, collect, columns;
  models = chainModels(chain);
  std::vector<const CellModel*> ptrs;
  std::vector<const Subckt*> netlists;
  for (const auto& m : models) {
    ptrs.push_back(&m);
    netlists.push_back(&m.netlist);
  }
  for (size_t k = 0; k < chain.stages.size(); ++k) {
    const ChainStage& st = chain.stages[k];
    const CellModel& m = models[k];
    if (seen.insert(st.cell).second) subckts += m.netlist.text + (m.netlist.text.back() == '\n' ? "" : "\n");
    std::string line = "X" + std::to_string(k + 1);
    for (const auto& p : m.netlist.pins) {
      const Pin* pin = m.findPin(p);
      std::string node;
      if (pin && pin->isPg()) node = p;
      else if (p == st.inPin) node = k == 0 ? "in" : ChainSpec::netAfter(chain, k - 1);
      else if (p == st.outPin) node = ChainSpec::netAfter(chain, k);
      else if (st.ties.count(p)) node = st.ties.at(p) ? "js_tie1" : "js_tie0";
      else throw FlowError(1316, chain.name, "pin " + p + " of " + st.cell + " is neither on the path nor tied");
      line += " " + node;
    }
    instances += line + " " + st.cell + "\n";
    std::string name = "arr" + std::to_string(k + 1);
    measures += "let " + name + " = 1e30\nmeas tran " + name + " TRIG v(in) VAL=" + num(th.inputRise * vdd) + " " +
                (inputRises ? "RISE" : "FALL") + "=1 TD=" + num(kTEdge) + " TARG v(" + ChainSpec::netAfter(chain, k) +
                ") VAL=" + num(th.outputRise * vdd) + " CROSS=1 TD=" + num(kTEdge) + "\n";
    std::string lvl = "lvl" + std::to_string(k + 1);
    measures += "let " + lvl + " = 1e30\nmeas tran " + lvl + " FIND v(" + ChainSpec::netAfter(chain, k) +
                ") AT=" + num(kTEdge + window - window / kStepsPerWindow) + "\n";
    collect += "let " + name + " = {$tplot}." + name + "\nlet " + lvl + " = {$tplot}." + lvl + "\n";
    columns += (columns.empty() ? "" : " ") + name + " " + lvl;
  }
  std::string supplies = supplyLines(ptrs, corner, vdd);
  supplies += "V_js_tie0 js_tie0 0 0\nV_js_tie1 js_tie1 0 " + num(vdd) + "\n";
  double ramp = th.fullRamp(slew);
  double tstep = window / kStepsPerWindow, tstop = kTEdge + window;
  std::string output = "out";
  TemplateText t = TemplateText::load("direct_chain.sp");
  return t.fill({{"CHAIN", chain.name},
                 {"SLEW", num(slew)},
                 {"INPUT", "in"},
                 {"LOAD", num(load)},
                 {"OUTPUT", output},
                 {"PROCESS", corner.process},
                 {"TEMP", num(temp)},
                 {"NETLIST", netlist_},
                 {"MODEL_CARDS", modelCards(netlists, corner.process)},
                 {"SUBCKTS", chop(subckts)},
                 {"SUPPLIES", chop(supplies)},
                 {"T_EDGE", num(kTEdge)},
                 {"RAMP", num(ramp)},
                 {"STIMULUS", chop(sourceLine("in", {!inputRises, inputRises}, vdd, ramp, {kTEdge}))},
                 {"INSTANCES", chop(instances)},
                 {"TSTEP", num(tstep)},
                 {"TSTOP", num(tstop)},
                 {"MEASURES", chop(measures)},
                 {"VLO", num(th.slewLower * vdd)},
                 {"VHI", num(th.slewUpper * vdd)},
                 {"T_OPEN", num(kTEdge)},
                 {"T_LAST", num(tstop - tstep)},
                 {"COLLECT", chop(collect)},
                 {"RESULT_FILE", resultFile},
                 {"COLUMNS", columns}});
}

ChainDirectResult DirectDeck::runChain(const ChainSpec& chain, bool inputRises, double slew, double load,
                                       const Corner& corner, const Thresholds& th) const {
  double vdd, temp;
  pvt(corner, vdd, temp);
  ChainDirectResult out;
  DirectResult& r = out.path;
  RunCache cache(cacheDir_, modelIdentity_);
  // Every stage adds its own settling: start from a window per stage.
  double window = firstWindow(th.fullRamp(slew), load) + double(chain.stages.size()) * 0.5e-9;
  for (int attempt = 1; attempt <= kMaxTries; ++attempt, window *= 4) {
    std::string deck = chainDeck(chain, inputRises, slew, load, corner, th, window);
    WrdataTable t;
    Levels lv;
    if (!runAttempt(cache, deck, "chain " + chain.name, attempt, window, r, t, lv)) return out;
    size_t n = chain.stages.size();
    if (!classify(r, lv, column(t, "arr" + std::to_string(n)), kTEdge + window, vdd, th.slewDerate,
                  attempt == kMaxTries))
      continue;
    if (!r.ok()) return out;
    for (size_t k = 0; k < n; ++k) {
      double a = column(t, "arr" + std::to_string(k + 1)), l = column(t, "lvl" + std::to_string(k + 1));
      if (a >= kUnset) {
        r.status = "meas_failed";
        r.detail = "no 50 % crossing at " + ChainSpec::netAfter(chain, k);
        return out;
      }
      out.stageArrival.push_back(a);
      out.stageEdge.push_back(l > 0.5 * vdd ? +1 : -1);
    }
    return out;
  }
  return out;
}

}  // namespace js
