#include <gtest/gtest.h>

#include <algorithm>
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
  EXPECT_EQ(cold.rangeNote(), ", VDD outside the kit's 1.28..1.95 V");
  EXPECT_FALSE(CornerReader::read(test::sourceDir() + "/corners/ss_n40C_1v28.corner").outsideKitVoltages());
}
