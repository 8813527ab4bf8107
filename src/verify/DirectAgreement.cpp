#include "verify/DirectAgreement.h"

#include <unistd.h>

#include <atomic>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <tuple>

#include "cell/FunctionExtractor.h"
#include "corner/IndexAxes.h"
#include "verify/AxisCoverage.h"
#include "deck/FunctionDeck.h"
#include "util/ParallelJobs.h"
#include "sim/WrdataReader.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

std::string ps(double s) { return formatNumber("%.2f", s * 1e12); }
std::string ff(double f) { return formatNumber("%.2f", f * 1e15); }
std::string pct(double e) { return formatNumber("%+.2f %%", e * 100); }
std::string edgeName(int e) { return e > 0 ? "rise" : e < 0 ? "fall" : "-"; }
// errorText, marked when past the bound.
std::string judgedError(double sta, double direct, const ErrorBound& b) {
  std::string e = DirectAgreement::errorText(sta, direct, b);
  return b.within(sta, direct) ? e : e + " (past)";
}

std::string kitNetlist(const FlowPaths& p) { return p.netlist(); }

}  // namespace

bool CellAgreement::pass() const {
  if (arcs.empty()) return false;
  for (const auto& a : arcs)
    if (!a.pass) return false;
  return true;
}

const ArcSummary* CellAgreement::arc(const std::string& label) const {
  for (const auto& a : arcs)
    if (a.arc == label) return &a;
  return nullptr;
}

bool ChainAgreement::pass() const {
  if (edges.empty()) return false;
  for (const auto& e : edges)
    if (!e.pass) return false;
  return true;
}

double ChainAgreement::worstError() const {
  double w = 0;
  for (const auto& e : edges)
    if (e.status == "ok" && std::fabs(e.error) > std::fabs(w)) w = e.error;
  return w;
}

DirectAgreement::DirectAgreement(FlowPaths paths) : DirectAgreement(std::move(paths), Options{}) {}

DirectAgreement::DirectAgreement(FlowPaths paths, Options options)
    : paths_(std::move(paths)),
      options_(std::move(options)),
      modelIdentity_(RunCache::modelIdentity(paths_.modelDir())),
      deck_(options_.netlist.empty() ? kitNetlist(paths_) : options_.netlist, paths_.modelLib(), paths_.cacheDir,
            modelIdentity_) {
  if (options_.workDir.empty()) options_.workDir = paths_.cacheDir + "/direct-sta";
  if (options_.jobs < 1) options_.jobs = 1;
}

CellModel DirectAgreement::cellModel(const std::string& cellName) {
  // The same function deck as the flow, but on the direct netlist: the arcs
  // to check come from the transistors the reference simulates.
  Subckt netlist = NetlistReader::readCell(deck_.netlist(), cellName);
  CellModel cell = makeCellModel(netlist);
  RunCache cache(paths_.cacheDir, modelIdentity_);
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(FunctionDeck::write(cell, paths_.modelLib()), {FunctionDeck::resultFile},
                                     cellName + " function deck", hit, seconds);
  FunctionExtractor::classify(cell, FunctionDeck::read(cell, WrdataTable::read(dir + "/" + FunctionDeck::resultFile)));
  return cell;
}

void DirectAgreement::grid(const CellModel& cell, const Corner& corner, CharGrid& g, Thresholds& th) {
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(corner.kitCorner));
  th = kit.thresholds();
  g = IndexAxes::gridFor(corner, cell.name, kit.cellGrid(cell));   // the grid the flow measured
}

std::vector<DirectPoint> DirectAgreement::samplePoints(const std::string& cellName, const Corner& corner, int perArc,
                                                       std::uint32_t seed) {
  CellModel cell = cellModel(cellName);
  CharGrid g;
  Thresholds th;
  grid(cell, corner, g, th);
  const std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(cell);
  std::vector<DirectPoint> points = DirectPointGenerator::generate(arcs, g, perArc, seed, cellName);
  for (auto& p : DirectPointGenerator::tableCorners(arcs, g)) points.push_back(std::move(p));
  return points;
}

std::vector<DirectResult> DirectAgreement::runPoints(const CellModel& cell, const std::vector<DirectPoint>& points,
                                                    const Corner& corner, const Thresholds& th) {
  // Equal points share one run: two threads must not run the same deck
  // (same cache key) at once.
  std::map<std::tuple<std::string, double, double>, size_t> unique;
  std::vector<size_t> slot(points.size());
  std::vector<const DirectPoint*> todo;
  for (size_t i = 0; i < points.size(); ++i) {
    auto key = std::make_tuple(points[i].arc.label(), points[i].slew, points[i].load);
    auto it = unique.find(key);
    if (it == unique.end()) {
      it = unique.emplace(key, todo.size()).first;
      todo.push_back(&points[i]);
    }
    slot[i] = it->second;
  }
  std::vector<DirectResult> done(todo.size());
  std::vector<std::function<void()>> work;
  for (size_t i = 0; i < todo.size(); ++i)
    work.push_back([&, i]() { done[i] = deck_.runPoint(cell, *todo[i], corner, th); });
  runParallel(work, options_.jobs);
  std::vector<DirectResult> out;
  for (size_t i = 0; i < points.size(); ++i) out.push_back(done[slot[i]]);
  return out;
}

std::string DirectAgreement::staDir(const std::string& what) {
  static std::atomic<int> counter{0};
  return options_.workDir + "/" + what + "." + std::to_string(::getpid()) + "." + std::to_string(counter++);
}

void DirectAgreement::checkGridCorners(CellAgreement& out, const std::string& liberty, const CellModel& cell,
                                       const Corner& corner, const CharGrid& g, const Thresholds& th) {
  auto bracket = [](const std::vector<double>& axis, double v) {
    size_t i = 0;
    while (i + 2 < axis.size() && axis[i + 1] < v) ++i;
    return i;
  };
  auto onAxis = [](const std::vector<double>& axis, double v) {
    for (double a : axis)
      if (std::fabs(v - a) <= 1e-6 * std::fabs(a)) return true;   // the CSV's digits
    return false;
  };
  std::vector<size_t> owners;
  std::vector<DirectPoint> corners;
  const ErrorBound& b = out.bound;
  for (size_t i = 0; i < out.points.size(); ++i) {
    DirectComparison& c = out.points[i];
    if (c.status != "ok" || c.withinBound()) continue;
    // A point on the grid: OpenSTA read table values there, so the point is
    // its own grid check (its bracket would be itself and three neighbours).
    if (onAxis(g.slews, c.point.slew) && onAxis(g.loads, c.point.load)) {
      c.gridChecked = true;
      c.gridWithin = false;
      c.gridDelayError = b.relativeGoverns(c.direct.delay) ? c.delayError : 0;
      c.gridTransitionError = b.relativeGoverns(c.direct.transition) ? c.transitionError : 0;
      continue;
    }
    size_t is = bracket(g.slews, c.point.slew), il = bracket(g.loads, c.point.load);
    for (size_t ds : {0, 1})
      for (size_t dl : {0, 1}) {
        owners.push_back(i);
        corners.push_back({c.point.arc, g.slews[is + ds], g.loads[il + dl], "grid corner"});
      }
  }
  if (corners.empty()) return;
  std::vector<StaArcQuery> queries;
  for (const auto& p : corners) queries.push_back({p.arc.relatedPin, p.arc.pin, p.slew, p.load});
  auto sta = StaDelay::cellArcs(liberty, cell, queries, staDir(cell.name + "__" + corner.name + "__grid"));
  std::vector<DirectResult> direct = runPoints(cell, corners, corner, th);
  for (size_t k = 0; k < corners.size(); ++k) {
    DirectComparison& c = out.points[owners[k]];
    c.gridChecked = true;
    const StaEdge* e = nullptr;
    for (const auto& s : sta[k])
      if (s.from == c.point.arc.relatedPin && s.inputRises == c.point.arc.inputRises &&
          (s.outputRises ? 1 : -1) == c.staOutputEdge)
        e = &s;
    if (!e || !direct[k].ok() || direct[k].outputEdge != c.staOutputEdge) {
      ++c.gridUncompared;   // then the interpolation explanation does not hold
      continue;
    }
    c.addGridCorner(e->delay, direct[k].delay, e->slew, direct[k].transition, b);
  }
}

void DirectComparison::addGridCorner(double staDelay, double directDelay, double staTransition,
                                     double directTransition, const ErrorBound& b) {
  gridWithin = gridWithin && b.within(staDelay, directDelay) && b.within(staTransition, directTransition);
  if (b.relativeGoverns(directDelay)) {
    double d = (staDelay - directDelay) / directDelay;
    if (std::fabs(d) > std::fabs(gridDelayError)) gridDelayError = d;
  }
  if (b.relativeGoverns(directTransition)) {
    double t = (staTransition - directTransition) / directTransition;
    if (std::fabs(t) > std::fabs(gridTransitionError)) gridTransitionError = t;
  }
}

void ArcSummary::add(const DirectComparison& c, const ErrorBound& bound) {
  ++points;
  if (c.status == "edge_mismatch") ++mismatched;
  else if (c.status == "outside_axes") ++outsideAxes;
  else if (c.status != "ok") ++failed;
  if (c.judged()) {
    ++judged;
    pastBound += !c.withinBound();
    // One term of the bound per value: relative from 40 ps up, absolute below.
    auto worst = [&](double sta, double direct, size_t& nRel, double& rel, size_t& nAbs, double& abs) {
      if (bound.relativeGoverns(direct)) {
        ++nRel;
        double e = (sta - direct) / direct;
        if (std::fabs(e) > std::fabs(rel)) rel = e;
      } else {
        ++nAbs;
        if (std::fabs(sta - direct) > std::fabs(abs)) abs = sta - direct;
      }
    };
    worst(c.staDelay, c.direct.delay, delayRelative, worstDelayError, delayAbsolute, worstDelayAbsError);
    worst(c.staTransition, c.direct.transition, transitionRelative, worstTransitionError, transitionAbsolute,
          worstTransitionAbsError);
  }
  if (c.status == "ok" && c.gridChecked) {
    ++outOfTolerance;
    double g = std::fabs(c.gridDelayError) > std::fabs(c.gridTransitionError) ? c.gridDelayError : c.gridTransitionError;
    if (std::fabs(g) > std::fabs(worstGridError)) worstGridError = g;
    if (c.gridWithin && c.gridUncompared == 0) ++interpolationOnly;
  }
  pass = failed == 0 && outsideAxes == 0 && mismatched == 0 && judged > 0 && pastBound == 0;
}

std::vector<ArcSummary> CellAgreement::summarise(const std::vector<DirectComparison>& points, const ErrorBound& bound) {
  std::vector<ArcSummary> arcs;
  std::map<std::string, size_t> index;
  for (const auto& c : points) {
    std::string label = c.point.arc.label();
    if (!index.count(label)) {
      index[label] = arcs.size();
      arcs.push_back(ArcSummary{});
      arcs.back().arc = label;
      arcs.back().relatedPin = c.point.arc.relatedPin;
      arcs.back().pin = c.point.arc.pin;
    }
    arcs[index[label]].add(c, bound);
  }
  return arcs;
}

CellAgreement DirectAgreement::compareCell(const std::string& liberty, const std::string& cellName,
                                           const Corner& corner, const std::vector<DirectPoint>& points) {
  if (!fileExists(liberty)) throw FlowError(1304, liberty, "no Liberty file there");
  CellModel cell = cellModel(cellName);
  CharGrid g;
  Thresholds th;
  grid(cell, corner, g, th);
  CellAgreement out;
  out.cell = cellName;
  out.liberty = liberty;
  out.corner = corner.name;
  out.bound = options_.bound;

  AxisCoverage axes(liberty);   // a point off the table's axes fails, never passes on extrapolation
  // OpenSTA: one session for every point.
  std::vector<StaArcQuery> queries;
  for (const auto& p : points) queries.push_back({p.arc.relatedPin, p.arc.pin, p.slew, p.load});
  std::vector<std::vector<StaEdge>> sta =
      StaDelay::cellArcs(liberty, cell, queries, staDir(cellName + "__" + corner.name));

  // Direct: one ngspice process per point, options_.jobs at a time.
  std::vector<DirectResult> direct = runPoints(cell, points, corner, th);

  for (size_t i = 0; i < points.size(); ++i) {
    DirectComparison c;
    c.point = points[i];
    c.direct = direct[i];
    for (const auto& e : sta[i])
      if (e.from == c.point.arc.relatedPin && e.to == c.point.arc.pin && e.inputRises == c.point.arc.inputRises)
        c.staEdges.push_back(e);
    // A unate arc has one edge per input edge; a non_unate one two: take the
    // one with the direct run's output edge, else the first (a mismatch).
    const StaEdge* pick = nullptr;
    for (const auto& e : c.staEdges)
      if (c.direct.ok() && (e.outputRises ? 1 : -1) == c.direct.outputEdge) pick = &e;
    if (!pick && !c.staEdges.empty()) pick = &c.staEdges.front();
    if (pick) {
      c.staFound = true;
      c.staOutputEdge = pick->outputRises ? 1 : -1;
      c.staDelay = pick->delay;
      c.staTransition = pick->slew;
    }
    if (!c.direct.ok()) c.status = "direct_failed";
    else if (!c.staFound) c.status = "sta_no_arc";
    else if (c.staOutputEdge != c.direct.outputEdge) {
      // A wrong timing_sense: OpenSTA times this input edge with the other
      // edge's tables.  What it gives is still a value, judged like any other.
      c.status = "edge_mismatch";
    } else if (!(c.axesNote = axes.outside(cellName, c.point.arc.relatedPin, c.point.arc.pin, c.point.slew,
                                         c.point.load)).empty())
      c.status = "outside_axes";
    else
      c.status = "ok";
    if (c.judged()) {
      c.delayError = (c.staDelay - c.direct.delay) / c.direct.delay;
      c.transitionError = (c.staTransition - c.direct.transition) / c.direct.transition;
      c.delayWithin = out.bound.within(c.staDelay, c.direct.delay);
      c.transitionWithin = out.bound.within(c.staTransition, c.direct.transition);
    }
    out.points.push_back(c);
  }

  checkGridCorners(out, liberty, cell, corner, g, th);

  out.arcs = CellAgreement::summarise(out.points, out.bound);
  return out;
}

std::vector<std::pair<double, double>> DirectAgreement::chainPoints(const ChainSpec& chain, const Corner& corner,
                                                                    int count, std::uint32_t seed) {
  if (chain.stages.empty()) throw FlowError(1308, chain.name, "empty chain");
  CellModel last = cellModel(chain.stages.back().cell);
  CharGrid g;
  Thresholds th;
  grid(last, corner, g, th);
  DirectArc any{"in", "out", "combinational", true, {{{"in", false}}, {{"in", true}}}};
  std::vector<std::pair<double, double>> out;
  for (const auto& p : DirectPointGenerator::generate({any}, g, count, seed)) out.push_back({p.slew, p.load});
  return out;
}

ChainAgreement DirectAgreement::compareChain(const std::string& liberty, const ChainSpec& chain,
                                             const Corner& corner, double slew, double load) {
  if (!fileExists(liberty)) throw FlowError(1305, liberty, "no Liberty file there");
  ChainAgreement out;
  out.chain = chain;
  out.liberty = liberty;
  out.corner = corner.name;
  out.slew = slew;
  out.load = load;
  out.tolerance = options_.chainTolerance;
  CellModel last = cellModel(chain.stages.back().cell);
  CharGrid g;
  Thresholds th;
  grid(last, corner, g, th);
  AxisCoverage axes(liberty);
  std::vector<StaPath> sta = StaDelay::chainPaths(liberty, chain, deck_.chainModels(chain), slew, load,
                                                  staDir("chain__" + corner.name));
  std::vector<ChainDirectResult> direct(2);
  std::vector<std::function<void()>> work;
  for (int k = 0; k < 2; ++k)
    work.push_back([&, k]() { direct[k] = deck_.runChain(chain, k == 0, slew, load, corner, th); });
  runParallel(work, std::min(2u, options_.jobs));
  for (int k = 0; k < 2; ++k) {
    ChainEdgeAgreement e;
    e.inputRises = k == 0;
    e.direct = direct[k];
    for (const auto& p : sta)
      if (p.inputRises == e.inputRises) e.sta = p;
    if (!e.direct.path.ok()) e.status = "direct_failed";
    else if (!e.sta.found) e.status = "sta_no_path";
    else if ((e.sta.outputRises ? 1 : -1) != e.direct.path.outputEdge) e.status = "edge_mismatch";
    else if (!(e.axesNote = axes.outsideChain(chain, e.sta, slew, load)).empty()) e.status = "outside_axes";
    else {
      e.status = "ok";
      e.error = (e.sta.arrival - e.direct.path.delay) / e.direct.path.delay;
    }
    e.pass = e.status == "ok" && std::fabs(e.error) <= out.tolerance;
    out.edges.push_back(e);
  }
  return out;
}

std::string DirectAgreement::errorText(double sta, double direct, const ErrorBound& b) {
  return b.relativeGoverns(direct) ? pct((sta - direct) / direct) : formatNumber("%+.2f ps", (sta - direct) * 1e12);
}

std::string DirectAgreement::worstColumns(const ErrorBound& b) {
  const std::string at = formatNumber("%g ps", 1e12 * b.crossover()), rel = formatNumber("%g %%", 100 * b.relative),
                    abs = formatNumber("%g ps", 1e12 * b.absolute);
  std::string s;
  for (const char* what : {"delay", "transition"})
    s += std::string(s.empty() ? "" : " | ") + "worst " + what + " error (>= " + at + ", " + rel + ") | worst " + what +
         " error (< " + at + ", " + abs + ")";
  return s;
}

std::string DirectAgreement::arcWorsts(const ArcSummary& a) {
  auto rel = [](size_t n, double e) { return n ? pct(e) : std::string("-"); };
  auto abs = [](size_t n, double e) { return n ? formatNumber("%+.2f ps", e * 1e12) : std::string("-"); };
  return rel(a.delayRelative, a.worstDelayError) + " | " + abs(a.delayAbsolute, a.worstDelayAbsError) + " | " +
         rel(a.transitionRelative, a.worstTransitionError) + " | " + abs(a.transitionAbsolute, a.worstTransitionAbsError);
}

std::string DirectAgreement::markdownCells(const std::vector<CellAgreement>& cells) {
  std::string s;
  for (const auto& c : cells) {
    s += "### " + c.cell + " at " + c.corner + (c.pass() ? " — pass" : " — FAIL") + "\n\n";
    s += "Liberty: `" + reportPath(c.liberty) + "`\n\n";
    s += "| arc | points | judged | " + worstColumns(c.bound) +
         " | past the bound | failed or off the axes | edge mismatch | out of bound (of which interpolation only) | "
         "worst error at their grid corners | result |\n";
    s += "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|\n";
    for (const auto& a : c.arcs)
      s += "| " + a.arc + " | " + std::to_string(a.points) + " | " + std::to_string(a.judged) + " | " + arcWorsts(a) +
           " | " + std::to_string(a.pastBound) + " | " + std::to_string(a.failed + a.outsideAxes) + " | " +
           std::to_string(a.mismatched) + " | " +
           (a.outOfTolerance ? std::to_string(a.outOfTolerance) + " (" + std::to_string(a.interpolationOnly) + ")"
                             : std::string("0")) +
           " | " + (a.outOfTolerance ? pct(a.worstGridError) : "-") + " | " + (a.pass ? "pass" : "FAIL") + " |\n";
    s += "\n<details><summary>points</summary>\n\n";
    s += "| arc | where | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | OpenSTA transition (ps) | "
         "direct transition (ps) | error | edges (sta/direct) | grid corners (delay / transition) | status |\n";
    s += "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|\n";
    for (const auto& p : c.points) {
      bool judged = p.judged();
      s += "| " + p.point.arc.label() + " | " + (p.point.place.empty() ? "drawn" : p.point.place) + " | " +
           ps(p.point.slew) + " | " + ff(p.point.load) + " | " + (p.staFound ? ps(p.staDelay) : "-") + " | " +
           (p.direct.ok() ? ps(p.direct.delay) : "-") + " | " +
           (judged ? judgedError(p.staDelay, p.direct.delay, c.bound) : "-") + " | " +
           (p.staFound ? ps(p.staTransition) : "-") + " | " + (p.direct.ok() ? ps(p.direct.transition) : "-") +
           " | " + (judged ? judgedError(p.staTransition, p.direct.transition, c.bound) : "-") + " | " +
           edgeName(p.staOutputEdge) + "/" + edgeName(p.direct.outputEdge) + " | " +
           (p.gridChecked ? pct(p.gridDelayError) + " / " + pct(p.gridTransitionError) +
                                (p.gridWithin ? " (within)" : " (past)") +
                                (p.gridUncompared ? " (" + std::to_string(p.gridUncompared) + " not comparable)" : "")
                          : "") +
           " | " + p.status + (p.direct.ok() ? "" : " (" + p.direct.status + ": " + p.direct.detail + ")") +
           (p.axesNote.empty() ? "" : " (" + p.axesNote + ")") + " |\n";
    }
    s += "\n</details>\n\n";
  }
  return s;
}

std::string DirectAgreement::markdownChains(const std::vector<ChainAgreement>& chains) {
  std::string s;
  for (const auto& c : chains) {
    s += "### chain at " + c.corner + ", slew " + ps(c.slew) + " ps, load " + ff(c.load) + " fF" +
         (c.pass() ? " — pass" : " — FAIL") + "\n\n";
    s += "Cells: " + c.chain.name + ". Liberty: `" + reportPath(c.liberty) + "`\n\n";
    s += "| input edge | output edge (sta/direct) | OpenSTA path delay (ps) | direct path delay (ps) | error | status "
         "|\n|---|---|---:|---:|---:|---|\n";
    for (const auto& e : c.edges)
      s += std::string("| ") + (e.inputRises ? "rise" : "fall") + " | " +
           edgeName(e.sta.found ? (e.sta.outputRises ? 1 : -1) : 0) + "/" + edgeName(e.direct.path.outputEdge) +
           " | " + (e.sta.found ? ps(e.sta.arrival) : "-") + " | " +
           (e.direct.path.ok() ? ps(e.direct.path.delay) : "-") + " | " + (e.status == "ok" ? pct(e.error) : "-") +
           " | " + e.status + (e.direct.path.ok() ? "" : " (" + e.direct.path.detail + ")") +
           (e.axesNote.empty() ? "" : " (" + e.axesNote + ")") + " |\n";
    // Per stage arrivals: where along the path the two sides part.
    s += "\n| stage output | OpenSTA arrival rise-in / fall-in (ps) | direct arrival rise-in / fall-in (ps) |\n"
         "|---|---:|---:|\n";
    for (size_t k = 0; k < c.chain.stages.size(); ++k) {
      std::string row = "| u" + std::to_string(k + 1) + "/" + c.chain.stages[k].outPin + " |";
      std::string sta, dir;
      for (const auto& e : c.edges) {
        sta += (sta.empty() ? " " : " / ") + (k < e.sta.stages.size() ? ps(e.sta.stages[k].arrival) : "-");
        dir += (dir.empty() ? " " : " / ") + (k < e.direct.stageArrival.size() ? ps(e.direct.stageArrival[k]) : "-");
      }
      s += row + sta + " |" + dir + " |\n";
    }
    s += "\n";
  }
  return s;
}

}  // namespace js
