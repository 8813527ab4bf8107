// joulescale inversion: the temperature-inversion voltage of every arc of the
// given cells over a V/T grid, from the grid's Liberty files and from direct
// one-point runs (verify/InversionSearch), and reports/inversion.md.
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/VtGrid.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/InversionSearch.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale inversion --grid FILE.grid --libs DIR --cells a,b,... --out DIR\n"
    "                            [--report FILE.md] [--cache DIR] [--jobs N] [--pairs C/H,...]\n"
    "\n"
    "For every arc, table (cell_*, *_transition) and temperature pair (default\n"
    "-40/25, 25/125, -40/125; those of the grid), the VDD where the two\n"
    "temperatures give the same value at the reference point (the middle of the\n"
    "kit's index grid): from the grid's Liberty files (DIR/<tag>.lib, OpenSTA,\n"
    "linear between grid VDDs) and from direct one-point runs bisected to a\n"
    "quarter of the grid step.  Writes OUT/<cell>.inversion.csv (both methods'\n"
    "crossings, or none_in_range) and OUT/<cell>.samples.csv (the values at every\n"
    "grid VDD).  Exit 3 when the methods disagree for a row.\n";

int runInversion(int argc, char** argv) {
  std::string gridPath, libs, out, report, cache = "cache";
  std::vector<std::string> cells;
  InversionSearch::Options opt;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--grid")) gridPath = cl.value();
    else if (cl.is("--libs")) libs = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--report")) report = cl.value();
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--jobs")) {
      int j = std::atoi(cl.value().c_str());
      if (j < 1 || j > 64) cl.fail(2430, "--jobs takes 1..64");
      opt.jobs = unsigned(j);
    } else if (cl.is("--cells")) {
      for (const auto& c : split(cl.value(), ','))
        if (!trim(c).empty()) cells.push_back(fullCellName(trim(c)));
    } else if (cl.is("--pairs")) {
      opt.pairs.clear();
      for (const auto& p : split(cl.value(), ',')) {
        std::vector<std::string> t = split(p, '/');
        char* e1 = nullptr;
        char* e2 = nullptr;
        double c = t.size() == 2 ? std::strtod(t[0].c_str(), &e1) : 0, h = t.size() == 2 ? std::strtod(t[1].c_str(), &e2) : 0;
        if (t.size() != 2 || !e1 || *e1 || !e2 || *e2 || t[0].empty() || t[1].empty())
          cl.fail(2431, "--pairs takes COLD/HOT temperature pairs in C, e.g. -40/25,25/125; not '" + p + "'");
        opt.pairs.push_back({c, h});
      }
    } else cl.unknown();
  }
  if (gridPath.empty() || libs.empty() || out.empty()) cl.fail(2432, "--grid, --libs and --out are required");
  if (cells.empty()) cl.fail(2433, "--cells is required");
  VtGrid grid = VtGridReader::read(gridPath);
  requireWritableDir(out);
  InversionSearch search(FlowPaths::fromEnvironment(cache), grid, opt);
  std::vector<InversionRow> all;
  size_t failed = 0;
  for (const auto& cell : cells) {
    std::vector<InversionRow> rows = search.searchCell(cell, libs);
    for (const auto& r : rows) {
      std::printf("[%s] %s %-10s %-16s %-10s Liberty %s, direct %s: %s\n", grid.name.c_str(), cell.c_str(),
                  r.arc.c_str(), r.table.c_str(), r.pair.text().c_str(), r.crossingText(r.liberty).c_str(),
                  r.crossingText(r.direct).c_str(), r.verdict.c_str());
      if (!r.pass) ++failed;
    }
    writeFileAtomic(out + "/" + cell + ".inversion.csv", InversionSearch::csv(rows));
    all.insert(all.end(), rows.begin(), rows.end());
  }
  writeFileAtomic(out + "/samples.csv", InversionSearch::samplesCsv(search.samples()));
  if (!report.empty()) {
    makeParentDirs(report);
    writeFileAtomic(report, InversionSearch::markdown(all, gridPath));
    std::printf("report -> %s\n", report.c_str());
  }
  return failed == 0 ? 0 : 3;
}

const CommandRegistration registration{
    {"inversion", "temperature-inversion VDD per arc over a V/T grid: Liberty vs direct runs", kHelp, runInversion}};

}  // namespace

}  // namespace js
