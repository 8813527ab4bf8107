// joulescale arcs: the functions and timing arcs found from the transistors.
#include <cstdio>
#include <string>

#include "app/Command.h"
#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/Progress.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale arcs --cell NAME [--cache DIR] [--netlist FILE] [-q]\n"
    "\n"
    "Applies every ordered pair of input vectors at 1.80 V (decks/function.sp)\n"
    "and prints each output's function and the timing arcs (related_pin,\n"
    "timing_type, timing_sense, when) that the settled outputs give.\n";

int runArcs(int argc, char** argv) {
  std::string cell, netlist, cacheDir = "cache";
  bool quiet = false;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--cell")) cell = cl.value();
    else if (cl.is("--cache")) cacheDir = cl.value();
    else if (cl.is("--netlist")) netlist = cl.value();
    else if (cl.is("-q")) quiet = true;
    else cl.unknown();
  }
  if (cell.empty()) cl.fail(14, "--cell is required");
  cell = fullCellName(cell);
  FlowPaths paths = FlowPaths::fromEnvironment(cacheDir);
  paths.netlistFile = netlist;
  Characteriser flow(paths);
  Progress progress("arcs", quiet);
  progress.say(cell + ": function deck (every ordered pair of input vectors)");
  CellModel m = flow.cellModel(cell, [&](const std::string& s) { progress.say(s); });
  for (const auto& f : m.functions) std::printf("function %s = %s\n", f.pin.c_str(), f.function.c_str());
  for (const auto& a : m.arcs)
    std::printf("arc %s -> %s %s %s when '%s'\n", a.relatedPin.c_str(), a.pin.c_str(), a.timingType.c_str(),
                a.timingSense.c_str(), a.when.c_str());
  return 0;
}

const CommandRegistration registration{
    {"arcs", "prints the functions and timing arcs found from the transistors", kHelp, runArcs}};

}  // namespace

}  // namespace js
