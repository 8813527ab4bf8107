// A session split by slew rows measures what the whole session measures
// (issue 18): clkinvkapwr_2 at lab-nominal (13x13) in three parts through
// `joulescale characterise --part` and `joulescale join`, against the whole
// session (the Characterise test's deck, so a warm test cache serves it).
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <tuple>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "measure/Measurement.h"
#include "util/FileUtil.h"

using namespace js;

TEST(SlewPartRun, JoinedPartsEqualTheWholeSession) {
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string cornerFile = test::sourceDir() + "/corners/lab-nominal.corner";
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/slew-parts";
  makeDirs(dir);
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  CharacterisationResult whole = flow.characterise(cell, CornerReader::read(cornerFile));
  ASSERT_EQ(whole.failedRows(), 0u);

  std::vector<std::string> join = {"join", "--out", dir + "/" + cell + ".csv"};
  for (const char* part : {"1/3", "2/3", "3/3"}) {
    ASSERT_EQ(test::callCommand({"characterise", "--cell", cell, "--corner", cornerFile, "--out", dir, "--cache",
                                 test::testCache(), "--part", part, "-q"}),
              0)
        << part;
    std::string k(1, part[0]);
    join.push_back(dir + "/" + cell + ".part-" + k + "-of-3.csv");
  }
  ASSERT_EQ(test::callCommand(join), 0);
  std::string text;
  ASSERT_TRUE(readFile(dir + "/" + cell + ".csv", text));
  std::vector<Measurement> joined = MeasurementSet::fromCsv(text, "joined");

  using Key = std::tuple<std::string, std::string, double, double, double, double>;
  auto key = [](const Measurement& r) {
    return Key{r.measure, r.when, r.vdd, r.temp, r.inputNetTransition, r.totalOutputNetCapacitance};
  };
  std::map<Key, Measurement> byKey;
  for (const auto& r : joined) EXPECT_TRUE(byKey.emplace(key(r), r).second) << "duplicate " << r.measure;
  // Both through the CSV, so the grid values compare as written.
  std::vector<Measurement> wholeRows = MeasurementSet::fromCsv(MeasurementSet::toCsv(whole.rows), "whole");
  ASSERT_EQ(joined.size(), wholeRows.size());
  size_t leakage = 0;
  for (const auto& r : wholeRows) {
    auto it = byKey.find(key(r));
    ASSERT_NE(it, byKey.end()) << r.measure << " slew " << r.inputNetTransition << " load "
                               << r.totalOutputNetCapacitance;
    EXPECT_EQ(it->second.status, r.status);
    // The requirement is 0.5 %; the parts run the very transients of the
    // whole session, so the CSV's 7 digits agree exactly.
    EXPECT_LE(std::fabs(it->second.value - r.value), 0.005 * std::fabs(r.value)) << r.measure;
    EXPECT_EQ(formatDouble(it->second.value, 7), formatDouble(r.value, 7)) << r.measure;
    if (r.table == "leakage_power") ++leakage;
  }
  EXPECT_GT(leakage, 0u);
}
