#include "verify/DirectSummary.h"

#include <cmath>
#include <cstdio>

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

}  // namespace js
