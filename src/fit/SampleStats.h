// Sample statistics for the Monte Carlo study: mean, sample standard
// deviation (n - 1), and a percentile-bootstrap interval on sigma drawn from
// a fixed-seed generator, so a report is the same on every run.
#pragma once
#include <cstdint>
#include <vector>

namespace js {

struct Interval {
  double low = 0, high = 0;
};

class SampleStats {
public:
  static constexpr std::uint32_t kBootstrapSeed = 15u;
  static constexpr int kBootstrapResamples = 2000;
  static double mean(const std::vector<double>& x);
  // Sample standard deviation; 0 for fewer than two values.
  static double sigma(const std::vector<double>& x);
  // Percentile bootstrap interval on sigma at `level` (0.95: 2.5 % .. 97.5 %).
  static Interval bootstrapSigma(const std::vector<double>& x, double level = 0.95,
                                 int resamples = kBootstrapResamples, std::uint32_t seed = kBootstrapSeed);
  // Linear-interpolated quantile of sorted values, q in [0, 1].
  static double quantile(std::vector<double> x, double q);
};

}  // namespace js
