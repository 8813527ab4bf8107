// joulescale constraints: setup, hold and min_pulse_width of a latch by
// bisection in one ngspice session.
#include <cstdio>
#include <string>

#include "app/CellRunArgs.h"
#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "measure/ConstraintRow.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/Progress.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale constraints --cell NAME --corner FILE --out DIR [--cache DIR] [--part K/N] [-q]\n"
    "\n"
    "Setup and hold of the latch's data to its closing enable edge and the\n"
    "minimum enable pulse width, over the kit's constraint grid, by bisection in\n"
    "one ngspice session (decks/constraint.sp).  Writes DIR/NAME.constraints.csv;\n"
    "a failed point is named on stderr and the exit status is 3.\n"
    "  --part K/N  only rows K, K+N, ... of the enable's transition axis (1-based), in a\n"
    "              session of their own: DIR/NAME.constraints.part-K-of-N.csv (`joulescale join`)\n"
    "  -q   no progress lines on stderr\n";

int runConstraints(int argc, char** argv) {
  const CellRunArgs a = CellRunArgs::parse(argc, argv, false);
  const Corner& corner = a.corner;
  const std::string& cell = a.cell;
  Characteriser flow(FlowPaths::fromEnvironment(a.cacheDir));
  Progress progress(corner.name, a.quiet);
  bool hit = false;
  auto rows = flow.constraints(cell, corner, hit, [&](const std::string& s) { progress.say(s); }, a.part);
  std::string csv = a.outDir + "/" + cell + ".constraints" + (a.part.whole() ? "" : "." + a.part.tag()) + ".csv";
  writeFileAtomic(csv, ConstraintRowSet::toCsv(rows));
  size_t failed = 0;
  for (const auto& r : rows)
    if (r.status != "ok") {
      ++failed;
      std::fprintf(stderr, "JS-951 %s: FAILED %s %s %s %s at vdd=%g temp=%g related=%g constrained=%g: %s\n",
                   corner.name.c_str(), r.cell.c_str(), r.pin.c_str(), r.timingType.c_str(), r.table.c_str(), r.vdd,
                   r.temp, r.relatedPinTransition, r.constrainedPinTransition, r.status.c_str());
    }
  std::printf("[%s%s] %s constraints: %zu rows, %zu failed, %s -> %s\n", corner.name.c_str(),
              corner.rangeNote().c_str(), cell.c_str(), rows.size(), failed,
              hit ? "from cache" : "simulated", csv.c_str());
  return failed == 0 ? 0 : 3;
}

const CommandRegistration registration{
    {"constraints", "setup/hold/min_pulse_width of a latch: DIR/NAME.constraints.csv", kHelp, runConstraints}};

}  // namespace

}  // namespace js
