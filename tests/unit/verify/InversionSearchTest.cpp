// Crossings of d(T_hot) - d(T_cold) over grid VDDs: one, none, several, a
// zero on a grid VDD, gaps; never an end of the range when there is none.
// And the report's two gates.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "util/ReportFigure.h"
#include "verify/InversionSearch.h"

using namespace js;

TEST(InversionSearch, LinearCrossings) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::vector<double> v = {1.0, 1.1, 1.2, 1.3};
  auto one = InversionSearch::linearCrossings(v, {-3, -1, 1, 3});
  ASSERT_EQ(one.size(), 1u);
  EXPECT_NEAR(one[0], 1.15, 1e-5);
  EXPECT_TRUE(InversionSearch::linearCrossings(v, {1, 2, 3, 4}).empty());   // none: not clamped to 1.0 or 1.3
  auto two = InversionSearch::linearCrossings(v, {-1, 1, 1, -3});
  ASSERT_EQ(two.size(), 2u);
  EXPECT_NEAR(two[0], 1.05, 1e-5);
  EXPECT_NEAR(two[1], 1.225, 1e-5);
  auto zero = InversionSearch::linearCrossings(v, {-1, 0, 1, 2});
  ASSERT_EQ(zero.size(), 1u);
  EXPECT_NEAR(zero[0], 1.1, 1e-12);
  auto gap = InversionSearch::linearCrossings(v, {-1, nan, nan, 1});   // bracket across a missing point
  ASSERT_EQ(gap.size(), 1u);
  EXPECT_NEAR(gap[0], 1.15, 1e-5);
}

namespace {

InversionRow row(const std::string& arc, std::vector<double> differenceSteps, bool pass) {
  InversionRow r;
  r.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  r.arc = arc;
  r.table = "cell_fall";
  r.pair = {-40, 25};
  r.vddMin = 1.15;
  r.vddMax = 1.4;
  for (size_t k = 0; k < differenceSteps.size(); ++k) {
    r.liberty.crossings.push_back(1.2);
    r.direct.crossings.push_back(1.2 + 0.05 * differenceSteps[k]);
  }
  r.differenceSteps = differenceSteps;
  r.pass = pass;
  r.verdict = pass ? "pass" : "fail";
  return r;
}

const ReportFigure* gate(const std::vector<ReportFigure>& figures, const std::string& id) {
  for (const auto& f : figures)
    if (f.id == id) return &f;
  return nullptr;
}

}  // namespace

// reports/inversion.md's two figures are accuracy gates (within one grid step);
// the worst difference is the largest whichever row comes first.
TEST(InversionSearch, ReportGatesTakeTheWorstRowInEitherOrder) {
  for (bool worstFirst : {false, true}) {
    std::vector<InversionRow> rows = {row("A ^ -> Y", {0.2}, true), row("A v -> Y", {1.01}, false)};
    if (worstFirst) std::swap(rows[0], rows[1]);
    auto figures = ReportFigure::parse(InversionSearch::markdown(rows, "g.grid"));
    const ReportFigure* worst = gate(figures, "inversion-worst-difference");
    const ReportFigure* disagreeing = gate(figures, "inversion-rows-disagreeing");
    ASSERT_NE(worst, nullptr);
    ASSERT_NE(disagreeing, nullptr);
    EXPECT_TRUE(worst->gate && disagreeing->gate);
    EXPECT_DOUBLE_EQ(worst->value, 1.01) << worstFirst;
    EXPECT_FALSE(worst->met());
    EXPECT_DOUBLE_EQ(disagreeing->value, 1) << worstFirst;   // the one planted row among passing ones
    EXPECT_FALSE(disagreeing->met());
  }
  auto figures = ReportFigure::parse(InversionSearch::markdown({row("A ^ -> Y", {0.99}, true), row("A v -> Y", {}, true)}, "g.grid"));
  ASSERT_NE(gate(figures, "inversion-worst-difference"), nullptr);
  EXPECT_TRUE(gate(figures, "inversion-worst-difference")->met());
  EXPECT_TRUE(gate(figures, "inversion-rows-disagreeing")->met());
}
