// A CSV over several PVT points: one CellTables per point and one record per
// arc across them (what the V/T fits and the inversion search read).
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "table/PvtTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

CellModel miniInverter() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__mini_inv";
  m.pins = {{"A", PinRole::Input}, {"VGND", PinRole::PrimaryGround}, {"VPWR", PinRole::PrimaryPower},
            {"Y", PinRole::Output}};
  m.inputs = {"A"};
  m.outputs = {"Y"};
  m.functions = {{"Y", "(!A)", {1, 0}, std::nullopt}};
  m.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
  return m;
}

// The mini inverter's rows at 1.8 V, 25 C and again at 0.9 V, 25 C with every
// delay doubled (the second point of a two-VDD session).
std::vector<Measurement> twoPointRows() {
  std::string text;
  EXPECT_TRUE(readFile(test::casesDir() + "/liberty/writer/mini_inv.csv", text));
  std::vector<Measurement> rows = MeasurementSet::fromCsv(text, "mini_inv.csv");
  size_t n = rows.size();
  for (size_t i = 0; i < n; ++i) {
    Measurement r = rows[i];
    r.vdd = 0.9;
    if (r.unit == "s") r.value *= 2;
    rows.push_back(r);
  }
  return rows;
}

}  // namespace

TEST(PvtTables, OneTableSetPerPointAndOneRecordPerArc) {
  std::vector<Measurement> rows = twoPointRows();
  std::vector<PvtPoint> points = PvtTables::points(rows);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].tag(), "tt_1p80V_25C");
  EXPECT_EQ(points[1].tag(), "tt_0p90V_25C");
  std::vector<CellTables> perPoint = PvtTables::assembleAll(rows, miniInverter(), "two.csv");
  ASSERT_EQ(perPoint.size(), 2u);
  EXPECT_DOUBLE_EQ(perPoint[1].vdd, 0.9);
  std::vector<ArcRecord> arcs = PvtTables::arcRecords(perPoint);
  ASSERT_EQ(arcs.size(), 1u);
  ASSERT_EQ(arcs[0].tables.size(), 2u);
  const NldmTable* fast = arcs[0].tables[0].table("cell_rise");
  const NldmTable* slow = arcs[0].tables[1].table("cell_rise");
  ASSERT_TRUE(fast && slow);
  EXPECT_DOUBLE_EQ(fast->values[0][0], 2.45e-11);   // the CSV's first row
  EXPECT_DOUBLE_EQ(slow->values[0][0], 2 * 2.45e-11);
}

TEST(PvtTables, AssemblingAllPointsInOneCallWouldBeRefused) {
  // The single-point assembler still refuses rows of another point by name.
  std::vector<Measurement> rows = twoPointRows();
  try {
    TableAssembler::assemble(rows, miniInverter(), 1.8, 25, "tt", "two.csv");
    FAIL() << "rows of 0.9 V accepted at 1.8 V";
  } catch (const FlowError& e) {
    EXPECT_NE(std::string(e.what()).find("0.9 V"), std::string::npos) << e.line();
  }
}
