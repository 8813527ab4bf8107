// joulescale monte-carlo: the kit's statistical models, one deck per sample
// (issue 15).  Parts, each optional:
//   vm      sigma(V_M) of every plain inverting stage per VDD and temperature,
//           bootstrap interval, β-ratio modulation for UDVS, Eq. 7b, beside it (McVtcDeck)
//   spread  sigma/mu of delay and leakage under global, mismatch and both
//           (McSpreadDeck, the kit switches changed by alterparam + reset)
//   pocv    ocv_sigma_* tables beside the lab Liberty, read by OpenSTA with
//           POCV on, against a transistor-level Monte Carlo of the chain
// Sample i uses seed + i in `.option seed`, so every sample deck reproduces
// alone; the run cache keys on the deck text, which holds the seed.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <mutex>
#include <optional>
#include <sstream>
#include <string>

#include "flow/Characteriser.h"
#include "app/Command.h"
#include "app/MonteCarloParts.h"
#include "cell/CellName.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

const char* kMonteCarloHelp =
    "usage: joulescale monte-carlo --out DIR [--cache DIR] [--report FILE] [--jobs N]\n"
    "         [--samples N] [--seed S] [--parts vm,spread,pocv] [--vdds LIST] [--temps LIST]\n"
    "         [--spread-cells LIST] [--spread-vdds LIST] [--lib DIR] [--corner FILE]\n"
    "         [--no-device-study] [--write-sample I] [--left-out FILE]\n"
    "\n"
    "Monte Carlo with the kit's statistical sections (tt_mm: local mismatch, mc: global process).\n"
    "Sample i runs one ngspice deck with `.option seed=S+i` (default S = 1500).\n"
    "vm      sigma(V_M) of the plain inverting stages beside β-ratio modulation for UDVS, Eq. 7b -> DIR/mc-vm.csv\n"
    "spread  sigma/mu of cell_rise/cell_fall and leakage, global / mismatch / both -> DIR/mc-spread.csv\n"
    "pocv    ocv_sigma tables for the lab Liberty in --lib DIR (make lab; --corner, default\n"
    "        corners/lab-nominal.corner), checked by OpenSTA with POCV on against a\n"
    "        transistor-level chain Monte Carlo (--out DIR/pocv/); published into --lib's\n"
    "        folder as joulescale_<corner>_pocv.lib only when both edges are within 20 % and\n"
    "        `pocv <corner>` is not in the Left out table of --left-out FILE (default: the\n"
    "        source tree's reports/unmet.md); otherwise an older one there is removed\n"
    "--write-sample I  writes sample I's decks (vm, spread) with a .spiceinit under DIR and runs\n"
    "        nothing: `cd DIR/sample-I-vm-<stage> && ngspice -b deck.sp` reproduces that sample alone\n"
    "LIST is comma-separated (volts, degrees C, or cell names).\n"
    "Exit 3 when a value failed, or when a POCV chain edge misses 20 % and the library is not left out.\n";

namespace {

std::vector<std::string> commaList(const std::string& s) {
  std::vector<std::string> out;
  for (auto& p : split(s, ','))
    if (!trim(p).empty()) out.push_back(trim(p));
  return out;
}

std::vector<double> numberList(const std::string& s, CommandLine& cl, const std::string& flag) {
  std::vector<double> out;
  for (const auto& p : commaList(s)) {
    char* end = nullptr;
    double v = std::strtod(p.c_str(), &end);
    if (!end || *end) cl.fail(37, flag + " takes numbers, not '" + p + "'");
    out.push_back(v);
  }
  if (out.empty()) cl.fail(38, flag + " needs at least one number");
  return out;
}

}  // namespace

int worstExitCode(int sofar, int part) { return std::max(sofar, part); }

int runMonteCarloCommand(int argc, char** argv) {
  McOptions o;
  CommandLine cl(argc, argv);
  std::string parts = "vm,spread,pocv";
  while (cl.next()) {
    if (cl.is("--out")) o.outDir = cl.value();
    else if (cl.is("--cache")) o.cacheDir = cl.value();
    else if (cl.is("--report")) o.reportPath = cl.value();
    else if (cl.is("--jobs")) o.jobs = unsigned(std::max(1, std::atoi(cl.value().c_str())));
    else if (cl.is("--samples")) o.samples = std::atoi(cl.value().c_str());
    else if (cl.is("--seed")) o.seed = unsigned(std::strtoul(cl.value().c_str(), nullptr, 10));
    else if (cl.is("--parts")) parts = cl.value();
    else if (cl.is("--vdds")) o.vdds = numberList(cl.value(), cl, "--vdds");
    else if (cl.is("--temps")) o.temps = numberList(cl.value(), cl, "--temps");
    else if (cl.is("--spread-cells")) {
      o.spreadCells.clear();
      for (const auto& c : commaList(cl.value())) o.spreadCells.push_back(fullCellName(c));
    } else if (cl.is("--spread-vdds")) o.spreadVdds = numberList(cl.value(), cl, "--spread-vdds");
    else if (cl.is("--lib")) o.libDir = cl.value();
    else if (cl.is("--corner")) o.cornerPath = cl.value();
    else if (cl.is("--left-out")) o.leftOutPath = cl.value();
    else if (cl.is("--no-device-study")) o.deviceStudy = false;
    else if (cl.is("--write-sample")) o.writeSample = std::atoi(cl.value().c_str());
    else if (cl.is("--help")) {
      std::fputs(kMonteCarloHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (o.outDir.empty()) cl.fail(39, "monte-carlo needs --out DIR");
  if (o.samples < 2) cl.fail(40, "--samples must be at least 2 (sigma needs two values)");
  if (o.seed == 0) cl.fail(41, "--seed must be a positive integer (ngspice's seed option)");
  for (const auto& p : commaList(parts)) {
    if (p == "vm") o.partVm = true;
    else if (p == "spread") o.partSpread = true;
    else if (p == "pocv") o.partPocv = true;
    else cl.fail(42, "unknown part '" + p + "' (vm, spread, pocv)");
  }
  if (o.writeSample >= o.samples) cl.fail(43, "--write-sample must be below --samples");
  if (o.writeSample >= 0) o.partPocv = false;
  if (o.partPocv && o.libDir.empty()) cl.fail(44, "--parts pocv needs --lib DIR (the lab-nominal results of make lab)");

  // A list that cannot be read or parsed stops the command before any sample runs.
  if (o.partPocv) LeftOutList::read(o.leftOutPath);
  FlowPaths paths = FlowPaths::fromEnvironment(o.cacheDir);
  makeDirs(o.outDir);
  McReport report;
  int rc = 0;
  if (o.partVm) rc = worstExitCode(rc, runVmPart(paths, o, report));
  if (o.partSpread || o.partPocv) rc = worstExitCode(rc, runSpreadPart(paths, o, report));
  if (o.partPocv) rc = worstExitCode(rc, runPocvPart(paths, o, report));
  if (!o.reportPath.empty() && o.writeSample < 0) writeFileAtomic(o.reportPath, report.markdown(o));
  return rc;
}

namespace {
const CommandRegistration registration{
    {"monte-carlo", "kit mismatch/global samples: sigma(V_M) vs Eq. 7b, spread table, POCV Liberty",
     kMonteCarloHelp, runMonteCarloCommand}};
}  // namespace

}  // namespace js
