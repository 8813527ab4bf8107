#include "verify/InversionSearch.h"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <mutex>
#include <tuple>

#include "util/ParallelJobs.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/DirectPoints.h"
#include "verify/StaDelay.h"

namespace js {

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();

std::string volts(double v) { return formatNumber("%.3f V", v); }
std::string degrees(double t) { return formatDouble(t, 6); }

bool inside(double v, const std::vector<double>& axis) {
  return !axis.empty() && v >= axis.front() * (1 - 1e-9) && v <= axis.back() * (1 + 1e-9);
}

// The corner of one direct run: the band holding (or nearest below) vdd, at one point.
Corner pointCorner(const VtGrid& grid, double vdd, double temp) {
  std::vector<double> v = grid.vdds();
  double base = v.front();
  for (double g : v)
    if (g <= vdd + 1e-9) base = g;
  Corner c = grid.bandOf(base);
  c.vdds = {vdd};
  c.temps = {temp};
  c.name = grid.name + "__" + c.pvt().tag();
  return c;
}

double tableValue(const DirectResult& r, bool transition) {
  if (!r.ok()) return kNaN;
  return transition ? r.transition : r.delay;
}

}  // namespace

std::string TempPair::text() const { return degrees(cold) + "/" + degrees(hot) + " C"; }

std::string InversionRow::crossingText(const InversionSide& s) const {
  if (s.crossings.empty()) return "none in range (" + formatNumber("%.2f", vddMin) + "-" + formatNumber("%.2f", vddMax) + " V)";
  std::string out;
  for (double c : s.crossings) out += (out.empty() ? "" : ", ") + volts(c);
  return out;
}

InversionSearch::InversionSearch(FlowPaths paths, VtGrid grid, Options options)
    : paths_(std::move(paths)), grid_(std::move(grid)), options_(std::move(options)) {
  if (options_.workDir.empty()) options_.workDir = paths_.cacheDir + "/inversion-sta";
  if (options_.jobs < 1) options_.jobs = 1;
}

std::vector<double> InversionSearch::linearCrossings(const std::vector<double>& x, const std::vector<double>& f) {
  std::vector<double> out;
  long prev = -1;
  for (size_t i = 0; i < x.size(); ++i) {
    if (std::isnan(f[i])) continue;
    if (f[i] == 0.0) {
      out.push_back(x[i]);
      prev = long(i);
      continue;
    }
    if (prev >= 0 && f[prev] != 0.0 && (f[prev] < 0) != (f[i] < 0)) {
      // Bisection on the linear interpolant between the two grid VDDs.
      const double x0 = x[prev], x1 = x[i], f0 = f[prev], f1 = f[i];
      auto at = [=](double v) { return f0 + (f1 - f0) * (v - x0) / (x1 - x0); };
      double a = x0, b = x1, fa = f0;
      while (b - a > 1e-6) {
        double m = 0.5 * (a + b), fm = at(m);
        if ((fm < 0) == (fa < 0)) a = m, fa = fm;
        else b = m;
      }
      out.push_back(0.5 * (a + b));
    }
    prev = long(i);
  }
  return out;
}

std::vector<InversionRow> InversionSearch::searchCell(const std::string& cellName, const std::string& libDir) {
  Characteriser flow(paths_);
  CellModel cell = flow.cellModel(cellName);
  const Corner& first = grid_.bands.front();
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(first.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid kitGrid = kit.cellGrid(cell);
  if (kitGrid.slews.empty() || kitGrid.loads.empty())
    throw FlowError(2420, cellName, "no kit index grid to take the reference point from");
  // The reference point: the middle of the kit's index grid.
  double slew = kitGrid.slews[kitGrid.slews.size() / 2], load = kitGrid.loads[kitGrid.loads.size() / 2];

  // Grid VDDs whose band's table holds the reference point (no extrapolation).
  std::vector<double> vdds;
  for (double v : grid_.vdds()) {
    CharGrid g = grid_.bandOf(v).scaleGrid(kitGrid);
    if (inside(slew, g.slews) && inside(load, g.loads)) vdds.push_back(v);
  }
  if (vdds.size() < 2)
    throw FlowError(2421, grid_.sourcePath,
                    "fewer than two grid VDDs have " + cellName + "'s reference point (" + formatDouble(slew) + " s, " +
                        formatDouble(load) + " F) inside their table");
  std::vector<TempPair> pairs;
  std::vector<double> temps = grid_.temps();
  auto has = [&](double t) {
    for (double g : temps)
      if (std::fabs(g - t) < 1e-9) return true;
    return false;
  };
  std::vector<double> usedTemps;
  for (const auto& p : options_.pairs)
    if (has(p.cold) && has(p.hot)) {
      pairs.push_back(p);
      for (double t : {p.cold, p.hot})
        if (std::find(usedTemps.begin(), usedTemps.end(), t) == usedTemps.end()) usedTemps.push_back(t);
    }
  if (pairs.empty()) throw FlowError(2422, grid_.sourcePath, "the grid has no temperature pair to compare");

  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  DirectDeck deck(paths_.netlist(), paths_.modelLib(), paths_.cacheDir, RunCache::modelIdentity(paths_.modelDir()));

  // Direct runs, memoised per (arc, vdd, temp): the delay and the transition
  // of one run serve every table and pair.
  std::map<std::tuple<size_t, long, long>, DirectResult> direct;
  std::mutex mu;
  auto key = [](size_t a, double v, double t) { return std::make_tuple(a, std::lround(v * 1e6), std::lround(t * 1e3)); };
  int runs = 0;
  auto runAll = [&](const std::vector<std::tuple<size_t, double, double>>& todo) {
    std::vector<std::function<void()>> work;
    for (const auto& w : todo) {
      size_t a = std::get<0>(w);
      double v = std::get<1>(w), t = std::get<2>(w);
      {
        std::lock_guard<std::mutex> lock(mu);
        if (direct.count(key(a, v, t))) continue;
        direct[key(a, v, t)] = DirectResult{};
      }
      ++runs;
      work.push_back([&, a, v, t]() {
        DirectResult r = deck.runPoint(cell, DirectPoint{arcs[a], slew, load, {}}, pointCorner(grid_, v, t), th);
        std::lock_guard<std::mutex> lock(mu);
        direct[key(a, v, t)] = r;
      });
    }
    runParallel(work, options_.jobs);
  };
  std::vector<std::tuple<size_t, double, double>> scan;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (double v : vdds)
      for (double t : usedTemps) scan.emplace_back(a, v, t);
  runAll(scan);

  // OpenSTA at every grid point used: one session per point library.
  std::vector<StaArcQuery> queries;
  for (const auto& a : arcs) queries.push_back({a.relatedPin, a.pin, slew, load});
  std::map<std::pair<long, long>, std::vector<std::vector<StaEdge>>> sta;
  std::map<std::pair<long, long>, std::string> staMissing;
  {
    std::vector<std::function<void()>> work;
    static std::atomic<int> counter{0};
    for (double v : vdds)
      for (double t : usedTemps) {
        auto k = std::make_pair(std::lround(v * 1e6), std::lround(t * 1e3));
        std::string lib = libDir + "/" + pointCorner(grid_, v, t).pvt().tag() + ".lib";
        if (!fileExists(lib)) {
          staMissing[k] = "no Liberty " + lib;
          continue;
        }
        sta[k] = {};
        std::string dir = options_.workDir + "/" + cellName + "." + std::to_string(::getpid()) + "." +
                          std::to_string(counter++);
        work.push_back([&, k, lib, dir]() {
          auto edges = StaDelay::cellArcs(lib, cell, queries, dir);
          std::lock_guard<std::mutex> lock(mu);
          sta[k] = edges;
        });
      }
    runParallel(work, options_.jobs);
  }

  std::vector<InversionRow> rows;
  for (size_t a = 0; a < arcs.size(); ++a) {
    // The output edge: what the direct runs saw (the Liberty edge must match).
    int outEdge = 0;
    for (double v : vdds)
      for (double t : usedTemps) {
        const DirectResult& r = direct[key(a, v, t)];
        if (r.ok() && !outEdge) outEdge = r.outputEdge;
      }
    auto libValue = [&](double v, double t, bool transition, std::string& gap) -> double {
      auto k = std::make_pair(std::lround(v * 1e6), std::lround(t * 1e3));
      if (staMissing.count(k)) {
        gap = staMissing[k];
        return kNaN;
      }
      const StaEdge* e = nullptr;
      for (const auto& edge : sta[k][a])
        if (edge.inputRises == arcs[a].inputRises && (outEdge == 0 || edge.outputRises == (outEdge > 0))) e = &edge;
      if (!e) {
        gap = "Liberty has no " + arcs[a].label() + " edge";
        return kNaN;
      }
      if (!outEdge) outEdge = e->outputRises ? 1 : -1;
      return transition ? e->slew : e->delay;
    };
    if (!outEdge) {   // no direct run switched: the Liberty decides which tables, the direct side has none
      std::string gap;
      for (double v : vdds)
        if (!outEdge) libValue(v, usedTemps.front(), false, gap);
    }
    std::string edge = outEdge >= 0 ? "rise" : "fall";
    for (bool transition : {false, true}) {
      std::string table = transition ? edge + "_transition" : "cell_" + edge;
      for (double t : usedTemps) {
        InversionSamples s{cellName, arcs[a].label(), table, t, {}, {}, {}};
        for (double v : vdds) {
          std::string gap;
          s.vdd.push_back(v);
          s.liberty.push_back(libValue(v, t, transition, gap));
          s.direct.push_back(tableValue(direct[key(a, v, t)], transition));
        }
        samples_.push_back(s);
      }
      for (const TempPair& p : pairs) {
        InversionRow row;
        row.cell = cellName;
        row.arc = arcs[a].label();
        row.table = table;
        row.pair = p;
        row.slew = slew;
        row.load = load;
        row.vddMin = vdds.front();
        row.vddMax = vdds.back();
        row.extrapolated = Corner::extrapolatedTemperature(p.cold) || Corner::extrapolatedTemperature(p.hot);
        std::vector<double> fLib, fDir;
        for (double v : vdds) {
          std::string gapC, gapH;
          double c = libValue(v, p.cold, transition, gapC), h = libValue(v, p.hot, transition, gapH);
          if (!gapC.empty()) row.liberty.gaps.push_back(volts(v) + " " + degrees(p.cold) + " C: " + gapC);
          if (!gapH.empty()) row.liberty.gaps.push_back(volts(v) + " " + degrees(p.hot) + " C: " + gapH);
          fLib.push_back(h - c);
          const DirectResult& rc = direct[key(a, v, p.cold)];
          const DirectResult& rh = direct[key(a, v, p.hot)];
          for (const auto* r : {&rc, &rh})
            if (!r->ok())
              row.direct.gaps.push_back(volts(v) + " " + degrees(r == &rc ? p.cold : p.hot) + " C: " + r->status +
                                        " (" + r->detail + ")");
          fDir.push_back(tableValue(rh, transition) - tableValue(rc, transition));
        }
        row.liberty.crossings = linearCrossings(vdds, fLib);
        // Direct: every sign change between grid VDDs, bisected with new runs
        // until the bracket is below a quarter of the grid step.
        long prev = -1;
        for (size_t i = 0; i < vdds.size(); ++i) {
          if (std::isnan(fDir[i])) continue;
          if (fDir[i] == 0.0) {
            row.direct.crossings.push_back(vdds[i]);
          } else if (prev >= 0 && fDir[prev] != 0.0 && (fDir[prev] < 0) != (fDir[i] < 0)) {
            double lo = vdds[prev], hi = vdds[i], flo = fDir[prev], fhi = fDir[i];
            double quarter = 0.25 * (vdds[i] - vdds[prev]);
            while (hi - lo >= quarter) {
              double m = 0.5 * (lo + hi);
              runAll({{a, m, p.cold}, {a, m, p.hot}});
              const DirectResult& rc = direct[key(a, m, p.cold)];
              const DirectResult& rh = direct[key(a, m, p.hot)];
              double fm = tableValue(rh, transition) - tableValue(rc, transition);
              if (std::isnan(fm)) {
                row.direct.gaps.push_back(volts(m) + ": bisection step failed (" + rc.status + "/" + rh.status + ")");
                break;
              }
              if (fm == 0.0) {
                lo = hi = m;
                flo = fhi = 0;
                break;
              }
              if ((fm < 0) == (flo < 0)) lo = m, flo = fm;
              else hi = m, fhi = fm;
            }
            row.direct.crossings.push_back(hi == lo ? lo : lo + flo * (hi - lo) / (flo - fhi));
          }
          prev = long(i);
        }
        row.direct.directRuns = runs;
        // Agreement: the same crossings, each within one grid step.
        if (row.liberty.crossings.size() != row.direct.crossings.size()) {
          row.pass = false;
          row.verdict = "fail: " + std::to_string(row.liberty.crossings.size()) + " crossing(s) from Liberty, " +
                        std::to_string(row.direct.crossings.size()) + " from direct runs";
        } else {
          row.pass = true;
          for (size_t k = 0; k < row.liberty.crossings.size(); ++k) {
            double step = grid_.stepAt(row.direct.crossings[k]);
            double d = std::fabs(row.liberty.crossings[k] - row.direct.crossings[k]) / step;
            row.differenceSteps.push_back(d);
            if (d > 1.0) row.pass = false;
          }
          row.verdict = row.pass ? (row.liberty.crossings.empty() ? "pass (none in range)" : "pass")
                                 : "fail: more than one grid step apart";
        }
        rows.push_back(row);
      }
    }
  }
  return rows;
}

std::string InversionSearch::csv(const std::vector<InversionRow>& rows) {
  std::string s = "cell,arc,table,temp_cold,temp_hot,input_net_transition,total_output_net_capacitance,method,"
                  "crossing_index,vdd,status,vdd_min,vdd_max,pass,extrapolated\n";
  for (const auto& r : rows)
    for (int m = 0; m < 2; ++m) {
      const InversionSide& side = m == 0 ? r.liberty : r.direct;
      std::string head = r.cell + "," + r.arc + "," + r.table + "," + degrees(r.pair.cold) + "," +
                         degrees(r.pair.hot) + "," + formatDouble(r.slew) + "," + formatDouble(r.load) + "," +
                         (m == 0 ? "liberty" : "direct") + ",";
      std::string tail = "," + formatDouble(r.vddMin, 6) + "," + formatDouble(r.vddMax, 6) + "," +
                         (r.pass ? "pass" : "fail") + "," + (r.extrapolated ? "yes" : "no") + "\n";
      if (side.crossings.empty()) s += head + "0,,none_in_range" + tail;
      for (size_t k = 0; k < side.crossings.size(); ++k)
        s += head + std::to_string(k + 1) + "," + formatDouble(side.crossings[k], 6) + ",crossing" + tail;
    }
  return s;
}

std::string InversionSearch::samplesCsv(const std::vector<InversionSamples>& samples) {
  std::string s = "cell,arc,table,temp,vdd,liberty,direct\n";
  auto v = [](double x) { return std::isnan(x) ? std::string() : formatDouble(x, 7); };
  for (const auto& smp : samples)
    for (size_t i = 0; i < smp.vdd.size(); ++i)
      s += smp.cell + "," + smp.arc + "," + smp.table + "," + degrees(smp.temp) + "," + formatDouble(smp.vdd[i], 6) +
           "," + v(smp.liberty[i]) + "," + v(smp.direct[i]) + "\n";
  return s;
}

std::string InversionSearch::markdown(const std::vector<InversionRow>& rows, const std::string& gridPath) {
  size_t failed = 0;
  double worst = 0;
  for (const auto& r : rows) {
    if (!r.pass) ++failed;
    for (double d : r.differenceSteps) worst = std::max(worst, d);
  }
  std::string md = "# Temperature-inversion voltages\n\n";
  md += "Written by `joulescale inversion` (`make inversion GRID=...`); do not edit by hand. Grid: `" + gridPath +
        "`.\n\n";
  md += "For each arc and table, at the reference point (the middle of the kit's index grid: input_net_transition "
        "and total_output_net_capacitance below), the VDD where the value is the same at the two temperatures of a "
        "pair. **Liberty**: OpenSTA's `report_dcalc` on each grid point's Liberty, linear in VDD between grid VDDs, "
        "bisected to 1 uV. **Direct**: one-point direct decks (`decks/direct_point.sp`: no loop, `.temp`, fixed "
        "supplies) at every grid VDD, then bisection with new runs until the bracket is below a quarter of the grid "
        "step (linear within the last bracket). A crossing not bracketed by the grid's VDDs is *none in range*, never "
        "an end of the range. The two agree when they find the same crossings, each within one grid step. A "
        "temperature outside -40..125 C is marked EXTRAPOLATED.\n\n";
  md += std::string("Result: ") + (failed == 0 ? "**every row agrees**" : "**" + std::to_string(failed) + " of " +
                                                                              std::to_string(rows.size()) + " rows disagree**") +
        "\n\n";
  // Accuracy gates: the inversion from the Liberty files agrees with direct runs within one grid step.
  md += ReportFigure{"inversion-worst-difference", worst, "grid steps", "<=", 1, true}.line();
  md += ReportFigure{"inversion-rows-disagreeing", double(failed), "rows", "<=", 0, true}.line() + "\n";
  md += "The VDD range searched per row is the grid VDDs whose band's table holds the reference point (a band "
        "whose slew_scale puts its slew axis above the reference slew is left out, not extrapolated).\n\n";
  md += "| cell | arc | table | T pair | slew (ps) | load (fF) | Liberty | direct | difference (grid steps) | result |\n";
  md += "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& r : rows) {
    std::string diff;
    for (double d : r.differenceSteps) diff += (diff.empty() ? "" : ", ") + formatNumber("%.2f", d);
    md += "| " + r.cell + " | `" + r.arc + "` | " + r.table + " | " + r.pair.text() +
          (r.extrapolated ? " EXTRAPOLATED" : "") + " | " + formatNumber("%.1f", r.slew * 1e12) + " | " +
          formatNumber("%.2f", r.load * 1e15) + " | " + r.crossingText(r.liberty) + " | " + r.crossingText(r.direct) + " | " +
          (diff.empty() ? "-" : diff) + " | " + r.verdict + " |\n";
  }
  std::string gaps;
  for (const auto& r : rows)
    for (const auto* side : {&r.liberty, &r.direct})
      for (const auto& g : side->gaps)
        gaps += "- " + r.cell + " `" + r.arc + "` " + r.table + " " + r.pair.text() + " (" +
                (side == &r.liberty ? "Liberty" : "direct") + "): " + g + "\n";
  if (!gaps.empty()) md += "\nPoints without a value (left out, never filled):\n\n" + gaps;
  return md;
}

}  // namespace js
