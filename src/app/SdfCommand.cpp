// joulescale sdf: SDF 3.0 of a gate-level netlist from our Liberty tables.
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


const char* kSdfHelp =
    "usage: joulescale sdf --netlist FILE.v --lib FILE.lib --out FILE.sdf\n"
    "                      [--input-slew NS] [--output-load PF] [--digits N] [--delays-only]\n"
    "SDF 3.0 of a flat gate-level netlist (Yosys write_verilog): per instance the IOPATH\n"
    "delays interpolated from the Liberty's tables at the instance's input slew and output\n"
    "load (fan-out pin capacitances, no wire), and TIMINGCHECK for setup/hold/width.\n"
    "Input ports get --input-slew (default 0.05 ns), output ports --output-load (default 0).\n"
    "Values in ns with --digits decimals (default 6).  A lookup off a table's axes is\n"
    "extrapolated linearly, as OpenSTA does, and listed on stderr.  --delays-only leaves\n"
    "TIMINGCHECK out (for Icarus, which implements none and warns on each).\n";


int runSdfCommand(int argc, char** argv) {
  std::string netlistPath, lib, out;
  SdfOptions options;
  CommandLine cl(argc, argv);
  auto number = [&](const std::string& text) {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !(v >= 0)) cl.fail(29, cl.arg() + " needs a non-negative number, not '" + text + "'");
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
      if (d < 1 || d > 9 || d != int(d)) cl.fail(30, "--digits needs an integer 1..9");
      options.digits = int(d);
    } else if (cl.is("-h") || cl.is("--help")) {
      std::fputs(kSdfHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (netlistPath.empty() || lib.empty() || out.empty()) cl.fail(31, "--netlist, --lib and --out are required");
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

namespace {
const CommandRegistration registration{
    {"sdf", "SDF 3.0 of a gate-level netlist from our Liberty tables", kSdfHelp, runSdfCommand}};
}  // namespace

}  // namespace js
