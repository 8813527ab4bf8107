// joulescale datasheet: one cell's lab handout over a V/T grid -- function,
// pins with pg roles, arcs, delay against VDD per temperature with the
// inversion voltages marked, delay against temperature, leakage against
// temperature, input capacitance against VDD, key numbers.  Every number comes
// from the CSVs the tool wrote (the grid's measurement CSVs and the inversion
// CSV); this command writes the plot data as CSVs beside the Markdown and
// scripts/plot.py draws them (it reads nothing else).
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
#include "corner/VtGrid.h"
#include "flow/FlowPaths.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale datasheet --cell NAME --grid FILE.grid --results DIR --inversion DIR --out DIR\n"
    "                            [--corners a,b,c] [--no-plots]\n"
    "\n"
    "Writes OUT/<cell>.md and its plot data (OUT/*.csv) from the grid's CSVs\n"
    "(DIR/<band>/<cell>.csv and .cell, `make grid`) and the inversion CSV\n"
    "(INVERSION/<cell>.inversion.csv, `joulescale inversion`), then runs\n"
    "scripts/plot.py --datasheet OUT for the PNGs.  The Markdown, which links the\n"
    "PNGs, is written only after they are drawn; a previous run's Markdown and\n"
    "PNGs are removed first.  PNGs that cannot be drawn fail the command (exit 1)\n"
    "and leave no Markdown: JS-2447 when python3 cannot import matplotlib (`make\n"
    "setup` installs it), JS-2446 when there is no python3, JS-2445 otherwise.\n"
    "--no-plots: no PNGs, and the Markdown links none.  Each VDD's values are at a\n"
    "reference point inside its own table: the middle of the kit's index grid where\n"
    "the table holds it, else the middle of the band's own axes (the bands of a grid\n"
    "scale their axes); the CSVs and the Markdown name it.  A point that did not\n"
    "switch, failed or was not measured is named with its reason, never filled.\n"
    "An inversion row whose Liberty and direct crossings disagree (more than one\n"
    "grid step, `joulescale inversion` fails it) is left out of the plot and\n"
    "named as left out in the key numbers.\n"
    "--corners: the lab corners of the key-number table (default lab-nominal,\n"
    "cold-near-threshold, hot-sign-off from corners/).\n";

const double kNaN = std::nan("");

// What scripts/plot.py --datasheet writes beside the Markdown.
const char* const kPlots[] = {"delay_vs_vdd.png", "delay_vs_temp.png", "leakage_vs_temp.png",
                              "capacitance_vs_vdd.png", "inversion_markers.csv"};
// scripts/plot.py's exit status when matplotlib cannot be imported.
const int kPlotNoMatplotlib = 4;

std::string num(double v, int d = 7) { return std::isnan(v) ? std::string() : formatDouble(v, d); }
std::string fix(const char* f, double v) {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

struct Value {
  double v = kNaN;
  std::string status;   // ok | no_switch | meas_failed | outside_table | not_measured
};

// Relative: slews and loads are 1e-12..1e-9, volts and degrees order 1.
bool same(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)) + 1e-30; }

// Bilinear on a table (as Liberty readers interpolate), only inside it.
Value bilinear(const std::vector<const Measurement*>& rows, double slew, double load) {
  std::vector<double> s, l;
  for (const auto* r : rows) {
    s.push_back(r->inputNetTransition);
    l.push_back(r->totalOutputNetCapacitance);
  }
  std::sort(s.begin(), s.end());
  s.erase(std::unique(s.begin(), s.end(), same), s.end());
  std::sort(l.begin(), l.end());
  l.erase(std::unique(l.begin(), l.end(), same), l.end());
  if (s.empty()) return {kNaN, "not_measured"};
  auto bracket = [](const std::vector<double>& ax, double x, size_t& i) {
    if (x < ax.front() * (1 - 1e-9) || x > ax.back() * (1 + 1e-9)) return false;
    i = 0;
    while (i + 2 < ax.size() && x > ax[i + 1]) ++i;
    return true;
  };
  size_t i = 0, j = 0;
  bool oneS = s.size() == 1, oneL = l.size() == 1;
  if ((!oneS && !bracket(s, slew, i)) || (!oneL && !bracket(l, load, j)) || (oneS && !same(s[0], slew)) ||
      (oneL && !same(l[0], load)))
    return {kNaN, "outside_table"};
  auto at = [&](double x, double y, Value& out) {
    for (const auto* r : rows)
      if (same(r->inputNetTransition, x) && same(r->totalOutputNetCapacitance, y)) {
        if (r->status != "ok") out.status = r->status;
        return r->status == "ok" ? r->value : kNaN;
      }
    out.status = "not_measured";
    return kNaN;
  };
  Value out{kNaN, "ok"};
  double s0 = s[i], s1 = oneS ? s[i] : s[i + 1], l0 = l[j], l1 = oneL ? l[j] : l[j + 1];
  double v00 = at(s0, l0, out), v01 = at(s0, l1, out), v10 = at(s1, l0, out), v11 = at(s1, l1, out);
  if (out.status != "ok") return out;
  double u = oneS ? 0 : (slew - s0) / (s1 - s0), w = oneL ? 0 : (load - l0) / (l1 - l0);
  out.v = (1 - u) * (1 - w) * v00 + (1 - u) * w * v01 + u * (1 - w) * v10 + u * w * v11;
  return out;
}

// An input slew in the unit that suits it: "122.5 ps", "100 ns", "27.2 us".
std::string slewText(double s) {
  if (s >= 1e-6) return formatDouble(s * 1e6, 4) + " us";
  if (s >= 1e-9) return formatDouble(s * 1e9, 4) + " ns";
  return formatDouble(s * 1e12, 4) + " ps";
}

std::string tempText(double t) { return formatDouble(t, 6) + " C" + (Corner::extrapolatedTemperature(t) ? " (EXTRAPOLATED)" : ""); }

int runDatasheet(int argc, char** argv) {
  std::string cellArg, gridPath, results, inversionDir, out, cornersArg;
  bool plots = true;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--cell")) cellArg = cl.value();
    else if (cl.is("--grid")) gridPath = cl.value();
    else if (cl.is("--results")) results = cl.value();
    else if (cl.is("--inversion")) inversionDir = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--corners")) cornersArg = cl.value();
    else if (cl.is("--no-plots")) plots = false;
    else cl.unknown();
  }
  if (cellArg.empty() || gridPath.empty() || results.empty() || inversionDir.empty() || out.empty())
    cl.fail(2440, "--cell, --grid, --results, --inversion and --out are required");
  std::string cell = fullCellName(cellArg);
  VtGrid grid = VtGridReader::read(gridPath);
  requireWritableDir(out);

  // Rows of every band, and the cell model they were measured from.
  std::vector<Measurement> rows;
  CellModel model;
  for (size_t b = 0; b < grid.bands.size(); ++b) {
    std::string csv = results + "/" + grid.bandNames[b] + "/" + cell + ".csv";
    std::string text;
    if (!readFile(csv, text)) throw FlowError(2441, csv, "no measurement CSV for band " + grid.bandNames[b] + " (make grid)");
    auto part = MeasurementSet::fromCsv(text, csv);
    rows.insert(rows.end(), part.begin(), part.end());
    if (b == 0) model = CellModelFile::read(CellModelFile::pathBeside(csv));
  }
  // Each VDD's reference point, inside that VDD's own table (every table of
  // one VDD shares its band's axes): the middle of the kit's index grid where
  // the table holds it (the point `joulescale inversion` uses), else the
  // middle of the table's own axes (a band that scales its slews away from it).
  FlowPaths paths = FlowPaths::fromEnvironment("cache");
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(grid.bands.front().kitCorner));
  CharGrid kitGrid = kit.cellGrid(model);
  if (kitGrid.slews.empty() || kitGrid.loads.empty()) throw FlowError(2442, cell, "no kit index grid for the reference point");
  const double kitSlew = kitGrid.slews[kitGrid.slews.size() / 2], kitLoad = kitGrid.loads[kitGrid.loads.size() / 2];
  struct Reference {
    double slew = kNaN, load = kNaN;
    bool kitMiddle = false;
  };
  std::map<long, Reference> reference;
  {
    std::map<long, std::pair<std::vector<double>, std::vector<double>>> axes;
    for (const auto& r : rows)
      if (r.unit == "s") {
        auto& a = axes[std::lround(r.vdd * 1e6)];
        a.first.push_back(r.inputNetTransition);
        a.second.push_back(r.totalOutputNetCapacitance);
      }
    auto unique = [](std::vector<double> v) {
      std::sort(v.begin(), v.end());
      v.erase(std::unique(v.begin(), v.end(), same), v.end());
      return v;
    };
    auto holds = [](const std::vector<double>& axis, double x) {
      return x >= axis.front() * (1 - 1e-9) && x <= axis.back() * (1 + 1e-9);
    };
    for (auto& kv : axes) {
      const std::vector<double> sl = unique(kv.second.first), ld = unique(kv.second.second);
      reference[kv.first] = holds(sl, kitSlew) && holds(ld, kitLoad)
                                ? Reference{kitSlew, kitLoad, true}
                                : Reference{sl[sl.size() / 2], ld[ld.size() / 2], false};
    }
  }
  auto referenceAt = [&](double v) {
    auto it = reference.find(std::lround(v * 1e6));
    return it == reference.end() ? Reference{} : it->second;
  };

  // Group rows: (measure, vdd, temp) -> rows.
  std::map<std::tuple<std::string, long, long>, std::vector<const Measurement*>> byPoint;
  std::set<std::string> measures;
  for (const auto& r : rows) {
    byPoint[{r.measure, std::lround(r.vdd * 1e6), std::lround(r.temp * 1e3)}].push_back(&r);
    measures.insert(r.measure);
  }
  auto lookup = [&](const std::string& measure, double v, double t) -> const std::vector<const Measurement*>* {
    auto it = byPoint.find({measure, std::lround(v * 1e6), std::lround(t * 1e3)});
    return it == byPoint.end() ? nullptr : &it->second;
  };
  std::vector<double> vdds = grid.vdds(), temps = grid.temps();

  // Timing tables at the reference point, every grid point.
  struct Series {
    std::string arc, table, measure;
  };
  std::vector<Series> timing;
  for (const auto& m : measures) {
    const Measurement* r = byPoint.begin()->second.front();
    for (const auto& kv : byPoint)
      if (std::get<0>(kv.first) == m) r = kv.second.front();
    if (r->unit != "s") continue;
    std::string arc = r->relatedPin + " -> " + r->pin + (r->when.empty() ? "" : " when " + r->when) +
                      (r->timingType != "combinational" ? " (" + r->timingType + ")" : "");
    timing.push_back({arc, r->table, m});
  }
  std::string delayCsv =
      "arc,table,temp,vdd,input_net_transition,total_output_net_capacitance,value,status,extrapolated\n";
  std::map<std::tuple<std::string, long, long>, Value> refValue;
  // Each (VDD, temperature) without a value, the series it lacks, by status.
  std::map<std::pair<long, long>, std::map<std::string, std::vector<std::string>>> missing;
  for (const auto& s : timing)
    for (double t : temps)
      for (double v : vdds) {
        const auto* pts = lookup(s.measure, v, t);
        const Reference ref = referenceAt(v);
        Value val = pts ? bilinear(*pts, ref.slew, ref.load) : Value{kNaN, "not_measured"};
        if (val.status != "ok")
          missing[{std::lround(v * 1e6), std::lround(t * 1e3)}][val.status].push_back(s.table + " `" + s.arc + "`");
        refValue[{s.measure, std::lround(v * 1e6), std::lround(t * 1e3)}] = val;
        delayCsv += s.arc + "," + s.table + "," + num(t, 6) + "," + num(v, 6) + "," + num(ref.slew) + "," +
                    num(ref.load) + "," + num(val.v) + "," + val.status + "," + (Corner::extrapolatedTemperature(t) ? "yes" : "no") +
                    "\n";
      }
  // The lowest VDD with a value at every temperature and series, and with any value.
  double lowestAll = kNaN, lowestAny = kNaN;
  for (double v : vdds) {
    size_t have = 0, want = 0;
    for (const auto& s : timing)
      for (double t : temps) {
        ++want;
        have += refValue[{s.measure, std::lround(v * 1e6), std::lround(t * 1e3)}].status == "ok";
      }
    if (have && std::isnan(lowestAny)) lowestAny = v;
    if (want && have == want && std::isnan(lowestAll)) lowestAll = v;
  }
  // Non-switching points of the whole table (not only the reference point).
  size_t tableNoSwitch = 0, tablePoints = 0;
  for (const auto& r : rows)
    if (r.unit == "s") {
      ++tablePoints;
      if (r.status == "no_switch") ++tableNoSwitch;
    }

  // A few VDDs for delay against temperature: the grid's nearest to 0.6, 1.2, 1.8 V.
  std::vector<double> fewV;
  for (double want : {0.6, 1.2, 1.8}) {
    const double best = grid.nearestVdd(want);
    if (std::find(fewV.begin(), fewV.end(), best) == fewV.end()) fewV.push_back(best);
  }
  std::string tempCsv = "arc,table,vdd,temp,value,status,extrapolated\n";
  for (const auto& s : timing)
    for (double v : fewV)
      for (double t : temps) {
        const Value& val = refValue[{s.measure, std::lround(v * 1e6), std::lround(t * 1e3)}];
        tempCsv += s.arc + "," + s.table + "," + num(v, 6) + "," + num(t, 6) + "," + num(val.v) + "," + val.status +
                   "," + (Corner::extrapolatedTemperature(t) ? "yes" : "no") + "\n";
      }

  // Leakage per state against temperature (at each of the few VDDs); input capacitance against VDD.
  std::string leakCsv = "when,vdd,temp,value,status,extrapolated\n", capCsv = "pin,table,temp,vdd,value,status\n";
  std::map<std::string, std::map<std::pair<long, long>, Value>> leakage;
  for (const auto& r : rows) {
    if (r.table == "leakage_power") {
      Value val{r.status == "ok" ? r.value : kNaN, r.status};
      leakage[r.when.empty() ? "(any)" : r.when][{std::lround(r.vdd * 1e6), std::lround(r.temp * 1e3)}] = val;
    }
  }
  for (const auto& kv : leakage)
    for (double v : fewV)
      for (double t : temps) {
        auto it = kv.second.find({std::lround(v * 1e6), std::lround(t * 1e3)});
        Value val = it == kv.second.end() ? Value{kNaN, "not_measured"} : it->second;
        leakCsv += "\"" + kv.first + "\"," + num(v, 6) + "," + num(t, 6) + "," + num(val.v) + "," + val.status + "," +
                   (Corner::extrapolatedTemperature(t) ? "yes" : "no") + "\n";
      }
  for (const auto& m : measures) {
    const auto* any = byPoint.begin()->second.front();
    for (const auto& kv : byPoint)
      if (std::get<0>(kv.first) == m) any = kv.second.front();
    if (any->unit != "F") continue;
    for (double t : temps)
      for (double v : vdds) {
        const auto* pts = lookup(m, v, t);
        Value val = pts ? bilinear(*pts, referenceAt(v).slew, pts->front()->totalOutputNetCapacitance)
                        : Value{kNaN, "not_measured"};
        capCsv += any->pin + "," + any->table + "," + num(t, 6) + "," + num(v, 6) + "," + num(val.v) + "," +
                  val.status + "\n";
      }
  }

  // Inversion voltages, as `joulescale inversion` wrote them.
  std::string invPath = inversionDir + "/" + cell + ".inversion.csv", invText;
  if (!readFile(invPath, invText)) throw FlowError(2443, invPath, "no inversion CSV (make inversion)");
  std::vector<std::string> lines = split(invText, '\n');
  if (lines.empty() || lines[0].rfind("cell,arc,table,temp_cold,temp_hot", 0) != 0)
    throw FlowError(2444, invPath, "not an inversion CSV (expected the header of `joulescale inversion`)");
  std::string invCsv = "arc,table,temp_cold,temp_hot,method,vdd,status,vdd_min,vdd_max\n";
  std::string invTable;
  std::map<std::string, std::string> invByKey[2];
  std::set<std::string> disagreeing;
  for (size_t i = 1; i < lines.size(); ++i) {
    std::vector<std::string> f = split(lines[i], ',');
    if (f.size() < 15) continue;
    // cell,arc,table,cold,hot,slew,load,method,index,vdd,status,vmin,vmax,pass,extrapolated
    // A row whose two methods disagree missed the inversion gate: its voltage is not drawn or listed.
    if (f[13] != "pass") {
      disagreeing.insert("`" + f[1] + "` " + f[2] + " | " + f[3] + "/" + f[4] + " C");
      continue;
    }
    invCsv += f[1] + "," + f[2] + "," + f[3] + "," + f[4] + "," + f[7] + "," + f[9] + "," + f[10] + "," + f[11] + "," +
              f[12] + "\n";
    std::string key = "`" + f[1] + "` " + f[2] + " | " + f[3] + "/" + f[4] + " C";
    std::string text = f[10] == "crossing" ? fix("%.3f V", std::atof(f[9].c_str())) : "none in range (up to " + f[12] + " V)";
    std::string& slot = invByKey[f[7] == "liberty" ? 0 : 1][key];
    slot += (slot.empty() ? "" : ", ") + text;
  }
  for (const auto& kv : invByKey[0])
    invTable += "| " + kv.first + " | " + kv.second + " | " + invByKey[1][kv.first] + " |\n";
  for (const auto& key : disagreeing)
    invTable += "| " + key + " | left out: Liberty and direct runs disagree (" + reportPath(invPath) + ") | left out |\n";

  // A previous run's Markdown and plots go before the new plot data is
  // written: a run that fails from here on leaves neither looking current.
  const std::string mdPath = out + "/" + cell + ".md";
  auto removePlots = [&] {
    for (const char* name : kPlots) std::remove((out + "/" + name).c_str());
  };
  std::remove(mdPath.c_str());
  removePlots();
  writeFileAtomic(out + "/delay_vs_vdd.csv", delayCsv);
  writeFileAtomic(out + "/delay_vs_temp.csv", tempCsv);
  writeFileAtomic(out + "/leakage_vs_temp.csv", leakCsv);
  writeFileAtomic(out + "/capacitance_vs_vdd.csv", capCsv);
  writeFileAtomic(out + "/inversion.csv", invCsv);

  // The Markdown.
  std::string shortName = shortCellName(cell);
  std::string md = "# " + cell + "\n\n";
  md += "Datasheet written by `joulescale datasheet --cell " + shortName + " --grid " + gridPath +
        "` (`make datasheets`); " +
        (plots ? std::string("plots by `python3 scripts/plot.py --datasheet <this folder>` from the CSVs beside this file")
               : std::string("no plots (`--no-plots`): their data are the CSVs beside this file")) +
        ". Grid `" + grid.name + "`: process " + grid.bands.front().process + ", VDD " +
        fix("%.2f", vdds.front()) + "-" + fix("%.2f", vdds.back()) + " V (" + std::to_string(vdds.size()) +
        " values), temperatures " + joinNumbers(temps) + " C" +
        (grid.extrapolated() ? " -- points outside -40..125 C are EXTRAPOLATED" : "") + ".\n\n";
  md += "## Function and pins\n\n";
  for (const auto& f : model.functions) md += "- `" + f.pin + " = " + f.function + "`" + (f.latch ? " (latch)" : "") + "\n";
  md += "\n| pin | role |\n|---|---|\n";
  for (const auto& p : model.pins)
    md += "| " + p.name + " | " +
          (p.role == PinRole::Input ? std::string("input") : p.role == PinRole::Output ? std::string("output")
                                                                                        : std::string(pgTypeName(p.role))) +
          " |\n";
  md += "\n## Arcs\n\n| related_pin | pin | timing_type | timing_sense | when |\n|---|---|---|---|---|\n";
  for (const auto& a : model.arcs)
    md += "| " + a.relatedPin + " | " + a.pin + " | " + a.timingType + " | " + a.timingSense + " | " +
          (a.when.empty() ? "-" : "`" + a.when + "`") + " |\n";
  // The reference point of each run of VDDs that share it (a band).
  std::string refTable =
      "| VDD (V) | input_net_transition | total_output_net_capacitance | point |\n|---|---:|---:|---|\n";
  for (size_t i = 0; i < vdds.size();) {
    const Reference ref = referenceAt(vdds[i]);
    size_t j = i;
    while (j + 1 < vdds.size() && same(referenceAt(vdds[j + 1]).slew, ref.slew) &&
           same(referenceAt(vdds[j + 1]).load, ref.load))
      ++j;
    refTable += "| " + fix("%.2f", vdds[i]) + (j > i ? "-" + fix("%.2f", vdds[j]) : std::string()) + " | " +
                (std::isnan(ref.slew) ? std::string("no timing rows") : slewText(ref.slew)) +
                " | " + (std::isnan(ref.load) ? std::string("-") : formatDouble(ref.load * 1e15, 4) + " fF") + " | " +
                (std::isnan(ref.slew) ? std::string("-")
                 : ref.kitMiddle      ? std::string("the middle of the kit's index grid (as `joulescale inversion`)")
                                      : std::string("the middle of this band's own axes (the kit's middle lies outside "
                                                    "its table), read at the table's entry")) +
                " |\n";
    i = j + 1;
  }
  // Every (VDD, temperature) without a value, and why.
  auto why = [](const std::string& status) -> std::string {
    if (status == "no_switch") return "the output did not switch (it did not reach a rail); no value";
    if (status == "meas_failed") return "the measurement failed at this point (its CSV row); no value";
    if (status == "not_measured") return "no CSV row for this point";
    if (status == "outside_table") return "the reference point lies outside this table";
    return "status " + status;
  };
  std::string missingTable;
  for (const auto& kv : missing)
    for (const auto& st : kv.second) {
      std::string series;
      for (const auto& x : st.second) series += (series.empty() ? "" : ", ") + x;
      missingTable += "| " + fix("%.2f", kv.first.first * 1e-6) + " | " + tempText(kv.first.second * 1e-3) + " | " +
                      series + " | `" + st.first + "` | " + why(st.first) + " |\n";
    }
  md += "\n## Delay against VDD\n\nFrom " +
        (std::isnan(lowestAny) ? std::string("no VDD (no value at any grid point)")
                               : "the lowest VDD with a value, " + fix("%.2f V", lowestAny) +
                                     (same(lowestAny, lowestAll) || std::isnan(lowestAll)
                                          ? std::string()
                                          : " (every temperature and table from " + fix("%.2f V", lowestAll) + ")")) +
        ", to the top of the grid, " + fix("%.2f V", vdds.back()) +
        ". Each VDD's value is read at a reference point inside that VDD's own table, bilinear as Liberty readers "
        "do: the middle of the kit's index grid where the table holds it, else the middle of the band's own axes "
        "(the bands scale the input slew with the supply, so one point cannot lie inside every table). A line "
        "joins only the VDDs of one reference point:\n\n" + refTable +
        "\nVertical lines: the inversion voltages from the Liberty files (`reports/inversion.md`), one line style per "
        "temperature pair, named in the legend; \"none in range\" is written where an arc has none. " +
        (disagreeing.empty() ? std::string()
                             : std::to_string(disagreeing.size()) + " inversion rows are left out, neither drawn nor "
                               "listed as a voltage: their Liberty and direct crossings are more than one grid step "
                               "apart (the inversion gate; Key numbers names them). ") +
        "Over the whole tables " + std::to_string(tableNoSwitch) + " of " + std::to_string(tablePoints) +
        " timing points are `no_switch`.\n\n" +
        (missingTable.empty() ? std::string("Every VDD and temperature has a value at its reference point.\n\n")
                              : "Points without a value at the reference point (not plotted, never filled):\n\n"
                                "| VDD (V) | temperature | tables | status | why |\n|---|---|---|---|---|\n" +
                                    missingTable + "\n");
  // A link only to a plot this run draws.
  auto plot = [&](const std::string& title, const std::string& name) {
    return plots ? "![" + title + "](" + name + ".png)\n\n" : "Not drawn (`--no-plots`); data: `" + name + ".csv`.\n\n";
  };
  md += plot("delay against VDD", "delay_vs_vdd");
  md += "## Delay against temperature\n\n" + plot("delay against temperature", "delay_vs_temp");
  md += "## Leakage against temperature\n\n" + plot("leakage against temperature", "leakage_vs_temp");
  md += "## Input capacitance against VDD\n\n" + plot("input capacitance against VDD", "capacitance_vs_vdd");

  md += "## Key numbers\n\n";
  std::vector<std::string> cornerNames = {"lab-nominal", "cold-near-threshold", "hot-sign-off"};
  if (!cornersArg.empty()) cornerNames = split(cornersArg, ',');
  md += "Delay and transition at the reference point at the lab corners (grid points with the corner's process, "
        "VDD and temperature):\n\n| corner | point |";
  for (const auto& s : timing) md += " " + s.table + " `" + s.arc + "` (ps) |";
  md += "\n|---|---|";
  for (size_t k = 0; k < timing.size(); ++k) md += "---|";
  md += "\n";
  for (const auto& name : cornerNames) {
    std::string path = name.find('/') == std::string::npos ? "corners/" + name + ".corner" : name;
    Corner c;
    try {
      c = CornerReader::read(path);
    } catch (const FlowError&) {
      md += "| " + name + " | no corner file " + path + " |\n";
      continue;
    }
    bool onGrid = c.process == grid.bands.front().process;
    bool vOn = false, tOn = false;
    for (double v : vdds) vOn |= same(v, c.vdds[0]);
    for (double t : temps) tOn |= same(t, c.temps[0]);
    if (!(onGrid && vOn && tOn)) {
      md += "| " + name + " | not on this grid (" + c.summary() + ") |";
      for (size_t k = 0; k < timing.size(); ++k) md += " - |";
      md += "\n";
      continue;
    }
    md += "| " + name + " | " + c.pvt().tag() + " |";
    for (const auto& s : timing) {
      const Value& val = refValue[{s.measure, std::lround(c.vdds[0] * 1e6), std::lround(c.temps[0] * 1e3)}];
      md += " " + (val.status == "ok" ? fix("%.2f", val.v * 1e12) : val.status) + " |";
    }
    md += "\n";
  }
  md += "\nInversion voltages (`joulescale inversion`, both methods):\n\n| arc and table | T pair | Liberty | direct |\n"
        "|---|---|---|---|\n" + invTable;
  md += "\nLeakage per state (W):\n\n| when | VDD (V) |";
  for (double t : temps) md += " " + tempText(t) + " |";
  md += "\n|---|---|";
  for (size_t k = 0; k < temps.size(); ++k) md += "---|";
  md += "\n";
  for (const auto& kv : leakage)
    for (double v : fewV) {
      md += "| `" + kv.first + "` | " + fix("%.2f", v) + " |";
      for (double t : temps) {
        auto it = kv.second.find({std::lround(v * 1e6), std::lround(t * 1e3)});
        md += " " + (it == kv.second.end() ? std::string("-") : it->second.status == "ok" ? fix("%.3g", it->second.v) : it->second.status) + " |";
      }
      md += "\n";
    }
  // The plots first, then the Markdown that links them: a datasheet whose
  // plots cannot be drawn is not written.
  if (plots) {
    std::string cmd = "python3 " + shellQuote(sourceTreeDir() + "/scripts/plot.py") + " --datasheet " + shellQuote(out);
    int rc = std::system(cmd.c_str());
    if (rc != 0) removePlots();
    if (rc == -1 || (WIFEXITED(rc) && WEXITSTATUS(rc) == 127))
      throw FlowError(2446, out, "cannot run python3 (is it on PATH?): no Markdown written");
    if (WIFEXITED(rc) && WEXITSTATUS(rc) == kPlotNoMatplotlib)
      throw FlowError(2447, out, "matplotlib cannot be imported by python3 (`make setup` installs it): no Markdown written");
    if (rc != 0) {
      std::string how = WIFEXITED(rc) ? "exit " + std::to_string(WEXITSTATUS(rc)) : "killed by a signal";
      throw FlowError(2445, out, "scripts/plot.py --datasheet failed (" + how + "): no Markdown written");
    }
  }
  writeFileAtomic(mdPath, md);
  std::printf("[%s] %s: datasheet -> %s/%s.md\n", grid.name.c_str(), cell.c_str(), out.c_str(), cell.c_str());
  return 0;
}

const CommandRegistration registration{
    {"datasheet", "one cell's datasheet over a V/T grid (Markdown, plot CSVs, PNGs)", kHelp, runDatasheet}};

}  // namespace

}  // namespace js
