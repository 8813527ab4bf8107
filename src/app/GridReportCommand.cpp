// joulescale grid-report: reports/grid-choice.md from the corners' axes files
// (one row per cell and corner: the grid chosen and the worst held-back
// bilinear interpolation error).
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "app/Command.h"
#include "corner/Corner.h"
#include "corner/IndexAxes.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale grid-report --report FILE.md CORNER_FILE...\n"
    "\n"
    "One row per cell and corner whose corner file names an axes file (`axes = FILE`,\n"
    "written by `joulescale choose-grid`): the grid chosen, the measured grid it was chosen\n"
    "on, and the worst held-back bilinear interpolation error.  Corners without one are listed.\n";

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

int runGridReport(int argc, char** argv) {
  std::string report;
  std::vector<std::string> corners;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--report")) report = cl.value();
    else if (!cl.arg().empty() && cl.arg()[0] != '-') corners.push_back(cl.arg());
    else cl.unknown();
  }
  if (report.empty() || corners.empty()) cl.fail(49, "--report and at least one corner file are required");
  std::string rows, without;
  double worst = 0, target = 0;
  size_t n = 0, unmeasured = 0;
  for (const auto& f : corners) {
    Corner c = CornerReader::read(f);
    if (c.axesFile.empty()) {
      without += (without.empty() ? "" : ", ") + c.name;
      continue;
    }
    IndexAxes a = IndexAxes::read(c.axesFile);
    for (const auto& kv : a.cells) {
      const CellAxes& x = kv.second;
      if (x.denseSlews == 0) {
        rows += "| " + c.name + c.rangeNote() + " | " + kv.first + " | " + std::to_string(x.slews.size()) + "×" +
                std::to_string(x.loads.size()) + " starting grid, not chosen | " + sci(x.slews.front()) + " .. " +
                sci(x.slews.back()) + " | " + sci(x.loads.front()) + " .. " + sci(x.loads.back()) +
                " | not measured | - | - | no dense grid was run |\n";
        ++unmeasured;
        continue;
      }
      ++n;
      worst = std::max(worst, std::max(std::fabs(x.worstDelayError), std::fabs(x.worstTransitionError)));
      target = std::max(target, x.target);
      rows += "| " + c.name + c.rangeNote() + " | " + kv.first + " | " + std::to_string(x.slews.size()) + "×" +
              std::to_string(x.loads.size()) + " (del_1_" + std::to_string(x.slews.size()) + "_" +
              std::to_string(x.loads.size()) + ") | " + sci(x.slews.front()) + " .. " + sci(x.slews.back()) +
              " | " + sci(x.loads.front()) + " .. " + sci(x.loads.back()) + " | " +
              std::to_string(x.denseSlews) + "×" + std::to_string(x.denseLoads) + " | " + pct(x.worstDelayError) +
              " | " + pct(x.worstTransitionError) + " | " + x.worstDelayAt + "; " + x.worstTransitionAt + " |\n";
    }
  }
  std::string md =
      "# Index grids chosen from measured interpolation error\n\n"
      "Written by `joulescale grid-report` (`make grid-report`); do not edit by hand. Each cell was measured "
      "on a dense grid — at a kit corner the kit's 7 points with three between each pair (25), far from every "
      "kit point 25 geometric slews over the measured span of the lab cells' output transitions (0.9 × the "
      "fastest to the slowest, both edges) and the kit's loads with three between each pair — and "
      "`joulescale choose-grid` (`make choose-grid CORNER=name`) added dense points one at a time to the kit's "
      "points (far from the kit: to the axis ends), at most 13 per axis, until OpenSTA's bilinear "
      "interpolation at every held-back dense point (delays above 10 ps, transitions everywhere) is within the "
      "target (2 % of the value, 40 % of the 5 % bar); `--all-candidates` keeps a 13-point grid as it is and "
      "only measures its held-back error. The corner file names the result (`axes = FILE`); "
      "`characterise` then measures the cell on it, and the Liberty comment states it.\n\n";
  if (n)
    md += ReportFigure{"grid-choice-worst-heldback-error", 100 * worst, "%", "<=", 100 * target}.line() + "\n";
  md += "| corner | cell | grid chosen | slews (s) | loads (F) | measured on | worst held-back delay error | "
        "worst held-back transition error | where (delay; transition) |\n|---|---|---|---|---|---|---:|---:|---|\n" +
        rows;
  if (unmeasured)
    md += "\n" + std::to_string(unmeasured) +
          " cell × corner rows use the 13-point starting grid without a measured dense grid: their "
          "interpolation error is known only from the direct runs (reports/direct-agreement.md).\n";
  if (!without.empty()) md += "\nCorners without chosen axes (kit grid, scaled or refined as the corner file says): " + without + ".\n";
  writeFileAtomic(report, md);
  std::printf("%zu cell x corner rows -> %s\n", n, report.c_str());
  return 0;
}

const CommandRegistration registration{
    {"grid-report", "report of the index grids chosen per cell and corner", kHelp, runGridReport}};

}  // namespace

}  // namespace js
