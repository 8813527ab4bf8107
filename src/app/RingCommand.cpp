// joulescale ring: the ring-oscillator proof, ngspice against OpenSTA on our Liberty.
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "flow/Characteriser.h"
#include "app/Command.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "sim/RunCache.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/RingOscillator.h"

namespace js {


const char* kRingHelp =
    "usage: joulescale ring (--corner FILE (--lib FILE.lib)... [--label TEXT] [--stand-in])... [--inverters N]\n"
    "                       [--cache DIR] [--work DIR] [--report FILE.md] [--note TEXT]... [--left-out FILE]\n"
    "A ring of N lpflow_clkinvkapwr_2 (N even, >= 4, default 4) closed through nand2_1:\n"
    "its frequency from one transistor-level ngspice run against OpenSTA's loop delay on\n"
    "the Liberty file(s) given after each corner (f = 1/(2(N+1)d), delay and power variations in 90nm CMOS, Eq. 6).  --label\n"
    "names the corner's row; --stand-in adds \"(stand-in)\" to it (a label only: the row is\n"
    "judged like any other); --note adds a line to the report.  A corner where a ring cell or\n"
    "its loop arc A -> Y is in the Left out table of --left-out FILE (default: the source\n"
    "tree's reports/unmet.md) is not run and its --lib files are not read; the report names it.\n"
    "Exit 3 when a corner that ran is off by more than 10 %, or when no corner ran.\n";

int runRingCommand(int argc, char** argv) {
  struct Point {
    std::string corner, label;
    std::vector<std::string> libs;
    bool standIn = false;
  };
  std::vector<Point> points;
  std::vector<std::string> notes;
  std::string cache = "cache", work = "results/ring", report, leftOutPath = LeftOutList::defaultPath();
  int inverters = 4;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corner")) points.push_back({cl.value(), "", {}, false});
    else if (cl.is("--lib")) {
      if (points.empty()) cl.fail(21, "--lib follows its --corner");
      points.back().libs.push_back(cl.value());
    } else if (cl.is("--label")) {
      if (points.empty()) cl.fail(22, "--label follows its --corner");
      points.back().label = cl.value();
    } else if (cl.is("--stand-in")) {
      if (points.empty()) cl.fail(23, "--stand-in follows its --corner");
      points.back().standIn = true;
    } else if (cl.is("--inverters")) {
      std::string v = cl.value();
      char* end = nullptr;
      long n = std::strtol(v.c_str(), &end, 10);
      if (v.empty() || *end) cl.fail(24, "--inverters needs an integer");
      inverters = int(n);
    } else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--work")) work = cl.value();
    else if (cl.is("--report")) report = cl.value();
    else if (cl.is("--note")) notes.push_back(cl.value());
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else if (cl.is("-h") || cl.is("--help")) {
      std::fputs(kRingHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (points.empty()) cl.fail(25, "at least one --corner with its --lib");
  for (const auto& p : points)
    if (p.libs.empty()) cl.fail(26, "corner " + p.corner + " has no --lib");
  FlowPaths paths = FlowPaths::fromEnvironment(cache);
  RingOscillator ring(paths.netlist(), paths.modelLib(), cache, RunCache::modelIdentity(paths.modelDir()), inverters);
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);

  // Every corner is settled before the first run: what is left out, and the
  // Liberty of the others (a missing or garbled file fails here, not after an hour of ngspice).
  std::vector<RingRow> rows;
  std::vector<Corner> corners;
  for (const auto& p : points) {
    Corner corner = CornerReader::read(p.corner);
    for (const auto& c : corners)
      if (c.name == corner.name)
        throw FlowError(3622, p.corner, "corner " + corner.name + " is given twice (one gate per corner)");
    RingRow row;
    row.result.corner = corner.name;
    row.result.label = (p.label.empty() ? corner.name : p.label) + (p.standIn ? " (stand-in)" : "");
    row.result.inverters = inverters;
    if (corner.vdds.size() == 1 && corner.temps.size() == 1) row.result.vdd = corner.vdds[0], row.result.temp = corner.temps[0];
    for (const LeftOutItem* item : RingOscillator::leftOut(leftOut, corner)) row.leftOut.push_back(*item);
    if (row.ran()) RingOscillator::checkLiberty(p.libs, p.corner);
    rows.push_back(row);
    corners.push_back(corner);
  }

  std::string command = "build/joulescale ring";
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    bool quote = a.find(' ') != std::string::npos;
    command += " " + (quote ? "\"" + a + "\"" : a);
  }
  int ran = 0;
  for (size_t i = 0; i < rows.size(); ++i) {
    RingRow& row = rows[i];
    if (!row.ran()) {
      for (const auto& item : row.leftOut)
        std::printf("ring %s: not run, %s is left out\n", row.result.label.c_str(), item.describe().c_str());
      continue;
    }
    std::string label = row.result.label;
    row.result = ring.run(corners[i], points[i].libs, work + "/" + corners[i].name);
    row.result.label = label;
    ++ran;
    const RingResult& r = row.result;
    std::printf("ring %s: ngspice %.4f GHz (%s), OpenSTA %.4f GHz, error %+.2f %%, d %.2f ps vs %.2f ps\n",
                label.c_str(), r.spice.frequency * 1e-9, r.spice.cacheHit ? "from cache" : "simulated",
                r.sta.frequency * 1e-9, r.error * 100, r.spice.stageDelay * 1e12, r.sta.stageDelay * 1e12);
  }
  if (!report.empty()) writeFileAtomic(report, ringReport(rows, notes, command));
  const std::vector<std::string> misses = ringMisses(rows);
  for (const auto& m : misses) std::fprintf(stderr, "JS-3623 ring gate missed (bound 10 %%): %s\n", m.c_str());
  // A run that timed no corner has checked nothing: it fails.
  if (ran == 0) std::fprintf(stderr, "JS-3624 ring: no corner ran (every one has a ring cell or arc left out)\n");
  return misses.empty() && ran > 0 ? 0 : 3;
}

namespace {
const CommandRegistration registration{
    {"ring", "ring oscillator: ngspice frequency against the OpenSTA loop delay", kRingHelp, runRingCommand}};
}  // namespace

}  // namespace js
