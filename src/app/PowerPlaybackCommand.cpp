// joulescale power-playback: one transition per combinational arc edge of a
// cell at an off-grid (slew, load), run in ngspice on its own, its supply
// energy against our Liberty's internal_power tables there plus C V^2 / 2
// (issue 16 section 3; verify/PowerPlayback).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "sim/RunCache.h"
#include "liberty/KitLibrary.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectPoints.h"
#include "verify/PowerPlayback.h"

namespace js {
namespace {

const char* kHelp =
    "usage: joulescale power-playback --cell NAME --corner FILE --lib FILE.lib --slew S --load F\n"
    "           [--cache DIR] [--limit FRACTION]\n"
    "For every combinational arc edge of the cell: one transition at input_net_transition\n"
    "S seconds and total_output_net_capacitance F farads, simulated on its own; its\n"
    "supply energy (static current taken off) against the Liberty's rise_power/fall_power\n"
    "interpolated there plus the load's C V^2 / 2.  Exit 5 when an |error| exceeds\n"
    "--limit (default 0.05), 3 when a run failed.\n";

int runPowerPlayback(int argc, char** argv) {
  std::string cell, cornerFile, lib, cache = "cache";
  double slew = 0, load = 0, limit = 0.05;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--cell")) cell = fullCellName(cl.value());
    else if (cl.is("--corner")) cornerFile = cl.value();
    else if (cl.is("--lib")) lib = cl.value();
    else if (cl.is("--slew")) slew = std::atof(cl.value().c_str());
    else if (cl.is("--load")) load = std::atof(cl.value().c_str());
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--limit")) limit = std::atof(cl.value().c_str());
    else cl.unknown();
  }
  if (cell.empty() || cornerFile.empty() || lib.empty()) cl.fail(78, "--cell, --corner and --lib are required");
  if (!(slew > 0) || !(load > 0)) cl.fail(79, "--slew and --load take positive values in s and F");
  if (!(limit > 0)) cl.fail(80, "--limit takes a positive fraction");
  Corner corner = CornerReader::read(cornerFile);
  FlowPaths paths = FlowPaths::fromEnvironment(cache);
  Characteriser flow(paths);
  CellModel model = flow.cellModel(cell);
  Thresholds th = KitLibrary::forCorner(corner).thresholds();
  PowerPlayback playback(paths.netlist(), paths.modelLib(), cache, RunCache::modelIdentity(paths.modelDir()));
  int rc = 0;
  for (const DirectArc& arc : DirectPointGenerator::arcsOf(model)) {
    if (arc.timingType != "combinational") continue;
    PowerPlaybackResult r = playback.run(model, arc, slew, load, corner, th, lib);
    if (!r.ok()) {
      std::printf("%s %s %s: %s (%s)\n", shortCellName(cell).c_str(), r.arc.c_str(), r.table.c_str(),
                  r.status.c_str(), r.detail.c_str());
      rc = 3;
      continue;
    }
    bool pass = std::fabs(r.error) <= limit;
    if (!pass && rc == 0) rc = 5;
    std::printf("%s %s %s slew %s s load %s F: direct %s J, Liberty %s J (internal %s J + C V^2/2), error %+.2f %% %s\n",
                shortCellName(cell).c_str(), r.arc.c_str(), r.table.c_str(), formatDouble(slew, 4).c_str(),
                formatDouble(load, 4).c_str(), formatDouble(r.directEnergy, 5).c_str(),
                formatDouble(r.libertyEnergy, 5).c_str(), formatDouble(r.libertyInternal, 5).c_str(),
                100 * r.error, pass ? "pass" : "FAIL");
  }
  return rc;
}

const CommandRegistration registration{
    {"power-playback", "one transition in ngspice against the Liberty's internal power tables", kHelp,
     runPowerPlayback}};

}  // namespace
}  // namespace js
