// ../shared/cases/c-power-states (issue 58) through the product path at
// lab-nominal: the input-pin internal energy of nand2_1 pin A while B = 0
// (`when : "!B"`) and the leakage of lpflow_clkinvkapwr_2 in each state, as
// our Liberty holds them and as a run of its own gives them
// (verify/PowerPlayback), against the case's transistor-level values.  Each
// within the requirements' 5 % against direct runs (PowerPlayback::kBound):
// the case's README says the landed values are within 1.2 %; a factor of 2
// (+100 %), the rise and fall swapped (opposite signs) or the two leakage
// states swapped (54x) are far outside.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "LabLibrary.h"
#include "cell/CellModelFile.h"
#include "corner/Corner.h"
#include "flow/FlowPaths.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/FileUtil.h"
#include "verify/PowerPlayback.h"

using namespace js;

namespace {

// The case's values (README.md there): J and W.
struct CaseEdge {
  double slew, rise, fall;
};
const CaseEdge kNand2A[] = {{0.01e-9, -3.202e-15, 3.77e-15},
                            {0.1225e-9, -3.203e-15, 3.77e-15},
                            {1.5e-9, -3.214e-15, 3.77e-15}};
const double kClkinvLeakageA1 = 8.18e-12, kClkinvLeakageA0 = 0.151e-12;

::testing::AssertionResult within(double value, double expected, const std::string& what) {
  double error = (value - expected) / std::fabs(expected);
  std::printf("%s: %.5g against the case's %.5g, %+.2f %%\n", what.c_str(), value, expected, 100 * error);
  if (std::fabs(error) <= PowerPlayback::kBound) return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << what << ": " << value << " against the case's " << expected << " ("
                                       << 100 * error << " %)";
}

}  // namespace

TEST(PowerStatesCase, SharedCaseInputEnergyAndLeakagePerState) {
  const std::string caseDir = test::sourceDir() + "/../shared/cases/c-power-states";
  ASSERT_TRUE(fileExists(caseDir + "/README.md")) << "the case is not beside the tree: " << caseDir;
  ASSERT_EQ(std::system("command -v ngspice >/dev/null 2>&1"), 0) << "ngspice is not on PATH";
  const std::string nand = "sky130_fd_sc_hd__nand2_1", inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/c-power-states";
  test::labLibrary(dir, "lab-nominal", {nand, inv});
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  PowerPlayback playback(paths.netlist(), paths.modelLib(), test::testCache(),
                         RunCache::modelIdentity(paths.modelDir()));
  Thresholds th = KitLibrary::forCorner(corner).thresholds();

  const std::string nandLib = dir + "/" + nand + ".lib";
  CellModel nandCell = CellModelFile::read(dir + "/" + nand + ".cell");
  ASSERT_EQ(PowerPlayback::inputGroups(nandLib, nand, "A"), (std::vector<std::string>{"!B"}));
  for (const auto& c : kNand2A) {
    SCOPED_TRACE("slew " + formatDouble(c.slew));
    auto rows = playback.runInput(nandCell, "A", "!B", c.slew, corner, th, nandLib);
    ASSERT_EQ(rows.size(), 2u);
    for (const auto& r : rows) ASSERT_TRUE(r.ok()) << r.arc << ": " << r.status << " " << r.detail;
    ASSERT_EQ(rows[0].table, "rise_power");
    ASSERT_EQ(rows[1].table, "fall_power");
    EXPECT_TRUE(within(rows[0].libertyEnergy, c.rise, "Liberty A rise"));
    EXPECT_TRUE(within(rows[1].libertyEnergy, c.fall, "Liberty A fall"));
    EXPECT_TRUE(within(rows[0].directEnergy, c.rise, "direct A rise"));
    EXPECT_TRUE(within(rows[1].directEnergy, c.fall, "direct A fall"));
    for (const auto& r : rows) EXPECT_LE(std::fabs(r.error), PowerPlayback::kBound) << r.arc;
  }

  const std::string invLib = dir + "/" + inv + ".lib";
  CellModel invCell = CellModelFile::read(dir + "/" + inv + ".cell");
  ASSERT_EQ(PowerPlayback::leakageStates(invLib, inv), (std::vector<std::string>{"!A", "A"}));
  for (const auto& [when, expected] : std::vector<std::pair<std::string, double>>{{"A", kClkinvLeakageA1},
                                                                                  {"!A", kClkinvLeakageA0}}) {
    SCOPED_TRACE(when);
    LeakagePlaybackResult r = playback.runLeakage(invCell, when, corner, invLib);
    ASSERT_TRUE(r.ok()) << r.status << " " << r.detail;
    EXPECT_TRUE(within(r.libertyPower, expected, "Liberty leakage when " + when));
    EXPECT_TRUE(within(r.directPower, expected, "direct leakage when " + when));
    EXPECT_LE(std::fabs(r.error), PowerPlayback::kBound);
  }
}
