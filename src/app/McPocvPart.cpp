// monte-carlo, part pocv: ocv_sigma_* tables for the lab-nominal Liberty from
// the mismatch samples of the spread part (sigma/mu of each arc and table at
// the reference point, times the nominal table), a separate library; OpenSTA
// reads it (zero warnings) and gives the chain's path delay with POCV on; the
// same chain simulated at transistor level over the samples (tt_mm, one deck
// per sample and edge) gives the sigma OpenSTA's must match within 20 % (an
// accuracy gate).  The library is checked in the work folder and published
// beside the nominal one only when both edges pass and it is not left out.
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
#include "util/ReportFigure.h"
#include "verify/DirectDeck.h"
#include "verify/StaDelay.h"
#include "verify/StaSession.h"

namespace js {

namespace {

// The tables as checked, in the work folder; not a product until published.
constexpr const char* kUncheckedName = "not-published-pocv-tables.lib";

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

double PocvEdge::error() const {
  if (failedSamples > 0 || !std::isfinite(staSigma) || !std::isfinite(spiceSigma) || !(spiceSigma > 0)) return NAN;
  return std::fabs(staSigma / spiceSigma - 1);
}

PocvVerdict pocvVerdict(const std::vector<PocvEdge>& edges, const std::vector<LeftOutItem>& leftOut, double bound) {
  if (edges.size() != 2 || edges[0].edge != "rise" || edges[1].edge != "fall") {
    std::string got;
    for (const auto& e : edges) got += (got.empty() ? "" : ", ") + e.edge;
    throw FlowError(3625, "monte-carlo pocv", "the chain check needs a rise and a fall edge, got [" + got + "]");
  }
  PocvVerdict v;
  std::string missed;
  for (const auto& e : edges) {
    const std::string id = "pocv-chain-sigma-error-" + e.edge;
    const double error = e.error();
    if (!std::isfinite(error)) {
      v.fail = true;
      std::string why = e.failedSamples > 0 ? std::to_string(e.failedSamples) + " chain samples failed"
                                            : "no positive transistor-level sigma";
      v.lines += "- `" + id + "`: not computed (" + why + ")\n";
      missed += (missed.empty() ? "" : ", ") + e.edge + " not computed";
      continue;
    }
    const ReportFigure figure{id, 100 * error, "%", "<=", 100 * bound, true};
    const bool pass = error <= bound;
    if (!pass) missed += (missed.empty() ? "" : ", ") + e.edge + " " + fixed(100 * error, 1) + " %";
    bool rowGate = false;
    for (const auto& item : leftOut) rowGate = rowGate || item.gate == id;
    if (!leftOut.empty() && (rowGate || !pass)) v.lines += figure.leftOutLine(leftOut.front().text());
    else v.lines += figure.line();
    v.fail = v.fail || (!pass && leftOut.empty());
  }
  v.publish = missed.empty() && leftOut.empty();
  if (!missed.empty()) v.whyNot = "its chain check misses " + fixed(100 * bound, 0) + " % (" + missed + ")";
  if (!leftOut.empty()) {
    const std::string& where = leftOut.front().where;
    v.whyNot += (v.whyNot.empty() ? "" : "; ") + std::string("`") + leftOut.front().text() + "` is left out (" +
                where.substr(0, where.rfind(':')) + ")";
  }
  return v;
}

std::map<OcvKey, double> mismatchSigmaOverMu(const std::vector<SpreadRow>& spread, double vdd) {
  std::map<OcvKey, double> ratios;
  for (const auto& r : spread) {
    if (std::fabs(r.vdd - vdd) > 1e-9 || r.what == "leakage_power") continue;
    auto it = r.values.find("mismatch");
    if (it == r.values.end() || it->second.size() < 2) continue;
    double rel = SampleStats::sigma(it->second) / std::fabs(SampleStats::mean(it->second));
    double& slot = ratios[{r.cell, r.pin, r.relatedPin, r.what}];
    slot = std::max(slot, rel);   // two edges onto one table: the larger
  }
  return ratios;
}

int runPocvPart(const FlowPaths& paths, const McOptions& o, McReport& report) {
  const std::string cornerName = "lab-nominal";
  std::string nominal = o.libDir + "/joulescale_" + cornerName + ".lib";
  std::string text;
  if (!readFile(nominal, text)) throw FlowError(2242, nominal, "no lab Liberty there (run make lab first)");
  Corner corner = CornerReader::read(o.cornerPath);
  if (corner.name != cornerName) throw FlowError(2243, o.cornerPath, "the POCV part is for the lab-nominal corner");
  double vdd = corner.vdds.at(0), temp = corner.temps.at(0);

  // sigma/mu under mismatch at the lab corner's VDD.
  const std::map<OcvKey, double> ratios = mismatchSigmaOverMu(report.spread, vdd);
  // What leaves this library out (the command read the list once before any sample ran).
  const LeftOutList list = LeftOutList::read(o.leftOutPath);
  const std::vector<LeftOutItem> leftOut = list.pocv(corner);
  size_t tables = 0;
  std::string pocvName = "joulescale_" + cornerName + "_pocv";
  std::string pocv = OcvSigmaWriter::write(text, ratios, pocvName, &tables);
  // The product is published only after its check: an older one goes now,
  // and OpenSTA reads the tables from the work folder (absolute: it runs in its own).
  const std::string published = o.libDir + "/" + pocvName + ".lib";
  std::error_code removeError;
  std::filesystem::remove(published, removeError);
  if (removeError) throw FlowError(3626, published, "cannot remove the older POCV library: " + removeError.message());
  std::string workDir = o.outDir + "/pocv";
  makeDirs(workDir);
  std::string pocvPath =
      std::filesystem::absolute(workDir + "/" + kUncheckedName).lexically_normal().string();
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

  std::ostringstream md, csv, failures, rows;
  csv << "sample,seed,input_edge,status,path_delay_s\n";
  std::vector<PocvEdge> edges;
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
    edges.push_back({e == 0 ? "rise" : "fall", staSigma, sg, failed});
    double error = edges.back().error();
    rows << "| " << edges.back().edge << " | " << fixed(mean0 * 1e12, 2) << " | " << fixed(q1 * 1e12, 2) << " | "
         << fixed(q3 * 1e12, 2) << " | " << fixed(staSigma * 1e12, 3) << " | " << fixed(mu * 1e12, 2) << " | "
         << fixed(sg * 1e12, 3) << " | " << fixed(ci.low * 1e12, 3) << " .. " << fixed(ci.high * 1e12, 3) << " | "
         << d.size() << " / " << failed << " | " << (sg > 0 ? fixed(staSigma / sg, 3) : "-") << " | "
         << (std::isfinite(error) && error <= kPocvBound ? "yes" : "**no**") << " |\n";
  }
  const PocvVerdict verdict = pocvVerdict(edges, leftOut);
  writeFileAtomic(workDir + "/chain-samples.csv", csv.str());
  if (verdict.publish) {
    writeFileAtomic(published, pocv);
    std::filesystem::remove(pocvPath, removeError);   // one copy: the product
  }

  md << "## 3. Variation in Liberty: POCV tables read by OpenSTA\n\n";
  if (verdict.publish)
    md << "- `" << published << "` (published: both chain edges within " << fixed(kPocvBound * 100, 0) << " %): ";
  else
    md << "- **Not written**: `" << published << "`, because " << verdict.whyNot << ". The tables OpenSTA read "
       << "below are in `" << workDir << "/" << kUncheckedName << "` (the work folder, not a product): ";
  md << "the lab-nominal library with an `ocv_sigma_cell_rise/_fall` and "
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
     << "|---|---|---|---|---|---|---|---|---|---|---|\n"
     << rows.str() << "\n" << verdict.lines
     << "\nOpenSTA sigma = (arrival at quantile 3 - scalar arrival) / 3; the quantile-1 column shows the same "
        "sigma once. Per-sample chain delays: `" << workDir << "/chain-samples.csv`.\n";
  std::string f = failures.str();
  if (!f.empty()) md << "\nChain samples that failed (no delay):\n\n" << f;
  report.pocvSection = md.str();
  std::ostringstream rt;
  rt << "- pocv: " << 2 * o.samples << " chain decks (one per sample and edge), " << fixed(wall, 1) << " s wall with "
     << o.jobs << " parallel ngspice.\n";
  report.runtimeSection += rt.str();
  std::printf("monte-carlo pocv: %zu sigma tables; chain %d samples x 2 edges, %.1f s wall; %s\n", tables, o.samples,
              wall, verdict.publish ? ("published " + published).c_str()
                                    : ("not published (" + verdict.whyNot + "), tables in " + pocvPath).c_str());
  return verdict.fail ? 3 : 0;
}

}  // namespace js
