// The spread deck (issue 15): the kit switches and VDD change inside one
// session by alterparam + reset, with temp and options set again after each
// reset -- a golden deck for a hand-written inverter, and one ngspice run.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "cell/CellModel.h"
#include "cell/FunctionExtractor.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/McSpreadDeck.h"

using namespace js;

namespace {

SpreadCell inverterCell() {
  std::string text;
  readFile(test::casesDir() + "/deck/inv.spice", text);
  SpreadCell c;
  c.cell = makeCellModel(NetlistReader::parseSubckt(text, "test_inv", "inv.spice"));
  SettledOutputs s;
  s.inputs = {"A"};
  s.outputs = {"Y"};
  s.level["Y"] = {{1, 0}, {1, 0}};
  FunctionExtractor::classify(c.cell, s);
  c.slew = 100e-12;
  c.load = 5e-15;
  return c;
}

}  // namespace

TEST(McSpreadDeck, ConfigurationsChangeOneThingAtATime) {
  auto c = McSpreadDeck::configs({"global", "both", "mismatch"}, {1.8, 0.6});
  ASSERT_EQ(c.size(), 6u);
  std::vector<std::string> got;
  for (const auto& x : c) got.push_back(x.mode + "@" + formatDouble(x.vdd));
  EXPECT_EQ(got, (std::vector<std::string>{"global@1.8", "global@0.6", "both@0.6", "both@1.8", "mismatch@1.8",
                                           "mismatch@0.6"}));
  EXPECT_EQ(c[0].prSwitch(), 1);
  EXPECT_EQ(c[0].mmSwitch(), 0);
  EXPECT_EQ(c[4].prSwitch(), 0);
  EXPECT_EQ(c[4].mmSwitch(), 1);
  EXPECT_DOUBLE_EQ(McSpreadDeck::phaseLength(1.8), 4e-9);
  EXPECT_DOUBLE_EQ(McSpreadDeck::phaseLength(0.6), 1e-6);
}

TEST(McSpreadDeck, GoldenDeck) {
  auto configs = McSpreadDeck::configs({"mismatch", "global"}, {1.8, 0.6});
  std::string deck = McSpreadDeck::write({inverterCell()}, configs, "MODELS/sky130.lib.spice", 25, 1500, 0);
  EXPECT_TRUE(test::matchesGolden(deck, "mc/inv_spread.golden.sp"));
  // Every reset is followed by temp and options again.
  size_t resets = 0;
  for (size_t at = deck.find("\nreset\n"); at != std::string::npos; at = deck.find("\nreset\n", at + 1)) {
    ++resets;
    EXPECT_EQ(deck.compare(at + 7, 8, "set temp"), 0);
  }
  EXPECT_EQ(resets, 3u);
}

TEST(McSpreadDeck, AlterparamSwitchesTheKitInsideOneSession) {
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  std::vector<SpreadCell> cells{inverterCell()};
  auto configs = McSpreadDeck::configs({"mismatch", "both", "global"}, {1.8});
  std::vector<SpreadItem> items;
  std::string deck = McSpreadDeck::write(cells, configs, paths.modelLib(), 25, 1500, 0, &items);
  std::vector<std::string> outputs;
  for (size_t k = 0; k < configs.size(); ++k) outputs.push_back(McSpreadDeck::resultFile(k));
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck, outputs, "spread test", hit, seconds);
  ASSERT_EQ(items.size(), 4u);   // A rise, A fall, two leakage states
  std::vector<std::vector<std::vector<SpreadValue>>> v;
  for (size_t k = 0; k < configs.size(); ++k) {
    std::string f = dir + "/" + McSpreadDeck::resultFile(k);
    v.push_back(McSpreadDeck::read(WrdataTable::read(f), items, cells, configs[k], f));
    for (const auto& item : v.back())
      for (const auto& x : item) EXPECT_EQ(x.status, "ok") << configs[k].mode << " " << x.table;
  }
  // Input rising: cell_fall, tens of ps for this inverter at 1.8 V.
  EXPECT_EQ(v[0][0][0].table, "cell_fall");
  EXPECT_GT(v[0][0][0].value, 5e-12);
  EXPECT_LT(v[0][0][0].value, 200e-12);
  // The three runs of one sample differ: the switches took effect after the resets.
  EXPECT_NE(v[0][0][0].value, v[1][0][0].value);
  EXPECT_NE(v[1][0][0].value, v[2][0][0].value);
  EXPECT_GT(v[0][2][0].value, 0);   // leakage power drawn
}
