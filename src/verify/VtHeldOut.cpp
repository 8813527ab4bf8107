#include "verify/VtHeldOut.h"

#include <cmath>
#include <functional>
#include <map>
#include <mutex>
#include <tuple>

#include "device/ParallelJobs.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "verify/DirectPoints.h"

namespace js {

namespace {

const VtArcModel* findArc(const VtCellModel& m, const DirectArc& a, const std::string& table) {
  for (const auto& x : m.arcs)
    if (x.relatedPin == a.relatedPin && x.pin == a.pin && x.table == table) return &x;
  return nullptr;
}

std::string tag(double v, double t) {
  char b[64];
  std::snprintf(b, sizeof b, "%.3fV_%gC", v, t);
  return b;
}

}  // namespace

VtHeldOut::VtHeldOut(FlowPaths paths, unsigned jobs) : paths_(std::move(paths)), jobs_(jobs < 1 ? 1 : jobs) {}

std::string VtHeldOut::region(const VtCellModel& m, bool outputRises, double vdd, double temp) {
  double vt = (outputRises ? m.pmos : m.nmos).vt(temp);
  if (vdd < vt + kNearBelow) return "sub";
  if (vdd < vt + kNearAbove) return "near";
  return "super";
}

Corner VtHeldOut::pointCorner(const VtCellModel& m, double vdd, double temp) {
  Corner c;
  c.name = "vt-model";
  c.process = m.process;
  c.vdds = {vdd};
  c.temps = {temp};
  c.kitCorner = m.kitCorner;
  c.slewScale = m.slewScaleAt(vdd);
  return c;
}

std::vector<VtCheckPoint> VtHeldOut::check(const VtCellModel& m, const CellModel& cell,
                                           const std::vector<std::pair<double, double>>& points, int perArc) const {
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(m.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid kitGrid = kit.cellGrid(cell);
  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  DirectDeck deck(paths_.netlist(), paths_.modelLib(), paths_.cacheDir, RunCache::modelIdentity(paths_.modelDir()));
  std::vector<VtCheckPoint> out;
  std::vector<DirectPoint> directPoints;
  std::vector<Corner> corners;
  for (const auto& vt : points) {
    Corner c = pointCorner(m, vt.first, vt.second);
    CharGrid g = c.scaleGrid(kitGrid);
    for (const auto& p : DirectPointGenerator::generate(arcs, g, perArc, DirectPointGenerator::kSeed,
                                                        m.cell + tag(vt.first, vt.second))) {
      VtCheckPoint cp;
      cp.cell = m.cell;
      cp.arc = p.arc.label();
      cp.vdd = vt.first;
      cp.temp = vt.second;
      cp.slew = p.slew;
      cp.load = p.load;
      cp.extrapolated = m.extrapolated(vt.first, vt.second);
      out.push_back(cp);
      directPoints.push_back(p);
      corners.push_back(c);
    }
  }
  std::vector<std::function<void()>> work;
  for (size_t i = 0; i < out.size(); ++i)
    work.push_back([&, i]() { out[i].direct = deck.runPoint(cell, directPoints[i], corners[i], th); });
  runParallel(work, jobs_);
  for (size_t i = 0; i < out.size(); ++i) {
    VtCheckPoint& cp = out[i];
    if (!cp.direct.ok()) {
      cp.status = "direct_failed";
      continue;
    }
    bool rises = cp.direct.outputEdge > 0;
    cp.delayTable = rises ? "cell_rise" : "cell_fall";
    cp.transitionTable = rises ? "rise_transition" : "fall_transition";
    cp.region = region(m, rises, cp.vdd, cp.temp);
    const VtArcModel* d = findArc(m, directPoints[i].arc, cp.delayTable);
    const VtArcModel* t = findArc(m, directPoints[i].arc, cp.transitionTable);
    if (!d || !t) {
      cp.status = "no_model_arc";
      continue;
    }
    cp.status = "ok";
    cp.modelDelay = m.predict(*d, cp.vdd, cp.temp, cp.slew, cp.load);
    cp.modelTransition = m.predict(*t, cp.vdd, cp.temp, cp.slew, cp.load);
    cp.delayError = (cp.modelDelay - cp.direct.delay) / std::fabs(cp.direct.delay);
    cp.transitionError = (cp.modelTransition - cp.direct.transition) / std::fabs(cp.direct.transition);
    cp.small = std::fabs(cp.direct.delay) <= kSmallDelay;
  }
  return out;
}

std::vector<VtInversionRow> VtHeldOut::inversion(const VtCellModel& m, const CellModel& cell, const VtGrid& grid) const {
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(m.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid kitGrid = kit.cellGrid(cell);
  if (kitGrid.slews.empty() || kitGrid.loads.empty())
    throw FlowError(3513, m.cell, "no kit index grid to take the inversion reference point from");
  double slew = kitGrid.slews[kitGrid.slews.size() / 2], load = kitGrid.loads[kitGrid.loads.size() / 2];
  std::vector<double> vdds;
  for (double v : grid.vdds()) {
    CharGrid g = grid.bandOf(v).scaleGrid(kitGrid);
    if (!g.slews.empty() && slew >= g.slews.front() * (1 - 1e-9) && slew <= g.slews.back() * (1 + 1e-9))
      vdds.push_back(v);
  }
  if (vdds.size() < 2)
    throw FlowError(3514, grid.sourcePath, "fewer than two grid VDDs hold " + m.cell + "'s inversion reference slew");
  std::vector<std::pair<double, double>> pairs = {{-40, 25}, {25, 125}, {-40, 125}};
  std::vector<double> temps = {-40, 25, 125};
  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  DirectDeck deck(paths_.netlist(), paths_.modelLib(), paths_.cacheDir, RunCache::modelIdentity(paths_.modelDir()));
  std::map<std::tuple<size_t, long, long>, DirectResult> direct;
  std::mutex mu;
  auto key = [](size_t a, double v, double t) { return std::make_tuple(a, std::lround(v * 1e6), std::lround(t * 1e3)); };
  auto runAll = [&](const std::vector<std::tuple<size_t, double, double>>& todo) {
    std::vector<std::function<void()>> work;
    for (const auto& w : todo) {
      size_t a = std::get<0>(w);
      double v = std::get<1>(w), t = std::get<2>(w);
      if (direct.count(key(a, v, t))) continue;
      direct[key(a, v, t)] = DirectResult{};
      work.push_back([&, a, v, t]() {
        DirectResult r = deck.runPoint(cell, DirectPoint{arcs[a], slew, load}, pointCorner(m, v, t), th);
        std::lock_guard<std::mutex> lock(mu);
        direct[key(a, v, t)] = r;
      });
    }
    runParallel(work, jobs_);
  };
  std::vector<std::tuple<size_t, double, double>> scan;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (double v : vdds)
      for (double t : temps) scan.emplace_back(a, v, t);
  runAll(scan);

  auto value = [](const DirectResult& r, bool transition) {
    return r.ok() ? (transition ? r.transition : r.delay) : std::nan("");
  };
  std::vector<VtInversionRow> rows;
  for (size_t a = 0; a < arcs.size(); ++a) {
    int outEdge = 0;
    for (double v : vdds)
      for (double t : temps)
        if (!outEdge && direct[key(a, v, t)].ok()) outEdge = direct[key(a, v, t)].outputEdge;
    std::string edge = outEdge >= 0 ? "rise" : "fall";
    for (bool transition : {false, true}) {
      std::string table = transition ? edge + "_transition" : "cell_" + edge;
      const VtArcModel* ma = findArc(m, arcs[a], table);
      for (const auto& p : pairs) {
        VtInversionRow row;
        row.cell = m.cell;
        row.arc = arcs[a].label();
        row.table = table;
        row.cold = p.first;
        row.hot = p.second;
        row.slew = slew;
        row.load = load;
        row.vddMin = vdds.front();
        row.vddMax = vdds.back();
        // Model: sign changes on a 1 mV scan, each bisected to 1 uV.
        if (ma) {
          auto f = [&](double v) { return m.predict(*ma, v, p.second, slew, load) - m.predict(*ma, v, p.first, slew, load); };
          double prevV = vdds.front(), prevF = f(prevV);
          for (double v = vdds.front() + 1e-3; v <= vdds.back() + 1e-9; v += 1e-3) {
            double fv = f(v);
            if ((fv < 0) != (prevF < 0)) {
              double lo = prevV, hi = v, flo = prevF;
              while (hi - lo > 1e-6) {
                double mid = 0.5 * (lo + hi), fm = f(mid);
                if ((fm < 0) == (flo < 0)) lo = mid, flo = fm;
                else hi = mid;
              }
              row.model.push_back(0.5 * (lo + hi));
            }
            prevV = v;
            prevF = fv;
          }
        }
        // Direct: sign changes between grid VDDs, bisected with new runs to a
        // quarter of the grid step (as `joulescale inversion`).
        std::vector<double> fd;
        for (double v : vdds) {
          const DirectResult& rc = direct[key(a, v, p.first)];
          const DirectResult& rh = direct[key(a, v, p.second)];
          for (const auto* r : {&rc, &rh})
            if (!r->ok())
              row.gaps.push_back(tag(v, r == &rc ? p.first : p.second) + ": " + r->status);
          fd.push_back(value(rh, transition) - value(rc, transition));
        }
        long prev = -1;
        for (size_t i = 0; i < vdds.size(); ++i) {
          if (std::isnan(fd[i])) continue;
          if (prev >= 0 && (fd[size_t(prev)] < 0) != (fd[i] < 0)) {
            double lo = vdds[size_t(prev)], hi = vdds[i], flo = fd[size_t(prev)], fhi = fd[i];
            double quarter = 0.25 * (hi - lo);
            while (hi - lo >= quarter) {
              double mid = 0.5 * (lo + hi);
              runAll({{a, mid, p.first}, {a, mid, p.second}});
              double fm = value(direct[key(a, mid, p.second)], transition) - value(direct[key(a, mid, p.first)], transition);
              if (std::isnan(fm)) {
                row.gaps.push_back(tag(mid, p.first) + ": bisection step failed");
                break;
              }
              if ((fm < 0) == (flo < 0)) lo = mid, flo = fm;
              else hi = mid, fhi = fm;
            }
            row.direct.push_back(lo + flo * (hi - lo) / (flo - fhi));
          }
          prev = long(i);
        }
        if (!ma) {
          row.verdict = "fail: the model has no " + table + " for this arc";
        } else if (row.model.size() != row.direct.size()) {
          row.verdict = "fail: " + std::to_string(row.model.size()) + " crossing(s) from the model, " +
                        std::to_string(row.direct.size()) + " from direct runs";
        } else {
          row.pass = true;
          for (size_t k = 0; k < row.model.size(); ++k) {
            double d = std::fabs(row.model[k] - row.direct[k]) / grid.stepAt(row.direct[k]);
            row.differenceSteps.push_back(d);
            if (d > 1.0) row.pass = false;
          }
          row.verdict = row.pass ? (row.model.empty() ? "pass (none in range)" : "pass")
                                 : "fail: more than one grid step apart";
        }
        rows.push_back(row);
      }
    }
  }
  return rows;
}

}  // namespace js
