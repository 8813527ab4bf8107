#include "fit/SampleStats.h"

#include <algorithm>
#include <cmath>
#include <random>

namespace js {

double SampleStats::mean(const std::vector<double>& x) {
  if (x.empty()) return 0;
  double s = 0;
  for (double v : x) s += v;
  return s / double(x.size());
}

double SampleStats::sigma(const std::vector<double>& x) {
  if (x.size() < 2) return 0;
  double m = mean(x), s = 0;
  for (double v : x) s += (v - m) * (v - m);
  return std::sqrt(s / double(x.size() - 1));
}

double SampleStats::quantile(std::vector<double> x, double q) {
  if (x.empty()) return 0;
  std::sort(x.begin(), x.end());
  double pos = q * double(x.size() - 1);
  size_t i = size_t(std::floor(pos));
  if (i + 1 >= x.size()) return x.back();
  return x[i] + (pos - double(i)) * (x[i + 1] - x[i]);
}

Interval SampleStats::bootstrapSigma(const std::vector<double>& x, double level, int resamples,
                                     std::uint32_t seed) {
  if (x.size() < 2) return {};
  std::mt19937 gen(seed);
  // Index draws by modulo of the raw generator: std::uniform_int_distribution
  // differs between standard libraries, and the report must not.
  std::vector<double> sigmas, pick(x.size());
  sigmas.reserve(size_t(resamples));
  for (int r = 0; r < resamples; ++r) {
    for (auto& v : pick) v = x[gen() % x.size()];
    sigmas.push_back(sigma(pick));
  }
  double tail = (1 - level) / 2;
  return {quantile(sigmas, tail), quantile(sigmas, 1 - tail)};
}

}  // namespace js
