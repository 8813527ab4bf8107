// End to end on one cell: the 7x7 kit grid at lab-nominal, and a point that
// cannot switch reported as such.
#include <gtest/gtest.h>

#include <cmath>
#include <map>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "sim/WrdataReader.h"
#include "sim/RunCache.h"

using namespace js;

namespace {
Characteriser& flow() {
  static Characteriser c(FlowPaths::fromEnvironment(test::testCache()));
  return c;
}
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
}  // namespace

TEST(Characterise, ClkinvkapwrAtLabNominal) {
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  CharacterisationResult r = flow().characterise(kInv, corner);
  EXPECT_EQ(r.failedRows(), 0u);
  std::map<std::string, std::map<std::pair<double, double>, double>> tables;
  for (const auto& row : r.rows)
    if (row.table != "leakage_power")
      tables[row.table][{row.inputNetTransition, row.totalOutputNetCapacitance}] = row.value;
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    EXPECT_EQ(tables[t].size(), 169u) << t;   // 13x13: lab-nominal splits each kit interval in two

  // Plain netlist (no parasitics) against the kit's table: same order of
  // magnitude at every point, and slower with more load at every slew.
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    KitTable k;
    ASSERT_TRUE(kit.table(kInv, "Y", "A", "combinational", t, k));
    for (size_t i = 0; i < k.index1.size(); ++i)
      for (size_t j = 0; j < k.index2.size(); ++j) {
        double ours = tables[t].at({k.index1[i], k.index2[j]});
        // Above 0.3 ns input slew at the lightest loads the plain netlist's
        // trip point (below 50 %) makes cell_fall small or negative (measured
        // -10 ps at 1.5 ns / 0.5 fF, kit +68 ps): no band check there.
        bool slowInputLightLoad = k.index1[i] > 0.3e-9 && j < 2;
        if (!slowInputLightLoad) {
          EXPECT_GT(ours, 0.4 * k.values[i][j]) << t << " " << i << "," << j;
          EXPECT_LT(ours, 1.6 * k.values[i][j]) << t << " " << i << "," << j;
        }
        if (j > 0) {
          EXPECT_GT(ours, tables[t].at({k.index1[i], k.index2[j - 1]})) << t;
        }
      }
  }
  // Input capacitance: a few fF (kit: 5.5 fF rise with layout parasitics).
  double c = tables["rise_capacitance"].begin()->second;
  EXPECT_GT(c, 2e-15);
  EXPECT_LT(c, 7e-15);
}

TEST(Characterise, NonSwitchingPointIsNoSwitchNeverANumber) {
  // 0.3 V at -40 C: the KAPWR inverter does not switch within the 1 ms limit.
  CellModel cell = flow().cellModel(kInv);
  Corner corner = CornerReader::parse(
      "name = sub\nprocess = tt\nvdd = 0.3\ntemperature = -40\nkit_corner = tt_025C_1v80\n", "sub.corner");
  CharGrid grid{{1.5e-9}, {0.4e-12}};
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  Deck deck = DeckWriter::write(cell, corner, grid, Thresholds{}, paths.modelLib());
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck.text, Deck::outputFiles(), "sub", hit, seconds);
  auto rows = DeckWriter::read(deck, dir);
  size_t timingRows = 0;
  for (const auto& row : rows) {
    if (row.table == "leakage_power") {
      EXPECT_EQ(row.status, "ok");
      EXPECT_GT(row.value, 0.0);
      continue;
    }
    if (row.unit == "F") {
      // the capacitance transient follows the ramp, not the delay: measured
      EXPECT_EQ(row.status, "ok");
      EXPECT_GT(row.value, 1e-15);
      EXPECT_LT(row.value, 10e-15);
      continue;
    }
    ++timingRows;
    EXPECT_EQ(row.status, "no_switch") << row.table;
  }
  EXPECT_EQ(timingRows, 6u);   // 4 delay tables and rise/fall_power (internal power), all no_switch
}
