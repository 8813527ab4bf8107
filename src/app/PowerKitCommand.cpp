// joulescale power-kit: our internal energy (rise_power/fall_power rows of the
// CSVs) against the kit's internal_power tables at the kit's PVT points
// (issue 16 section 3).  Writes OUT/power-errors.csv and the "internal-power"
// section of the kit agreement report (the other sections are kept).
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "app/Command.h"
#include "app/KitSection.h"
#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/PowerAgreement.h"

namespace js {
namespace {

const char* kHelp =
    "usage: joulescale power-kit --corners \"C1 C2 ...\" --cells \"CELL ...\"\n"
    "           [--results DIR] [--corner-dir DIR] [--out DIR] [--report FILE.md]\n"
    "Reads DIR/<corner>/sky130_fd_sc_hd__<cell>.csv and the kit Liberty of\n"
    "corners/<corner>.corner; compares every rise_power/fall_power point at a kit\n"
    "index point with the kit's internal_power table; writes OUT/power-errors.csv\n"
    "and the \"internal-power\" section of the report (default\n"
    "reports/kit-agreement.md; its other sections are kept).  A missing CSV or a\n"
    "failed point is listed, never filled in (exit 3).\n";

int runPowerKit(int argc, char** argv) {
  std::vector<std::string> corners, cells;
  std::string results = "results", cornerDir = "corners", out = "results/validate",
              report = "reports/kit-agreement.md";
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corners")) corners = splitWhitespace(cl.value());
    else if (cl.is("--cells")) cells = splitWhitespace(cl.value());
    else if (cl.is("--results")) results = cl.value();
    else if (cl.is("--corner-dir")) cornerDir = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--report")) report = cl.value();
    else cl.unknown();
  }
  if (corners.empty() || cells.empty()) cl.fail(77, "--corners and --cells are required");

  PowerComparison c;
  size_t missing = 0;
  for (const auto& name : corners) {
    Corner corner = CornerReader::read(cornerDir + "/" + name + ".corner");
    KitLibrary kit = KitLibrary::forCorner(corner);
    for (const auto& cell : cells) {
      std::string path = results + "/" + name + "/sky130_fd_sc_hd__" + cell + ".csv";
      std::string text;
      if (!readFile(path, text)) {
        std::fprintf(stderr, "JS-3420 %s: no CSV (characterise the cell at this corner first)\n", path.c_str());
        c.failed.push_back(path + ": missing");
        ++missing;
        continue;
      }
      PowerAgreement::compare(MeasurementSet::fromCsv(text, path), kit, name, c);
    }
  }
  std::string command = "make power-agreement JOBS=3";
  std::string section = PowerAgreement::section(c, corners.size(), command);
  makeDirs(out);
  writeFileAtomic(out + "/power-errors.csv", PowerAgreement::errorsCsv(c.points));
  std::string old;
  readFile(report, old);
  writeFileAtomic(report, KitSection::splice(old, "internal-power",
                                             KitSection::beginMarker("internal-power") + "\n" + section +
                                                 KitSection::endMarker("internal-power") + "\n"));
  double m = PowerAgreement::medianAbs(c.points);
  std::printf("power-kit: %zu points over %zu corners, median |internal energy error| %s; %zu failed, %zu missing "
              "CSVs -> %s\n",
              c.points.size(), corners.size(), std::isnan(m) ? "n/a" : (formatDouble(100 * m, 3) + " %").c_str(),
              c.failed.size() - missing, missing, report.c_str());
  return c.failed.empty() ? 0 : 3;
}

const CommandRegistration registration{
    {"power-kit", "our internal energy against the kit's internal_power tables at the kit points", kHelp,
     runPowerKit}};

}  // namespace
}  // namespace js
