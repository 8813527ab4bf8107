// Benchmark: the in-session timing loop against one ngspice process per point.
// Sample: lpflow_clkinvkapwr_2, the kit's 7x7 grid, lab-nominal.  Prints
// ratios measured in this one run; reports/performance.md records them.
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "flow/Characteriser.h"
#include "deck/DeckWriter.h"
#include "sim/NgspiceRunner.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

using namespace js;

namespace {
struct LogFigures {
  int transients = 0;
  double tranSeconds = 0.0;   // ngspice's own cumulative transient analysis time
};
LogFigures readLog(const std::string& dir) {
  std::string log;
  readFile(dir + "/ngspice.log", log);
  LogFigures f;
  for (const auto& line : split(log, '\n')) {
    const std::string key = "Transient analysis time = ";
    size_t at = line.find(key);
    if (at == std::string::npos) continue;
    ++f.transients;
    f.tranSeconds = std::atof(line.c_str() + at + key.size());  // cumulative: keep the last
  }
  return f;
}
}  // namespace

int main(int argc, char** argv) {
  std::string workDir = "cache/bench";
  int samples = 7;
  for (int i = 1; i + 1 < argc; i += 2) {
    std::string a = argv[i];
    if (a == "--cache") workDir = argv[i + 1];
    else if (a == "--samples") samples = std::atoi(argv[i + 1]);
  }
  try {
    const std::string cellName = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
    FlowPaths paths = FlowPaths::fromEnvironment(workDir + "/function-cache");
    Characteriser flow(paths);
    CellModel cell = flow.cellModel(cellName);
    Corner corner = CornerReader::read(std::string(JS_SOURCE_DIR) + "/corners/lab-nominal.corner");
    KitLibrary kit = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
    Thresholds th = kit.thresholds();
    CharGrid grid = kit.cellGrid(cell);

    // 1. One session over the whole grid (never served from a cache).
    Deck deck = DeckWriter::write(cell, corner, grid, th, paths.modelLib());
    RunOutcome loop = NgspiceRunner::run(deck.text, workDir + "/loop", "bench loop");
    LogFigures lf = readLog(loop.workDir);
    size_t points = grid.slews.size() * grid.loads.size();

    // 2. What a session costs before any analysis: model library and cell.
    std::string loadDeck = TemplateText::load("load_only.sp")
                               .fill({{"MODEL_LIB", paths.modelLib()}, {"PROCESS", corner.process},
                                      {"SUBCKT", cell.netlist.text}});
    double load = NgspiceRunner::run(loadDeck, workDir + "/load", "bench load").seconds;

    // 3. The same deck with a 1x1 grid, one process per point, on a diagonal sample.
    double perPointTotal = 0.0;
    int run = 0;
    for (int k = 0; k < samples; ++k) {
      size_t i = size_t(k) % grid.slews.size(), j = size_t(k) % grid.loads.size();
      CharGrid one{{grid.slews[i]}, {grid.loads[j]}};
      Deck single = DeckWriter::write(cell, corner, one, th, paths.modelLib());
      RunOutcome r = NgspiceRunner::run(single.text, workDir + "/point" + std::to_string(k), "bench point");
      perPointTotal += r.seconds;
      ++run;
    }
    double perPoint = perPointTotal / run;
    double baseline = perPoint * double(points);

    std::printf("bench_timing_loop: %s, %zux%zu grid at %s\n", cellName.c_str(), grid.slews.size(),
                grid.loads.size(), corner.name.c_str());
    std::printf("  loop session wall time          %.2f s\n", loop.seconds);
    std::printf("  transient analyses              %d (%.2f s inside them)\n", lf.transients, lf.tranSeconds);
    std::printf("  transients per second (1 proc)  %.1f\n", lf.transients / loop.seconds);
    std::printf("  share of wall time outside tran %.1f %%\n", 100.0 * (loop.seconds - lf.tranSeconds) / loop.seconds);
    std::printf("    of which model load (once)    %.1f %%\n", 100.0 * load / loop.seconds);
    std::printf("    of which loop control         %.1f %%\n",
                100.0 * (loop.seconds - load - lf.tranSeconds) / loop.seconds);
    std::printf("  one process per point           %.2f s per point (mean of %d), %.1f s for %zu points\n",
                perPoint, run, baseline, points);
    std::printf("  ratio per-point / loop          %.1fx\n", baseline / loop.seconds);
    return 0;
  } catch (const FlowError& e) {
    std::fprintf(stderr, "%s\n", e.line().c_str());
    return 1;
  }
}
