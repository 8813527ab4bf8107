#include "deck/TimingProcedure.h"

#include <cmath>
#include <sstream>

#include "deck/DeckCards.h"
#include "deck/PowerProcedure.h"
#include "deck/PointRow.h"
#include "deck/PulseStimulus.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {
namespace {

const int kStepsPerWindow = 400;      // tran max step = window / this...
const int kStepsPerEdge = 20;         // ...and at most the fastest output transition / this
const double kWinMin = 200e-12;       // smallest window after the first point
const double kWinStart = 1e-9;        // first window at a new slew, grown on failure
const double kWinFactor = 6.0;        // next window = factor * (delay + transition)...
const double kRampSpan = 1.0;         // ...+ this many input ramps (2 before issue 18: bench_cells)
const double kWinGrowth = 4.0;
// Tries per point: Corner::windowTries (default 11: 1 ns * 4^10 = 1 ms, past that, no_switch).
const double kSwingTolerance = 0.05;  // settled output within 5 % of its rail

std::string num(double v) { return formatDouble(v, 10); }

const OutputFunction& functionOf(const CellModel& cell, const std::string& output) {
  for (const auto& f : cell.functions)
    if (f.pin == output) return f;
  throw FlowError(401, cell.name, "no function for output " + output);
}

std::string edgeWord(bool rising) { return rising ? "RISE" : "FALL"; }

// The input edge whose window holds the output edge a measure belongs to
// (the last where the output moves in the measure's direction), 0 if none.
int edgeOf(const TransientKind& kind, const MeasureSpec& m) {
  bool rising = m.table == "cell_rise" || m.table == "rise_transition" || m.table == "rise_power";
  int edge = 0;
  for (int e = 1; e <= kind.windows; ++e) {
    int before = kind.outputLevels[e - 1], after = kind.outputLevels[e];
    if (before != after && (after > before) == rising) edge = e;
  }
  return edge;
}

}  // namespace

std::vector<int> TimingProcedure::simulateLevels(const CellModel& cell, const std::string& output,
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

std::vector<TransientKind> TimingProcedure::plan(const CellModel& cell) {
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
    kind.measures.push_back(PowerProcedure::outputMeasure(outRises, arc, suffix));   // internal power (issue 16)
  };

  for (const auto& arc : cell.arcs) {
    const OutputFunction& f = functionOf(cell, arc.pin);
    std::string whenTag;
    for (const auto& kv : arc.sideInputs)
      if (!arc.when.empty()) whenTag += "__" + kv.first + (kv.second ? "1" : "0");

    if (arc.timingType == "combinational") {
      // One transient per input edge (related pin 0 -> 1, then 1 -> 0), each
      // starting from the DC state before its edge; side inputs held at their
      // sensitising levels.  A second edge in the same transient would start
      // from a state held one window only: a node that floats in that state
      // (isobufsrc_4's pull-up stack, a_27_297#) is then still far from where
      // it settles, and the delay depends on the window (docs/liberty.md,
      // "State before an edge").
      for (int from : {0, 1}) {
        TransientKind kind;
        kind.output = arc.pin;
        kind.windows = 1;
        for (int level : {from, 1 - from, 1 - from}) {
          PinLevels phase = arc.sideInputs;
          phase[arc.relatedPin] = level != 0;
          kind.phases.push_back(phase);
        }
        kind.outputLevels = simulateLevels(cell, arc.pin, kind.phases, 0);
        if (kind.outputLevels[1] == kind.outputLevels[0])
          throw FlowError(402, cell.name, "arc " + arc.relatedPin + "->" + arc.pin +
                                              " is not sensitised by its side inputs");
        bool outRises = kind.outputLevels[1] > kind.outputLevels[0];
        kind.name = arc.relatedPin + "__" + arc.pin + whenTag + (outRises ? "__rise" : "__fall");
        kind.description = "combinational " + arc.relatedPin + (from ? " fall" : " rise") + " -> " + arc.pin +
                           (outRises ? " rise" : " fall") + (arc.when.empty() ? "" : " when " + arc.when);
        addDelayMeasures(kind, arc, 1, whenTag);
        kinds.push_back(kind);
      }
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
  // A cell without outputs (decap, bleeder) has no arcs: leakage and pin
  // capacitance only, as the kit's Liberty has for them.
  if (kinds.empty() && !cell.outputs.empty())
    throw FlowError(404, cell.name, "cell has no timing arcs to characterise");
  return kinds;
}

DeckFragment TimingProcedure::write(const CellModel& cell, const std::vector<TransientKind>& kinds,
                                    const Corner& corner, const CharGrid& grid, const Thresholds& th) {
  TemplateText tTransient = TemplateText::load("timing_transient.sp");
  TemplateText tDelay = TemplateText::load("meas_delay.sp");
  TemplateText tTransition = TemplateText::load("meas_transition.sp");
  TemplateText tSwing = TemplateText::load("meas_swing.sp");
  TemplateText tCheckSwing = TemplateText::load("check_swing.sp");
  TemplateText tCheckMeas = TemplateText::load("check_meas.sp");
  TemplateText tStore = TemplateText::load("store_value.sp");
  TemplateText tTrack = TemplateText::load("track_delay.sp");
  TemplateText tTrackMin = TemplateText::load("track_min.sp");
  TemplateText tWindowEdge = TemplateText::load("window_edge.sp");
  const std::string nt = std::to_string(corner.temps.size());
  const std::string ns = std::to_string(grid.slews.size());
  const std::string nl = std::to_string(grid.loads.size());
  std::string loadList = joinNumbers(grid.loads);
  DeckFragment f;
  std::ostringstream vectors, blocks;
  f.columns.push_back("pt_index");
  for (const auto& kind : kinds) {
    std::string measures, swings, swingChecks, measChecks, store, trackMin;
    for (int phase = 0; phase <= kind.windows; ++phase) {
      std::string name = "sw" + std::to_string(phase);
      swings += tSwing.fill({{"NAME", name}, {"PHASE", std::to_string(phase)},
                             {"PIN", kind.output}});
      swingChecks += tCheckSwing.fill({{"NAME", name},
                                       {"LEVEL", std::to_string(kind.outputLevels[phase])},
                                       {"SWING_TOLERANCE", num(kSwingTolerance)}});
    }
    vectors << "let status__" << kind.name << " = vector(npts)*0 - 1\n";
    f.columns.push_back("status__" + kind.name);
    // The edge a measure belongs to: output edges are where the output level changes.
    for (const auto& m : kind.measures) {
      {
        bool rising = m.table == "cell_rise" || m.table == "rise_transition" || m.table == "rise_power";
        int e = edgeOf(kind, m);
        if (e == 0) throw FlowError(406, cell.name, "no output edge for " + m.name);
        std::string edge = std::to_string(e);
        bool inRising = kind.phases[e].at(m.relatedPin) && !kind.phases[e - 1].at(m.relatedPin);
        if (PowerProcedure::isPowerTable(m.table)) {   // internal power: no tracker
          measures += PowerProcedure::outputMeasureLines(cell, corner, m.name, e);
        } else if (m.table.rfind("cell_", 0) == 0) {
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
      vectors << "let " << m.name << " = vector(npts)*0\n";
      f.columns.push_back(m.name);
    }
    // Window k follows input edge k: a measured edge's window is `win`; a
    // window that only sets a state (no measured edge in it) is `swin`.
    std::vector<std::string> starts;
    std::string windowStarts = "          let ws1 = 0\n", edgeTimes;
    for (int k = 1; k <= kind.windows + 1; ++k) starts.push_back("ws" + std::to_string(k));
    for (int k = 1; k <= kind.windows; ++k) {
      bool measured = false;
      for (const auto& m : kind.measures) measured = measured || edgeOf(kind, m) == k;
      windowStarts += "          let ws" + std::to_string(k + 1) + " = ws" + std::to_string(k) +
                      (measured ? " + win\n" : " + swin\n");
      edgeTimes += tWindowEdge.fill({{"K", std::to_string(k)}, {"NEXT", std::to_string(k + 1)}});
    }
    blocks << tTransient.fill({{"KIND", kind.name},
                               {"DESCRIPTION", kind.description},
                               {"WIN_START", num(kWinStart)},
                               {"LOAD_LIST", loadList},
                               {"NTEMP", nt},
                               {"NSLEW", ns},
                               {"NLOAD", nl},
                               {"STIMULUS", chop(PulseStimulus::alterLines(cell, kind.phases, kind.name, starts))},
                               {"WINDOW_STARTS", chop(windowStarts)},
                               {"EDGE_TIMES", chop(edgeTimes)},
                               {"NEND", std::to_string(kind.windows + 1)},
                               {"STEPS_PER_WINDOW", std::to_string(kStepsPerWindow)},
                               {"SLEW_LOWER", num(th.slewLower)},
                               {"SLEW_UPPER", num(th.slewUpper)},
                               {"INPUT_THRESHOLD", num(th.inputRise)},
                               {"INPUT_LEVEL", inputLevelVector(cell)},
                               {"OUTPUT_THRESHOLD", num(th.outputRise)},
                               {"MEASURES", chop(measures + swings)},
                               {"SWING_CHECKS", chop(swingChecks)},
                               {"MEAS_CHECKS", chop(measChecks)},
                               {"STORE", chop(store)},
                               {"TRACK_MIN", chop(trackMin)},
                               {"STEPS_PER_EDGE", std::to_string(kStepsPerEdge)},
                               {"WIN_FACTOR", num(kWinFactor)},
                               {"WIN_MIN", num(kWinMin)},
                               {"RAMP_SPAN", num(kRampSpan)},
                               {"WIN_GROWTH", num(kWinGrowth)},
                               {"MAX_TRIES", std::to_string(corner.windowTries)},
                               {"MAX_STEPS", std::to_string(corner.transientSteps)}});
  }

  f.vectors = vectors.str();
  f.blocks = blocks.str();
  return f;
}

std::vector<Measurement> TimingProcedure::read(const std::string& cell, const std::vector<TransientKind>& kinds,
                                               const Corner& corner, const CharGrid& grid, const Thresholds& th,
                                               const WrdataTable& results) {
  const auto supplyPoints = corner.supplyPoints();
  const size_t npoints = supplyPoints.size() * corner.temps.size() * grid.slews.size() * grid.loads.size();
  const size_t nv = supplyPoints.size(), nt = corner.temps.size();
  const size_t ns = grid.slews.size(), nl = grid.loads.size();
  if (results.rows() != npoints)
    throw FlowError(808, cell, "result file has " + std::to_string(results.rows()) +
                                        " rows, deck has " + std::to_string(npoints) + " points");
  std::vector<Measurement> rows;
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (const auto& kind : kinds) {
        const auto& status = results.column("status__" + kind.name);
        for (size_t is = 0; is < ns; ++is)
          for (size_t il = 0; il < nl; ++il) {
            size_t p = ((iv * nt + it) * ns + is) * nl + il;
            int code = int(std::lround(status[p]));
            for (const auto& m : kind.measures) {
              Measurement r = pointRow(cell, corner, supplyPoints[iv], corner.temps[it]);
              r.pin = m.pin;
              r.relatedPin = m.relatedPin;
              r.timingType = m.timingType;
              r.timingSense = m.timingSense;
              r.when = m.when;
              r.table = m.table;
              r.inputNetTransition = grid.slews[is];
              r.totalOutputNetCapacitance = grid.loads[il];
              r.measure = m.name;
              r.status = MeasurementSet::statusName(code);
              double raw = results.column(m.name)[p];
              if (m.table == "rise_transition" || m.table == "fall_transition") {
                r.unit = "s";
                r.value = raw / th.slewDerate;
              } else if (PowerProcedure::isPowerTable(m.table)) {
                r.unit = "J";
                r.value = raw;
              } else {
                r.unit = "s";
                r.value = raw;
              }
              if (r.status != "ok") r.value = 0.0;
              rows.push_back(r);
            }
          }
      }
  return rows;
}

}  // namespace js
