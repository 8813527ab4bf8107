#include <gtest/gtest.h>

#include <cstdlib>

#include "TestSupport.h"
#include "cell/CellModel.h"
#include "cell/FunctionExtractor.h"
#include "deck/DeckWriter.h"
#include "deck/FunctionDeck.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

CellModel inverter() {
  std::string text;
  readFile(test::casesDir() + "/deck/inv.spice", text);
  CellModel cell = makeCellModel(NetlistReader::parseSubckt(text, "test_inv", "inv.spice"));
  SettledOutputs s;
  s.inputs = {"A"};
  s.outputs = {"Y"};
  s.level["Y"] = {{1, 0}, {1, 0}};
  FunctionExtractor::classify(cell, s);
  return cell;
}

Corner twoPointCorner() {
  return CornerReader::parse("name = golden\nprocess = tt\nvdd = 1.8 0.9\ntemperature = 25\n"
                             "kit_corner = tt_025C_1v80\n",
                             "golden.corner");
}

void compareGolden(const std::string& text, const std::string& goldenName) {
  EXPECT_TRUE(test::matchesGolden(text, "deck/" + goldenName));
}

}  // namespace

TEST(DeckWriter, GoldenTimingDeck) {
  CharGrid grid{{10e-12, 100e-12}, {1e-15, 10e-15}};
  Deck deck = DeckWriter::write(inverter(), twoPointCorner(), grid, Thresholds{}, "MODELS/sky130.lib.spice");
  EXPECT_EQ(deck.pointCount(), 8u);
  compareGolden(deck.text, "inv_timing.golden.sp");
}

TEST(DeckWriter, GoldenFunctionDeck) {
  compareGolden(FunctionDeck::write(inverter(), "MODELS/sky130.lib.spice"), "inv_function.golden.sp");
}

TEST(DeckWriter, InverterKindPerEdgeFromItsDcState) {
  // One transient per input edge, each from the DC state before it: the
  // related pin starts at 0 in the first kind and at 1 in the second.
  auto kinds = TimingProcedure::plan(inverter());
  ASSERT_EQ(kinds.size(), 2u);
  EXPECT_EQ(kinds[0].name, "A__Y__fall");
  EXPECT_EQ(kinds[1].name, "A__Y__rise");
  for (const auto& k : kinds) EXPECT_EQ(k.windows, 1);
  EXPECT_FALSE(kinds[0].phases[0].at("A"));
  EXPECT_TRUE(kinds[1].phases[0].at("A"));
  EXPECT_EQ(kinds[0].outputLevels, (std::vector<int>{1, 0, 0}));
  EXPECT_EQ(kinds[1].outputLevels, (std::vector<int>{0, 1, 1}));
  std::vector<std::string> names;
  for (const auto& k : kinds)
    for (const auto& m : k.measures) names.push_back(m.name);
  EXPECT_EQ(names, (std::vector<std::string>{"cell_fall__A__Y", "fall_transition__A__Y", "fall_power__A__Y",
                                             "cell_rise__A__Y", "rise_transition__A__Y", "rise_power__A__Y"}));
  EXPECT_EQ(kinds[0].measures[0].timingSense, "negative_unate");
  auto probes = CapacitanceProcedure::plan(inverter(), kinds);
  ASSERT_EQ(probes.size(), 1u);
  EXPECT_EQ(probes[0].pin, "A");
  EXPECT_TRUE(probes[0].sides.empty());
}

TEST(DeckWriter, LatchKindsPreconditionTheState) {
  // A hand-written latch model: D, SLEEP_B, Q; transparent when SLEEP_B = 1.
  CellModel cell;
  cell.name = "latch";
  cell.inputs = {"D", "SLEEP_B"};
  cell.outputs = {"Q"};
  OutputFunction f;
  f.pin = "Q";
  f.function = "IQ";
  f.latch = LatchInfo{"D", "SLEEP_B", "SLEEP_B", true};
  cell.functions = {f};
  cell.arcs = {{"Q", "D", "combinational", "positive_unate", "", {{"SLEEP_B", true}}},
               {"Q", "SLEEP_B", "rising_edge", "non_unate", "", {}}};
  auto kinds = TimingProcedure::plan(cell);
  ASSERT_EQ(kinds.size(), 4u);   // D -> Q: one kind per edge; SLEEP_B -> Q: one per output edge
  EXPECT_EQ(kinds[2].name, "SLEEP_B__Q__rise");
  EXPECT_EQ(kinds[2].windows, 3);
  // closes with Q = 0, data moves to 1 while closed, opens: Q rises at edge 3 only
  EXPECT_EQ(kinds[2].outputLevels, (std::vector<int>{0, 0, 0, 1}));
  EXPECT_EQ(kinds[3].outputLevels, (std::vector<int>{1, 1, 1, 0}));
  // SLEEP_B's capacitance is probed with D = 1 (as it opens in the rise kind)
  auto probes = CapacitanceProcedure::plan(cell, kinds);
  ASSERT_EQ(probes.size(), 2u);
  EXPECT_EQ(probes[0].pin, "D");
  EXPECT_TRUE(probes[0].sides.at("SLEEP_B"));
  EXPECT_EQ(probes[1].pin, "SLEEP_B");
  EXPECT_TRUE(probes[1].sides.at("D"));
  auto states = LeakageProcedure::plan(cell);
  ASSERT_EQ(states.size(), 6u);  // as the kit: 2 transparent + 4 holding
  std::vector<std::string> whens;
  for (const auto& s : states) whens.push_back(s.when);
  EXPECT_NE(std::find(whens.begin(), whens.end(), "D&!SLEEP_B&!Q"), whens.end());
  EXPECT_NE(std::find(whens.begin(), whens.end(), "D&SLEEP_B&Q"), whens.end());
  EXPECT_EQ(std::find(whens.begin(), whens.end(), "D&SLEEP_B&!Q"), whens.end());
}

TEST(DeckWriter, FullRampFromLibertySlew) {
  Thresholds th;  // 20/80 %, derate 1.0
  EXPECT_NEAR(th.fullRamp(60e-12), 100e-12, 1e-24);
}

TEST(DeckWriter, SweptRailNestsInsideTheVddLoop) {
  // A pg pin on a rail of its own with two voltages (as a level shifter's
  // input supply): one foreach more, and twice the points, no special case.
  Corner c = CornerReader::parse("name = rails\nprocess = tt\nvdd = 1.8\ntemperature = 25\n"
                                 "kit_corner = tt_025C_1v80\nsupply.VPWR = 1.2 1.5 V\n",
                                 "rails.corner");
  ASSERT_EQ(c.supplyPoints().size(), 2u);
  EXPECT_EQ(c.supplyPoints()[1].railsText(), "VPWR=1.5");
  CharGrid grid{{10e-12, 100e-12}, {1e-15, 10e-15}};
  Deck deck = DeckWriter::write(inverter(), c, grid, Thresholds{}, "MODELS/sky130.lib.spice");
  EXPECT_EQ(deck.pointCount(), 8u);
  EXPECT_NE(deck.text.find("  foreach rail_VPWR_v 1.2 1.5\n  alter V_VPWR dc=$rail_VPWR_v\n"), std::string::npos);
  EXPECT_NE(deck.text.find("  let iv = iv + 1\n  end\nend\n"), std::string::npos);
  EXPECT_EQ(deck.text.find("alter V_VPWR dc=$vdd_v"), std::string::npos) << "VPWR is on its own rail";
  // Leakage power of the swept rail uses the loop's value.
  EXPECT_NE(deck.text.find("$rail_VPWR_v * {$tplot}.i__VPWR"), std::string::npos);
}
