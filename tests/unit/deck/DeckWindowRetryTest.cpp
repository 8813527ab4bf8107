// A window that grows on retry takes a step that follows it
// (decks/timing_transient.sp, the retry branch).  The deck once kept the step
// refined for a lighter load's edge through every retry: the steps per
// transient grew 4x a retry (a latch point at 0.25 V, 0 C ran 3.5e7 steps of
// 2.1 ms).  Here a light load sets that step, a 40 000x heavier one retries.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <vector>

#include "TestSupport.h"
#include "measure/Measurement.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
// "JS_TRAN kind tstop tstep accept swing_ok", one line per transient run.
struct TranLine {
  double tstop = 0, tstep = 0;
  bool accepted = false, settled = false;
  double steps() const { return tstop / tstep; }
};

// The transients the sessions cached in `cache` ran, per kind, in order.
std::map<std::string, std::vector<TranLine>> transientsIn(const std::string& cache) {
  std::string logs;
  EXPECT_EQ(test::runShell("cat '" + cache + "'/*/ngspice.log", logs), 0);
  std::map<std::string, std::vector<TranLine>> byKind;
  for (const auto& line : split(logs, '\n')) {
    if (line.rfind("JS_TRAN ", 0) != 0) continue;
    auto w = splitWhitespace(line);
    EXPECT_EQ(w.size(), 6u) << line;
    if (w.size() != 6) continue;
    byKind[w[1]].push_back({std::atof(w[2].c_str()), std::atof(w[3].c_str()), w[4] == "1", w[5] == "1"});
  }
  return byKind;
}
}  // namespace

TEST(DeckWindowRetry, StepFollowsTheGrownWindow) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/deck-window-retry";
  const std::string cache = dir + "/cache";   // its own: every log below is this cell's
  makeDirs(cache);
  ASSERT_EQ(test::callCommand({"characterise", "--cell", "lpflow_clkinvkapwr_2", "--corner",
                               test::casesDir() + "/deck/window-retry.corner", "--out", dir, "--cache", cache, "-q"}),
            0);

  std::map<std::string, std::vector<TranLine>> byKind = transientsIn(cache);
  ASSERT_EQ(byKind.size(), 2u);   // A -> Y fall and rise
  int retries = 0;
  for (const auto& [kind, runs] : byKind) {
    for (size_t i = 0; i + 1 < runs.size(); ++i) {
      if (runs[i].settled) continue;
      ++retries;
      // The next run's window is 4x longer; its steps per transient stay
      // within the window's own count (the bug multiplied them by 4).
      double stepsBefore = runs[i].steps(), stepsAfter = runs[i + 1].steps();
      EXPECT_GT(runs[i + 1].tstop, 3.0 * runs[i].tstop) << kind << " run " << i;
      EXPECT_LT(stepsAfter, 1.5 * stepsBefore) << kind << " run " << i << ": " << stepsBefore << " -> " << stepsAfter;
    }
    EXPECT_TRUE(runs.back().accepted && runs.back().settled) << kind;
  }
  // The heavy load does retry: 20 pF takes ~100x the light load's window.
  EXPECT_GE(retries, 4);
}

namespace {
// Runs the step-budget corner with `extra` appended; its timing rows' statuses
// and the JS_TRAN lines' largest step count.
void runBudget(const std::string& tag, const std::string& extra, std::map<std::string, int>& statuses,
               double& maxSteps) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/deck-step-budget/" + tag;
  makeDirs(dir + "/cache");
  std::string corner;
  ASSERT_TRUE(readFile(test::casesDir() + "/deck/step-budget.corner", corner));
  corner += extra;
  writeFileAtomic(dir + "/step-budget.corner", corner);
  std::string axes;
  ASSERT_TRUE(readFile(test::casesDir() + "/deck/step-budget.axes", axes));
  writeFileAtomic(dir + "/step-budget.axes", axes);
  int rc = test::callCommand({"characterise", "--cell", "lpflow_clkinvkapwr_2", "--corner", dir + "/step-budget.corner",
                              "--out", dir, "--cache", dir + "/cache", "-q"});
  ASSERT_TRUE(rc == 0 || rc == 3) << rc;   // 3: rows that are not ok, listed
  std::string csv;
  ASSERT_TRUE(readFile(dir + "/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.csv", csv));
  for (const auto& r : MeasurementSet::fromCsv(csv, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"))
    if (r.table == "cell_rise" || r.table == "cell_fall") ++statuses[r.status];
  maxSteps = 0;
  for (const auto& [kind, runs] : transientsIn(dir + "/cache"))
    for (const auto& run : runs) maxSteps = std::max(maxSteps, run.steps());
}
}  // namespace

TEST(DeckWindowRetry, ATransientPastItsStepBudgetIsReportedNotRun) {
  // The corner's own budget (1e6) lets every transient run; a budget just
  // above the largest count taken changes nothing, one just below it leaves
  // that point step_budget: never a value.
  std::map<std::string, int> free, inside, past;
  double most = 0, insideMost = 0, pastMost = 0;
  runBudget("default", "", free, most);
  ASSERT_EQ(free["ok"], 8) << "2 x 2 points, rise and fall";
  ASSERT_GT(most, 100.0);
  runBudget("inside", "transient_steps = " + std::to_string(long(std::ceil(most * 1.01))) + "\n", inside, insideMost);
  EXPECT_EQ(inside["ok"], 8);
  EXPECT_DOUBLE_EQ(insideMost, most);
  runBudget("past", "transient_steps = " + std::to_string(long(std::floor(most * 0.99))) + "\n", past, pastMost);
  EXPECT_GE(past["step_budget"], 1);
  EXPECT_EQ(past["ok"] + past["step_budget"], 8);
  EXPECT_LE(pastMost, most * 0.99);   // nothing past the budget ran
}
