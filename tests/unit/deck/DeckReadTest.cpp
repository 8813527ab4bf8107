#include <gtest/gtest.h>

#include "TestSupport.h"
#include "deck/DeckWriter.h"
#include "measure/Measurement.h"
#include "sim/WrdataReader.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
Deck oneKindDeck() {
  Deck d;
  d.cell = "inv";
  d.corner.name = "c";
  d.corner.process = "tt";
  d.corner.vdds = {1.8};
  d.corner.temps = {25};
  d.grid.slews = {1e-11, 2e-11};
  d.grid.loads = {1e-15};
  TransientKind k;
  k.name = "A__Y";
  k.measures = {{"cell_fall__A__Y", "cell_fall", "Y", "A", "combinational", "negative_unate", ""},
                {"cell_rise__A__Y", "cell_rise", "Y", "A", "combinational", "negative_unate", ""}};
  d.kinds = {k};
  d.leakageStates = {{"leakage__s0", "!A", {}}};
  d.capacitanceProbes = {{"A", {}, ""}};
  return d;
}
}  // namespace

TEST(DeckRead, FailedMeasBecomesStatusNotValue) {
  // the deck writes its 1e30 preset when a meas failed, and status 2
  std::string text;
  ASSERT_TRUE(readFile(test::casesDir() + "/measure/failed_meas.txt", text));
  WrdataTable results = WrdataTable::parse(text, "failed_meas.txt");
  WrdataTable leakage = WrdataTable::parse(
      "lk_index lk_index lkstatus__leakage__s0 leakage__s0\n0 0 0 1.5e-12\n", "leak.txt");
  WrdataTable caps = WrdataTable::parse(
      "cap_index cap_index rise_capacitance__A fall_capacitance__A capstatus__A\n"
      "0 0 -3.6e-15 3.5e-15 0\n1 1 1e30 1e30 2\n",
      "cap.txt");
  auto rows = DeckWriter::read(oneKindDeck(), results, leakage, caps);
  // 2 points x 2 measures, 2 slews x rise/fall capacitance, 1 leakage state
  ASSERT_EQ(rows.size(), 9u);
  EXPECT_EQ(rows[0].status, "ok");
  EXPECT_DOUBLE_EQ(rows[0].value, 1.2e-11);
  EXPECT_DOUBLE_EQ(rows[1].value, 1.3e-11);
  EXPECT_EQ(rows[2].status, "meas_failed");
  EXPECT_EQ(rows[2].value, 0.0);
  EXPECT_NEAR(rows[4].value, 3.6e-15 / 1.8, 1e-27);  // charge / VDD
  EXPECT_EQ(rows[4].unit, "F");
  EXPECT_EQ(rows[5].status, "meas_failed");
  EXPECT_NEAR(rows[6].value, 3.5e-15 / 1.8, 1e-27);
  EXPECT_EQ(rows[8].table, "leakage_power");
  EXPECT_DOUBLE_EQ(rows[8].value, 1.5e-12);

  std::string csv = MeasurementSet::toCsv(rows);
  // a failed point carries no number in the CSV
  EXPECT_NE(csv.find(",cell_fall,1.8,25,tt,2e-11,1e-15,,s,meas_failed,cell_fall__A__Y"), std::string::npos)
      << csv;
  auto back = MeasurementSet::fromCsv(csv, "x.csv");
  ASSERT_EQ(back.size(), rows.size());
  EXPECT_EQ(back[2].status, "meas_failed");
  EXPECT_DOUBLE_EQ(back[0].value, 1.2e-11);
}

TEST(DeckRead, RowCountMismatchIsAnError) {
  WrdataTable results = WrdataTable::parse("pt_index pt_index status__A__Y\n0 0 0\n", "r");
  WrdataTable leakage = WrdataTable::parse("lk_index lk_index lkstatus__leakage__s0 leakage__s0\n0 0 0 1\n", "l");
  WrdataTable caps = WrdataTable::parse("cap_index cap_index capstatus__A\n0 0 0\n1 1 0\n", "c");
  EXPECT_THROW(DeckWriter::read(oneKindDeck(), results, leakage, caps), FlowError);
}
