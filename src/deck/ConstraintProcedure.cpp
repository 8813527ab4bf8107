#include "deck/ConstraintProcedure.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {
std::string num(double v) { return formatDouble(v, 10); }
const int kMaxTries = 10;
const double kBoundStart = 1e-9;

const OutputFunction& latchOutput(const CellModel& cell) {
  for (const auto& f : cell.functions)
    if (f.latch) return f;
  throw FlowError(420, cell.name, "no latch output: no setup, hold or pulse width to measure");
}
}  // namespace

std::string ConstraintProcedure::statusName(int code) {
  switch (code) {
    case 0: return "ok";
    case 1: return "no_settle";
    case 3: return "out_of_bracket";
    default: return "not_run";
  }
}

std::vector<ConstraintSpec> ConstraintProcedure::specs(const LatchInfo& latch) {
  // The latch closes on the enable's inactive edge: falling for an
  // active-high enable, so the kit's setup_falling / hold_falling.
  std::string edge = latch.enableActiveHigh ? "falling" : "rising";
  std::vector<ConstraintSpec> out;
  for (bool setup : {true, false})
    for (int rise : {1, 0}) {
      ConstraintSpec s;
      s.timingType = (setup ? "setup_" : "hold_") + edge;
      s.table = rise ? "rise_constraint" : "fall_constraint";
      s.name = s.timingType + "__" + s.table;
      s.setup = setup;
      s.dataFrom = rise ? 0 : 1;
      s.dataTo = rise ? 1 : 0;
      out.push_back(s);
    }
  return out;
}

ConstraintDeckText ConstraintProcedure::write(const CellModel& cell, const Corner& corner, const ConstraintGrid& grid,
                                         const Thresholds& th, double load, const std::string& modelLib) {
  const OutputFunction& out = latchOutput(cell);
  const LatchInfo& latch = *out.latch;
  bool inverted = out.function == "IQ_N";
  ConstraintDeckText deck;
  deck.specs = specs(latch);

  TemplateText tDeck = TemplateText::load("constraint.sp");
  TemplateText tBisect = TemplateText::load("constraint_bisect.sp");
  TemplateText tSetup = TemplateText::load("check_setup.sp");
  TemplateText tHold = TemplateText::load("check_hold.sp");
  TemplateText tWidth = TemplateText::load("constraint_width.sp");
  TemplateText tWidthStore = TemplateText::load("constraint_width_store.sp");

  if (!corner.sweptRails().empty())
    throw FlowError(422, corner.sourcePath, "the constraint deck sweeps vdd only; rail " + corner.sweptRails().front() +
                                                " has several voltages (one corner per rail voltage)");
  SupplyCards supplies = supplyCards(cell, corner, corner.vdds.at(0));
  std::ostringstream vectors, bisections, widths;
  for (const auto& in : cell.inputs)
    if (in != latch.dataIn && in != latch.enablePin)
      throw FlowError(421, cell.name, "latch with an extra input " + in + " is not supported");

  const std::string enOpen = latch.enableActiveHigh ? "1" : "0";
  const std::string enClosed = latch.enableActiveHigh ? "0" : "1";
  std::string columns = "c_index";
  for (const auto& s : deck.specs) {
    vectors << "let " << s.name << " = vector(npts)*0\n";
    vectors << "let status__" << s.name << " = vector(npts)*0 - 1\n";
    columns += " status__" + s.name + " " + s.name;
    int qNew = inverted ? 1 - s.dataTo : s.dataTo;
    int qHeld = inverted ? 1 - s.dataFrom : s.dataFrom;
    std::string check = s.setup ? tSetup.fill({{"DEGRADE", num(1.0 + degradePct / 100.0)}})
                                : tHold.fill({{"Q_HELD", std::to_string(qHeld)},
                                              {"GLITCH", num(degradePct / 100.0)}});
    bisections << tBisect.fill(
        {{"NAME", s.name},
         {"DESCRIPTION", s.timingType + " " + s.table + " of " + latch.dataIn + " to " + latch.enablePin},
         {"DATA", latch.dataIn},
         {"OUTPUT", out.pin},
         {"BOUND_START", num(kBoundStart)},
         {"SETUP_SIGN", s.setup ? "1" : "-1"},
         {"D_FROM", std::to_string(s.dataFrom)},
         {"D_TO", std::to_string(s.dataTo)},
         {"EN_OPEN", enOpen},
         {"EN_CLOSED", enClosed},
         {"ENABLE", latch.enablePin},
         {"D_EDGE", s.dataTo ? "RISE" : "FALL"},
         {"Q_EDGE", qNew ? "RISE" : "FALL"},
         {"Q_NEW", std::to_string(qNew)},
         {"MAX_TRIES", std::to_string(kMaxTries)},
         {"PASS_CHECK", chop(check)},
         {"RESOLUTION", num(resolution)}});
  }
  // Pulse width: both output directions, the larger is the constraint.
  double dataRamp = th.fullRamp(grid.constrainedPinTransition.front());
  for (int to : {1, 0}) {
    widths << tWidth.fill({{"NAME", to ? "mpw_qrise" : "mpw_qfall"},
                           {"ENABLE", latch.enablePin},
                           {"OUTPUT", out.pin},
                           {"DATA", latch.dataIn},
                           {"Q_NEW", std::to_string(inverted ? 1 - to : to)},
                           {"BOUND_START", num(kBoundStart)},
                           {"EN_OPEN", enOpen},
                           {"EN_CLOSED", enClosed},
                           {"D_FROM", std::to_string(1 - to)},
                           {"D_TO", std::to_string(to)},
                           {"DATA_RAMP", num(dataRamp)},
                           {"RESOLUTION", num(resolution)},
                           {"MAX_TRIES", std::to_string(kMaxTries)}});
  }
  const size_t nv = corner.vdds.size(), nt = corner.temps.size();
  const size_t nr = grid.relatedPinTransition.size(), nc = grid.constrainedPinTransition.size();
  widths << tWidthStore.fill({{"NTEMP", std::to_string(nt)}, {"NRELATED", std::to_string(nr)},
                              {"FIRST", "mpw_qrise"}, {"SECOND", "mpw_qfall"}});

  auto ramps = [&](const std::vector<double>& slews) {
    std::string s;
    for (double v : slews) s += (s.empty() ? "" : " ") + num(th.fullRamp(v));
    return s;
  };
  deck.text = tDeck.fill({{"CELL", cell.name},
                          {"PROCESS", corner.process},
                          {"DATA", latch.dataIn},
                          {"ENABLE", latch.enablePin},
                          {"OUTPUT", out.pin},
                          {"MODEL_LIB", modelLib},
                          {"SUBCKT", chop(cell.netlist.text)},
                          {"SUPPLIES", chop(supplies.sources)},
                          {"SUPPLY_ALTERS", chop(supplies.alters)},
                          {"DUT", dutCard(cell)},
                          {"LOAD", num(load)},
                          {"NWIDTH", std::to_string(nv * nt * nr)},
                          {"NPOINTS", std::to_string(nv * nt * nr * nc)},
                          {"RESULT_VECTORS", "let npts = " + std::to_string(nv * nt * nr * nc) + "\n" +
                                                 chop(vectors.str())},
                          {"VDD_LIST", joinNumbers(corner.vdds)},
                          {"TEMP_LIST", joinNumbers(corner.temps)},
                          {"RELATED_RAMPS", ramps(grid.relatedPinTransition)},
                          {"CONSTRAINED_RAMPS", ramps(grid.constrainedPinTransition)},
                          {"NTEMP", std::to_string(nt)},
                          {"NRELATED", std::to_string(nr)},
                          {"NCONSTRAINED", std::to_string(nc)},
                          {"BISECTIONS", chop(bisections.str())},
                          {"PULSE_WIDTH", chop(widths.str())},
                          {"RESULT_FILE", ConstraintDeckText::resultFile},
                          {"RESULT_COLUMNS", columns},
                          {"WIDTH_FILE", ConstraintDeckText::widthFile}});
  return deck;
}

std::vector<ConstraintRow> ConstraintProcedure::read(const CellModel& cell, const Corner& corner,
                                                const ConstraintGrid& grid, const Thresholds& thresholds,
                                                const ConstraintDeckText& deck, const WrdataTable& results,
                                                const WrdataTable& widths) {
  const OutputFunction& out = latchOutput(cell);
  const size_t nv = corner.vdds.size(), nt = corner.temps.size();
  const size_t nr = grid.relatedPinTransition.size(), nc = grid.constrainedPinTransition.size();
  if (results.rows() != nv * nt * nr * nc || widths.rows() != nv * nt * nr)
    throw FlowError(806, cell.name, "constraint results have the wrong number of rows");
  std::vector<ConstraintRow> rows;
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (size_t ir = 0; ir < nr; ++ir) {
        for (const auto& s : deck.specs)
          for (size_t ic = 0; ic < nc; ++ic) {
            size_t p = ((iv * nt + it) * nr + ir) * nc + ic;
            ConstraintRow r{cell.name, out.latch->dataIn, out.latch->enablePin, s.timingType, s.table,
                            corner.vdds[iv], corner.temps[it], corner.process,
                            grid.relatedPinTransition[ir], grid.constrainedPinTransition[ic], 0.0, ""};
            r.status = statusName(int(std::lround(results.column("status__" + s.name)[p])));
            if (r.status == "ok") r.value = results.column(s.name)[p];
            rows.push_back(r);
          }
        size_t q = (iv * nt + it) * nr + ir;
        ConstraintRow w{cell.name, out.latch->enablePin, out.latch->enablePin, "min_pulse_width",
                        out.latch->enableActiveHigh ? "rise_constraint" : "fall_constraint",
                        corner.vdds[iv], corner.temps[it], corner.process, grid.relatedPinTransition[ir], 0.0,
                        0.0, ""};
        w.status = statusName(int(std::lround(widths.column("status__min_pulse_width")[q])));
        // A pulse must also reach the rail: never shorter than one full ramp
        // of the enable (the kit's values at 0.5 and 1.5 ns follow the same rule).
        if (w.status == "ok")
          w.value = std::max(widths.column("min_pulse_width")[q], thresholds.fullRamp(grid.relatedPinTransition[ir]));
        rows.push_back(w);
      }
  return rows;
}


}  // namespace js
