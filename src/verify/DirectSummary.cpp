#include "verify/DirectSummary.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <map>

#include "cell/CellName.h"
#include "util/FileUtil.h"

namespace js {

std::string DirectSummary::arcRows(const std::vector<CellAgreement>& cells) {
  std::string s = "| corner | cell | arc | points | judged | " + DirectAgreement::worstColumns(cells.empty() ? ErrorBound{} : cells.front().bound) +
                  " | past the bound | failed or off the axes | edge mismatch | result |\n"
                  "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|\n";
  for (const auto& c : cells)
    for (const auto& a : c.arcs)
      s += "| " + c.corner + " | " + c.cell + " | " + a.arc + " | " + std::to_string(a.points) + " | " +
           std::to_string(a.judged) + " | " + DirectAgreement::arcWorsts(a) + " | " + std::to_string(a.pastBound) +
           " | " + std::to_string(a.failed + a.outsideAxes) + " | " + std::to_string(a.mismatched) + " | " +
           (a.pass ? "pass" : "FAIL") + " |\n";
  return s + "\n";
}

std::string DirectSummary::pointsPastBound(const std::vector<CellAgreement>& cells) {
  std::string rows;
  for (const auto& c : cells)
    for (const auto& p : c.points)
      if (p.judged() && !p.withinBound())
        rows += "| " + c.corner + " | " + c.cell + " | " + p.point.arc.label() + " | " +
                (p.point.place.empty() ? "drawn" : p.point.place) + " | " +
                formatNumber("%.4g", p.point.slew * 1e12) + " | " + formatNumber("%.4g", p.point.load * 1e15) + " | " +
                formatNumber("%.3f", p.staDelay * 1e12) + " | " + formatNumber("%.3f", p.direct.delay * 1e12) + " | " +
                DirectAgreement::errorText(p.staDelay, p.direct.delay, c.bound) + " | " + formatNumber("%.3f", p.staTransition * 1e12) +
                " | " + formatNumber("%.3f", p.direct.transition * 1e12) + " | " +
                DirectAgreement::errorText(p.staTransition, p.direct.transition, c.bound) + " |\n";
  if (rows.empty()) return "No judged point is past its bound.\n\n";
  return "| corner | cell | arc | where | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | error | "
         "OpenSTA transition (ps) | direct transition (ps) | error |\n|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|\n" +
         rows + "\n";
}

std::string DirectSummary::chainRows(const std::vector<ChainAgreement>& chains) {
  if (chains.empty()) return "No chain was run.\n";
  std::string s = "| corner | input slew | output load (fF) | input rise: error | input fall: error | result |\n"
                  "|---|---:|---:|---:|---:|---|\n";
  for (const auto& c : chains) {
    std::string edge[2] = {"-", "-"};
    for (const auto& e : c.edges)
      edge[e.inputRises ? 0 : 1] = e.status == "ok" ? formatNumber("%+.2f %%", 100 * e.error) : e.status;
    s += "| " + c.corner + " | " + formatNumber("%.4g s", c.slew) + " | " + formatNumber("%.3g", c.load * 1e15) +
         " | " + edge[0] + " | " + edge[1] + " | " + (c.pass() ? "pass" : "FAIL") + " |\n";
  }
  return s;
}

std::string DirectGates::markdown() const {
  return ReportFigure::linesWithSources(figures, worstRows) + notRun;
}

DirectGates DirectSummary::gates(const std::vector<CellAgreement>& cells, const std::vector<ChainAgreement>& chains,
                                 const std::string& prefix, bool withChain, const ErrorBound& bound,
                                 double chainTolerance) {
  DirectGates g;
  auto pct = [](double e) { return formatNumber("%+.2f %%", 100 * e); };
  auto ps = [](double e) { return formatNumber("%+.2f ps", 1e12 * e); };
  const std::string relBound = formatNumber("%g %%", 100 * bound.relative),
                    absBound = formatNumber("%g ps", 1e12 * bound.absolute);
  // One term of the bound for one quantity: the worst over the arcs that
  // have a point on it, its row, and a miss per arc past it.
  struct Term {
    std::string id, what;
    bool relative;
    double worst = 0;
    size_t judged = 0;
    std::string row;
  };
  Term terms[4] = {{prefix + "-worst-delay-error", "delay", true, 0, 0, ""},
                   {prefix + "-worst-delay-abs-error", "delay", false, 0, 0, ""},
                   {prefix + "-worst-transition-error", "transition", true, 0, 0, ""},
                   {prefix + "-worst-transition-abs-error", "transition", false, 0, 0, ""}};
  size_t judged = 0;
  double chain = 0;
  std::string chainRow;
  std::map<std::string, size_t> judgedAtCorner;   // every corner named, judged points or none
  for (const auto& c : cells) {
    judgedAtCorner[c.corner] += 0;
    for (const auto& a : c.arcs) {
      ++g.arcs;
      judged += a.judged;
      judgedAtCorner[c.corner] += a.judged;
      const std::string row = c.corner + " " + shortCellName(c.cell) + " `" + a.arc + "`";
      const size_t n[4] = {a.delayRelative, a.delayAbsolute, a.transitionRelative, a.transitionAbsolute};
      const double v[4] = {a.worstDelayError, a.worstDelayAbsError, a.worstTransitionError, a.worstTransitionAbsError};
      for (int k = 0; k < 4; ++k) {
        Term& t = terms[k];
        if (!n[k]) continue;
        t.judged += n[k];
        const std::string shown = t.relative ? pct(v[k]) : ps(v[k]);
        // Strictly larger: of equal values the first row is named.
        if (std::fabs(v[k]) > t.worst) t.worst = std::fabs(v[k]), t.row = row + " (" + t.what + " " + shown + ")";
        if (std::fabs(v[k]) > (t.relative ? bound.relative : bound.absolute))
          g.misses.push_back(row + ": worst " + t.what + " " + shown + " past " + (t.relative ? relBound : absBound) +
                             (t.relative ? " (direct value at or above " : " (direct value below ") +
                             formatNumber("%g ps", 1e12 * bound.crossover()) + ")");
      }
    }
  }
  for (const auto& [corner, n] : judgedAtCorner)
    if (!n) ++g.failedEdges, g.misses.push_back(corner + ": no judged point (every point failed or was off the axes)");
  for (const auto& c : cells)
    for (const auto& a : c.arcs) {
      if (!(a.failed || a.outsideAxes || a.mismatched || !a.judged)) continue;   // values: the terms above
      ++g.failedEdges;
      g.misses.push_back(c.corner + " " + shortCellName(c.cell) + " `" + a.arc + "`: not judged in full (" +
                           std::to_string(a.failed) + " failed, " + std::to_string(a.outsideAxes) +
                           " off the table's axes, " + std::to_string(a.mismatched) + " edge-mismatched points)");
    }
  for (const auto& c : chains)
    for (const auto& e : c.edges) {
      if (e.status != "ok") {
        ++g.failedEdges;
        // Not compared: a path that cannot be judged fails the gate.
        g.misses.push_back(c.corner + " chain at slew " + formatNumber("%.4g s", c.slew) + ", load " +
                           formatNumber("%.3g fF", c.load * 1e15) + ", input " + (e.inputRises ? "rise" : "fall") +
                           ": not judged (" + e.status + (e.axesNote.empty() ? "" : ": " + e.axesNote) + ")");
        continue;
      }
      ++g.chainEdges;
      const std::string row = c.corner + " chain at slew " + formatNumber("%.4g s", c.slew) + ", load " +
                              formatNumber("%.3g fF", c.load * 1e15) + ", input " + (e.inputRises ? "rise" : "fall");
      if (std::fabs(e.error) > chain) chain = std::fabs(e.error), chainRow = row + " (" + pct(e.error) + ")";
      if (std::fabs(e.error) > chainTolerance)
        g.misses.push_back(row + ": " + pct(e.error) + " past " + formatNumber("%g %%", 100 * chainTolerance));
    }
  // Nothing judged is no pass: NaN prints a gate line that no check reads as met.
  const double nothing = std::numeric_limits<double>::quiet_NaN();
  if (!judged) g.misses.push_back(prefix + ": no arc has a judged point");
  for (auto& t : terms) {
    if (!t.judged && judged) {
      // Every point was judged on the other term of the bound: nothing to gate here, said plainly.
      g.notRun += "- `" + t.id + "`: no judged " + t.what + " " +
                  (t.relative ? "at or above " : "below ") + formatNumber("%g ps", 1e12 * bound.crossover()) +
                  " (every " + t.what + " was judged on the other term of the bound)\n";
      continue;
    }
    const double value = !judged ? nothing : t.relative ? 100 * t.worst : 1e12 * t.worst;
    g.figures.push_back(ReportFigure{t.id, value, t.relative ? "%" : "ps", "<=",
                                     t.relative ? 100 * bound.relative : 1e12 * bound.absolute, true});
    g.worstRows.push_back(t.row);
  }
  g.figures.push_back(
      ReportFigure{prefix + "-failed-edges", judged ? double(g.failedEdges) : nothing, "edges", "<=", 0, true});
  g.worstRows.push_back("");
  if (withChain && g.chainEdges) {
    g.figures.push_back(ReportFigure{prefix + "-worst-chain-error", 100 * chain, "%", "<=", 100 * chainTolerance, true});
    g.worstRows.push_back(chainRow);
  } else if (withChain) {
    g.notRun += "- `" + prefix + "-worst-chain-error`: no chain edge compared (" +
                (chains.empty() ? "no chain run" : "every chain edge failed: listed under Failing") + ")\n";
  }
  return g;
}

std::vector<DirectPoint> DirectSummary::withoutLeftOut(const std::vector<DirectPoint>& points, const Corner& corner,
                                                       const std::string& cell, const LeftOutList& list,
                                                       std::vector<LeftOutItem>& leftOut) {
  std::vector<DirectPoint> kept;
  std::vector<const LeftOutItem*> seen;
  for (const auto& p : points) {
    const LeftOutItem* item = list.arc(corner, cell, p.arc.relatedPin, p.arc.pin);
    if (!item) {
      kept.push_back(p);
      continue;
    }
    bool known = false;
    for (const auto* s : seen) known = known || s == item;
    if (!known) seen.push_back(item), leftOut.push_back(*item);
  }
  return kept;
}

const LeftOutItem* DirectSummary::chainLeftOut(const ChainSpec& chain, const Corner& corner, const LeftOutList& list) {
  for (const auto& st : chain.stages) {
    if (const LeftOutItem* c = list.cell(corner, st.cell)) return c;
    if (const LeftOutItem* a = list.arc(corner, st.cell, st.inPin, st.outPin)) return a;
  }
  return nullptr;
}

}  // namespace js
