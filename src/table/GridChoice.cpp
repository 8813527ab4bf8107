#include "table/GridChoice.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

size_t bracket(const std::vector<double>& axis, double v) {
  size_t i = 0;
  while (i + 2 < axis.size() && axis[i + 1] < v) ++i;
  return i;
}

bool isDelay(const std::string& table) { return table == "cell_rise" || table == "cell_fall"; }

// Intervals of the chosen indices with no dense point between their ends.
size_t neighbours(const std::vector<size_t>& chosen) {
  size_t n = 0;
  for (size_t k = 1; k < chosen.size(); ++k) n += chosen[k] == chosen[k - 1] + 1;
  return n;
}

bool nextToChosen(const std::vector<size_t>& chosen, size_t c) {
  for (size_t h : chosen)
    if (h + 1 == c || c + 1 == h) return true;
  return false;
}

HeldBackArc& arcRecord(std::vector<HeldBackArc>& arcs, const std::string& relatedPin, const std::string& pin) {
  for (auto& a : arcs)
    if (a.relatedPin == relatedPin && a.pin == pin) return a;
  arcs.push_back(HeldBackArc{relatedPin, pin, {}});
  return arcs.back();
}

}  // namespace

double GridChoice::bilinear(const std::vector<double>& xs, const std::vector<double>& ys,
                            const std::vector<std::vector<double>>& v, double x, double y) {
  size_t i = bracket(xs, x), j = bracket(ys, y);
  double dx = xs.size() > 1 ? (x - xs[i]) / (xs[i + 1] - xs[i]) : 0;
  double dy = ys.size() > 1 ? (y - ys[j]) / (ys[j + 1] - ys[j]) : 0;
  size_t i1 = xs.size() > 1 ? i + 1 : i, j1 = ys.size() > 1 ? j + 1 : j;
  return (1 - dx) * (1 - dy) * v[i][j] + dx * (1 - dy) * v[i1][j] + (1 - dx) * dy * v[i][j1] + dx * dy * v[i1][j1];
}

GridChoiceResult GridChoice::evaluate(const CellTables& dense, const std::vector<size_t>& si,
                                      const std::vector<size_t>& li, const Options& o) {
  GridChoiceResult r;
  r.slewIndex = si;
  r.loadIndex = li;
  for (size_t i : si) r.slews.push_back(dense.slews[i]);
  for (size_t j : li) r.loads.push_back(dense.loads[j]);
  r.unjudgedSlewIntervals = neighbours(si);
  r.unjudgedLoadIntervals = neighbours(li);
  std::set<size_t> inS(si.begin(), si.end()), inL(li.begin(), li.end());
  for (const auto& arc : dense.arcs)
    for (const auto& t : arc.tables) {
      HeldBackArc& gate = arcRecord(r.arcs, arc.arc.relatedPin, arc.arc.pin);
      std::vector<std::vector<double>> sub;
      for (size_t i : si) {
        sub.emplace_back();
        for (size_t j : li) sub.back().push_back(t.values[i][j]);
      }
      bool delay = isDelay(t.name);
      for (size_t i = 0; i < t.index1.size(); ++i)
        for (size_t j = 0; j < t.index2.size(); ++j) {
          if (inS.count(i) && inL.count(j)) continue;   // a table point, not held back
          double m = t.values[i][j];
          const double interpolated = bilinear(r.slews, r.loads, sub, t.index1[i], t.index2[j]);
          // The gate: every held-back point, on the term of the bound that governs at m.
          const bool relative = o.bound.relativeGoverns(m);
          const double gateError = relative ? (interpolated - m) / m : interpolated - m;
          HeldBackTerm& term = gate.terms[(delay ? 0 : 2) + (relative ? 0 : 1)];
          ++term.points;
          r.gateExcess += std::max(0.0, std::fabs(interpolated - m) - o.bound.at(m));
          if (std::fabs(gateError) > std::fabs(term.worst) || term.points == 1) {
            term.worst = gateError;
            term.at = t.name + " at slew " + formatDouble(t.index1[i], 4) + " s load " +
                      formatDouble(t.index2[j], 4) + " F";
          }
          // The design target.
          if (delay && std::fabs(m) <= o.smallDelay) continue;
          double e = (interpolated - m) / m;
          r.excess += std::max(0.0, std::fabs(e) - o.target);
          double& worst = delay ? r.worstDelayError : r.worstTransitionError;
          if (std::fabs(e) > std::fabs(worst)) {
            worst = e;
            (delay ? r.worstDelayAt : r.worstTransitionAt) =
                t.name + " " + arc.arc.relatedPin + "->" + arc.arc.pin +
                (arc.arc.when.empty() ? "" : " when " + arc.arc.when) + " at slew " + formatDouble(t.index1[i], 4) +
                " s load " + formatDouble(t.index2[j], 4) + " F";
          }
        }
    }
  r.metTarget = std::max(std::fabs(r.worstDelayError), std::fabs(r.worstTransitionError)) <= o.target;
  r.withinBound = !r.arcs.empty() && r.unjudgedSlewIntervals == 0 && r.unjudgedLoadIntervals == 0;
  for (const auto& a : r.arcs) r.withinBound = r.withinBound && a.within(o.bound);
  return r;
}

namespace {

double worstOf(const GridChoiceResult& r) {
  return std::max(std::fabs(r.worstDelayError), std::fabs(r.worstTransitionError));
}

size_t pointsOf(const GridChoiceResult& r) { return r.slews.size() * r.loads.size(); }

}  // namespace

GridChoiceResult GridChoice::choose(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                    const std::vector<size_t>& loadCandidates, const std::vector<size_t>& forcedSlews,
                                    const std::vector<size_t>& forcedLoads, const Options& o) {
  for (const auto& arc : dense.arcs)
    for (const auto& t : arc.tables)
      for (size_t i = 0; i < t.status.size(); ++i)
        for (size_t j = 0; j < t.status[i].size(); ++j)
          if (t.status[i][j] != "ok")
            throw FlowError(3010, dense.cell + " " + arc.arc.relatedPin + "->" + arc.arc.pin + " " + t.name,
                            "point slew " + formatDouble(t.index1[i]) + " s, load " + formatDouble(t.index2[j]) +
                                " F: measurement " + t.status[i][j] + "; no grid is chosen from a failed point");
  GridChoiceResult up = addPoints(dense, slewCandidates, loadCandidates, forcedSlews, forcedLoads, o);
  GridChoiceResult down = dropPoints(dense, slewCandidates, loadCandidates, forcedSlews, forcedLoads, o);
  // Both searches are greedy; the better of the two, then moved point by point.
  return movePoints(dense, better(up, down), slewCandidates, loadCandidates, forcedSlews, forcedLoads, o);
}

namespace {

// The order movePoints() improves in: within the gate's bound first, then
// the least summed excess over the bound, then the lower worst error against
// the design target.
bool lower(const GridChoiceResult& a, const GridChoiceResult& b) {
  if (a.withinBound != b.withinBound) return a.withinBound;
  if (a.gateExcess != b.gateExcess) return a.gateExcess < b.gateExcess;
  return worstOf(a) < worstOf(b);
}

}  // namespace

GridChoiceResult GridChoice::movePoints(const CellTables& dense, const GridChoiceResult& start,
                                        const std::vector<size_t>& slewCandidates,
                                        const std::vector<size_t>& loadCandidates,
                                        const std::vector<size_t>& forcedSlews, const std::vector<size_t>& forcedLoads,
                                        const Options& o) {
  // The greedy searches fix points early that a later point makes useless,
  // and never two neighbours leaves few ways to add one: move one chosen,
  // unforced point to another candidate at a time (the number of points
  // stays), keeping the best move of each sweep, while a move lowers the
  // result.  A target already met is left as it is.  At most kMaxSweeps.
  constexpr int kMaxSweeps = 50;
  GridChoiceResult best = start;
  for (int sweep = 0; sweep < kMaxSweeps && !best.metTarget; ++sweep) {
    GridChoiceResult next = best;
    for (int axis = 0; axis < 2; ++axis) {
      const std::vector<size_t>& have = axis == 0 ? best.slewIndex : best.loadIndex;
      const std::vector<size_t>& forced = axis == 0 ? forcedSlews : forcedLoads;
      for (size_t k = 0; k < have.size(); ++k) {
        if (std::find(forced.begin(), forced.end(), have[k]) != forced.end()) continue;
        std::vector<size_t> rest = have;
        rest.erase(rest.begin() + long(k));
        for (size_t c : axis == 0 ? slewCandidates : loadCandidates) {
          if (c == have[k] || std::find(rest.begin(), rest.end(), c) != rest.end() || nextToChosen(rest, c)) continue;
          std::vector<size_t> trial = rest;
          trial.insert(std::upper_bound(trial.begin(), trial.end(), c), c);
          GridChoiceResult r = axis == 0 ? evaluate(dense, trial, best.loadIndex, o)
                                         : evaluate(dense, best.slewIndex, trial, o);
          if (lower(r, next)) next = r;
        }
      }
    }
    if (!lower(next, best)) break;
    best = next;
  }
  return best;
}

std::pair<double, double> GridChoice::kitSlewSpan(const std::vector<CharGrid>& kitGrids) {
  double lo = 0, hi = 0;
  for (const auto& g : kitGrids) {
    lo = lo == 0 ? g.slews.front() : std::min(lo, g.slews.front());
    hi = std::max(hi, g.slews.back());
  }
  return {lo, hi};
}

std::pair<double, double> GridChoice::transitionSpan(const std::vector<std::vector<Measurement>>& probeRows) {
  double tmin = 0, tmax = 0;
  for (const auto& cellRows : probeRows)
    for (const auto& r : cellRows)
      if (r.table == "rise_transition" || r.table == "fall_transition") {
        tmin = tmin == 0 ? r.value : std::min(tmin, r.value);
        tmax = std::max(tmax, r.value);
      }
  return {tmin, tmax};
}

const GridChoiceResult& GridChoice::better(const GridChoiceResult& a, const GridChoiceResult& b) {
  if (a.withinBound != b.withinBound) return a.withinBound ? a : b;
  if (a.metTarget != b.metTarget) return a.metTarget ? a : b;
  if (a.metTarget) return pointsOf(a) <= pointsOf(b) ? a : b;
  return worstOf(a) <= worstOf(b) ? a : b;
}

GridChoiceResult GridChoice::dropPoints(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                        const std::vector<size_t>& loadCandidates,
                                        const std::vector<size_t>& forcedSlews, const std::vector<size_t>& forcedLoads,
                                        const Options& o) {
  // Backward elimination: start from every candidate (and forced point) and
  // drop, one at a time, the point whose absence raises the worst held-back
  // error least; forced while an axis holds more than maxPoints, then only
  // while the worst stays within the target.  (Adding points one at a time
  // stalls on a minimax: one point rarely lowers the worst.)
  auto merged = [](std::vector<size_t> a, const std::vector<size_t>& b) {
    a.insert(a.end(), b.begin(), b.end());
    std::sort(a.begin(), a.end());
    a.erase(std::unique(a.begin(), a.end()), a.end());
    return a;
  };
  // From the forced points and every candidate that is no forced point's
  // neighbour and has an even index: no two neighbours, so each interval
  // keeps a held-back point; dropping never makes neighbours.
  auto spaced = [](const std::vector<size_t>& candidates, const std::vector<size_t>& forced) {
    std::vector<size_t> out;
    for (size_t c : candidates)
      if (c % 2 == 0 && !nextToChosen(forced, c)) out.push_back(c);
    return out;
  };
  std::vector<size_t> s = merged(spaced(slewCandidates, forcedSlews), forcedSlews),
                      l = merged(spaced(loadCandidates, forcedLoads), forcedLoads);
  auto forced = [&](int axis, size_t i) {
    const auto& f = axis == 0 ? forcedSlews : forcedLoads;
    return std::find(f.begin(), f.end(), i) != f.end();
  };
  GridChoiceResult best = evaluate(dense, s, l, o);
  for (;;) {
    bool mustDrop = s.size() > o.maxPoints || l.size() > o.maxPoints;
    GridChoiceResult next;
    bool found = false;
    for (int axis = 0; axis < 2; ++axis) {
      const std::vector<size_t>& have = axis == 0 ? s : l;
      // While one axis is over its limit, drop from that axis only.
      if ((s.size() > o.maxPoints || l.size() > o.maxPoints) && have.size() <= o.maxPoints) continue;
      for (size_t k = 0; k < have.size(); ++k) {
        if (forced(axis, have[k])) continue;
        std::vector<size_t> trial = have;
        trial.erase(trial.begin() + long(k));
        GridChoiceResult r = axis == 0 ? evaluate(dense, trial, l, o) : evaluate(dense, s, trial, o);
        if (!found || worstOf(r) < worstOf(next) || (worstOf(r) == worstOf(next) && r.excess < next.excess))
          next = r, found = true;
      }
    }
    if (!found) break;                                   // nothing left to drop
    if (!mustDrop && !next.metTarget) break;             // dropping more would miss the target
    s = next.slewIndex;
    l = next.loadIndex;
    best = next;
  }
  return best;
}

GridChoiceResult GridChoice::addPoints(const CellTables& dense, const std::vector<size_t>& slewCandidates,
                                       const std::vector<size_t>& loadCandidates,
                                       const std::vector<size_t>& forcedSlews, const std::vector<size_t>& forcedLoads,
                                       const Options& o) {
  // Forward: from the forced points, add the candidate that lowers the summed
  // excess over the target most, until within the target or the axes are full.
  std::vector<size_t> s = forcedSlews, l = forcedLoads;
  std::sort(s.begin(), s.end());
  std::sort(l.begin(), l.end());
  GridChoiceResult best = evaluate(dense, s, l, o);
  while (!best.metTarget) {
    GridChoiceResult next;
    bool found = false;
    for (int axis = 0; axis < 2; ++axis) {
      std::vector<size_t>& have = axis == 0 ? s : l;
      if (have.size() >= o.maxPoints) continue;
      for (size_t c : axis == 0 ? slewCandidates : loadCandidates) {
        if (std::find(have.begin(), have.end(), c) != have.end()) continue;
        if (nextToChosen(have, c)) continue;   // its interval would hold no held-back point
        std::vector<size_t> trial = have;
        trial.insert(std::upper_bound(trial.begin(), trial.end(), c), c);
        GridChoiceResult r = axis == 0 ? evaluate(dense, trial, l, o) : evaluate(dense, s, trial, o);
        if (!found || r.excess < next.excess || (r.excess == next.excess && worstOf(r) < worstOf(next)))
          next = r, found = true;
      }
    }
    if (!found) break;   // both axes full
    s = next.slewIndex;
    l = next.loadIndex;
    best = next;
  }
  return best;
}

}  // namespace js
