// Working-inverter classification and reading the VTC result table (no ngspice).
#include <gtest/gtest.h>

#include <sstream>

#include "device/VtcSweep.h"
#include "util/Error.h"

using namespace js;

TEST(VtcSweep, Classify) {
  VtcPoint p;
  p.vdd = 0.2;
  p.vm = 0.09;
  p.gain = 7.4;
  p.voutLowIn = 0.199;
  p.voutHighIn = 0.001;
  VtcSweep::classify(p);
  EXPECT_EQ(p.status, "ok");
  p.gain = 0.9;
  VtcSweep::classify(p);
  EXPECT_EQ(p.status, "gain_below_1");
  p.gain = 2.6;
  p.voutHighIn = 0.03;   // 15 % of VDD: not a full swing
  VtcSweep::classify(p);
  EXPECT_EQ(p.status, "no_full_swing");
  p.vm = 1e30;           // the deck's preset: meas found no crossing
  VtcSweep::classify(p);
  EXPECT_EQ(p.status, "no_crossing");
  EXPECT_FALSE(p.ok());
}

TEST(VtcSweep, ReadChecksTheGrid) {
  VtcGrid g;
  g.vdds = {0.2, 1.8};
  g.temps = {25};
  std::string head = "pt_index pt_index vdd_pt temp_pt vm gain_pk vout_lo_in vout_hi_in vin_last\n";
  std::string good = head + "0 0 0.2 25 0.0885 7.39 0.1999 1e-5 0.2\n1 1 1.8 25 0.838 18.3 1.8 1e-6 1.8\n";
  auto pts = VtcSweep::read(WrdataTable::parse(good, "g"), g, "g");
  ASSERT_EQ(pts.size(), 2u);
  EXPECT_TRUE(pts[0].ok());
  EXPECT_DOUBLE_EQ(pts[1].vm, 0.838);
  std::string shortSweep = head + "0 0 0.2 25 0.0885 7.39 0.1999 1e-5 0.19\n1 1 1.8 25 0.838 18.3 1.8 1e-6 1.8\n";
  EXPECT_THROW(VtcSweep::read(WrdataTable::parse(shortSweep, "s"), g, "s"), FlowError);
  std::string wrongTemp = head + "0 0 0.2 85 0.0885 7.39 0.1999 1e-5 0.2\n1 1 1.8 25 0.838 18.3 1.8 1e-6 1.8\n";
  EXPECT_THROW(VtcSweep::read(WrdataTable::parse(wrongTemp, "t"), g, "t"), FlowError);
}

TEST(VtcSweep, Crossing) {
  EXPECT_NEAR(VtcSweep::crossing({0, 0.1, 0.2}, {0.2, 0.15, 0.0}), 0.1 + 0.1 * 0.05 / 0.25, 1e-12);
  EXPECT_THROW(VtcSweep::crossing({0, 0.1}, {0.5, 0.4}), FlowError);
}
