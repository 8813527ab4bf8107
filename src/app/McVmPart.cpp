// monte-carlo, part vm: sigma(V_M) of every plain inverting stage of the lab
// cells, per VDD and temperature, over the samples of the tt_mm section;
// sigma(V_T,n), sigma(V_T,p) of the same fingers from the same decks, and
// β-ratio modulation for UDVS, Eq. 7b, with eta from the device study.
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "app/MonteCarloParts.h"
#include "device/DeviceStudy.h"
#include "device/InvertingStage.h"
#include "device/McVtcDeck.h"
#include "util/ParallelJobs.h"
#include "fit/SampleStats.h"
#include "fit/TripModel.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {

std::string fixed(double v, int d) {
  char b[48];
  std::snprintf(b, sizeof b, "%.*f", d, v);
  return b;
}

// lpflow_clkinvkapwr_2_A_Y: a folder name for a stage.
std::string shortName(const InvertingStage& st) {
  std::string s = st.label();
  for (char& c : s)
    if (!std::isalnum(static_cast<unsigned char>(c))) c = '_';
  return s;
}

struct StageSamples {
  CellModel cell;
  InvertingStage stage;
  std::vector<McVtcSample> samples;
};

}  // namespace

int runVmPart(const FlowPaths& paths, const McOptions& o, McReport& report) {
  Characteriser flow(paths);
  std::vector<StageSamples> runs;
  for (const auto& name : DeviceStudy::labCells()) {
    CellModel cell = flow.cellModel(name);
    for (const auto& st : StageFinder::find(cell))
      if (st.plainInverter) runs.push_back({cell, st, std::vector<McVtcSample>(size_t(o.samples))});
  }
  if (runs.empty()) throw FlowError(2202, "monte-carlo vm", "no plain inverting stage among the lab cells");
  McVtcGrid grid;
  grid.vdds = o.vdds.empty() ? DeviceStudy::defaultVdds() : o.vdds;
  grid.temps = o.temps;

  if (o.writeSample >= 0) {
    for (const auto& r : runs) {
      std::string dir = o.outDir + "/sample-" + std::to_string(o.writeSample) + "-vm-" + shortName(r.stage);
      makeDirs(dir);
      writeFileAtomic(dir + "/deck.sp", McVtcDeck::write(r.cell, r.stage, grid, paths.modelLib(), "tt_mm",
                                                          o.seed + unsigned(o.writeSample), o.writeSample));
      writeFileAtomic(dir + "/.spiceinit", TemplateText::load("spiceinit").text());
      std::printf("%s/deck.sp\n", dir.c_str());
    }
    return 0;
  }
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  NgspiceRunner::version();   // cached before the threads start
  auto wallStart = std::chrono::steady_clock::now();
  std::vector<std::function<void()>> work;
  for (auto& r : runs)
    for (int i = 0; i < o.samples; ++i)
      work.push_back([&, i] {
        McVtcSample& s = r.samples[size_t(i)];
        s.seed = o.seed + unsigned(i);
        std::string deck = McVtcDeck::write(r.cell, r.stage, grid, paths.modelLib(), "tt_mm", s.seed, i);
        std::string dir = cache.runOrReuse(deck, McVtcDeck::outputFiles(grid),
                                           r.stage.label() + " MC sample " + std::to_string(i), s.hit, s.seconds);
        s.points = McVtcDeck::readVtc(WrdataTable::read(dir + "/" + McVtcDeck::resultFile), grid,
                                      dir + "/" + McVtcDeck::resultFile);
        for (double t : grid.temps) {
          std::string f = dir + "/" + McVtcDeck::ivFile(t);
          s.thresholds.push_back(McVtcDeck::readThresholds(WrdataTable::read(f), grid, t, f));
        }
      });
  runParallel(work, o.jobs);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wallStart).count();

  std::optional<DeviceStudyResult> dev;
  if (o.deviceStudy) dev = DeviceStudy::run(paths, DeviceGrid{}, DeviceStudy::defaultVdds(), o.jobs);

  std::ostringstream samplesCsv, vtCsv, summaryCsv, md, failures;
  samplesCsv << "stage,cell,sample,seed,temp_c,vdd_v,status,vm_v,gain_pk\n";
  vtCsv << "stage,cell,sample,seed,temp_c,vtn_stage_v,vtp_stage_v,vtn_finger_v,vtp_finger_v,vtn_twin_finger_v,failure\n";
  summaryCsv << "stage,cell,temp_c,vdd_v,region,samples_ok,samples_failed,vm_mean_v,vm_sigma_v,vm_sigma_ci95_low_v,"
                "vm_sigma_ci95_high_v,sigma_vtn_v,sigma_vtp_v,eta,eq7b_sigma_v,ratio_measured_to_eq7b\n";
  size_t flagged = 0, vtFailed = 0;
  double ngspiceSeconds = 0;
  size_t hits = 0;
  md << "## 1. sigma(V_M) against β-ratio modulation for UDVS, Eq. 7b\n\n"
     << "Stages: the plain inverting stages of the trip-voltage study (`reports/trip-voltage.md`): ";
  for (size_t k = 0; k < runs.size(); ++k) md << (k ? ", " : "") << runs[k].stage.label();
  md << ". Section `tt_mm` (MC_MM_SWITCH=1, MC_PR_SWITCH=0), " << o.samples << " samples, seeds " << o.seed
     << " .. " << o.seed + unsigned(o.samples) - 1 << ". Each sample deck (`decks/mc_vtc.sp`) sweeps the VTC "
     << "(DC, VDD/" << grid.steps << " steps, `meas ... when v(out)=v(in)`) at every VDD and temperature, and "
     << "the Id-Vgs at |V_ds| = " << formatDouble(grid.vdsLow) << " V of the stage's NMOS and PMOS fingers, "
     << "wired in parallel as in the cell and each group with its own mismatch draws; V_T by max-gm "
     << "extrapolation (as the device study).\n\n"
     << "- sigma: sample standard deviation (n - 1) over the samples where the stage is a working inverter "
     << "(gain >= 1, full swing; the rest are counted as failed and never get a V_M). 95 % interval: "
     << "percentile bootstrap, " << SampleStats::kBootstrapResamples << " resamples, fixed seed "
     << SampleStats::kBootstrapSeed << ".\n"
     << "- Eq. 7b (β-ratio modulation for UDVS, section 4): sigma(V_M) = (K/S) sqrt(sigma(V_T,n)^2 + sigma(V_T,p)^2) "
     << "with K = S/(2(1+eta)), so K/S = 1/(2(1+eta)) and S cancels. sigma(V_T,n), sigma(V_T,p): of the "
     << "finger groups over the same samples at that temperature; eta: the mean of the NMOS and PMOS DIBL "
     << "factors at |V_ds| = VDD from the device study (tt, `reports/device-parameters.md`).\n"
     << "- Region: subthreshold when VDD < min(mean V_T,n, mean V_T,p), superthreshold when VDD > their sum, "
     << "near-threshold between (the trip study's rule). Eq. 7b is derived for the subthreshold region; "
     << "above it the ratio is only reported.\n";

  for (auto& r : runs) {
    std::string label = r.stage.label();
    for (const auto& s : r.samples) {
      ngspiceSeconds += s.seconds;
      hits += s.hit ? 1 : 0;
    }
    // Per-sample tables.
    for (size_t i = 0; i < r.samples.size(); ++i) {
      const auto& s = r.samples[i];
      for (const auto& p : s.points) {
        samplesCsv << label << "," << r.cell.name << "," << i << "," << s.seed << "," << formatDouble(p.temp) << ","
                   << formatDouble(p.vdd) << "," << p.status << "," << (p.ok() ? formatDouble(p.vm, 9) : "") << ","
                   << formatDouble(p.gain, 6) << "\n";
        if (!p.ok()) ++flagged;
      }
      for (const auto& t : s.thresholds) {
        bool ok = t.failure.empty();
        if (!ok) {
          ++vtFailed;
          failures << "- " << label << " sample " << i << " (seed " << s.seed << ") at " << formatDouble(t.temp)
                   << " C: " << t.failure << "\n";
        }
        vtCsv << label << "," << r.cell.name << "," << i << "," << s.seed << "," << formatDouble(t.temp) << ","
              << (ok ? formatDouble(t.vtnGroup, 9) : "") << "," << (ok ? formatDouble(t.vtpGroup, 9) : "") << ","
              << (ok ? formatDouble(t.vtnOne, 9) : "") << "," << (ok ? formatDouble(t.vtpOne, 9) : "") << ","
              << (ok ? formatDouble(t.vtnTwin, 9) : "") << "," << t.failure << "\n";
      }
    }
    int nf = int(std::lround(r.stage.wn / r.stage.unitWn)), pf = int(std::lround(r.stage.wp / r.stage.unitWp));
    md << "\n### " << label << "\n\n"
       << "NMOS " << nf << " x " << formatDouble(r.stage.unitWn * 1e6) << "/" << formatDouble(r.stage.ln * 1e6)
       << " um (" << r.stage.nmosModel << "), PMOS " << pf << " x " << formatDouble(r.stage.unitWp * 1e6) << "/"
       << formatDouble(r.stage.lp * 1e6) << " um (" << r.stage.pmosModel << ").\n\n"
       << "| T (C) | mean V_T,n (mV) | sigma V_T,n stage (mV) | sigma V_T,n one finger (mV) | mean V_T,p (mV) | "
          "sigma V_T,p stage (mV) | sigma V_T,p one finger (mV) |\n|---|---|---|---|---|---|---|\n";
    std::map<double, std::pair<double, double>> sigmaVt, meanVt;
    for (size_t it = 0; it < grid.temps.size(); ++it) {
      std::vector<double> n, p, n1, p1;
      for (const auto& s : r.samples) {
        const auto& t = s.thresholds[it];
        if (!t.failure.empty()) continue;
        n.push_back(t.vtnGroup), p.push_back(t.vtpGroup), n1.push_back(t.vtnOne), p1.push_back(t.vtpOne);
      }
      double temp = grid.temps[it];
      sigmaVt[temp] = {SampleStats::sigma(n), SampleStats::sigma(p)};
      meanVt[temp] = {SampleStats::mean(n), SampleStats::mean(p)};
      md << "| " << formatDouble(temp) << " | " << fixed(SampleStats::mean(n) * 1e3, 1) << " | "
         << fixed(SampleStats::sigma(n) * 1e3, 2) << " | " << fixed(SampleStats::sigma(n1) * 1e3, 2) << " | "
         << fixed(SampleStats::mean(p) * 1e3, 1) << " | " << fixed(SampleStats::sigma(p) * 1e3, 2) << " | "
         << fixed(SampleStats::sigma(p1) * 1e3, 2) << " |\n";
    }
    for (double temp : grid.temps) {
      md << "\n#### " << label << " at " << formatDouble(temp) << " C\n\n"
         << "| VDD (V) | region | ok / failed | mean V_M (mV) | sigma V_M (mV) | 95 % interval (mV) | eta | "
            "Eq. 7b (mV) | measured / Eq. 7b |\n|---|---|---|---|---|---|---|---|---|\n";
      for (double vdd : grid.vdds) {
        std::vector<double> vm;
        int failed = 0;
        for (size_t i = 0; i < r.samples.size(); ++i)
          for (const auto& p : r.samples[i].points)
            if (p.temp == temp && p.vdd == vdd) {
              if (p.ok()) vm.push_back(p.vm);
              else ++failed;   // counted in the table; status per sample in mc-vm-samples.csv
            }
        double mu = SampleStats::mean(vm), sg = SampleStats::sigma(vm);
        Interval ci = SampleStats::bootstrapSigma(vm);
        auto [sn, sp] = sigmaVt[temp];
        auto [mn, mp] = meanVt[temp];
        std::string region = TripModel::region(vdd, mn, mp);
        std::optional<double> eta, eq7b;
        if (dev) {
          try {
            const auto& dn = dev->find(r.stage.nmosModel, r.stage.unitWn, r.stage.ln, temp, vdd);
            const auto& dp = dev->find(r.stage.pmosModel, r.stage.unitWp, r.stage.lp, temp, vdd);
            if (dn.eta && dp.eta) eta = 0.5 * (*dn.eta + *dp.eta);
          } catch (const FlowError& e) {
            failures << "- " << label << " at " << formatDouble(vdd) << " V, " << formatDouble(temp)
                     << " C: no eta (" << e.line() << ")\n";
          }
          if (eta) eq7b = std::sqrt(sn * sn + sp * sp) / (2 * (1 + *eta));
        }
        bool have = vm.size() >= 2;
        summaryCsv << label << "," << r.cell.name << "," << formatDouble(temp) << "," << formatDouble(vdd) << ","
                   << region << "," << vm.size() << "," << failed << "," << (have ? formatDouble(mu, 9) : "") << ","
                   << (have ? formatDouble(sg, 9) : "") << "," << (have ? formatDouble(ci.low, 9) : "") << ","
                   << (have ? formatDouble(ci.high, 9) : "") << "," << formatDouble(sn, 9) << ","
                   << formatDouble(sp, 9) << "," << (eta ? formatDouble(*eta, 6) : "") << ","
                   << (eq7b ? formatDouble(*eq7b, 9) : "") << ","
                   << (have && eq7b ? formatDouble(sg / *eq7b, 6) : "") << "\n";
        md << "| " << formatDouble(vdd) << " | " << region << " | " << vm.size() << " / " << failed << " | "
           << (have ? fixed(mu * 1e3, 1) : "-") << " | " << (have ? fixed(sg * 1e3, 2) : "-") << " | "
           << (have ? fixed(ci.low * 1e3, 2) + " .. " + fixed(ci.high * 1e3, 2) : "-") << " | "
           << (eta ? fixed(*eta, 3) : "-") << " | " << (eq7b ? fixed(*eq7b * 1e3, 2) : "-") << " | "
           << (have && eq7b ? fixed(sg / *eq7b, 2) : "-") << " |\n";
      }
    }
  }
  md << "\nPer-sample values: `" << o.outDir << "/mc-vm-samples.csv` (V_M), `" << o.outDir
     << "/mc-vt-samples.csv` (V_T); the table above: `" << o.outDir << "/mc-vm.csv`.\n";
  std::string f = failures.str();
  md << "\n" << flagged << " (sample, VDD, temperature) points are not working inverters (the ok / failed column; "
        "the status of each is in mc-vm-samples.csv, and none has a V_M) and " << vtFailed
     << " V_T extractions failed" << (f.empty() ? ".\n" : ":\n\n" + f);

  writeFileAtomic(o.outDir + "/mc-vm-samples.csv", samplesCsv.str());
  writeFileAtomic(o.outDir + "/mc-vt-samples.csv", vtCsv.str());
  writeFileAtomic(o.outDir + "/mc-vm.csv", summaryCsv.str());
  report.vmSection = md.str();
  size_t decks = runs.size() * size_t(o.samples);
  std::ostringstream rt;
  rt << "- vm: " << decks << " sample decks (" << hits << " from cache), " << fixed(wall, 1) << " s wall with "
     << o.jobs << " parallel ngspice, " << fixed(ngspiceSeconds, 1) << " s of ngspice in the decks that ran ("
     << (decks > hits ? fixed(ngspiceSeconds / double(decks - hits), 2) : std::string("-")) << " s per deck).\n";
  report.runtimeSection += rt.str();
  std::printf("monte-carlo vm: %zu decks (%zu from cache), %.1f s wall, %zu points not an inverter, %zu V_T failed -> %s\n",
              decks, hits, wall, flagged, vtFailed, o.outDir.c_str());
  return vtFailed == 0 ? 0 : 3;
}

}  // namespace js
