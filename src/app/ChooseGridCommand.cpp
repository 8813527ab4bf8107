// joulescale choose-grid: index points per cell chosen from measured
// interpolation error (issue 11), written to the corner's axes file.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <mutex>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "corner/IndexAxes.h"
#include "util/ParallelJobs.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "table/CellTables.h"
#include "table/GridChoice.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale choose-grid --corner FILE --cells a,b,... --out FILE.axes [--span-cells a,b,...]\n"
    "                              [--target F] [--parts N] [--jobs N] [--cache DIR] [--respan]\n"
    "                              [--all-candidates]\n"
    "\n"
    "Per cell: measures the cell on a dense grid and keeps few of its points (at most 13 per\n"
    "axis; the kit's points at a kit corner, the axis ends always; never two neighbouring\n"
    "dense points, so every interval holds a held-back point), adding one point at a\n"
    "time, until OpenSTA's bilinear interpolation between them stays within --target\n"
    "(default 0.02, a fraction of the value) at every held-back dense point: delays above\n"
    "10 ps, transitions everywhere.  Per arc it records the accuracy gate at every\n"
    "held-back point, max(5 %, 2 ps) (grid-report judges it).  Dense grid: at a kit corner the kit's 7 points with\n"
    "three between each pair (25); at a corner far from every kit point (supply outside\n"
    "1.28..1.95 V or a scaled grid) 25 geometric slews over the span the --span-cells\n"
    "(default: the 7 lab cells) produce at the corner -- 0.9 x the fastest to the slowest\n"
    "output transition, both edges, measured by a probe run at the smallest and largest\n"
    "load -- and the kit's loads with three between each pair.\n"
    "FILE.axes keeps its other cells and span (--respan measures the span again); the\n"
    "corner file names it with `axes = FILE`.\n"
    "  --all-candidates  keep the 13-point grid (kit points and one between each pair near\n"
    "              the kit) as it is: its held-back error is measured and recorded\n"
    "  --no-dense  measure nothing: record the 13-point starting grid (far from the kit: over the\n"
    "              span) as the cell's axes, its held-back error unmeasured (dense 0 0)\n"
    "  --dense-dir DIR  also write each cell's dense measurement CSV there\n"
    "  --parts N   split each dense session by slew rows into N sessions (default 1)\n"
    "  --jobs N    ngspice sessions at a time (default 2)\n";

struct Args {
  std::string corner, out, cache = "cache", denseDir;
  std::vector<std::string> cells, spanCells;
  double target = 0.02;
  int parts = 1;
  unsigned jobs = 2;
  bool respan = false, allCandidates = false, noDense = false;
};

std::vector<std::string> cellList(const std::string& v) {
  std::vector<std::string> out;
  for (const auto& c : split(v, ','))
    if (!trim(c).empty()) out.push_back(fullCellName(trim(c)));
  return out;
}

// 1..64, or 0 when the text is not such a number.
int count(const std::string& v) {
  char* end = nullptr;
  long n = std::strtol(v.c_str(), &end, 10);
  return v.empty() || *end || n < 1 || n > 64 ? 0 : int(n);
}

Args parseArgs(int argc, char** argv) {
  Args a;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corner")) a.corner = cl.value();
    else if (cl.is("--cells")) a.cells = cellList(cl.value());
    else if (cl.is("--span-cells")) a.spanCells = cellList(cl.value());
    else if (cl.is("--out")) a.out = cl.value();
    else if (cl.is("--cache")) a.cache = cl.value();
    else if (cl.is("--respan")) a.respan = true;
    else if (cl.is("--dense-dir")) a.denseDir = cl.value();
    else if (cl.is("--all-candidates")) a.allCandidates = true;
    else if (cl.is("--no-dense")) a.noDense = true;
    else if (cl.is("--parts")) {
      std::string v = cl.value();
      if (!(a.parts = count(v))) cl.fail(45, "--parts needs a whole number 1..64, got '" + v + "'");
    } else if (cl.is("--jobs")) {
      std::string v = cl.value();
      if (!(a.jobs = unsigned(count(v)))) cl.fail(46, "--jobs needs a whole number 1..64, got '" + v + "'");
    }
    else if (cl.is("--target")) {
      std::string v = cl.value();
      char* end = nullptr;
      a.target = std::strtod(v.c_str(), &end);
      if (v.empty() || *end || !(a.target > 0 && a.target < 0.05))
        cl.fail(47, "--target is a fraction below the 5 % bar (0 < F < 0.05), got '" + v + "'");
    } else cl.unknown();
  }
  if (a.corner.empty() || a.out.empty() || a.cells.empty()) cl.fail(48, "--corner, --cells and --out are required");
  if (a.spanCells.empty())
    a.spanCells = labCellNames();
  return a;
}

std::vector<size_t> indicesOf(const std::vector<double>& dense, const std::vector<double>& values,
                              const std::string& where) {
  std::vector<size_t> out;
  for (double v : values) {
    auto it = std::find_if(dense.begin(), dense.end(), [&](double d) { return std::fabs(d - v) <= 1e-9 * v; });
    if (it == dense.end()) throw FlowError(3012, where, "point " + formatDouble(v) + " is not on the dense axis");
    out.push_back(size_t(it - dense.begin()));
  }
  return out;
}

double seconds(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

// Runs every (cell, part) session on its grid, jobs at a time; rows per cell.
std::vector<std::vector<Measurement>> runSessions(const FlowPaths& paths, const std::vector<std::string>& cells,
                                                  const Corner& corner, const std::vector<CharGrid>& grids,
                                                  int parts, unsigned jobs) {
  std::vector<std::vector<std::vector<Measurement>>> rows(cells.size(), std::vector<std::vector<Measurement>>(parts));
  std::vector<std::function<void()>> work;
  std::mutex say;
  for (size_t c = 0; c < cells.size(); ++c)
    for (int p = 0; p < parts; ++p) {
      SlewPart part{p, std::min<int>(parts, int(grids[c].slews.size()))};
      if (p >= part.count) continue;
      work.push_back([&, c, p, part]() {
        Characteriser flow(paths);
        CharacterisationResult r = flow.characteriseOn(cells[c], corner, grids[c], {}, part);
        std::lock_guard<std::mutex> lock(say);
        std::printf("  %s %s: %zu rows, %s, ngspice %.1f s\n", cells[c].c_str(),
                    part.whole() ? "" : part.tag().c_str(), r.rows.size(),
                    r.timingCacheHit ? "from cache" : "simulated", r.ngspiceSeconds);
        std::fflush(stdout);
        rows[c][p] = r.rows;
      });
    }
  runParallel(work, jobs);
  std::vector<std::vector<Measurement>> out;
  for (auto& partsRows : rows) {
    std::vector<std::vector<Measurement>> nonEmpty;
    for (auto& r : partsRows)
      if (!r.empty()) nonEmpty.push_back(r);
    out.push_back(nonEmpty.size() == 1 ? nonEmpty.front() : SlewPart::join(nonEmpty));
  }
  return out;
}

void requireOk(const std::vector<Measurement>& rows, const std::string& what) {
  for (const auto& r : rows)
    if (r.status != "ok")
      throw FlowError(3013, what,
                      r.cell + " " + r.relatedPin + "->" + r.pin + " " + r.table + " at slew " +
                          formatDouble(r.inputNetTransition) + " s load " + formatDouble(r.totalOutputNetCapacitance) +
                          " F: " + r.status + "; nothing is chosen from a failed point");
}

// Fastest..slowest output transition of the span cells, both edges, from a
// probe at the smallest and largest load with the span's ends as input
// slews; repeated with the measured ends until they move less than 10 %.
void measureSpan(const FlowPaths& paths, const Args& a, const Corner& corner, IndexAxes& axes) {
  Characteriser flow(paths);
  std::vector<CharGrid> kit;
  for (const auto& c : a.spanCells) {
    KitLibrary k = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
    kit.push_back(corner.scaleGrid(k.cellGrid(flow.cellModel(c))));
  }
  auto [lo, hi] = GridChoice::kitSlewSpan(kit);
  std::string history;
  for (int it = 1; it <= 4; ++it) {
    std::vector<CharGrid> probe;
    for (const auto& g : kit) probe.push_back(CharGrid{{lo, hi}, {g.loads.front(), g.loads.back()}});
    std::printf("span probe %d: input slews %g .. %g s\n", it, lo, hi);
    auto rows = runSessions(paths, a.spanCells, corner, probe, 1, a.jobs);
    for (const auto& cellRows : rows) requireOk(cellRows, corner.name + " span probe");
    const auto [tmin, tmax] = GridChoice::transitionSpan(rows);
    history += (history.empty() ? "" : "; ") + std::string("inputs ") + formatDouble(lo, 3) + ".." +
               formatDouble(hi, 3) + " s -> outputs " + formatDouble(tmin, 3) + ".." + formatDouble(tmax, 3) + " s";
    bool settled = std::fabs(tmin - lo) <= 0.1 * lo && std::fabs(tmax - hi) <= 0.1 * hi;
    lo = tmin;
    hi = tmax;
    if (settled) break;
  }
  // 4 significant digits, as every axis; the start 10 % below the fastest
  // edge measured (the probe's own input there was up to 10 % off it).
  auto digits4 = [](double v, bool up) {
    double scale = std::pow(10.0, std::floor(std::log10(v)) - 3);
    return (up ? std::ceil(v / scale) : std::floor(v / scale)) * scale;
  };
  axes.spanSlewMin = digits4(0.9 * lo, false);
  axes.spanSlewMax = digits4(hi, true);
  axes.spanText = "= 0.9 x fastest .. slowest output transition (both edges) of " +
                  std::to_string(a.spanCells.size()) +
                  " lab cells at the smallest and largest load of their kit grids; probe: " + history;
}

}  // namespace

int runChooseGrid(int argc, char** argv) {
  Args a = parseArgs(argc, argv);
  Corner corner = CornerReader::read(a.corner);
  if (corner.points().size() != 1)
    throw FlowError(3011, a.corner, "choose-grid takes a corner of one (VDD, T) point");
  FlowPaths paths = FlowPaths::fromEnvironment(a.cache);
  IndexAxes axes;
  if (fileExists(a.out)) axes = IndexAxes::read(a.out);
  axes.path = a.out;
  const bool far = IndexAxes::farFromKit(corner);
  auto t0 = std::chrono::steady_clock::now();
  if (far && (a.respan || axes.spanSlewMax <= 0)) measureSpan(paths, a, corner, axes);
  double spanSeconds = seconds(t0);

  Characteriser flow(paths);
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
  std::vector<CharGrid> kitGrids, cand, dense;
  std::vector<CellModel> models;
  for (const auto& c : a.cells) {
    models.push_back(flow.cellModel(c));
    kitGrids.push_back(kit.cellGrid(models.back()));
    cand.push_back(IndexAxes::candidates(corner, kitGrids.back(), axes.spanSlewMin, axes.spanSlewMax));
    dense.push_back(IndexAxes::dense(cand.back()));
  }
  if (a.noDense) {
    for (size_t c = 0; c < a.cells.size(); ++c) {
      CellAxes& out = axes.cells[a.cells[c]];
      out = CellAxes{};
      out.slews = cand[c].slews;
      out.loads = cand[c].loads;
      out.target = a.target;
      out.worstDelayAt = out.worstTransitionAt = "not measured (no dense grid)";
      std::printf("[%s] %s: the %zux%zu starting grid, held-back error not measured\n", corner.name.c_str(),
                  a.cells[c].c_str(), out.slews.size(), out.loads.size());
    }
    writeFileAtomic(a.out, axes.toText());
    return 0;
  }
  auto t1 = std::chrono::steady_clock::now();
  auto rows = runSessions(paths, a.cells, corner, dense, a.parts, a.jobs);
  double denseSeconds = seconds(t1);
  auto t2 = std::chrono::steady_clock::now();
  GridChoice::Options opt;
  opt.target = a.target;
  opt.maxPoints = IndexAxes::kMaxPoints;
  for (size_t c = 0; c < a.cells.size(); ++c) {
    if (!a.denseDir.empty()) {
      makeDirs(a.denseDir);
      writeFileAtomic(a.denseDir + "/" + a.cells[c] + ".dense.csv", MeasurementSet::toCsv(rows[c]));
    }
    requireOk(rows[c], corner.name + " dense grid");
    CellTables t = TableAssembler::assemble(rows[c], models[c], corner.vdds.at(0), corner.temps.at(0), corner.process,
                                            a.cells[c] + " dense grid");
    // Any dense point may be chosen (the kinks of a table need not lie on
    // the 13-point starting grid); the ones left out are the held-back points.
    std::vector<size_t> sc, lc;
    for (size_t i = 0; i < t.slews.size(); ++i) sc.push_back(i);
    for (size_t j = 0; j < t.loads.size(); ++j) lc.push_back(j);
    std::vector<size_t> fs, fl;
    if (a.allCandidates) {
      fs = indicesOf(t.slews, cand[c].slews, a.cells[c]);
      fl = indicesOf(t.loads, cand[c].loads, a.cells[c]);
    } else if (far) {
      fs = {sc.front(), sc.back()};
      fl = {lc.front(), lc.back()};
    } else {
      fs = indicesOf(t.slews, kitGrids[c].slews, a.cells[c]);
      fl = indicesOf(t.loads, kitGrids[c].loads, a.cells[c]);
    }
    GridChoiceResult r = GridChoice::choose(t, sc, lc, fs, fl, opt);
    CellAxes& out = axes.cells[a.cells[c]];
    out = CellAxes{};
    out.slews = r.slews;
    out.loads = r.loads;
    out.denseSlews = t.slews.size();
    out.denseLoads = t.loads.size();
    out.candidateSlews = sc.size();
    out.candidateLoads = lc.size();
    out.worstDelayError = r.worstDelayError;
    out.worstTransitionError = r.worstTransitionError;
    out.worstDelayAt = r.worstDelayAt;
    out.worstTransitionAt = r.worstTransitionAt;
    out.target = a.target;
    out.heldBack = r.arcs;
    out.unjudgedSlewIntervals = r.unjudgedSlewIntervals;
    out.unjudgedLoadIntervals = r.unjudgedLoadIntervals;
    std::printf("[%s] %s: %zux%zu of %zux%zu candidates (dense %zux%zu); held-back worst delay %+.2f %%, "
                "transition %+.2f %%%s\n",
                corner.name.c_str(), a.cells[c].c_str(), r.slews.size(), r.loads.size(), sc.size(), lc.size(),
                t.slews.size(), t.loads.size(), 100 * r.worstDelayError, 100 * r.worstTransitionError,
                r.metTarget ? "" : "  above the design target with 13 points per axis");
    for (const auto& arc : r.arcs)
      if (!arc.within(opt.bound))
        std::printf("[%s] %s %s: held back past max(5 %%, 2 ps) (the gate; grid-report names it)\n",
                    corner.name.c_str(), a.cells[c].c_str(), arc.label().c_str());
  }
  double chooseSeconds = seconds(t2);
  writeFileAtomic(a.out, axes.toText());
  std::printf("[%s] span probe %.1f s, dense sessions %.1f s, choice %.3f s (wall) -> %s\n", corner.name.c_str(),
              spanSeconds, denseSeconds, chooseSeconds, a.out.c_str());
  return 0;
}

namespace {
const CommandRegistration registration{
    {"choose-grid", "index points per cell chosen from measured interpolation error", kHelp, runChooseGrid}};
}  // namespace

}  // namespace js
