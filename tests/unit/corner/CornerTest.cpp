#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

TEST(Corner, ReadsLabNominal) {
  Corner c = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  EXPECT_EQ(c.name, "lab-nominal");
  EXPECT_EQ(c.process, "tt");
  ASSERT_EQ(c.vdds.size(), 1u);
  EXPECT_DOUBLE_EQ(c.vdds[0], 1.8);
  EXPECT_DOUBLE_EQ(c.temps[0], 25.0);
  EXPECT_EQ(c.kitCorner, "tt_025C_1v80");
  EXPECT_FALSE(c.extrapolated());
  EXPECT_DOUBLE_EQ(c.supplyVoltage("KAPWR", 1.8), 1.8);  // follows VDD
}

TEST(Corner, ListsUnitsAndSupplyOverride) {
  Corner c = CornerReader::parse(
      "name = sweep\nprocess = ss\nvdd = 0.6V 1.2 1.8V\ntemperature = -55C 25\n"
      "kit_corner = ss_n40C_1v60\nsupply.KAPWR = 1.2V\n",
      "sweep.corner");
  EXPECT_EQ(c.vdds, (std::vector<double>{0.6, 1.2, 1.8}));
  EXPECT_EQ(c.temps, (std::vector<double>{-55, 25}));
  EXPECT_TRUE(c.extrapolated());
  EXPECT_DOUBLE_EQ(c.supplyVoltage("KAPWR", 1.8), 1.2);
}

namespace {
void expectError(const std::string& text, int code, const std::string& where, const std::string& what) {
  try {
    CornerReader::parse(text, "bad.corner");
    FAIL() << "no error for: " << text;
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), code);
    EXPECT_EQ(e.where(), where);
    EXPECT_NE(std::string(e.what()).find(what), std::string::npos) << e.line();
  }
}
}  // namespace

TEST(Corner, ErrorsNameFileAndLine) {
  const std::string ok = "name = x\nprocess = tt\n";
  expectError(ok + "vdd = 1.8mV\ntemperature = 25\nkit_corner = tt_025C_1v80\n", 202, "bad.corner:3",
              "not a number");
  expectError(ok + "vdd = 1.8\ntemperature = 25\n", 211, "bad.corner", "kit_corner");
  expectError(ok + "vdd = 1.8\ntemprature = 25\n", 210, "bad.corner:4", "unknown key");
  expectError("name = x\nprocess = xx\n", 206, "bad.corner:2", "unknown process");
  expectError("name x\n", 204, "bad.corner:1", "key = value");
  EXPECT_THROW(CornerReader::read("/no/such.corner"), FlowError);
}

TEST(Corner, RefineSplitsEachKitIntervalKeepingKitPoints) {
  Corner c = CornerReader::parse(
      "name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
      "slew_refine = 2\nload_refine = 3\n",
      "refine.corner");
  EXPECT_EQ(c.slewRefine, 2);
  EXPECT_EQ(c.loadRefine, 3);
  // The kit's first slew interval (0.01 .. 0.0230506 ns) and load interval.
  CharGrid g = c.scaleGrid(CharGrid{{0.01e-9, 0.0230506e-9, 0.0531329e-9}, {0.0005e-12, 0.0013e-12}});
  ASSERT_EQ(g.slews.size(), 5u);
  EXPECT_DOUBLE_EQ(g.slews[0], 0.01e-9);       // kit points kept exactly
  EXPECT_DOUBLE_EQ(g.slews[2], 0.0230506e-9);
  EXPECT_DOUBLE_EQ(g.slews[4], 0.0531329e-9);
  EXPECT_NEAR(g.slews[1], 0.01518e-9, 1e-16);  // sqrt(0.01 x 0.0230506) = 0.015183 -> 4 digits
  EXPECT_NEAR(g.slews[3], 0.0350e-9, 1e-16);   // sqrt(0.0230506 x 0.0531329) = 0.034996
  ASSERT_EQ(g.loads.size(), 4u);
  EXPECT_NEAR(g.loads[1], 0.0006875e-12, 1e-19);  // 0.0005 x 2.6^(1/3) = 0.00068752
  EXPECT_NEAR(g.loads[2], 0.0009454e-12, 1e-19);  // 0.0005 x 2.6^(2/3) = 0.00094536
  EXPECT_DOUBLE_EQ(g.loads[3], 0.0013e-12);
  expectError("name = x\nslew_refine = 1.5\n", 209, "bad.corner:2", "whole number");
  expectError("name = x\nload_refine = 0\n", 209, "bad.corner:2", "whole number");
}

TEST(Corner, RepeatedKeyIsAnErrorNamingBothLines) {
  // A second vdd used to win silently while the description still said 1.80 V.
  expectError("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\nvdd = 1.2\n", 212,
              "bad.corner:6", "given twice (first on line 3)");
}

TEST(Corner, UnitMayStandApart) {
  Corner c = CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8 V 1.2 V\ntemperature = -40 C 25\n"
                                 "kit_corner = tt_025C_1v80\nsupply.KAPWR = 1.2 V\n",
                                 "spaced.corner");
  EXPECT_EQ(c.vdds, (std::vector<double>{1.8, 1.2}));
  EXPECT_EQ(c.temps, (std::vector<double>{-40, 25}));
  EXPECT_DOUBLE_EQ(c.supplyVoltage("KAPWR", 1.8), 1.2);
  // A stray word still fails, and says which forms are accepted.
  expectError("name = x\nprocess = tt\nvdd = 1.8 volts\n", 202, "bad.corner:3", "1.8V or 1.8 V");
}

TEST(Corner, SummaryComesFromTheValuesNotTheDescription) {
  Corner c = CornerReader::parse("name = x\ndescription = typical, 1.80 V\nprocess = tt\nvdd = 1.2\n"
                                 "temperature = 85\nkit_corner = tt_025C_1v80\nsupply.KAPWR = 1.0\n",
                                 "s.corner");
  EXPECT_EQ(c.summary(), "tt, VDD 1.2 V, 85 C, KAPWR 1 V");
}

TEST(Corner, PointsSplitAMultiPvtCorner) {
  Corner c = CornerReader::parse("name = g\nprocess = tt\nvdd = 0.6 1.8\ntemperature = -40 25\n"
                                 "kit_corner = tt_025C_1v80\n",
                                 "g.corner");
  std::vector<Corner> p = c.points();
  ASSERT_EQ(p.size(), 4u);
  EXPECT_EQ(p[0].name, "g__tt_0p60V_n40C");
  EXPECT_EQ(p[3].name, "g__tt_1p80V_25C");
  EXPECT_EQ(p[1].vdds, (std::vector<double>{0.6}));
  EXPECT_EQ(p[1].temps, (std::vector<double>{25}));
  EXPECT_EQ((PvtPoint{"ss", 0.325, 12.5, {}}).tag(), "ss_0p325V_12p5C");
}

TEST(Corner, KitVoltageRangeIsTheKitsOwnAndOutsideIsSaid) {
  // The range the constants claim is the span of the kit's Liberty files.
  std::string out;
  ASSERT_EQ(test::runShell("for f in " + test::pdkRoot() +
                               "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib; do "
                               "head -c 20000 $f | grep -m1 'nom_voltage'; done",
                           out),
            0);
  double lo = 1e9, hi = -1e9;
  size_t files = 0;
  for (const auto& l : split(out, '\n')) {
    size_t colon = l.find(':');
    if (colon == std::string::npos) continue;
    double v = std::atof(l.c_str() + colon + 1);
    lo = std::min(lo, v);
    hi = std::max(hi, v);
    ++files;
  }
  ASSERT_GE(files, 16u) << out;
  EXPECT_DOUBLE_EQ(lo, Corner::kKitVddMin);
  EXPECT_DOUBLE_EQ(hi, Corner::kKitVddMax);
  Corner cold = CornerReader::read(test::sourceDir() + "/corners/cold-near-threshold.corner");
  EXPECT_TRUE(cold.outsideKitVoltages());
  EXPECT_EQ(cold.rangeNote(), ", VDD 0.6 V outside the kit's 1.28..1.95 V");
  EXPECT_FALSE(CornerReader::read(test::sourceDir() + "/corners/ss_n40C_1v28.corner").outsideKitVoltages());
}

// Issue 60: the note names the supply outside the kit's range and its
// voltage, never "VDD" for another rail, and a point (one library) whose own
// voltages are inside carries none, whatever the corner's other rail values.
namespace {
Corner railCorner(const std::string& vdd, const std::string& rails, const std::string& temperature = "25") {
  return CornerReader::parse("name = r\nprocess = tt\nvdd = " + vdd + "\ntemperature = " + temperature +
                                 "\nkit_corner = tt_025C_1v80\n" + rails,
                             "r.corner");
}
const Corner* pointWith(const std::vector<Corner>& points, const std::string& rail, double volts) {
  for (const Corner& p : points)
    if (std::fabs(p.supplies.at(rail).at(0) - volts) < 1e-9) return &p;
  ADD_FAILURE() << "no point " << rail << " = " << volts;
  return nullptr;
}
}  // namespace

TEST(Corner, OutsideNoteNamesTheSupplyAndItsVoltage) {
  // The corner: VDD 1.80 inside, both input-rail values below 1.28 V.
  Corner c = railCorner("1.80", "supply.LOWLVPWR = 1.20 0.95\n");
  EXPECT_EQ(c.outsideKitSupplies(), (std::vector<std::string>{"LOWLVPWR 1.2 0.95 V"}));
  EXPECT_EQ(c.rangeNote(), ", LOWLVPWR 1.2 0.95 V outside the kit's 1.28..1.95 V");
  EXPECT_EQ(c.rangeNote().find("VDD"), std::string::npos);
  // Each point names its own rail value only.
  std::vector<Corner> points = c.points();
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(pointWith(points, "LOWLVPWR", 1.20)->outsideKitNote(), "LOWLVPWR 1.2 V outside the kit's 1.28..1.95 V");
  EXPECT_EQ(pointWith(points, "LOWLVPWR", 0.95)->outsideKitNote(), "LOWLVPWR 0.95 V outside the kit's 1.28..1.95 V");

  // A rail with one value inside and one outside: the corner names only the
  // one outside; the point at the inside value carries no note at all.
  Corner mixed = railCorner("1.80", "supply.LOWLVPWR = 1.65 0.95\n");
  EXPECT_EQ(mixed.rangeNote(), ", LOWLVPWR 0.95 V outside the kit's 1.28..1.95 V");
  points = mixed.points();
  ASSERT_EQ(points.size(), 2u);
  EXPECT_FALSE(pointWith(points, "LOWLVPWR", 1.65)->outsideKitVoltages());
  EXPECT_EQ(pointWith(points, "LOWLVPWR", 1.65)->rangeNote(), "");
  EXPECT_EQ(pointWith(points, "LOWLVPWR", 0.95)->rangeNote(), ", LOWLVPWR 0.95 V outside the kit's 1.28..1.95 V");

  // VDD itself outside (rail inside), at each end of the range.
  EXPECT_EQ(railCorner("0.60", "supply.LOWLVPWR = 1.65\n").rangeNote(), ", VDD 0.6 V outside the kit's 1.28..1.95 V");
  EXPECT_EQ(railCorner("2.00", "").rangeNote(), ", VDD 2 V outside the kit's 1.28..1.95 V");
  // Two supplies outside, both named; with an extrapolated temperature too.
  EXPECT_EQ(railCorner("0.60", "supply.KAPWR = 1.0\nsupply.LOWLVPWR = 1.65 0.90\n", "150").rangeNote(),
            ", EXTRAPOLATED beyond -40..125 C, VDD 0.6 V, KAPWR 1 V and LOWLVPWR 0.9 V outside the kit's 1.28..1.95 V");
  EXPECT_EQ(railCorner("0.60", "supply.LOWLVPWR = 0.90\n").outsideKitNote(),
            "VDD 0.6 V and LOWLVPWR 0.9 V outside the kit's 1.28..1.95 V");
  // The range's own ends are inside; just past them is outside.
  EXPECT_EQ(railCorner("1.28 1.95", "supply.KAPWR = 1.28 1.95\n").rangeNote(), "");
  EXPECT_EQ(railCorner("1.27 1.96", "supply.KAPWR = 1.28\n").outsideKitSupplies(),
            (std::vector<std::string>{"VDD 1.27 1.96 V"}));
  EXPECT_EQ(railCorner("1.80", "supply.KAPWR = 1.27 1.96\n").outsideKitSupplies(),
            (std::vector<std::string>{"KAPWR 1.27 1.96 V"}));
}

// corners/ls-two-supplies.corner: VPWR 1.60..1.95 V (inside), LOWLVPWR down
// to 0.90 V.  The run names LOWLVPWR's values below 1.28 V; of its points,
// those with LOWLVPWR 1.65 or 1.44 V are all inside and carry no note.
TEST(Corner, LevelShifterCornerNamesItsInputRail) {
  Corner c = CornerReader::read(test::sourceDir() + "/corners/ls-two-supplies.corner");
  EXPECT_EQ(c.rangeNote(), ", LOWLVPWR 1.2 1.08 0.9 V outside the kit's 1.28..1.95 V");
  size_t inside = 0, outside = 0;
  for (const Corner& p : c.points()) {
    double rail = p.supplies.at("LOWLVPWR").at(0);
    if (rail >= 1.28) {
      ++inside;
      EXPECT_EQ(p.rangeNote(), "") << p.name;
    } else {
      ++outside;
      EXPECT_EQ(p.rangeNote(), ", LOWLVPWR " + formatDouble(rail, 6) + " V outside the kit's 1.28..1.95 V") << p.name;
    }
  }
  EXPECT_EQ(inside, 2u * 3 * 2);    // 2 rail values x 3 VPWR x 2 temperatures
  EXPECT_EQ(outside, 3u * 3 * 2);
}
