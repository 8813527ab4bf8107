// Error of our tables against the kit's at the same PVT and index point, and
// the two checks built on it (overall delay median, rise/fall balance).
#include "verify/KitAgreement.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>
#include <tuple>

#include "cell/CellName.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


// Rise/fall balance bounds per kit PVT point {delay, transition}: the largest
// fault-free |imbalance| over all 7 lab cells and all their arcs at that
// point, measured once (make kit-agreement, ngspice 45, the kit's combined
// models), plus kBalanceMargin, rounded up to 0.01.  Per point, not one global
// bound: the plain-netlist-vs-kit asymmetry grows away from tt (41 % delay at
// ss_n40C_1v28 against 19 % at tt_025C_1v80), and one bound sized for the
// worst point would let a 45-point rise-only shift through at tt.  Fixed
// before any faulty netlist was run; re-measured by the same rule when the
// timing deck's step was refined to the output edge (transitions moved by up
// to 6 points at the ss corners).
const std::map<std::string, BalanceBound>& balanceBounds() {
  static const std::map<std::string, BalanceBound> b = {
      {"ff_100C_1v65", {0.28, 0.46}},   // measured 0.224, 0.407
      {"ff_100C_1v95", {0.36, 0.51}},   // measured 0.301, 0.452
      {"ff_n40C_1v56", {0.24, 0.47}},   // measured 0.180, 0.420
      {"ff_n40C_1v65", {0.25, 0.48}},   // measured 0.191, 0.423
      {"ff_n40C_1v76", {0.29, 0.49}},   // measured 0.233, 0.435
      {"ff_n40C_1v95", {0.28, 0.52}},   // measured 0.220, 0.467
      {"ss_100C_1v40", {0.41, 0.42}},   // measured 0.352, 0.369
      {"ss_100C_1v60", {0.36, 0.35}},   // measured 0.301, 0.293
      {"ss_n40C_1v28", {0.47, 0.73}},   // measured 0.414, 0.680
      {"ss_n40C_1v35", {0.44, 0.62}},   // measured 0.384, 0.568
      {"ss_n40C_1v40", {0.40, 0.54}},   // measured 0.340, 0.488
      {"ss_n40C_1v44", {0.37, 0.49}},   // measured 0.313, 0.436
      {"ss_n40C_1v60", {0.33, 0.37}},   // measured 0.273, 0.310
      {"ss_n40C_1v76", {0.27, 0.30}},   // measured 0.210, 0.247
      {"tt_025C_1v80", {0.24, 0.33}},   // measured 0.189, 0.272
      {"tt_100C_1v80", {0.24, 0.29}},   // measured 0.183, 0.233
  };
  return b;
}

bool near(double a, double b) {
  return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

// Index of v on an axis; -1 if it is not a grid point.
int axisIndex(const std::vector<double>& axis, double v) {
  for (size_t i = 0; i < axis.size(); ++i)
    if (near(axis[i], v)) return static_cast<int>(i);
  return -1;
}

bool insideAxis(const std::vector<double>& axis, double v) {
  return !axis.empty() && v > axis.front() && v < axis.back();
}

// Between the kit's index points of a table, in either axis order.
bool insideAxes(const KitTable& t, const Measurement& r) {
  auto within = [](const std::vector<double>& axis, double v) {
    return insideAxis(axis, v) || axisIndex(axis, v) >= 0;
  };
  bool slewFirst = within(t.index1, r.inputNetTransition) && within(t.index2, r.totalOutputNetCapacitance);
  bool loadFirst = within(t.index2, r.inputNetTransition) && within(t.index1, r.totalOutputNetCapacitance);
  return slewFirst || loadFirst;
}

std::string arcText(const std::string& cell, const std::string& related, const std::string& pin,
                    const std::string& type) {
  return cell + " " + related + "->" + pin + " " + type;
}

std::string pointText(const Measurement& r) {
  return r.table + " slew=" + formatDouble(r.inputNetTransition, 6) +
         " load=" + formatDouble(r.totalOutputNetCapacitance, 6);
}

using ArcTableKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;

}  // namespace

const std::vector<std::string>& KitAgreement::timingTables() {
  static const std::vector<std::string> t = {"cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition"};
  return t;
}

bool KitAgreement::balanceBound(const std::string& kitCorner, BalanceBound& out) {
  auto it = balanceBounds().find(kitCorner);
  if (it == balanceBounds().end()) return false;
  out = it->second;
  return true;
}

std::string KitAgreement::kitCornerOf(const KitLibrary& kit) {
  std::string base = kit.path();
  size_t slash = base.find_last_of('/');
  if (slash != std::string::npos) base = base.substr(slash + 1);
  size_t dunder = base.rfind("__");
  if (dunder != std::string::npos) base = base.substr(dunder + 2);
  if (base.size() > 4 && base.compare(base.size() - 4, 4, ".lib") == 0) base.resize(base.size() - 4);
  return base;
}

bool KitAgreement::isDelayTable(const std::string& table) {
  return table == "cell_rise" || table == "cell_fall";
}

double KitAgreement::median(std::vector<double> v) {
  if (v.empty()) return std::numeric_limits<double>::quiet_NaN();
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

void KitAgreement::compare(const std::vector<Measurement>& rows, const KitLibrary& kit,
                           const std::string& corner, KitComparison& into) {
  const auto& tables = timingTables();
  // Kit table per arc and table, read once; absent ones are remembered too.
  std::map<ArcTableKey, std::pair<bool, KitTable>> kitTables;
  double nomV = kit.nomVoltage(), nomT = kit.nomTemperature();
  std::string kitCorner = kitCornerOf(kit);
  for (const auto& r : rows) {
    if (std::find(tables.begin(), tables.end(), r.table) == tables.end()) continue;
    std::string arc = arcText(r.cell, r.relatedPin, r.pin, r.timingType);
    if (!near(r.vdd, nomV) || !(std::fabs(r.temp - nomT) < 1e-9))
      throw FlowError(1401, corner + " " + arc,
                      "row at vdd=" + formatDouble(r.vdd, 6) + " temp=" + formatDouble(r.temp, 6) +
                          " but the kit Liberty " + kit.path() + " is at vdd=" + formatDouble(nomV, 6) +
                          " temp=" + formatDouble(nomT, 6));
    if (r.status != "ok") {
      // Reported, never compared and never filled in.
      into.failed.push_back(corner + " " + arc + " " + pointText(r) + ": " + r.status);
      continue;
    }
    ArcTableKey key{r.cell, r.pin, r.relatedPin, r.timingType, r.table};
    auto it = kitTables.find(key);
    if (it == kitTables.end()) {
      KitTable t;
      bool ok = kit.hasCell(r.cell) && kit.table(r.cell, r.pin, r.relatedPin, r.timingType, r.table, t);
      it = kitTables.emplace(key, std::make_pair(ok, t)).first;
      if (!ok) into.unmatched.push_back(corner + " " + arc + " " + r.table + ": no kit table");
    }
    if (!it->second.first) continue;
    const KitTable& t = it->second.second;
    // The template may list load first; the units (s vs F) tell the axes apart.
    int i = axisIndex(t.index1, r.inputNetTransition), j = axisIndex(t.index2, r.totalOutputNetCapacitance);
    double kitValue = 0;
    if (i >= 0 && j >= 0) kitValue = t.values[i][j];
    else {
      i = axisIndex(t.index2, r.inputNetTransition);
      j = axisIndex(t.index1, r.totalOutputNetCapacitance);
      if (i < 0 || j < 0) {
        if (insideAxes(t, r)) {
          ++into.betweenKitPoints;
          continue;
        }
        into.unmatched.push_back(corner + " " + arc + " " + pointText(r) + ": not a kit index point");
        continue;
      }
      kitValue = t.values[j][i];
    }
    if (!(kitValue > 0)) {
      into.unmatched.push_back(corner + " " + arc + " " + pointText(r) + ": kit value <= 0, relative error undefined");
      continue;
    }
    KitErrorPoint p;
    p.corner = corner;
    p.kitCorner = kitCorner;
    p.cell = r.cell; p.pin = r.pin; p.relatedPin = r.relatedPin; p.timingType = r.timingType;
    p.table = r.table;
    p.inputNetTransition = r.inputNetTransition;
    p.totalOutputNetCapacitance = r.totalOutputNetCapacitance;
    p.ours = r.value;
    p.kit = kitValue;
    p.error = (r.value - kitValue) / kitValue;
    into.points.push_back(p);
    ++into.comparedRows;
  }
}

std::vector<KitErrorStats> KitAgreement::summarise(const std::vector<KitErrorPoint>& points,
                                                   bool perCorner, bool acrossCorners) {
  using Key = std::tuple<std::string, std::string, std::string, std::string, std::string, std::string>;
  std::map<Key, std::vector<double>> groups;
  std::vector<Key> order;   // first-seen order keeps cells and tables as measured
  auto add = [&](const Key& k, double e) {
    auto it = groups.find(k);
    if (it == groups.end()) {
      order.push_back(k);
      it = groups.emplace(k, std::vector<double>{}).first;
    }
    it->second.push_back(e);
  };
  for (const auto& p : points) {
    if (perCorner) add(Key{p.corner, p.cell, p.pin, p.relatedPin, p.timingType, p.table}, p.error);
    if (acrossCorners) add(Key{"all", p.cell, p.pin, p.relatedPin, p.timingType, p.table}, p.error);
  }
  std::vector<KitErrorStats> out;
  for (const auto& k : order) {
    const auto& e = groups[k];
    KitErrorStats s;
    std::tie(s.corner, s.cell, s.pin, s.relatedPin, s.timingType, s.table) = k;
    s.points = e.size();
    std::vector<double> absErr;
    double sum = 0;
    for (double x : e) {
      absErr.push_back(std::fabs(x));
      sum += x;
      s.maxAbs = std::max(s.maxAbs, std::fabs(x));
    }
    s.medianAbs = median(absErr);
    s.signedMedian = median(e);
    s.signedMean = sum / static_cast<double>(e.size());
    out.push_back(s);
  }
  // "all" rows after the per-corner ones, each part in first-seen order.
  std::stable_partition(out.begin(), out.end(), [](const KitErrorStats& s) { return s.corner != "all"; });
  return out;
}

DelayAgreementResult KitAgreement::checkDelayAgreement(const std::vector<KitErrorPoint>& points,
                                                       double limit) {
  std::vector<double> absErr;
  for (const auto& p : points)
    if (isDelayTable(p.table)) absErr.push_back(std::fabs(p.error));
  DelayAgreementResult r;
  r.points = absErr.size();
  r.limit = limit;
  r.medianAbs = median(absErr);
  r.pass = r.points > 0 && r.medianAbs <= limit;
  return r;
}

namespace {

// Rise minus fall signed median per corner x arc; bound(kitCorner, kind).
template <class BoundFn>
std::vector<BalanceResult> balance(const std::vector<KitErrorPoint>& points, BoundFn bound) {
  auto stats = KitAgreement::summarise(points, true, false);
  std::map<std::string, std::string> kitCornerOf;   // corner -> kit PVT point
  for (const auto& p : points) kitCornerOf[p.corner] = p.kitCorner;
  using ArcKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;
  std::map<ArcKey, std::map<std::string, double>> byArc;
  std::vector<ArcKey> order;
  for (const auto& s : stats) {
    ArcKey k{s.corner, s.cell, s.pin, s.relatedPin, s.timingType};
    if (!byArc.count(k)) order.push_back(k);
    byArc[k][s.table] = s.signedMedian;
  }
  std::vector<BalanceResult> out;
  const std::pair<const char*, std::pair<const char*, const char*>> kinds[] = {
      {"delay", {"cell_rise", "cell_fall"}}, {"transition", {"rise_transition", "fall_transition"}}};
  for (const auto& k : order) {
    const auto& m = byArc[k];
    for (const auto& kind : kinds) {
      auto rise = m.find(kind.second.first), fall = m.find(kind.second.second);
      // An arc with only one edge (every point of the other failed) has no
      // balance to check; its failed points are reported by compare().
      if (rise == m.end() || fall == m.end()) continue;
      BalanceResult b;
      std::tie(b.corner, b.cell, b.pin, b.relatedPin, b.timingType) = k;
      b.kitCorner = kitCornerOf[b.corner];
      b.kind = kind.first;
      b.riseSignedMedian = rise->second;
      b.fallSignedMedian = fall->second;
      b.imbalance = b.riseSignedMedian - b.fallSignedMedian;
      b.bound = bound(b.kitCorner, b.kind);
      b.pass = std::fabs(b.imbalance) <= b.bound;
      out.push_back(b);
    }
  }
  return out;
}

}  // namespace

std::vector<BalanceResult> KitAgreement::checkRiseFallBalance(const std::vector<KitErrorPoint>& points,
                                                              double bound) {
  return balance(points, [bound](const std::string&, const std::string&) { return bound; });
}

std::vector<BalanceResult> KitAgreement::checkRiseFallBalance(const std::vector<KitErrorPoint>& points) {
  return balance(points, [](const std::string& kitCorner, const std::string& kind) {
    BalanceBound b;
    if (!balanceBound(kitCorner, b))
      throw FlowError(1402, kitCorner.empty() ? "<no kit corner>" : kitCorner,
                      "no measured rise/fall balance bound for this kit PVT point");
    return kind == "delay" ? b.delay : b.transition;
  });
}

DelayAgreementResult KitAgreement::checkDelayAgreement(const std::vector<Measurement>& rows,
                                                       const KitLibrary& kit, double limit) {
  KitComparison c;
  compare(rows, kit, "rows", c);
  return checkDelayAgreement(c.points, limit);
}

std::vector<BalanceResult> KitAgreement::checkRiseFallBalance(const std::vector<Measurement>& rows,
                                                              const KitLibrary& kit) {
  KitComparison c;
  compare(rows, kit, "rows", c);
  return checkRiseFallBalance(c.points);
}

bool KitAgreement::allPass(const std::vector<BalanceResult>& results) {
  for (const auto& r : results)
    if (!r.pass) return false;
  return true;
}

const BalanceResult* KitAgreement::largestImbalance(const std::vector<BalanceResult>& results, const std::string& kind) {
  const BalanceResult* w = nullptr;
  for (const auto& b : results)
    if (b.kind == kind && (!w || std::fabs(b.imbalance) > std::fabs(w->imbalance))) w = &b;
  return w;
}

std::map<std::string, std::pair<double, double>> KitAgreement::largestImbalanceByKitPoint(
    const std::vector<BalanceResult>& results) {
  std::map<std::string, std::pair<double, double>> nowMax;
  for (const auto& b : results) {
    auto& m = nowMax[b.kitCorner];
    (b.kind == "delay" ? m.first : m.second) =
        std::max(b.kind == "delay" ? m.first : m.second, std::fabs(b.imbalance));
  }
  return nowMax;
}

std::vector<BalanceResult> KitAgreement::closestToBound(std::vector<BalanceResult> results) {
  std::sort(results.begin(), results.end(), [](const BalanceResult& x, const BalanceResult& y) {
    return std::fabs(x.imbalance) / x.bound > std::fabs(y.imbalance) / y.bound;
  });
  return results;
}

const KitErrorStats* KitAgreement::largestMedianOverCorners(const std::vector<KitErrorStats>& stats) {
  const KitErrorStats* worst = nullptr;
  for (const auto& s : stats)
    if (s.corner == "all" && (!worst || s.medianAbs > worst->medianAbs)) worst = &s;
  return worst;
}

const KitErrorStats* KitAgreement::largestMaxOverCorners(const std::vector<KitErrorStats>& stats) {
  const KitErrorStats* worst = nullptr;
  for (const auto& s : stats)
    if (s.corner == "all" && (!worst || s.maxAbs > worst->maxAbs)) worst = &s;
  return worst;
}

std::string KitAgreement::errorsCsv(const std::vector<KitErrorPoint>& points) {
  std::ostringstream os;
  os << "corner,kit_corner,cell,pin,related_pin,timing_type,table,input_net_transition,"
        "total_output_net_capacitance,ours,kit,error\n";
  for (const auto& p : points)
    os << p.corner << ',' << p.kitCorner << ',' << p.cell << ',' << p.pin << ',' << p.relatedPin << ',' << p.timingType << ','
       << p.table << ',' << formatDouble(p.inputNetTransition, 7) << ','
       << formatDouble(p.totalOutputNetCapacitance, 7) << ',' << formatDouble(p.ours, 7) << ','
       << formatDouble(p.kit, 7) << ',' << formatDouble(p.error, 6) << '\n';
  return os.str();
}

std::string KitAgreement::summaryCsv(const std::vector<KitErrorStats>& stats) {
  std::ostringstream os;
  os << "corner,cell,pin,related_pin,timing_type,table,points,median_abs_error,max_abs_error,"
        "signed_mean_error,signed_median_error\n";
  for (const auto& s : stats)
    os << s.corner << ',' << s.cell << ',' << s.pin << ',' << s.relatedPin << ',' << s.timingType << ','
       << s.table << ',' << s.points << ',' << formatDouble(s.medianAbs, 6) << ','
       << formatDouble(s.maxAbs, 6) << ',' << formatDouble(s.signedMean, 6) << ','
       << formatDouble(s.signedMedian, 6) << '\n';
  return os.str();
}

std::string KitAgreement::balanceCsv(const std::vector<BalanceResult>& results) {
  std::ostringstream os;
  os << "corner,kit_corner,cell,pin,related_pin,timing_type,kind,rise_signed_median,fall_signed_median,"
        "imbalance,bound,status\n";
  for (const auto& b : results)
    os << b.corner << ',' << b.kitCorner << ',' << b.cell << ',' << b.pin << ',' << b.relatedPin << ',' << b.timingType << ','
       << b.kind << ',' << formatDouble(b.riseSignedMedian, 6) << ',' << formatDouble(b.fallSignedMedian, 6)
       << ',' << formatDouble(b.imbalance, 6) << ',' << formatDouble(b.bound, 6) << ','
       << (b.pass ? "pass" : "FAIL") << '\n';
  return os.str();
}

double KitAgreement::medianAbsDelay(const std::vector<KitErrorPoint>& points) {
  std::vector<double> v;
  for (const auto& p : points)
    if (isDelayTable(p.table)) v.push_back(std::fabs(p.error));
  return median(v);
}

namespace {

std::string pctText(double fraction) {
  if (std::isnan(fraction)) return "no delay point";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.1f %%", 100.0 * fraction);
  return buf;
}

size_t delayPoints(const std::vector<KitErrorPoint>& points) {
  size_t n = 0;
  for (const auto& p : points) n += KitAgreement::isDelayTable(p.table);
  return n;
}

}  // namespace

std::string KitGate::markdown() const { return figure.line() + (from.empty() ? "" : "  - from " + from + "\n"); }

KitWritten KitAgreement::splitLeftOut(const std::vector<KitErrorPoint>& points,
                                      const std::map<std::string, Corner>& corners, const LeftOutList& list) {
  KitWritten out;
  std::map<const LeftOutItem*, size_t> slot;
  for (const auto& p : points) {
    auto c = corners.find(p.corner);
    if (c == corners.end()) throw FlowError(3645, p.corner, "no corner file for a compared point's corner");
    const LeftOutItem* item = list.cell(c->second, p.cell);
    if (!item) {
      out.written.push_back(p);
      continue;
    }
    auto s = slot.find(item);
    if (s == slot.end()) {
      s = slot.emplace(item, out.leftOut.size()).first;
      out.leftOut.push_back({*item, {}});
    }
    out.leftOut[s->second].points.push_back(p);
  }
  return out;
}

KitGate KitAgreement::overallGate(const std::string& id, const std::vector<KitErrorPoint>& points, double limit) {
  KitGate g;
  double m = medianAbsDelay(points);
  g.figure = ReportFigure{id, 100 * m, "%", "<=", 100 * limit, true};
  if (!(m <= limit))   // NaN too: nothing written was judged
    g.misses.push_back("median |delay error| over " + std::to_string(delayPoints(points)) + " points: " + pctText(m) +
                       " past " + pctText(limit));
  return g;
}

KitGate KitAgreement::worstGroupGate(const std::string& id, const std::vector<KitErrorPoint>& points, double limit,
                                     bool byCell) {
  std::map<std::string, std::vector<KitErrorPoint>> groups;
  std::vector<std::string> order;
  for (const auto& p : points) {
    const std::string key = byCell ? shortCellName(p.cell) : p.corner;
    if (!groups.count(key)) order.push_back(key);
    groups[key].push_back(p);
  }
  KitGate g;
  double worst = 0;
  for (const auto& key : order) {
    double m = medianAbsDelay(groups[key]);
    if (m > worst) worst = m, g.from = key + " (" + pctText(m) + ")";   // strictly larger: the first of equals
    if (!(m <= limit)) g.misses.push_back(key + ": median |delay error| " + pctText(m) + " past " + pctText(limit));
  }
  // No group at all: nothing written was judged, which is no pass.
  if (order.empty()) {
    worst = std::numeric_limits<double>::quiet_NaN();
    g.misses.push_back("no delay point written");
  }
  g.figure = ReportFigure{id, 100 * worst, "%", "<=", 100 * limit, true};
  return g;
}

std::string KitAgreement::leftOutLines(const std::vector<KitLeftOut>& leftOut, const std::vector<KitGate>& gates) {
  std::string s;
  for (const auto& lo : leftOut) {
    double m = medianAbsDelay(lo.points);
    const KitGate* own = nullptr;
    for (const auto& g : gates)
      if (g.figure.id == lo.item.gate) own = &g;
    if (own && !std::isnan(m)) {
      ReportFigure f = own->figure;
      f.value = 100 * m;
      s += f.leftOutLine(lo.item.text());
      continue;
    }
    s += lo.item.reportLine("left out, " + (lo.points.empty() ? std::string("not compared here (no CSV)")
                                                              : "median |delay error| here " + pctText(m) + " over " +
                                                                    std::to_string(delayPoints(lo.points)) +
                                                                    " delay points"));
  }
  return s;
}

}  // namespace js
