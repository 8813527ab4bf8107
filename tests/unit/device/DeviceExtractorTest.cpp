// Extraction on synthetic Id-Vgs curves with known S and eta: an EKV-style
// interpolation I = I0 ln^2(1 + exp((Vgs - V_T + eta Vds) / (2 m kT/q)))
// times the diffusion factor (1 - exp(-Vds / (kT/q))), whose subthreshold
// swing is m (kT/q) ln 10 and whose DIBL shift is exactly eta Vds.
#include <gtest/gtest.h>

#include <cmath>

#include "device/DeviceExtractor.h"
#include "util/Error.h"

using namespace js;

namespace {

IvCurve synthetic(double s, double eta, double vt, double tempC, double vds) {
  double ut = DeviceExtractor::thermalVoltage(tempC);
  double m = s / (ut * std::log(10.0));
  IvCurve c;
  c.vds = vds;
  for (int k = 0; k <= 360; ++k) {
    double vgs = 0.005 * k;
    double u = (vgs - vt + eta * vds) / (2 * m * ut);
    double l = std::log1p(std::exp(u));
    c.vgs.push_back(vgs);
    c.id.push_back(1e-6 * l * l * (1 - std::exp(-vds / ut)));
  }
  return c;
}

struct Case {
  double s, eta, vt, temp;
};

}  // namespace

TEST(DeviceExtractor, RecoversSwingAndDibl) {
  for (Case k : {Case{0.085, 0.127, 0.6, 25.0}, Case{0.070, 0.050, 0.75, -40.0},
                 Case{0.100, 0.030, 0.65, 125.0}}) {
    IvCurve low = synthetic(k.s, k.eta, k.vt, k.temp, 0.05);
    IvCurve high = synthetic(k.s, k.eta, k.vt, k.temp, 1.8);
    EXPECT_NEAR(DeviceExtractor::minimumSwing(low, 1e-30).s / k.s, 1.0, 0.01) << k.s;
    EXPECT_NEAR(DeviceExtractor::minimumSwing(high, 1e-30).s / k.s, 1.0, 0.01) << k.s;
    EXPECT_NEAR(DeviceExtractor::dibl(low, high, k.temp, 1e-30) / k.eta, 1.0, 0.01) << k.eta;
    // At a low supply too (a 0.2 V drain bias against 50 mV).
    IvCurve mid = synthetic(k.s, k.eta, k.vt, k.temp, 0.2);
    EXPECT_NEAR(DeviceExtractor::dibl(low, mid, k.temp, 1e-30) / k.eta, 1.0, 0.01) << k.eta;
  }
}

TEST(DeviceExtractor, DiffusionFactorIsNotDibl) {
  // No DIBL at all: the raw 50 mV curve sits lower only by the diffusion factor.
  IvCurve low = synthetic(0.085, 0.0, 0.6, 25.0, 0.05);
  IvCurve high = synthetic(0.085, 0.0, 0.6, 25.0, 1.8);
  EXPECT_NEAR(DeviceExtractor::dibl(low, high, 25.0, 1e-30), 0.0, 1e-4);
}

TEST(DeviceExtractor, InterpolationAndErrors) {
  IvCurve c = synthetic(0.085, 0.1, 0.6, 25.0, 1.8);
  double i = DeviceExtractor::currentAt(c, 0.3025);
  EXPECT_NEAR(DeviceExtractor::vgsAt(c, i), 0.3025, 1e-9);
  try {
    DeviceExtractor::vgsAt(c, 1.0);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1114);
  }
  IvCurve flat = c;
  for (double& x : flat.id) x = 0;
  try {
    DeviceExtractor::minimumSwing(flat, 1e-20);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1110);
  }
}

TEST(DeviceExtractor, ThresholdByMaxGm) {
  // Linear region with mobility degradation above V_T = 0.5 V: the max-gm
  // tangent meets zero current between V_T and the max-gm point.
  IvCurve c;
  c.vds = 0.05;
  for (int k = 0; k <= 360; ++k) {
    double vgs = 0.005 * k, ov = vgs - 0.5;
    c.vgs.push_back(vgs);
    c.id.push_back(ov > 0 ? 1e-4 * (ov - 0.025) * 0.05 / (1 + 1.5 * ov) * (ov > 0.025) + 1e-12 : 1e-12);
  }
  double vt = DeviceExtractor::thresholdElr(c);
  EXPECT_GT(vt, 0.5 - 0.025);
  EXPECT_LT(vt, 0.56);
}
