// joulescale vt-model: the voltage-temperature model of issue 13.  Fits each
// cell's arcs from its V/T fit-grid CSVs (corners/vt-fit.grid) on device
// on-currents fitted to the device sweeps, writes one model file per cell,
// then checks it against direct runs at held-out (VDD, T) points and the
// inversion voltage against direct bisection; writes reports/vt-model.md.
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "app/Command.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
#include "cell/Netlist.h"
#include "corner/VtGrid.h"
#include "device/DeviceStudy.h"
#include "fit/VtModel.h"
#include "flow/FlowPaths.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/VtHeldOut.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale vt-model --grid FILE.grid --results DIR --out DIR [--cells a,b]\n"
    "                           [--cache DIR] [--jobs N] [--report FILE.md] [--check-grid FILE.grid]\n"
    "                           [--held-out-vdds 0.55,0.75,1.25,1.65] [--held-out-temps 0,85]\n"
    "                           [--also-vdds 0.4,0.6,0.9,1.1,1.4,1.8|none] [--points N] [--check V:T,...]\n"
    "                           [--no-inversion] [--fit-only]\n"
    "\n"
    "Fits the V/T model of each cell (docs/vt-model.md) from DIR/<band>/<cell>.csv\n"
    "of the fit grid (`make vt-model` runs the grid first) and the device sweeps\n"
    "(`joulescale device`, cached), and writes OUT/<cell>.vtm.  Then, unless\n"
    "--fit-only: direct runs (one ngspice process per point) at the held-out\n"
    "points -- every held-out VDD at every fitted and held-out temperature, and\n"
    "the held-out temperatures at --also-vdds -- N (slew, load) points per arc\n"
    "(default 3), or only at --check V:T,...; and the inversion voltage from the\n"
    "model against direct bisection on the VDDs of --check-grid (default\n"
    "corners/lab-vt.grid).  Exit 3 when a held-out error exceeds 5 % or an\n"
    "inversion row disagrees; the report says where.\n";

constexpr double kTolerance = 0.05;

std::vector<double> numberList(CommandLine& cl, const std::string& v) {
  std::vector<double> out;
  if (v == "none") return out;
  for (const auto& w : split(v, ',')) {
    char* end = nullptr;
    double x = std::strtod(trim(w).c_str(), &end);
    if (trim(w).empty() || *end) cl.fail(85, "'" + w + "' is not a number in '" + v + "'");
    out.push_back(x);
  }
  return out;
}

std::string pct(double v) { return formatNumber("%+.2f %%", 100 * v); }

bool near(double a, double b) { return std::fabs(a - b) < 1e-6; }

// The on-current samples of one device size at V_gs = |V_ds| = V.
std::vector<OnCurrentSample> onCurrents(const DeviceStudyResult& r, const Transistor& t,
                                        const std::vector<double>& temps) {
  std::vector<OnCurrentSample> out;
  for (double temp : temps) {
    const DeviceCurves& c = r.curvesOf(t.model, t.w, t.l, temp);
    for (const auto& curve : c.channel) {
      if (curve.vds < 0.2 - 1e-9) continue;
      for (size_t i = 0; i < curve.vgs.size(); ++i)
        if (std::fabs(curve.vgs[i] - curve.vds) < 1e-6 && curve.id[i] > DeviceStudy::kIdFloor)
          out.push_back({curve.vds, temp, std::fabs(curve.id[i]) / t.w});
    }
  }
  return out;
}

OnCurrentModel startModel(const DeviceStudyResult& r, const Transistor& t) {
  OnCurrentModel m;
  char label[96];
  std::snprintf(label, sizeof label, "%s W=%g L=%g", t.model.c_str(), t.w * 1e6, t.l * 1e6);
  m.device = label;
  const DeviceParameters& p25 = r.find(t.model, t.w, t.l, 25);
  const DeviceParameters& pc = r.find(t.model, t.w, t.l, -40);
  const DeviceParameters& ph = r.find(t.model, t.w, t.l, 125);
  auto val = [&](const MaybeValue& v, const std::string& what) {
    if (!v) throw FlowError(3515, label, "device extraction has no " + what + " (reports/device-parameters.md)");
    return *v;
  };
  m.vt0 = val(p25.vt, "V_T");
  m.dvtdT = (val(ph.vt, "V_T") - val(pc.vt, "V_T")) / 165.0;
  m.m = val(p25.sSat, "S") / (std::log(10.0) * 8.617333262e-5 * 298.15);
  m.eta = val(p25.eta, "eta");
  m.vref = DeviceStudy::kHighVds;
  // Start: Eq. 9's kappa of the extraction, n = 2 and theta = 1/V (the
  // velocity-saturated form then starts near the extracted n).
  m.lnKappa = std::log(2.0 * val(p25.kappa, "kappa"));
  m.n = 2.0;
  return m;
}

// a + b V + c V^2 + d T + e V T by least squares.
std::vector<double> sideFit(const std::vector<std::array<double, 3>>& pts, bool logValue) {
  Eigen::MatrixXd A(Eigen::Index(pts.size()), 5);
  Eigen::VectorXd b(Eigen::Index(pts.size()));
  for (size_t i = 0; i < pts.size(); ++i) {
    double v = pts[i][0], t = pts[i][1];
    A.row(Eigen::Index(i)) << 1, v, v * v, t, v * t;
    b(Eigen::Index(i)) = logValue ? std::log(std::max(pts[i][2], 1e-30)) : pts[i][2];
  }
  Eigen::VectorXd x = A.colPivHouseholderQr().solve(b);
  return {x(0), x(1), x(2), x(3), x(4)};
}

struct CellRun {
  VtCellModel model;
  std::vector<VtCheckPoint> checks;
  std::vector<VtInversionRow> inversion;
  double fitSeconds = 0, checkSeconds = 0, inversionSeconds = 0;
};

VtCellModel fitCell(const FlowPaths& paths, const VtGrid& grid, const std::string& resultsDir,
                    const std::string& cell, const DeviceStudyResult& devices, const std::vector<double>& heldT,
                    const std::vector<double>& heldV) {
  VtCellModel m;
  m.cell = cell;
  m.fitGrid = grid.sourcePath;
  m.kitCorner = grid.bands.front().kitCorner;
  m.process = grid.bands.front().process;
  m.heldOutTemps = heldT;
  m.heldOutVdds = heldV;
  for (double t : grid.temps())
    if (std::none_of(heldT.begin(), heldT.end(), [&](double h) { return near(h, t); })) m.fitTemps.push_back(t);
  for (double v : grid.vdds()) m.slewScale.push_back({v, grid.bandOf(v).slewScale});

  // Measurements of every band.
  std::vector<Measurement> rows;
  std::string cellModelText;
  for (size_t b = 0; b < grid.bands.size(); ++b) {
    std::string csv = resultsDir + "/" + grid.bandNames[b] + "/" + cell + ".csv";
    std::string text;
    if (!readFile(csv, text))
      throw FlowError(3516, csv, "no fit-grid CSV (make vt-model runs the grid: `joulescale characterise` per band)");
    auto r = MeasurementSet::fromCsv(text, csv);
    rows.insert(rows.end(), r.begin(), r.end());
    if (cellModelText.empty() && !readFile(CellModelFile::pathBeside(csv), cellModelText))
      throw FlowError(3517, CellModelFile::pathBeside(csv), "no cell model beside the fit-grid CSV");
  }
  m.cellModelText = cellModelText;
  CellModel cm = CellModelFile::parse(cellModelText, cell);

  // The output stage: transistors on an output pin; per type the widest size.
  std::set<std::string> outputs;
  for (const auto& a : cm.arcs) outputs.insert(a.pin);
  Subckt sub = NetlistReader::readCell(paths.netlist(), cell);
  const Transistor *tn = nullptr, *tp = nullptr;
  for (const auto& t : sub.transistors) {
    if (!outputs.count(t.drain) && !outputs.count(t.source)) continue;
    const Transistor*& best = t.isPmos() ? tp : tn;
    (t.isPmos() ? m.wp : m.wn) += t.w;
    if (!best || t.w > best->w) best = &t;
  }
  if (!tn || !tp) throw FlowError(3518, cell, "no NMOS and PMOS on an output pin to take the on-currents from");
  m.nmos = OnCurrentFit::fit(onCurrents(devices, *tn, m.fitTemps), startModel(devices, *tn));
  m.pmos = OnCurrentFit::fit(onCurrents(devices, *tp, m.fitTemps), startModel(devices, *tp));

  // Arcs: every timing table, non-switching points excluded and listed.
  std::map<std::string, std::pair<VtArcModel, std::vector<VtSample>>> arcs;
  std::vector<std::string> order;
  double vmin = 1e9, vmax = -1e9;
  std::map<std::string, std::vector<std::array<double, 3>>> side;
  std::map<std::string, std::map<std::pair<long, long>, std::pair<double, int>>> sideAvg;
  for (const auto& r : rows) {
    bool held = std::any_of(heldT.begin(), heldT.end(), [&](double h) { return near(h, r.temp); }) ||
                std::any_of(heldV.begin(), heldV.end(), [&](double h) { return near(h, r.vdd); });
    if (held) continue;   // the fit never sees a held-out point (the fit grid has none)
    bool timing = r.table == "cell_rise" || r.table == "cell_fall" || r.table == "rise_transition" ||
                  r.table == "fall_transition";
    if (!timing) {
      if (r.status != "ok") continue;
      std::string k = r.table + "\t" + r.pin + "\t" + r.when;
      auto& cell = sideAvg[k][{std::lround(r.vdd * 1e6), std::lround(r.temp * 1e3)}];
      cell.first += r.value;
      cell.second += 1;
      continue;
    }
    VtArcModel a;
    a.pin = r.pin;
    a.relatedPin = r.relatedPin;
    a.timingType = r.timingType;
    a.timingSense = r.timingSense;
    a.when = r.when;
    a.table = r.table;
    a.outputRises = r.table == "cell_rise" || r.table == "rise_transition";
    a.inputRises = r.timingSense == "positive_unate" ? a.outputRises : !a.outputRises;
    std::string k = a.key() + "\t" + a.timingType;
    if (!arcs.count(k)) {
      arcs[k].first = a;
      order.push_back(k);
    }
    if (r.status != "ok") {
      arcs[k].first.excluded.push_back(formatNumber("%g V", r.vdd) + " " + formatNumber("%g C", r.temp) + " slew " +
                                       formatNumber("%.4g", r.inputNetTransition) + " load " +
                                       formatNumber("%.4g", r.totalOutputNetCapacitance) + ": " + r.status);
      continue;
    }
    arcs[k].second.push_back({r.vdd, r.temp, r.inputNetTransition, r.totalOutputNetCapacitance, r.value});
    vmin = std::min(vmin, r.vdd);
    vmax = std::max(vmax, r.vdd);
  }
  m.vddMin = vmin;
  m.vddMax = vmax;
  for (const auto& k : order) {
    auto& entry = arcs[k];
    VtModelFit::fitArc(m, entry.first, entry.second);
    m.arcs.push_back(entry.first);
  }
  for (const auto& kv : sideAvg) {
    auto f = split(kv.first, '\t');
    std::vector<std::array<double, 3>> pts;
    for (const auto& p : kv.second)
      pts.push_back({double(p.first.first) * 1e-6, double(p.first.second) * 1e-3, p.second.first / p.second.second});
    VtSideModel s;
    s.kind = f[0];
    s.pin = f.size() > 1 ? f[1] : "";
    s.when = f.size() > 2 ? f[2] : "";
    s.c = sideFit(pts, s.kind == "leakage_power");
    m.side.push_back(s);
  }
  return m;
}

// lpflow_clkinvkapwr_2 -> lpflow-clkinvkapwr-2 (figure ids are [a-z0-9-]).
std::string figureName(const std::string& cell) {
  std::string s = cell.substr(cell.find("__") == std::string::npos ? 0 : cell.find("__") + 2);
  for (char& c : s)
    if (c == '_') c = '-';
  return s;
}

std::string pointList(const std::vector<std::pair<double, double>>& points) {
  std::string s;
  for (const auto& p : points) s += (s.empty() ? "" : ", ") + formatNumber("%.2f V", p.first) + " " + formatNumber("%g C", p.second);
  return s;
}

struct Worst {
  double delay = 0, transition = 0;
  size_t judged = 0, small = 0, failed = 0, points = 0;
  double smallAbs = 0;
};

void add(Worst& w, const VtCheckPoint& c) {
  ++w.points;
  if (c.status != "ok") {
    ++w.failed;
    return;
  }
  if (std::fabs(c.transitionError) > std::fabs(w.transition)) w.transition = c.transitionError;
  if (c.small) {
    ++w.small;
    w.smallAbs = std::max(w.smallAbs, std::fabs(c.modelDelay - c.direct.delay));
    return;
  }
  ++w.judged;
  if (std::fabs(c.delayError) > std::fabs(w.delay)) w.delay = c.delayError;
}

std::string joinNums(const std::vector<double>& v, const char* f) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + formatNumber(f, x);
  return s;
}

std::string report(const std::vector<CellRun>& runs, const std::string& command, const std::string& gridPath,
                   const std::string& checkGridPath, const std::string& outDir,
                   const std::vector<std::pair<double, double>>& points, bool withChecks, bool withInversion,
                   bool& allPass) {
  std::ostringstream o;
  o << "# Voltage-temperature model (issue 13)\n\n"
    << "Regenerate with `make vt-model` (runs `" << command << "`). "
    << "The model is described, with its equations by number, in `docs/vt-model.md`; one model file per cell in "
       "`" + outDir + "/` (`<cell>.vtm`; the held-out points with both values in `<cell>.heldout.csv`). Measured on a shared machine (8 cores, other jobs running).\n\n";
  const VtCellModel& m0 = runs.front().model;
  o << "Fit grid: `" << gridPath << "` (" << formatNumber("%.2f", m0.vddMin) << "-" << formatNumber("%.2f", m0.vddMax)
    << " V at " << joinNums(m0.fitTemps, "%g") << " C; every 2nd kit slew and load index). "
    << "**Held out, fixed before the fit:** the temperatures " << joinNums(m0.heldOutTemps, "%g")
    << " C and the VDDs " << joinNums(m0.heldOutVdds, "%.2f")
    << " V. Checked at these " << points.size() << " (VDD, T) points: " << pointList(points)
    << ". At each point the (slew, load) points per arc are drawn off-grid "
       "(log-uniform on the kit's axes x the model's slew_scale at that VDD, fixed seed) and run directly "
       "(`decks/direct_point.sp`: one ngspice process per point, `.temp`, fixed supplies, no loop).\n\n"
    << "Error = (model - direct) / |direct|. A delay with |direct| <= 10 ps is reported apart (absolute), as in "
       "`reports/direct-agreement.md`. Regions per point, by the driving device's V_T(T) of the model: "
       "**sub** VDD < V_T, **near** V_T <= VDD < V_T + 0.6 V, **super** above.\n\n";

  std::string figures, detail;
  allPass = true;
  for (const auto& run : runs) {
    const VtCellModel& m = run.model;
    detail += "## " + m.cell + "\n\n";
    detail += "Shared (fitted to the swept on-currents at -40/25/125 C, docs/vt-model.md Eq. M1):\n\n";
    detail += "| device | width on output (um) | V_T(25 C) (V) | dV_T/dT (mV/K) | m (S = m ln10 kT/q) | S(25 C) (mV/dec) | eta | "
              "I_o(25 C) = kappa s^n (uA/um) | kappa(25 C) (uA/um/V^n) | kappa T-exp | n | theta(25 C) (1/V) | theta T-exp | rms ln I | worst ln I |\n";
    detail += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto* d : {&m.nmos, &m.pmos}) {
      double w = d == &m.nmos ? m.wn : m.wp;
      detail += "| " + d->device + " | " + formatNumber("%.2f", w * 1e6) + " | " + formatNumber("%.3f", d->vt0) + " | " +
                formatNumber("%.3f", d->dvtdT * 1e3) + " | " + formatNumber("%.3f", d->m) + " | " + formatNumber("%.1f", d->subthreshold(25) * 1e3) +
                " | " + formatNumber("%.3f", d->eta) + " | " + formatNumber("%.3g", d->io(25)) + " | " +
                formatNumber("%.3g", std::exp(d->lnKappa)) + " | " + formatNumber("%.2f", d->kappaExp) + " | " + formatNumber("%.3f", d->n) +
                " | " + formatNumber("%.3g", std::exp(d->lnTheta)) + " | " + formatNumber("%.2f", d->thetaExp) + " | " + formatNumber("%.3f", d->rmsLog) + " | " +
                formatNumber("%.3f", d->worstLog) + " |\n";
    }
    detail += "\nPer arc and table (" + std::to_string(VtArcModel::kParameters) +
              " fitted numbers each: dV and p0..p9 of docs/vt-model.md Eq. M3, units there). "
              "Fit error over the fit grid's switching points; `excluded` = points that did not switch (listed in the model file).\n\n";
    detail += "| arc | table | dV (mV) | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 | fit points | excluded | fit rms | fit worst |\n";
    detail += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& a : m.arcs) {
      detail += "| " + a.relatedPin + "->" + a.pin + (a.when.empty() ? "" : " (" + a.when + ")") + " | " + a.table +
                " | " + formatNumber("%.1f", a.shift * 1e3);
      for (double p : a.p) detail += " | " + formatNumber("%.4g", p);
      detail += " | " + std::to_string(a.points) + " | " + std::to_string(a.excluded.size()) + " | " +
                formatNumber("%.2f %%", 100 * a.rmsError) + " | " + formatNumber("%.2f %%", 100 * a.worstError) + " |\n";
    }
    if (withChecks) {
      // Per arc, table and region.
      std::map<std::string, Worst> byKey;
      std::map<std::string, Worst> byRegion;
      std::vector<std::string> failures;
      for (const auto& c : run.checks) {
        if (c.status != "ok") {
          failures.push_back(c.arc + " at " + formatNumber("%.3f V", c.vdd) + " " + formatNumber("%g C", c.temp) + " slew " +
                             formatNumber("%.4g s", c.slew) + " load " + formatNumber("%.4g F", c.load) + ": " +
                             (c.status == "direct_failed" ? c.direct.status + " (" + c.direct.detail + ")" : c.status));
          continue;
        }
        add(byKey[c.arc + "\t" + c.delayTable + "\t" + c.region], c);
        add(byRegion[c.region], c);
      }
      detail += "\nHeld-out worst error against direct runs (" + std::to_string(run.checks.size()) + " points, " +
                formatNumber("%.0f s", run.checkSeconds) + "):\n\n";
      detail += "| arc | output edge | region | points | delay judged | worst delay error | small delays (<= 10 ps) worst |abs| | worst transition error | result |\n";
      detail += "|---|---|---|---|---|---|---|---|---|\n";
      for (const auto& kv : byKey) {
        auto f = split(kv.first, '\t');
        const Worst& w = kv.second;
        bool pass = std::fabs(w.delay) <= kTolerance && std::fabs(w.transition) <= kTolerance;
        detail += "| " + f[0] + " | " + f[1] + " | " + f[2] + " | " + std::to_string(w.points) + " | " +
                  std::to_string(w.judged) + " | " + (w.judged ? pct(w.delay) : "-") + " | " +
                  (w.small ? formatNumber("%.2f ps", w.smallAbs * 1e12) + " (" + std::to_string(w.small) + ")" : "-") + " | " +
                  pct(w.transition) + " | " + (pass ? "pass" : "**fail**") + " |\n";
      }
      if (!failures.empty()) {
        detail += "\nPoints whose direct run did not switch or failed (no value, not judged):\n\n";
        for (const auto& f : failures) detail += "- " + f + "\n";
      }
      detail += "\n";
      std::string shortName = figureName(m.cell);
      for (const char* region : {"sub", "near", "super"}) {
        if (!byRegion.count(region)) continue;
        const Worst& w = byRegion[region];
        double worst = std::max(std::fabs(w.delay), std::fabs(w.transition));
        ReportFigure fig{"vt-heldout-" + shortName + "-" + region, 100 * worst, "%", "<=", 100 * kTolerance};
        figures += fig.line();
        if (!fig.met()) allPass = false;
      }
    }
    if (withInversion) {
      detail += "Inversion voltage (reference point: the kit's middle slew and load; VDDs of `" + checkGridPath +
                "` whose scaled slew axis holds it; " + formatNumber("%.0f s", run.inversionSeconds) + "):\n\n";
      detail += "| arc | table | T pair | model | direct | difference (grid steps) | result |\n|---|---|---|---|---|---|---|\n";
      int disagree = 0;
      double worstSteps = 0;
      for (const auto& r : run.inversion) {
        auto text = [&](const std::vector<double>& v) {
          return v.empty() ? "none in range (" + formatNumber("%.2f", r.vddMin) + "-" + formatNumber("%.2f", r.vddMax) + " V)"
                           : joinNums(v, "%.3f V");
        };
        std::string diff;
        for (double d : r.differenceSteps) {
          diff += (diff.empty() ? "" : ", ") + formatNumber("%.2f", d);
          worstSteps = std::max(worstSteps, d);
        }
        if (!r.pass) ++disagree;
        detail += "| " + r.arc + " | " + r.table + " | " + formatNumber("%g", r.cold) + "/" + formatNumber("%g C", r.hot) + " | " +
                  text(r.model) + " | " + text(r.direct) + " | " + (diff.empty() ? "-" : diff) + " | " +
                  (r.pass ? r.verdict : "**" + r.verdict + "**") + " |\n";
      }
      detail += "\n";
      std::string shortName = figureName(m.cell);
      ReportFigure fig{"vt-inversion-rows-disagreeing-" + shortName, double(disagree), "rows", "<=", 0};
      figures += fig.line();
      if (!fig.met()) allPass = false;
    }
    detail += "Fit " + formatNumber("%.1f s", run.fitSeconds) + "; model file `" + outDir + "/" + m.cell + ".vtm` (" +
              std::to_string(m.parameterCount()) + " fitted numbers: " + std::to_string(2 * OnCurrentModel::kFree) +
              " shared, " + std::to_string(VtArcModel::kParameters) + " per arc and table).\n\n";
  }
  o << "Result: **" << (allPass ? "every figure met" : "not met (see the figures and reports/unmet.md)") << "**\n\n";
  o << figures << "\n" << detail;
  return o.str();
}

int runVtModel(int argc, char** argv) {
  std::string gridPath, results, out, cache = "cache", reportPath, checkGridPath = "corners/lab-vt.grid";
  std::vector<std::string> cells;
  std::vector<double> heldV = {0.55, 0.75, 1.25, 1.65}, heldT = {0, 85}, alsoV = {0.4, 0.6, 0.9, 1.1, 1.4, 1.8};
  std::vector<std::pair<double, double>> only;
  unsigned jobs = 2;
  int perArc = 3;
  bool inversion = true, fitOnly = false;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--grid")) gridPath = cl.value();
    else if (cl.is("--results")) results = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--cache")) cache = cl.value();
    else if (cl.is("--report")) reportPath = cl.value();
    else if (cl.is("--check-grid")) checkGridPath = cl.value();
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
    } else if (cl.is("--held-out-vdds")) heldV = numberList(cl, cl.value());
    else if (cl.is("--held-out-temps")) heldT = numberList(cl, cl.value());
    else if (cl.is("--also-vdds")) alsoV = numberList(cl, cl.value());
    else if (cl.is("--check")) {
      for (const auto& w : split(cl.value(), ',')) {
        auto vt = split(trim(w), ':');
        if (vt.size() != 2) cl.fail(88, "--check takes VDD:T,... (e.g. 0.75:0,1.25:85), not '" + w + "'");
        only.push_back({numberList(cl, vt[0])[0], numberList(cl, vt[1])[0]});
      }
    } else if (cl.is("--no-inversion")) inversion = false;
    else if (cl.is("--fit-only")) fitOnly = true;
    else cl.unknown();
  }
  if (gridPath.empty() || results.empty() || out.empty()) cl.fail(89, "--grid, --results and --out are required");
  if (cells.empty()) cells = {fullCellName("lpflow_clkinvkapwr_2"), fullCellName("lpflow_isobufsrc_4")};

  VtGrid grid = VtGridReader::read(gridPath);
  for (double v : grid.vdds())
    for (double h : heldV)
      if (near(v, h)) throw FlowError(3519, gridPath, "the fit grid holds the held-out VDD " + formatNumber("%g V", h));
  for (double t : grid.temps())
    for (double h : heldT)
      if (near(t, h)) throw FlowError(3520, gridPath, "the fit grid holds the held-out temperature " + formatNumber("%g C", h));
  FlowPaths paths = FlowPaths::fromEnvironment(cache);
  std::fprintf(stderr, "vt-model: device sweeps (cached runs of `joulescale device`)\n");
  DeviceStudyResult devices = DeviceStudy::run(paths, DeviceGrid{}, DeviceStudy::defaultVdds(), std::min(jobs, 4u));
  VtGrid checkGrid = VtGridReader::read(checkGridPath);

  std::vector<std::pair<double, double>> points = only;
  if (points.empty()) {
    std::vector<double> allT = grid.temps();
    allT.insert(allT.end(), heldT.begin(), heldT.end());
    std::sort(allT.begin(), allT.end());
    for (double v : heldV)
      for (double t : allT) points.push_back({v, t});
    for (double v : alsoV)
      for (double t : heldT) points.push_back({v, t});
  }

  std::vector<CellRun> runs;
  VtHeldOut heldOut(paths, jobs);
  for (const auto& cell : cells) {
    CellRun run;
    auto t0 = std::chrono::steady_clock::now();
    run.model = fitCell(paths, grid, results, cell, devices, heldT, heldV);
    run.fitSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    makeDirs(out);
    writeFileAtomic(out + "/" + cell + ".vtm", VtModelFile::toText(run.model));
    std::printf("[vt-model] %s: %zu arc tables, %zu fitted numbers -> %s/%s.vtm\n", cell.c_str(), run.model.arcs.size(),
                run.model.parameterCount(), out.c_str(), cell.c_str());
    for (const auto& a : run.model.arcs)
      std::printf("  %-28s shift %+6.1f mV  fit rms %5.2f %%  worst %6.2f %%  (%zu points, %zu excluded)\n",
                  a.key().c_str(), a.shift * 1e3, 100 * a.rmsError, 100 * a.worstError, a.points, a.excluded.size());
    if (!fitOnly) {
      CellModel cm = CellModelFile::parse(run.model.cellModelText, cell);
      t0 = std::chrono::steady_clock::now();
      run.checks = heldOut.check(run.model, cm, points, perArc);
      run.checkSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      if (inversion) {
        t0 = std::chrono::steady_clock::now();
        run.inversion = heldOut.inversion(run.model, cm, checkGrid);
        run.inversionSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      }
      std::string csv = "cell,arc,table,region,vdd,temp,slew,load,status,direct_delay,model_delay,delay_error,"
                        "direct_transition,model_transition,transition_error,small,extrapolated\n";
      for (const auto& c : run.checks)
        csv += c.cell + "," + c.arc + "," + c.delayTable + "," + c.region + "," + formatNumber("%g", c.vdd) + "," +
               formatNumber("%g", c.temp) + "," + formatNumber("%.6g", c.slew) + "," + formatNumber("%.6g", c.load) + "," + c.status + "," +
               formatNumber("%.6g", c.direct.delay) + "," + formatNumber("%.6g", c.modelDelay) + "," + formatNumber("%.5f", c.delayError) + "," +
               formatNumber("%.6g", c.direct.transition) + "," + formatNumber("%.6g", c.modelTransition) + "," +
               formatNumber("%.5f", c.transitionError) + "," + (c.small ? "1" : "0") + "," + (c.extrapolated ? "1" : "0") + "\n";
      writeFileAtomic(out + "/" + cell + ".heldout.csv", csv);
    }
    runs.push_back(run);
  }
  bool allPass = true;
  std::string command = "joulescale vt-model";
  for (int i = 1; i < argc; ++i) command += std::string(" ") + argv[i];
  std::string text = report(runs, command, gridPath, checkGridPath, out, points, !fitOnly, !fitOnly && inversion, allPass);
  if (!reportPath.empty()) {
    writeFileAtomic(reportPath, text);
    std::printf("[vt-model] report -> %s\n", reportPath.c_str());
  }
  for (const auto& f : ReportFigure::parse(text)) std::printf("%s", f.line().c_str());
  return fitOnly || allPass ? 0 : 3;
}

const CommandRegistration registration{
    {"vt-model", "fit the per-arc voltage-temperature model, check it against held-out direct runs", kHelp,
     runVtModel}};

}  // namespace

}  // namespace js
