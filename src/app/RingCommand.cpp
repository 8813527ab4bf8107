// joulescale ring: the ring-oscillator proof, ngspice against OpenSTA on our Liberty.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "flow/Characteriser.h"
#include "app/Command.h"
#include "corner/Corner.h"
#include "sim/RunCache.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/RingOscillator.h"

namespace js {


const char* kRingHelp =
    "usage: joulescale ring (--corner FILE (--lib FILE.lib)... [--label TEXT] [--stand-in])... [--inverters N]\n"
    "                       [--cache DIR] [--work DIR] [--report FILE.md] [--note TEXT]...\n"
    "A ring of N lpflow_clkinvkapwr_2 (N even, >= 4, default 4) closed through nand2_1:\n"
    "its frequency from one transistor-level ngspice run against OpenSTA's loop delay on\n"
    "the Liberty file(s) given after each corner (f = 1/(2(N+1)d), document 2 Eq. 6).  --label\n"
    "names the corner's row; --stand-in marks it as standing in for a point that does not\n"
    "exist yet (reported, not counted in the exit status); --note adds a line to the report.\n"
    "Exit 3 when a corner that is not a stand-in is off by more than 10 %.\n";

int runRingCommand(int argc, char** argv) {
  struct Point {
    std::string corner, label;
    std::vector<std::string> libs;
    bool standIn = false;
  };
  std::vector<Point> points;
  std::vector<std::string> notes;
  std::string cache = "cache", work = "results/ring", report;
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
  std::vector<RingResult> results;
  std::string command = "build/joulescale ring";
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    bool quote = a.find(' ') != std::string::npos;
    command += " " + (quote ? "\"" + a + "\"" : a);
  }
  bool failed = false;
  for (const auto& p : points) {
    Corner corner = CornerReader::read(p.corner);
    RingResult r = ring.run(corner, p.libs, work + "/" + corner.name);
    if (!p.label.empty()) r.corner = p.label;
    if (p.standIn) r.corner += " (stand-in)";
    // a stand-in row is reported, its bound shown, but does not decide the exit status
    failed = failed || (!p.standIn && std::fabs(r.error) > 0.10);
    std::printf("ring %s: ngspice %.4f GHz (%s), OpenSTA %.4f GHz, error %+.2f %%, d %.2f ps vs %.2f ps\n",
                r.corner.c_str(), r.spice.frequency * 1e-9, r.spice.cacheHit ? "from cache" : "simulated",
                r.sta.frequency * 1e-9, r.error * 100, r.spice.stageDelay * 1e12, r.sta.stageDelay * 1e12);
    results.push_back(r);
  }
  if (!report.empty()) writeFileAtomic(report, ringReport(results, notes, command));
  return failed ? 3 : 0;
}

namespace {
const CommandRegistration registration{
    {"ring", "ring oscillator: ngspice frequency against the OpenSTA loop delay", kRingHelp, runRingCommand}};
}  // namespace

}  // namespace js
