// joulescale vt-model: the voltage-temperature model of issue 22 (docs/vt-model.md).
// Fits each cell's model from its plan's fit points (make vt-data), chooses
// its design on direct runs at the plan's selection points, writes
// OUT/<cell>.vtm, judges that design against direct runs at the held-out
// points (which choose nothing) and writes the report.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "app/Command.h"
#include "util/ReportFigure.h"
#include "verify/VtModelReport.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
#include "corner/LeftOut.h"
#include "corner/VtPlan.h"
#include "device/DeviceStudy.h"
#include "fit/VtModelFit.h"
#include "flow/FlowPaths.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/VtHeldOut.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale vt-model --plan FILE.plan --results DIR --out DIR [--cells a,b]\n"
    "                           [--cache DIR] [--jobs N] [--report FILE.md] [--points N]\n"
    "                           [--check V:T,...] [--fit-only] [--reuse] [--no-inversion]\n"
    "                           [--left-out FILE]\n"
    "\n"
    "Fits the V/T model of each cell (docs/vt-model.md) from its plan's fit points,\n"
    "DIR/<cell>/points/<tag>/<cell>.csv and DIR/<cell>/slew-reference.csv (make vt-data),\n"
    "and the device sweeps (`joulescale device`, cached), and writes OUT/<cell>.vtm.\n"
    "--reuse reads OUT/<cell>.vtm instead of fitting.  Then, unless --fit-only: direct\n"
    "runs (one ngspice process per point, no loop) at every selection point of the\n"
    "plan, N off-grid (slew, load) points per input edge of every arc (default 3);\n"
    "each design is judged against them and the cell's design is chosen there (the\n"
    "fewest VDD regions over 5 %, then the smallest worst error) and written into\n"
    "OUT/<cell>.vtm (OUT/<cell>.selection.csv).  Then the same at every held-out point\n"
    "(or only --check V:T,...), the test set, which judges the chosen design and\n"
    "chooses nothing (OUT/<cell>.heldout.csv), and the report; then, unless\n"
    "--no-inversion, the inversion voltage of every arc and table from the chosen\n"
    "design against direct bisection (docs/vt-model.md).\n"
    "A (cell, VDD region) that the Left out table of --left-out FILE (default\n"
    "reports/unmet.md) names as `vt-model CELL REGION` is still fitted and checked;\n"
    "its figure is reported as a Left out line and judges nothing, and its inversion\n"
    "rows (a crossing in that region) are not judged.  Exit 3 when a written (cell,\n"
    "region) misses the 5 % bound, has a point without a value or (in a region with\n"
    "a fit VDD) no judged held-out point, a judged inversion row disagrees, or a\n"
    "direct run failed.\n";

std::vector<double> numberList(CommandLine& cl, const std::string& v) {
  std::vector<double> out;
  for (const auto& w : split(v, ',')) {
    char* end = nullptr;
    double x = std::strtod(trim(w).c_str(), &end);
    if (trim(w).empty() || *end) cl.fail(85, "'" + w + "' is not a number in '" + v + "'");
    out.push_back(x);
  }
  return out;
}

// Channel currents of the widest device of `model` in the cell, per metre of width.
std::vector<DeviceSample> sweepSamples(const DeviceStudyResult& r, const Subckt& sub, const std::string& model,
                                       const std::vector<double>& temps) {
  const Transistor* widest = sub.widest(model);
  if (!widest) throw FlowError(3543, sub.name, "no " + model + " in the cell to take the device law from");
  std::vector<DeviceSample> out;
  for (double temp : temps) {
    const DeviceCurves& c = r.curvesOf(widest->model, widest->w, widest->l, temp);
    for (const auto& curve : c.channel) {
      // Every fourth |V_ds| (0.2 V apart) and every tenth V_gs (50 mV): enough for 8 numbers.
      long vdsMv = std::lround(curve.vds * 1000);
      if (vdsMv != 50 && vdsMv != 100 && vdsMv % 200 != 0 && vdsMv != 1800) continue;
      for (size_t i = 0; i < curve.vgs.size(); i += 10)
        if (std::fabs(curve.id[i]) > DeviceStudy::kIdFloor)
          out.push_back({curve.vgs[i], curve.vds, temp, std::fabs(curve.id[i]) / widest->w});
    }
  }
  return out;
}

VtCellModel fitCell(const FlowPaths& paths, const VtPlan& plan, const std::string& results, const std::string& cell,
                    const DeviceStudyResult& devices, unsigned jobs) {
  VtFitInput in;
  in.plan = plan;
  std::string dir = results + "/" + shortCellName(cell);
  std::string text;
  if (!readFile(dir + "/slew-reference.csv", text))
    throw FlowError(3544, dir + "/slew-reference.csv", "no slew reference (make vt-data runs the probe and the plan)");
  in.slewRef = SlewReference::fromCsv(text, dir + "/slew-reference.csv");
  for (const auto& p : in.slewRef.points()) {
    if (!p.switches) continue;
    std::string csv = dir + "/points/" + VtPlan::tag(p.vdd, p.temp) + "/" + cell + ".csv";
    if (!readFile(csv, text)) throw FlowError(3545, csv, "no fit-point CSV (make vt-data)");
    auto rows = MeasurementSet::fromCsv(text, csv);
    in.rows.insert(in.rows.end(), rows.begin(), rows.end());
    if (in.cellModelText.empty() && !readFile(CellModelFile::pathBeside(csv), in.cellModelText))
      throw FlowError(3546, CellModelFile::pathBeside(csv), "no cell model beside the fit-point CSV");
  }
  in.cell = CellModelFile::parse(in.cellModelText, cell);
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(plan.kitCorner));
  CharGrid grid = kit.cellGrid(in.cell);
  in.kitSlews = grid.slews;
  in.kitLoads = grid.loads;
  in.th = kit.thresholds();
  // The sweeps' temperatures among the fit ones (the sweeps give starting values only).
  std::vector<double> sweepTemps;
  for (double t : plan.fitTemps)
    for (double d : devices.grid.temps)
      if (std::fabs(t - d) < 1e-9) sweepTemps.push_back(t);
  in.nmosSweep = sweepSamples(devices, in.cell.netlist, "sky130_fd_pr__nfet_01v8", sweepTemps);
  in.pmosSweep = sweepSamples(devices, in.cell.netlist, "sky130_fd_pr__pfet_01v8_hvt", sweepTemps);
  auto say = [&](const std::string& s) { std::fprintf(stderr, "[vt-model] %s: %s\n", cell.c_str(), s.c_str()); };
  return VtModelFit::fit(in, jobs, say);
}

int runVtModel(int argc, char** argv) {
  std::string planPath, results, out, cache = "cache", reportPath, leftOutPath = LeftOutList::defaultPath();
  std::vector<std::string> cells;
  std::vector<std::pair<double, double>> only;
  unsigned jobs = 2;
  int perArc = 3;
  bool fitOnly = false, reuse = false, inversion = true;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--plan")) planPath = cl.value();
    else if (cl.is("--results")) results = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--report")) reportPath = cl.value();
    else if (cl.is("--cells")) {
      for (const auto& c : split(cl.value(), ','))
        if (!trim(c).empty()) cells.push_back(fullCellName(trim(c)));
    } else if (cl.is("--jobs")) {
      int j = std::atoi(cl.value().c_str());
      if (j < 1 || j > 64) cl.fail(86, "--jobs needs 1..64");
      jobs = unsigned(j);
    } else if (cl.is("--points")) {
      perArc = std::atoi(cl.value().c_str());
      if (perArc < 1 || perArc > 50) cl.fail(87, "--points needs 1..50");
    } else if (cl.is("--check")) {
      for (const auto& w : split(cl.value(), ',')) {
        auto vt = split(trim(w), ':');
        if (vt.size() != 2) cl.fail(88, "--check takes VDD:T,... (e.g. 0.625:50,1.125:100), not '" + w + "'");
        only.push_back({numberList(cl, vt[0])[0], numberList(cl, vt[1])[0]});
      }
    } else if (cl.is("--fit-only")) fitOnly = true;
    else if (cl.is("--reuse")) reuse = true;
    else if (cl.is("--no-inversion")) inversion = false;
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else cl.unknown();
  }
  if (planPath.empty() || results.empty() || out.empty()) cl.fail(89, "--plan, --results and --out are required");
  if (cells.empty()) cells = {fullCellName("lpflow_clkinvkapwr_2"), fullCellName("lpflow_isobufsrc_4")};
  VtPlan plan = VtPlanReader::read(planPath);
  // Read before hours of runs: a list that cannot be read stops the command (JS-3600).
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);
  std::vector<std::pair<double, double>> points = only.empty() ? plan.heldOutPoints() : only;
  for (const auto& p : points) {
    bool vHeld = std::any_of(plan.heldOutVdds.begin(), plan.heldOutVdds.end(), [&](double v) { return std::fabs(v - p.first) < 1e-9; });
    bool tHeld = std::any_of(plan.heldOutTemps.begin(), plan.heldOutTemps.end(), [&](double t) { return std::fabs(t - p.second) < 1e-9; });
    if (!vHeld || !tHeld)
      cl.fail(84, "--check " + formatDouble(p.first) + ":" + formatDouble(p.second) +
                      " is not a held-out point of " + planPath + " (held-out VDD x held-out temperature)");
  }
  requireWritableDir(out);
  FlowPaths paths = FlowPaths::fromEnvironment(cache);
  DeviceStudyResult devices;
  if (!reuse) {
    std::fprintf(stderr, "[vt-model] device sweeps (cached runs of `joulescale device`)\n");
    devices = DeviceStudy::run(paths, DeviceGrid{}, DeviceStudy::defaultVdds(), std::min(jobs, 4u));
  }
  std::vector<VtCellRun> runs;
  VtHeldOut heldOut(paths, jobs);
  for (const auto& cell : cells) {
    VtCellRun run;
    auto t0 = std::chrono::steady_clock::now();
    std::string modelPath = out + "/" + cell + ".vtm";
    if (reuse) {
      run.model = VtModelFile::read(modelPath);
    } else {
      run.model = fitCell(paths, plan, results, cell, devices, jobs);
      writeFileAtomic(modelPath, VtModelFile::toText(run.model));
    }
    run.fitSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::printf("[vt-model] %s: %zu chains, %zu fitted numbers, stage residual rms %.3f -> %s\n", cell.c_str(),
                run.model.chains.size(), run.model.parameterCount(), run.model.stageFit.rms, modelPath.c_str());
    if (!fitOnly) {
      CellModel cm = CellModelFile::parse(run.model.cellModelText, cell);
      // The selection points choose the design; the held-out points, run
      // after the choice, judge it and choose nothing.
      t0 = std::chrono::steady_clock::now();
      run.selection = heldOut.check(run.model, cm, plan.selectPoints(), perArc);
      run.selectSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      writeFileAtomic(out + "/" + cell + ".selection.csv", VtModelReport::heldOutCsv(run.selection));
      run.model.design = VtModelReport::chooseDesign(run.selection);
      if (!run.model.design)
        throw FlowError(3587, cell, "no selection point of " + planPath + " switched: no design can be chosen");
      run.model.selectVdds = plan.selectVdds;
      run.model.selectTemps = plan.selectTemps;
      run.model.heldOutVdds = plan.heldOutVdds;
      run.model.heldOutTemps = plan.heldOutTemps;
      writeFileAtomic(modelPath, VtModelFile::toText(run.model));
      std::printf("[vt-model] %s: design %s (chosen on %zu selection runs)\n", cell.c_str(),
                  designName(*run.model.design), run.selection.size());
      t0 = std::chrono::steady_clock::now();
      run.checks = heldOut.check(run.model, cm, points, perArc);
      run.checkSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      writeFileAtomic(out + "/" + cell + ".heldout.csv", VtModelReport::heldOutCsv(run.checks));
    }
    runs.push_back(std::move(run));
  }
  if (fitOnly) return 0;
  if (inversion) {
    for (auto& run : runs) {
      auto t0 = std::chrono::steady_clock::now();
      CellModel cm = CellModelFile::parse(run.model.cellModelText, run.model.cell);
      run.inversion = heldOut.inversion(run.model, cm, *run.model.design, VtModelReport::kInversionStep);
      run.inversionSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    }
  }
  std::string command = "joulescale vt-model";
  for (int i = 1; i < argc; ++i) command += std::string(" ") + argv[i];
  bool allPass = true;
  std::string text = VtModelReport::write(runs, command, plan, out, points, perArc, leftOut, allPass);
  if (!reportPath.empty()) {
    writeFileAtomic(reportPath, text);
    std::printf("[vt-model] report -> %s\n", reportPath.c_str());
  }
  for (const auto& f : ReportFigure::parse(text)) std::printf("%s", f.line().c_str());
  for (const auto& lo : ReportFigure::parseLeftOut(text)) std::printf("%s", lo.figure.leftOutLine(lo.item).c_str());
  return allPass ? 0 : 3;
}

const CommandRegistration registration{
    {"vt-model", "fit the V/T model (simulated stages + residual spline), check it against held-out direct runs", kHelp,
     runVtModel}};

}  // namespace

}  // namespace js
