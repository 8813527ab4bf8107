#include "verify/VtModelReport.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "cell/CellName.h"
#include "device/DeviceStudy.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

namespace js {

namespace {

std::string pct(double v) { return formatNumber("%+.2f %%", 100 * v); }

std::string joinNums(const std::vector<double>& v, const char* f) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + formatNumber(f, x);
  return s;
}

std::string where(const VtCheckPoint& c) {
  return c.arc + " at " + formatNumber("%.3f V", c.vdd) + " " + formatNumber("%g C", c.temp) + ", slew " +
         formatNumber("%.4g s", c.slew) + ", load " + formatNumber("%.4g F", c.load);
}

// A figure of a left-out (cell, region): the Left out line when it is the gate
// the item's row names, else a plain line (measured, judges nothing).
// The worst errors of `design` over the points of one region.
VtWorst worstIn(const std::vector<VtCheckPoint>& points, const std::string& region, VtDesign design) {
  VtWorst w;
  for (const auto& c : points)
    if (c.region == region) w.add(c, size_t(design));
  return w;
}

const char* kDesignTableHead =
    "| cell | design | region | judged | worst delay | strict delay | worst transition | small (<= 10 ps) worst abs | "
    "judged against the ramp | stage alone (no fit point reaches) | tables alone (the chain does not switch) | "
    "no value |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";

std::string leftOutFigure(const ReportFigure& f, const LeftOutItem& item) {
  if (f.id == item.gate) return f.leftOutLine(item.text());
  return "- `" + f.id + "`: " + formatNumber("%.3g", f.value) + " " + f.unit + ", not judged: `" + item.text() +
         "` is left out (`" + item.gate + "`, reports/unmet.md)\n";
}


}  // namespace

void VtWorst::add(const VtCheckPoint& c, size_t design) {
  if (c.status != "ok") return;
  const VtDesignError& e = c.designs.at(design);
  if (!e.delay.ok) {
    ++missing;
    return;
  }
  if (!e.delay.corrected && design != size_t(VtDesign::Stage)) ++uncorrected;
  if (e.delay.interpolated) ++interpolated;
  if (std::fabs(e.transitionError) > std::fabs(transition)) {
    transition = e.transitionError;
    transitionAt = where(c);
  }
  if (c.small) {
    ++small;
    smallAbs = std::max(smallAbs, std::fabs(e.delay.value - c.direct.delay));
    return;
  }
  ++judged;
  if (c.rampJudged) ++rampJudged;
  if (std::fabs(e.delayError) > std::fabs(delay)) {
    delay = e.delayError;
    delayAt = where(c);
  }
  if (std::fabs(e.strictDelayError) > std::fabs(strictDelay)) strictDelay = e.strictDelayError;
}

std::string VtModelReport::figureName(const std::string& cell) {
  std::string s = cell.substr(cell.find("__") == std::string::npos ? 0 : cell.find("__") + 2);
  for (char& c : s)
    if (c == '_') c = '-';
  return s;
}

std::string VtModelReport::heldOutCsv(const std::vector<VtCheckPoint>& checks) {
  std::string s = "cell,arc,vdd,temp,slew,load,region,status,direct_delay,direct_transition,small,ramp_judged";
  for (VtDesign d : allDesigns()) {
    std::string n = designName(d);
    std::replace(n.begin(), n.end(), '+', '_');
    s += "," + n + "_delay," + n + "_transition," + n + "_delay_error," + n + "_strict_delay_error," + n +
         "_transition_error," + n + "_corrected";
  }
  s += "\n";
  for (const auto& c : checks) {
    s += c.cell + "," + c.arc + "," + formatDouble(c.vdd) + "," + formatDouble(c.temp) + "," + formatNumber("%.6g", c.slew) +
         "," + formatNumber("%.6g", c.load) + "," + c.region + "," + c.status + "," +
         (c.direct.ok() ? formatNumber("%.6g", c.direct.delay) + "," + formatNumber("%.6g", c.direct.transition) : ",") +
         "," + (c.small ? "1" : "0") + "," + (c.rampJudged ? "1" : "0");
    for (size_t d = 0; d < allDesigns().size(); ++d) {
      if (d < c.designs.size() && c.designs[d].delay.ok) {
        const auto& e = c.designs[d];
        s += "," + formatNumber("%.6g", e.delay.value) + "," + formatNumber("%.6g", e.transition.value) + "," +
             formatNumber("%.5f", e.delayError) + "," + formatNumber("%.5f", e.strictDelayError) + "," +
             formatNumber("%.5f", e.transitionError) + "," + (e.delay.corrected ? "1" : "0");
      } else {
        s += ",,,,,,";
      }
    }
    s += "\n";
  }
  return s;
}

std::optional<VtDesign> VtModelReport::chooseDesign(const std::vector<VtCheckPoint>& selection) {
  std::optional<VtDesign> chosen;
  std::pair<size_t, double> bestScore{~size_t(0), 0};
  for (VtDesign d : allDesigns()) {
    std::pair<size_t, double> score{0, 0};
    size_t seen = 0;
    for (const auto& region : vtRegions()) {
      const VtWorst w = worstIn(selection, region, d);
      seen += w.points();
      if (w.missing || w.worst() > kTolerance) ++score.first;
      score.second = std::max(score.second, w.worst());
    }
    if (!seen) continue;
    if (score < bestScore) bestScore = score, chosen = d;
  }
  return chosen;
}

std::string VtModelReport::write(const std::vector<VtCellRun>& runs, const std::string& command, const VtPlan& plan,
                                 const std::string& outDir, const std::vector<std::pair<double, double>>& points,
                                 int perArc, const LeftOutList& leftOut, bool& allPass) {
  for (const auto& r : runs)
    if (!r.model.design) throw FlowError(3586, r.model.cell, "no design chosen for the report (its selection points)");
  std::ostringstream o;
  o << "# Voltage-temperature model (issue 22)\n\n"
    << "Regenerate with `make vt-model` (runs `" << command << "`). The model and its equations by number: "
    << "`docs/vt-model.md`. Model files: `" << outDir << "/<cell>.vtm`; every selection point with every design's "
    << "values: `" << outDir << "/<cell>.selection.csv`; every held-out point: `" << outDir << "/<cell>.heldout.csv`.\n\n";
  o << "## The fit, the selection points and the held-out points\n\n"
    << "Plan `" << plan.sourcePath << "`: fit VDDs " << joinNums(plan.fitVdds, "%.2f") << " V at "
    << joinNums(plan.fitTemps, "%g") << " C, each where the cell switches (the probe), the kit's 7 x 7 index "
    << "scaled per point by the cell's own edge there. **Selection points**, never simulated in the fit's sessions, "
    << "choose each cell's design (below): " << joinNums(plan.selectVdds, "%.3f") << " V x "
    << joinNums(plan.selectTemps, "%g") << " C. **Held out** (the test set), never simulated in the fit's sessions "
    << "and choosing nothing (none of their VDDs or temperatures is a selection one): "
    << joinNums(plan.heldOutVdds, "%.3f") << " V x " << joinNums(plan.heldOutTemps, "%g") << " C; checked here: "
    << points.size() << " (VDD, T) points. At both, " << perArc << " off-grid (slew, load) points per input edge "
    << "of every arc (log-uniform on the scaled axes, fixed seed), each a direct run (`decks/direct_point.sp`: one "
    << "ngspice process, `.temp`, fixed supplies, no loop).\n\n";
  o << "Errors: transition (model - direct) / direct; delay (model - direct) / max(|direct|, "
    << formatNumber("%g", VtHeldOut::kRampShare) << " x input slew, but at most "
    << formatNumber("%g", VtHeldOut::kWiderBoundCap) << " x |direct|: a wider bound for a class is at most twice the "
    << "requirement's), with the strict (model - direct) / |direct| beside it. "
    << "A delay below a tenth of its own input ramp is set by where in the ramp the cell trips: judged to 5 % of "
    << "itself it would need the trip point V_M within 0.3 % of VDD (5 % x 0.1 x slew = dV_M / VDD x slew / 0.6), "
    << "3 mV at 1 V, while the kit's own mismatch moves V_M by sigma = 19-22 mV (`reports/monte-carlo.md`, "
    << "clkinvkapwr_2 at 25 C). A delay at or below 10 ps is listed apart with its absolute error. A point "
    << "whose direct run does not switch is counted and listed, never given a value.\n\n";
  o << "## Designs compared on the selection points\n\n"
    << "- **stage**: the simulated chain alone (the device law of \"β-ratio modulation for UDVS\", Eq. 1 "
       "and Eq. 9; fitted numbers only).\n"
    << "- **stage+correction**: the chain plus the residual spline per arc, table and index entry over (ln VDD, -1/T).\n"
    << "- **stage+correction+blend**: the same, except between two slew entries where the residual moves across the "
       "interval as much as the corrected value does (the chain's shape there is not the cell's): there the corrected "
       "table at the query's (VDD, T) is interpolated over the index instead, in proportion (transitions; M3b of "
       "docs/vt-model.md).\n"
    << "- **interpolation**: the same splines over the measured values, no physics (a delay as a share of its "
       "own transition).\n\nEach cell keeps the design with the fewest VDD regions over 5 % on its own selection "
       "points, then the smallest worst error (`VtModelReport::chooseDesign`); the choice is written into its model "
       "file, and the Liberty from the model and the inversion use it. Variants tried before these, with what they "
       "measured: `docs/vt-model.md`, \"Tried and dropped\".\n\n";
  o << kDesignTableHead;
  auto designRow = [&](const std::string& cell, VtDesign d, bool kept, const std::string& region, const VtWorst& w) {
    o << "| " << cell << " | " << designName(d) << (kept ? " (kept)" : "") << " | " << region << " | " << w.judged
      << " | " << pct(w.delay) << " | " << pct(w.strictDelay) << " | " << pct(w.transition) << " | "
      << (w.small ? formatNumber("%.2f ps", w.smallAbs * 1e12) + " (" + std::to_string(w.small) + ")" : "-") << " | "
      << w.rampJudged << " | " << w.uncorrected << " | " << w.interpolated << " | " << w.missing << " |\n";
  };
  for (const auto& r : runs)
    for (VtDesign d : allDesigns())
      for (const auto& region : vtRegions()) {
        const VtWorst w = worstIn(r.selection, region, d);
        if (!w.points()) continue;
        designRow(r.model.cell, d, r.model.design == d, region, w);
      }
  o << "\nKept per cell:";
  for (const auto& r : runs)
    o << (&r == &runs.front() ? " " : "; ") << shortCellName(r.model.cell) << " **" << designName(r.model.design.value())
      << "**";
  o << ".\n\n## The kept design on the held-out points (the gates)\n\n" << kDesignTableHead;
  for (const auto& r : runs)
    for (const auto& region : vtRegions()) {
      const VtWorst w = worstIn(r.checks, region, r.model.design.value());
      if (!w.points()) continue;
      designRow(r.model.cell, r.model.design.value(), true, region, w);
    }
  o << "\n";

  std::string figures, detail;
  allPass = true;
  {
    // The proof is for all 7 lab cells: how many this run covered, each with a judged held-out point.
    size_t covered = 0;
    std::string missing;
    for (const auto& lab : DeviceStudy::labCells()) {
      bool in = false;
      for (const auto& r : runs)
        for (const auto& c : r.checks) in = in || (r.model.cell == lab && c.status == "ok");
      if (in) ++covered;
      else missing += (missing.empty() ? "" : ", ") + lab.substr(lab.find("__") + 2);
    }
    ReportFigure fig{"vt-model-lab-cells", double(covered), "cells", ">=", double(DeviceStudy::labCells().size())};
    figures += fig.line();
    if (!missing.empty()) detail += "Lab cells without a model in this run: " + missing + ".\n\n";
  }
  for (const auto& r : runs) {
    const VtCellModel& m = r.model;
    std::map<std::string, VtWorst> byRegion;
    size_t noSwitch = 0, failed = 0;
    std::string failures, notJudged;
    auto isDead = [](const VtCheckPoint& c) { return c.status == "no_switch" || c.status == "not_settled"; };
    // A selection run that failed leaves the choice made on less than the plan: a failure like a held-out one.
    for (const auto* set : {&r.selection, &r.checks})
      for (const auto& c : *set)
        if (c.status != "ok" && !isDead(c)) {
          ++failed;
          failures += "- " + std::string(set == &r.selection ? "selection, " : "held out, ") + where(c) + ": " +
                      c.status + " (" + c.direct.detail + ")\n";
        }
    for (const auto& c : r.checks) {
      if (isDead(c)) {
        ++noSwitch;
        notJudged += "- " + where(c) + ": " + c.status + " (" + c.direct.detail + ")\n";
      }
      byRegion[c.region].add(c, size_t(m.design.value()));
    }
    // A direct run that failed is a check that did not run: the command fails.
    if (failed) allPass = false;
    for (const auto& region : vtRegions()) {
      const std::string id = "vt-heldout-" + figureName(m.cell) + "-" + region;
      if (!byRegion.count(region) || !byRegion[region].points()) {
        if (const LeftOutItem* item = leftOut.vtModelRegion(m.cell, region)) {
          figures += "- `" + id + "`: not run in this run (no held-out point judged there), `" + item->text() +
                     "` is left out (reports/unmet.md)\n";
          continue;
        }
        // A region the model is written for (a fit VDD in it) with no judged
        // held-out point is a gate that did not run: it fails.
        if (std::any_of(m.fitVdds.begin(), m.fitVdds.end(), [&](double v) { return vtRegion(v) == region; })) {
          figures += ReportFigure{id + "-judged", 0, "points", ">=", 1, true}.line();
          allPass = false;
        }
        continue;
      }
      const VtWorst& w = byRegion[region];
      ReportFigure fig{id, 100 * w.worst(), "%", "<=", 100 * kTolerance, true};
      // A switching point the model gives no value for is a miss of its own, counted (not a number in the figure above).
      ReportFigure none{id + "-no-value", double(w.missing), "points", "<=", 0, true};
      if (const LeftOutItem* item = leftOut.vtModelRegion(m.cell, region)) {
        figures += leftOutFigure(fig, *item);
        if (w.missing) figures += leftOutFigure(none, *item);
        continue;
      }
      figures += fig.line();
      if (!fig.met()) allPass = false;
      if (w.missing) {
        figures += none.line();
        allPass = false;
      }
    }
    detail += "## " + m.cell + "\n\n";
    detail += "Selection: " + std::to_string(r.selection.size()) + " direct runs (" +
              formatNumber("%.0f s", r.selectSeconds) + "), kept **" + designName(m.design.value()) + "**. ";
    detail += "Held out: " + std::to_string(r.checks.size()) + " direct runs (" + formatNumber("%.0f s", r.checkSeconds) +
              "); " + std::to_string(noSwitch) + " did not switch or did not settle to a rail (the cell does not work "
              "there: no value, not judged), " + std::to_string(failed) + " failed (selection and held out).\n\n";
    if (!notJudged.empty()) detail += "Not judged:\n\n" + notJudged + "\n";
    for (const auto& region : vtRegions())
      if (byRegion.count(region) && byRegion[region].judged)
        detail += "- " + region + ": worst delay " + pct(byRegion[region].delay) + " at " +
                  byRegion[region].delayAt + "; worst transition " + pct(byRegion[region].transition) + " at " +
                  byRegion[region].transitionAt + "\n";
    if (!failures.empty()) detail += "\nDirect runs that failed:\n\n" + failures;
    detail += "\nDevice laws (M1 of docs/vt-model.md): from the device sweeps (ln I rms " +
              formatNumber("%.3f", m.nmosSweepFit.rms) + " n, " + formatNumber("%.3f", m.pmosSweepFit.rms) +
              " p), then fitted to the cell's tables:\n\n| device | source |";
    for (int k = 0; k < DeviceLaw::kParameters; ++k) detail += std::string(" ") + DeviceLaw::name(k) + " |";
    detail += " S(25 C) mV/dec |\n|---|---|";
    for (int k = 0; k <= DeviceLaw::kParameters; ++k) detail += "---|";
    detail += "\n";
    auto lawRow = [&](const char* dev, const char* src, const DeviceLaw& d) {
      detail += std::string("| ") + dev + " | " + src + " |";
      for (double v : d.get()) detail += " " + formatNumber("%.4g", v) + " |";
      detail += " " + formatNumber("%.1f", d.subthresholdSlope(25) * 1e3) + " |\n";
    };
    lawRow("nfet_01v8", "sweeps", m.nmosSweep);
    lawRow("nfet_01v8", "cell tables", m.nmos);
    lawRow("pfet_01v8_hvt", "sweeps", m.pmosSweep);
    lawRow("pfet_01v8_hvt", "cell tables", m.pmos);
    detail += "\nChains (one per arc and output edge; stages from the netlist's channel-connected groups; widths "
              "effective, um; capacitances fF; earlier stages from the one before the last, each wn / wp / dV_T (mV) / "
              "C (held)):\n\n"
              "| chain | stages | wn | wp | C_out | C_miller | dV_T (mV) | earlier stages |\n"
              "|---|---|---|---|---|---|---|---|\n";
    for (const auto& c : m.chains) {
      int last = c.stages - 1;
      std::string earlier;
      for (int k = last - 1; k >= 0; --k)
        earlier += (earlier.empty() ? "" : "; ") + formatNumber("%.3g", c.wn[k] * 1e6) + " / " +
                   formatNumber("%.3g", c.wp[k] * 1e6) + " / " + formatNumber("%.1f", c.dvt[k] * 1e3) + " / " +
                   formatNumber("%.3g", c.cap[k] * 1e15);
      detail += "| " + c.label + " | " + std::to_string(c.stages) + " | " + formatNumber("%.3g", c.wn[last] * 1e6) + " | " +
                formatNumber("%.3g", c.wp[last] * 1e6) + " | " + formatNumber("%.3g", c.cap[last] * 1e15) + " | " +
                formatNumber("%.3g", c.miller * 1e15) + " | " + formatNumber("%.1f", c.dvt[last] * 1e3) + " | " +
                (earlier.empty() ? std::string("-") : earlier) + " |\n";
    }
    size_t excluded = 0, complete = 0, total = 0;
    for (const auto& t : m.tables) {
      excluded += t.excluded.size();
      for (const auto& v : t.measured) {
        ++total;
        if (!v.empty()) ++complete;
      }
    }
    detail += "\nStage fit: " + std::to_string(m.stageFit.points) + " residuals (delay / transition, the sampled index "
              "entries), rms " + formatNumber("%.3f", m.stageFit.rms) + ", worst " + formatNumber("%.3f", m.stageFit.worst) +
              ", " + std::to_string(m.stageFit.iterations) + " iterations; " + std::to_string(m.parameterCount()) +
              " fitted numbers. Tables complete at " + std::to_string(complete) + " of " + std::to_string(total) +
              " (table, fit point) pairs; " + std::to_string(excluded) + " entries did not switch (listed in the model "
              "file, never given a value). Fit " + formatNumber("%.0f s", r.fitSeconds) + ".\n\n";
  }
  size_t inversionCells = 0;
  for (const auto& r : runs)
    if (!r.inversion.empty()) ++inversionCells;
  const bool anyInversion = inversionCells > 0;
  // Item 4 of the proof: the inversion of every arc of the 7 lab cells from the kept design.
  ReportFigure inversionFig{"vt-inversion-lab-cells", double(inversionCells), "cells", ">=",
                            double(DeviceStudy::labCells().size())};
  figures += inversionFig.line();
  if (!anyInversion)
    detail += "Inversion voltages: not computed in this run (`--no-inversion`).\n\n";
  if (anyInversion) {
    detail += "## Inversion voltages (each cell's kept design against direct bisection)\n\n"
              "Per arc edge, table, reference slew and temperature pair: the VDDs where the two temperatures give the "
              "same value. Model: a 5 mV scan over the VDDs where both temperatures switch, each sign change bisected. "
              "Direct: one-point runs at " + joinNums(VtHeldOut::directScan(), "%.2f") + " V (no crossing below: every "
              "lab cell is orders of magnitude faster hot than cold there), each sign change bisected with new runs "
              "until the bracket is below a quarter of " + formatNumber("%.0f mV", 1e3 * kInversionStep) +
              ", then linear. Reference: the kit's middle (slew, load), and a self-consistent slew (the model's own "
              "output transition of that edge at the middle load and that (VDD, T), the same slew for both methods). "
              "A row passes when both find the same number of crossings, each within one " +
              formatNumber("%.0f mV", 1e3 * kInversionStep) + " step. A row with a crossing (the model's or the "
              "direct one) in a VDD region where the cell's model is left out (reports/unmet.md) gives no model "
              "voltage and is not judged; the direct crossings are shown.\n\n"
              "| cell | arc | table | reference | T pair | model (V) | direct (V) | difference (steps) | result |\n"
              "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& r : runs) {
      int disagree = 0;
      std::map<const LeftOutItem*, int> leftOutRows, leftOutDisagree;
      for (const auto& row : r.inversion) {
        auto text = [&](const std::vector<double>& v) {
          return v.empty() ? "none in range (" + formatNumber("%.2f", row.vddMin) + "-" + formatNumber("%.2f V", row.vddMax) + ")"
                           : joinNums(v, "%.3f");
        };
        const LeftOutItem* item = nullptr;
        for (const auto* side : {&row.model, &row.direct})
          for (double v : *side)
            if (!item) item = leftOut.vtModel(r.model.cell, v);
        std::string diff;
        for (double d : row.differenceSteps) diff += (diff.empty() ? "" : ", ") + formatNumber("%.2f", d);
        std::string modelText = text(row.model), result = row.pass ? row.verdict : "**" + row.verdict + "**";
        if (item) {
          ++leftOutRows[item];
          if (!row.pass) ++leftOutDisagree[item];
          modelText = "left out (`" + item->text() + "`)";
          diff = "";
          result = "not judged (left out)";
        } else if (!row.pass) {
          ++disagree;
        }
        detail += "| " + row.cell + " | " + row.arc + " | " + row.table + " | " + row.reference + " | " +
                  formatNumber("%g", row.cold) + "/" + formatNumber("%g C", row.hot) + " | " + modelText + " | " +
                  text(row.direct) + " | " + (diff.empty() ? "-" : diff) + " | " + result + " |\n";
      }
      if (r.inversion.empty()) continue;
      ReportFigure fig{"vt-inversion-rows-disagreeing-" + figureName(r.model.cell), double(disagree), "rows", "<=", 0,
                       true};
      figures += fig.line();
      if (!fig.met()) allPass = false;
      for (const auto& [item, rows] : leftOutRows) {
        ReportFigure lo = fig;
        lo.value = leftOutDisagree[item];
        if (lo.id == item->gate) figures += lo.leftOutLine(item->text());
        else
          figures += "- `" + fig.id + "`: " + std::to_string(rows) + " rows with a crossing where `" + item->text() +
                     "` is left out, not judged (" + std::to_string(leftOutDisagree[item]) + " of them disagree)\n";
      }
    }
    detail += "\n";
  }
  o << "## Figures (kept design)\n\n" << figures << "\n" << detail;
  return o.str();
}

}  // namespace js
