// joulescale vt-plan: the V/T model's characterisation plan for one cell
// (corner/VtPlan.h, docs/vt-model.md "The plan").
#include <cstdio>
#include <string>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/VtGrid.h"
#include "corner/VtPlan.h"
#include "fit/SlewReference.h"
#include "flow/Characteriser.h"
#include "flow/FlowPaths.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale vt-plan --plan FILE.plan --cell NAME --out DIR --probe-corners [--cache DIR]\n"
    "       joulescale vt-plan --plan FILE.plan --cell NAME --out DIR\n"
    "\n"
    "With --probe-corners: writes DIR/probe/<T>.corner, one probe session per fit\n"
    "temperature (every fit VDD, the kit grid's middle slew and load, timing only);\n"
    "`joulescale characterise` runs each into DIR/probe/<T>/.\n"
    "Without: reads those probe CSVs and writes DIR/slew-reference.csv (per fit\n"
    "point: did every arc switch, the cell's own output edge, the slew scale),\n"
    "DIR/points/<tag>.corner for every fit point where the cell switches (its\n"
    "slew axis the kit's x that scale) and DIR/points.list (their tags).\n"
    "Held-out points are never written: they are the model's proof.\n";

std::string tempTag(double t) { return t < 0 ? "n" + formatDouble(-t) + "C" : formatDouble(t) + "C"; }

int runVtPlan(int argc, char** argv) {
  std::string planPath, cell, out, cache = "cache";
  bool probeCorners = false;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--plan")) planPath = cl.value();
    else if (cl.is("--cell")) cell = fullCellName(cl.value());
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--probe-corners")) probeCorners = true;
    else cl.unknown();
  }
  if (planPath.empty() || cell.empty() || out.empty()) cl.fail(50, "--plan, --cell and --out are required");
  VtPlan plan = VtPlanReader::read(planPath);
  requireWritableDir(out);

  if (probeCorners) {
    FlowPaths paths = FlowPaths::fromEnvironment(cache);
    Characteriser ch(paths);
    CellModel model = ch.cellModel(cell, {});
    KitLibrary kit = KitLibrary::read(paths.kitLiberty(plan.kitCorner));
    CharGrid grid = kit.cellGrid(model);
    Corner probe = plan.probeCorner(grid.slews.size(), grid.loads.size());
    makeDirs(out + "/probe");
    for (double t : plan.fitTemps) {
      Corner c = probe;
      c.temps.assign(1, t);
      std::string path = out + "/probe/" + tempTag(t) + ".corner";
      writeFileAtomic(path, cornerFileText(c));
      std::printf("%s\n", path.c_str());
    }
    return 0;
  }

  std::vector<Measurement> rows;
  for (double t : plan.fitTemps) {
    std::string csv = out + "/probe/" + tempTag(t) + "/" + cell + ".csv";
    std::string text;
    if (!readFile(csv, text))
      throw FlowError(3537, csv, "no probe CSV (make vt-probe: joulescale characterise on DIR/probe/<T>.corner)");
    auto r = MeasurementSet::fromCsv(text, csv);
    rows.insert(rows.end(), r.begin(), r.end());
  }
  SlewReference ref = SlewReference::fromProbe(plan, rows, out + "/probe");
  writeFileAtomic(out + "/slew-reference.csv", ref.toCsv());
  makeDirs(out + "/points");
  std::string list;
  size_t switching = 0;
  for (const auto& p : ref.points()) {
    if (!p.switches) continue;
    ++switching;
    std::string tag = VtPlan::tag(p.vdd, p.temp);
    Corner c = plan.pointCorner(p.vdd, p.temp, p.slewScale);
    writeFileAtomic(out + "/points/" + tag + ".corner", cornerFileText(c));
    list += tag + "\n";
  }
  writeFileAtomic(out + "/points.list", list);
  std::string lowest;
  for (double t : plan.fitTemps)
    lowest += (lowest.empty() ? "" : ", ") + formatDouble(ref.lowestSwitching(t)) + " V at " + formatDouble(t) + " C";
  std::printf("[vt-plan] %s: %zu of %zu fit points switch (lowest switching VDD: %s) -> %s/points\n", cell.c_str(),
              switching, ref.points().size(), lowest.c_str(), out.c_str());
  return 0;
}

const CommandRegistration registration{
    {"vt-plan", "the V/T model's fit points for a cell: probe corners, then one corner per switching point", kHelp,
     runVtPlan}};

}  // namespace

}  // namespace js
