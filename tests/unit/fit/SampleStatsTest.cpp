#include <gtest/gtest.h>

#include <cmath>

#include "fit/SampleStats.h"

using namespace js;

TEST(SampleStats, MeanAndSampleSigma) {
  std::vector<double> x{2, 4, 4, 4, 5, 5, 7, 9};
  EXPECT_DOUBLE_EQ(SampleStats::mean(x), 5.0);
  EXPECT_NEAR(SampleStats::sigma(x), std::sqrt(32.0 / 7.0), 1e-12);   // n - 1
  EXPECT_EQ(SampleStats::sigma({1.0}), 0.0);
  EXPECT_DOUBLE_EQ(SampleStats::quantile({3, 1, 2}, 0.5), 2.0);
  EXPECT_DOUBLE_EQ(SampleStats::quantile({1, 2}, 0.25), 1.25);
}

TEST(SampleStats, BootstrapIntervalIsFixedAndBracketsSigma) {
  std::vector<double> x;
  for (int i = 0; i < 100; ++i) x.push_back(std::sin(1.7 * i) + 0.3 * std::cos(0.37 * i * i));
  Interval a = SampleStats::bootstrapSigma(x), b = SampleStats::bootstrapSigma(x);
  EXPECT_EQ(a.low, b.low);   // same seed, same interval
  EXPECT_EQ(a.high, b.high);
  double s = SampleStats::sigma(x);
  EXPECT_LT(a.low, s);
  EXPECT_GT(a.high, s);
  // For about normal data the 95 % interval on sigma spans roughly +-14 % at n = 100.
  EXPECT_GT(a.low, 0.7 * s);
  EXPECT_LT(a.high, 1.3 * s);
}
