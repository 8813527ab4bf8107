// monte-carlo, part spread: sigma/mu of delay, transition and leakage of every
// arc edge and leakage state of the lab cells, under global process variation
// (the kit's MC_PR_SWITCH), local mismatch (MC_MM_SWITCH), and both, at each spread VDD and
// 25 C -- a table in the style of Table 2 of delay and power variations in 90nm CMOS.  One deck per sample
// (McSpreadDeck); the kit switches change inside it by alterparam + reset.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "app/MonteCarloParts.h"
#include "cell/CellName.h"
#include "device/DeviceStudy.h"
#include "util/ParallelJobs.h"
#include "fit/SampleStats.h"
#include "liberty/KitLibrary.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"
#include "verify/McSpreadDeck.h"

namespace js {

namespace {

const char* kModes[] = {"global", "mismatch", "both"};
constexpr double kTemp = 25;

std::string fixed(double v, int d) {
  char b[48];
  std::snprintf(b, sizeof b, "%.*f", d, v);
  return b;
}
std::string pct(const std::vector<double>& v) {
  if (v.size() < 2) return "-";
  return fixed(100 * SampleStats::sigma(v) / std::fabs(SampleStats::mean(v)), 2);
}
double relSigma(const std::vector<double>& v) {
  return v.size() < 2 ? NAN : SampleStats::sigma(v) / std::fabs(SampleStats::mean(v));
}

struct SampleRun {
  std::vector<std::vector<std::vector<SpreadValue>>> values;   // [config][item][value]
  bool hit = false;
  double seconds = 0;
};

}  // namespace

int runSpreadPart(const FlowPaths& paths, const McOptions& o, McReport& report) {
  Characteriser flow(paths);
  const std::string kitCorner = "tt_025C_1v80";
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(kitCorner));
  std::vector<SpreadCell> cells;
  for (const auto& name : o.spreadCells.empty() ? DeviceStudy::labCells() : o.spreadCells) {
    SpreadCell sc;
    sc.cell = flow.cellModel(name);
    CharGrid grid;
    sc.th = kit.thresholds();
    grid = kit.cellGrid(sc.cell);
    if (grid.slews.empty() || grid.loads.empty()) throw FlowError(2222, name, "kit grid without slews or loads");
    sc.slew = grid.slews[grid.slews.size() / 2];
    sc.load = grid.loads[grid.loads.size() / 2];
    cells.push_back(sc);
  }
  std::vector<double> vdds = o.spreadVdds;
  // POCV needs the mismatch spread at the lab corner's 1.8 V.
  if (o.partPocv && std::find(vdds.begin(), vdds.end(), 1.8) == vdds.end()) vdds.insert(vdds.begin(), 1.8);
  std::vector<SpreadConfig> configs = McSpreadDeck::configs({"mismatch", "both", "global"}, vdds);
  std::vector<SpreadItem> items = McSpreadDeck::items(cells);

  if (o.writeSample >= 0) {
    std::string dir = o.outDir + "/sample-" + std::to_string(o.writeSample) + "-spread";
    makeDirs(dir);
    writeFileAtomic(dir + "/deck.sp", McSpreadDeck::write(cells, configs, paths.modelLib(), kTemp,
                                                          o.seed + unsigned(o.writeSample), o.writeSample));
    writeFileAtomic(dir + "/.spiceinit", TemplateText::load("spiceinit").text());
    std::printf("%s/deck.sp\n", dir.c_str());
    return 0;
  }
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  NgspiceRunner::version();
  std::vector<std::string> outputs;
  for (size_t k = 0; k < configs.size(); ++k) outputs.push_back(McSpreadDeck::resultFile(k));
  std::vector<SampleRun> runs(size_t(o.samples));
  auto wallStart = std::chrono::steady_clock::now();
  std::vector<std::function<void()>> work;
  for (int i = 0; i < o.samples; ++i)
    work.push_back([&, i] {
      SampleRun& r = runs[size_t(i)];
      std::string deck = McSpreadDeck::write(cells, configs, paths.modelLib(), kTemp, o.seed + unsigned(i), i);
      std::string dir = cache.runOrReuse(deck, outputs, "MC spread sample " + std::to_string(i), r.hit, r.seconds);
      for (size_t k = 0; k < configs.size(); ++k) {
        std::string f = dir + "/" + McSpreadDeck::resultFile(k);
        r.values.push_back(McSpreadDeck::read(WrdataTable::read(f), items, cells, configs[k], f));
      }
    });
  runParallel(work, o.jobs);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wallStart).count();

  // Rows: item x value x VDD; values per mode over the samples.
  std::vector<SpreadRow> rows;
  std::map<std::string, size_t> rowIndex;
  std::ostringstream samplesCsv, failures;
  samplesCsv << "sample,seed,mode,vdd_v,cell,pin,related_pin,when,table,status,value\n";
  size_t failed = 0;
  for (size_t i = 0; i < runs.size(); ++i)
    for (size_t k = 0; k < configs.size(); ++k)
      for (size_t j = 0; j < items.size(); ++j)
        for (const auto& v : runs[i].values[k][j]) {
          const SpreadItem& it = items[j];
          const CellModel& cell = cells[it.cellIndex].cell;
          std::string when = it.leakage ? it.state.when : it.arc.label();
          std::string key = cell.name + "|" + when + "|" + v.table + "|" + formatDouble(configs[k].vdd);
          auto f = rowIndex.find(key);
          if (f == rowIndex.end()) {
            SpreadRow r;
            r.cell = cell.name;
            r.what = v.table;
            r.pin = it.leakage ? "" : it.arc.pin;
            r.relatedPin = it.leakage ? "" : it.arc.relatedPin;
            r.when = when;
            r.vdd = configs[k].vdd;
            f = rowIndex.emplace(key, rows.size()).first;
            rows.push_back(r);
          }
          SpreadRow& row = rows[f->second];
          if (v.status == "ok") row.values[configs[k].mode].push_back(v.value);
          else {
            ++row.failed[configs[k].mode];
            if (++failed <= 40)
              failures << "- " << shortCellName(cell.name) << " " << when << " " << v.table << " at "
                     << formatDouble(configs[k].vdd) << " V, " << configs[k].mode << ", sample " << i << ": "
                     << v.status << "\n";
          }
          samplesCsv << i << "," << o.seed + unsigned(i) << "," << configs[k].mode << ","
                     << formatDouble(configs[k].vdd) << "," << cell.name << "," << row.pin << "," << row.relatedPin
                     << "," << when << "," << v.table << "," << v.status << ","
                     << (v.status == "ok" ? formatDouble(v.value, 9) : "") << "\n";
        }

  std::ostringstream csv, md;
  csv << "cell,pin,related_pin,when,table,vdd_v";
  for (const char* m : kModes) csv << ",mean_" << m << ",sigma_" << m << ",sigma_over_mu_" << m << ",ok_" << m;
  csv << ",ratio_global_to_mismatch\n";
  for (const auto& r : rows) {
    csv << r.cell << "," << r.pin << "," << r.relatedPin << "," << r.when << "," << r.what << ","
        << formatDouble(r.vdd);
    for (const char* m : kModes) {
      auto it = r.values.find(m);
      std::vector<double> v = it == r.values.end() ? std::vector<double>{} : it->second;
      csv << "," << (v.empty() ? "" : formatDouble(SampleStats::mean(v), 9)) << ","
          << (v.size() < 2 ? "" : formatDouble(SampleStats::sigma(v), 9)) << ","
          << (v.size() < 2 ? "" : formatDouble(relSigma(v), 6)) << "," << v.size();
    }
    double g = relSigma(r.values.count("global") ? r.values.at("global") : std::vector<double>{});
    double mm = relSigma(r.values.count("mismatch") ? r.values.at("mismatch") : std::vector<double>{});
    csv << "," << (std::isfinite(g) && std::isfinite(mm) && mm > 0 ? formatDouble(g / mm, 6) : "") << "\n";
  }

  md << "## 2. Spread table in the style of Table 2 of delay and power variations in 90nm CMOS\n\n"
     << "Delay and power variations in 90nm CMOS compares within-chip and chip-to-chip standard deviations of ring-oscillator frequency and "
        "power (its Table 2, line 220 of its file, each normalised to the within-chip sigma of the frequency). "
        "Its values are measured silicon and are not repeated here; below is the same structure filled with our "
        "simulated sigma/mu: **mismatch** (`MC_MM_SWITCH=1`, local, the within-chip analogue), **global** "
        "(`MC_PR_SWITCH=1`, the kit's process Monte Carlo, the chip-to-chip analogue) and **both**, and the ratio "
        "global/mismatch as the paper's two rows give it. Reported, not passed or failed.\n\n"
     << "- One deck per sample (`decks/mc_spread.sp`, " << o.samples << " samples, seeds " << o.seed << " .. "
     << o.seed + unsigned(o.samples) - 1 << "): section `tt_mm` loaded once (not `mc`: it lacks the latch's legacy "
        "`sky130_fd_pr__special_nfet_01v8`; for the other devices MC_PR_SWITCH drives the same "
        "`parameters_fet_tt.spice` draws, and the latch's special NMOS gets mismatch but no global variation); "
        "the switches and VDD change by "
        "`alterparam` + `reset` (the seed option is re-read at the reset, so the three modes of one sample "
        "share their underlying draws); `set temp` and `option gmin` are set again after every reset. "
        "Configurations per deck: ";
  for (size_t k = 0; k < configs.size(); ++k)
    md << (k ? ", " : "") << configs[k].mode << " " << formatDouble(configs[k].vdd) << " V";
  md << ". " << fixed(kTemp, 0) << " C.\n"
     << "- Every arc edge (related pin rising and falling; the latch enable opening with D = 1 and 0) and "
        "every leakage state (`when` as in our Liberty) sits on its own instance, so each has its own "
        "mismatch draws. Delay at the cell's reference point: the middle of the kit's 7x7 index grid (slew "
        "and load per cell below). Leakage: power drawn from every power pin (VPWR, KAPWR, VPB), averaged "
        "over the last 20 % of the last phase.\n"
     << "- Caveat found while building this: ngspice evaluates the kit's process parameters of the form "
        "`.param sw_polycd = {...} + process_mc_factor*MC_PR_SWITCH*AGAUSS(...)` afresh at every use, so under "
        "MC_PR_SWITCH=1 two identical instances in one sample still differ (a resistor test showed it: two "
        "resistors written with the same `sw_polycd` got different values). Our `global` column is therefore "
        "the kit's process switch as ngspice evaluates it, not a pure die-to-die shift. `GAUSS(0, rel, 1)` terms in the "
        "same file add nothing (relative variation of a zero nominal).\n"
     << "- Why global is the smaller spread here, unlike the silicon of delay and power variations in 90nm CMOS (chip-to-chip several times "
        "within-chip): the kit's process draws for nfet_01v8 and pfet_01v8_hvt act on geometry and junctions "
        "(`sw_polycd`, `sw_activecd`, `sw_nw_rs_mult`, ...); the per-device threshold terms "
        "`sw_vth0_..._mc` are fixed at 0 in `models_global.spice` (their `vary` lines are comments), while "
        "mismatch draws V_T of every transistor.\n\n"
     << "| cell | reference slew (ps) | reference load (fF) |\n|---|---|---|\n";
  for (const auto& c : cells)
    md << "| " << shortCellName(c.cell.name) << " | " << fixed(c.slew * 1e12, 1) << " | " << fixed(c.load * 1e15, 2)
       << " |\n";

  // The Table 2 analogue: median sigma/mu over the arcs and states.
  md << "\n### Summary: median sigma/mu (%) over the arc edges and leakage states\n\n"
     << "| VDD (V) | variation | cell_rise | cell_fall | rise_transition | fall_transition | leakage_power |\n"
     << "|---|---|---|---|---|---|---|\n";
  const char* tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "leakage_power"};
  for (double v : vdds) {
    std::map<std::string, std::map<std::string, double>> med;
    for (const char* m : kModes) {
      md << "| " << formatDouble(v) << " | " << m << " |";
      for (const char* t : tables) {
        std::vector<double> rs;
        for (const auto& r : rows)
          if (r.vdd == v && r.what == t && r.values.count(m)) {
            double x = relSigma(r.values.at(m));
            if (std::isfinite(x)) rs.push_back(x);
          }
        med[m][t] = rs.empty() ? NAN : SampleStats::quantile(rs, 0.5);
        md << " " << (rs.empty() ? "-" : fixed(100 * med[m][t], 2)) << " |";
      }
      md << "\n";
    }
    md << "| " << formatDouble(v) << " | global / mismatch |";
    for (const char* t : tables) {
      double g = med["global"][t], mm = med["mismatch"][t];
      md << " " << (std::isfinite(g) && std::isfinite(mm) && mm > 0 ? fixed(g / mm, 2) : "-") << " |";
    }
    md << "\n";
  }

  md << "\n### Every arc edge and leakage state: sigma/mu (%) global / mismatch / both, and global/mismatch\n\n"
     << "| cell | arc or state | table | VDD (V) | global | mismatch | both | global / mismatch |\n"
     << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& r : rows) {
    if (r.what == "rise_transition" || r.what == "fall_transition") continue;
    auto get = [&](const char* m) { return r.values.count(m) ? r.values.at(m) : std::vector<double>{}; };
    double g = relSigma(get("global")), mm = relSigma(get("mismatch"));
    md << "| " << shortCellName(r.cell) << " | " << r.when << " | " << r.what << " | " << formatDouble(r.vdd) << " | "
       << pct(get("global")) << " | " << pct(get("mismatch")) << " | " << pct(get("both")) << " | "
       << (std::isfinite(g) && std::isfinite(mm) && mm > 0 ? fixed(g / mm, 2) : "-") << " |\n";
  }
  std::string f = failures.str();
  md << "\nTransitions and means: `" << o.outDir << "/mc-spread.csv`; every sample: `" << o.outDir
     << "/mc-spread-samples.csv`. " << failed << " (sample, configuration, item) values failed"
     << (f.empty() ? ".\n" : " and carry no number" + std::string(failed > 40 ? " (the first 40; all in mc-spread-samples.csv)" : "") +
                                 ":\n\n" + f);

  writeFileAtomic(o.outDir + "/mc-spread-samples.csv", samplesCsv.str());
  writeFileAtomic(o.outDir + "/mc-spread.csv", csv.str());
  report.spreadSection = md.str();
  report.spread = rows;
  size_t hits = 0;
  double sec = 0;
  for (const auto& r : runs) hits += r.hit ? 1 : 0, sec += r.seconds;
  std::ostringstream rt;
  rt << "- spread: " << runs.size() << " sample decks of " << items.size() << " instances and " << configs.size()
     << " configurations (" << configs.size() - 1 << " alterparam + reset each; " << hits << " from cache), "
     << fixed(wall, 1) << " s wall with " << o.jobs << " parallel ngspice, " << fixed(sec, 1)
     << " s of ngspice in the decks that ran.\n";
  report.runtimeSection += rt.str();
  std::printf("monte-carlo spread: %zu decks (%zu from cache), %.1f s wall, %zu failed values -> %s\n", runs.size(),
              hits, wall, failed, o.outDir.c_str());
  return failed == 0 ? 0 : 3;
}

}  // namespace js
