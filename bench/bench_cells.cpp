// Benchmark: where each cell's ngspice time goes (issue 18).  Reads the
// session folders of a run cache (deck.sp, ngspice.log, results.txt) and
// prints per cell: sessions, timing points, transients (timing, re-runs,
// capacitance, leakage), time points per timing transient and ngspice's own
// transient time (rusage trantime: elapsed, so it grows with the machine's
// load), per table value.  Runs no simulator:
// point it at the cache of a `make lab` run.
#include <dirent.h>

#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "util/FileUtil.h"

using namespace js;

namespace {
struct CellFigures {
  int sessions = 0;
  long points = 0;           // timing points: pt_index rows x transient kinds
  long values = 0;           // table values: points x measures
  long timingTransients = 0, capTransients = 0, leakTransients = 0;
  long timingRows = 0;       // accepted time points over all timing transients
  double tranSeconds = 0.0, timingSeconds = 0.0;
};

std::string cellOf(const std::string& deck) {
  const std::string key = "* cell ";
  size_t at = deck.find(key);
  if (at == std::string::npos) return "";
  size_t end = deck.find(',', at);
  return deck.substr(at + key.size(), end - at - key.size());
}
}  // namespace

int main(int argc, char** argv) {
  std::string cache = "cache";
  for (int i = 1; i + 1 < argc; i += 2)
    if (std::string(argv[i]) == "--cache") cache = argv[i + 1];
  std::map<std::string, CellFigures> cells;
  DIR* d = opendir(cache.c_str());
  if (!d) {
    std::fprintf(stderr, "bench_cells: cannot read %s\n", cache.c_str());
    return 1;
  }
  while (dirent* e = readdir(d)) {
    std::string dir = cache + "/" + e->d_name, deck, log, results;
    if (!readFile(dir + "/results.txt", results) || !readFile(dir + "/deck.sp", deck) ||
        !readFile(dir + "/ngspice.log", log))
      continue;
    std::string cell = cellOf(deck);
    if (cell.empty()) continue;
    CellFigures& f = cells[cell];
    ++f.sessions;
    // results.txt: header, then one row per point; columns pt_index, status__KIND..., measures.
    auto lines = split(results, '\n');
    long rows = 0;
    for (size_t i = 1; i < lines.size(); ++i)
      if (!lines[i].empty()) ++rows;
    int kinds = 0, measures = 0;
    for (const auto& col : split(lines.empty() ? "" : lines[0], ' ')) {
      if (col.empty() || col == "pt_index") continue;
      if (col.rfind("status__", 0) == 0) ++kinds;
      else ++measures;
    }
    f.points += rows * kinds;
    f.values += rows * measures;
    // ngspice.log: "No. of Data Rows : N", "Transient analysis time = T" (cumulative),
    // then the meas lines of that transient (their names say its procedure).
    double last = 0.0;
    long pendingRows = 0;
    int state = 0;  // 1: a transient's time seen, its kind not yet
    double pendingSeconds = 0.0;
    auto classify = [&](const std::string& name) {
      if (name.find("capacitance__") != std::string::npos) ++f.capTransients;
      else if (name.rfind("i__", 0) == 0) ++f.leakTransients;
      else {
        ++f.timingTransients;
        f.timingRows += pendingRows;
        f.timingSeconds += pendingSeconds;
      }
    };
    for (const auto& line : split(log, '\n')) {
      const std::string rowsKey = "No. of Data Rows : ", timeKey = "Transient analysis time = ";
      if (line.rfind(rowsKey, 0) == 0) {
        pendingRows = std::atol(line.c_str() + rowsKey.size());
      } else if (line.rfind(timeKey, 0) == 0) {
        double t = std::atof(line.c_str() + timeKey.size());
        pendingSeconds = t - last;
        last = t;
        state = 1;
      } else if (state == 1) {
        size_t eq = line.find('=');
        if (eq == std::string::npos) continue;
        std::string name = line.substr(0, line.find_first_of(" =", 0));
        if (name.find("__") == std::string::npos) continue;
        classify(name);
        state = 0;
      }
    }
    f.tranSeconds += last;
  }
  closedir(d);

  std::printf("bench_cells: %s\n", cache.c_str());
  std::printf("| cell | sessions | timing points | transients per point | re-runs per point | time points per "
              "timing transient | transient s (trantime, elapsed) | transient ms per table value |\n|---|---|---|---|---|---|---|---|\n");
  for (const auto& [cell, f] : cells) {
    double perPoint = f.points ? double(f.timingTransients) / f.points : 0.0;
    std::printf("| %s | %d | %ld | %.2f | %.2f | %.0f | %.1f | %.1f |\n", cell.c_str(), f.sessions, f.points,
                perPoint, perPoint - 1.0, f.timingTransients ? double(f.timingRows) / f.timingTransients : 0.0,
                f.tranSeconds, f.values ? 1000.0 * f.tranSeconds / f.values : 0.0);
  }
  return 0;
}
