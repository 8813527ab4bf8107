// joulescale power-playback: each internal power and leakage value of a
// cell's Liberty against a transistor-level run of its own (issue 16 section
// 3, issue 58; verify/PowerPlayback): every combinational arc edge at an
// off-grid (slew, load), every input pin's internal_power group (its `when`
// state, one pulse) and every leakage_power state.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectPoints.h"
#include "verify/PowerPlayback.h"
#include "verify/PowerPlaybackReport.h"

namespace js {
namespace {

const char* kHelp =
    "usage: joulescale power-playback --cell NAME [--cell NAME ...] --corner FILE --lib FILE.lib\n"
    "           --slew S --load F [--input-slew S ...] [--cache DIR] [--limit FRACTION] [--report FILE.md]\n"
    "For each cell, each value against a transistor-level run of its own:\n"
    "- every combinational arc edge at input_net_transition S and total_output_net_capacitance F:\n"
    "  its supply energy (static current taken off) against the Liberty's rise_power/fall_power\n"
    "  interpolated there plus the load's C V^2 / 2;\n"
    "- every internal_power group of an input pin (no related_pin), at each --input-slew (default\n"
    "  S): the state its when names, the pin rising and falling once, each edge's supply energy\n"
    "  against the group's rise_power/fall_power; an output that moves is a failed run;\n"
    "- every leakage_power group: the state its when names, held; the supply power against its value.\n"
    "--report: the Markdown report with one gate per kind.  Exit 5 when an |error| exceeds --limit\n"
    "(default 0.05), 3 when a run failed or a kind (output edges, input pins, leakage) has nothing\n"
    "to play back in the cells given: its gate is not judged.\n";

void print(const PowerPlaybackResult& r, double limit) {
  if (!r.ok()) {
    std::printf("%s %s %s slew %s s: %s (%s)\n", shortCellName(r.cell).c_str(), r.arc.c_str(), r.table.c_str(),
                formatDouble(r.slew, 4).c_str(), r.status.c_str(), r.detail.c_str());
    return;
  }
  std::printf("%s %s %s slew %s s load %s F: direct %s J, Liberty %s J (internal %s J), error %+.2f %% %s\n",
              shortCellName(r.cell).c_str(), r.arc.c_str(), r.table.c_str(), formatDouble(r.slew, 4).c_str(),
              formatDouble(r.load, 4).c_str(), formatDouble(r.directEnergy, 5).c_str(),
              formatDouble(r.libertyEnergy, 5).c_str(), formatDouble(r.libertyInternal, 5).c_str(), 100 * r.error,
              std::fabs(r.error) <= limit ? "pass" : "FAIL");
}

void print(const LeakagePlaybackResult& r, double limit) {
  if (!r.ok()) {
    std::printf("%s leakage when %s: %s (%s)\n", shortCellName(r.cell).c_str(), r.when.c_str(), r.status.c_str(),
                r.detail.c_str());
    return;
  }
  std::printf("%s leakage when %s: direct %s W, Liberty %s W, error %+.2f %% %s\n", shortCellName(r.cell).c_str(),
              r.when.c_str(), formatDouble(r.directPower, 5).c_str(), formatDouble(r.libertyPower, 5).c_str(),
              100 * r.error, std::fabs(r.error) <= limit ? "pass" : "FAIL");
}

int runPowerPlayback(int argc, char** argv) {
  std::vector<std::string> cells;
  std::vector<double> inputSlews;
  std::string cornerFile, lib, cache = "cache", report;
  double slew = 0, load = 0, limit = PowerPlayback::kBound;
  CommandLine cl(argc, argv);
  std::string command = "joulescale power-playback";
  while (cl.next()) {
    if (cl.is("--cell")) cells.push_back(fullCellName(cl.value()));
    else if (cl.is("--corner")) cornerFile = cl.value();
    else if (cl.is("--lib")) lib = cl.value();
    else if (cl.is("--slew")) slew = std::atof(cl.value().c_str());
    else if (cl.is("--load")) load = std::atof(cl.value().c_str());
    else if (cl.is("--input-slew")) inputSlews.push_back(std::atof(cl.value().c_str()));
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--limit")) limit = std::atof(cl.value().c_str());
    else if (cl.is("--report")) report = cl.value();
    else cl.unknown();
  }
  if (cells.empty() || cornerFile.empty() || lib.empty()) cl.fail(78, "--cell, --corner and --lib are required");
  if (!(slew > 0) || !(load > 0)) cl.fail(79, "--slew and --load take positive values in s and F");
  if (!(limit > 0)) cl.fail(80, "--limit takes a positive fraction");
  for (double s : inputSlews)
    if (!(s > 0)) cl.fail(81, "--input-slew takes positive values in s");
  if (inputSlews.empty()) inputSlews.push_back(slew);
  Corner corner = CornerReader::read(cornerFile);
  FlowPaths paths = FlowPaths::fromEnvironment(cache);
  Characteriser flow(paths);
  Thresholds th = KitLibrary::forCorner(corner).thresholds();
  PowerPlayback playback(paths.netlist(), paths.modelLib(), cache, RunCache::modelIdentity(paths.modelDir()));
  PowerPlaybackRun run;
  for (const auto& cell : cells) {
    CellModel model = flow.cellModel(cell);
    command += " --cell " + shortCellName(cell);
    for (const DirectArc& arc : DirectPointGenerator::arcsOf(model)) {
      if (arc.timingType != "combinational") continue;
      run.outputEdges.push_back(playback.run(model, arc, slew, load, corner, th, lib));
      print(run.outputEdges.back(), limit);
    }
    for (const auto& pin : model.inputs)
      for (const auto& when : PowerPlayback::inputGroups(lib, cell, pin))
        for (double s : inputSlews)
          for (const auto& r : playback.runInput(model, pin, when, s, corner, th, lib)) {
            run.inputEdges.push_back(r);
            print(r, limit);
          }
    for (const auto& when : PowerPlayback::leakageStates(lib, cell)) {
      run.leakage.push_back(playback.runLeakage(model, when, corner, lib));
      print(run.leakage.back(), limit);
    }
  }
  if (!report.empty()) {
    command += " --corner " + reportPath(cornerFile) + " --lib " + reportPath(lib) + " --slew " +
               formatDouble(slew, 4) + " --load " + formatDouble(load, 4);
    for (double s : inputSlews) command += " --input-slew " + formatDouble(s, 4);
    command += " --report " + reportPath(report);
    std::string md = PowerPlaybackReport::markdown(run, limit, reportPath(lib),
                                                   corner.name + " (" + corner.summary() + ")", command);
    writeFileAtomic(report, md);
    std::printf("report -> %s\n", report.c_str());
  }
  std::printf("%s", PowerPlaybackReport::gateLines(run, limit).c_str());
  return PowerPlaybackReport::exitCode(run, limit);
}

const CommandRegistration registration{
    {"power-playback", "internal power and leakage of a Liberty against transistor-level runs of their own", kHelp,
     runPowerPlayback}};

}  // namespace
}  // namespace js
