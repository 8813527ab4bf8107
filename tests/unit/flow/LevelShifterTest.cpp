// Issue 16: a level shifter on two supplies.  lpflow_lsbuf_lh_isowell_tap_1 at
// lab-nominal (tt, VPWR 1.80 V, 25 C) with LOWLVPWR at 0.90 V, where it still
// switches, and 0.70 V, where it does not: every timing point there must be
// no_switch, never a number.  One slew row of the kit grid (--part 7/7, the
// row that also measures leakage) keeps the ngspice run to about 40 s.  The
// Liberty of the working point carries the multi-rail attributes and OpenSTA
// reads it with zero warnings; the point that does not switch is refused.
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <set>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "flow/Characteriser.h"
#include "flow/SlewPart.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"
#include "table/PvtTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
const char* const kCell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1";

bool isTiming(const Measurement& r) { return r.unit == "s"; }

Corner pointAt(const Corner& c, double lowlv) {
  for (const Corner& p : c.points())
    if (std::fabs(p.supplies.at("LOWLVPWR").front() - lowlv) < 1e-9) return p;
  ADD_FAILURE() << "no point LOWLVPWR=" << lowlv;
  return c;
}
}  // namespace

TEST(LevelShifter, TwoSuppliesSwitchesAt0p90AndNoSwitchAt0p70) {
  const std::string cornerFile = test::casesDir() + "/flow/lsbuf-two-supplies.corner";
  Corner corner = CornerReader::read(cornerFile);
  ASSERT_EQ(corner.supplyPoints().size(), 2u);
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  CharacterisationResult res = flow.characterise(kCell, corner, {}, SlewPart::parse("7/7"));

  // The input swings to, and is timed at half of, the input rail; the output at VPWR.
  EXPECT_NE(res.deck.text.find("let vin_now = $rail_LOWLVPWR_v"), std::string::npos);
  EXPECT_NE(res.deck.text.find("let vin_th = 0.5*vin_now"), std::string::npos);
  EXPECT_NE(res.deck.text.find("let vout_th = 0.5*vdd_now"), std::string::npos);
  EXPECT_NE(res.deck.text.find("let pv2 = 1*vin_now"), std::string::npos);

  std::map<std::string, std::map<std::string, size_t>> status;   // rails -> status -> timing rows
  std::set<std::string> leakRails;
  for (const auto& r : res.rows) {
    if (isTiming(r)) {
      ++status[r.rails][r.status];
      if (r.rails == "LOWLVPWR=0.9" && r.status == "ok") {
        EXPECT_GT(r.value, 0.0) << r.measure;
        EXPECT_LT(r.value, 1e-7) << r.measure;
      }
      if (r.status != "ok") {
        EXPECT_EQ(r.value, 0.0) << "a failed point carries no number: " << r.measure;
      }
    }
    if (r.table == "leakage_power") {
      EXPECT_EQ(r.status, "ok") << r.when << " " << r.rails;
      leakRails.insert(r.rails);
    }
    if (r.table == "rise_capacitance" || r.table == "fall_capacitance") {
      EXPECT_EQ(r.status, "ok") << r.rails;
      // the input charge per volt of the input rail: a few fF, at both rail voltages
      EXPECT_GT(r.value, 1e-15) << r.rails;
      EXPECT_LT(r.value, 2e-14) << r.rails;
    }
  }
  // 7 loads x cell_rise, rise_transition, cell_fall, fall_transition at each rail voltage
  EXPECT_EQ(status["LOWLVPWR=0.9"]["ok"], 28u);
  EXPECT_EQ(status["LOWLVPWR=0.9"].size(), 1u);
  EXPECT_EQ(status["LOWLVPWR=0.7"]["no_switch"], 28u);
  EXPECT_EQ(status["LOWLVPWR=0.7"].size(), 1u);
  EXPECT_EQ(leakRails.size(), 2u);

  // Liberty of each point, under a hand-made kit header with a 1x7 template.
  KitLibrary kit = KitLibrary::read(test::casesDir() + "/flow/kit-lsbuf__tt_025C_1v80.lib");
  auto entryAt = [&](const Corner& p) {
    CellEntry e;
    e.model = res.cell;
    e.tables = TableAssembler::assemble(PvtTables::rowsAt(res.rows, p.pvt()), e.model, p.vdds.front(),
                                        p.temps.front(), p.process, "lsbuf");
    e.area = kit.area(kCell);
    return e;
  };
  Corner works = pointAt(corner, 0.90);
  LibertyWriter writer(kit, works);
  std::string lib = writer.writeLibrary(LibertyWriter::libraryName(works, kCell), {entryAt(works)});
  for (const char* want :
       {"is_level_shifter : true;", "level_shifter_type : LH;", "level_shifter_data_pin : true;",
        "input_voltage_range (0.9, 0.9);", "output_voltage_range (1.8, 1.8);", "std_cell_main_rail : true;",
        "related_power_pin : \"LOWLVPWR\";", "related_power_pin : \"VPWR\";", "voltage_map (\"LOWLVPWR\", 0.9);",
        "voltage_map (\"VPWR\", 1.8);", "power_down_function : \"(!LOWLVPWR+!VPWR+VGND)\";"})
    EXPECT_NE(lib.find(want), std::string::npos) << want;
  // The kit characterised 1.28..1.95 V: the run's note names the input rail's
  // two values, this library's its own 0.9 V, never VPWR (1.80 V, inside).
  EXPECT_EQ(corner.rangeNote(), ", LOWLVPWR 0.9 0.7 V outside the kit's 1.28..1.95 V");
  EXPECT_NE(lib.find("; LOWLVPWR 0.9 V outside the kit's 1.28..1.95 V\";"), std::string::npos);
  EXPECT_NE(lib.find(" * OUTSIDE THE KIT'S RANGE: LOWLVPWR 0.9 V outside the kit's 1.28..1.95 V;"), std::string::npos);
  EXPECT_EQ(lib.find("VDD outside"), std::string::npos);
  EXPECT_EQ(lib.find("0.7 V outside"), std::string::npos);
  // The tap cell has no VNB: no pg_pin names it, and LOWLVPWR names no bias pin.
  EXPECT_EQ(lib.find("\"VNB\";"), std::string::npos);
  size_t low = lib.find("pg_pin (\"LOWLVPWR\")");
  ASSERT_NE(low, std::string::npos);
  EXPECT_EQ(lib.substr(low, lib.find('}', low) - low).find("related_bias_pin"), std::string::npos);

  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/level-shifter";
  makeDirs(dir);
  writeFileAtomic(dir + "/lsbuf_0p90.lib", lib);
  std::string out;
  int rc = test::runShell("JS_LIBERTY_FILES=" + dir + "/lsbuf_0p90.lib sta -no_init -no_splash -exit " +
                              test::sourceDir() + "/tcl/read_liberty.tcl 2>&1",
                          out);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("1 files, 0 warnings, 0 errors"), std::string::npos) << out;

  // The point that does not switch gets no Liberty: the writer names the failed point.
  Corner dead = pointAt(corner, 0.70);
  LibertyWriter deadWriter(kit, dead);
  try {
    deadWriter.writeLibrary(LibertyWriter::libraryName(dead, kCell), {entryAt(dead)});
    ADD_FAILURE() << "a no_switch point was written";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1019);
    EXPECT_NE(std::string(e.what()).find("no_switch"), std::string::npos) << e.what();
  }
}
