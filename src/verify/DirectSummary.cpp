#include "verify/DirectSummary.h"

#include <cmath>
#include <cstdio>
#include <limits>

#include "cell/CellName.h"
#include "util/FileUtil.h"

namespace js {

std::string DirectSummary::arcRows(const std::vector<CellAgreement>& cells) {
  std::string s =
      "| corner | cell | arc | points | judged (> 10 ps) | worst delay error | worst transition error | small (<= 10 ps) "
      "| failed or off the axes | edge mismatch | result |\n|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|\n";
  for (const auto& c : cells)
    for (const auto& a : c.arcs)
      s += "| " + c.corner + " | " + c.cell + " | " + a.arc + " | " + std::to_string(a.points) + " | " +
           std::to_string(a.judged) + " | " + (a.judged ? formatNumber("%+.2f %%", 100 * a.worstDelayError) : "-") + " | " +
           formatNumber("%+.2f %%", 100 * a.worstTransitionError) + " | " + std::to_string(a.small) + " | " +
           std::to_string(a.failed + a.outsideAxes) + " | " + std::to_string(a.mismatched) + " | " + (a.pass ? "pass" : "FAIL") +
           " |\n";
  return s + "\n";
}

std::string DirectSummary::smallPoints(const std::vector<CellAgreement>& cells) {
  std::string rows;
  for (const auto& c : cells)
    for (const auto& p : c.points)
      if (p.status == "ok" && p.small)
        rows += "| " + c.corner + " | " + c.cell + " | " + p.point.arc.label() + " | " +
                formatNumber("%.4g", p.point.slew * 1e12) + " | " + formatNumber("%.4g", p.point.load * 1e15) + " | " +
                formatNumber("%.3f", p.staDelay * 1e12) + " | " + formatNumber("%.3f", p.direct.delay * 1e12) + " | " +
                formatNumber("%.3f", std::fabs(p.staDelay - p.direct.delay) * 1e12) + " |\n";
  if (rows.empty()) return "No point has a direct delay of 10 ps or less.\n\n";
  return "| corner | cell | arc | slew (ps) | load (fF) | OpenSTA delay (ps) | direct delay (ps) | absolute error (ps) "
         "|\n|---|---|---|---:|---:|---:|---:|---:|\n" +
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
  std::string s;
  for (size_t i = 0; i < figures.size(); ++i)
    s += figures[i].line() + (worstRows[i].empty() ? "" : "  - from " + worstRows[i] + "\n");
  return s + notRun;
}

DirectGates DirectSummary::gates(const std::vector<CellAgreement>& cells, const std::vector<ChainAgreement>& chains,
                                 const std::string& prefix, bool withChain, double tolerance,
                                 double chainTolerance) {
  DirectGates g;
  auto pct = [](double e) { return formatNumber("%+.2f %%", 100 * e); };
  double delay = 0, transition = 0, chain = 0;
  size_t delayJudged = 0, transitionJudged = 0;
  std::string delayRow, transitionRow, chainRow;
  for (const auto& c : cells)
    for (const auto& a : c.arcs) {
      ++g.arcs;
      delayJudged += a.judged > 0;
      transitionJudged += a.points > a.failed + a.outsideAxes + a.mismatched;
      const std::string row = c.corner + " " + shortCellName(c.cell) + " `" + a.arc + "`";
      // Strictly larger: of equal values the first row is named.
      if (a.judged && std::fabs(a.worstDelayError) > delay)
        delay = std::fabs(a.worstDelayError), delayRow = row + " (delay " + pct(a.worstDelayError) + ")";
      if (std::fabs(a.worstTransitionError) > transition)
        transition = std::fabs(a.worstTransitionError),
        transitionRow = row + " (transition " + pct(a.worstTransitionError) + ")";
      if (a.judged && std::fabs(a.worstDelayError) > tolerance)
        g.misses.push_back(row + ": worst delay " + pct(a.worstDelayError) + " past " +
                           formatNumber("%g %%", 100 * tolerance));
      if (std::fabs(a.worstTransitionError) > tolerance)
        g.misses.push_back(row + ": worst transition " + pct(a.worstTransitionError) + " past " +
                           formatNumber("%g %%", 100 * tolerance));
    }
  for (const auto& c : chains)
    for (const auto& e : c.edges) {
      if (e.status != "ok") continue;   // not compared: a failure of its own (the chain's FAIL), not a value
      ++g.chainEdges;
      const std::string row = c.corner + " chain at slew " + formatNumber("%.4g s", c.slew) + ", load " +
                              formatNumber("%.3g fF", c.load * 1e15) + ", input " + (e.inputRises ? "rise" : "fall");
      if (std::fabs(e.error) > chain) chain = std::fabs(e.error), chainRow = row + " (" + pct(e.error) + ")";
      if (std::fabs(e.error) > chainTolerance)
        g.misses.push_back(row + ": " + pct(e.error) + " past " + formatNumber("%g %%", 100 * chainTolerance));
    }
  // Nothing judged is no pass: NaN prints a gate line that no check reads as met.
  const double nothing = std::numeric_limits<double>::quiet_NaN();
  if (!delayJudged) delay = nothing, g.misses.push_back(prefix + "-worst-delay-error: no arc has a judged delay point");
  if (!transitionJudged)
    transition = nothing, g.misses.push_back(prefix + "-worst-transition-error: no arc has a compared point");
  g.figures.push_back(ReportFigure{prefix + "-worst-delay-error", 100 * delay, "%", "<=", 100 * tolerance, true});
  g.worstRows.push_back(delayRow);
  g.figures.push_back(
      ReportFigure{prefix + "-worst-transition-error", 100 * transition, "%", "<=", 100 * tolerance, true});
  g.worstRows.push_back(transitionRow);
  if (withChain && g.chainEdges) {
    g.figures.push_back(ReportFigure{prefix + "-worst-chain-error", 100 * chain, "%", "<=", 100 * chainTolerance, true});
    g.worstRows.push_back(chainRow);
  } else if (withChain) {
    g.notRun = "- `" + prefix + "-worst-chain-error`: no chain edge compared (" +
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
