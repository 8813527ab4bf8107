// joulescale sdf-check: our SDF against OpenSTA write_sdf/read_sdf and Icarus.
#include <cstdio>
#include <cmath>
#include <cstdlib>
#include <string>

#include "app/Command.h"
#include "liberty/LibertyLibrary.h"
#include "sdf/GateNetlist.h"
#include "sdf/SdfWriter.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/SdfCheck.h"

namespace js {


const char* kSdfCheckHelp =
    "usage: joulescale sdf-check --netlist FILE.v --lib FILE.lib --sdf FILE.sdf --sdf-delays FILE.sdf\n"
    "                            --clock PORT --to PORT --work DIR [--report FILE.md]\n"
    "                            [--input-slew NS] [--output-load PF]\n"
    "Checks our SDF (written by joulescale sdf with the same options): every IOPATH against\n"
    "OpenSTA's write_sdf (<= 2 %), OpenSTA read_sdf with zero warnings and report_checks from\n"
    "the clock to --to equal to our path sum (<= 1 ps), and Icarus -gspecify with\n"
    "$sdf_annotate of the delay-only file: the clock's arrival at every latch enable equal\n"
    "to our path sum.  Exit 3 when a check fails.\n";

namespace {

int runSdfCheck(int argc, char** argv) {
  std::string netlistPath, lib, sdf, sdfDelays, clock, to, work, report;
  SdfOptions options;
  CommandLine cl(argc, argv);
  auto number = [&](const std::string& text) {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !(v >= 0)) cl.fail(27, cl.arg() + " needs a non-negative number, not '" + text + "'");
    return v;
  };
  while (cl.next()) {
    if (cl.is("--netlist")) netlistPath = cl.value();
    else if (cl.is("--lib")) lib = cl.value();
    else if (cl.is("--sdf")) sdf = cl.value();
    else if (cl.is("--sdf-delays")) sdfDelays = cl.value();
    else if (cl.is("--clock")) clock = cl.value();
    else if (cl.is("--to")) to = cl.value();
    else if (cl.is("--work")) work = cl.value();
    else if (cl.is("--report")) report = cl.value();
    else if (cl.is("--input-slew")) options.inputSlew = number(cl.value()) * 1e-9;
    else if (cl.is("--output-load")) options.outputLoad = number(cl.value()) * 1e-12;
    else cl.unknown();
  }
  if (netlistPath.empty() || lib.empty() || sdf.empty() || sdfDelays.empty() || clock.empty() || to.empty() ||
      work.empty())
    cl.fail(28, "--netlist, --lib, --sdf, --sdf-delays, --clock, --to and --work are required");
  LibertyLibrary library = LibertyLibrary::read(lib);
  GateNetlist netlist = GateNetlist::read(netlistPath);
  SdfWriter ours(library, netlist, options);
  SdfOptions delaysOnly = options;
  delaysOnly.timingChecks = false;
  // The files checked must be what these options write (the path sums use them).
  std::string text;
  if (!readFile(sdf, text) || text != ours.text())
    throw FlowError(2083, sdf, "not what joulescale sdf writes for this netlist, Liberty and options");
  if (!readFile(sdfDelays, text) || text != SdfWriter(library, netlist, delaysOnly).text())
    throw FlowError(2085, sdfDelays, "not what joulescale sdf --delays-only writes for these inputs");
  makeDirs(work);
  std::string staSdf = SdfCheck::openStaSdf(lib, netlistPath, netlist.top(), options, work + "/write_sdf");
  SdfComparison cmp = SdfCheck::compare(SdfReader::read(sdf), SdfReader::read(staSdf));
  AnnotationResult ann = SdfCheck::annotate(lib, netlistPath, netlist, sdf, ours, clock, to, work + "/read_sdf");
  IcarusResult ica = SdfCheck::icarus(library, netlistPath, netlist, sdfDelays, ours, clock, work + "/icarus");
  bool pass = cmp.pass(0.02) && ann.notAnnotated == 0 && ica.clean() && !ica.arrivals.empty();
  for (const auto& p : ann.paths) pass = pass && std::fabs(p.staArrival - p.ourSum) <= 1e-12;
  for (const auto& a : ica.arrivals) pass = pass && a.simulated >= 0 && std::fabs(a.simulated - a.expected) < 0.5e-15;
  std::printf("sdf-check: %zu IOPATHs vs OpenSTA write_sdf, worst %.4f %% (%s); read_sdf %zu unannotated;",
              cmp.iopaths, cmp.worst.relative() * 100, cmp.worst.key.c_str(), ann.notAnnotated);
  for (const auto& p : ann.paths) std::printf(" path %s %.4f ps;", p.inputRises ? "rise" : "fall", (p.staArrival - p.ourSum) * 1e12);
  std::printf(" Icarus %zu clock arrivals, %s -> %s\n", ica.arrivals.size(), pass ? "PASS" : "FAIL",
              report.empty() ? work.c_str() : report.c_str());
  if (!report.empty()) {
    std::string command = "build/joulescale sdf-check";
    for (int i = 1; i < argc; ++i) command += std::string(" ") + argv[i];
    writeFileAtomic(report, SdfCheck::report(cmp, ann, ica, ours.extrapolations(), command));
  }
  return pass ? 0 : 3;
}

const CommandRegistration registration{
    {"sdf-check", "our SDF against OpenSTA write_sdf/read_sdf and Icarus -gspecify", kSdfCheckHelp, runSdfCheck}};

}  // namespace

}  // namespace js
