// The internal power procedure's plan and deck pieces (issue 16 section 3) on
// a hand-made isolation AND: which input edges change no output, and the
// supply-charge measurements the decks carry.
#include <gtest/gtest.h>

#include "corner/Corner.h"
#include "deck/PowerProcedure.h"
#include "deck/TimingProcedure.h"

namespace js {
namespace {

CellModel isoAnd() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__mini_iso";
  m.pins = {{"A", PinRole::Input},      {"SLEEP", PinRole::Input}, {"VGND", PinRole::PrimaryGround},
            {"VNB", PinRole::PWell},     {"VPB", PinRole::NWell},   {"VPWR", PinRole::PrimaryPower},
            {"X", PinRole::Output}};
  m.inputs = {"A", "SLEEP"};
  m.outputs = {"X"};
  OutputFunction f;
  f.pin = "X";
  f.function = "(A&!SLEEP)";
  f.truth = {0, 1, 0, 0};   // bit 0 = A, bit 1 = SLEEP
  m.functions = {f};
  m.arcs = {{"X", "A", "combinational", "positive_unate", "", {{"SLEEP", false}}},
            {"X", "SLEEP", "combinational", "negative_unate", "", {{"A", true}}}};
  return m;
}

Corner oneCorner() {
  Corner c;
  c.name = "c";
  c.vdds = {1.8};
  c.temps = {25};
  return c;
}

TEST(PowerProcedure, InputProbesAreTheEdgesThatMoveNoOutput) {
  auto probes = PowerProcedure::plan(isoAnd());
  ASSERT_EQ(probes.size(), 2u);
  EXPECT_EQ(probes[0].pin, "A");
  EXPECT_EQ(probes[0].when, "SLEEP");
  EXPECT_EQ(probes[0].name, "A__SLEEP1");
  EXPECT_EQ(probes[1].pin, "SLEEP");
  EXPECT_EQ(probes[1].when, "!A");
  for (const auto& p : probes)
    for (int level : p.outputLevels) EXPECT_EQ(level, 0) << p.name;
}

TEST(PowerProcedure, EveryOutputEdgeHasItsEnergyMeasure) {
  auto kinds = TimingProcedure::plan(isoAnd());
  size_t power = 0;
  for (const auto& k : kinds)
    for (const auto& m : k.measures)
      if (PowerProcedure::isPowerTable(m.table)) ++power;
  EXPECT_EQ(power, 4u);   // rise and fall of each arc
  EXPECT_EQ(PowerProcedure::outputMeasure(true, isoAnd().arcs[0], "").name, "rise_power__A__X");
}

TEST(PowerProcedure, DeckIntegratesEverySupplyAndTakesOffTheLoadShare) {
  CellModel m = isoAnd();
  std::string lines = PowerProcedure::outputMeasureLines(m, oneCorner(), "rise_power__A__X", 1);
  EXPECT_NE(lines.find("meas tran rise_power__A__X__q_VPWR INTEG i(V_VPWR)"), std::string::npos) << lines;
  EXPECT_NE(lines.find("meas tran rise_power__A__X__q_VPB INTEG i(V_VPB)"), std::string::npos) << lines;
  EXPECT_NE(lines.find("0.5*$load_v*{$resplot}.vdd_now^2"), std::string::npos) << lines;
  EXPECT_EQ(lines.find("V_VGND"), std::string::npos) << "grounds are not summed";
  CharGrid grid{{1e-11, 1e-10}, {1e-15}};
  DeckFragment f = PowerProcedure::write(m, PowerProcedure::plan(m), oneCorner(), grid);
  EXPECT_EQ(f.columns.front(), "pw_index");
  EXPECT_NE(f.blocks.find("- 0\n"), std::string::npos) << "no load term for an input edge";
}

}  // namespace
}  // namespace js
