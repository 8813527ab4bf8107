// Issue 18, item 4: a faster timing deck must give every sampled table value
// within 0.5 % of the deck the sample was taken with, or within the absolute
// floor below where 0.5 % is finer than that deck's own numerical error.  The
// sample (tests/cases/deck/present_deck_sample.csv, written by
// scripts/deck_accuracy_sample.sh) is one slew row of three cells at the kit's
// tt_025C_1v80 grid, beside the same deck with a 10x finer time step.  It was
// retaken when each combinational edge got a transient of its own from its DC
// state (docs/liberty.md, "State before an edge"), which moved isobufsrc_4's
// SLEEP -> X rise by up to 3.8 %: a change of what is measured, not of the
// step.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "TestSupport.h"
#include "measure/Measurement.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
struct SampleValue {
  std::string cell, part, measure;
  double slew = 0, load = 0, present = 0, fine = 0;
};

std::vector<SampleValue> readSample() {
  std::string text;
  EXPECT_TRUE(readFile(test::casesDir() + "/deck/present_deck_sample.csv", text));
  std::vector<SampleValue> out;
  bool header = true;
  for (const auto& line : split(text, '\n')) {
    if (line.empty() || line[0] == '#') continue;
    if (header) {
      header = false;
      continue;
    }
    auto w = split(line, ',');
    if (w.size() != 7) {
      ADD_FAILURE() << "bad sample line: " << line;
      continue;
    }
    out.push_back({w[0], w[1], w[2], std::atof(w[3].c_str()), std::atof(w[4].c_str()), std::atof(w[5].c_str()),
                   std::atof(w[6].c_str())});
  }
  return out;
}
}  // namespace

TEST(DeckAccuracy, SampleWithinHalfPercentOfTheSampledDeck) {
  // The sampled deck is itself uncertain by this much where 0.5 % is finer
  // than its error: at the one sampled value where it is more than 0.5 % off
  // the 10x finer step (isobufsrc_4 cell_fall SLEEP->X, 1.5 ns, 1.41 fF:
  // 1.3102 ps against 1.3325 ps, 22.4 fs).
  const double floorSeconds = 23e-15;
  const std::string cornerFile = test::casesDir() + "/corners/tt_025C_1v80-7x7.corner";
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/deck-accuracy";
  makeDirs(dir);
  std::vector<SampleValue> sample = readSample();
  ASSERT_GT(sample.size(), 50u);

  using Key = std::tuple<std::string, std::string, double, double>;
  std::map<Key, Measurement> measured;
  std::set<std::pair<std::string, std::string>> runs;
  for (const auto& s : sample) runs.insert({s.cell, s.part});
  for (const auto& [cell, part] : runs) {
    ASSERT_EQ(test::callCommand({"characterise", "--cell", cell, "--corner", cornerFile, "--out", dir, "--cache",
                                 test::testCache(), "--part", part, "-q"}),
              0)
        << cell << " " << part;
    std::string k = part.substr(0, part.find('/')), n = part.substr(part.find('/') + 1);
    std::string text;
    ASSERT_TRUE(readFile(dir + "/sky130_fd_sc_hd__" + cell + ".part-" + k + "-of-" + n + ".csv", text));
    for (const auto& r : MeasurementSet::fromCsv(text, cell))
      measured[Key{cell, r.measure, r.inputNetTransition, r.totalOutputNetCapacitance}] = r;
  }

  size_t relative = 0, floored = 0;
  for (const auto& s : sample) {
    auto it = measured.find(Key{s.cell, s.measure, s.slew, s.load});
    ASSERT_NE(it, measured.end()) << s.cell << " " << s.measure << " slew " << s.slew << " load " << s.load;
    const Measurement& r = it->second;
    ASSERT_EQ(r.status, "ok") << s.cell << " " << s.measure;
    double diff = std::fabs(r.value - s.present);
    std::ostringstream where;
    where << s.cell << " " << s.measure << " slew " << s.slew << " load " << s.load << ": sampled " << s.present
          << ", now " << r.value << ", 10x finer step " << s.fine;
    if (diff <= 0.005 * std::fabs(s.present)) {
      ++relative;
      continue;
    }
    // Past 0.5 %: only where the sampled deck was itself off the finer step
    // by more than 0.5 %, and then by no more than the floor.
    ++floored;
    EXPECT_GT(std::fabs(s.present - s.fine), 0.005 * std::fabs(s.fine)) << where.str();
    EXPECT_LE(diff, floorSeconds) << where.str();
  }
  EXPECT_GT(relative, 0u);
  std::printf("DeckAccuracy: %zu values within 0.5 %%, %zu within the %.0f fs floor\n", relative, floored,
              floorSeconds * 1e15);
}
