// joulescale sdf: SDF 3.0 of a gate-level netlist from our Liberty tables.
#include <cstdio>
#include <cmath>
#include <cstdlib>
#include <string>

#include "app/Commands.h"
#include "liberty/LibertyLibrary.h"
#include "sdf/GateNetlist.h"
#include "sdf/SdfWriter.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/SdfCheck.h"

namespace js {

constexpr int kErrSdfCommandLine = 2081;
constexpr int kErrSdfStale = 2083;

const char* kSdfHelp =
    "usage: joulescale sdf --netlist FILE.v --lib FILE.lib --out FILE.sdf\n"
    "                      [--input-slew NS] [--output-load PF] [--digits N] [--delays-only]\n"
    "SDF 3.0 of a flat gate-level netlist (Yosys write_verilog): per instance the IOPATH\n"
    "delays interpolated from the Liberty's tables at the instance's input slew and output\n"
    "load (fan-out pin capacitances, no wire), and TIMINGCHECK for setup/hold/width.\n"
    "Input ports get --input-slew (default 0.05 ns), output ports --output-load (default 0).\n"
    "Values in ns with --digits decimals (default 6).  A lookup off a table's axes is\n"
    "extrapolated linearly, as OpenSTA does, and listed on stderr.  --delays-only leaves\n"
    "TIMINGCHECK out (for Icarus, which implements none and warns on each).\n"
    "\n"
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
  CommandLine cl(argc, argv, kErrSdfCommandLine, kSdfHelp);
  auto number = [&](const std::string& text) {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !(v >= 0)) cl.fail(cl.arg() + " needs a non-negative number, not '" + text + "'");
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
    cl.fail("--netlist, --lib, --sdf, --sdf-delays, --clock, --to and --work are required");
  LibertyLibrary library = LibertyLibrary::read(lib);
  GateNetlist netlist = GateNetlist::read(netlistPath);
  SdfWriter ours(library, netlist, options);
  SdfOptions delaysOnly = options;
  delaysOnly.timingChecks = false;
  // The files checked must be what these options write (the path sums use them).
  std::string text;
  if (!readFile(sdf, text) || text != ours.text())
    throw FlowError(kErrSdfStale, sdf, "not what joulescale sdf writes for this netlist, Liberty and options");
  if (!readFile(sdfDelays, text) || text != SdfWriter(library, netlist, delaysOnly).text())
    throw FlowError(kErrSdfStale, sdfDelays, "not what joulescale sdf --delays-only writes for these inputs");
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

}  // namespace

int runSdfCommand(int argc, char** argv) {
  if (argc > 0 && std::string(argv[0]) == "sdf-check") return runSdfCheck(argc, argv);
  std::string netlistPath, lib, out;
  SdfOptions options;
  CommandLine cl(argc, argv, kErrSdfCommandLine, kSdfHelp);
  auto number = [&](const std::string& text) {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !(v >= 0)) cl.fail(cl.arg() + " needs a non-negative number, not '" + text + "'");
    return v;
  };
  while (cl.next()) {
    if (cl.is("--netlist")) netlistPath = cl.value();
    else if (cl.is("--lib")) lib = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--input-slew")) options.inputSlew = number(cl.value()) * 1e-9;
    else if (cl.is("--output-load")) options.outputLoad = number(cl.value()) * 1e-12;
    else if (cl.is("--delays-only")) options.timingChecks = false;
    else if (cl.is("--digits")) {
      double d = number(cl.value());
      if (d < 1 || d > 9 || d != int(d)) cl.fail("--digits needs an integer 1..9");
      options.digits = int(d);
    } else if (cl.is("-h") || cl.is("--help")) {
      std::fputs(kSdfHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (netlistPath.empty() || lib.empty() || out.empty()) cl.fail("--netlist, --lib and --out are required");
  LibertyLibrary library = LibertyLibrary::read(lib);
  GateNetlist netlist = GateNetlist::read(netlistPath);
  SdfWriter writer(library, netlist, options);
  writeFileAtomic(out, writer.text());
  for (const auto& e : writer.extrapolations()) std::fprintf(stderr, "sdf: extrapolated: %s\n", e.c_str());
  std::printf("sdf: %s: %zu instances, %zu IOPATHs, %zu timing checks, %zu extrapolated lookups -> %s\n",
              netlist.top().c_str(), netlist.instances().size(), writer.ioPaths().size(), writer.checks().size(),
              writer.extrapolations().size(), out.c_str());
  return 0;
}

}  // namespace js
