#include "deck/DeckWriter.h"

#include <sstream>

#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {
namespace {

const int kStepsPerWindow = 400;      // tran max step = window / this...
const int kStepsPerEdge = 20;         // ...and at most the fastest output transition / this
const double kWinMin = 200e-12;       // smallest window after the first point
const double kWinStart = 1e-9;        // first window at a new slew, grown on failure
const double kWinFactor = 6.0;        // next window = factor * (delay + transition)
const double kWinGrowth = 4.0;
const int kMaxTries = 11;             // 1 ns * 4^10 = 1 ms: past that, no_switch
const double kSwingTolerance = 0.05;  // settled output within 5 % of its rail
const double kLeakWinFactor = 40.0;
const double kLeakWinMin = 5e-9;
const double kLeakRamp = 100e-12;

std::string num(double v) { return formatDouble(v, 10); }

const OutputFunction& functionOf(const CellModel& cell, const std::string& output) {
  for (const auto& f : cell.functions)
    if (f.pin == output) return f;
  throw FlowError(401, cell.name, "no function for output " + output);
}

std::string edgeWord(bool rising) { return rising ? "RISE" : "FALL"; }


}  // namespace

std::vector<int> DeckWriter::simulateLevels(const CellModel& cell, const std::string& output,
                                            const std::vector<PinLevels>& phases,
                                            int initialState) {
  const OutputFunction& f = functionOf(cell, output);
  std::vector<int> levels;
  int state = initialState;
  for (const auto& phase : phases) {
    if (f.latch) {
      bool enabled = phase.at(f.latch->enablePin) == f.latch->enableActiveHigh;
      if (enabled) {
        int d = phase.at(f.latch->dataIn) ? 1 : 0;
        state = (f.function == "IQ_N") ? 1 - d : d;
      }
      levels.push_back(state);
    } else {
      size_t index = 0;
      for (size_t i = 0; i < cell.inputs.size(); ++i)
        if (phase.at(cell.inputs[i])) index |= size_t(1) << i;
      levels.push_back(f.truth.at(index));
    }
  }
  return levels;
}

std::vector<TransientKind> DeckWriter::transientKinds(const CellModel& cell) {
  std::vector<TransientKind> kinds;
  auto addDelayMeasures = [&](TransientKind& kind, const TimingArc& arc, int edge,
                              const std::string& suffix) {
    bool outRises = kind.outputLevels[edge] > kind.outputLevels[edge - 1];
    std::string dir = outRises ? "rise" : "fall";
    std::string base = "__" + arc.relatedPin + "__" + arc.pin + suffix;
    kind.measures.push_back({"cell_" + dir + base, "cell_" + dir, arc.pin, arc.relatedPin,
                             arc.timingType, arc.timingSense, arc.when});
    kind.measures.push_back({dir + "_transition" + base, dir + "_transition", arc.pin,
                             arc.relatedPin, arc.timingType, arc.timingSense, arc.when});
  };

  for (const auto& arc : cell.arcs) {
    const OutputFunction& f = functionOf(cell, arc.pin);
    std::string whenTag;
    for (const auto& kv : arc.sideInputs)
      if (!arc.when.empty()) whenTag += "__" + kv.first + (kv.second ? "1" : "0");

    if (arc.timingType == "combinational") {
      // related pin 0 -> 1 -> 0; side inputs held at their sensitising levels.
      TransientKind kind;
      kind.name = arc.relatedPin + "__" + arc.pin + whenTag;
      kind.description = "combinational " + arc.relatedPin + " -> " + arc.pin +
                         (arc.when.empty() ? "" : " when " + arc.when);
      kind.output = arc.pin;
      kind.windows = 2;
      for (int level : {0, 1, 0, 0}) {
        PinLevels phase = arc.sideInputs;
        phase[arc.relatedPin] = level != 0;
        kind.phases.push_back(phase);
      }
      kind.outputLevels = simulateLevels(cell, arc.pin, kind.phases, 0);
      if (kind.outputLevels[1] == kind.outputLevels[0])
        throw FlowError(402, cell.name, "arc " + arc.relatedPin + "->" + arc.pin +
                                            " is not sensitised by its side inputs");
      std::string suffix = whenTag;
      addDelayMeasures(kind, arc, 1, suffix);
      addDelayMeasures(kind, arc, 2, suffix);
      kinds.push_back(kind);
    } else if ((arc.timingType == "rising_edge" || arc.timingType == "falling_edge") && f.latch) {
      // Latch opening edge.  Phase 0: transparent, output = q0; edge 1 closes
      // the latch; edge 2 moves the data; edge 3 opens it and the output
      // changes to the new data.  One kind per output direction.
      const LatchInfo& latch = *f.latch;
      bool activeHigh = latch.enableActiveHigh;
      for (int outRise : {1, 0}) {
        int q0 = outRise ? 0 : 1;
        int d0 = (f.function == "IQ_N") ? 1 - q0 : q0;
        TransientKind kind;
        kind.name = arc.relatedPin + "__" + arc.pin + (outRise ? "__rise" : "__fall");
        kind.description = arc.timingType + " " + arc.relatedPin + " -> " + arc.pin +
                           (outRise ? " (output rises)" : " (output falls)");
        kind.output = arc.pin;
        kind.windows = 3;
        const int enable[4] = {1, 0, 0, 1};
        const int data[4] = {d0, d0, 1 - d0, 1 - d0};
        for (int k = 0; k < 4; ++k) {
          PinLevels phase = arc.sideInputs;
          phase[latch.enablePin] = activeHigh ? enable[k] != 0 : enable[k] == 0;
          phase[latch.dataIn] = data[k] != 0;
          kind.phases.push_back(phase);
        }
        kind.outputLevels = simulateLevels(cell, arc.pin, kind.phases, q0);
        addDelayMeasures(kind, arc, 3, "");
        kinds.push_back(kind);
      }
    } else {
      throw FlowError(403, cell.name, "no stimulus for timing_type " + arc.timingType +
                                          " on " + arc.relatedPin + "->" + arc.pin);
    }
  }
  if (kinds.empty()) throw FlowError(404, cell.name, "cell has no timing arcs to characterise");
  return kinds;
}

std::vector<CapacitanceProbe> DeckWriter::capacitanceProbes(const CellModel& cell,
                                                            const std::vector<TransientKind>& kinds) {
  std::vector<CapacitanceProbe> probes;
  for (const auto& in : cell.inputs) {
    bool found = false;
    for (const auto& kind : kinds) {
      for (size_t e = 1; e < kind.phases.size() && !found; ++e)
        if (kind.phases[e].at(in) && !kind.phases[e - 1].at(in)) {
          CapacitanceProbe probe{in, kind.phases[e - 1]};
          probe.sides.erase(in);
          probes.push_back(probe);
          found = true;
        }
      if (found) break;
    }
    if (!found) {  // an input no arc uses: others low
      CapacitanceProbe probe{in, {}};
      for (const auto& other : cell.inputs)
        if (other != in) probe.sides[other] = false;
      probes.push_back(probe);
    }
  }
  return probes;
}

std::vector<LeakageState> DeckWriter::leakageStates(const CellModel& cell) {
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

Deck DeckWriter::write(const CellModel& cell, const Corner& corner, const CharGrid& grid,
                       const Thresholds& th, const std::string& modelLib) {
  if (cell.outputs.size() != 1)
    throw FlowError(405, cell.name, "timing deck supports one output, cell has " +
                                        std::to_string(cell.outputs.size()));
  Deck deck;
  deck.cell = cell.name;
  deck.corner = corner;
  deck.grid = grid;
  deck.thresholds = th;
  deck.kinds = transientKinds(cell);
  deck.leakageStates = leakageStates(cell);
  deck.capacitanceProbes = capacitanceProbes(cell, deck.kinds);

  const std::string output = cell.outputs[0];
  TemplateText tDeck = TemplateText::load("timing.sp");
  TemplateText tTransient = TemplateText::load("timing_transient.sp");
  TemplateText tDelay = TemplateText::load("meas_delay.sp");
  TemplateText tTransition = TemplateText::load("meas_transition.sp");
  TemplateText tSwing = TemplateText::load("meas_swing.sp");
  TemplateText tCheckSwing = TemplateText::load("check_swing.sp");
  TemplateText tCheckMeas = TemplateText::load("check_meas.sp");
  TemplateText tStore = TemplateText::load("store_value.sp");
  TemplateText tTrack = TemplateText::load("track_delay.sp");
  TemplateText tTrackMin = TemplateText::load("track_min.sp");
  TemplateText tLeak = TemplateText::load("leakage_state.sp");
  TemplateText tCurrent = TemplateText::load("meas_current.sp");
  TemplateText tCapacitance = TemplateText::load("capacitance_transient.sp");

  // Supplies, stimulus, DUT
  TemplateText tPulse = TemplateText::load("stimulus_pulse.sp");
  SupplyCards supplies = supplyCards(cell, corner, corner.vdds.at(0));
  std::ostringstream stimulus;
  for (const auto& in : cell.inputs) stimulus << "V_" << in << " " << in << " 0 PULSE(0 0 0 1p 1p 1n 2n)\n";

  // Each input as one PULSE: level 0 until edge `first`, the other level for
  // `span` windows, then back (a span past the transient end means it stays).
  auto levelLines = [&](const std::vector<PinLevels>& phases, const std::string& where) {
    std::string out;
    for (const auto& in : cell.inputs) {
      bool l0 = phases[0].at(in);
      size_t first = 0, back = 0;
      for (size_t k = 1; k < phases.size(); ++k) {
        bool l = phases[k].at(in);
        if (first == 0 && l != l0) first = k;
        else if (first != 0 && back == 0 && l == l0) back = k;
        else if (first != 0 && back != 0 && l != l0)
          throw FlowError(407, cell.name, where + ": input " + in + " changes more than twice");
      }
      bool l1 = first ? !l0 : l0;
      size_t offset = first ? first - 1 : 0;
      size_t span = first ? (back ? back - first : 1000) : 1;
      out += tPulse.fill({{"PIN", in},
                          {"LEVEL_FROM", l0 ? "1" : "0"},
                          {"LEVEL_TO", l1 ? "1" : "0"},
                          {"EDGE_FIRST", std::to_string(first)},
                          {"EDGE_OFFSET", std::to_string(offset)},
                          {"EDGE_SPAN", std::to_string(span)}});
    }
    return out;
  };

  const std::string nv = std::to_string(corner.vdds.size());
  const std::string nt = std::to_string(corner.temps.size());
  const std::string ns = std::to_string(grid.slews.size());
  const std::string nl = std::to_string(grid.loads.size());
  std::string loadList = joinNumbers(grid.loads);

  std::ostringstream resultVectors, leakageVectors, blocks, leakBlocks;
  deck.resultColumns.push_back("pt_index");
  deck.leakageColumns.push_back("lk_index");

  for (const auto& kind : deck.kinds) {
    std::string measures, swings, swingChecks, measChecks, store, trackMin;
    for (int phase = 0; phase <= kind.windows; ++phase) {
      std::string name = "sw" + std::to_string(phase);
      swings += tSwing.fill({{"NAME", name}, {"PHASE", std::to_string(phase)},
                             {"PIN", kind.output}});
      swingChecks += tCheckSwing.fill({{"NAME", name},
                                       {"LEVEL", std::to_string(kind.outputLevels[phase])},
                                       {"SWING_TOLERANCE", num(kSwingTolerance)}});
    }
    resultVectors << "let status__" << kind.name << " = vector(npts)*0 - 1\n";
    deck.resultColumns.push_back("status__" + kind.name);
    // The edge a measure belongs to: output edges are where the output level changes.
    for (const auto& m : kind.measures) {
      std::string edge;
      {
        bool rising = m.table == "cell_rise" || m.table == "rise_transition";
        for (int e = 1; e <= kind.windows; ++e) {
          int before = kind.outputLevels[e - 1], after = kind.outputLevels[e];
          if (before != after && (after > before) == rising) edge = std::to_string(e);
        }
        if (edge.empty()) throw FlowError(406, cell.name, "no output edge for " + m.name);
        int e = std::stoi(edge);
        bool inRising = kind.phases[e].at(m.relatedPin) && !kind.phases[e - 1].at(m.relatedPin);
        if (m.table.rfind("cell_", 0) == 0) {
          measures += tDelay.fill({{"NAME", m.name}, {"RELATED", m.relatedPin}, {"PIN", m.pin},
                                   {"IN_EDGE", edgeWord(inRising)}, {"OUT_EDGE", edgeWord(rising)},
                                   {"EDGE", edge}});
          store += tTrack.fill({{"NAME", m.name}, {"TRACKER", "delay_here"}});
        } else {
          measures += tTransition.fill({{"NAME", m.name}, {"PIN", m.pin},
                                        {"FROM", rising ? "vlo" : "vhi"},
                                        {"TO", rising ? "vhi" : "vlo"},
                                        {"OUT_EDGE", edgeWord(rising)}, {"EDGE", edge}});
          store += tTrack.fill({{"NAME", m.name}, {"TRACKER", "trans_here"}});
          trackMin += tTrackMin.fill({{"NAME", m.name}, {"TRACKER", "trans_min"}});
        }
      }
      measChecks += tCheckMeas.fill({{"NAME", m.name}});
      store += tStore.fill({{"NAME", m.name}});
      resultVectors << "let " << m.name << " = vector(npts)*0\n";
      deck.resultColumns.push_back(m.name);
    }
    blocks << tTransient.fill({{"KIND", kind.name},
                               {"DESCRIPTION", kind.description},
                               {"WIN_START", num(kWinStart)},
                               {"LOAD_LIST", loadList},
                               {"NTEMP", nt},
                               {"NSLEW", ns},
                               {"NLOAD", nl},
                               {"STIMULUS", chop(levelLines(kind.phases, kind.name))},
                               {"NWIN", std::to_string(kind.windows)},
                               {"STEPS_PER_WINDOW", std::to_string(kStepsPerWindow)},
                               {"SLEW_LOWER", num(th.slewLower)},
                               {"SLEW_UPPER", num(th.slewUpper)},
                               {"INPUT_THRESHOLD", num(th.inputRise)},
                               {"OUTPUT_THRESHOLD", num(th.outputRise)},
                               {"MEASURES", chop(measures + swings)},
                               {"SWING_CHECKS", chop(swingChecks)},
                               {"MEAS_CHECKS", chop(measChecks)},
                               {"STORE", chop(store)},
                               {"TRACK_MIN", chop(trackMin)},
                               {"STEPS_PER_EDGE", std::to_string(kStepsPerEdge)},
                               {"WIN_FACTOR", num(kWinFactor)},
                               {"WIN_MIN", num(kWinMin)},
                               {"WIN_GROWTH", num(kWinGrowth)},
                               {"MAX_TRIES", std::to_string(kMaxTries)}});
  }

  for (const auto& state : deck.leakageStates) {
    std::string currents, checks, sum;
    for (const auto& pg : supplies.powerPins) {
      std::string m = "i__" + pg;
      currents += tCurrent.fill({{"NAME", m}, {"SUPPLY", pg}});
      checks += tCheckMeas.fill({{"NAME", m}});
      auto it = corner.supplies.find(pg);
      std::string v = it != corner.supplies.end() ? num(it->second) : "$vdd_s";
      sum += (sum.empty() ? "" : " + ") + v + " * {$tplot}." + m;
    }
    leakageVectors << "let " << state.name << " = vector(" << corner.vdds.size() * corner.temps.size()
                  << ")*0\n";
    leakageVectors << "let lkstatus__" << state.name << " = vector("
                  << corner.vdds.size() * corner.temps.size() << ")*0 - 1\n";
    deck.leakageColumns.push_back("lkstatus__" + state.name);
    deck.leakageColumns.push_back(state.name);
    leakBlocks << tLeak.fill({{"STATE", state.name},
                              {"WHEN", state.when},
                              {"NTEMP", nt},
                              {"LEAK_WIN_FACTOR", num(kLeakWinFactor)},
                              {"LEAK_WIN_MIN", num(kLeakWinMin)},
                              {"LEAK_RAMP", num(kLeakRamp)},
                              {"STIMULUS", chop(levelLines(state.phases, state.name))},
                              {"CURRENT_MEASURES", chop(currents)},
                              {"MEAS_CHECKS", chop(checks)},
                              {"POWER_SUM", sum}});
  }

  std::ostringstream capVectors, capBlocks;
  const size_t ncap = corner.vdds.size() * corner.temps.size() * grid.slews.size();
  deck.capacitanceColumns.push_back("cap_index");
  for (const auto& probe : deck.capacitanceProbes) {
    for (const char* t : {"rise_capacitance__", "fall_capacitance__"}) {
      capVectors << "let " << t << probe.pin << " = vector(" << ncap << ")*0\n";
      deck.capacitanceColumns.push_back(t + probe.pin);
    }
    capVectors << "let capstatus__" << probe.pin << " = vector(" << ncap << ")*0 - 1\n";
    deck.capacitanceColumns.push_back("capstatus__" + probe.pin);
    std::vector<PinLevels> phases(4, probe.sides);
    phases[1][probe.pin] = true;
    phases[0][probe.pin] = phases[2][probe.pin] = phases[3][probe.pin] = false;
    std::string sides;
    for (const auto& kv : probe.sides) sides += (sides.empty() ? "" : " ") + kv.first + "=" + (kv.second ? "1" : "0");
    capBlocks << tCapacitance.fill({{"PIN", probe.pin},
                                    {"SIDES", sides.empty() ? "none" : sides},
                                    {"LOAD", num(Deck::capacitanceLoad)},
                                    {"STIMULUS", chop(levelLines(phases, "capacitance of " + probe.pin))},
                                    {"NTEMP", nt},
                                    {"NSLEW", ns}});
  }
  std::string capColumns;
  for (const auto& c : deck.capacitanceColumns) capColumns += (capColumns.empty() ? "" : " ") + c;

  std::vector<double> ramps;
  for (double s : grid.slews) ramps.push_back(th.fullRamp(s));
  std::string columns, leakColumns;
  for (const auto& c : deck.resultColumns) columns += (columns.empty() ? "" : " ") + c;
  for (const auto& c : deck.leakageColumns) leakColumns += (leakColumns.empty() ? "" : " ") + c;

  deck.text = tDeck.fill({{"CELL", cell.name},
                          {"PROCESS", corner.process},
                          {"MODEL_LIB", modelLib},
                          {"SUBCKT", chop(cell.netlist.text)},
                          {"SUPPLIES", chop(supplies.sources)},
                          {"SUPPLY_ALTERS", chop(supplies.alters)},
                          {"STIMULUS", chop(stimulus.str())},
                          {"DUT", dutCard(cell)},
                          {"OUTPUT", output},
                          {"NPOINTS", std::to_string(deck.pointCount())},
                          {"NLEAK", std::to_string(corner.vdds.size() * corner.temps.size())},
                          {"LEAKAGE_VECTORS", chop(leakageVectors.str())},
                          {"RESULT_VECTORS", chop(resultVectors.str())},
                          {"VDD_LIST", joinNumbers(corner.vdds)},
                          {"TEMP_LIST", joinNumbers(corner.temps)},
                          {"RAMP_LIST", joinNumbers(ramps)},
                          {"TRANSIENT_BLOCKS", chop(blocks.str())},
                          {"LEAKAGE_BLOCKS", chop(leakBlocks.str())},
                          {"RESULT_FILE", Deck::resultFile},
                          {"RESULT_COLUMNS", columns},
                          {"LEAKAGE_FILE", Deck::leakageFile},
                          {"LEAKAGE_COLUMNS", leakColumns},
                          {"NCAP", std::to_string(ncap)},
                          {"CAPACITANCE_VECTORS", chop(capVectors.str())},
                          {"CAPACITANCE_BLOCKS", chop(capBlocks.str())},
                          {"CAPACITANCE_FILE", Deck::capacitanceFile},
                          {"CAPACITANCE_COLUMNS", capColumns}});
  return deck;
}

}  // namespace js
