// Inverting stages at the pins, from kit netlists with hand-written arcs
// (the function deck is not needed to find the stage).
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "device/InvertingStage.h"

using namespace js;

namespace {
CellModel kitCell(const std::string& name, std::vector<TimingArc> arcs) {
  CellModel c = makeCellModel(NetlistReader::readCell(
      test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
      "sky130_fd_sc_hd__" + name));
  c.arcs = std::move(arcs);
  return c;
}
}  // namespace

TEST(InvertingStage, ClkinvkapwrIsAPlainInverter) {
  CellModel c = kitCell("lpflow_clkinvkapwr_2", {{"Y", "A", "combinational", "negative_unate", "", {}}});
  auto stages = StageFinder::find(c);
  ASSERT_EQ(stages.size(), 1u);
  const InvertingStage& s = stages[0];
  EXPECT_TRUE(s.plainInverter);
  EXPECT_EQ(s.pmosModel, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(s.nmosModel, "sky130_fd_pr__nfet_01v8");
  EXPECT_NEAR(s.wp, 3.0e-6, 1e-12);   // X0, X1, X2
  EXPECT_NEAR(s.wn, 0.84e-6, 1e-12);  // X3, X4
  EXPECT_NEAR(s.unitWp, 1.0e-6, 1e-12);
  EXPECT_NEAR(s.ln, 0.15e-6, 1e-12);
  EXPECT_EQ(s.label(), "lpflow_clkinvkapwr_2 A->Y");
}

TEST(InvertingStage, Nand2StagesAreNotPlainInverters) {
  CellModel c = kitCell("nand2_1", {{"Y", "A", "combinational", "negative_unate", "", {{"B", true}}},
                                    {"Y", "B", "combinational", "negative_unate", "", {{"A", true}}}});
  auto stages = StageFinder::find(c);
  ASSERT_EQ(stages.size(), 2u);
  EXPECT_FALSE(stages[0].plainInverter);
  EXPECT_EQ(stages[0].label(), "nand2_1 A->Y (B=1)");
  EXPECT_EQ(StageFinder::stageOf(c, "Y").size(), 4u);
}

TEST(InvertingStage, BufferedPathIsNotAStage) {
  // inputiso0p: SLEEP reaches X only through internal nodes.
  CellModel c = kitCell("lpflow_inputiso0p_1",
                        {{"X", "SLEEP", "combinational", "negative_unate", "", {{"A", true}}},
                         {"X", "A", "combinational", "positive_unate", "", {{"SLEEP", false}}}});
  EXPECT_TRUE(StageFinder::find(c).empty());
}
