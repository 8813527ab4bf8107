// Eq. 8 fit on synthetic velocity-saturated curves with known kappa, V_T, n.
#include <gtest/gtest.h>

#include <cmath>

#include "fit/AlphaPowerFit.h"
#include "util/Error.h"

using namespace js;

namespace {
PowerLawData curve(double kappa, double vt, double n, double w, double from) {
  PowerLawData d;
  d.width = w;
  for (double v = from; v <= 1.8 + 1e-9; v += 0.005) {
    d.vgs.push_back(v);
    d.id.push_back(kappa * w * std::pow(v - vt, n));
  }
  return d;
}
}  // namespace

TEST(AlphaPowerFit, FixedVtIsExact) {
  AlphaPowerResult r = AlphaPowerFit::fitFixedVt(curve(300.0, 0.7, 1.25, 0.42e-6, 0.8), 0.7);
  EXPECT_NEAR(r.kappa / 300.0, 1.0, 1e-9);
  EXPECT_NEAR(r.n, 1.25, 1e-9);
  EXPECT_LT(r.rmsLog, 1e-9);
}

TEST(AlphaPowerFit, RecoversVt) {
  AlphaPowerResult r = AlphaPowerFit::fit(curve(140.0, 0.82, 1.57, 1e-6, 0.95), 0.5, 0.945);
  EXPECT_NEAR(r.vt, 0.82, 1e-4);
  EXPECT_NEAR(r.n, 1.57, 1e-3);
  EXPECT_NEAR(r.kappa / 140.0, 1.0, 1e-3);
}

TEST(AlphaPowerFit, SharedExponent) {
  SharedExponentResult r = AlphaPowerFit::fitSharedExponent(curve(140.0, 0.8, 1.4, 1e-6, 0.9), 0.8,
                                                            curve(420.0, 0.7, 1.4, 0.42e-6, 0.8), 0.7);
  EXPECT_NEAR(r.n, 1.4, 1e-9);
  EXPECT_NEAR(r.kappaA / r.kappaB, 140.0 / 420.0, 1e-9);
}

TEST(AlphaPowerFit, PointBelowVtIsAnError) {
  try {
    AlphaPowerFit::fitFixedVt(curve(300.0, 0.7, 1.25, 0.42e-6, 0.8), 0.9);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1104);
  }
}
