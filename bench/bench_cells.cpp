// Benchmark: where each cell's ngspice time goes (issue 18).  Reads the
// session folders of a run cache (deck.sp, ngspice.log, results.txt, cpu.txt)
// and prints per cell: sessions, CPU seconds (cpu.txt: user + system of the
// session, robust under load) and CPU ms per table value; timing points,
// transients per point and the re-runs among them (a finer step, a longer
// window); simulated time and time steps per timing transient; and where
// the session's time went (timing, capacitance, leakage transients, the rest
// = model load and control language; shares of ngspice's elapsed `trantime`,
// applied to the CPU).  Then each cell's CPU per value against nand2_1, split
// into factors.  Runs no simulator: point it at the cache of a `make lab` run.
#include <dirent.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "util/FileUtil.h"

using namespace js;

namespace {
struct CellFigures {
  int sessions = 0, sessionsWithCpu = 0;
  long points = 0;           // timing points: pt_index rows x transient kinds
  long values = 0;           // table values: points x measures
  long timingTransients = 0, capTransients = 0, leakTransients = 0;
  long stepReruns = 0, windowReruns = 0;  // from the deck's JS_TRAN lines
  long timingRows = 0;       // accepted time points over all timing transients
  double simulated = 0.0;    // simulated seconds over all timing transients
  double cpu = 0.0, wall = 0.0;  // cpu.txt, sessions that have it
  double tranSeconds = 0.0, timingSeconds = 0.0, capSeconds = 0.0, leakSeconds = 0.0;
  double sessionSeconds = 0.0;  // elapsed of sessions with cpu.txt

  double timingCpu() const { return sessionSeconds > 0 ? cpu * timingSeconds / sessionSeconds : 0.0; }
};

std::string cellOf(const std::string& deck) {
  const std::string key = "* cell ";
  size_t at = deck.find(key);
  if (at == std::string::npos) return "";
  size_t end = deck.find(',', at);
  return deck.substr(at + key.size(), end - at - key.size());
}

double ratio(double a, double b) { return b != 0.0 ? a / b : 0.0; }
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
    std::string dir = cache + "/" + e->d_name, deck, log, results, cpuText;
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
    // then the meas lines of that transient (their names say its procedure) and,
    // for a timing transient, the deck's "JS_TRAN kind tstop tstep accept swing_ok".
    double last = 0.0;
    long pendingRows = 0;
    int state = 0;  // 1: a transient's time seen, its kind not yet
    double pendingSeconds = 0.0;
    long sessionTiming = 0;
    double sessionTimingSeconds = 0.0, sessionCap = 0.0, sessionLeak = 0.0;
    auto classify = [&](const std::string& name) {
      if (name.find("capacitance__") != std::string::npos) {
        ++f.capTransients;
        sessionCap += pendingSeconds;
      } else if (name.rfind("i__", 0) == 0) {
        ++f.leakTransients;
        sessionLeak += pendingSeconds;
      } else {
        ++sessionTiming;
        f.timingRows += pendingRows;
        sessionTimingSeconds += pendingSeconds;
      }
    };
    for (const auto& line : split(log, '\n')) {
      const std::string rowsKey = "No. of Data Rows : ", timeKey = "Transient analysis time = ";
      if (line.rfind("JS_TRAN ", 0) == 0) {
        auto w = split(line, ' ');
        if (w.size() >= 6) {
          f.simulated += std::atof(w[2].c_str());
          if (std::atof(w[5].c_str()) == 0.0) ++f.windowReruns;
          else if (std::atof(w[4].c_str()) == 0.0) ++f.stepReruns;
        }
      } else if (line.rfind(rowsKey, 0) == 0) {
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
    f.timingTransients += sessionTiming;
    // cpu.txt: "CPU WALL" of the session (NgspiceRunner); older entries lack it,
    // and their time shares are left out with their CPU.
    if (readFile(dir + "/cpu.txt", cpuText)) {
      auto w = split(trim(cpuText), ' ');
      if (w.size() >= 2) {
        ++f.sessionsWithCpu;
        f.cpu += std::atof(w[0].c_str());
        f.wall += std::atof(w[1].c_str());
        f.sessionSeconds += std::atof(w[1].c_str());
        f.timingSeconds += sessionTimingSeconds;
        f.capSeconds += sessionCap;
        f.leakSeconds += sessionLeak;
        f.tranSeconds += last;
      }
    }
  }
  closedir(d);

  std::printf("bench_cells: %s\n\n", cache.c_str());
  std::printf("| cell | sessions | CPU s | wall s (sum of sessions) | table values | CPU ms per value | timing points | "
              "transients per point | step re-runs per point | window re-runs per point | simulated ns per transient "
              "| time steps per transient |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n");
  for (const auto& [cell, f] : cells) {
    std::printf("| %s | %d%s | %.1f | %.1f | %ld | %.1f | %ld | %.2f | %.2f | %.2f | %.2f | %.0f |\n", cell.c_str(),
                f.sessions, f.sessionsWithCpu < f.sessions ? " (CPU of fewer)" : "", f.cpu, f.wall, f.values,
                ratio(1000.0 * f.cpu, f.values), f.points, ratio(f.timingTransients, f.points),
                ratio(f.stepReruns, f.points), ratio(f.windowReruns, f.points),
                ratio(1e9 * f.simulated, f.timingTransients), ratio(f.timingRows, f.timingTransients));
  }
  std::printf("\nShares of the sessions' elapsed time (ngspice trantime), and CPU per timing transient:\n\n");
  std::printf("| cell | timing transients | capacitance | leakage | outside transients (model load, control) | "
              "CPU ms per timing transient | CPU us per time step |\n|---|---|---|---|---|---|---|\n");
  for (const auto& [cell, f] : cells) {
    double s = f.sessionSeconds;
    double outside = s - f.tranSeconds;
    std::printf("| %s | %.1f %% | %.1f %% | %.1f %% | %.1f %% | %.1f | %.1f |\n", cell.c_str(),
                100.0 * ratio(f.timingSeconds, s), 100.0 * ratio(f.capSeconds, s), 100.0 * ratio(f.leakSeconds, s),
                100.0 * ratio(outside, s), ratio(1000.0 * f.timingCpu(), f.timingTransients),
                ratio(1e6 * f.timingCpu(), f.timingRows));
  }
  // CPU per value = transients per value x steps per transient x CPU per step
  // (timing transients) / timing share of the CPU.
  auto ref = cells.end();
  for (auto it = cells.begin(); it != cells.end(); ++it)
    if (it->first == "nand2_1" || it->first == "sky130_fd_sc_hd__nand2_1") ref = it;
  if (ref == cells.end() || ref->second.cpu <= 0.0) return 0;
  const CellFigures& n = ref->second;
  auto tpv = [](const CellFigures& f) { return ratio(f.timingTransients, f.values); };
  auto spt = [](const CellFigures& f) { return ratio(f.timingRows, f.timingTransients); };
  auto cps = [](const CellFigures& f) { return ratio(f.timingCpu(), f.timingRows); };
  auto share = [](const CellFigures& f) { return ratio(f.timingCpu(), f.cpu); };
  std::printf("\nAgainst nand2_1 (CPU per value = transients per value x steps per transient x CPU per step / "
              "timing share of CPU):\n\n");
  std::printf("| cell | CPU per value | transients per value | steps per transient | CPU per step | 1 / timing share |"
              "\n|---|---|---|---|---|---|\n");
  for (const auto& [cell, f] : cells) {
    if (f.cpu <= 0.0) continue;
    std::printf("| %s | %.2f x | %.2f x | %.2f x | %.2f x | %.2f x |\n", cell.c_str(),
                ratio(ratio(f.cpu, f.values), ratio(n.cpu, n.values)), ratio(tpv(f), tpv(n)), ratio(spt(f), spt(n)),
                ratio(cps(f), cps(n)), ratio(share(n), share(f)));
  }
  return 0;
}
