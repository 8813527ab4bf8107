#include "verify/PowerPlaybackReport.h"

#include <cmath>

#include "cell/CellName.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

namespace js {
namespace {

// The gate of one kind: worst |error| over its rows, or why it is not judged.
template <class Row>
std::string gateLine(const char* id, const std::vector<Row>& rows, double bound) {
  size_t notOk = 0;
  double worst = 0;
  for (const auto& r : rows) {
    if (!r.ok()) ++notOk;
    else worst = std::max(worst, std::fabs(r.error));
  }
  if (rows.empty()) return std::string("- Gate `") + id + "`: not judged (nothing played back)\n";
  if (notOk)
    return std::string("- Gate `") + id + "`: not judged (" + std::to_string(notOk) + " of " +
           std::to_string(rows.size()) + " runs not ok)\n";
  return ReportFigure{id, 100 * worst, "%", "<=", 100 * bound, true}.line();
}

template <class Row>
std::string errorCell(const Row& r, double bound) {
  if (!r.ok()) return "**" + r.status + "** (" + r.detail + ")";
  return formatNumber("%+.2f %%", 100 * r.error) + (std::fabs(r.error) > bound ? " **past the bound**" : "");
}

// An input pin's edge: 5 % from 0.4 fJ up, 0.02 fJ below (PowerPlayback::kInputFloor).
std::string inputErrorCell(const PowerPlaybackResult& r, double bound) {
  if (!r.ok()) return "**" + r.status + "** (" + r.detail + ")";
  const bool relative = bound * std::fabs(r.directEnergy) >= PowerPlayback::kInputFloor;
  return (relative ? formatNumber("%+.2f %%", 100 * r.error) : formatNumber("%+.4f fJ", 1e15 * (r.libertyEnergy - r.directEnergy))) +
         (PowerPlayback::inputWithin(r, bound) ? "" : " **past the bound**");
}

// The input pins' two gates: the worst relative error where 5 % of the
// direct value is at least the floor, the worst difference in fJ below.
std::string inputGateLines(const std::vector<PowerPlaybackResult>& rows, double bound) {
  const char* id = PowerPlaybackReport::kInputGate;
  const char* absId = PowerPlaybackReport::kInputAbsGate;
  size_t notOk = 0, nRel = 0, nAbs = 0;
  double worstRel = 0, worstAbs = 0;
  for (const auto& r : rows) {
    if (!r.ok()) {
      ++notOk;
    } else if (bound * std::fabs(r.directEnergy) >= PowerPlayback::kInputFloor) {
      ++nRel;
      worstRel = std::max(worstRel, std::fabs(r.error));
    } else {
      ++nAbs;
      worstAbs = std::max(worstAbs, std::fabs(r.libertyEnergy - r.directEnergy));
    }
  }
  if (rows.empty()) return std::string("- Gate `") + id + "`: not judged (nothing played back)\n";
  if (notOk)
    return std::string("- Gate `") + id + "`: not judged (" + std::to_string(notOk) + " of " +
           std::to_string(rows.size()) + " runs not ok)\n";
  const std::string crossover = formatNumber("%g fJ", 1e15 * PowerPlayback::kInputFloor / bound);
  std::string s = nRel ? ReportFigure{id, 100 * worstRel, "%", "<=", 100 * bound, true}.line()
                       : "- `" + std::string(id) + "`: no input edge of " + crossover + " or more\n";
  s += nAbs ? ReportFigure{absId, 1e15 * worstAbs, "fJ", "<=", 1e15 * PowerPlayback::kInputFloor, true}.line()
            : "- `" + std::string(absId) + "`: no input edge below " + crossover + "\n";
  return s;
}

// How far the faults named in the report would move these values: the
// rise/fall pairs of opposite sign, and the largest ratio of two leakage
// states of one cell (from the direct runs).
std::string contrast(const PowerPlaybackRun& run) {
  size_t pairs = 0, opposite = 0;
  for (size_t i = 0; i + 1 < run.inputEdges.size(); i += 2) {
    const auto &a = run.inputEdges[i], &b = run.inputEdges[i + 1];
    if (!a.ok() || !b.ok()) continue;
    ++pairs;
    if (a.directEnergy * b.directEnergy < 0) ++opposite;
  }
  double ratio = 0;
  std::string where;
  for (const auto& a : run.leakage)
    for (const auto& b : run.leakage)
      if (a.ok() && b.ok() && a.cell == b.cell && b.directPower > 0 && a.directPower / b.directPower > ratio) {
        ratio = a.directPower / b.directPower;
        where = shortCellName(a.cell);
      }
  std::string s = "Here the rise and fall of " + std::to_string(opposite) + " of " + std::to_string(pairs) +
                  " input-pin pulses differ in sign";
  if (ratio > 0) s += ", and two leakage states of " + where + " differ by " + formatDouble(ratio, 3) + "x";
  return s + ".";
}

}  // namespace

std::string PowerPlaybackReport::gateLines(const PowerPlaybackRun& run, double bound) {
  return gateLine(kOutputGate, run.outputEdges, bound) + inputGateLines(run.inputEdges, bound) +
         gateLine(kLeakageGate, run.leakage, bound);
}

int PowerPlaybackReport::exitCode(const PowerPlaybackRun& run, double bound) {
  bool past = false, notOk = run.outputEdges.empty() || run.inputEdges.empty() || run.leakage.empty();
  auto judge = [&](const auto& rows) {
    for (const auto& r : rows) {
      if (!r.ok()) notOk = true;
      else if (std::fabs(r.error) > bound) past = true;
    }
  };
  judge(run.outputEdges);
  judge(run.leakage);
  for (const auto& r : run.inputEdges) {
    if (!r.ok()) notOk = true;
    else if (!PowerPlayback::inputWithin(r, bound)) past = true;
  }
  return notOk ? 3 : past ? 5 : 0;
}

std::string PowerPlaybackReport::markdown(const PowerPlaybackRun& run, double bound, const std::string& liberty,
                                          const std::string& corner, const std::string& command) {
  std::string md = "# Internal power and leakage against direct runs\n\n";
  md += "Written by `" + command + "` (`make power-playback`); do not edit by hand. Liberty: `" + liberty +
        "`, corner " + corner + ".\n\n";
  md += "Every value is set beside a transistor-level run of its own of the kit netlist (one ngspice process "
        "each, fixed cards, no loop; `src/verify/PowerPlayback`), which shares no deck, measure or reading code "
        "with the characterisation (`src/deck/PowerProcedure`, `src/deck/LeakageProcedure`). The value is read "
        "from the written Liberty as a tool reads it (units from its header, tables interpolated as OpenSTA "
        "does). Error = (Liberty - direct) / |direct|; bound " + formatNumber("%.0f", 100 * bound) +
        " %, the requirements' bound against direct transistor-level runs; an input pin's edge below " +
        formatNumber("%g fJ", 1e15 * PowerPlayback::kInputFloor / bound) + " is held to " +
        formatNumber("%g fJ", 1e15 * PowerPlayback::kInputFloor) +
        " instead (the direct value itself moved by 0.010 fJ when its window was doubled at the smallest, "
        "0.092 fJ; PowerPlayback::kInputFloor).\n\n"
        "- **Output edges** (`decks/power_direct.sp`): one input edge at an off-grid (slew, load) point; supply "
        "energy (static current taken off) against `rise_power`/`fall_power` there, bilinearly interpolated, "
        "plus the load's C V^2 / 2.\n"
        "- **Input pins** (`decks/power_direct_input.sp`): for every `internal_power` group of an input pin (no "
        "`related_pin`), the state its `when` names is set from the `when` itself (a latch state by opening the "
        "latch with the data that gives it, then closing it); the pin rises and falls once (linear ramp, 20-80 % "
        "time = the slew); each edge's supply energy over its window, static current taken off, against the "
        "group's `rise_power`/`fall_power` at that slew. An output that leaves its level (past half the rail, or "
        "more than 2 % at the window ends) is `output_moved`, never a number.\n"
        "- **Leakage** (`decks/leakage_direct.sp`): for every `leakage_power` group, the state its `when` names, "
        "held 1 ms (a latch's internal nodes take microseconds to settle at these currents; the transient's "
        "current tolerance is set far below them); the mean power drawn from the power pins over the last "
        "fifth against the group's value, after the fifth before it agreed within 1 % (else `not_settled`).\n\n"
        "A factor of 2 is +100 %; a swapped `rise_power`/`fall_power` of an input pin is off by the difference of "
        "its rise and fall energies; a leakage written under another state's `when` by the ratio of the two "
        "states. " + contrast(run) + "\n\n";
  md += gateLines(run, bound) + "\n";

  md += "## Output edges\n\n| cell | edge | table | slew (ns) | load (fF) | direct (fJ) | Liberty (fJ) | error |\n"
        "|---|---|---|---:|---:|---:|---:|---:|\n";
  for (const auto& r : run.outputEdges)
    md += "| " + shortCellName(r.cell) + " | " + r.arc + " | " + r.table + " | " + formatDouble(r.slew * 1e9, 4) +
          " | " + formatDouble(r.load * 1e15, 4) + " | " + (r.ok() ? formatDouble(r.directEnergy * 1e15, 4) : "-") +
          " | " + formatDouble(r.libertyEnergy * 1e15, 4) + " | " + errorCell(r, bound) + " |\n";
  md += "\n## Input pins (edges that move no output)\n\n"
        "| cell | pin edge | when | table | slew (ns) | direct (fJ) | Liberty (fJ) | error |\n"
        "|---|---|---|---|---:|---:|---:|---:|\n";
  for (const auto& r : run.inputEdges) {
    std::string edge = r.arc.substr(0, r.arc.find(" when "));
    md += "| " + shortCellName(r.cell) + " | " + edge + " | `" + r.when + "` | " + r.table + " | " +
          formatDouble(r.slew * 1e9, 4) + " | " + (r.ok() ? formatDouble(r.directEnergy * 1e15, 4) : "-") + " | " +
          formatDouble(r.libertyEnergy * 1e15, 4) + " | " + inputErrorCell(r, bound) + " |\n";
  }
  md += "\n## Leakage per state\n\n| cell | when | direct (pW) | Liberty (pW) | error |\n|---|---|---:|---:|---:|\n";
  for (const auto& r : run.leakage)
    md += "| " + shortCellName(r.cell) + " | `" + r.when + "` | " +
          (r.ok() ? formatDouble(r.directPower * 1e12, 4) : "-") + " | " + formatDouble(r.libertyPower * 1e12, 4) +
          " | " + errorCell(r, bound) + " |\n";
  return md;
}

}  // namespace js
