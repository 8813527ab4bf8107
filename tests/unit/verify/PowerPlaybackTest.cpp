// Internal power end to end (issue 16 section 3), through the product path at
// lab-nominal: one transition of lpflow_clkinvkapwr_2 at an off-grid point,
// simulated on its own, against our Liberty's tables (within 5 %); every
// input-pin group of nand2_1 and inputisolatch_1 and every leakage state of
// clkinvkapwr_2 and nand2_1 against runs of their own (issue 58); and OpenSTA
// report_power of the lab chain from our Liberty: non-zero internal power, no
// warning.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "LabLibrary.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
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

// Issue 58: every input-pin internal_power group of one cell of each kind the
// writer emits for the lab cells, from our lab-nominal Liberty, against a
// pulse of its own in the state its `when` names: nand2_1 (a side input's
// state, `!B`, `!A`: as the inputiso and isobufsrc cells) and
// inputisolatch_1 (its data moving while closed, `!SLEEP_B&!Q`, and its enable
// closing and reopening, `!D&!Q`: states of the latch output).  The grid's
// first and last slew, the kit point 0.1225 ns and 0.2 ns off the grid.
TEST(PowerPlayback, InputPinGroupsOfEveryKindWithinFivePercent) {
  ASSERT_EQ(std::system("command -v ngspice >/dev/null 2>&1"), 0) << "ngspice is not on PATH";
  const std::string nand = "sky130_fd_sc_hd__nand2_1", latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  const std::string dir = "js_power_states";
  test::labLibrary(dir, "lab-nominal", {nand, latch});
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  PowerPlayback playback(paths.netlist(), paths.modelLib(), test::testCache(),
                         RunCache::modelIdentity(paths.modelDir()));
  Thresholds th = KitLibrary::forCorner(corner).thresholds();
  std::map<std::string, std::vector<std::string>> groups;   // "cell pin" -> whens
  size_t latchStates = 0, checked = 0;
  for (const std::string& cellName : {nand, latch}) {
    const std::string lib = dir + "/" + cellName + ".lib";
    CellModel cell = CellModelFile::read(dir + "/" + cellName + ".cell");
    for (const auto& pin : cell.inputs)
      for (const auto& when : PowerPlayback::inputGroups(lib, cellName, pin)) {
        groups[shortCellName(cellName) + " " + pin].push_back(when);
        if (whenLevels(when, cell, lib).count("Q")) ++latchStates;
        for (double slew : {0.01e-9, 0.1225e-9, 0.2e-9, 1.5e-9}) {
          auto rows = playback.runInput(cell, pin, when, slew, corner, th, lib);
          ASSERT_EQ(rows.size(), 2u);
          for (const auto& r : rows) {
            ASSERT_TRUE(r.ok()) << r.arc << " slew " << slew << ": " << r.status << " " << r.detail;
            std::printf("%s %s %s slew %g: direct %.5g J, Liberty %.5g J, error %+.2f %%\n", r.cell.c_str(),
                        r.arc.c_str(), r.table.c_str(), slew, r.directEnergy, r.libertyEnergy, 100 * r.error);
            EXPECT_TRUE(PowerPlayback::inputWithin(r))
                << r.arc << " " << r.table << " slew " << slew << ": direct " << r.directEnergy << " J, Liberty "
                << r.libertyEnergy << " J";
            ++checked;
          }
          // A swapped rise_power/fall_power is seen where they differ by more than the bound.
          if (cellName == nand) {
            EXPECT_GT(std::fabs(rows[0].directEnergy - rows[1].directEnergy),
                      2 * PowerPlayback::kBound * std::fabs(rows[1].directEnergy))
                << rows[0].arc;
          }
        }
      }
  }
  EXPECT_EQ(groups["nand2_1 A"], (std::vector<std::string>{"!B"}));
  EXPECT_EQ(groups["nand2_1 B"], (std::vector<std::string>{"!A"}));
  EXPECT_EQ(groups["lpflow_inputisolatch_1 D"].size(), 1u);
  EXPECT_EQ(groups["lpflow_inputisolatch_1 SLEEP_B"].size(), 1u);
  EXPECT_EQ(latchStates, 2u);   // both latch groups name Q
  EXPECT_EQ(checked, 4u * 4 * 2);
}

// Issue 58: every leakage_power state of lpflow_clkinvkapwr_2 and nand2_1 in
// our lab-nominal Liberty against the state held in a run of its own.  The
// inverter's two states differ 54x, so a value written under the other
// state's `when` is far outside the bound.
TEST(PowerPlayback, LeakageOfEveryStateWithinFivePercent) {
  ASSERT_EQ(std::system("command -v ngspice >/dev/null 2>&1"), 0) << "ngspice is not on PATH";
  const std::string nand = "sky130_fd_sc_hd__nand2_1";
  const std::string dir = "js_power_leakage";
  test::labLibrary(dir, "lab-nominal", {kInv, nand});
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  PowerPlayback playback(paths.netlist(), paths.modelLib(), test::testCache(),
                         RunCache::modelIdentity(paths.modelDir()));
  std::map<std::string, double> direct;   // "cell when" -> W
  for (const std::string& cellName : {std::string(kInv), nand}) {
    const std::string lib = dir + "/" + cellName + ".lib";
    CellModel cell = CellModelFile::read(dir + "/" + cellName + ".cell");
    const std::vector<std::string> states = PowerPlayback::leakageStates(lib, cellName);
    EXPECT_EQ(states.size(), size_t(1) << cell.inputs.size()) << cellName;
    for (const auto& when : states) {
      LeakagePlaybackResult r = playback.runLeakage(cell, when, corner, lib);
      ASSERT_TRUE(r.ok()) << cellName << " " << when << ": " << r.status << " " << r.detail;
      std::printf("%s leakage when %s: direct %.5g W, Liberty %.5g W, error %+.2f %%\n", cellName.c_str(),
                  when.c_str(), r.directPower, r.libertyPower, 100 * r.error);
      EXPECT_LE(std::fabs(r.error), PowerPlayback::kBound) << cellName << " " << when;
      direct[shortCellName(cellName) + " " + when] = r.directPower;
    }
  }
  ASSERT_TRUE(direct.count("lpflow_clkinvkapwr_2 A") && direct.count("lpflow_clkinvkapwr_2 !A"));
  EXPECT_GT(direct["lpflow_clkinvkapwr_2 A"], 10 * direct["lpflow_clkinvkapwr_2 !A"]);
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
