// Internal power end to end (issue 16 section 3), through the product path at
// lab-nominal: one transition of lpflow_clkinvkapwr_2 at an off-grid point,
// simulated on its own, against our Liberty's tables (within 5 %); and
// OpenSTA report_power of the lab chain from our Liberty: non-zero internal
// power, no warning.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "LabLibrary.h"
#include "cell/CellModelFile.h"
#include "flow/FlowPaths.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "verify/DirectDeck.h"
#include "verify/DirectPoints.h"
#include "verify/PowerPlayback.h"
#include "verify/StaPower.h"

namespace js {
namespace {

const char* kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

TEST(PowerPlayback, ClkinvkapwrOffGridWithinFivePercent) {
  ASSERT_EQ(std::system("command -v ngspice >/dev/null 2>&1"), 0) << "ngspice is not on PATH";
  const std::string dir = "js_power_playback";
  test::labLibrary(dir, "lab-nominal", {kInv});
  const std::string lib = dir + "/" + kInv + ".lib";
  std::string text;
  ASSERT_TRUE(readFile(lib, text));
  ASSERT_NE(text.find("internal_power ()"), std::string::npos);
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  CellModel cell = CellModelFile::read(dir + "/" + std::string(kInv) + ".cell");
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  PowerPlayback playback(paths.netlist(), paths.modelLib(), test::testCache(),
                         RunCache::modelIdentity(paths.modelDir()));
  Thresholds th = KitLibrary::forCorner(corner).thresholds();
  // Off the 13x13 grid on both axes: 0.2 ns lies between 0.186 and 0.282 ns,
  // 20 fF between 14.1 and 24.5 fF.
  size_t checked = 0;
  for (const DirectArc& arc : DirectPointGenerator::arcsOf(cell)) {
    PowerPlaybackResult r = playback.run(cell, arc, 0.2e-9, 20e-15, corner, th, lib);
    ASSERT_TRUE(r.ok()) << r.arc << ": " << r.status << " " << r.detail;
    // a rising output draws C V^2 and more; a falling one hands a little charge back
    if (r.table == "rise_power") {
      EXPECT_GT(r.directEnergy, 0.5 * 20e-15 * 1.8 * 1.8) << r.arc;
    }
    std::printf("%s %s: direct %.5g J, Liberty %.5g J, error %+.2f %%\n", r.arc.c_str(), r.table.c_str(),
                r.directEnergy, r.libertyEnergy, 100 * r.error);
    EXPECT_LE(std::fabs(r.error), 0.05) << r.arc << " " << r.table << ": direct " << r.directEnergy
                                        << " J, Liberty " << r.libertyEnergy << " J";
    ++checked;
  }
  EXPECT_EQ(checked, 2u);   // output rise and fall
}

TEST(PowerSta, ChainReportPowerFromOurLiberty) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1 && command -v ngspice >/dev/null 2>&1"), 0)
      << "sta or ngspice is not on PATH";
  ChainSpec chain = ChainSpec::labChain();
  std::vector<std::string> cells;
  for (const auto& s : chain.stages) cells.push_back(s.cell);
  const std::string merged = test::labLibrary("js_power_chain", "lab-nominal", cells);
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  DirectDeck deck(paths.netlist(), paths.modelLib(), test::testCache(), RunCache::modelIdentity(paths.modelDir()));
  // 10 ns clock, input toggling 0.2 times per period; any Warning fails (StaSession).
  StaPowerTotals t = StaPower::chainPower(merged, chain, deck.chainModels(chain), 0.1e-9, 10e-15, 10e-9, 0.2,
                                          "js_power_chain/sta");
  EXPECT_GT(t.internal, 0);
  EXPECT_GT(t.switching, 0);
  EXPECT_NEAR(t.total, t.internal + t.switching + t.leakage, 1e-6 * t.total);
}

}  // namespace
}  // namespace js
