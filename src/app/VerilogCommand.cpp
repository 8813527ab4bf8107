// joulescale verilog: Verilog models with specify blocks from our Liberty.
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellName.h"
#include "liberty/LibertyLibrary.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verilog/VerilogModelWriter.h"

namespace js {


const char* kVerilogHelp =
    "usage: joulescale verilog (--lib FILE.lib | --corner NAME [--results DIR]) --out DIR\n"
    "                          [--cell NAME]... [--slew NS] [--load PF]\n"
    "One Verilog model per cell (DIR/<cell>.v) with a specify block from the Liberty's\n"
    "tables: --corner NAME reads DIR/NAME/joulescale_NAME.lib (results/ by default).\n"
    "Path delays are read at --slew (default 0.1 ns) and --load (default 0.005 pF);\n"
    "an SDF file overrides them.  Without --cell every cell of the library.\n";

int runVerilogCommand(int argc, char** argv) {
  std::string lib, corner, results = "results", out;
  std::vector<std::string> cells;
  VerilogModelOptions options;
  CommandLine cl(argc, argv);
  auto number = [&](const std::string& text) {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end || !(v >= 0)) cl.fail(32, cl.arg() + " needs a non-negative number, not '" + text + "'");
    return v;
  };
  while (cl.next()) {
    if (cl.is("--lib")) lib = cl.value();
    else if (cl.is("--corner")) corner = cl.value();
    else if (cl.is("--results")) results = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--cell")) cells.push_back(fullCellName(cl.value()));
    else if (cl.is("--slew")) options.slew = number(cl.value()) * 1e-9;
    else if (cl.is("--load")) options.load = number(cl.value()) * 1e-12;
    else if (cl.is("-h") || cl.is("--help")) {
      std::fputs(kVerilogHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (lib.empty() == corner.empty()) cl.fail(33, "give one of --lib and --corner");
  if (out.empty()) cl.fail(34, "--out is required");
  if (lib.empty()) lib = results + "/" + corner + "/joulescale_" + corner + ".lib";
  LibertyLibrary library = LibertyLibrary::read(lib);
  VerilogModelWriter writer(library, options);
  if (cells.empty())
    for (const auto& c : library.cells()) cells.push_back(c.first);
  // Every module is built before any file is written: a bad cell leaves nothing behind.
  std::vector<std::string> texts;
  for (const auto& c : cells) {
    std::string header = "// " + c + ": Verilog model written by joulescale verilog from " + lib +
                         "\n// (library " + library.name() + "; every delay is from its measured tables).\n"
                         "`timescale 1ns / 1fs\n";
    texts.push_back(header + writer.module(c));
  }
  makeDirs(out);
  for (size_t k = 0; k < cells.size(); ++k) writeFileAtomic(out + "/" + cells[k] + ".v", texts[k]);
  std::printf("verilog: %zu models from %s -> %s (delays at %s ns, %g pF)\n", cells.size(), lib.c_str(), out.c_str(),
              VerilogModelWriter::ns(options.slew).c_str(), options.load * 1e12);
  return 0;
}

namespace {
const CommandRegistration registration{
    {"verilog", "Verilog models with specify blocks from our Liberty", kVerilogHelp, runVerilogCommand}};
}  // namespace

}  // namespace js
