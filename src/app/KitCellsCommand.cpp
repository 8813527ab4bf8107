// joulescale kit-cells: median |delay error| against the kit per cell (issue
// 16: the lpflow family), from the per-point kit-errors.csv that kit-compare
// writes, as a marked section of reports/kit-agreement.md.  The gates (worst
// cell, and all cells together) are over what is written: a cell that
// reports/unmet.md leaves out at a corner is reported apart (issue 44).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "app/Command.h"
#include "app/KitSection.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/KitAgreement.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale kit-cells --errors FILE.csv --report FILE.md [--cells \"CELL ...\"] [--corners \"C ...\"]\n"
    "                            [--limit FRACTION] [--corner-dir DIR] [--left-out FILE]\n"
    "Per cell, the median |delay error| (cell_rise and cell_fall points) over every corner in\n"
    "kit-errors.csv (written by kit-compare); the worst cell's median and the median over all\n"
    "cells are gates against --limit (default 0.25): the \"cells\" section of the report,\n"
    "spliced in between its markers.  The gates are over what is written: a cell that the\n"
    "list --left-out (default: reports/unmet.md of the source tree) leaves out at a corner for\n"
    "one of these gates is reported on a line of its own and not counted (one left out for\n"
    "another gate is counted like the rest); each corner of the CSV is read from\n"
    "DIR/<corner>.corner (default corners) for the netlist its items name.\n"
    "--cells lists the cells asked for; one without any compared point is named as such.\n"
    "--corners: the corners asked for; the share of (cell with arcs, corner) pairs compared\n"
    "is a figure against 100 % (a corner whose CSV is missing has no point).\n"
    "Exit 3 when a gate misses or a cell with arcs has no point.\n";

std::string pctAbs(double f) {
  if (std::isnan(f)) return "n/a";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.1f %%", 100.0 * f);
  return buf;
}
std::string pctSigned(double f) {
  if (std::isnan(f)) return "n/a";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%+.1f %%", 100.0 * f);
  return buf;
}

std::vector<std::string> splitComma(const std::string& line) {
  std::vector<std::string> out;
  std::stringstream ss(line);
  std::string f;
  while (std::getline(ss, f, ',')) out.push_back(f);
  return out;
}

struct CellErrors {
  std::set<std::string> corners;
  std::vector<double> delayAbs, delaySigned;
};

bool withoutArcs(const std::string& cell) {
  return cell.find("decap") != std::string::npos || cell.find("bleeder") != std::string::npos;
}

int run(int argc, char** argv) {
  std::string errors, reportPath, cornerDir = "corners", leftOutPath = LeftOutList::defaultPath();
  std::vector<std::string> cells;
  size_t cornersAsked = 0;
  double limit = KitAgreement::kDelayMedianLimit;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--errors")) errors = cl.value();
    else if (cl.is("--report")) reportPath = cl.value();
    else if (cl.is("--cells")) {
      std::stringstream ss(cl.value());
      for (std::string c; ss >> c;) cells.push_back(fullCellName(c));
    } else if (cl.is("--corners")) {
      std::stringstream ss(cl.value());
      for (std::string c; ss >> c;) ++cornersAsked;
    } else if (cl.is("--limit")) {
      std::string v = cl.value();
      char* end = nullptr;
      limit = std::strtod(v.c_str(), &end);
      if (v.empty() || *end || !(limit > 0 && limit < 1)) cl.fail(73, "--limit takes a fraction between 0 and 1");
    } else if (cl.is("--corner-dir")) {
      cornerDir = cl.value();
    } else if (cl.is("--left-out")) {
      leftOutPath = cl.value();
    } else if (cl.is("-h") || cl.is("--help")) {
      std::fputs(kHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (errors.empty() || reportPath.empty()) cl.fail(74, "--errors and --report are required");
  // First: a list that cannot be read never means "nothing is left out".
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);

  std::string text;
  if (!readFile(errors, text)) throw FlowError(3305, errors, "cannot read");
  std::stringstream in(text);
  std::string line;
  std::getline(in, line);
  std::vector<std::string> head = splitComma(line);
  auto col = [&](const std::string& name) {
    for (size_t i = 0; i < head.size(); ++i)
      if (head[i] == name) return i;
    throw FlowError(3306, errors, "no column " + name + " (not a kit-errors.csv)");
  };
  const size_t cCorner = col("corner"), cCell = col("cell"), cTable = col("table"), cError = col("error");
  std::map<std::string, CellErrors> byCell;
  std::vector<KitErrorPoint> points;   // the delay points, for the gates
  std::map<std::string, Corner> corners;
  int lineNo = 1;
  while (std::getline(in, line)) {
    ++lineNo;
    if (line.empty()) continue;
    std::vector<std::string> f = splitComma(line);
    if (f.size() != head.size())
      throw FlowError(3307, errors + ":" + std::to_string(lineNo), "row has " + std::to_string(f.size()) +
                                                                       " fields, the header " + std::to_string(head.size()));
    if (!KitAgreement::isDelayTable(f[cTable])) continue;
    char* end = nullptr;
    double e = std::strtod(f[cError].c_str(), &end);
    if (f[cError].empty() || *end)
      throw FlowError(3308, errors + ":" + std::to_string(lineNo), "error '" + f[cError] + "' is not a number");
    CellErrors& c = byCell[f[cCell]];
    c.corners.insert(f[cCorner]);
    c.delayAbs.push_back(std::fabs(e));
    c.delaySigned.push_back(e);
    KitErrorPoint p;
    p.corner = f[cCorner];
    p.cell = f[cCell];
    p.table = f[cTable];
    p.error = e;
    points.push_back(p);
    if (!corners.count(p.corner)) corners[p.corner] = CornerReader::read(cornerDir + "/" + p.corner + ".corner");
  }
  // Only what missed this report's gates is taken out of them (LeftOutList::forGates).
  const KitWritten split = KitAgreement::splitLeftOut(
      points, corners, leftOut.forGates({"kit-cells-median-delay-error", "kit-worst-cell-median-delay-error"}));
  const std::vector<KitGate> gates = {
      KitAgreement::overallGate("kit-cells-median-delay-error", split.written, limit),
      KitAgreement::worstGroupGate("kit-worst-cell-median-delay-error", split.written, limit, true)};
  // The corners each cell is left out at, in the order of their first point.
  std::map<std::string, std::vector<std::string>> leftOutAt;
  for (const auto& lo : split.leftOut) {
    std::set<std::string> seen;
    for (const auto& p : lo.points)
      if (seen.insert(p.cell + " " + p.corner).second) leftOutAt[p.cell].push_back(p.corner);
  }
  for (const auto& kv : byCell)
    if (std::find(cells.begin(), cells.end(), kv.first) == cells.end()) cells.push_back(kv.first);

  std::ostringstream md;
  md << KitSection::beginMarker("cells") << "\n## Per cell\n\n"
     << "Generated by `joulescale kit-cells` from `" << errors
     << "`; regenerate with `make kit-agreement-family CELLS=lpflow JOBS=3`.\n"
        "Median |delay error| over every `cell_rise` and `cell_fall` point of the cell at the corners\n"
        "compared; the limit is the overall one (plain netlists, " << pctAbs(limit) << "). Cells without outputs\n"
        "(decaps, bleeder) have no timing arcs here or in the kit. The gates are over what is written: a\n"
        "cell that reports/unmet.md leaves out at a corner for one of these gates is compared, named on a\n"
        "line of its own below and not counted; one left out for another gate is counted like the rest.\n\n"
        "| cell | corners | delay points | median abs delay err | signed median delay err | within " << pctAbs(limit) << " |\n"
        "|---|---:|---:|---:|---:|---|\n";
  size_t empty = 0;
  for (const auto& cell : cells) {
    auto it = byCell.find(cell);
    if (it == byCell.end()) {
      md << "| " << shortCellName(cell) << " | 0 | 0 | - | - | no timing point compared |\n";
      if (!withoutArcs(cell)) ++empty;
      continue;
    }
    // The columns are what was compared; the last one judges what is written.
    std::vector<double> writtenAbs;
    for (const auto& p : split.written)
      if (p.cell == cell) writtenAbs.push_back(std::fabs(p.error));
    std::string judged;
    if (!writtenAbs.empty()) judged = KitAgreement::median(writtenAbs) <= limit ? "yes" : "**no**";
    auto out = leftOutAt.find(cell);
    if (out != leftOutAt.end()) {
      std::string at;
      for (const auto& c : out->second) at += (at.empty() ? "" : ", ") + c;
      judged = (judged.empty() ? "" : pctAbs(KitAgreement::median(writtenAbs)) + " written: " + judged + "; ") +
               "left out at " + at;
    }
    md << "| " << shortCellName(cell) << " | " << it->second.corners.size() << " | " << it->second.delayAbs.size()
       << " | " << pctAbs(KitAgreement::median(it->second.delayAbs)) << " | "
       << pctSigned(KitAgreement::median(it->second.delaySigned)) << " | " << judged << " |\n";
  }
  const double overall = KitAgreement::medianAbsDelay(split.written);
  md << "\n- Cells with compared points: " << byCell.size() << "; median |delay error| over the written points: "
     << pctAbs(overall) << ".\n";
  if (!byCell.empty()) {
    for (const auto& g : gates) md << g.markdown();
    md << KitAgreement::leftOutLines(split.leftOut, gates);
  }
  if (cornersAsked) {
    size_t withArcs = 0, pairs = 0;
    for (const auto& cell : cells) {
      if (withoutArcs(cell)) continue;
      ++withArcs;
      auto it = byCell.find(cell);
      if (it != byCell.end()) pairs += it->second.corners.size();
    }
    size_t asked = withArcs * cornersAsked;
    md << "- (cell, corner) pairs compared: " << pairs << " of " << asked << " (" << withArcs << " cells with arcs x "
       << cornersAsked << " corners).\n";
    if (asked) md << ReportFigure{"kit-cell-corner-coverage", 100.0 * pairs / asked, "%", ">=", 100}.line();
  }
  md << KitSection::endMarker("cells") << "\n";
  std::string old;
  if (!readFile(reportPath, old))
    old = "# Agreement with the kit's shipped tables, per cell\n\n"
          "Every value compared is ours (ngspice on the kit's plain netlists at the kit's PVT and index\n"
          "points); the kit's Liberty is only the reference. Error = (ours - kit) / kit per point.\n";
  writeFileAtomic(reportPath, KitSection::splice(old, "cells", md.str()));
  std::printf("kit-cells: %zu cells compared, %zu left-out items; worst written cell %s, written overall %s -> %s\n",
              byCell.size(), split.leftOut.size(), gates[1].from.empty() ? "n/a" : gates[1].from.c_str(),
              pctAbs(overall).c_str(), reportPath.c_str());
  for (const auto& cell : cells)
    if (!byCell.count(cell) && !withoutArcs(cell))
      std::fprintf(stderr, "JS-3309 %s: no delay point compared with the kit (missing CSVs?)\n", cell.c_str());
  bool met = true;
  for (const auto& g : gates)
    for (const auto& m : g.misses) std::fprintf(stderr, "JS-3647 %s missed: %s\n", g.figure.id.c_str(), m.c_str()), met = false;
  return met && !empty ? 0 : 3;
}

const CommandRegistration registration{
    {"kit-cells", "median |delay error| against the kit per cell (reports/kit-agreement.md, section cells)", kHelp, run}};

}  // namespace

}  // namespace js
