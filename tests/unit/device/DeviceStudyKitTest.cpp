// The device sweeps on the kit models (ngspice, cached): every value is
// extracted, and the physics the extraction must show is there.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "device/DeviceStudy.h"

using namespace js;

TEST(DeviceStudyKit, ExtractsEverySizeAndTemperature) {
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  DeviceStudyResult r = DeviceStudy::run(paths, DeviceGrid{}, DeviceStudy::defaultVdds(), 2);
  ASSERT_EQ(r.parameters.size(), 11u * 5u);
  for (const auto& p : r.parameters) EXPECT_TRUE(p.failures.empty()) << p.size.label() << " " << p.failures.front();
  for (const auto& p : r.vddParameters)
    EXPECT_TRUE(p.failures.empty()) << p.size.label() << " vdd " << p.vdd << " " << p.failures.front();
  for (const auto& s : r.sizes) {
    // Temperature reached every sweep: S grows with T, V_T falls.
    double sPrev = 0, vtPrev = 10;
    for (double t : r.grid.temps) {
      const auto& p = r.find(s.model, s.w, s.l, t);
      EXPECT_GT(*p.sSat, sPrev) << s.label() << " " << t;
      EXPECT_LT(*p.vt, vtPrev) << s.label() << " " << t;
      sPrev = *p.sSat, vtPrev = *p.vt;
      // S stays above the ideal kT/q ln 10; eta is positive.
      EXPECT_GT(*p.sSat, DeviceExtractor::thermalVoltage(t) * std::log(10.0)) << s.label();
      EXPECT_GT(*p.eta, 0.0) << s.label();
    }
  }
  // The cells' high-V_T PMOS leaks less than pfet_01v8 at the same size.
  const auto& hvt = r.find("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 0.15e-6, 25);
  const auto& svt = r.find("sky130_fd_pr__pfet_01v8", 1e-6, 0.15e-6, 25);
  EXPECT_LT(*hvt.ioff, *svt.ioff);
  EXPECT_GT(*hvt.vt, *svt.vt);
}
