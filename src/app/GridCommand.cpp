// joulescale grid: what a voltage-temperature grid file (corners/*.grid)
// asks for, as files make runs on: one corner file per band (one ngspice
// session per cell and band, `joulescale characterise`), one per grid point
// (its merged Liberty, `joulescale merge`), and DIR/plan.mk naming them.
#include <cstdio>
#include <string>

#include "app/Command.h"
#include "corner/VtGrid.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale grid --grid FILE.grid (--plan DIR | --list bands|points)\n"
    "\n"
    "Reads a voltage-temperature grid (corners/*.grid: shared corner keys, then\n"
    "'[band NAME]' sections each with its VDD list and axis scaling).\n"
    "  --plan DIR     writes DIR/corners/<band>.corner (one ngspice session per\n"
    "                 cell and band), DIR/points/<tag>.corner (one per (VDD, T)\n"
    "                 point, for its merged Liberty) and DIR/plan.mk (what\n"
    "                 mk/grid.mk builds: `make grid GRID=NAME`)\n"
    "  --list WHAT    prints the band names or the point tags (tt_1p30V_n40C), one a line\n"
    "Points outside -40..125 C are marked EXTRAPOLATED.\n";

int runGrid(int argc, char** argv) {
  std::string gridPath, planDir, list;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--grid")) gridPath = cl.value();
    else if (cl.is("--plan")) planDir = cl.value();
    else if (cl.is("--list")) list = cl.value();
    else cl.unknown();
  }
  if (gridPath.empty()) cl.fail(2410, "--grid is required");
  if (planDir.empty() == list.empty()) cl.fail(2411, "give one of --plan DIR and --list bands|points");
  if (!list.empty() && list != "bands" && list != "points") cl.fail(2412, "--list takes bands or points, not '" + list + "'");
  VtGrid grid = VtGridReader::read(gridPath);
  auto bandShort = [&](const Corner& b) { return grid.bandNames.at(size_t(&b - &grid.bands.front())); };
  if (list == "bands") {
    for (const auto& b : grid.bands) std::printf("%s\n", bandShort(b).c_str());
    return 0;
  }
  if (list == "points") {
    for (const auto& p : grid.points())
      std::printf("%s%s\n", p.pvt().tag().c_str(), p.extrapolated() ? " EXTRAPOLATED" : "");
    return 0;
  }
  makeDirs(planDir + "/corners");
  makeDirs(planDir + "/points");
  std::string mk = "# Written by `joulescale grid --grid " + gridPath + " --plan " + planDir +
                   "`; read by mk/grid.mk.\nGRID_NAME := " + grid.name + "\nGRID_BANDS :=";
  for (const auto& b : grid.bands) {
    writeFileAtomic(planDir + "/corners/" + bandShort(b) + ".corner", cornerFileText(b));
    mk += " " + bandShort(b);
  }
  mk += "\nGRID_POINTS :=";
  std::string rules;
  for (const auto& p : grid.points()) {
    std::string tag = p.pvt().tag();
    writeFileAtomic(planDir + "/points/" + tag + ".corner", cornerFileText(p));
    mk += " " + tag;
    rules += "$(eval $(call GRID_POINT_RULES," + tag + "," + grid.bandNameOf(p.vdds[0]) + "))\n";
  }
  mk += "\nGRID_EXTRAPOLATED := " + std::string(grid.extrapolated() ? "yes" : "") + "\n";
  for (const auto& b : grid.bands) mk += "$(eval $(call GRID_BAND_RULES," + bandShort(b) + "))\n";
  writeFileAtomic(planDir + "/plan.mk", mk + rules);
  std::printf("[%s] %zu bands, %zu points%s -> %s/plan.mk\n", grid.name.c_str(), grid.bands.size(),
              grid.points().size(), grid.extrapolated() ? ", EXTRAPOLATED beyond -40..125 C" : "", planDir.c_str());
  return 0;
}

const CommandRegistration registration{
    {"grid", "a V/T grid file as band and point corners and a make plan", kHelp, runGrid}};

}  // namespace

}  // namespace js
