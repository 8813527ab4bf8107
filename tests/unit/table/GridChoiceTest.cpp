// GridChoice: bilinear interpolation as OpenSTA does it, held-back error,
// and the choice of index points on synthetic dense tables.
#include <gtest/gtest.h>

#include <cmath>

#include "table/GridChoice.h"

using namespace js;

namespace {

// A dense cell with one arc whose four tables follow f(slew, load).
CellTables denseCell(const std::vector<double>& slews, const std::vector<double>& loads,
                     double (*f)(double, double)) {
  CellTables t;
  t.cell = "synthetic";
  t.slews = slews;
  t.loads = loads;
  ArcTables a;
  a.arc.pin = "Y";
  a.arc.relatedPin = "A";
  for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    NldmTable n;
    n.name = name;
    n.index1 = slews;
    n.index2 = loads;
    for (double s : slews) {
      n.values.emplace_back();
      n.status.emplace_back();
      for (double l : loads) {
        n.values.back().push_back(f(s, l));
        n.status.back().push_back("ok");
      }
    }
    a.tables.push_back(n);
  }
  t.arcs.push_back(a);
  return t;
}

std::vector<double> axis(double lo, double step, size_t n) {
  std::vector<double> v;
  for (size_t i = 0; i < n; ++i) v.push_back(lo + step * double(i));
  return v;
}

std::vector<size_t> all(size_t n) {
  std::vector<size_t> v;
  for (size_t i = 0; i < n; ++i) v.push_back(i);
  return v;
}

}  // namespace

TEST(GridChoice, BilinearIsExactOnABilinearFunctionAndMatchesHandValues) {
  std::vector<double> xs = {1, 3}, ys = {10, 20};
  std::vector<std::vector<double>> v = {{1, 2}, {5, 8}};
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 1, 10), 1);
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 3, 20), 8);
  // midpoint: mean of the four corners
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 2, 15), 4);
  // along x at y = 10: 1 -> 5
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 2.5, 10), 4);
}

TEST(GridChoice, BilinearTablesNeedOnlyTheForcedEnds) {
  auto f = [](double s, double l) { return 100e-12 + 2 * s + 3e3 * l + 1e12 * s * l * 1e-12; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 9), f);
  GridChoiceResult r = GridChoice::choose(t, all(9), all(9), {0, 8}, {0, 8}, {});
  EXPECT_TRUE(r.metTarget);
  EXPECT_EQ(r.slews.size(), 2u);
  EXPECT_EQ(r.loads.size(), 2u);
  EXPECT_LE(std::fabs(r.worstDelayError), 1e-9);
}

TEST(GridChoice, AKinkAlongSlewGetsAPointAtTheKinkAndNoneAlongLoad) {
  // Delay bends at slew 5e-11 (index 4): linear pieces on either side.
  auto f = [](double s, double l) { return 50e-12 + (s < 5e-11 ? 0.1 * s : 0.1 * 5e-11 + 2.0 * (s - 5e-11)) + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 9), f);
  GridChoice::Options o;
  o.target = 0.02;
  GridChoiceResult r = GridChoice::choose(t, all(9), all(9), {0, 8}, {0, 8}, o);
  EXPECT_TRUE(r.metTarget);
  EXPECT_EQ(r.slewIndex, (std::vector<size_t>{0, 4, 8}));
  EXPECT_EQ(r.loadIndex, (std::vector<size_t>{0, 8}));
  // Without the kink point the held-back error is large: evaluate says so.
  GridChoiceResult ends = GridChoice::evaluate(t, {0, 8}, {0, 8}, o);
  EXPECT_GT(std::fabs(ends.worstDelayError), 0.2);
  EXPECT_NE(ends.worstDelayAt.find("cell_"), std::string::npos);
}

TEST(GridChoice, SmallDelaysAreNotJudgedInPercentButTransitionsAre) {
  // Delay near zero (5 ps) and bent; transition linear.
  auto f = [](double s, double l) { return 5e-12 * (1 + std::sin(s * 1e11)) + 0 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 5), axis(1e-15, 1e-15, 3), f);
  for (auto& tab : t.arcs[0].tables)
    if (tab.name.find("transition") != std::string::npos)
      for (size_t i = 0; i < 5; ++i)
        for (size_t j = 0; j < 3; ++j) tab.values[i][j] = 20e-12 + 1e3 * t.loads[j];
  GridChoiceResult r = GridChoice::evaluate(t, {0, 4}, {0, 2}, {});
  EXPECT_EQ(r.worstDelayError, 0.0);   // every delay <= 10 ps
  EXPECT_LE(std::fabs(r.worstTransitionError), 1e-9);
  EXPECT_TRUE(r.metTarget);
}

TEST(GridChoice, FullAxesStopTheChoiceAndSayTheTargetIsMissed) {
  auto f = [](double s, double l) { return 20e-12 + 1e-12 * std::fabs(std::sin(s * 3e11)) * 30 + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 3), f);
  GridChoice::Options o;
  o.maxPoints = 3;
  GridChoiceResult r = GridChoice::choose(t, {0, 2, 4, 6, 8}, {0, 1, 2}, {0, 8}, {0, 2}, o);
  EXPECT_FALSE(r.metTarget);
  EXPECT_EQ(r.slews.size(), 3u);
  EXPECT_LE(r.loads.size(), 3u);
}

TEST(GridChoice, AFailedDensePointIsRefused) {
  auto f = [](double s, double l) { return 20e-12 + s + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 3), axis(1e-15, 1e-15, 3), f);
  t.arcs[0].tables[2].status[1][1] = "no_switch";
  try {
    GridChoice::choose(t, all(3), all(3), {0, 2}, {0, 2}, {});
    FAIL() << "no error";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("no_switch"), std::string::npos);
  }
}
