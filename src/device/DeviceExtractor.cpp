#include "device/DeviceExtractor.h"

#include <cmath>
#include <string>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


constexpr double kBoltzmannOverQ = 8.617333262e-5;   // V/K

std::string where(const IvCurve& c) { return "Id-Vgs at |Vds|=" + formatDouble(c.vds, 6) + " V"; }

// The curve with the diffusion factor divided out (see dibl()).
IvCurve withoutDiffusionFactor(const IvCurve& c, double tempC) {
  IvCurve out = c;
  double f = 1.0 - std::exp(-c.vds / DeviceExtractor::thermalVoltage(tempC));
  for (double& i : out.id) i /= f;
  return out;
}

}  // namespace

double DeviceExtractor::thermalVoltage(double tempC) { return kBoltzmannOverQ * (tempC + 273.15); }

SwingPoint DeviceExtractor::minimumSwing(const IvCurve& c, double idFloor, int window) {
  const int n = static_cast<int>(c.vgs.size());
  double bestSlope = 0;
  SwingPoint best;
  for (int start = 0; start + window <= n; ++start) {
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    bool ok = true;
    for (int k = start; k < start + window; ++k) {
      if (!(c.id[k] > idFloor)) {
        ok = false;
        break;
      }
      double x = c.vgs[k], y = std::log10(c.id[k]);
      sx += x, sy += y, sxx += x * x, sxy += x * y;
    }
    if (!ok) continue;
    double m = window;
    double den = m * sxx - sx * sx;
    if (den <= 0) continue;
    double slope = (m * sxy - sx * sy) / den;   // decades per volt
    if (slope > bestSlope) {
      bestSlope = slope;
      int mid = start + window / 2;
      best.vgs = c.vgs[mid];
      best.id = c.id[mid];
    }
  }
  if (bestSlope <= 0) throw FlowError(1110, where(c), "no rising log(I_d) window above the current floor");
  best.s = 1.0 / bestSlope;
  return best;
}

double DeviceExtractor::currentAt(const IvCurve& c, double vgs) {
  for (size_t k = 1; k < c.vgs.size(); ++k) {
    if (vgs < c.vgs[k - 1] || vgs > c.vgs[k]) continue;
    if (!(c.id[k - 1] > 0 && c.id[k] > 0)) break;
    double t = (vgs - c.vgs[k - 1]) / (c.vgs[k] - c.vgs[k - 1]);
    return std::exp(std::log(c.id[k - 1]) + t * (std::log(c.id[k]) - std::log(c.id[k - 1])));
  }
  throw FlowError(1113, where(c), "no positive current at vgs=" + formatDouble(vgs, 6));
}

double DeviceExtractor::vgsAt(const IvCurve& c, double id) {
  for (size_t k = 1; k < c.vgs.size(); ++k) {
    if (!(c.id[k - 1] > 0 && c.id[k] > 0)) continue;
    if (c.id[k - 1] <= id && c.id[k] >= id) {
      double l0 = std::log(c.id[k - 1]), l1 = std::log(c.id[k]);
      double t = l1 > l0 ? (std::log(id) - l0) / (l1 - l0) : 0.0;
      return c.vgs[k - 1] + t * (c.vgs[k] - c.vgs[k - 1]);
    }
  }
  throw FlowError(1114, where(c), "current " + formatDouble(id, 4) + " A never reached");
}

double DeviceExtractor::dibl(const IvCurve& lowRaw, const IvCurve& highRaw, double tempC,
                             double idFloor, double* levelOut) {
  if (!(highRaw.vds > lowRaw.vds))
    throw FlowError(1111, where(highRaw), "DIBL needs a higher |Vds| than the low curve");
  IvCurve low = withoutDiffusionFactor(lowRaw, tempC);
  IvCurve high = withoutDiffusionFactor(highRaw, tempC);
  SwingPoint steep = minimumSwing(low, idFloor);
  double level = steep.id;
  if (high.id.empty() || !(high.id.front() > 0))
    throw FlowError(1115, where(highRaw), "no current at the first gate voltage");
  level = std::max(level, high.id.front() * std::sqrt(10.0));
  double shift = vgsAt(low, level) - vgsAt(high, level);
  if (levelOut) *levelOut = level;
  return shift / (high.vds - low.vds);
}

double DeviceExtractor::thresholdElr(const IvCurve& c) {
  const size_t n = c.vgs.size();
  if (n < 3) throw FlowError(1112, where(c), "too few points");
  double gmMax = 0;
  size_t at = 0;
  for (size_t k = 1; k + 1 < n; ++k) {
    double gm = (c.id[k + 1] - c.id[k - 1]) / (c.vgs[k + 1] - c.vgs[k - 1]);
    if (gm > gmMax) gmMax = gm, at = k;
  }
  if (at == 0 || at + 2 >= n)
    throw FlowError(1116, where(c), "transconductance has no interior maximum");
  return c.vgs[at] - c.id[at] / gmMax - c.vds / 2.0;
}

}  // namespace js
