// The channel-connected stages between an input and the output, on the kit's
// own netlists: what the V/T model simulates for each arc (fit/StageModel).
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "cell/StagePath.h"

namespace js {
namespace {

CellModel kitCell(const std::string& name) {
  return makeCellModel(NetlistReader::readCell(
      test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "sky130_fd_sc_hd__" + name));
}

std::vector<std::string> path(const CellModel& c, const std::string& in, const std::string& out, bool inverting) {
  return findStagePath(c, in, out, inverting, 4).nets;
}

TEST(StagePath, OneStageWhereTheInputGatesTheOutputsGroup) {
  CellModel nand = kitCell("nand2_1");
  EXPECT_EQ(path(nand, "A", "Y", true), std::vector<std::string>{"Y"});
  EXPECT_EQ(path(nand, "B", "Y", true), std::vector<std::string>{"Y"});
  // isobufsrc_4: SLEEP gates both the output's pull-down and its pull-up stack.
  CellModel iso = kitCell("lpflow_isobufsrc_4");
  EXPECT_EQ(path(iso, "SLEEP", "X", true), std::vector<std::string>{"X"});
  EXPECT_EQ(path(iso, "A", "X", false), (std::vector<std::string>{"a_419_21#", "X"}));
}

TEST(StagePath, TheIsolationInputPassesThreeStages) {
  // inputiso0p_1: SLEEP -> inverter -> nand with A -> output inverter, odd:
  // X falls when SLEEP rises (one stage was simulated before the netlist was read).
  CellModel p = kitCell("lpflow_inputiso0p_1");
  EXPECT_EQ(path(p, "SLEEP", "X", true), (std::vector<std::string>{"a_27_413#", "a_207_413#", "X"}));
  EXPECT_EQ(path(p, "A", "X", false), (std::vector<std::string>{"a_207_413#", "X"}));
  EXPECT_TRUE(path(p, "A", "X", true).empty() || path(p, "A", "X", true).size() > 2);
  CellModel n = kitCell("lpflow_inputiso1n_1");
  EXPECT_EQ(path(n, "SLEEP_B", "X", true), (std::vector<std::string>{"a_27_53#", "a_219_297#", "X"}));
  // The devices a stage's input drives: the nand's pull-up and its stacked pull-down.
  StagePath sp = findStagePath(p, "SLEEP", "X", true, 4);
  ASSERT_EQ(sp.stages(), 3u);
  double wn = 0, wp = 0;
  for (const Transistor* t : stageDevices(p, "SLEEP", sp, 1)) (t->isPmos() ? wp : wn) += t->w;
  EXPECT_NEAR(wn, 0.42e-6, 1e-12);   // X3, gated by a_27_413#, stacked on X7
  EXPECT_NEAR(wp, 0.42e-6, 1e-12);   // X5
}

TEST(StagePath, TheLatchEnableTakesTheParityOfItsEdge) {
  // inputisolatch_1, SLEEP_B rising: Q falls through the inverted enable and
  // the tri-state (3 stages), rises through the enable's second inverter (4).
  CellModel l = kitCell("lpflow_inputisolatch_1");
  EXPECT_EQ(path(l, "D", "Q", false), (std::vector<std::string>{"a_476_47#", "Q"}));
  EXPECT_EQ(path(l, "SLEEP_B", "Q", true), (std::vector<std::string>{"a_27_47#", "a_476_47#", "Q"}));
  EXPECT_EQ(path(l, "SLEEP_B", "Q", false), (std::vector<std::string>{"a_27_47#", "a_193_47#", "a_476_47#", "Q"}));
  // Past the stage budget there is no path.
  EXPECT_TRUE(findStagePath(l, "SLEEP_B", "Q", false, 3).nets.empty());
}

}  // namespace
}  // namespace js
