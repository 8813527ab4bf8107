// LibertyWriter's part for index points chosen per cell from measured
// interpolation error (issue 11; corner/IndexAxes.h, `joulescale choose-grid`).
#include <cmath>

#include "corner/IndexAxes.h"
#include "liberty/LibertyWriter.h"
#include "util/ErrorBound.h"
#include "util/FileUtil.h"

namespace js {

namespace {

std::string safe(std::string s) {   // a comment must not end early
  for (size_t p; (p = s.find("*/")) != std::string::npos;) s.replace(p, 2, "* /");
  return s;
}

bool sameAxis(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (std::fabs(a[i] - b[i]) > 1e-9 * std::fabs(b[i])) return false;
  return true;
}

std::string pct(double e) { return formatDouble(std::fabs(e) * 100, 3) + " %"; }

std::string fileName(const std::string& path) {
  size_t slash = path.find_last_of('/');
  return slash == std::string::npos ? path : path.substr(slash + 1);
}

}  // namespace

void LibertyWriter::addChosenTemplates() {
  if (corner_.axesFile.empty()) return;
  IndexAxes axes = IndexAxes::read(corner_.axesFile);
  for (const auto& kv : axes.cells) {
    TableTemplate t{"", "input_net_transition", "total_output_net_capacitance", kv.second.slews.size(),
                    kv.second.loads.size(), true};
    t.name = "del_1_" + std::to_string(t.size1) + "_" + std::to_string(t.size2);
    bool taken = false;
    for (const auto& other : templates_) taken |= other.name == t.name;
    if (!taken) templates_.push_back(t);
    power_.addChosenShape(t.size1, t.size2);
  }
}

void LibertyWriter::writeChosenGridBanner() {
  if (corner_.axesFile.empty()) return;
  line(" * Index points per cell from an axes file (" + safe(fileName(corner_.axesFile)) +
       ", joulescale choose-grid): chosen from\n * measured interpolation error, or the kit's points with one between each pair kept\n"
       " * as they are; each cell's comment says which and gives the held-back bilinear error;\n"
       " * del_1_<n>_<m> templates are ours, named like the kit's.");
}

bool LibertyWriter::writeChosenGridComment(const CellEntry& c) {
  if (corner_.axesFile.empty()) return false;
  IndexAxes axes = IndexAxes::read(corner_.axesFile);
  const CellAxes* a = axes.cell(c.model.name);
  if (!a) return false;
  const CellTables& t = c.tables;
  const bool far = IndexAxes::farFromKit(corner_);
  std::string unit = kit_.headerValue("time_unit");
  if (!unit.empty() && unit[0] == '1') unit.erase(0, 1);
  // At a kit corner the 13-point grid (the kit's points, one between each
  // pair) may be the axes as they are: `choose-grid --all-candidates`, or a
  // choice that ended there.
  // (A cell with no arc has no kit grid to compare with.)
  const CharGrid start =
      far || c.model.arcs.empty() ? CharGrid{} : IndexAxes::candidates(corner_, kit_.cellGrid(c.model), 0, 0);
  const bool kept = !start.slews.empty() && sameAxis(a->slews, start.slews) && sameAxis(a->loads, start.loads);
  if (kept) {
    line("/* Index points (" + safe(fileName(corner_.axesFile)) + "): the kit " + corner_.kitCorner +
         " grid's points with one between each pair, kept as they are;");
  } else {
    line("/* Index points chosen from measured interpolation error (" + safe(fileName(corner_.axesFile)) + "):");
  }
  if (a->denseSlews && !kept)
    line("   index_1 (input_net_transition) " + std::to_string(a->slews.size()) + " of " +
         std::to_string(a->candidateSlews) + " candidates, index_2 (total_output_net_capacitance) " +
         std::to_string(a->loads.size()) + " of " + std::to_string(a->candidateLoads) + ";");
  if (far) {
    line("   corner far from every kit point: the slew axis spans " + time(axes.spanSlewMin) + " .. " +
         time(axes.spanSlewMax) + " " + unit + ",");
    line("   0.9 x the fastest .. the slowest output transition (both edges) the lab cells produce here;");
    line("   the load axis is the kit " + corner_.kitCorner + " load axis (the cell's fan-out range);");
  } else if (!kept) {
    line("   the kit " + corner_.kitCorner + " grid's points are kept;");
  }
  if (a->denseSlews == 0) {
    line("   NOT chosen from a measured dense grid (not run here): the 13-point starting grid; its");
    line("   interpolation error is not measured.");
  } else {
    line("   measured on a " + std::to_string(a->denseSlews) + "x" + std::to_string(a->denseLoads) +
         " grid, bilinear interpolation (as OpenSTA) at the held-back points is within " +
         pct(a->worstDelayError) + " (delay > 10 ps)");
    line("   and " + pct(a->worstTransitionError) + " (transition)" + (kept ? "." : "; target " + pct(a->target) + "."));
    // The gate between index points (verify/HeldBackGate): per arc, every held-back point.
    std::string past;
    for (const auto& arc : a->heldBack)
      if (!arc.within(ErrorBound{})) past += (past.empty() ? "" : ", ") + arc.label();
    if (!a->judged()) {
      line("   Not judged between its index points (no held-back record per arc, or an interval with no");
      line("   held-back point): the gate max(5 %, 2 ps) has not run on this grid.");
    } else if (past.empty()) {
      line("   Against max(5 %, 2 ps), 2 ps governing below 40 ps: every arc within at every held-back point (the gate).");
    } else {
      line("   Past max(5 %, 2 ps) at a held-back point: " + past + " (reports/unmet.md leaves such an arc out).");
    }
  }
  if (!sameAxis(a->slews, t.slews) || !sameAxis(a->loads, t.loads)) {
    line("   The CSV was NOT measured on these axes (stale CSV): its grid is " + std::to_string(t.slews.size()) + "x" +
         std::to_string(t.loads.size()) + ".");
    notes_.push_back(c.model.name + ": the CSV grid is not the chosen axes of " + corner_.axesFile + " (stale CSV)");
  }
  double maxTr = t.maxOutputTransition();
  line(safe("   Largest output transition measured: " + time(maxTr) + " " + unit + ", slew axis ends at " +
            time(t.slews.empty() ? 0 : t.slews.back()) + " " + unit) +
       ". */");
  return true;
}

}  // namespace js
