// joulescale trip --out DIR [--cache DIR] [--report FILE] [--jobs N]
// DC voltage-transfer sweeps of every inverting stage the lab cells expose
// at a pin, V_M beside β-ratio modulation for UDVS, Eq. 4 (and Eq. 3), Eq. 9 and Eq. 10, for
// the plain inverter, and the paper's worked examples.  Writes
// DIR/vtc.csv (every stage), DIR/trip-voltage.csv (models beside V_M) and
// the markdown report.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <optional>
#include <sstream>
#include <string>

#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "app/KitSection.h"
#include "app/StudyArgs.h"
#include "device/DeviceStudy.h"
#include "device/InvertingStage.h"
#include "util/ParallelJobs.h"
#include "device/VtcSweep.h"
#include "fit/AlphaPowerFit.h"
#include "fit/TripModel.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


struct StageRun {
  CellModel cell;
  InvertingStage stage;
  std::vector<VtcPoint> points;
  bool hit = false;
  double seconds = 0;
};

// The models at one temperature and VDD, from the device study.
struct ModelRow {
  std::string region;   // subthreshold | near-threshold | superthreshold
  MaybeValue s, eta, alpha, beta, kappa, n, vtn, vtp;   // vtn/vtp: Eq. 8 fit V_T
  MaybeValue eq4, eq3, eq9, eq10;
  std::vector<std::string> failures;
};

std::string csvCell(const MaybeValue& v, int digits = 8) { return v ? formatDouble(*v, digits) : ""; }
std::string mv(const MaybeValue& v) {
  if (!v) return "failed";
  char b[32];
  std::snprintf(b, sizeof b, "%.1f", *v * 1e3);
  return b;
}
std::string fixed(double v, int d) {
  char b[32];
  std::snprintf(b, sizeof b, "%.*f", d, v);
  return b;
}
MaybeValue errorOf(const MaybeValue& model, const VtcPoint& p) {
  if (!model || !p.ok()) return std::nullopt;
  return *model - p.vm;
}
std::string noCommas(std::string s) {
  for (char& c : s)
    if (c == ',' || c == '"') c = ';';
  return s;
}

ModelRow models(const DeviceStudyResult& dev, const InvertingStage& st, double temp, double vdd) {
  ModelRow m;
  try {
    const auto& n = dev.find(st.nmosModel, st.unitWn, st.ln, temp, vdd);
    const auto& p = dev.find(st.pmosModel, st.unitWp, st.lp, temp, vdd);
    const auto& n0 = dev.find(st.nmosModel, st.unitWn, st.ln, temp);
    const auto& p0 = dev.find(st.pmosModel, st.unitWp, st.lp, temp);
    for (const auto* f : {&n.failures, &p.failures, &n0.failures, &p0.failures})
      for (const auto& line : *f) m.failures.push_back(line);
    m.beta = st.wp / st.wn;
    if (n0.vt && p0.vt) {
      double vn = *n0.vt, vp = *p0.vt;
      m.region = TripModel::region(vdd, vn, vp);
    }
    if (n.s && p.s && n.eta && p.eta && n.ioff && p.ioff) {
      m.s = 0.5 * (*n.s + *p.s);
      m.eta = 0.5 * (*n.eta + *p.eta);
      m.alpha = (*p.ioff / st.unitWp) / (*n.ioff / st.unitWn);   // per unit width
      m.eq4 = TripModel::vmEq4(vdd, *m.s, *m.eta, *m.alpha, *m.beta);
      m.eq3 = TripModel::vmEq3(vdd, *n.s, *p.s, *n.eta, *p.eta, *m.alpha, *m.beta);
    }
    if (n0.vtAp && p0.vtAp) {
      m.vtn = *n0.vtAp;
      m.vtp = *p0.vtAp;
      m.eq10 = TripModel::vmEq10(vdd, *m.vtn, *m.vtp);
      // Eq. 9 takes one n for both devices: refit n with each device's V_T kept.
      const DeviceCurves& cn = dev.curvesOf(st.nmosModel, st.unitWn, st.ln, temp);
      const DeviceCurves& cp = dev.curvesOf(st.pmosModel, st.unitWp, st.lp, temp);
      DeviceSize sn{st.nmosModel, st.unitWn, st.ln, {}}, sp{st.pmosModel, st.unitWp, st.lp, {}};
      SharedExponentResult r = AlphaPowerFit::fitSharedExponent(
          DeviceStudy::powerLawData(sp, cp, dev.grid, *p0.vt), *m.vtp,
          DeviceStudy::powerLawData(sn, cn, dev.grid, *n0.vt), *m.vtn);
      m.kappa = r.kappaA / r.kappaB;
      m.n = r.n;
      m.eq9 = TripModel::vmEq9(vdd, *m.vtn, *m.vtp, *m.kappa, *m.beta, *m.n);
    }
  } catch (const FlowError& e) {
    m.failures.push_back(e.line());
  }
  return m;
}


std::string sideText(const InvertingStage& st) {
  std::string s;
  for (const auto& kv : st.sideInputs) s += (s.empty() ? "" : " ") + kv.first + "=" + (kv.second ? "1" : "0");
  return s;
}

}  // namespace

const char* kTripHelp =
    "usage: joulescale trip --out DIR [--cache DIR] [--report FILE] [--jobs N]\n"
    "\n"
    "V_M of every plain inverting stage of the lab cells from DC transfer sweeps,\n"
    "beside β-ratio modulation for UDVS, Eq. 4, 9 and 10, with the device parameters.\n";

int runTripCommand(int argc, char** argv) {
  StudyArgs args = StudyArgs::parse(argc, argv, "trip");
  const std::string& outDir = args.outDir;
  const std::string& cacheDir = args.cacheDir;
  const std::string& reportPath = args.reportPath;
  const unsigned jobs = args.jobs;
  FlowPaths paths = FlowPaths::fromEnvironment(cacheDir);
  std::vector<double> vdds = DeviceStudy::defaultVdds();
  DeviceStudyResult dev = DeviceStudy::run(paths, DeviceGrid{}, vdds, jobs);

  // Stages: from each cell's arcs (function deck, cached).
  Characteriser flow(paths);
  std::vector<StageRun> runs;
  std::vector<std::string> cellNotes;
  for (const auto& name : DeviceStudy::labCells()) {
    CellModel cell = flow.cellModel(name);
    auto stages = StageFinder::find(cell);
    if (stages.empty()) cellNotes.push_back(shortCellName(name));
    for (const auto& st : stages) runs.push_back({cell, st, {}, false, 0});
  }
  VtcGrid grid;
  grid.vdds = vdds;
  grid.temps = dev.grid.temps;
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  std::vector<std::function<void()>> work;
  for (auto& r : runs)
    work.push_back([&] {
      std::string deck = VtcSweep::writeDeck(r.cell, r.stage, grid, paths.modelLib());
      std::string dir = cache.runOrReuse(deck, {VtcSweep::resultFile}, r.stage.label() + " VTC", r.hit, r.seconds);
      r.points = VtcSweep::read(WrdataTable::read(dir + "/" + VtcSweep::resultFile), grid,
                                dir + "/" + VtcSweep::resultFile);
    });
  runParallel(work, jobs);

  // vtc.csv: every stage, every point; V_M only where the gate works.
  std::ostringstream vtc;
  vtc << "stage,cell,input,output,side_inputs,temp_c,vdd_v,status,vm_v,gain_pk,vout_at_vin0_v,vout_at_vinvdd_v\n";
  size_t flagged = 0;
  for (const auto& r : runs)
    for (const auto& p : r.points) {
      if (!p.ok()) ++flagged;
      vtc << noCommas(r.stage.label()) << "," << r.stage.cell << "," << r.stage.input << "," << r.stage.output
          << "," << sideText(r.stage) << "," << formatDouble(p.temp) << "," << formatDouble(p.vdd) << ","
          << p.status << "," << (p.ok() ? formatDouble(p.vm, 8) : "") << "," << formatDouble(p.gain, 6)
          << "," << formatDouble(p.voutLowIn, 8) << "," << formatDouble(p.voutHighIn, 8) << "\n";
    }

  // trip-voltage.csv: the plain inverters, models beside the measurement.
  std::ostringstream trip;
  trip << "stage,cell,temp_c,vdd_v,status,vm_meas_v,gain_pk,region,vm_eq4_v,err_eq4_mv,vm_eq3_v,err_eq3_mv,"
          "vm_eq9_v,err_eq9_mv,vm_eq10_v,err_eq10_mv,s_v_per_dec,eta,alpha,beta,kappa,n,vtn_v,vtp_v,model_failures\n";
  std::ostringstream md;
  std::string command = "joulescale trip --out " + outDir + " --cache " + cacheDir +
                        (reportPath.empty() ? "" : " --report " + reportPath);
  md << "# Trip voltage V_M beside β-ratio modulation for UDVS, Eq. 4, Eq. 9 and Eq. 10 (issue 6)\n\n"
     << "Regenerate with `make trip` (runs `" << command << "`, then `python3 scripts/plot.py "
     << outDir << "` for the plot " << outDir << "/vm_vs_vdd.png).\n"
     << "Every number comes from this project's ngspice runs (tt models); the device parameters are "
        "those of `reports/device-parameters.md` (same decks, same run cache).\n\n"
     << "## Method\n\n"
     << "- One deck per stage (`decks/vtc.sp`): for every VDD (";
  for (size_t i = 0; i < vdds.size(); ++i) md << (i ? ", " : "") << formatDouble(vdds[i]);
  md << " V) and temperature (";
  for (size_t i = 0; i < grid.temps.size(); ++i) md << (i ? ", " : "") << formatDouble(grid.temps[i]);
  md << " C) a DC sweep of the input 0 .. VDD in VDD/" << grid.steps
     << " steps, all other supply pins at VDD (KAPWR, VPWR, VPB) or 0 (VGND, VNB), no load, `option gmin=1e-15`. "
        "V_M is `meas dc ... when v(out)=v(in)`; the peak gain is max |dVout/dVin|.\n"
     << "- A point is a working inverter only if the peak gain is at least 1 and the output is within "
     << fixed(VtcSweep::kSwingTolerance * 100, 0)
     << " % of VDD of each rail at the two ends of the sweep. Elsewhere no V_M is printed: the status says why.\n"
     << "- Stages: an input pin that gates the channel-connected stage driving an output pin along a "
        "negative-unate arc (arcs from the function deck), with the arc's side inputs held. Cells with no such "
        "stage: ";
  for (size_t i = 0; i < cellNotes.size(); ++i) md << (i ? ", " : "") << cellNotes[i];
  md << " (their pins see only buffered or multi-stage paths; the output inverters of inputiso0p/1n, "
        "the latch and clkbufkapwr_8 are driven from internal nodes).\n\n"
     << "| stage | plain inverter | W_p / W_n (um) |\n|---|---|---|\n";
  for (const auto& r : runs)
    md << "| " << r.stage.label() << " | " << (r.stage.plainInverter ? "yes" : "no (stacked or shared stage; measured only)")
       << " | " << (r.stage.plainInverter ? formatDouble(r.stage.wp * 1e6, 4) + " / " + formatDouble(r.stage.wn * 1e6, 4) : "")
       << " |\n";
  md << "\n## Models\n\n"
     << "- **Eq. 4** (subthreshold): V_M = (V_dd + S log(alpha beta)/(1+eta))/2 with alpha = I_off,p/I_off,n per unit "
        "width (channel current at V_gs = 0, |V_ds| = VDD), beta = W_p/W_n from the netlist, S and eta the means of the "
        "NMOS and PMOS values extracted at |V_ds| = VDD (eta: 50 mV to VDD). **Eq. 3** is the same balance without "
        "the S_n = S_p, eta_n = eta_p simplification.\n"
     << "- **Eq. 9** (superthreshold): V_T,n and V_T,p from each device's Eq. 8 fit at |V_ds| = 1.8 V; one n for both "
        "(Eq. 9 assumes n_p = n_n) refitted with those V_T kept, kappa = kappa_p/kappa_n. **Eq. 10** is Eq. 9 at "
        "kappa beta = 1 with the same V_T.\n"
     << "- Error = model - measured, in mV. Region: subthreshold when VDD < min(V_T,n, V_T,p), superthreshold when "
        "VDD > V_T,n + V_T,p (V_T by max-gm extrapolation), near-threshold between. Every model is printed at every "
        "VDD; the region says where it is meant to hold.\n";

  // Headline: the plain inverters at 25 C, 1.8 / 0.4 / 0.2 V.
  md << "\n## Headline: V_M against the models at 25 C\n\n"
     << "| stage | VDD (V) | measured (mV) | Eq. 4 (err) | Eq. 3 (err) | Eq. 9 (err) | Eq. 10 (err) |\n"
     << "|---|---|---|---|---|---|---|\n";
  for (const auto& r : runs) {
    if (!r.stage.plainInverter) continue;
    for (double v : {1.8, 0.4, 0.2})
      for (const auto& p : r.points) {
        if (p.temp != 25.0 || std::fabs(p.vdd - v) > 1e-9) continue;
        ModelRow m = models(dev, r.stage, p.temp, p.vdd);
        auto cellOf = [&](const MaybeValue& model) {
          MaybeValue e = errorOf(model, p);
          return mv(model) + (e ? " (" + fixed(*e * 1e3, 1) + ")" : "");
        };
        md << "| " << r.stage.label() << " | " << formatDouble(v) << " | "
           << (p.ok() ? fixed(p.vm * 1e3, 1) : "not an inverter: " + p.status) << " | " << cellOf(m.eq4)
           << " | " << cellOf(m.eq3) << " | " << cellOf(m.eq9) << " | " << cellOf(m.eq10) << " |\n";
      }
  }
  // Where the channel is no longer the strongest leakage path, Eq. 4 has nothing to say.
  md << "\nThe models balance channel currents only. The drain terminals also leak to the wells: the kit "
        "netlists give no ad/as/pd/ps, so BSIM4 uses a fixed 1e-14 A junction saturation current per device at "
        "every temperature (see reports/device-parameters.md, I_off,drain). Per plain inverter and temperature, "
        "the channel I_off of the PMOS and NMOS at |V_ds| = 0.3 V against that drain-terminal current:\n\n"
     << "| stage | T (C) | PMOS channel I_off (A) | PMOS drain I_off (A) | NMOS channel I_off (A) | NMOS drain I_off (A) |\n"
     << "|---|---|---|---|---|---|\n";
  for (const auto& r : runs) {
    if (!r.stage.plainInverter) continue;
    for (double t : grid.temps) {
      const auto& p = dev.find(r.stage.pmosModel, r.stage.unitWp, r.stage.lp, t, 0.3);
      const auto& n = dev.find(r.stage.nmosModel, r.stage.unitWn, r.stage.ln, t, 0.3);
      auto e = [](const MaybeValue& v) { return v ? formatDouble(*v, 3) : std::string("failed"); };
      md << "| " << r.stage.label() << " | " << formatDouble(t) << " | " << e(p.ioff) << " | " << e(p.ioffDrain)
         << " | " << e(n.ioff) << " | " << e(n.ioffDrain) << " |\n";
    }
  }
  md << "\nWhere the channel currents fall orders of magnitude below the drain-terminal current (the cold rows), "
        "the measured low-VDD V_M is set by that junction current and not by Eq. 1's subthreshold current, so "
        "Eq. 3/4 miss it by far. Those cold, low-VDD points are also the least certain numerically: with node "
        "currents near 1e-14 A, tightening ngspice's reltol/vntol (the decks keep the defaults) moved V_M there by a "
        "few mV during development, against well under 0.1 mV at 25 C.\n";

  size_t modelFailures = 0;
  for (const auto& r : runs) {
    if (!r.stage.plainInverter) continue;
    for (double temp : grid.temps) {
      md << "\n### " << r.stage.label() << " at " << formatDouble(temp) << " C\n\n"
         << "| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err |"
            " S (mV/dec) | eta (mV/V) | alpha | kappa | n |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
      for (const auto& p : r.points) {
        if (p.temp != temp) continue;
        ModelRow m = models(dev, r.stage, temp, p.vdd);
        if (!m.failures.empty()) ++modelFailures;
        std::string failures;
        for (const auto& f : m.failures) failures += (failures.empty() ? "" : " | ") + f;
        trip << noCommas(r.stage.label()) << "," << r.stage.cell << "," << formatDouble(temp) << ","
             << formatDouble(p.vdd) << "," << p.status << "," << (p.ok() ? formatDouble(p.vm, 8) : "") << ","
             << formatDouble(p.gain, 6) << "," << m.region << "," << csvCell(m.eq4) << ","
             << csvCell(errorOf(m.eq4, p) ? MaybeValue(*errorOf(m.eq4, p) * 1e3) : std::nullopt, 6) << ","
             << csvCell(m.eq3) << ","
             << csvCell(errorOf(m.eq3, p) ? MaybeValue(*errorOf(m.eq3, p) * 1e3) : std::nullopt, 6) << ","
             << csvCell(m.eq9) << ","
             << csvCell(errorOf(m.eq9, p) ? MaybeValue(*errorOf(m.eq9, p) * 1e3) : std::nullopt, 6) << ","
             << csvCell(m.eq10) << ","
             << csvCell(errorOf(m.eq10, p) ? MaybeValue(*errorOf(m.eq10, p) * 1e3) : std::nullopt, 6) << ","
             << csvCell(m.s) << "," << csvCell(m.eta) << "," << csvCell(m.alpha) << "," << csvCell(m.beta) << ","
             << csvCell(m.kappa) << "," << csvCell(m.n) << "," << csvCell(m.vtn) << "," << csvCell(m.vtp) << ","
             << noCommas(failures) << "\n";
        auto err = [&](const MaybeValue& model) {
          MaybeValue e = errorOf(model, p);
          return e ? fixed(*e * 1e3, 1) : std::string("-");
        };
        md << "| " << formatDouble(p.vdd) << " | " << m.region << " | "
           << (p.ok() ? fixed(p.vm * 1e3, 1) : "**not an inverter: " + p.status + "**") << " | "
           << fixed(p.gain, 2) << " | " << mv(m.eq4) << " | " << err(m.eq4) << " | " << mv(m.eq3) << " | "
           << err(m.eq3) << " | " << mv(m.eq9) << " | " << err(m.eq9) << " | " << mv(m.eq10) << " | "
           << err(m.eq10) << " | " << (m.s ? fixed(*m.s * 1e3, 1) : "failed") << " | "
           << (m.eta ? fixed(*m.eta * 1e3, 1) : "failed") << " | " << (m.alpha ? formatDouble(*m.alpha, 3) : "failed")
           << " | " << (m.kappa ? formatDouble(*m.kappa, 3) : "failed") << " | "
           << (m.n ? fixed(*m.n, 3) : "failed") << " |\n";
      }
    }
  }

  md << "\n## Every inverting stage: measured V_M (mV) per VDD and temperature\n\n"
     << "A point that is not a working inverter shows its status instead of a V_M; gain and output levels are in "
     << outDir << "/vtc.csv.\n";
  for (const auto& r : runs) {
    md << "\n### " << r.stage.label() << "\n\n| VDD (V) |";
    for (double t : grid.temps) md << " " << formatDouble(t) << " C |";
    md << "\n|---|";
    for (size_t i = 0; i < grid.temps.size(); ++i) md << "---|";
    md << "\n";
    for (double v : vdds) {
      md << "| " << formatDouble(v) << " |";
      for (double t : grid.temps)
        for (const auto& p : r.points)
          if (p.vdd == v && p.temp == t)
            md << " " << (p.ok() ? fixed(p.vm * 1e3, 1) : "**" + p.status + "** (gain " + fixed(p.gain, 2) + ")") << " |";
      md << "\n";
    }
  }

  // The worked examples of β-ratio modulation for UDVS, recomputed.
  double chi11 = TripModel::chiEq11(0.085, 8.97);
  double chi5 = TripModel::chiEq5(0.082, 0.127, 4.3, 4.0);
  double chi4 = std::fabs(TripModel::vmEq4(0.2, 0.082, 0.127, 4.3, 4.0) - 0.1);
  md << "\n## The worked examples of β-ratio modulation for UDVS\n\n"
     << "- Eq. 11 with S = 85 mV/decade and I_off,p/I_off,n = 8.97: chi = " << fixed(chi11 * 1e3, 2)
     << " mV (the paper: 40.5 mV). Unit test `TripModel.Eq11PaperExample`.\n"
     << "- The subthreshold example (S = 82 mV/decade, alpha = 4.3, beta_sub = 4, eta = 127 mV/V as the paper assumes "
        "for Fig. 3) does not give the paper's 26 mV: Eq. 5 as printed (log(alpha/beta)) gives "
     << fixed(chi5 * 1e3, 2) << " mV, and |V_M - V_dd/2| from Eq. 4/6 (log(alpha beta)) gives " << fixed(chi4 * 1e3, 2)
     << " mV. Reported only; nothing tests for 26 mV.\n";
  md << "\n## Flags and failures\n\n"
     << flagged << " (stage, VDD, temperature) points are not working inverters (listed in the tables above with their "
        "status). " << modelFailures << " model rows had an input that could not be extracted"
     << (modelFailures ? " (see model_failures in trip-voltage.csv)" : "") << ".\n";

  makeDirs(outDir);
  writeFileAtomic(outDir + "/vtc.csv", vtc.str());
  writeFileAtomic(outDir + "/trip-voltage.csv", trip.str());
  if (!reportPath.empty()) {
    std::string old;
    readFile(reportPath, old);   // keeps `joulescale junction`'s section
    writeFileAtomic(reportPath, KitSection::keepSections(old, md.str()));
  }
  size_t hits = 0;
  double seconds = 0;
  for (const auto& r : runs) hits += r.hit ? 1 : 0, seconds += r.seconds;
  std::printf("trip: %zu stages, %zu VTC decks (%zu from cache, ngspice %.1f s), %zu points flagged as not an "
              "inverter, %zu model rows with a failed input -> %s\n",
              runs.size(), runs.size(), hits, seconds, flagged, modelFailures, outDir.c_str());
  return modelFailures == 0 ? 0 : 3;
}

namespace {
const CommandRegistration registration{
    {"trip", "V_M from DC transfer sweeps beside β-ratio modulation for UDVS, Eq. 4, 9, 10", kTripHelp, runTripCommand}};
}  // namespace

}  // namespace js
