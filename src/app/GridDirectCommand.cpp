// joulescale grid-direct: the V/T grid validated like a corner.  Direct
// one-point decks (no loop) at (VDD, T) pairs drawn with a fixed seed from the
// whole grid -- every VDD of the loop and every temperature represented, not
// only the first of each -- at off-grid (slew, load) points, against OpenSTA on
// that point's Liberty (DirectAgreement, one split point at a time).  The two
// worst errors are gates over what is checked: a cell or arc that
// reports/unmet.md leaves out is not sampled.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <random>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/LeftOut.h"
#include "corner/VtGrid.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/DirectAgreement.h"
#include "verify/DirectSummary.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale grid-direct --grid FILE.grid --libs DIR --cells a,b,... [--points N] [--seed N]\n"
    "                              [--cache DIR] [--jobs N] [--report FILE.md] [--left-out FILE]\n"
    "\n"
    "Draws (VDD, T) pairs from the grid with a fixed seed so that every VDD and\n"
    "every temperature is represented (as many pairs as the grid has VDDs, or\n"
    "temperatures if more), and at each compares OpenSTA on DIR/<tag>.lib with\n"
    "direct one-point ngspice runs at N off-grid (slew, load) points per arc and\n"
    "input edge and four fixed ones in the table's corner cells.  Exit 3 when a gate\n"
    "misses (a point past max(5 %, 2 ps)), a point failed, a\n"
    "drawn point has no Liberty or nothing was checked.  --left-out: the list of what\n"
    "is left out of the Liberty (default: reports/unmet.md of the source tree); a cell\n"
    "or arc on it is not checked, the report names it.\n";

constexpr std::uint32_t kPairSeed = 20261216u;

int runGridDirect(int argc, char** argv) {
  std::string gridPath, libs, cache = "cache", report, leftOutPath = LeftOutList::defaultPath();
  std::vector<std::string> cells;
  int points = 2;
  unsigned jobs = 2;
  std::uint32_t seed = kPairSeed;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--grid")) gridPath = cl.value();
    else if (cl.is("--libs")) libs = cl.value();
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--report")) report = cl.value();
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else if (cl.is("--points")) points = std::atoi(cl.value().c_str());
    else if (cl.is("--jobs")) jobs = unsigned(std::atoi(cl.value().c_str()));
    else if (cl.is("--seed")) seed = std::uint32_t(std::strtoul(cl.value().c_str(), nullptr, 10));
    else if (cl.is("--cells")) {
      for (const auto& c : split(cl.value(), ','))
        if (!trim(c).empty()) cells.push_back(fullCellName(trim(c)));
    } else cl.unknown();
  }
  if (gridPath.empty() || libs.empty() || cells.empty()) cl.fail(2450, "--grid, --libs and --cells are required");
  if (points < 1 || points > 1000 || jobs < 1 || jobs > 64) cl.fail(2451, "--points takes 1..1000 and --jobs 1..64");
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);
  VtGrid grid = VtGridReader::read(gridPath);

  // The pairs: both lists shuffled, paired in turn; the shorter one cycles.
  std::vector<double> vdds = grid.vdds(), temps = grid.temps();
  std::mt19937 rng(seed);
  std::shuffle(vdds.begin(), vdds.end(), rng);
  std::shuffle(temps.begin(), temps.end(), rng);
  size_t n = std::max(vdds.size(), temps.size());
  std::vector<Corner> drawn;
  for (size_t i = 0; i < n; ++i) {
    Corner c = grid.bandOf(vdds[i % vdds.size()]);
    for (const Corner& p : grid.points())
      if (std::fabs(p.vdds[0] - vdds[i % vdds.size()]) < 1e-9 && std::fabs(p.temps[0] - temps[i % temps.size()]) < 1e-9)
        c = p;
    drawn.push_back(c);
  }
  std::sort(drawn.begin(), drawn.end(), [](const Corner& a, const Corner& b) { return a.vdds[0] < b.vdds[0]; });

  DirectAgreement::Options opt;
  opt.jobs = jobs;
  DirectAgreement check(FlowPaths::fromEnvironment(cache), opt);
  std::vector<CellAgreement> results;
  std::string missing, leftOutLines;
  size_t failures = 0;
  for (const Corner& p : drawn) {
    std::string lib = libs + "/" + p.pvt().tag() + ".lib";
    std::vector<std::string> toCheck;
    for (const auto& cell : cells) {
      if (const LeftOutItem* item = leftOut.cell(p, cell))
        leftOutLines += item->reportLine("not checked at " + p.pvt().tag() + ", " +
                                                              shortCellName(cell) + " is left out");
      else
        toCheck.push_back(cell);
    }
    if (toCheck.empty()) continue;
    if (!fileExists(lib)) {
      missing += "- " + p.pvt().tag() + ": no Liberty (a cell failed or did not switch at this point)\n";
      std::fprintf(stderr, "JS-2452 %s: drawn point %s has no Liberty\n", lib.c_str(), p.pvt().tag().c_str());
      ++failures;
      continue;
    }
    for (const auto& cell : toCheck) {
      std::vector<LeftOutItem> arcsOut;
      std::vector<DirectPoint> sample = DirectSummary::withoutLeftOut(
          check.samplePoints(cell, p, points, DirectPointGenerator::kSeed), p, cell, leftOut, arcsOut);
      for (const auto& item : arcsOut)
        leftOutLines += item.reportLine("not checked at " + p.pvt().tag() + ", the arc is left out");
      if (sample.empty()) continue;
      CellAgreement c = check.compareCell(lib, cell, p, sample);
      c.corner = p.pvt().tag() + (p.extrapolated() ? " EXTRAPOLATED" : "");
      for (const auto& a : c.arcs) {
        std::printf("[%s] %s %-12s %zu judged, %zu past the bound; worst delay %+.2f %% %+.2f ps, transition "
                    "%+.2f %% %+.2f ps%s\n", c.corner.c_str(), cell.c_str(), a.arc.c_str(), a.judged, a.pastBound,
                    a.worstDelayError * 100, a.worstDelayAbsError * 1e12, a.worstTransitionError * 100,
                    a.worstTransitionAbsError * 1e12, a.pass ? "" : "  FAIL");
        if (!a.pass) ++failures;
      }
      results.push_back(c);
    }
  }
  const DirectGates gates = DirectSummary::gates(results, {}, "grid-direct", false, opt.bound);
  for (const auto& m : gates.misses) std::fprintf(stderr, "JS-3642 gate missed: %s\n", m.c_str());
  const bool nothingChecked = gates.arcs == 0;
  if (nothingChecked) std::fprintf(stderr, "JS-3643 %s: no arc was checked\n", gridPath.c_str());
  if (!report.empty()) {
    std::string pairs;
    for (const auto& p : drawn) pairs += (pairs.empty() ? "" : ", ") + p.pvt().tag();
    std::string md = "# The V/T grid against direct runs\n\nWritten by `joulescale grid-direct --grid " + gridPath +
                     "` (`make grid-direct`); do not edit by hand.\n\n";
    md += "(VDD, T) pairs drawn from the whole grid with seed " + std::to_string(seed) +
          " (both lists shuffled, paired in turn: every VDD and every temperature appears): " + pairs +
          ". At each, " + std::to_string(points) +
          " off-grid (slew, load) points per arc and input edge drawn, and four fixed ones at the middle of the "
          "table's corner cells: OpenSTA on the point's Liberty against one ngspice process per point "
          "(`decks/direct_point.sp`, no loop). Every point is judged, delay and transition each against "
          "max(5 %, 2 ps) of the direct value; an arc passes when none is past it. The gates "
          "are the worst |error| over the arcs checked; a cell or arc that reports/unmet.md leaves out is not "
          "sampled and is named below.\n\n";
    md += gates.markdown() + "\n";
    if (!leftOutLines.empty()) md += "Left out (reports/unmet.md), not checked:\n\n" + leftOutLines + "\n";
    if (!missing.empty()) md += "Drawn points without a Liberty:\n\n" + missing + "\n";
    md += DirectAgreement::markdownCells(results);
    makeParentDirs(report);
    writeFileAtomic(report, md);
    std::printf("report -> %s\n", report.c_str());
  }
  return failures == 0 && gates.met() && !nothingChecked ? 0 : 3;
}

const CommandRegistration registration{
    {"grid-direct", "a V/T grid against direct one-point runs at seeded (VDD, T) pairs", kHelp, runGridDirect}};

}  // namespace

}  // namespace js
