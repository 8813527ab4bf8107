// joulescale kit-compare: every cell, arc and table of our CSVs at the kit's
// PVT points against the kit's shipped Liberty at the same index point.
// Writes kit-errors.csv (one row per point), kit-summary.csv (per corner x
// cell x arc x table, and over all corners), kit-balance.csv (the rise/fall
// balance check) and the markdown report.  The accuracy gates (median |delay
// error| per kit corner and over all) are over what is written: a corner or a
// cell that reports/unmet.md leaves out is compared and reported apart.  Exit
// 0 when every point compared and every gate and check passes; 3 when a gate
// misses, points failed or CSVs are missing (named on stderr and in the
// report); 5 when only the rise/fall balance check fails.
#include "util/CommandLine.h"
#include "cell/CellName.h"
#include "app/Command.h"
#include "app/KitSection.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/KitAgreement.h"

namespace js {

namespace {


const char* kHelp =
    "joulescale kit-compare: our tables against the kit's shipped tables at the kit's PVT points\n"
    "usage: joulescale kit-compare --corners \"C1 C2 ...\" --cells \"CELL ...\"\n"
    "           [--results DIR] [--corner-dir DIR] [--out DIR] [--report FILE.md] [--figure FILE.png]\n"
    "           [--section extracted --limit FRACTION] [--left-out FILE]\n"
    "Reads DIR/<corner>/sky130_fd_sc_hd__<cell>.csv and the kit Liberty named by\n"
    "corners/<corner>.corner; writes OUT/kit-errors.csv, kit-summary.csv, kit-balance.csv\n"
    "and the report (exit 5 when only the rise/fall balance check fails).\n"
    "--section extracted: write only that section of the report (extracted netlists, gate\n"
    "--limit per corner and overall); other sections are kept.\n"
    "Gates: median |delay error| per corner and over all corners (plain: 25 %), over the\n"
    "written points; exit 3 when one misses.  --left-out: the list of what is left out of\n"
    "the libraries (default: reports/unmet.md of the source tree); a corner or cell on it is\n"
    "compared, reported on a line of its own and kept out of the gates.  The corner files\n"
    "(--corner-dir) name the netlist an item's corner carries (ss_n40C_1v28@extracted).\n";

struct Args {
  std::vector<std::string> corners, cells;
  std::string results = "results", cornerDir = "corners", out = "results/validate";
  std::string report, figure;
  std::string section;
  std::string leftOut = LeftOutList::defaultPath();
  double limit = KitAgreement::kDelayMedianLimit;
};

Args parseArgs(int argc, char** argv) {
  Args a;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corners")) a.corners = splitWhitespace(cl.value());
    else if (cl.is("--cells")) a.cells = splitWhitespace(cl.value());
    else if (cl.is("--results")) a.results = cl.value();
    else if (cl.is("--corner-dir")) a.cornerDir = cl.value();
    else if (cl.is("--out")) a.out = cl.value();
    else if (cl.is("--report")) a.report = cl.value();
    else if (cl.is("--figure")) a.figure = cl.value();
    else if (cl.is("--section")) a.section = cl.value();
    else if (cl.is("--limit")) a.limit = std::atof(cl.value().c_str());
    else if (cl.is("--left-out")) a.leftOut = cl.value();
    else cl.unknown();
  }
  if (a.corners.empty() || a.cells.empty()) cl.fail(1433, "--corners and --cells are required");
  if (!a.section.empty() && a.section != "extracted") cl.fail(1435, "--section takes extracted");
  if (!(a.limit > 0 && a.limit < 1)) cl.fail(1436, "--limit takes a fraction between 0 and 1");
  return a;
}



KitLibrary kitFor(const Args& a, const std::string& cornerName, std::map<std::string, KitLibrary>& kits,
                  Corner* read = nullptr) {
  Corner corner = CornerReader::read(a.cornerDir + "/" + cornerName + ".corner");
  if (read) *read = corner;
  auto it = kits.find(corner.kitCorner);
  if (it != kits.end()) return it->second;
  return kits.emplace(corner.kitCorner, KitLibrary::forCorner(corner)).first->second;
}

std::vector<Measurement> readCsv(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(1432, path, "cannot read");
  return MeasurementSet::fromCsv(text, path);
}

std::string pct(double fraction, int decimals = 1) {
  if (std::isnan(fraction)) return "n/a";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%+.*f %%", decimals, 100.0 * fraction);
  return buf;
}
std::string pctAbs(double fraction, int decimals = 1) {
  if (std::isnan(fraction)) return "n/a";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.*f %%", decimals, 100.0 * fraction);
  return buf;
}

std::string arcName(const KitErrorStats& s) {
  return s.relatedPin + "->" + s.pin + (s.timingType == "combinational" ? "" : " (" + s.timingType + ")");
}
std::string arcName(const BalanceResult& b) {
  return b.relatedPin + "->" + b.pin + (b.timingType == "combinational" ? "" : " (" + b.timingType + ")");
}

struct CornerOutcome {
  std::string name;
  KitComparison comparison;
  std::vector<std::string> missing;
};

// The gates over what is written, and what is left out.
struct Gates {
  KitWritten split;
  std::vector<KitGate> gates;
  bool met() const {
    for (const auto& g : gates)
      if (!g.met()) return false;
    return true;
  }
};

// Per corner: the gate over its written points (met or missed; the written
// median shown when part of the corner is left out), or what is left out.
std::string cornerGateCell(const std::string& corner, const Gates& g, double limit) {
  std::vector<KitErrorPoint> mine;
  for (const auto& p : g.split.written)
    if (p.corner == corner) mine.push_back(p);
  std::string out;
  for (const auto& lo : g.split.leftOut)
    if (!lo.points.empty() && lo.points.front().corner == corner)
      out += (out.empty() ? "" : "; ") + ("`" + lo.item.text() + "` left out");
  if (mine.empty() && !out.empty()) return out;
  double m = KitAgreement::medianAbsDelay(mine);
  std::string judged = m <= limit ? "met" : "**missed**";
  if (!out.empty()) judged = pctAbs(m) + " " + judged + "; " + out;
  return judged;
}

std::string balanceLine(const BalanceResult& b) {
  return "| " + b.corner + " | " + shortCellName(b.cell) + " | " + arcName(b) + " | " + b.kind + " | " +
         pct(b.riseSignedMedian) + " | " + pct(b.fallSignedMedian) + " | " + pct(b.imbalance) + " | " + pctAbs(b.bound, 0) + " | " +
         (b.pass ? "pass" : "**FAIL**") + " |\n";
}

std::string report(const Args& a, const std::vector<CornerOutcome>& corners,
                   const std::vector<KitErrorPoint>& points, const std::vector<KitErrorStats>& stats,
                   const DelayAgreementResult& delay, const std::vector<BalanceResult>& balance,
                   const Gates& gates) {
  std::ostringstream os;
  size_t failed = 0, missing = 0, unmatched = 0, between = 0;
  for (const auto& c : corners) {
    between += c.comparison.betweenKitPoints;
    failed += c.comparison.failed.size();
    missing += c.missing.size();
    unmatched += c.comparison.unmatched.size();
  }
  std::vector<double> transAbs, delaySigned;   // signed: over the written points, as the median beside it
  size_t delayPoints = 0;
  for (const auto& p : points) {
    if (KitAgreement::isDelayTable(p.table)) ++delayPoints;
    else transAbs.push_back(std::fabs(p.error));
  }
  for (const auto& p : gates.split.written)
    if (KitAgreement::isDelayTable(p.table)) delaySigned.push_back(p.error);
  os << "# Agreement with the kit's shipped tables\n\n"
        "Generated by `joulescale kit-compare` (`make kit-agreement`); do not edit by hand.\n"
        "Regenerate with\n\n"
        "```sh\nmake kit-agreement JOBS=4\n```\n\n"
        "Every value compared is ours, measured by ngspice on the kit's plain (pre-layout) netlists\n"
        "at the kit's own PVT point and index point; the kit's Liberty tables are read only as the\n"
        "independent reference we measure our error against. Error = (ours - kit) / kit, per point,\n"
        "for `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` of every arc.\n"
        "The plain netlists carry no layout parasitics, so our delays are expected to be faster\n"
        "(negative signed error).\n\n";
  os << "## Headline\n\n"
     << "- Corners: " << corners.size() << "; cells: " << a.cells.size() << "; points compared: "
     << points.size() << " (delay " << delayPoints << ", transition " << transAbs.size() << ").\n"
     << "- **Overall median |delay error|: " << pctAbs(delay.medianAbs) << "** over the " << delay.points
     << " written delay points (limit "
     << pctAbs(delay.limit, 0) << ": " << (delay.pass ? "pass" : "**FAIL**") << "); signed median "
     << pct(KitAgreement::median(delaySigned)) << ".\n"
     << "- Overall median |transition error|: " << pctAbs(KitAgreement::median(transAbs)) << ".\n"
     << "- Failed points (not compared, never filled in): " << failed << "; missing CSVs: " << missing
     << "; rows not compared (kit value <= 0 or no kit point; listed at the end): " << unmatched
     << "; rows between kit index points (refined grid, no kit value there): " << between << ".\n";
  os << "- The gates are over the written points: a corner or cell that reports/unmet.md leaves out of the\n"
        "  libraries for one of these gates is compared, named on a line of its own and not counted; one left\n"
        "  out for another gate (the ring, the direct checks) is counted like the rest.\n";
  for (const auto& g : gates.gates) os << g.markdown();
  os << KitAgreement::leftOutLines(gates.split.leftOut, gates.gates);
  const KitErrorStats* worstMedian = KitAgreement::largestMedianOverCorners(stats);
  const KitErrorStats* worstMax = KitAgreement::largestMaxOverCorners(stats);
  if (worstMedian)
    os << "- Worst cell x arc x table by median |error| (all corners): " << shortCellName(worstMedian->cell) << " "
       << arcName(*worstMedian) << " " << worstMedian->table << ", median " << pctAbs(worstMedian->medianAbs)
       << ", signed mean " << pct(worstMedian->signedMean) << ".\n";
  if (worstMax)
    os << "- Largest single |error|: " << shortCellName(worstMax->cell) << " " << arcName(*worstMax) << " "
       << worstMax->table << ", " << pctAbs(worstMax->maxAbs) << " (see the per-point CSV).\n";
  bool balancePass = KitAgreement::allPass(balance);
  const BalanceResult* wd = KitAgreement::largestImbalance(balance, "delay");
  const BalanceResult* wt = KitAgreement::largestImbalance(balance, "transition");
  os << "- Rise/fall balance check (bound per kit PVT point, below): "
     << (balancePass ? "pass" : "**FAIL**") << " on " << balance.size() << " corner x arc x kind; largest |imbalance| "
     << (wd ? pctAbs(std::fabs(wd->imbalance)) : "n/a") << " (delay), "
     << (wt ? pctAbs(std::fabs(wt->imbalance)) : "n/a") << " (transition).\n\n";
  if (!a.figure.empty())
    os << "![Histogram of the per-point errors](" <<
        (a.figure.rfind("reports/", 0) == 0 ? a.figure.substr(8) : a.figure) << ")\n\n";
  const std::string out = reportPath(a.out, a.results, "results");
  os << "Outputs: `" << out << "/kit-errors.csv` (one row per point), `" << out
     << "/kit-summary.csv` (per corner x cell x arc x table, and `all` over the corners), `" << out
     << "/kit-balance.csv`.\n\n";

  os << "## Per corner\n\n| corner | points | median abs delay err | signed median delay err | "
        "median abs transition err | failed | missing CSVs | gate: median abs delay err, written |\n"
        "|---|---:|---:|---:|---:|---:|---:|---|\n";
  for (const auto& c : corners) {
    std::vector<double> dAbs, dSigned, tAbs;
    for (const auto& p : c.comparison.points) {
      if (KitAgreement::isDelayTable(p.table)) {
        dAbs.push_back(std::fabs(p.error));
        dSigned.push_back(p.error);
      } else {
        tAbs.push_back(std::fabs(p.error));
      }
    }
    os << "| " << c.name << " | " << c.comparison.points.size() << " | " << pctAbs(KitAgreement::median(dAbs))
       << " | " << pct(KitAgreement::median(dSigned)) << " | " << pctAbs(KitAgreement::median(tAbs)) << " | "
       << c.comparison.failed.size() << " | " << c.missing.size() << " | "
       << cornerGateCell(c.name, gates, delay.limit) << " |\n";
  }

  os << "\n## Per cell x arc x table, over all corners\n\n"
        "| cell | arc | table | points | median abs err | max abs err | signed mean |\n"
        "|---|---|---|---:|---:|---:|---:|\n";
  for (const auto& s : stats)
    if (s.corner == "all")
      os << "| " << shortCellName(s.cell) << " | " << arcName(s) << " | " << s.table << " | " << s.points << " | "
         << pctAbs(s.medianAbs) << " | " << pctAbs(s.maxAbs) << " | " << pct(s.signedMean) << " |\n";
  os << "\nThe same per corner is in `kit-summary.csv`. Large maxima sit at the slowest input slews\n"
        "with the lightest loads, where the plain netlist's output moves before the input reaches\n"
        "50 % and `cell_fall`/`cell_rise` become small or negative (documented in\n"
        "tests/unit/app/CharacteriseTest.cpp); the median is the figure of merit.\n";

  os << "\n## Rise/fall balance check\n\n"
        "For each corner and arc: the signed median error of `cell_rise` minus that of `cell_fall`\n"
        "(kind `delay`), and of `rise_transition` minus `fall_transition` (kind `transition`).\n"
        "Missing parasitics slow the kit's cells on both edges, so the two signed medians move\n"
        "largely together; a fault on one edge only (a weakened pull-up or pull-down) moves one of\n"
        "them alone. The measured fault-free asymmetry is not zero: it depends on the cell and grows\n"
        "away from tt, which is what the bound below has to absorb. The reference is the kit's\n"
        "Liberty, which is not derived from any netlist we characterise, and the bound was fixed\n"
        "from the fault-free measurements below before any faulty netlist was run.\n\n";
  os      << "Measured here on the fault-free data over all " << corners.size() << " kit corners and all cells: largest |imbalance| "
     << (wd ? pctAbs(std::fabs(wd->imbalance)) + " (delay, " + wd->corner + " " + shortCellName(wd->cell) + " " + arcName(*wd) + ")"
            : "n/a")
     << ", " << (wt ? pctAbs(std::fabs(wt->imbalance)) + " (transition, " + wt->corner + " " + shortCellName(wt->cell) + " " + arcName(*wt) + ")"
                    : "n/a")
     << ".\n\n"
        "**Bound.** One global bound sized by the worst point would have to exceed 41 % (delay;\n"
        "nand2_1 at ss_n40C_1v28), which lets a rise-only shift of 45 points through at tt\n"
        "(lpflow_clkbufkapwr_8 sits at -7.5 % there, so +45 points gives +37.5 %). The asymmetry between\n"
        "our plain netlists and the kit grows away from tt (low-voltage ss corners most), so the\n"
        "bound is set **per kit PVT point, common to all cells and arcs**: the largest\n"
        "fault-free |imbalance| at that point over all 7 cells and all their arcs, measured once,\n"
        "plus a margin of " << pctAbs(KitAgreement::kBalanceMargin, 0) << " (room for model, ngspice and deck changes), rounded up\n"
        "to 1 % (`KitAgreement::balanceBound`, table in src/verify/KitAgreement.cpp). It was fixed\n"
        "from this fault-free data before any faulty netlist was run. The columns `now` re-measure the\n"
        "fault-free maximum on every regeneration; `now` above `bound` is a check failure.\n\n"
        "| kit point | delay: now | delay: bound | transition: now | transition: bound |\n"
        "|---|---:|---:|---:|---:|\n";
  for (const auto& n : KitAgreement::largestImbalanceByKitPoint(balance)) {
    BalanceBound bb;
    bool known = KitAgreement::balanceBound(n.first, bb);
    os << "| " << n.first << " | " << pctAbs(n.second.first) << " | " << (known ? pctAbs(bb.delay, 0) : "none")
       << " | " << pctAbs(n.second.second) << " | " << (known ? pctAbs(bb.transition, 0) : "none") << " |\n";
  }
  os << "\nFault-free imbalances closest to their bound:\n\n"
        "| corner | cell | arc | kind | rise signed median | fall signed median | imbalance | bound | status |\n"
        "|---|---|---|---|---:|---:|---:|---:|---|\n";
  const std::vector<BalanceResult> sorted = KitAgreement::closestToBound(balance);
  for (size_t i = 0; i < sorted.size() && i < 8; ++i) os << balanceLine(sorted[i]);

  os << "\n## Failed and unmatched points\n\n";
  size_t listed = 0;
  for (const auto& c : corners) {
    for (const auto& m : c.missing) os << "- missing: " << m << "\n", ++listed;
    for (const auto& f : c.comparison.failed)
      if (listed++ < 200) os << "- failed: " << f << "\n";
    for (const auto& u : c.comparison.unmatched)
      if (listed++ < 200) os << "- not compared: " << u << "\n";
  }
  if (listed == 0) os << "None: every point of every CSV was measured and had a kit point.\n";
  else if (listed > 200) os << "- ... " << listed - 200 << " more (stderr of kit-compare names all).\n";
  os << "\nNot compared here: pin capacitances and leakage (no per-arc table in the kit to match\n"
        "point for point).\n";
  return os.str();
}

// --section extracted: the extracted-netlist rows only, spliced into the report.
// The balance bounds were fixed on the plain netlists, so only the delay
// gates are checked here.
int writeSection(const Args& a, const std::vector<CornerOutcome>& corners, const std::vector<KitErrorPoint>& points,
                 const std::vector<KitErrorStats>& stats, const KitWritten& split) {
  std::vector<SectionCorner> sc;
  size_t bad = 0;
  for (const auto& c : corners) {
    sc.push_back({c.name, c.comparison.points, c.comparison.failed.size(), c.missing.size(),
                  c.comparison.unmatched.size()});
    for (const auto& m : c.missing) std::fprintf(stderr, "JS-1440 %s: missing CSV\n", m.c_str()), ++bad;
    for (const auto& f : c.comparison.failed) std::fprintf(stderr, "JS-1441 %s\n", f.c_str()), ++bad;
  }
  SectionOutcome out = KitSection::extracted(sc, split, stats, a.cells.size(), a.limit, a.figure, a.out);
  makeDirs(a.out);
  writeFileAtomic(a.out + "/kit-errors.csv", KitAgreement::errorsCsv(points));
  writeFileAtomic(a.out + "/kit-summary.csv", KitAgreement::summaryCsv(stats));
  if (!a.report.empty()) {
    std::string old;
    readFile(a.report, old);
    writeFileAtomic(a.report, KitSection::splice(old, a.section, out.markdown));
  }
  for (const auto& f : out.failures) std::fprintf(stderr, "JS-2112 %s: %s\n", a.section.c_str(), f.c_str());
  std::printf("kit-compare --section %s: %zu points over %zu corners; median |delay error| gates %.0f %% %s -> %s\n",
              a.section.c_str(), points.size(), corners.size(), 100 * a.limit, out.pass ? "met" : "MISSED",
              a.out.c_str());
  return out.pass && bad == 0 ? 0 : 3;
}

}  // namespace

int runKitCommand(int argc, char** argv) {
  Args a = parseArgs(argc, argv);
  // First: a list that cannot be read never means "nothing is left out".
  const LeftOutList leftOut = LeftOutList::read(a.leftOut);
  std::map<std::string, KitLibrary> kits;
  std::map<std::string, Corner> cornerFiles;
  std::vector<CornerOutcome> corners;
  std::vector<KitErrorPoint> points;
  std::vector<KitLeftOut> withoutCsv;   // left out and never characterised: nothing to compare, not a failure
  for (const auto& name : a.corners) {
    CornerOutcome c;
    c.name = name;
    Corner corner;
    KitLibrary kit = kitFor(a, name, kits, &corner);
    cornerFiles[name] = corner;
    for (const auto& cell : a.cells) {
      std::string path = a.results + "/" + name + "/" + fullCellName(cell) + ".csv";
      if (!fileExists(path)) {
        if (const LeftOutItem* item = leftOut.cell(corner, cell)) withoutCsv.push_back({*item, {}});
        else c.missing.push_back(path);
        continue;
      }
      KitAgreement::compare(readCsv(path), kit, name, c.comparison);
    }
    points.insert(points.end(), c.comparison.points.begin(), c.comparison.points.end());
    corners.push_back(std::move(c));
  }
  auto stats = KitAgreement::summarise(points, true, true);
  Gates gates;
  // Only what missed this report's gates is taken out of them (LeftOutList::forGates).
  const std::vector<std::string> gateIds =
      a.section.empty() ? std::vector<std::string>{"kit-median-delay-error", "kit-worst-corner-median-delay-error"}
                        : std::vector<std::string>{"kit-extracted-median-delay-error",
                                                   "kit-extracted-worst-corner-median-delay-error"};
  gates.split = KitAgreement::splitLeftOut(points, cornerFiles, leftOut.forGates(gateIds));
  for (const auto& w : withoutCsv) {
    bool listed = false;
    for (const auto& lo : gates.split.leftOut) listed = listed || lo.item.where == w.item.where;
    if (!listed) gates.split.leftOut.push_back(w);
  }
  if (!a.section.empty()) return writeSection(a, corners, points, stats, gates.split);
  gates.gates = {KitAgreement::overallGate("kit-median-delay-error", gates.split.written, a.limit),
                 KitAgreement::worstGroupGate("kit-worst-corner-median-delay-error", gates.split.written, a.limit,
                                              false)};
  DelayAgreementResult delay = KitAgreement::checkDelayAgreement(gates.split.written, a.limit);
  std::vector<BalanceResult> balance = KitAgreement::checkRiseFallBalance(points);

  makeDirs(a.out);
  writeFileAtomic(a.out + "/kit-errors.csv", KitAgreement::errorsCsv(points));
  writeFileAtomic(a.out + "/kit-summary.csv", KitAgreement::summaryCsv(stats));
  writeFileAtomic(a.out + "/kit-balance.csv", KitAgreement::balanceCsv(balance));
  if (!a.report.empty()) {
    std::string old;
    readFile(a.report, old);  // sections other runs wrote (--section) are kept
    writeFileAtomic(a.report,
                    KitSection::keepSections(old, report(a, corners, points, stats, delay, balance, gates)));
  }

  size_t bad = 0;
  for (const auto& c : corners) {
    for (const auto& m : c.missing) std::fprintf(stderr, "JS-1447 %s: missing CSV\n", m.c_str()), ++bad;
    for (const auto& f : c.comparison.failed) std::fprintf(stderr, "JS-1448 %s\n", f.c_str()), ++bad;
  }
  size_t notCompared = 0;
  for (const auto& c : corners) notCompared += c.comparison.unmatched.size();
  // Not failures (mostly kit delays <= 0 at slow input, light load): counted
  // here, each one listed in the report.
  if (notCompared)
    std::fprintf(stderr, "JS-1442 %zu rows not compared (no kit point or kit value <= 0), listed in %s\n",
                 notCompared, a.report.empty() ? "no report (--report)" : a.report.c_str());
  bool balancePass = KitAgreement::allPass(balance);
  for (const auto& b : balance)
    if (!b.pass)
      std::fprintf(stderr, "JS-1443 %s %s %s->%s: %s imbalance %s exceeds %s\n", b.corner.c_str(), b.cell.c_str(),
                   b.relatedPin.c_str(), b.pin.c_str(), b.kind.c_str(), pct(b.imbalance).c_str(),
                   pctAbs(b.bound).c_str());
  if (!delay.pass)
    std::fprintf(stderr, "JS-1444 overall median |delay error| %s exceeds %s\n", pctAbs(delay.medianAbs).c_str(),
                 pctAbs(delay.limit, 0).c_str());
  for (const auto& m : gates.gates[1].misses) std::fprintf(stderr, "JS-3646 gate missed: %s\n", m.c_str());
  std::printf("kit-compare: %zu points over %zu corners; median |delay error| %s (limit %s) %s; balance %s -> %s\n",
              points.size(), corners.size(), pctAbs(delay.medianAbs).c_str(), pctAbs(delay.limit, 0).c_str(),
              delay.pass ? "pass" : "FAIL", balancePass ? "pass" : "FAIL", a.out.c_str());
  // A missed gate or a point that could not be compared is 3; the balance
  // check alone is 5 (the family's make tolerates 5).
  if (!gates.met() || bad) return 3;
  return balancePass ? 0 : 5;
}

namespace {
const CommandRegistration registration{
    {"kit-compare", "our tables against the kit's shipped tables (reports/kit-agreement.md)", kHelp, runKitCommand}};
}  // namespace

}  // namespace js
