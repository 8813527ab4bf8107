// joulescale kit-compare: every cell, arc and table of our CSVs at the kit's
// PVT points against the kit's shipped Liberty at the same index point.
// Writes kit-errors.csv (one row per point), kit-summary.csv (per corner x
// cell x arc x table, and over all corners), kit-balance.csv (the rise/fall
// balance check) and the markdown report.  Exit 0 when every point compared
// and both checks pass, 3 when points failed or CSVs are missing (named on
// stderr and in the report), 5 when a check fails.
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
    "           [--fault-csv FILE --fault-corner NAME --fault-label TEXT]\n"
    "           [--section extracted --limit FRACTION]\n"
    "Reads DIR/<corner>/sky130_fd_sc_hd__<cell>.csv and the kit Liberty named by\n"
    "corners/<corner>.corner; writes OUT/kit-errors.csv, kit-summary.csv, kit-balance.csv\n"
    "and the report.  --fault-csv: a CSV from a netlist with a planted fault, which the\n"
    "rise/fall balance check must flag (exit 5 if it does not).\n"
    "--section extracted: write only that section of the report (extracted netlists, bar\n"
    "--limit per corner and overall; exit 5 above it); other sections are kept.\n";

struct Args {
  std::vector<std::string> corners, cells;
  std::string results = "results", cornerDir = "corners", out = "results/validate";
  std::string report, figure;
  std::string faultCsv, faultCorner, faultLabel = "planted fault";
  std::string section;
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
    else if (cl.is("--fault-csv")) a.faultCsv = cl.value();
    else if (cl.is("--fault-corner")) a.faultCorner = cl.value();
    else if (cl.is("--fault-label")) a.faultLabel = cl.value();
    else if (cl.is("--section")) a.section = cl.value();
    else if (cl.is("--limit")) a.limit = std::atof(cl.value().c_str());
    else cl.unknown();
  }
  if (a.corners.empty() || a.cells.empty()) cl.fail(1433, "--corners and --cells are required");
  if (!a.faultCsv.empty() && a.faultCorner.empty()) cl.fail(1434, "--fault-csv needs --fault-corner");
  if (!a.section.empty() && a.section != "extracted") cl.fail(1435, "--section takes extracted");
  if (!(a.limit > 0 && a.limit < 1)) cl.fail(1436, "--limit takes a fraction between 0 and 1");
  return a;
}



KitLibrary kitFor(const Args& a, const std::string& cornerName, std::map<std::string, KitLibrary>& kits) {
  Corner corner = CornerReader::read(a.cornerDir + "/" + cornerName + ".corner");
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

// Largest |imbalance| of one kind.
const BalanceResult* worstBalance(const std::vector<BalanceResult>& all, const std::string& kind) {
  const BalanceResult* w = nullptr;
  for (const auto& b : all)
    if (b.kind == kind && (!w || std::fabs(b.imbalance) > std::fabs(w->imbalance))) w = &b;
  return w;
}

std::string balanceLine(const BalanceResult& b) {
  return "| " + b.corner + " | " + shortCellName(b.cell) + " | " + arcName(b) + " | " + b.kind + " | " +
         pct(b.riseSignedMedian) + " | " + pct(b.fallSignedMedian) + " | " + pct(b.imbalance) + " | " + pctAbs(b.bound, 0) + " | " +
         (b.pass ? "pass" : "**FAIL**") + " |\n";
}

struct FaultOutcome {
  bool run = false;
  KitComparison comparison;
  DelayAgreementResult delay;
  std::vector<BalanceResult> balance;
  bool caught = false;
};

std::string report(const Args& a, const std::vector<CornerOutcome>& corners,
                   const std::vector<KitErrorPoint>& points, const std::vector<KitErrorStats>& stats,
                   const DelayAgreementResult& delay, const std::vector<BalanceResult>& balance,
                   const FaultOutcome& fault) {
  std::ostringstream os;
  size_t failed = 0, missing = 0, unmatched = 0, between = 0;
  for (const auto& c : corners) {
    between += c.comparison.betweenKitPoints;
    failed += c.comparison.failed.size();
    missing += c.missing.size();
    unmatched += c.comparison.unmatched.size();
  }
  std::vector<double> transAbs, delaySigned;
  for (const auto& p : points) {
    if (KitAgreement::isDelayTable(p.table)) delaySigned.push_back(p.error);
    else transAbs.push_back(std::fabs(p.error));
  }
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
     << points.size() << " (delay " << delay.points << ", transition " << transAbs.size() << ").\n"
     << "- **Overall median |delay error|: " << pctAbs(delay.medianAbs) << "** (limit "
     << pctAbs(delay.limit, 0) << ": " << (delay.pass ? "pass" : "**FAIL**") << "); signed median "
     << pct(KitAgreement::median(delaySigned)) << ".\n"
     << "- Overall median |transition error|: " << pctAbs(KitAgreement::median(transAbs)) << ".\n"
     << "- Failed points (not compared, never filled in): " << failed << "; missing CSVs: " << missing
     << "; rows not compared (kit value <= 0 or no kit point; listed at the end): " << unmatched
     << "; rows between kit index points (refined grid, no kit value there): " << between << ".\n";
  os << ReportFigure{"kit-median-delay-error", 100 * delay.medianAbs, "%", "<=", 100 * delay.limit}.line();
  const KitErrorStats* worstMedian = nullptr;
  const KitErrorStats* worstMax = nullptr;
  for (const auto& s : stats) {
    if (s.corner != "all") continue;
    if (!worstMedian || s.medianAbs > worstMedian->medianAbs) worstMedian = &s;
    if (!worstMax || s.maxAbs > worstMax->maxAbs) worstMax = &s;
  }
  if (worstMedian)
    os << "- Worst cell x arc x table by median |error| (all corners): " << shortCellName(worstMedian->cell) << " "
       << arcName(*worstMedian) << " " << worstMedian->table << ", median " << pctAbs(worstMedian->medianAbs)
       << ", signed mean " << pct(worstMedian->signedMean) << ".\n";
  if (worstMax)
    os << "- Largest single |error|: " << shortCellName(worstMax->cell) << " " << arcName(*worstMax) << " "
       << worstMax->table << ", " << pctAbs(worstMax->maxAbs) << " (see the per-point CSV).\n";
  bool balancePass = KitAgreement::allPass(balance);
  const BalanceResult* wd = worstBalance(balance, "delay");
  const BalanceResult* wt = worstBalance(balance, "transition");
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
        "median abs transition err | failed | missing CSVs |\n|---|---:|---:|---:|---:|---:|---:|\n";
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
       << c.comparison.failed.size() << " | " << c.missing.size() << " |\n";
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
        "from the fault-free measurements below before the planted fault was run.\n\n";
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
        "from this fault-free data before the planted fault was run. The columns `now` re-measure the\n"
        "fault-free maximum on every regeneration; `now` above `bound` is a check failure.\n\n"
        "| kit point | delay: now | delay: bound | transition: now | transition: bound |\n"
        "|---|---:|---:|---:|---:|\n";
  std::map<std::string, std::pair<double, double>> nowMax;
  for (const auto& b : balance) {
    auto& m = nowMax[b.kitCorner];
    (b.kind == "delay" ? m.first : m.second) =
        std::max(b.kind == "delay" ? m.first : m.second, std::fabs(b.imbalance));
  }
  for (const auto& n : nowMax) {
    BalanceBound bb;
    bool known = KitAgreement::balanceBound(n.first, bb);
    os << "| " << n.first << " | " << pctAbs(n.second.first) << " | " << (known ? pctAbs(bb.delay, 0) : "none")
       << " | " << pctAbs(n.second.second) << " | " << (known ? pctAbs(bb.transition, 0) : "none") << " |\n";
  }
  os << "\nFault-free imbalances closest to their bound:\n\n"
        "| corner | cell | arc | kind | rise signed median | fall signed median | imbalance | bound | status |\n"
        "|---|---|---|---|---:|---:|---:|---:|---|\n";
  std::vector<BalanceResult> sorted = balance;
  std::sort(sorted.begin(), sorted.end(), [](const BalanceResult& x, const BalanceResult& y) {
    return std::fabs(x.imbalance) / x.bound > std::fabs(y.imbalance) / y.bound;
  });
  for (size_t i = 0; i < sorted.size() && i < 8; ++i) os << balanceLine(sorted[i]);

  if (fault.run) {
    os << "\n## Planted fault: " << a.faultLabel << "\n\n"
       << "Characterised at " << a.faultCorner << " from `" << a.faultCsv << "` and compared with the same kit table.\n\n"
       << "- Median |delay error| check: " << pctAbs(fault.delay.medianAbs) << " over " << fault.delay.points
       << " points, " << (fault.delay.pass ? "passes (the median alone does not see the fault)" : "FAILS") << ".\n"
       << "- Rise/fall balance check: " << (fault.caught ? "**flags the fault**" : "**does NOT flag the fault**")
       << ".\n\n| corner | cell | arc | kind | rise signed median | fall signed median | imbalance | bound | status |\n"
          "|---|---|---|---|---:|---:|---:|---:|---|\n";
    for (const auto& b : fault.balance) os << balanceLine(b);
    // How far the fault moved each table, against the same cell fault-free.
    auto faultStats = KitAgreement::summarise(fault.comparison.points, true, false);
    os << "\n| table | fault-free: median abs err | signed mean | with the fault: median abs err | "
          "signed mean | signed median moved by |\n|---|---:|---:|---:|---:|---:|\n";
    for (const auto& f : faultStats)
      for (const auto& g : stats)
        if (g.corner == a.faultCorner && g.cell == f.cell && g.pin == f.pin && g.relatedPin == f.relatedPin &&
            g.timingType == f.timingType && g.table == f.table) {
          char moved[32];
          std::snprintf(moved, sizeof moved, "%+.1f points", 100.0 * (f.signedMedian - g.signedMedian));
          os << "| " << f.table << " | " << pctAbs(g.medianAbs) << " | " << pct(g.signedMean) << " | "
             << pctAbs(f.medianAbs) << " | " << pct(f.signedMean) << " | " << moved << " |\n";
        }
    // The plain form: one bound per kind, the largest per-point bound.
    std::map<std::string, double> globalBound;
    for (const auto& b : balance) globalBound[b.kind] = std::max(globalBound[b.kind], b.bound);
    bool globalCatches = false, delayFlags = false;
    for (const auto& b : fault.balance) {
      globalCatches = globalCatches || std::fabs(b.imbalance) > globalBound[b.kind];
      delayFlags = delayFlags || (b.kind == "delay" && !b.pass);
    }
    os << "\nThe doubled length also doubles the gate area of those PMOS, which loads the first stage,\n"
       << (delayFlags ? "so the fall delay slows too; the delay imbalance still exceeds its bound.\n"
                      : "so the fall delay slows too and the delay imbalance stays inside its bound; the output\n"
                        "transition isolates the pull-up and carries the detection.\n")
       << "With one global bound per kind instead (the largest per-point bound: delay "
       << pctAbs(globalBound["delay"], 0) << ", transition " << pctAbs(globalBound["transition"], 0)
       << ") the fault would " << (globalCatches ? "also" : "**not**") << " be flagged.\n";
    os << "\nFault-free, same corner and cell:\n\n| corner | cell | arc | kind | rise signed median | "
          "fall signed median | imbalance | bound | status |\n|---|---|---|---|---:|---:|---:|---:|---|\n";
    for (const auto& b : balance)
      for (const auto& f : fault.balance)
        if (b.corner == a.faultCorner && b.cell == f.cell && b.kind == f.kind && b.pin == f.pin &&
            b.relatedPin == f.relatedPin)
          os << balanceLine(b);
  }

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
// The balance bounds were fixed on the plain netlists, so only the delay bar
// is checked here.
int writeSection(const Args& a, const std::vector<CornerOutcome>& corners, const std::vector<KitErrorPoint>& points,
                 const std::vector<KitErrorStats>& stats) {
  std::vector<SectionCorner> sc;
  size_t bad = 0;
  for (const auto& c : corners) {
    sc.push_back({c.name, c.comparison.points, c.comparison.failed.size(), c.missing.size(),
                  c.comparison.unmatched.size()});
    for (const auto& m : c.missing) std::fprintf(stderr, "JS-1440 %s: missing CSV\n", m.c_str()), ++bad;
    for (const auto& f : c.comparison.failed) std::fprintf(stderr, "JS-1441 %s\n", f.c_str()), ++bad;
  }
  SectionOutcome out = KitSection::extracted(sc, stats, a.cells.size(), a.limit, a.figure, a.out);
  makeDirs(a.out);
  writeFileAtomic(a.out + "/kit-errors.csv", KitAgreement::errorsCsv(points));
  writeFileAtomic(a.out + "/kit-summary.csv", KitAgreement::summaryCsv(stats));
  if (!a.report.empty()) {
    std::string old;
    readFile(a.report, old);
    writeFileAtomic(a.report, KitSection::splice(old, a.section, out.markdown));
  }
  for (const auto& f : out.failures) std::fprintf(stderr, "JS-2112 %s: %s\n", a.section.c_str(), f.c_str());
  std::printf("kit-compare --section %s: %zu points over %zu corners; median |delay error| bar %.0f %% %s -> %s\n",
              a.section.c_str(), points.size(), corners.size(), 100 * a.limit, out.pass ? "met" : "NOT met",
              a.out.c_str());
  if (!out.pass && out.failures.size()) return 5;
  return bad == 0 ? 0 : 3;
}

}  // namespace

int runKitCommand(int argc, char** argv) {
  Args a = parseArgs(argc, argv);
  std::map<std::string, KitLibrary> kits;
  std::vector<CornerOutcome> corners;
  std::vector<KitErrorPoint> points;
  for (const auto& name : a.corners) {
    CornerOutcome c;
    c.name = name;
    KitLibrary kit = kitFor(a, name, kits);
    for (const auto& cell : a.cells) {
      std::string path = a.results + "/" + name + "/" + fullCellName(cell) + ".csv";
      if (!fileExists(path)) {
        c.missing.push_back(path);
        continue;
      }
      KitAgreement::compare(readCsv(path), kit, name, c.comparison);
    }
    points.insert(points.end(), c.comparison.points.begin(), c.comparison.points.end());
    corners.push_back(std::move(c));
  }
  auto stats = KitAgreement::summarise(points, true, true);
  if (!a.section.empty()) return writeSection(a, corners, points, stats);
  DelayAgreementResult delay = KitAgreement::checkDelayAgreement(points);
  std::vector<BalanceResult> balance = KitAgreement::checkRiseFallBalance(points);

  FaultOutcome fault;
  if (!a.faultCsv.empty()) {
    fault.run = true;
    KitLibrary kit = kitFor(a, a.faultCorner, kits);
    KitAgreement::compare(readCsv(a.faultCsv), kit, a.faultCorner, fault.comparison);
    fault.delay = KitAgreement::checkDelayAgreement(fault.comparison.points);
    fault.balance = KitAgreement::checkRiseFallBalance(fault.comparison.points);
    fault.caught = !KitAgreement::allPass(fault.balance);
  }

  makeDirs(a.out);
  writeFileAtomic(a.out + "/kit-errors.csv", KitAgreement::errorsCsv(points));
  writeFileAtomic(a.out + "/kit-summary.csv", KitAgreement::summaryCsv(stats));
  writeFileAtomic(a.out + "/kit-balance.csv", KitAgreement::balanceCsv(balance));
  if (!a.report.empty()) {
    std::string old;
    readFile(a.report, old);  // sections other runs wrote (--section) are kept
    writeFileAtomic(a.report, KitSection::keepSections(old, report(a, corners, points, stats, delay, balance, fault)));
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
  for (const auto& f : fault.comparison.failed) std::fprintf(stderr, "JS-1446 fault run: %s\n", f.c_str()), ++bad;
  bool balancePass = KitAgreement::allPass(balance);
  for (const auto& b : balance)
    if (!b.pass)
      std::fprintf(stderr, "JS-1443 %s %s %s->%s: %s imbalance %s exceeds %s\n", b.corner.c_str(), b.cell.c_str(),
                   b.relatedPin.c_str(), b.pin.c_str(), b.kind.c_str(), pct(b.imbalance).c_str(),
                   pctAbs(b.bound).c_str());
  if (!delay.pass)
    std::fprintf(stderr, "JS-1444 overall median |delay error| %s exceeds %s\n", pctAbs(delay.medianAbs).c_str(),
                 pctAbs(delay.limit, 0).c_str());
  if (fault.run && !fault.caught)
    std::fprintf(stderr, "JS-1445 %s: the balance check does not flag the planted fault\n", a.faultCsv.c_str());
  std::printf("kit-compare: %zu points over %zu corners; median |delay error| %s (limit %s) %s; balance %s"
              "%s -> %s\n",
              points.size(), corners.size(), pctAbs(delay.medianAbs).c_str(), pctAbs(delay.limit, 0).c_str(),
              delay.pass ? "pass" : "FAIL", balancePass ? "pass" : "FAIL",
              fault.run ? (fault.caught ? "; planted fault flagged" : "; planted fault NOT flagged") : "",
              a.out.c_str());
  if (!delay.pass || !balancePass || (fault.run && !fault.caught)) return 5;
  return bad == 0 ? 0 : 3;
}

namespace {
const CommandRegistration registration{
    {"kit-compare", "our tables against the kit's shipped tables (reports/kit-agreement.md)", kHelp, runKitCommand}};
}  // namespace

}  // namespace js
