// Crossings of d(T_hot) - d(T_cold) over grid VDDs: one, none, several, a
// zero on a grid VDD, gaps; never an end of the range when there is none.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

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
