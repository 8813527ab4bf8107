// joulescale direct --corner FILE --lib DIR|FILE [--corner FILE --lib DIR|FILE ...]
//                   [--cells a,b] [--points N] [--chain-points N] [--seed N]
//                   [--netlist FILE] [--cache DIR] [--jobs N] [--report FILE.md]
//                   [--left-out FILE]
// For each corner: every cell's arcs at N off-grid points (OpenSTA from the
// Liberty vs one ngspice process per point) and the six-cell chain.  What
// reports/unmet.md leaves out of the Liberty is not checked; the gates are
// over the rest.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <string>
#include <vector>

#include "util/CommandLine.h"
#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "liberty/LibertyLibrary.h"
#include "liberty/LibertyWriter.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/DirectAgreement.h"
#include "verify/DirectSummary.h"

namespace js {

namespace {

std::string parent(const std::string& p) {
  size_t slash = p.find_last_of('/');
  return slash == std::string::npos ? std::string(".") : p.substr(0, slash);
}

void writeReport(const std::string& path, const std::string& text) {
  std::string dir = parent(path);
  if (dir != "." && !dir.empty()) makeDirs(dir);
  writeFileAtomic(path, text);
  std::printf("report -> %s\n", path.c_str());
}

const char* kHelp =
    "joulescale direct: OpenSTA on our Liberty against direct one-point ngspice runs\n"
    "usage: joulescale direct --corner FILE --lib DIR|FILE [--corner FILE --lib DIR|FILE ...]\n"
    "                         [--cells a,b,...] [--points N] [--chain-points N|0] [--seed N]\n"
    "                         [--netlist FILE] [--cache DIR] [--jobs N] [--report FILE.md]\n"
    "                         [--points-report FILE.md] [--left-out FILE]\n"
    "--lib DIR means DIR/joulescale_<corner>.lib (make lib).  Besides the N drawn points, four\n"
    "fixed ones per arc and edge at the middle of the table's corner cells.  Exit 3 when a gate\n"
    "misses (a point's delay or transition past max(5 %, 2 ps), the chain past 10 %), a point\n"
    "failed, a chain edge could not be compared, a corner had no judged point or nothing was checked.  --points-report: every point's\n"
    "table goes there (a run of many corners has thousands), the report keeps the summaries.\n"
    "--left-out: the list of what is left out of the Liberty (default: reports/unmet.md of the\n"
    "source tree); a cell or arc on it is not checked, the report names it.  A list that cannot\n"
    "be read or parsed is an error (JS-3600..3605).\n";

struct Args {
  std::string pointsReport;   // per-point tables, when not in the report itself
  std::vector<std::string> corners, libs, cells;
  int points = 4, chainPoints = 2;
  std::uint32_t seed = DirectPointGenerator::kSeed;
  std::string netlist, cache = "cache", report;
  std::string leftOut = LeftOutList::defaultPath();
  unsigned jobs = 2;
};


int positive(const std::string& flag, const std::string& v) {
  char* end = nullptr;
  long n = std::strtol(v.c_str(), &end, 10);
  if (v.empty() || *end || n < 1 || n > 100000)
    throw FlowError(1301, "command line", flag + " needs a positive integer, got '" + v + "'");
  return int(n);
}

Args parseArgs(int argc, char** argv) {
  Args a;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    const std::string& w = cl.arg();
    if (cl.is("--corner")) a.corners.push_back(cl.value());
    else if (cl.is("--lib")) a.libs.push_back(cl.value());
    else if (cl.is("--cells")) {
      for (const auto& c : split(cl.value(), ','))
        if (!trim(c).empty()) a.cells.push_back(fullCellName(trim(c)));
    } else if (cl.is("--points")) a.points = positive(w, cl.value());
    else if (cl.is("--chain-points")) {
      std::string v = cl.value();   // 0: no chain (a library without the chain's cells)
      a.chainPoints = v == "0" ? 0 : positive(w, v);
    }
    else if (cl.is("--seed")) a.seed = std::uint32_t(std::strtoul(cl.value().c_str(), nullptr, 10));
    else if (cl.is("--netlist")) a.netlist = cl.value();
    else if (cl.is("--cache")) a.cache = cl.value();
    else if (cl.is("--jobs")) a.jobs = unsigned(positive(w, cl.value()));
    else if (cl.is("--report")) a.report = cl.value();
    else if (cl.is("--points-report")) a.pointsReport = cl.value();
    else if (cl.is("--left-out")) a.leftOut = cl.value();
    else cl.unknown();
  }
  if (a.corners.empty() || a.corners.size() != a.libs.size()) cl.fail(1302, "one --lib per --corner is required");
  if (a.cells.empty())
    a.cells = labCellNames();
  return a;
}

std::string libraryPath(const std::string& lib, const Corner& corner) {
  if (lib.size() > 4 && lib.compare(lib.size() - 4, 4, ".lib") == 0) return lib;
  return lib + "/" + LibertyWriter::libraryName(corner) + ".lib";
}

// "+1.2 % (>= 40 ps), -3.62 ps (< 40 ps)": the worst on each term that has points.
std::string worstText(size_t nRelative, double relative, size_t nAbsolute, double absolute) {
  std::string s;
  if (nRelative) s = formatNumber("%+.2f %% (>= 40 ps)", 100 * relative);
  if (nAbsolute) s += (s.empty() ? "" : ", ") + formatNumber("%+.2f ps (< 40 ps)", 1e12 * absolute);
  return s.empty() ? "-" : s;
}

// Every failing arc and chain edge in one list, with what the grid corners say.
std::string failingList(const std::vector<CellAgreement>& cells, const std::vector<ChainAgreement>& chains) {
  std::string s;
  auto pct = [](double e) { return formatDouble(e * 100, 3) + " %"; };
  for (const auto& c : cells)
    for (const auto& a : c.arcs) {
      if (a.pass) continue;
      s += "- " + c.corner + " " + c.cell + " `" + a.arc + "`: " + std::to_string(a.pastBound) + " of " +
           std::to_string(a.judged) + " judged point(s) past the bound; worst delay " + worstText(a.delayRelative,
           a.worstDelayError, a.delayAbsolute, a.worstDelayAbsError) + ", worst transition " +
           worstText(a.transitionRelative, a.worstTransitionError, a.transitionAbsolute, a.worstTransitionAbsError);
      if (a.failed || a.mismatched)
        s += ", " + std::to_string(a.failed) + " failed and " + std::to_string(a.mismatched) + " edge-mismatched points";
      if (a.outsideAxes) s += ", " + std::to_string(a.outsideAxes) + " point(s) off the table's axes";
      if (a.outOfTolerance)
        s += "; " + std::to_string(a.outOfTolerance) + " point(s) past the bound, " +
             std::to_string(a.interpolationOnly) +
             " with all four surrounding grid points within it (interpolation between table points), "
             "worst relative error at those grid points " + pct(a.worstGridError);
      s += "\n";
    }
  for (const auto& c : chains)
    for (const auto& e : c.edges)
      if (!e.pass)
        s += "- " + c.corner + " chain, input " + (e.inputRises ? "rise" : "fall") + ": " + e.status +
             (e.status == "ok" ? " " + pct(e.error) : "") + (e.axesNote.empty() ? "" : " (" + e.axesNote + ")") + "\n";
  return s.empty() ? "" : "Failing:\n\n" + s + "\n";
}

}  // namespace

int runDirectCommand(int argc, char** argv) {
  Args a = parseArgs(argc, argv);
  // First: a list that cannot be read never means "nothing is left out".
  const LeftOutList leftOut = LeftOutList::read(a.leftOut);
  DirectAgreement::Options opt;
  opt.netlist = a.netlist;
  opt.jobs = a.jobs;
  DirectAgreement check(FlowPaths::fromEnvironment(a.cache), opt);

  std::vector<CellAgreement> cells;
  std::vector<ChainAgreement> chains;
  size_t failures = 0;
  std::string summary, chainsNotChecked, notChecked, leftOutLines;
  auto noteLeftOut = [&](const Corner& corner, const LeftOutItem& item, const std::string& what) {
    leftOutLines += item.reportLine(what);
    std::printf("[%s] left out, not checked: %s\n", corner.name.c_str(), item.describe().c_str());
  };
  for (size_t k = 0; k < a.corners.size(); ++k) {
    Corner corner = CornerReader::read(a.corners[k]);
    std::string lib = libraryPath(a.libs[k], corner);
    // The report names it under "results/" whatever RESULTS was: the
    // library lies in RESULTS/<corner>/.
    const std::string shownLiberty = reportPath(lib, parent(parent(absolutePath(lib))), "results");
    // Cells the list leaves out are not in the Liberty (the liberty command
    // writes none): named, not checked.  The library is read only when a
    // cell is left to check, so a corner left out whole needs no file.
    std::vector<std::string> toCheck;
    for (const auto& cell : a.cells) {
      if (const LeftOutItem* item = leftOut.cell(corner, cell))
        noteLeftOut(corner, *item, "not checked at " + corner.name + ", " + shortCellName(cell) + " is left out");
      else
        toCheck.push_back(cell);
    }
    ChainSpec chain = ChainSpec::labChain();
    const LeftOutItem* chainItem = a.chainPoints > 0 ? DirectSummary::chainLeftOut(chain, corner, leftOut) : nullptr;
    if (chainItem)
      noteLeftOut(corner, *chainItem, "the chain at " + corner.name + " is not checked (`direct-worst-chain-error`): a stage is left out");
    if (toCheck.empty() && (a.chainPoints == 0 || chainItem)) continue;
    // Cells the corner's library does not hold (make lib with a subset of
    // CELLS) are listed as not checked, never passed; the chain likewise.
    LibertyLibrary parsed = LibertyLibrary::read(lib);
    std::string cellsMissing;
    for (const auto& cell : toCheck)
      if (!parsed.cell(cell)) cellsMissing += (cellsMissing.empty() ? "" : ", ") + cell;
    if (!cellsMissing.empty()) {
      notChecked += "- " + corner.name + ": " + cellsMissing + " (not in " + shownLiberty + ")\n";
      std::printf("[%s] not checked (not in the library): %s\n", corner.name.c_str(), cellsMissing.c_str());
    }
    size_t judgedHere = 0;
    for (const auto& cell : toCheck) {
      if (!parsed.cell(cell)) continue;
      std::vector<LeftOutItem> arcsOut;
      std::vector<DirectPoint> points =
          DirectSummary::withoutLeftOut(check.samplePoints(cell, corner, a.points, a.seed), corner, cell, leftOut, arcsOut);
      for (const auto& item : arcsOut)
        noteLeftOut(corner, item, "not checked at " + corner.name + ", the arc is left out");
      if (points.empty()) continue;
      CellAgreement c = check.compareCell(lib, cell, corner, points);
      for (const auto& arc : c.arcs) {
        std::printf("[%s] %s %-28s %zu judged, %zu past the bound; worst delay %+.2f %% (>= 40 ps) %+.2f ps "
                    "(< 40 ps), transition %+.2f %% %+.2f ps%s%s\n",
                    corner.name.c_str(), cell.c_str(), arc.arc.c_str(), arc.judged, arc.pastBound,
                    arc.worstDelayError * 100, arc.worstDelayAbsError * 1e12, arc.worstTransitionError * 100,
                    arc.worstTransitionAbsError * 1e12, arc.pass ? "" : "  FAIL",
                    arc.failed || arc.mismatched   ? "  (failed or mismatched points)"
                    : arc.outsideAxes              ? "  (points off the table's axes)"
                                                   : "");
        if (!arc.pass) ++failures;
      }
      for (const auto& p : c.points)
        if (p.status != "ok")
          std::fprintf(stderr, "JS-1320 %s: %s %s at slew=%g load=%g: %s%s\n", corner.name.c_str(), cell.c_str(),
                       p.point.arc.label().c_str(), p.point.slew, p.point.load, p.status.c_str(),
                       p.direct.ok() ? "" : (" (" + p.direct.status + ": " + p.direct.detail + ")").c_str());
      for (const auto& arc : c.arcs) judgedHere += arc.judged;
      c.liberty = shownLiberty;
      c.corner += corner.rangeNote();   // "VDD 0.6 V outside the kit's 1.28..1.95 V" said in the report
      cells.push_back(c);
    }
    // Cells to check and not one judged point (none in the library, every
    // point failed): the corner is not checked, which is no pass.
    if (!toCheck.empty() && judgedHere == 0) {
      ++failures;
      notChecked += "- " + corner.name + ": no judged point at this corner\n";
      std::fprintf(stderr, "JS-3644 %s: no judged point at this corner\n", corner.name.c_str());
    }
    // A library without every chain cell (a subset of CELLS) gets no chain
    // check; the report lists the corner as not checked, never as passed.
    std::string missing;
    if (a.chainPoints > 0 && !chainItem) {
      for (const auto& st : chain.stages)
        if (!parsed.cell(st.cell)) missing += (missing.empty() ? "" : ", ") + st.cell;
    }
    if (!missing.empty()) {
      chainsNotChecked += "- " + corner.name + ": the library has no " + missing + "\n";
      std::printf("[%s] chain not checked: the library has no %s\n", corner.name.c_str(), missing.c_str());
    }
    for (const auto& pt : missing.empty() && !chainItem ? check.chainPoints(chain, corner, a.chainPoints)
                                                        : std::vector<std::pair<double, double>>{}) {
      ChainAgreement c = check.compareChain(lib, chain, corner, pt.first, pt.second);
      for (const auto& e : c.edges) {
        std::printf("[%s] chain %s at slew=%g load=%g: OpenSTA %.2f ps, direct %s, error %s%s\n", corner.name.c_str(),
                    e.inputRises ? "rise" : "fall", c.slew, c.load, e.sta.arrival * 1e12,
                    e.direct.path.ok() ? (formatDouble(e.direct.path.delay * 1e12, 6) + " ps").c_str() : "failed",
                    e.status == "ok" ? (formatDouble(e.error * 100, 4) + " %").c_str() : e.status.c_str(),
                    e.pass ? "" : "  FAIL");
        if (!e.pass) ++failures;
      }
      c.liberty = shownLiberty;
      c.corner += corner.rangeNote();
      chains.push_back(c);
    }
  }

  const DirectGates gates = DirectSummary::gates(cells, chains, "direct", true, opt.bound, opt.chainTolerance);
  for (const auto& m : gates.misses) std::fprintf(stderr, "JS-3641 gate missed: %s\n", m.c_str());
  // A run that judged nothing has not checked the Liberty: it fails.
  const bool nothingChecked = gates.arcs == 0;
  if (nothingChecked)
    std::fprintf(stderr, "JS-3640 direct: no arc was checked (every cell left out or not in its library)\n");

  if (!a.report.empty()) {
    std::string md = "# Direct transistor-level agreement\n\n";
    md += "Written by `joulescale direct` (`make direct`); do not edit by hand.\n\n";
    md += "OpenSTA computes each delay and output transition from our Liberty (`report_dcalc` on a one-cell "
          "netlist with `set_input_transition` and `set_load`); the reference is one ngspice process per point "
          "(`decks/direct_point.sp`: `.temp`, fixed supplies, fixed load, no loop). Points are off the index grid: " +
          std::to_string(a.points) + " per arc and input edge drawn log-uniform inside the table's range from "
          "`std::mt19937` seeded with " + std::to_string(a.seed) + " plus 7919 per arc, and a fixed four at the middle "
          "of each corner cell of the table (first or last interval of each axis; the last interval is where a "
          "delay that changes sign bends most). Every point whose two sides switch is judged, delay and output "
          "transition each against max(5 %, 2 ps) of the direct value (the requirement's bound): relative from "
          "40 ps up, absolute below, negative and near-zero delays included. An arc passes when it has a judged "
          "point, no point failed, OpenSTA and the direct run switch the output the same way, and no point is "
          "past its bound; a corner with no judged point fails. The chain (" + ChainSpec::labChain().name +
          ", side inputs tied non-controlling) is simulated whole and compared with OpenSTA's path delay "
          "(`report_checks`, net loads from our Liberty pin capacitances): within 10 %.\n\n"
          "The gates are the worst |error| over the arcs and chain edges checked, and `direct-failed-edges`: "
          "the arc edges not judged in full and the chain edges not compared (a point OpenSTA would read off "
          "a table's axes, a failed or edge-mismatched run, a corner with no judged point), so a timed path "
          "that cannot be judged fails a gate (issue 57). A cell or arc that "
          "reports/unmet.md leaves out (its \"Left out\" table, `--left-out`) is not in the Liberty: it is not "
          "sampled, judged or counted, and is named below.\n\n";
    md += std::string("Result: ") +
          (nothingChecked  ? "**no arc was checked**"
           : failures == 0 ? "**all arcs and chains pass**"
                           : "**" + std::to_string(failures) + " arc or chain edges fail**") +
          "\n\n" + gates.markdown() + "\n" +
          (leftOutLines.empty() ? "" : "Left out (reports/unmet.md), not checked:\n\n" + leftOutLines + "\n") +
          failingList(cells, chains) +
          "## Every corner and arc\n\n" + DirectSummary::arcRows(cells) +
          (notChecked.empty() ? "" : "Not checked (a cell not in the corner's library, a corner with no judged point):\n\n" + notChecked + "\n") +
          "## Points past the bound\n\n" + DirectSummary::pointsPastBound(cells) +
          "## Chains\n\n" +
          (chainsNotChecked.empty() ? "" : "Not checked (a subset of the cells):\n\n" + chainsNotChecked + "\n") +
          DirectSummary::chainRows(chains);
    std::string points = "## Cells\n\n" + DirectAgreement::markdownCells(cells) + "## Chains\n\n" +
                         DirectAgreement::markdownChains(chains);
    if (a.pointsReport.empty()) {
      md += "\n" + points;
    } else {
      // The points file lives with the results: shown under "results/" like the Liberty paths.
      md += "\nEvery point (OpenSTA and direct values, grid corners): `" +
            reportPath(a.pointsReport, parent(absolutePath(a.pointsReport)), "results") + "` (not committed).\n";
      writeReport(a.pointsReport, "# Direct transistor-level agreement: every point\n\nWritten by `joulescale direct` "
                                  "beside `" + reportPath(a.report) + "`.\n\n" + points);
    }
    writeReport(a.report, md);
  }
  return failures == 0 && gates.met() && !nothingChecked ? 0 : 3;
}

namespace {
const CommandRegistration registration{
    {"direct", "OpenSTA on our Liberty against direct one-point ngspice runs", kHelp, runDirectCommand}};
}  // namespace

}  // namespace js
