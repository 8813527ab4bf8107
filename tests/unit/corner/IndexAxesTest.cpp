// IndexAxes: the axes file of chosen index points, its errors, and the
// grid the flow measures a cell on.
#include <gtest/gtest.h>

#include <algorithm>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "corner/IndexAxes.h"
#include "liberty/KitLibrary.h"
#include "util/Error.h"

using namespace js;

namespace {

int codeOf(const std::string& text) {
  try {
    IndexAxes::parse(text, "x.axes");
  } catch (const FlowError& e) {
    return e.code();
  }
  return 0;
}

}  // namespace

TEST(IndexAxes, ReadsTheFileAndWritesItBackTheSame) {
  IndexAxes a = IndexAxes::read(test::casesDir() + "/grid-choice/mini.axes");
  ASSERT_NE(a.cell("sky130_fd_sc_hd__mini_inv"), nullptr);
  const CellAxes& c = *a.cell("sky130_fd_sc_hd__mini_inv");
  EXPECT_EQ(c.slews, (std::vector<double>{1e-11, 1e-10}));
  EXPECT_EQ(c.loads.size(), 3u);
  EXPECT_EQ(c.denseSlews, 25u);
  EXPECT_DOUBLE_EQ(c.worstDelayError, -0.0123);
  EXPECT_EQ(c.worstDelayAt, "cell_fall A->Y at slew 5e-11 s load 2e-15 F");
  EXPECT_DOUBLE_EQ(a.spanSlewMin, 7.9e-8);
  IndexAxes b = IndexAxes::parse(a.toText(), "again");
  EXPECT_EQ(b.toText(), a.toText());
  EXPECT_EQ(a.cell("nand2"), nullptr);
}

TEST(IndexAxes, BadFilesNameTheLine) {
  EXPECT_EQ(codeOf("slews 1 2\n"), 3003);
  EXPECT_EQ(codeOf("cell c\nslews 2 1\nloads 1 2\n"), 3004);
  EXPECT_EQ(codeOf("cell c\nslews 1 x\n"), 3001);
  EXPECT_EQ(codeOf("cell c\nslews 1 2\n"), 3007);
  EXPECT_EQ(codeOf("cell c\nfoo 1\n"), 3006);
  EXPECT_EQ(codeOf("cell c\nslews 1\n"), 3002);
  EXPECT_EQ(codeOf("cell c\nslews 1 2 3 4 5 6 7 8 9 10 11 12 13 14\nloads 1 2\n"), 3005);
  try {
    IndexAxes::read("/nonexistent.axes");
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3000);
  }
}

TEST(IndexAxes, TheCornerNamesTheFileAndTheFlowTakesTheCellsAxes) {
  Corner c = CornerReader::parse("name = m\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
                                 "axes = mini.axes\n",
                                 test::casesDir() + "/grid-choice/m.corner");
  EXPECT_EQ(c.axesFile, test::casesDir() + "/grid-choice/mini.axes");
  CharGrid kit{{1e-11, 5e-11, 1e-10}, {1e-15, 1e-14}};
  CharGrid g = IndexAxes::gridFor(c, "sky130_fd_sc_hd__mini_inv", kit);
  EXPECT_EQ(g.slews, (std::vector<double>{1e-11, 1e-10}));
  EXPECT_EQ(g.loads, (std::vector<double>{1e-15, 4e-15, 1.6e-14}));
  // A cell the file does not list: the kit grid as the corner says.
  EXPECT_EQ(IndexAxes::gridFor(c, "other", kit).slews, kit.slews);
}

TEST(IndexAxes, CandidatesKeepKitPointsNearTheKitAndSpanTheMeasuredRangeFarFromIt) {
  CharGrid kit{{1e-11, 4e-11, 1.6e-10}, {1e-15, 4e-15}};
  Corner near = CornerReader::parse("name = n\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = k\n", "n");
  EXPECT_FALSE(IndexAxes::farFromKit(near));
  CharGrid c = IndexAxes::candidates(near, kit, 0, 0);
  EXPECT_EQ(c.slews, (std::vector<double>{1e-11, 2e-11, 4e-11, 8e-11, 1.6e-10}));
  CharGrid d = IndexAxes::dense(c);
  EXPECT_EQ(d.slews.size(), 9u);
  for (double s : c.slews) EXPECT_NE(std::find(d.slews.begin(), d.slews.end(), s), d.slews.end());

  Corner far = CornerReader::parse("name = f\nprocess = tt\nvdd = 0.6\ntemperature = -40\nkit_corner = k\n", "f");
  EXPECT_TRUE(IndexAxes::farFromKit(far));
  try {
    IndexAxes::candidates(far, kit, 0, 0);
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3008);
  }
  CharGrid f = IndexAxes::candidates(far, kit, 7.9e-8, 2.5e-4);
  ASSERT_EQ(f.slews.size(), 13u);
  EXPECT_DOUBLE_EQ(f.slews.front(), 7.9e-8);
  EXPECT_DOUBLE_EQ(f.slews.back(), 2.5e-4);
  EXPECT_EQ(f.loads.size(), 3u);
}

// A kit corner whose axes file keeps its 13-point grid (`choose-grid
// --all-candidates`, lab-nominal) gives the flow the very numbers it gave
// without the file: the kit's own points bit for bit (the kit comparison and
// the tests look points up exactly), the midpoints as Corner::refineAxis
// computes them, though the file holds 6 digits.
TEST(IndexAxes, AKeptGridIsTheCornersOwnNumbersBitForBit) {
  Corner withAxes = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  ASSERT_FALSE(withAxes.axesFile.empty());
  Corner without = withAxes;
  without.axesFile.clear();
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  IndexAxes axes = IndexAxes::read(withAxes.axesFile);
  ASSERT_FALSE(axes.cells.empty());
  for (const auto& [name, record] : axes.cells) {
    const std::vector<KitArc> arcs = kit.arcs(name);
    ASSERT_FALSE(arcs.empty()) << name;
    const IndexGrid g = kit.delayGrid(name, arcs.front().pin, arcs.front().relatedPin);
    const CharGrid kitGrid{g.inputNetTransition, g.totalOutputNetCapacitance};
    const CharGrid a = IndexAxes::gridFor(withAxes, name, kitGrid), b = IndexAxes::gridFor(without, name, kitGrid);
    EXPECT_EQ(a.slews, b.slews) << name;   // exact, not near
    EXPECT_EQ(a.loads, b.loads) << name;
    // The file's own numbers differ in their last bits for some points.
    EXPECT_EQ(record.slews.size(), a.slews.size());
  }
}
