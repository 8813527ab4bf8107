// joulescale characterise: one cell's timing, capacitance and leakage at a
// corner in one ngspice session; writes the CSV and the cell-model sidecar.
#include <cstdio>
#include <string>

#include "app/CellRunArgs.h"
#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/Progress.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale characterise --cell NAME --corner FILE --out DIR [--cache DIR] [--netlist FILE]\n"
    "                               [--decks DIR] [--part K/N] [-q]\n"
    "\n"
    "Runs the cell's session deck (decks/timing.sp: timing, input capacitance,\n"
    "leakage) at every VDD and temperature of the corner in one ngspice session,\n"
    "and writes DIR/NAME.csv (one row per measured point, with its status) and\n"
    "DIR/NAME.cell (the cell model it was measured from).  A point that failed is\n"
    "named on stderr and the exit status is 3.\n"
    "  --cell NAME     kit cell, with or without the sky130_fd_sc_hd__ prefix\n"
    "  --corner FILE   a corner file (corners/*.corner)\n"
    "  --out DIR       output directory, checked for writing before simulating\n"
    "  --cache DIR     run cache (default: cache)\n"
    "  --netlist FILE  another netlist holding the subckt (a study copy)\n"
    "  --decks DIR     deck templates from DIR instead of decks/ (a study copy of the\n"
    "                  whole folder; the run cache keys on the deck text)\n"
    "  --part K/N      only slew rows K, K+N, K+2N... (1-based) in a session of their own:\n"
    "                  DIR/NAME.part-K-of-N.csv; `joulescale join` makes NAME.csv of all N\n"
    "  -q              no progress lines on stderr\n"
    "PDK_ROOT (default /opt/pdk) must hold sky130A.\n";

int runCharacterise(int argc, char** argv) {
  const CellRunArgs a = CellRunArgs::parse(argc, argv, true, true);
  const Corner& corner = a.corner;
  const std::string& cell = a.cell;
  FlowPaths paths = FlowPaths::fromEnvironment(a.cacheDir);
  paths.netlistFile = a.netlist;
  Characteriser flow(paths);
  Progress progress(corner.name, a.quiet);
  CharacterisationResult r = flow.characterise(cell, corner, [&](const std::string& s) { progress.say(s); }, a.part);
  std::string csv = r.write(a.outDir, a.part);
  for (const auto& row : r.rows)
    if (row.status != "ok")
      std::fprintf(stderr, "JS-950 %s: FAILED %s %s->%s %s at vdd=%g temp=%g slew=%g load=%g: %s\n",
                   corner.name.c_str(), row.cell.c_str(), row.relatedPin.c_str(), row.pin.c_str(),
                   row.table.c_str(), row.vdd, row.temp, row.inputNetTransition, row.totalOutputNetCapacitance,
                   row.status.c_str());
  std::printf("[%s%s] %s: %zu rows, %zu failed, %s, ngspice %.1f s -> %s\n", corner.name.c_str(),
              corner.rangeNote().c_str(), cell.c_str(), r.rows.size(), r.failedRows(),
              r.timingCacheHit ? "from cache" : "simulated", r.ngspiceSeconds, csv.c_str());
  return r.failedRows() == 0 ? 0 : 3;
}

const CommandRegistration registration{
    {"characterise", "one cell at a corner in one ngspice session: DIR/NAME.csv and its cell model", kHelp,
     runCharacterise}};

}  // namespace

}  // namespace js
