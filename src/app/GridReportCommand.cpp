// joulescale grid-report: reports/grid-choice.md from the corners' axes files
// (one row per cell and corner: the grid chosen and the held-back bilinear
// interpolation error) and the gate between index points (verify/HeldBackGate).
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "app/Command.h"
#include "corner/Corner.h"
#include "cell/CellName.h"
#include "corner/IndexAxes.h"
#include "corner/LeftOut.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/HeldBackGate.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale grid-report --report FILE.md [--cells a,b,...] [--left-out FILE.md] CORNER_FILE...\n"
    "\n"
    "One row per cell and corner whose corner file names an axes file (`axes = FILE`,\n"
    "written by `joulescale choose-grid`): the grid chosen, the measured grid it was chosen\n"
    "on, and the held-back bilinear interpolation error.  The accuracy gate between index\n"
    "points: every cell of --cells (default: the 7 lab cells) at every corner given is judged\n"
    "at its held-back points against max(5 %, 2 ps) per arc, or is not judged (no dense grid,\n"
    "or an interval with no held-back point), which fails unless --left-out (default\n"
    "reports/unmet.md) leaves it out.  Exit 0 with the report written, whatever the gate says\n"
    "(the report's Gate lines carry the verdict; UnmetList judges them).\n";

std::string pct(double e) {
  char b[32];
  std::snprintf(b, sizeof b, "%+.2f %%", e * 100);
  return b;
}

std::string sci(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3g", v);
  return b;
}

// The gate's worst of a cell's arcs on one quantity, both terms: "+5.68 % (rise_transition SLEEP->X at ...)".
std::string gateWorst(const CellAxes& x, bool delay) {
  std::string out;
  double worst = -1;
  for (const auto& a : x.heldBack)
    for (int k = delay ? 0 : 2; k < (delay ? 2 : 4); ++k) {
      const HeldBackTerm& t = a.terms[k];
      if (!t.points) continue;
      const ErrorBound b;
      const double ratio = std::fabs(t.worst) / (HeldBackArc::relativeTerm(k) ? b.relative : b.absolute);
      if (ratio <= worst) continue;
      worst = ratio;
      out = (HeldBackArc::relativeTerm(k) ? pct(t.worst) : formatNumber("%+.2f ps", 1e12 * t.worst)) + " (" +
            a.label() + ", " + t.at + ")";
    }
  return out.empty() ? "-" : out;
}

int runGridReport(int argc, char** argv) {
  std::string report, leftOutPath = LeftOutList::defaultPath();
  std::vector<std::string> corners, cells;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--report")) report = cl.value();
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else if (cl.is("--cells")) {
      for (const auto& c : split(cl.value(), ','))
        if (!trim(c).empty()) cells.push_back(fullCellName(trim(c)));
    } else if (!cl.arg().empty() && cl.arg()[0] != '-') corners.push_back(cl.arg());
    else cl.unknown();
  }
  if (report.empty() || corners.empty()) cl.fail(49, "--report and at least one corner file are required");
  if (cells.empty())
    cells = labCellNames();
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);
  std::string rows, without;
  // Keep every corner's axes alive while the entries point into them.
  std::vector<IndexAxes> axesOf;
  std::vector<Corner> cornerOf;
  axesOf.reserve(corners.size());
  for (const auto& f : corners) {
    cornerOf.push_back(CornerReader::read(f));
    const Corner& c = cornerOf.back();
    axesOf.push_back(c.axesFile.empty() ? IndexAxes{} : IndexAxes::read(c.axesFile));
    if (c.axesFile.empty()) {
      without += (without.empty() ? "" : ", ") + c.name;
      continue;
    }
    for (const auto& kv : axesOf.back().cells) {
      const CellAxes& x = kv.second;
      const std::string grid = std::to_string(x.slews.size()) + "×" + std::to_string(x.loads.size());
      const std::string span = " | " + sci(x.slews.front()) + " .. " + sci(x.slews.back()) + " | " +
                               sci(x.loads.front()) + " .. " + sci(x.loads.back()) + " | ";
      if (x.denseSlews == 0) {
        rows += "| " + c.name + c.rangeNote() + " | " + kv.first + " | " + grid + " starting grid, not chosen" + span +
                "not measured | - | - | - | not judged: no dense grid was run |\n";
        continue;
      }
      rows += "| " + c.name + c.rangeNote() + " | " + kv.first + " | " + grid + span +
              std::to_string(x.denseSlews) + "×" + std::to_string(x.denseLoads) + " | " + pct(x.worstDelayError) +
              " / " + pct(x.worstTransitionError) + " | " + gateWorst(x, true) + " | " + gateWorst(x, false) + " | " +
              (x.judged() ? "every interval holds a held-back point"
                          : std::to_string(x.unjudgedSlewIntervals) + " slew, " +
                                std::to_string(x.unjudgedLoadIntervals) + " load intervals not judged") +
              " |\n";
    }
  }
  std::vector<HeldBackEntry> entries;
  for (size_t i = 0; i < cornerOf.size(); ++i)
    for (const auto& cell : cells) entries.push_back(HeldBackEntry{cornerOf[i], cell, axesOf[i].cell(cell)});
  const HeldBackVerdict verdict = HeldBackGate::judge(entries, leftOut);
  std::string md =
      "# Index grids chosen from measured interpolation error\n\n"
      "Written by `joulescale grid-report` (`make grid-report`) from the corner files, their axes files and "
      "reports/unmet.md; do not edit by hand. Each cell was measured "
      "on a dense grid — at a kit corner the kit's 7 points with three between each pair (25), far from every "
      "kit point 25 geometric slews over the measured span of the lab cells' output transitions (0.9 × the "
      "fastest to the slowest, both edges) and the kit's loads with three between each pair — and "
      "`joulescale choose-grid` (`make choose-grid CORNER=name`) added dense points one at a time to the kit's "
      "points (far from the kit: to the axis ends), at most 13 per axis and never two neighbouring dense "
      "points, until OpenSTA's bilinear interpolation at every held-back dense point (delays above 10 ps, "
      "transitions everywhere) is within the design target (2 % of the value); `--all-candidates` keeps the "
      "13-point grid (the kit's points with one between each pair) as it is and only measures it. The corner "
      "file names the result (`axes = FILE`); `characterise` then measures the cell on it, and the Liberty "
      "comment states it.\n\n"
      "## The gate between index points\n\n"
      "Every held-back point is judged against max(5 %, 2 ps) of its measured value (the requirements' bound; "
      "relative at or above 40 ps, absolute below), per arc, for every cell of " +
      std::to_string(cells.size()) + " at every corner file given (" + std::to_string(cornerOf.size()) +
      "). No two chosen points are neighbours on the dense axes, so every interval of a written axis, and every "
      "cell of a written table, holds at least one held-back point; the error between held-back points is not "
      "measured. A cell with no dense grid at a corner is not judged and fails the gate unless "
      "reports/unmet.md leaves it out there; an arc past the bound is left out and listed with its error.\n\n" +
      verdict.markdown();
  if (!verdict.misses.empty()) {
    md += "\nNot met:\n\n";
    for (const auto& m : verdict.misses) md += "- " + m + "\n";
  }
  md += "\n## Grids\n\n"
        "| corner | cell | grid chosen | slews (s) | loads (F) | measured on | design target: worst held-back delay / "
        "transition (delays above 10 ps) | gate: worst delay | gate: worst transition | intervals |\n"
        "|---|---|---|---|---|---|---:|---|---|---|\n" +
        rows;
  if (!without.empty())
    md += "\nCorners without an axes file (no dense grid measured; kit grid, scaled or refined as the corner file "
          "says): " + without + ".\n";
  writeFileAtomic(report, md);
  std::printf("%zu cell x corner entries judged or listed, %zu not met -> %s\n", entries.size(),
              verdict.misses.size(), report.c_str());
  return 0;
}

const CommandRegistration registration{
    {"grid-report", "report of the index grids chosen per cell and corner", kHelp, runGridReport}};

}  // namespace

}  // namespace js
