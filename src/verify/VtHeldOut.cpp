#include "verify/VtHeldOut.h"

#include <cmath>
#include <functional>
#include <map>
#include <mutex>
#include <tuple>

#include "corner/LeftOut.h"
#include "util/ParallelJobs.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectPoints.h"

namespace js {

double VtHeldOut::judgedAgainst(double directDelay, double slew) {
  const double d = std::fabs(directDelay);
  return std::max(d, std::min(kRampShare * slew, kWiderBoundCap * d));
}

double VtHeldOut::lowestScannedVdd(const SlewReference& ref, const std::vector<double>& temps) {
  double vddMin = 0;
  for (double t : temps) vddMin = std::max(vddMin, ref.lowestSwitching(t));
  return vddMin;
}

VtHeldOut::VtHeldOut(FlowPaths paths, unsigned jobs) : paths_(std::move(paths)), jobs_(jobs < 1 ? 1 : jobs) {}

Corner VtHeldOut::pointCorner(const VtCellModel& m, double vdd, double temp) {
  Corner c;
  c.name = "vt-model";
  c.process = m.process;
  c.vdds.assign(1, vdd);
  c.temps.assign(1, temp);
  c.kitCorner = m.kitCorner;
  bool placed = true;
  c.slewScale = std::stod(formatNumber("%.4g", checkScale(m, vdd, temp, placed)));
  return c;
}

double VtHeldOut::checkScale(const VtCellModel& m, double vdd, double temp, bool& placed) {
  placed = m.slewRef.covers(vdd, temp);
  if (placed) return m.slewScaleAt(vdd, temp);
  for (double t = temp + 5; t <= 125 + 1e-9; t += 5)
    if (m.slewRef.covers(vdd, t)) return m.slewScaleAt(vdd, t);
  throw FlowError(3542, m.cell, "no fit temperature switches at " + formatDouble(vdd) + " V: no slew scale to check with");
}

std::vector<VtCheckPoint> VtHeldOut::check(const VtCellModel& m, const CellModel& cell,
                                           const std::vector<std::pair<double, double>>& points, int perArc) const {
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(m.kitCorner));
  Thresholds th = kit.thresholds();
  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  DirectDeck deck(paths_.netlist(), paths_.modelLib(), paths_.cacheDir, RunCache::modelIdentity(paths_.modelDir()));
  std::vector<VtCheckPoint> out;
  std::vector<DirectPoint> directPoints;
  std::vector<Corner> corners;
  for (const auto& vt : points) {
    Corner c = pointCorner(m, vt.first, vt.second);
    CharGrid g;
    for (double s : m.kitSlews) g.slews.push_back(s * c.slewScale);
    g.loads = m.kitLoads;
    bool placed = true;
    checkScale(m, vt.first, vt.second, placed);
    for (const auto& p : DirectPointGenerator::generate(arcs, g, perArc, DirectPointGenerator::kSeed,
                                                        m.cell + VtPlan::tag(vt.first, vt.second))) {
      VtCheckPoint cp;
      cp.cell = m.cell;
      cp.arc = p.arc.label();
      cp.vdd = vt.first;
      cp.temp = vt.second;
      cp.slew = p.slew;
      cp.load = p.load;
      cp.placed = placed;
      cp.region = vtRegion(vt.first);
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
      // The cell's output not reaching a rail (near threshold, cold: leakage
      // holds it short) is what the fit's sessions call no_switch: the cell
      // does not work there, and the point gets no value.  Anything else is a
      // run that failed.
      const bool dead = cp.direct.status == "no_switch" || cp.direct.status == "not_settled";
      cp.status = dead ? cp.direct.status : "direct_failed";
      continue;
    }
    bool rises = cp.direct.outputEdge > 0;
    cp.delayTable = rises ? "cell_rise" : "cell_fall";
    cp.transitionTable = rises ? "rise_transition" : "fall_transition";
    const VtTable* d = m.find(directPoints[i].arc.relatedPin, directPoints[i].arc.pin, cp.delayTable);
    if (!d) {
      cp.status = "no_model_arc";
      continue;
    }
    cp.status = "ok";
    cp.small = std::fabs(cp.direct.delay) <= kSmallDelay;
    const double against = judgedAgainst(cp.direct.delay, cp.slew);
    cp.rampJudged = against > std::fabs(cp.direct.delay);
    for (VtDesign design : allDesigns()) {
      VtDesignError e;
      m.predictEdge(*d, cp.vdd, cp.temp, cp.slew, cp.load, design, e.delay, e.transition);
      if (e.delay.ok) {
        e.delayError = (e.delay.value - cp.direct.delay) / against;
        e.strictDelayError = (e.delay.value - cp.direct.delay) / std::fabs(cp.direct.delay);
        e.transitionError = (e.transition.value - cp.direct.transition) / cp.direct.transition;
      }
      cp.designs.push_back(e);
    }
  }
  return out;
}

}  // namespace js

namespace js {

const std::vector<double>& VtHeldOut::directScan() {
  // Every 0.1 V from 0.6 V: at and below 0.6 V every lab cell is faster hot
  // than cold by orders of magnitude (the probe: 25 000x at 0.5 V), no crossing.
  static const std::vector<double> v = {0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.95};
  return v;
}

double VtHeldOut::selfConsistentSlew(const VtCellModel& m, const VtEdgeModel& edge, double vdd, double temp,
                                     double load, VtDesign design) {
  double s = m.kitSlews[m.kitSlews.size() / 2] * m.slewScaleAt(vdd, temp);
  for (int it = 0; it < 20; ++it) {
    VtPrediction d, tr;
    edge.predict(s, load, design, d, tr);
    if (!tr.ok || !(tr.value > 0)) return std::nan("");
    if (std::fabs(tr.value - s) < 1e-5 * s) return tr.value;
    s = tr.value;
  }
  return s;
}

std::vector<VtInversionRow> VtHeldOut::inversion(const VtCellModel& m, const CellModel& cell, VtDesign design,
                                                 double step) const {
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(m.kitCorner));
  Thresholds th = kit.thresholds();
  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  DirectDeck deck(paths_.netlist(), paths_.modelLib(), paths_.cacheDir, RunCache::modelIdentity(paths_.modelDir()));
  const double midSlew = m.kitSlews[m.kitSlews.size() / 2], load = m.kitLoads[m.kitLoads.size() / 2];
  const std::vector<std::pair<double, double>> pairs = {{-40, 25}, {25, 125}, {-40, 125}};
  const std::vector<double> temps = {-40, 25, 125};
  const double vddMin = lowestScannedVdd(m.slewRef, temps);
  const double vddMax = m.fitVdds.back();

  // Which output edge each input edge makes: one direct run at the reference point.
  std::vector<DirectResult> edge(arcs.size());
  {
    std::vector<std::function<void()>> work;
    for (size_t a = 0; a < arcs.size(); ++a)
      work.push_back([&, a]() { edge[a] = deck.runPoint(cell, DirectPoint{arcs[a], midSlew, load, {}}, pointCorner(m, 1.8, 25), th); });
    runParallel(work, jobs_);
  }
  struct Key {
    size_t arc;
    int ref;
    long v, t;
    bool operator<(const Key& o) const { return std::tie(arc, ref, v, t) < std::tie(o.arc, o.ref, o.v, o.t); }
  };
  std::map<Key, DirectResult> direct;
  std::mutex mu;
  auto key = [](size_t a, int ref, double v, double t) { return Key{a, ref, std::lround(v * 1e6), std::lround(t * 1e3)}; };
  std::vector<const VtTable*> delayOf(arcs.size(), nullptr);
  for (size_t a = 0; a < arcs.size(); ++a)
    if (edge[a].ok())
      delayOf[a] = m.find(arcs[a].relatedPin, arcs[a].pin, edge[a].outputEdge > 0 ? "cell_rise" : "cell_fall");
  auto slewFor = [&](size_t a, int ref, double v, double t) {
    return ref == 0 ? midSlew : selfConsistentSlew(m, VtEdgeModel(m, *delayOf[a], v, t), v, t, load, design);
  };
  auto runAll = [&](const std::vector<std::tuple<size_t, int, double, double>>& todo) {
    std::vector<std::function<void()>> work;
    for (const auto& w : todo) {
      size_t a = std::get<0>(w);
      int ref = std::get<1>(w);
      double v = std::get<2>(w), t = std::get<3>(w);
      if (direct.count(key(a, ref, v, t))) continue;
      direct[key(a, ref, v, t)] = DirectResult{};
      double s = slewFor(a, ref, v, t);
      work.push_back([&, a, ref, v, t, s]() {
        DirectResult r;
        if (std::isnan(s)) r.status = "no_model_slew";
        else r = deck.runPoint(cell, DirectPoint{arcs[a], s, load, {}}, pointCorner(m, v, t), th);
        std::lock_guard<std::mutex> lock(mu);
        direct[key(a, ref, v, t)] = r;
      });
    }
    runParallel(work, jobs_);
  };
  std::vector<double> scan;
  for (double v : directScan())
    if (v >= vddMin - 1e-9 && v <= vddMax + 1e-9) scan.push_back(v);
  std::vector<std::tuple<size_t, int, double, double>> first;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (int ref = 0; ref < 2; ++ref)
      for (double v : scan)
        for (double t : temps)
          if (delayOf[a]) first.emplace_back(a, ref, v, t);
  runAll(first);

  // A sign change between two scanned VDDs: bisected with new direct runs,
  // every open bracket of every row in the same round (the runs in parallel).
  struct Bracket {
    size_t row, arc;
    int ref;
    bool transition;
    double cold, hot, lo, hi, flo, fhi;
    bool failed = false;
  };
  std::vector<Bracket> brackets;
  std::vector<VtInversionRow> rows;
  for (size_t a = 0; a < arcs.size(); ++a) {
    if (!delayOf[a]) continue;
    const VtTable& delay = *delayOf[a];
    // The model's delay and transition at (ref, VDD, T): both tables and every
    // pair sharing a temperature scan the same points, so each is worked out once.
    std::map<Key, std::pair<double, double>> modelAt;
    for (int ref = 0; ref < 2; ++ref)
      for (bool transition : {false, true}) {
        const VtTable& table = transition ? m.tables.at(delay.partner) : delay;
        for (const auto& p : pairs) {
          VtInversionRow row;
          row.cell = m.cell;
          row.arc = arcs[a].label();
          row.table = table.table;
          row.reference = ref == 0 ? "kit-middle" : "self-consistent";
          row.cold = p.first;
          row.hot = p.second;
          row.load = load;
          row.vddMin = vddMin;
          row.vddMax = vddMax;
          auto modelValue = [&](double v, double t) {
            auto it = modelAt.find(key(a, ref, v, t));
            if (it == modelAt.end()) {
              std::pair<double, double> dt{std::nan(""), std::nan("")};
              VtEdgeModel edge(m, delay, v, t);
              double s = ref == 0 ? midSlew : selfConsistentSlew(m, edge, v, t, load, design);
              if (!std::isnan(s)) {
                VtPrediction d, tr;
                edge.predict(s, load, design, d, tr);
                if (d.ok) dt.first = d.value;
                if (tr.ok) dt.second = tr.value;
              }
              it = modelAt.emplace(key(a, ref, v, t), dt).first;
            }
            return transition ? it->second.second : it->second.first;
          };
          auto f = [&](double v) { return modelValue(v, p.second) - modelValue(v, p.first); };
          double prevV = vddMin, prevF = f(prevV);
          for (double v = vddMin + 5e-3; v <= vddMax + 1e-9; v += 5e-3) {
            double fv = f(v);
            if (!std::isnan(fv) && !std::isnan(prevF) && (fv < 0) != (prevF < 0)) {
              double lo = prevV, hi = v, flo = prevF;
              for (int it = 0; it < 30; ++it) {
                double mid = 0.5 * (lo + hi), fm = f(mid);
                if (std::isnan(fm)) break;
                if ((fm < 0) == (flo < 0)) lo = mid, flo = fm;
                else hi = mid;
              }
              row.model.push_back(0.5 * (lo + hi));
            }
            prevV = v;
            prevF = fv;
          }
          auto directValue = [&](double v, double t) {
            const DirectResult& r = direct[key(a, ref, v, t)];
            if (!r.ok()) return std::nan("");
            return transition ? r.transition : r.delay;
          };
          std::vector<double> fd;
          for (double v : scan) {
            for (double t : {p.first, p.second})
              if (!direct[key(a, ref, v, t)].ok())
                row.gaps.push_back(VtPlan::tag(v, t) + ": " + direct[key(a, ref, v, t)].status);
            fd.push_back(directValue(v, p.second) - directValue(v, p.first));
          }
          long prev = -1;
          for (size_t i = 0; i < scan.size(); ++i) {
            if (std::isnan(fd[i])) continue;
            if (prev >= 0 && (fd[size_t(prev)] < 0) != (fd[i] < 0))
              brackets.push_back({rows.size(), a, ref, transition, p.first, p.second, scan[size_t(prev)], scan[i],
                                  fd[size_t(prev)], fd[i]});
            prev = long(i);
          }
          rows.push_back(row);
        }
      }
  }
  auto value = [&](const Bracket& b, double v, double t) {
    const DirectResult& r = direct[key(b.arc, b.ref, v, t)];
    if (!r.ok()) return std::nan("");
    return b.transition ? r.transition : r.delay;
  };
  for (;;) {
    std::vector<std::tuple<size_t, int, double, double>> todo;
    for (const auto& b : brackets)
      if (!b.failed && b.hi - b.lo >= 0.25 * step) {
        todo.emplace_back(b.arc, b.ref, 0.5 * (b.lo + b.hi), b.cold);
        todo.emplace_back(b.arc, b.ref, 0.5 * (b.lo + b.hi), b.hot);
      }
    if (todo.empty()) break;
    runAll(todo);
    for (auto& b : brackets) {
      if (b.failed || b.hi - b.lo < 0.25 * step) continue;
      double mid = 0.5 * (b.lo + b.hi), fm = value(b, mid, b.hot) - value(b, mid, b.cold);
      if (std::isnan(fm)) {
        b.failed = true;
        rows[b.row].gaps.push_back(VtPlan::tag(mid, b.cold) + ": bisection step failed");
        continue;
      }
      if ((fm < 0) == (b.flo < 0)) b.lo = mid, b.flo = fm;
      else b.hi = mid, b.fhi = fm;
    }
  }
  for (const auto& b : brackets) rows[b.row].direct.push_back(b.lo + b.flo * (b.hi - b.lo) / (b.flo - b.fhi));
  for (auto& row : rows) {
    if (row.model.size() != row.direct.size()) {
      row.verdict = "fail: " + std::to_string(row.model.size()) + " crossing(s) from the model, " +
                    std::to_string(row.direct.size()) + " from direct runs";
      continue;
    }
    row.pass = true;
    for (size_t k = 0; k < row.model.size(); ++k) {
      double d = std::fabs(row.model[k] - row.direct[k]) / step;
      row.differenceSteps.push_back(d);
      if (d > 1.0) row.pass = false;
    }
    row.verdict = row.pass ? (row.model.empty() ? "pass (none in range)" : "pass") : "fail: more than one step apart";
  }
  return rows;
}

}  // namespace js
