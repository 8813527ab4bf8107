// monte-carlo, part pocv: ocv_sigma_* tables for the lab-nominal Liberty from
// the mismatch samples of the spread part (sigma/mu of each arc and table at
// the reference point, times the nominal table), written as a separate
// library beside the nominal one; OpenSTA reads it (zero warnings) and gives
// the chain's path delay with POCV on; the same chain simulated at transistor
// level over the samples (tt_mm, one deck per sample and edge) gives the
// sigma OpenSTA's should match within 20 %.
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

#include "app/MonteCarloParts.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "util/ParallelJobs.h"
#include "fit/SampleStats.h"
#include "liberty/KitLibrary.h"
#include "liberty/OcvSigmaWriter.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectDeck.h"
#include "verify/StaDelay.h"
#include "verify/StaSession.h"

namespace js {

namespace {

constexpr double kPocvTolerance = 0.20;   // sigma of path delay, OpenSTA against the samples (the figure)

std::string fixed(double v, int d) {
  char b[48];
  std::snprintf(b, sizeof b, "%.*f", d, v);
  return b;
}

// The rise and fall path of one OpenSTA session.
std::vector<StaPath> parsePocv(const std::string& out, const std::string& where) {
  std::vector<StaPath> p = StaDelay::parsePaths(out);
  if (p.size() != 2 || !p[0].found || !p[1].found) throw FlowError(2241, where, "a rise or fall path is missing");
  return p;
}

}  // namespace

int runPocvPart(const FlowPaths& paths, const McOptions& o, McReport& report) {
  const std::string cornerName = "lab-nominal";
  std::string nominal = o.libDir + "/joulescale_" + cornerName + ".lib";
  std::string text;
  if (!readFile(nominal, text)) throw FlowError(2242, nominal, "no lab Liberty there (run make lab first)");
  Corner corner = CornerReader::read(o.cornerPath);
  if (corner.name != cornerName) throw FlowError(2243, o.cornerPath, "the POCV part is for the lab-nominal corner");
  double vdd = corner.vdds.at(0), temp = corner.temps.at(0);

  // sigma/mu under mismatch at the lab corner's VDD.
  std::map<OcvKey, double> ratios;
  for (const auto& r : report.spread) {
    if (std::fabs(r.vdd - vdd) > 1e-9 || r.what == "leakage_power") continue;
    auto it = r.values.find("mismatch");
    if (it == r.values.end() || it->second.size() < 2) continue;
    double rel = SampleStats::sigma(it->second) / std::fabs(SampleStats::mean(it->second));
    double& slot = ratios[{r.cell, r.pin, r.relatedPin, r.what}];
    slot = std::max(slot, rel);   // two edges onto one table: the larger
  }
  size_t tables = 0;
  std::string pocvName = "joulescale_" + cornerName + "_pocv";
  std::string pocv = OcvSigmaWriter::write(text, ratios, pocvName, &tables);
  // Absolute: OpenSTA runs in its own work folder.
  std::string pocvPath = std::filesystem::absolute(o.libDir + "/" + pocvName + ".lib").lexically_normal().string();
  writeFileAtomic(pocvPath, pocv);

  // OpenSTA: the chain through six lab cells, scalar and POCV.
  DirectDeck deck(paths.netlist(), paths.modelLib(), paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  ChainSpec chain = ChainSpec::labChain();
  std::vector<CellModel> models = deck.chainModels(chain);
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
  CharGrid gFirst, gLast;
  Thresholds th, thLast;
  // The kit grid needs the cells' arcs (function deck, cached), which the chain models lack.
  Characteriser flow(paths);
  th = thLast = kit.thresholds();
  gFirst = kit.cellGrid(flow.cellModel(chain.stages.front().cell));
  gLast = kit.cellGrid(flow.cellModel(chain.stages.back().cell));
  double slew = gFirst.slews[gFirst.slews.size() / 2], load = gLast.loads[gLast.loads.size() / 2];
  std::string workDir = o.outDir + "/pocv";
  makeDirs(workDir);
  // One session per mode: OpenSTA 3.1 must not change sta_pocv_mode after a report.
  std::vector<std::vector<StaPath>> blocks;
  for (const auto& [mode, quantile] : std::vector<std::pair<std::string, std::string>>{
           {"scalar", "0"}, {"normal", "1"}, {"normal", "3"}}) {
    std::string dir = workDir + "/sta_" + mode + "_q" + quantile;
    std::string staOut = StaSession::run(
        "pocv_chain.tcl",
        {{"LIBERTY", pocvPath}, {"VERILOG", "chain.v"}, {"TOP", "js_chain"}, {"SLEW", formatDouble(slew / 1e-9)},
         {"LOAD", formatDouble(load / 1e-12)}, {"INPUT", "in"}, {"OUTPUT", "out"}, {"MODE", mode},
         {"QUANTILE", quantile}},
        {{"chain.v", StaDelay::chainVerilog(chain, models, "js_chain")}}, dir, "POCV chain in " + pocvPath);
    blocks.push_back(parsePocv(staOut, dir + "/sta.log"));
  }

  // Transistor level: the chain over the samples, one deck per sample and edge.
  Corner mc = corner;
  mc.process = "tt_mm";
  mc.sourcePath.clear();
  std::vector<std::vector<ChainDirectResult>> runs(size_t(o.samples), std::vector<ChainDirectResult>(2));
  NgspiceRunner::version();
  auto wallStart = std::chrono::steady_clock::now();
  std::vector<std::function<void()>> work;
  for (int i = 0; i < o.samples; ++i)
    for (int e = 0; e < 2; ++e)
      work.push_back([&, i, e] {
        DirectDeck d = deck;
        d.setSeed(o.seed + unsigned(i));
        runs[size_t(i)][size_t(e)] = d.runChain(chain, e == 0, slew, load, mc, th);
      });
  runParallel(work, o.jobs);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wallStart).count();

  std::ostringstream md, csv, failures, figures;
  csv << "sample,seed,input_edge,status,path_delay_s\n";
  md << "## 3. Variation in Liberty: POCV tables read by OpenSTA\n\n"
     << "- `" << o.libDir << "/" << pocvName << ".lib`: the lab-nominal library with an `ocv_sigma_cell_rise/_fall` and "
        "`ocv_sigma_rise/fall_transition` group (sigma_type early_and_late) after each of its " << tables
     << " delay and transition tables. Values: sigma/mu of that arc and table under **mismatch** at "
     << formatDouble(vdd) << " V, " << formatDouble(temp) << " C, at the cell's reference point (part 2), times "
        "the nominal table: the relative sigma is taken as constant over the slew/load grid (an assumption the "
        "chain check below tests). One `lu_table_template` per index grid carries the axes: OpenSTA 3.1 "
        "stops its POCV delay calculation with `unsupported table axes` when an ocv_sigma group gives its own "
        "index_1/index_2 on the shared template, so the sigma groups take their axes from templates only.\n"
     << "- OpenSTA (" << "tcl/pocv_chain.tcl" << ") read it with zero warnings (any Warning line fails the "
        "session). OpenSTA 3.1 has no `sta_pocv_enabled`; its switch is `sta_pocv_mode` (scalar | normal | "
        "skew_normal) with `sta_pocv_quantile`. Path: " << chain.name << ", input slew " << fixed(slew * 1e12, 1)
     << " ps, load " << fixed(load * 1e15, 2) << " fF (middles of the kit grids of the first and last cell).\n"
     << "- Transistor level: the same chain (`decks/direct_chain.sp`, DirectDeck) under `tt_mm`, one deck per "
        "sample and input edge with `.option seed=" << o.seed << "+i`, " << o.samples << " samples.\n\n"
     << "| input edge | OpenSTA mean (ps) | OpenSTA +1 sigma (ps) | OpenSTA +3 sigma (ps) | OpenSTA sigma (ps) "
        "| SPICE mean (ps) | SPICE sigma (ps) | 95 % interval (ps) | ok / failed | OpenSTA / SPICE sigma | within 20 % |\n"
     << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  int rc = 0;
  for (int e = 0; e < 2; ++e) {
    std::vector<double> d;
    int failed = 0;
    for (size_t i = 0; i < runs.size(); ++i) {
      const DirectResult& r = runs[i][size_t(e)].path;
      csv << i << "," << o.seed + unsigned(i) << "," << (e == 0 ? "rise" : "fall") << "," << r.status << ","
          << (r.ok() ? formatDouble(r.delay, 9) : "") << "\n";
      if (r.ok()) d.push_back(r.delay);
      else {
        ++failed;
        failures << "- chain, input " << (e == 0 ? "rise" : "fall") << ", sample " << i << ": " << r.status << " ("
                 << r.detail << ")\n";
      }
    }
    double mean0 = blocks[0][size_t(e)].arrival, q1 = blocks[1][size_t(e)].arrival, q3 = blocks[2][size_t(e)].arrival;
    double staSigma = (q3 - mean0) / 3;
    double sg = SampleStats::sigma(d), mu = SampleStats::mean(d);
    Interval ci = SampleStats::bootstrapSigma(d);
    double ratio = sg > 0 ? staSigma / sg : NAN;
    bool ok = failed == 0 && std::isfinite(ratio) && std::fabs(ratio - 1) <= kPocvTolerance;
    md << "| " << (e == 0 ? "rise" : "fall") << " | " << fixed(mean0 * 1e12, 2) << " | " << fixed(q1 * 1e12, 2)
       << " | " << fixed(q3 * 1e12, 2) << " | " << fixed(staSigma * 1e12, 3) << " | " << fixed(mu * 1e12, 2) << " | "
       << fixed(sg * 1e12, 3) << " | " << fixed(ci.low * 1e12, 3) << " .. " << fixed(ci.high * 1e12, 3) << " | "
       << d.size() << " / " << failed << " | " << (std::isfinite(ratio) ? fixed(ratio, 3) : "-") << " | "
       << (ok ? "yes" : "**no**") << " |\n";
    std::string edge = e == 0 ? "rise" : "fall";
    figures << "- Figure `pocv-chain-sigma-error-" << edge << "`: "
            << (std::isfinite(ratio) ? fixed(std::fabs(ratio - 1) * 100, 1) : std::string("100.0"))
            << " % (target <= " << fixed(kPocvTolerance * 100, 0) << " %)\n";
    if (!ok) {
      rc = 3;
      report.unmet.push_back("| `pocv-chain-sigma-error-" + edge + "` (reports/monte-carlo.md) | <= 20 % | " +
                             (std::isfinite(ratio) ? fixed((ratio - 1) * 100, 1) + " %" : "not computed") +
                             " | make monte-carlo | see reports/monte-carlo.md, part 3 |");
    }
  }
  md << "\n" << figures.str() << "\nOpenSTA sigma = (arrival at quantile 3 - scalar arrival) / 3; the quantile-1 column shows the same "
        "sigma once. Per-sample chain delays: `" << workDir << "/chain-samples.csv`.\n";
  std::string f = failures.str();
  if (!f.empty()) md << "\nChain samples that failed (no delay):\n\n" << f;
  writeFileAtomic(workDir + "/chain-samples.csv", csv.str());
  report.pocvSection = md.str();
  std::ostringstream rt;
  rt << "- pocv: " << 2 * o.samples << " chain decks (one per sample and edge), " << fixed(wall, 1) << " s wall with "
     << o.jobs << " parallel ngspice.\n";
  report.runtimeSection += rt.str();
  std::printf("monte-carlo pocv: %zu sigma tables -> %s; chain %d samples x 2 edges, %.1f s wall\n", tables,
              pocvPath.c_str(), o.samples, wall);
  return rc;
}

}  // namespace js
