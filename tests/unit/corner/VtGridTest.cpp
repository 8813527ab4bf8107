// Grid files: bands as corners that keep the grid's line numbers in their
// messages, every (VDD, T) a point named from the grid, refusals.
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "corner/VtGrid.h"
#include "util/Error.h"

using namespace js;

namespace {
const char* kGrid =
    "name = g\nprocess = tt\ntemperature = -40 25\nkit_corner = tt_025C_1v80\n"
    "[band lo]\nvdd = 0.5 0.6\nslew_scale = 100\n[band hi]\nvdd = 1.2 1.25 1.3\n";

int codeOf(const std::string& text) {
  try {
    VtGridReader::parse(text, "t.grid");
  } catch (const FlowError& e) {
    return e.code();
  }
  return 0;
}
}  // namespace

TEST(VtGrid, BandsArePointsOfTheGrid) {
  VtGrid g = VtGridReader::parse(kGrid, "t.grid");
  ASSERT_EQ(g.bands.size(), 2u);
  EXPECT_EQ(g.bandNames, (std::vector<std::string>{"lo", "hi"}));
  EXPECT_EQ(g.bands[0].name, "g");
  EXPECT_DOUBLE_EQ(g.bands[0].slewScale, 100);
  EXPECT_DOUBLE_EQ(g.bands[1].slewScale, 1);
  EXPECT_EQ(g.vdds(), (std::vector<double>{0.5, 0.6, 1.2, 1.25, 1.3}));
  EXPECT_EQ(g.points().size(), 10u);
  EXPECT_EQ(g.points()[0].name, "g__tt_0p50V_n40C");
  // A band's own points carry the same names as the grid's.
  EXPECT_EQ(g.bands[1].points()[0].name, "g__tt_1p20V_n40C");
  EXPECT_EQ(g.bandNameOf(1.25), "hi");
  EXPECT_EQ(g.point("tt_1p25V_25C").vdds, (std::vector<double>{1.25}));
  EXPECT_NEAR(g.stepAt(1.27), 0.05, 1e-12);
  EXPECT_FALSE(g.extrapolated());
  // Written back as a corner file, a band reads the same.
  Corner again = CornerReader::parse(cornerFileText(g.bands[0]), "x.corner");
  EXPECT_EQ(again.vdds, g.bands[0].vdds);
  EXPECT_EQ(again.temps, g.bands[0].temps);
  EXPECT_DOUBLE_EQ(again.slewScale, 100);
}

TEST(VtGrid, Refusals) {
  EXPECT_EQ(codeOf("name = g\nprocess = tt\ntemperature = 25\nkit_corner = k\n"), 2405);
  EXPECT_EQ(codeOf("process = tt\n[band a]\nvdd = 1\n"), 2404);
  EXPECT_EQ(codeOf(std::string(kGrid) + "[band lo]\nvdd = 0.9\n"), 2402);
  EXPECT_EQ(codeOf(std::string(kGrid) + "[band x]\nvdd = 1.3\n"), 2408);
  EXPECT_EQ(codeOf(std::string(kGrid) + "[band\n"), 2401);
  EXPECT_EQ(codeOf(std::string(kGrid) + "[band y]\nname = y\nvdd = 1.9\n"), 2403);
  // The band's corner keeps the grid file's line numbers.
  try {
    VtGridReader::parse(std::string(kGrid) + "[band z]\nvdd = 1.9\nbogus = 1\n", "t.grid");
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 210);
    EXPECT_EQ(e.where(), "t.grid:12");
  }
  VtGrid g = VtGridReader::parse(kGrid, "t.grid");
  EXPECT_THROW(g.point("tt_1p27V_25C"), FlowError);
  EXPECT_THROW(g.bandOf(0.7), FlowError);
  // Shared keys are shared: a band may not give them again.
  EXPECT_EQ(codeOf(std::string(kGrid) + "[band hot]\nvdd = 1.9\ntemperature = 150\n"), 212);
  EXPECT_TRUE(VtGridReader::parse("name = h\nprocess = tt\nkit_corner = k\n[band a]\nvdd = 1\ntemperature = 150\n",
                                  "h.grid").extrapolated());
}

TEST(VtGrid, LabGridHoldsTheIssueVoltages) {
  VtGrid g = VtGridReader::read(test::sourceDir() + "/corners/lab-vt.grid");
  std::vector<double> want = {0.30, 0.35, 0.40, 0.45, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.05, 1.10, 1.15,
                              1.20, 1.25, 1.30, 1.35, 1.40, 1.45, 1.50, 1.55, 1.60, 1.70, 1.80, 1.90, 1.95};
  ASSERT_EQ(g.vdds().size(), want.size());
  for (size_t i = 0; i < want.size(); ++i) EXPECT_NEAR(g.vdds()[i], want[i], 1e-9);
  EXPECT_EQ(g.temps(), (std::vector<double>{-40, 0, 25, 85, 125}));
  for (double v = 1.0; v < 1.6; v += 0.05) EXPECT_NEAR(g.stepAt(v + 0.01), 0.05, 1e-9);
}

// Issue 50: the datasheet's few VDDs (delay against temperature) are the grid
// VDDs nearest to 0.6, 1.2 and 1.8 V, whether the nearer neighbour lies below
// (0.55 V, 0.05 away, against 0.70 V) or above (0.65 V against 0.50 V).
TEST(VtGrid, NearestVddBelowOrAbove) {
  auto grid = [](const std::string& low, const std::string& high) {
    return VtGridReader::parse("name = n\nprocess = tt\ntemperature = 25\nkit_corner = tt_025C_1v80\n[band lo]\nvdd = " +
                                   low + "\n[band hi]\nvdd = " + high + "\n",
                               "n.grid");
  };
  VtGrid below = grid("0.55 0.70", "1.15 1.30 1.75");
  EXPECT_DOUBLE_EQ(below.nearestVdd(0.6), 0.55);
  EXPECT_DOUBLE_EQ(below.nearestVdd(1.2), 1.15);
  EXPECT_DOUBLE_EQ(below.nearestVdd(1.8), 1.75);
  VtGrid above = grid("0.50 0.65", "1.10 1.25 1.80");
  EXPECT_DOUBLE_EQ(above.nearestVdd(0.6), 0.65);
  EXPECT_DOUBLE_EQ(above.nearestVdd(1.2), 1.25);
  EXPECT_DOUBLE_EQ(above.nearestVdd(1.8), 1.80);
  // Outside the grid: its end.
  EXPECT_DOUBLE_EQ(above.nearestVdd(0.2), 0.50);
  EXPECT_DOUBLE_EQ(above.nearestVdd(2.0), 1.80);
}
