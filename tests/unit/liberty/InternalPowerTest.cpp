// Internal power (issue 16 section 3) on hand-made inputs: the CSV's
// rise_power/fall_power rows into internal_power groups (table/PowerTables),
// the Liberty text and templates (liberty/InternalPowerWriter), the kit's
// energy unit and tables (KitLibrary), the kit comparison (verify/PowerAgreement).
#include <gtest/gtest.h>

#include <cmath>
#include <memory>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyParser.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/PowerAgreement.h"

namespace js {
namespace {

std::string readCase(const std::string& rel) {
  std::string text;
  EXPECT_TRUE(readFile(std::string(JS_SOURCE_DIR) + "/tests/cases/liberty/" + rel, text)) << rel;
  return text;
}

// The writer case's rows plus power rows: output energy 1e-14 + slew*1e-4 +
// load*1 J (rise) and its negative half (fall); input rows at two slews.
std::vector<Measurement> rowsWithPower() {
  std::vector<Measurement> rows = MeasurementSet::fromCsv(readCase("writer/mini_inv.csv"), "mini_inv.csv");
  std::vector<Measurement> power;
  for (const auto& r : rows) {
    if (r.table != "cell_rise") continue;
    for (const char* t : {"rise_power", "fall_power"}) {
      Measurement p = r;
      p.table = t;
      p.unit = "J";
      p.measure = std::string(t) + "__A__Y";
      p.value = std::string(t) == "rise_power" ? 1e-14 + r.inputNetTransition * 1e-4 + r.totalOutputNetCapacitance
                                              : -0.5 * r.totalOutputNetCapacitance * 1.8 * 1.8;
      power.push_back(p);
    }
  }
  for (double slew : {1e-11, 1e-10})
    for (const char* t : {"rise_power", "fall_power"}) {
      Measurement p;
      p.cell = "sky130_fd_sc_hd__mini_inv";
      p.pin = "A";
      p.table = t;
      p.vdd = 1.8;
      p.temp = 25;
      p.process = "tt";
      p.inputNetTransition = slew;
      p.totalOutputNetCapacitance = 1e-15;
      p.value = 3e-15;
      p.unit = "J";
      p.status = "ok";
      p.measure = std::string(t) + "__A";
      power.push_back(p);
    }
  rows.insert(rows.end(), power.begin(), power.end());
  return rows;
}

class InternalPower : public ::testing::Test {
protected:
  void SetUp() override {
    kit_ = std::make_unique<KitLibrary>(
        KitLibrary::read(std::string(JS_SOURCE_DIR) + "/tests/cases/liberty/power/kit__tt_025C_1v80.lib"));
    corner_ = CornerReader::parse(readCase("writer/mini.corner"), "mini.corner");
  }
  CellEntry entry(const std::vector<Measurement>& rows) {
    CellEntry e;
    e.model = test::miniInverter();
    e.tables = TableAssembler::assemble(rows, e.model, 1.8, 25, "tt", "mini_inv.csv");
    e.area = kit_->area(e.model.name);
    return e;
  }
  std::unique_ptr<KitLibrary> kit_;
  Corner corner_;
};

TEST_F(InternalPower, EnergyUnitIsVoltTimesCapacitanceUnit) { EXPECT_DOUBLE_EQ(kit_->energyUnit(), 1e-12); }

TEST_F(InternalPower, AssemblesOutputAndInputGroups) {
  CellEntry e = entry(rowsWithPower());
  ASSERT_EQ(e.tables.power.size(), 2u);
  const PowerGroup& out = e.tables.power[0];
  EXPECT_EQ(out.pin, "Y");
  EXPECT_EQ(out.relatedPin, "A");
  ASSERT_EQ(out.tables.size(), 2u);
  EXPECT_EQ(out.tables[0].name, "rise_power");
  EXPECT_DOUBLE_EQ(out.tables[0].values[1][2], 1e-14 + 1e-10 * 1e-4 + 1.6e-14);
  const PowerGroup& in = e.tables.power[1];
  EXPECT_EQ(in.pin, "A");
  EXPECT_TRUE(in.relatedPin.empty());
  EXPECT_TRUE(in.tables[0].index2.empty());
  EXPECT_EQ(in.tables[0].values.size(), 2u);
}

TEST_F(InternalPower, GoldenLibertyText) {
  LibertyWriter w(*kit_, corner_);
  std::string text = w.writeLibrary(LibertyWriter::libraryName(corner_, "sky130_fd_sc_hd__mini_inv"),
                                    {entry(rowsWithPower())});
  EXPECT_TRUE(test::matchesGolden(text, "liberty/power/mini_inv_power.lib"));
  auto lib = LibertyParser::parseText(text, "mini_inv_power.lib");
  ASSERT_NE(lib->child("power_lut_template", "power_outputs_1"), nullptr);
  const LibertyGroup* y = lib->child("cell", "sky130_fd_sc_hd__mini_inv")->child("pin", "Y");
  ASSERT_EQ(y->children("internal_power").size(), 1u);
  const LibertyGroup* rise = y->children("internal_power")[0]->children("rise_power")[0];
  EXPECT_EQ(rise->names.front(), "power_outputs_1");
  // pJ: 1e-14 + 1e-14 + 1.6e-14 J = 0.036 pJ at the last point
  EXPECT_NE(rise->attribute("values")->values.back().find("0.036"), std::string::npos);
}

TEST_F(InternalPower, OldCsvWithoutPowerRowsWritesNoGroups) {
  CellEntry e = entry(MeasurementSet::fromCsv(readCase("writer/mini_inv.csv"), "mini_inv.csv"));
  EXPECT_TRUE(e.tables.power.empty());
}

TEST_F(InternalPower, RefusesAFailedPointAndAHole) {
  auto rows = rowsWithPower();
  for (auto& r : rows)
    if (r.table == "fall_power" && r.pin == "Y" && r.inputNetTransition > 5e-11) {
      r.status = "meas_failed";
      r.value = 0;
      break;
    }
  LibertyWriter w(*kit_, corner_);
  try {
    w.writeLibrary("x", {entry(rows)});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3408);
    EXPECT_NE(e.line().find("A->Y fall_power"), std::string::npos) << e.line();
  }
  auto holed = rowsWithPower();
  for (size_t k = 0; k < holed.size(); ++k)
    if (holed[k].table == "rise_power" && holed[k].pin == "Y") {
      holed.erase(holed.begin() + long(k));
      break;
    }
  try {
    entry(holed);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3404);
  }
}

TEST_F(InternalPower, KitComparisonPerPoint) {
  PowerComparison c;
  PowerAgreement::compare(rowsWithPower(), *kit_, "mini", c);
  // 6 output points x 2 tables + 2 input points x 2 tables; the kit's input
  // group has no when and is matched by pin.
  EXPECT_EQ(c.points.size(), 16u);
  EXPECT_TRUE(c.failed.empty());
  for (const auto& p : c.points)
    if (p.pin == "A" && p.table == "rise_power" && p.inputNetTransition < 5e-11) {
      EXPECT_NEAR(p.kit, 0.002e-12, 1e-20);
      EXPECT_NEAR(p.error, (3e-15 - 2e-15) / 2e-15, 1e-9);
    }
  std::string md = PowerAgreement::section(c, 1, "make power-agreement");
  EXPECT_NE(md.find("- Figure `kit-median-internal-power-error`"), std::string::npos) << md;
}

}  // namespace
}  // namespace js
