// The trip-voltage equations of β-ratio modulation for UDVS: the paper's Eq. 11 example and the
// identities between Eq. 3, 4, 9 and 10.
#include <gtest/gtest.h>

#include <cmath>

#include "fit/TripModel.h"

using js::TripModel;

TEST(TripModel, Eq11PaperExample) {
  // S = 85 mV/decade, I_off,p / I_off,n = 8.97 -> chi = 40.5 mV (β-ratio modulation for UDVS, after Eq. 11).
  EXPECT_NEAR(TripModel::chiEq11(0.085, 8.97) * 1e3, 40.5, 0.1);
}

TEST(TripModel, Eq5SubthresholdExampleAsPrinted) {
  // The paper's 26 mV (S = 82 mV/dec, alpha = 4.3, beta_sub = 4, eta = 127 mV/V)
  // does not recompute; this pins what Eq. 5 as printed gives (reported, not 26).
  double chi = TripModel::chiEq5(0.082, 0.127, 4.3, 4.0);
  EXPECT_NEAR(chi * 1e3, 0.082 * std::log10(4.3 / 4.0) / (2 * 1.127) * 1e3, 1e-9);
  EXPECT_NEAR(chi * 1e3, 1.143, 0.001);
}

TEST(TripModel, Eq4IsHalfVddWhenBalanced) {
  EXPECT_DOUBLE_EQ(TripModel::vmEq4(0.2, 0.085, 0.127, 0.25, 4.0), 0.1);
  // alpha beta = 10: V_M moves up by S / (2 (1 + eta)).
  EXPECT_NEAR(TripModel::vmEq4(0.2, 0.085, 0.127, 2.5, 4.0), 0.1 + 0.085 / (2 * 1.127), 1e-12);
  // Eq. 4's deviation from V_dd/2 uses log(alpha beta), unlike Eq. 5's log(alpha / beta).
  EXPECT_NEAR(std::fabs(TripModel::vmEq4(0.2, 0.082, 0.127, 4.3, 4.0) - 0.1) * 1e3, 44.95, 0.01);
}

TEST(TripModel, Eq3ReducesToEq4WithEqualDevices) {
  for (double vdd : {0.2, 0.4, 1.0})
    EXPECT_NEAR(TripModel::vmEq3(vdd, 0.08, 0.08, 0.05, 0.05, 0.07, 3.57),
                TripModel::vmEq4(vdd, 0.08, 0.05, 0.07, 3.57), 1e-12);
  // Unequal devices: the currents of Eq. 2 balance at the returned V_M.
  double sN = 0.085, sP = 0.078, eN = 0.052, eP = 0.041, alpha = 0.064, beta = 3.57, vdd = 0.3;
  double vm = TripModel::vmEq3(vdd, sN, sP, eN, eP, alpha, beta);
  double ip = beta * alpha * std::pow(10.0, ((vdd - vm) + eP * (-vm)) / sP);
  double in = std::pow(10.0, (vm + eN * (vm - vdd)) / sN);
  EXPECT_NEAR(std::log10(ip / in), 0.0, 1e-12);
}

TEST(TripModel, Eq9AndEq10) {
  EXPECT_NEAR(TripModel::vmEq9(1.8, 0.5, 0.6, 0.25, 4.0, 1.3), TripModel::vmEq10(1.8, 0.5, 0.6), 1e-12);
  EXPECT_NEAR(TripModel::vmEq10(1.2, 0.4, 0.4), 0.6, 1e-12);
  // A stronger pull-up moves V_M up; the velocity-saturated currents balance there.
  double vm = TripModel::vmEq9(1.8, 0.5, 0.6, 0.25, 8.0, 1.3);
  EXPECT_GT(vm, TripModel::vmEq10(1.8, 0.5, 0.6));
  EXPECT_NEAR(0.25 * 8.0 * std::pow(1.8 - vm - 0.6, 1.3), std::pow(vm - 0.5, 1.3), 1e-12);
}

// Issue 50: the region is subthreshold below the lower threshold, whichever
// device has it (0.45 V and 0.60 V in both orders): 0.40 V below both, 0.50 V
// above the lower one only, 1.10 V above their sum.
TEST(TripModel, RegionStandsOnTheLowerThresholdInBothOrders) {
  for (bool nmosLower : {false, true}) {
    const double vtn = nmosLower ? 0.45 : 0.60, vtp = nmosLower ? 0.60 : 0.45;
    EXPECT_STREQ(TripModel::region(0.40, vtn, vtp), "subthreshold") << nmosLower;
    EXPECT_STREQ(TripModel::region(0.50, vtn, vtp), "near-threshold") << nmosLower;
    EXPECT_STREQ(TripModel::region(1.00, vtn, vtp), "near-threshold") << nmosLower;
    EXPECT_STREQ(TripModel::region(1.10, vtn, vtp), "superthreshold") << nmosLower;
  }
}
