// joulescale extract: one kit cell's layout through Magic and Netgen LVS into
// DIR/<cell>.spice (src/extract/LayoutExtractor).  The netlist is written
// only when LVS matches; `characterise --netlist DIR/<cell>.spice` or a corner
// with `netlist = extracted` runs the flow on it.
#include <cstdio>
#include <string>

#include "app/Command.h"
#include "cell/CellName.h"
#include "extract/LayoutExtractor.h"
#include "liberty/KitLibrary.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

const char* kExtractHelp =
    "usage: joulescale extract --cell NAME --out DIR [--resistance off|on]\n"
    "Extracts the kit cell's layout (libs.ref/sky130_fd_sc_hd/mag/NAME.mag) with Magic:\n"
    "devices with ad/as/pd/ps, parasitic capacitances and (--resistance on; off by default,\n"
    "as in `netlist = extracted`) Magic's extresist networks; checks the devices against the kit netlist with Netgen\n"
    "LVS (libs.tech/netgen/sky130A_setup.tcl) and writes DIR/NAME.spice with the kit's\n"
    "pin order only when they match.  DIR also keeps magic.log, lvs.out and the .ext files.\n";

int runExtractCommand(int argc, char** argv) {
  std::string cell, out;
  bool resistance = false;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--cell")) cell = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--resistance")) {
      std::string v = cl.value();
      if (v != "on" && v != "off") cl.fail(35, "--resistance takes on or off, not '" + v + "'");
      resistance = v == "on";
    } else if (cl.is("--help") || cl.is("-h")) {
      std::fputs(kExtractHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (cell.empty() || out.empty()) cl.fail(36, "--cell and --out are required");
  Extraction ex = LayoutExtractor(pdkRootFromEnv()).extract(fullCellName(cell), out, resistance);
  std::printf("extract %s: %zu transistors, %zu capacitances, %zu resistances; LVS match; magic %.1f s, "
              "netgen %.1f s -> %s\n",
              ex.cell.c_str(), ex.transistors, ex.capacitors, ex.resistors, ex.magicSeconds, ex.netgenSeconds,
              ex.netlistPath.c_str());
  return 0;
}

namespace {
const CommandRegistration registration{
    {"extract", "a cell's layout through Magic and Netgen LVS into a netlist", kExtractHelp, runExtractCommand}};
}  // namespace

}  // namespace js
