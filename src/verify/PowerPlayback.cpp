#include "verify/PowerPlayback.h"

#include <cmath>
#include <cstdlib>
#include <map>
#include <memory>
#include <optional>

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

// Watts per leakage_power_unit ("1nW"), read here as a tool reads the file,
// not through the writer's own conversion.
double leakageUnit(const LibertyGroup& lib, const std::string& where) {
  std::string text = lib.value("leakage_power_unit");
  char* end = nullptr;
  double n = std::strtod(text.c_str(), &end);
  static const std::map<std::string, double> units = {{"W", 1},     {"mW", 1e-3},  {"uW", 1e-6},
                                                      {"nW", 1e-9}, {"pW", 1e-12}, {"fW", 1e-15}};
  auto it = units.find(end ? std::string(end) : "");
  if (end == text.c_str() || !(n > 0) || it == units.end())
    throw FlowError(3425, where, "cannot read leakage_power_unit \"" + text + "\"");
  return n * it->second;
}

// The file as groups (for the power groups) and as a library (units, delays).
struct LibertyText {
  LibertyLibrary library;
  std::unique_ptr<LibertyGroup> root;
  double timeUnit = 0, capUnit = 0, energyUnit = 0;
};

LibertyText readLiberty(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3418, path, "cannot read Liberty file");
  LibertyText out{LibertyLibrary::fromText(text, path), LibertyParser::parseText(text, path)};
  out.timeUnit = out.library.timeUnit();
  out.capUnit = out.library.capacitanceUnit();
  out.energyUnit = voltageUnit(*out.root, path) * out.capUnit;
  return out;
}

const LibertyGroup& cellGroup(const LibertyGroup& lib, const std::string& cell, const std::string& where) {
  const LibertyGroup* c = lib.child("cell", cell);
  if (!c) throw FlowError(3412, where, "no cell " + cell);
  return *c;
}

const LibertyGroup& pinGroup(const LibertyGroup& lib, const std::string& cell, const std::string& pin,
                             const std::string& where) {
  const LibertyGroup* p = cellGroup(lib, cell, where).child("pin", pin);
  if (!p) throw FlowError(3413, where, cell + " has no pin " + pin);
  return *p;
}

// rise_power / fall_power of pin's internal_power related to `related`, in J.
// An input pin's group has no related_pin (related "") and is picked by its
// `when`; an output pin's by its related_pin alone.
LibTable powerTable(const LibertyText& lt, const std::string& cell, const std::string& pin,
                    const std::string& related, const std::optional<std::string>& when, const std::string& table,
                    const std::string& where) {
  const LibertyGroup& lib = *lt.root;
  for (const LibertyGroup* g : pinGroup(lib, cell, pin, where).children("internal_power")) {
    if (g->value("related_pin") != related) continue;
    if (when && g->value("when") != *when) continue;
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
      double u = var == "total_output_net_capacitance" ? lt.capUnit : lt.timeUnit;
      for (double& x : axis) x *= u;
      out.variables.push_back(var);
      out.axes.push_back(axis);
    }
    const LibertyAttribute* vals = t.attribute("values");
    if (!vals) throw FlowError(3422, where, cell + " " + table + ": no values");
    for (const auto& row : vals->values)
      for (double v : LibertyParser::parseNumberList(row, where)) out.values.push_back(v * lt.energyUnit);
    return out;
  }
  throw FlowError(3415, where, cell + " pin " + pin + ": no internal_power " + table +
                                   (related.empty() ? std::string(" of the input") : " related to " + related) +
                                   (when ? " when \"" + *when + "\"" : std::string()));
}

// Input levels over time: each step sets every input at `time`, a change
// ramping over `ramp`.
struct Step {
  double time = 0, ramp = 0;
  PinLevels levels;
};

// One source per input: DC when it never changes, else PWL through the steps.
std::string stimulusCards(const CellModel& cell, const std::vector<Step>& steps, double vdd) {
  std::string out;
  for (const auto& in : cell.inputs) {
    bool level = steps.front().levels.at(in);
    std::string pwl = "0 " + num(level ? vdd : 0.0);
    bool moves = false;
    for (size_t k = 1; k < steps.size(); ++k) {
      bool next = steps[k].levels.at(in);
      if (next == level) continue;
      pwl += " " + num(steps[k].time) + " " + num(level ? vdd : 0.0) + " " + num(steps[k].time + steps[k].ramp) +
             " " + num(next ? vdd : 0.0);
      level = next;
      moves = true;
    }
    out += "V_" + in + " " + in + " 0 " +
           (moves ? "PWL(" + pwl + ")" : num(steps.front().levels.at(in) ? vdd : 0.0)) + "\n";
  }
  return out;
}

// A state whose `when` names a latch output is set up before it is used:
// the latch opens with the data that gives that output level (0 s), closes
// (kCloseAt) and the inputs move to their levels (kMoveAt); the state holds
// from kSetUp.  Other states hold from 0 s.
constexpr double kCloseAt = 2e-9, kMoveAt = 4e-9, kSetUp = 6e-9, kSetUpRamp = 100e-12;

struct StateSetUp {
  std::vector<Step> steps;   // the inputs up to the state (one step when nothing is set up)
  double holdsFrom = 0;
  std::string note;
};

StateSetUp setUpState(const CellModel& cell, const PinLevels& when, const PinLevels& inputs,
                      const std::string& where) {
  StateSetUp s;
  s.steps.push_back({0, 0, inputs});
  s.note = "inputs at the state's levels from 0 s";
  for (const auto& out : cell.outputs) {
    auto named = when.find(out);
    if (named == when.end()) continue;
    const OutputFunction* f = nullptr;
    for (const auto& g : cell.functions)
      if (g.pin == out && g.latch) f = &g;
    if (!f) throw FlowError(3427, where, "names output " + out + ", which holds no state to set up");
    const LatchInfo& latch = *f->latch;
    const bool data = f->function == "IQ_N" ? !named->second : named->second;
    PinLevels open = inputs;
    open[latch.enablePin] = latch.enableActiveHigh;
    open[latch.dataIn] = data;
    PinLevels closed = open;
    closed[latch.enablePin] = inputs.at(latch.enablePin);
    s.steps = {{0, 0, open}, {kCloseAt, kSetUpRamp, closed}, {kMoveAt, kSetUpRamp, inputs}};
    s.holdsFrom = kSetUp;
    s.note = "latch open with " + latch.dataIn + "=" + (data ? "1" : "0") + " (" + out + "=" +
             (named->second ? "1" : "0") + "), " + latch.enablePin + " to its level at " + num(kCloseAt) +
             " s, the other inputs at " + num(kMoveAt) + " s";
  }
  return s;
}

// Every input's level in the state, the measured pin (if any) at 0.
PinLevels stateInputs(const CellModel& cell, const PinLevels& when, const std::string& measuredPin,
                      const std::string& where) {
  PinLevels levels;
  for (const auto& in : cell.inputs) {
    if (in == measuredPin) {
      if (when.count(in)) throw FlowError(3428, where, "names the measured pin " + in);
      levels[in] = false;
      continue;
    }
    auto it = when.find(in);
    if (it == when.end()) throw FlowError(3429, where, "does not name input " + in + ": the state is not set");
    levels[in] = it->second;
  }
  return levels;
}

std::string copyLines(const std::vector<std::string>& columns) {
  std::string out;
  for (const auto& c : columns) out += "let " + c + " = {$tplot}." + c + "\n";
  return out;
}

std::string joined(const std::vector<std::string>& v) {
  std::string out;
  for (const auto& s : v) out += (out.empty() ? "" : " ") + s;
  return out;
}

// Level measures of every output over [from, to] (decks/power_direct_level.sp).
std::string levelMeasures(const CellModel& cell, double from, double middle, double to,
                          std::vector<std::string>& columns) {
  TemplateText t = TemplateText::load("power_direct_level.sp");
  std::string out;
  for (const auto& o : cell.outputs) {
    out += t.fill({{"OUTPUT", o}, {"T_FROM", num(from)}, {"T_MIDDLE", num(middle)}, {"T_TO", num(to)}});
    for (const char* k : {"v0_", "v1_", "v2_", "vlo_", "vhi_"}) columns.push_back(k + o);
  }
  return out;
}

// The outputs held their level: at a rail within kSettle at the three
// instants (the level `when` names, else the one they start at), never past
// half the rail in between.  "" when so, else the status, detail in `detail`.
std::string outputsHeld(const CellModel& cell, const PinLevels& when, const WrdataTable& t, double rail,
                        std::string& detail) {
  auto value = [&](const std::string& c) { return t.column(c).at(0); };
  for (const auto& o : cell.outputs) {
    double v0 = value("v0_" + o), v1 = value("v1_" + o), v2 = value("v2_" + o), lo = value("vlo_" + o),
           hi = value("vhi_" + o);
    for (double v : {v0, v1, v2, lo, hi})
      if (v > 1e29) {
        detail = "output " + o + " not measured";
        return "meas_failed";
      }
    auto named = when.find(o);
    bool high = named != when.end() ? named->second : v0 > rail / 2;
    double level = high ? rail : 0.0;
    if (std::fabs(v0 - level) > PowerPlayback::kSettle * rail) {
      detail = "output " + o + " " + num(v0) + " V at the start, not at its level " + num(level) + " V";
      return "not_settled";
    }
    if (std::fabs(v1 - level) > PowerPlayback::kSettle * rail || std::fabs(v2 - level) > PowerPlayback::kSettle * rail ||
        (high ? lo < rail / 2 : hi > rail / 2)) {
      detail = "output " + o + " left " + num(level) + " V: " + num(v1) + " V, " + num(v2) + " V, between " + num(lo) +
               " and " + num(hi) + " V";
      return "output_moved";
    }
  }
  return "";
}

}  // namespace

PinLevels whenLevels(const std::string& when, const CellModel& cell, const std::string& where) {
  PinLevels levels;
  if (trim(when).empty()) return levels;
  for (const auto& part : split(when, '&')) {
    std::string lit = trim(part);
    bool level = true;
    if (!lit.empty() && lit[0] == '!') {
      level = false;
      lit = trim(lit.substr(1));
    }
    bool known = false;
    for (const auto& p : cell.inputs) known = known || p == lit;
    for (const auto& p : cell.outputs) known = known || p == lit;
    if (!known)
      throw FlowError(3423, where, "when \"" + when + "\": '" + trim(part) +
                                       "' is not a pin of the cell or its negation (only a conjunction A&!B is read)");
    if (levels.count(lit)) throw FlowError(3426, where, "when \"" + when + "\" names " + lit + " twice");
    levels[lit] = level;
  }
  return levels;
}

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
    charges += tCharge.fill({{"NAME", ""},
                             {"SUPPLY", pg},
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
  const LibertyText lt = readLiberty(libertyPath);
  const LibertyLibrary& lib = lt.library;
  LibTable power = powerTable(lt, cell.name, arc.pin, arc.relatedPin, std::nullopt, r.table, libertyPath);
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

std::vector<std::string> PowerPlayback::inputGroups(const std::string& libertyPath, const std::string& cell,
                                                    const std::string& pin) {
  const LibertyText lt = readLiberty(libertyPath);
  std::vector<std::string> whens;
  for (const LibertyGroup* g : pinGroup(*lt.root, cell, pin, libertyPath).children("internal_power"))
    if (g->value("related_pin").empty()) whens.push_back(g->value("when"));
  return whens;
}

std::vector<std::string> PowerPlayback::leakageStates(const std::string& libertyPath, const std::string& cell) {
  const LibertyText lt = readLiberty(libertyPath);
  std::vector<std::string> whens;
  for (const LibertyGroup* g : cellGroup(*lt.root, cell, libertyPath).children("leakage_power"))
    whens.push_back(g->value("when"));
  return whens;
}

namespace {

// The input pulse's times: the state holds from `from`; the pin rises at
// rise and falls at fall; each edge's window is `window` long.
struct PulseTimes {
  double rise = 0, fall = 0, window = 0, end = 0;
};

PulseTimes pulseTimes(double from, double ramp) {
  PulseTimes t;
  t.window = std::max(2e-9, 10 * ramp);
  t.rise = from + PowerPlayback::kTEdge;
  t.fall = t.rise + t.window + PowerPlayback::kTEdge;
  t.end = t.fall + t.window;
  return t;
}

}  // namespace

std::string PowerPlayback::inputDeck(const CellModel& cell, const std::string& pin, const std::string& when,
                                     double slew, const Corner& corner, const Thresholds& th) const {
  const std::string where = cell.name + " " + pin + " when \"" + when + "\"";
  const double vdd = corner.vdds.at(0), temp = corner.temps.at(0), ramp = th.fullRamp(slew);
  const PinLevels named = whenLevels(when, cell, where);
  const PinLevels inputs = stateInputs(cell, named, pin, where);
  StateSetUp setUp = setUpState(cell, named, inputs, where);
  const PulseTimes t = pulseTimes(setUp.holdsFrom, ramp);
  PinLevels high = inputs;
  high[pin] = true;
  setUp.steps.push_back({t.rise, ramp, high});
  setUp.steps.push_back({t.fall, ramp, inputs});

  TemplateText tCharge = TemplateText::load("power_direct_charge.sp");
  SupplyCards supplies = supplyCards(cell, corner, vdd);
  std::vector<std::string> columns;
  std::string charges;
  for (const auto& [edge, at] : {std::pair<std::string, double>{"rise_", t.rise}, {"fall_", t.fall}})
    for (const auto& pg : supplies.powerPins) {
      charges += tCharge.fill({{"NAME", edge},
                               {"SUPPLY", pg},
                               {"T_FROM", num(at - 0.1 * kTEdge)},
                               {"T_TO", num(at + t.window)},
                               {"T_STATIC0", num(at - 0.4 * kTEdge)},
                               {"T_STATIC1", num(at + 0.9 * t.window)}});
      for (const char* k : {"q_", "i0_", "i1_"}) columns.push_back(k + edge + pg);
    }
  std::string levels = levelMeasures(cell, t.rise - 0.1 * kTEdge, t.fall - 0.1 * kTEdge, t.end, columns);
  return TemplateText::load("power_direct_input.sp")
      .fill({{"CELL", cell.name},
             {"PIN", pin},
             {"WHEN", when},
             {"SLEW", num(slew)},
             {"PROCESS", corner.process},
             {"TEMP", num(temp)},
             {"MODEL_LIB", modelLib_},
             {"SUBCKT", chop(cell.netlist.text)},
             {"SUPPLIES", chop(supplies.sources)},
             {"SETUP_NOTE", setUp.note},
             {"T_RISE", num(t.rise)},
             {"T_FALL", num(t.fall)},
             {"RAMP", num(ramp)},
             {"STIMULUS", chop(stimulusCards(cell, setUp.steps, vdd))},
             {"DUT", dutCard(cell)},
             {"TSTEP", num(t.window / 4000)},
             {"TSTOP", num(t.end + 0.02 * t.window)},   // measurements end before the last point
             {"CHARGE_MEASURES", chop(charges)},
             {"LEVEL_MEASURES", chop(levels)},
             {"COPY_LINES", chop(copyLines(columns))},
             {"RESULT_FILE", resultFile},
             {"COLUMNS", joined(columns)}});
}

std::vector<PowerPlaybackResult> PowerPlayback::runInput(const CellModel& cell, const std::string& pin,
                                                         const std::string& when, double slew, const Corner& corner,
                                                         const Thresholds& th, const std::string& libertyPath) const {
  const double vdd = corner.vdds.at(0);
  const double rail = corner.supplyVoltage(cell.relatedPowerPin(), vdd);
  std::vector<PowerPlaybackResult> out;
  const LibertyText lt = readLiberty(libertyPath);
  for (const char* table : {"rise_power", "fall_power"}) {
    PowerPlaybackResult r;
    r.cell = cell.name;
    r.table = table;
    r.arc = pin + (r.table == "rise_power" ? " ^" : " v") + (when.empty() ? "" : " when " + when);
    r.when = when;
    r.slew = slew;
    LibTable power = powerTable(lt, cell.name, pin, "", when, table, libertyPath);
    bool offAxis = false;
    r.libertyInternal = r.libertyEnergy =
        power.lookup({{"input_transition_time", slew}, {"input_net_transition", slew}}, &offAxis);
    if (offAxis) {
      r.status = "off_axis";
      r.detail = "slew " + num(slew) + " s lies off the table's axis: the Liberty would be extrapolated";
    }
    out.push_back(r);
  }
  if (out[0].status == "off_axis" && out[1].status == "off_axis") return out;
  const std::string text = inputDeck(cell, pin, when, slew, corner, th);
  RunCache cache(cacheDir_, modelIdentity_);
  std::string runDir;
  bool hit = false;
  double seconds = 0;
  try {
    runDir = cache.runOrReuse(text, {resultFile}, cell.name + " input power playback " + out[0].arc, hit, seconds);
  } catch (const FlowError& e) {
    for (auto& r : out)
      if (r.status != "off_axis") {
        r.status = "run_failed";
        r.detail = e.line();
      }
    return out;
  }
  WrdataTable t = WrdataTable::read(runDir + "/" + resultFile);
  std::string detail, held = outputsHeld(cell, whenLevels(when, cell, libertyPath), t, rail, detail);
  const PulseTimes times = pulseTimes(0, th.fullRamp(slew));
  const double span = times.window + 0.1 * kTEdge;
  SupplyCards supplies = supplyCards(cell, corner, vdd);
  for (auto& r : out) {
    r.seconds = seconds / 2;
    if (r.status == "off_axis") continue;
    if (!held.empty()) {
      r.status = held;
      r.detail = detail;
      continue;
    }
    const std::string edge = r.table == "rise_power" ? "rise_" : "fall_";
    double e = 0;
    r.status = "ok";
    for (const auto& pg : supplies.powerPins) {
      double q = t.column("q_" + edge + pg).at(0), i0 = t.column("i0_" + edge + pg).at(0),
             i1 = t.column("i1_" + edge + pg).at(0);
      if (q > 1e29 || i0 > 1e29 || i1 > 1e29) {
        r.status = "meas_failed";
        r.detail = "supply " + pg + " not measured";
        break;
      }
      e += -corner.supplyVoltage(pg, vdd) * (q - span * (i0 + i1) / 2);
    }
    if (!r.ok()) continue;
    r.directEnergy = e;
    r.error = (r.libertyEnergy - e) / std::fabs(e);
  }
  return out;
}

namespace {
// A state is held this long; its supply currents are averaged over the two
// last fifths, which must agree within kLeakageSettle (a latch's internal
// nodes take microseconds to reach their leakage levels at 1.8 V).
constexpr double kLeakageHold = 1e-3, kLeakageSettle = 0.01;
}  // namespace

std::string PowerPlayback::leakageDeck(const CellModel& cell, const std::string& when, const Corner& corner) const {
  const std::string where = cell.name + " leakage when \"" + when + "\"";
  const double vdd = corner.vdds.at(0), temp = corner.temps.at(0);
  const PinLevels named = whenLevels(when, cell, where);
  const StateSetUp setUp = setUpState(cell, named, stateInputs(cell, named, "", where), where);
  const double end = setUp.holdsFrom + kLeakageHold, middle = end - 0.2 * kLeakageHold,
               from = end - 0.4 * kLeakageHold;
  TemplateText tCurrent = TemplateText::load("leakage_direct_current.sp");
  SupplyCards supplies = supplyCards(cell, corner, vdd);
  std::vector<std::string> columns;
  std::string currents;
  for (const auto& pg : supplies.powerPins) {
    currents += tCurrent.fill({{"SUPPLY", pg}, {"T_FROM", num(from)}, {"T_MIDDLE", num(middle)}, {"T_TO", num(end)}});
    columns.push_back("ia_" + pg);
    columns.push_back("ib_" + pg);
  }
  std::string levels = levelMeasures(cell, from, middle, end, columns);
  return TemplateText::load("leakage_direct.sp")
      .fill({{"CELL", cell.name},
             {"WHEN", when},
             {"PROCESS", corner.process},
             {"TEMP", num(temp)},
             {"MODEL_LIB", modelLib_},
             {"SUBCKT", chop(cell.netlist.text)},
             {"SUPPLIES", chop(supplies.sources)},
             {"SETUP_NOTE", setUp.note},
             {"T_HOLD", num(setUp.holdsFrom)},
             {"STIMULUS", chop(stimulusCards(cell, setUp.steps, vdd))},
             {"DUT", dutCard(cell)},
             {"TSTEP", num(kLeakageHold / 1000)},
             {"TSTOP", num(end + 0.01 * kLeakageHold)},
             {"CURRENT_MEASURES", chop(currents)},
             {"LEVEL_MEASURES", chop(levels)},
             {"COPY_LINES", chop(copyLines(columns))},
             {"RESULT_FILE", resultFile},
             {"COLUMNS", joined(columns)}});
}

LeakagePlaybackResult PowerPlayback::runLeakage(const CellModel& cell, const std::string& when,
                                                const Corner& corner, const std::string& libertyPath) const {
  const double vdd = corner.vdds.at(0);
  const double rail = corner.supplyVoltage(cell.relatedPowerPin(), vdd);
  LeakagePlaybackResult r;
  r.cell = cell.name;
  r.when = when;
  const LibertyText lt = readLiberty(libertyPath);
  const LibertyGroup* group = nullptr;
  for (const LibertyGroup* g : cellGroup(*lt.root, cell.name, libertyPath).children("leakage_power"))
    if (g->value("when") == when) group = g;
  if (!group) throw FlowError(3424, libertyPath, cell.name + ": no leakage_power when \"" + when + "\"");
  const std::string value = group->value("value");
  char* end = nullptr;
  double v = std::strtod(value.c_str(), &end);
  if (value.empty() || end == value.c_str() || !trim(end).empty() || !std::isfinite(v))
    throw FlowError(3430, libertyPath, cell.name + " leakage_power when \"" + when + "\": value \"" + value +
                                           "\" is not a number");
  r.libertyPower = v * leakageUnit(*lt.root, libertyPath);

  RunCache cache(cacheDir_, modelIdentity_);
  std::string runDir;
  bool hit = false;
  try {
    runDir = cache.runOrReuse(leakageDeck(cell, when, corner), {resultFile}, cell.name + " leakage playback " + when,
                              hit, r.seconds);
  } catch (const FlowError& e) {
    r.status = "run_failed";
    r.detail = e.line();
    return r;
  }
  WrdataTable t = WrdataTable::read(runDir + "/" + resultFile);
  std::string held = outputsHeld(cell, whenLevels(when, cell, libertyPath), t, rail, r.detail);
  if (!held.empty()) {
    r.status = held == "output_moved" ? "not_settled" : held;
    return r;
  }
  double before = 0, p = 0;
  for (const auto& pg : supplyCards(cell, corner, vdd).powerPins) {
    double ia = t.column("ia_" + pg).at(0), ib = t.column("ib_" + pg).at(0);
    if (ia > 1e29 || ib > 1e29) {
      r.status = "meas_failed";
      r.detail = "supply " + pg + " not measured";
      return r;
    }
    before += -corner.supplyVoltage(pg, vdd) * ia;
    p += -corner.supplyVoltage(pg, vdd) * ib;
  }
  if (std::fabs(p - before) > kLeakageSettle * std::fabs(p)) {
    r.status = "not_settled";
    r.detail = "supply power " + num(before) + " W, then " + num(p) + " W over the last fifths of " +
               num(kLeakageHold) + " s";
    return r;
  }
  r.directPower = p;
  r.error = (r.libertyPower - p) / std::fabs(p);
  r.status = "ok";
  return r;
}

bool PowerPlayback::inputWithin(const PowerPlaybackResult& r, double bound) {
  return std::fabs(r.libertyEnergy - r.directEnergy) <= std::max(bound * std::fabs(r.directEnergy), kInputFloor);
}

}  // namespace js
