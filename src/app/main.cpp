// joulescale: characterise sky130 lpflow cells with ngspice.
#include <cstdio>
#include <cstring>
#include <string>

#include "cell/CellName.h"
#include "app/Characteriser.h"
#include "app/Commands.h"
#include "app/KitCommand.h"
#include "app/ValidateCommand.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace {

const char* kHelp =
    "usage: joulescale characterise --cell NAME --corner FILE --out DIR [--cache DIR] [--netlist FILE]\n"
    "       joulescale constraints --cell NAME --corner FILE --out DIR [--cache DIR]\n"
    "       joulescale arcs --cell NAME [--cache DIR]\n"
    "\n"
    "characterise  runs the cell's timing deck at the corner (one ngspice session)\n"
    "              and writes DIR/NAME.csv, one row per measured point with status.\n"
    "constraints   setup/hold/min_pulse_width of a latch: DIR/NAME.constraints.csv\n"
    "liberty       one cell's Liberty from its CSV (joulescale liberty --help)\n"
    "merge         one library per corner from the cells' Liberty files\n"
    "device        device sweeps and extracted S, eta, V_T, I_off, n, kappa (doc. 1 Eq. 1, 8, 9)\n"
    "trip          V_M from DC transfer sweeps beside doc. 1 Eq. 4, 9, 10\n"
    "latch-report  the latch's constraint tables beside the kit's (reports/latch.md)\n"
    "kit-compare   our tables against the kit's shipped tables (reports/kit-agreement.md)\n"
    "direct        OpenSTA on our Liberty against direct one-point ngspice runs\n"
    "monte-carlo   kit mismatch/global samples: sigma(V_M), spread table, POCV Liberty\n"
    "arcs          prints the functions and timing arcs found from the transistors.\n"
    "NAME is the kit cell name with or without the sky130_fd_sc_hd__ prefix.\n"
    "PDK_ROOT (default /opt/pdk) must hold sky130A.\n";


}  // namespace

int main(int argc, char** argv) {
  using namespace js;
  if (argc < 2 || !std::strcmp(argv[1], "-h") || !std::strcmp(argv[1], "--help")) {
    std::fputs(kHelp, argc < 2 ? stderr : stdout);
    return argc < 2 ? 2 : 0;
  }
  std::string command = argv[1];
  try {
    if (command == "liberty" || command == "merge") return runLibertyCommand(argc - 1, argv + 1);
    if (command == "device") return runDeviceCommand(argc - 1, argv + 1);
    if (command == "trip") return runTripCommand(argc - 1, argv + 1);
    if (command == "latch-report") return runLatchReportCommand(argc - 1, argv + 1);
    if (command == "kit-compare") return runKitCommand(argc - 1, argv + 1);
    if (command == "direct") return runValidateCommand(argc - 1, argv + 1);
    if (command == "monte-carlo") return runMonteCarloCommand(argc - 1, argv + 1);
  } catch (const FlowError& e) {
    std::fprintf(stderr, "%s\n", e.line().c_str());
    return 1;
  }
  std::string cell, cornerPath, outDir, netlist, cacheDir = "cache";
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) {
        std::fprintf(stderr, "JS-1 command line: %s needs a value\n", a.c_str());
        std::exit(2);
      }
      return argv[++i];
    };
    if (a == "--cell") cell = value();
    else if (a == "--corner") cornerPath = value();
    else if (a == "--out") outDir = value();
    else if (a == "--cache") cacheDir = value();
    else if (a == "--netlist") netlist = value();
    else {
      std::fprintf(stderr, "JS-1 command line: unknown argument '%s'\n%s", a.c_str(), kHelp);
      return 2;
    }
  }
  try {
    if (cell.empty()) throw FlowError(1, "command line", "--cell is required");
    cell = fullCellName(cell);
    FlowPaths paths = FlowPaths::fromEnvironment(cacheDir);
    paths.netlistFile = netlist;
    Characteriser flow(paths);
    if (command == "arcs") {
      CellModel m = flow.cellModel(cell);
      for (const auto& f : m.functions)
        std::printf("function %s = %s\n", f.pin.c_str(), f.function.c_str());
      for (const auto& a : m.arcs)
        std::printf("arc %s -> %s %s %s when '%s'\n", a.relatedPin.c_str(), a.pin.c_str(),
                    a.timingType.c_str(), a.timingSense.c_str(), a.when.c_str());
      return 0;
    }
    if (command == "constraints") {
      if (cornerPath.empty() || outDir.empty())
        throw FlowError(1, "command line", "--corner and --out are required");
      Corner corner = CornerReader::read(cornerPath);
      bool hit = false;
      auto rows = flow.constraints(cell, corner, hit);
      makeDirs(outDir);
      std::string csv = outDir + "/" + cell + ".constraints.csv";
      writeFileAtomic(csv, ConstraintDeck::toCsv(rows));
      size_t failed = 0;
      for (const auto& r : rows)
        if (r.status != "ok") {
          ++failed;
          std::fprintf(stderr, "JS-951 %s: FAILED %s %s %s %s at vdd=%g temp=%g related=%g constrained=%g: %s\n",
                       corner.name.c_str(), r.cell.c_str(), r.pin.c_str(), r.timingType.c_str(), r.table.c_str(),
                       r.vdd, r.temp, r.relatedPinTransition, r.constrainedPinTransition, r.status.c_str());
        }
      std::printf("[%s%s] %s constraints: %zu rows, %zu failed, %s -> %s\n", corner.name.c_str(),
                  corner.extrapolated() ? " EXTRAPOLATED" : "", cell.c_str(),
                  rows.size(), failed, hit ? "from cache" : "simulated", csv.c_str());
      return failed == 0 ? 0 : 3;
    }
    if (command != "characterise") throw FlowError(1, "command line", "unknown command '" + command + "'");
    if (cornerPath.empty() || outDir.empty())
      throw FlowError(1, "command line", "--corner and --out are required");
    Corner corner = CornerReader::read(cornerPath);
    CharacterisationResult r = flow.characterise(cell, corner);
    makeDirs(outDir);
    std::string csv = outDir + "/" + cell + ".csv";
    writeFileAtomic(csv, MeasurementSet::toCsv(r.rows));
    for (const auto& row : r.rows)
      if (row.status != "ok")
        std::fprintf(stderr, "JS-950 %s: FAILED %s %s->%s %s at vdd=%g temp=%g slew=%g load=%g: %s\n",
                     corner.name.c_str(), row.cell.c_str(), row.relatedPin.c_str(), row.pin.c_str(),
                     row.table.c_str(), row.vdd, row.temp, row.inputNetTransition,
                     row.totalOutputNetCapacitance, row.status.c_str());
    std::printf("[%s%s] %s: %zu rows, %zu failed, %s, ngspice %.1f s -> %s\n", corner.name.c_str(),
                corner.extrapolated() ? " EXTRAPOLATED" : "", cell.c_str(), r.rows.size(), r.failedRows(),
                r.timingCacheHit ? "from cache" : "simulated", r.ngspiceSeconds, csv.c_str());
    return r.failedRows() == 0 ? 0 : 3;
  } catch (const FlowError& e) {
    std::fprintf(stderr, "%s\n", e.line().c_str());
    return 1;
  }
}
