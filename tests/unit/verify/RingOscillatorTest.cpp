// The ring-oscillator proof (src/verify/RingOscillator): 4 lpflow_clkinvkapwr_2
// closed through nand2_1, one transistor-level ngspice run against OpenSTA's
// loop delay on our lab-nominal Liberty (product path, shared test cache):
// f = 1/(2 (N+1) d) (delay and power variations in 90nm CMOS, Eq. 6) within 10 % (requirements, Proof).
#include <gtest/gtest.h>

#include <cmath>

#include "LabLibrary.h"
#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "verify/RingOscillator.h"

using namespace js;

namespace {

RingOscillator ring(int inverters = 4) {
  FlowPaths p = FlowPaths::fromEnvironment(test::testCache());
  return RingOscillator(p.netlist(), p.modelLib(), test::testCache(), RunCache::modelIdentity(p.modelDir()), inverters);
}

}  // namespace

TEST(RingOscillator, CrossingsAreInterpolated) {
  std::vector<double> t = {0, 1, 2, 3, 4}, v = {0, 1, 2, 1, 0};
  auto c = RingOscillator::crossings(t, v, 1.5);
  ASSERT_EQ(c.size(), 2u);
  EXPECT_DOUBLE_EQ(c[0].first, 1.5);
  EXPECT_EQ(c[0].second, +1);
  EXPECT_DOUBLE_EQ(c[1].first, 2.5);
  EXPECT_EQ(c[1].second, -1);
}

TEST(RingOscillator, RefusesAnOddOrShortRing) {
  for (int n : {3, 2, 5}) {
    try {
      ring(n);
      FAIL() << n << " inverters accepted";
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), 2060);
    }
  }
}

TEST(RingOscillator, DeckIsTheKitRing) {
  RingOscillator r = ring(6);
  Corner c = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  std::string deck = r.deck(c, 1e-12, 5e-9, 0.1e-9);
  EXPECT_NE(deck.find(".subckt sky130_fd_sc_hd__nand2_1 "), std::string::npos);
  EXPECT_NE(deck.find(".subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 "), std::string::npos);
  EXPECT_NE(deck.find("V_KAPWR KAPWR 0 1.8"), std::string::npos) << deck;
  EXPECT_NE(deck.find("X0 n6 en "), std::string::npos) << deck;   // the loop closes on the NAND's A
  EXPECT_NE(deck.find("X6 n5 "), std::string::npos) << deck;
  EXPECT_EQ(deck.find("X7 "), std::string::npos);
  EXPECT_NE(deck.find("wrdata ring.txt time v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6)"), std::string::npos);
  std::string v = r.openVerilog("js_ring");
  EXPECT_NE(v.find("sky130_fd_sc_hd__nand2_1 uload (.A(out), .B(en), .Y(nload));"), std::string::npos) << v;
}

TEST(RingOscillator, LabNominalFrequencyWithinTenPercent) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1 && command -v ngspice >/dev/null 2>&1"), 0)
      << "sta or ngspice is not on PATH";
  const std::string lib = test::labLibrary(
      "js_ring_lab", "lab-nominal", {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"});
  Corner c = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  RingResult r = ring().run(c, {lib}, "js_ring_lab/sta");
  EXPECT_EQ(r.spice.periods, RingOscillator::kCountPeriods);
  EXPECT_GT(r.spice.frequency, 1e9);
  ASSERT_EQ(r.spice.stageRise.size(), 5u);
  for (size_t k = 0; k < 5; ++k) {
    EXPECT_GT(r.spice.stageRise[k], 0) << k;
    EXPECT_GT(r.spice.stageFall[k], 0) << k;
    EXPECT_GT(r.sta.stageRise[k], 0) << k;
    EXPECT_GT(r.sta.stageFall[k], 0) << k;
  }
  // the stages' delays add up to the period (ngspice) and the loop (OpenSTA)
  double spiceSum = 0, staSum = 0;
  for (size_t k = 0; k < 5; ++k) spiceSum += r.spice.stageRise[k] + r.spice.stageFall[k], staSum += r.sta.stageRise[k] + r.sta.stageFall[k];
  EXPECT_NEAR(spiceSum, r.spice.period, 0.01 * r.spice.period);
  EXPECT_NEAR(staSum, r.sta.loopRise + r.sta.loopFall, 1e-15);
  // delay and power variations in 90nm CMOS, Eq. 6, with N + 1 = 5 stages
  EXPECT_NEAR(r.sta.frequency, 1.0 / (2 * 5 * r.sta.stageDelay), 1e-6 * r.sta.frequency);
  EXPECT_LE(std::fabs(r.error), 0.10) << "ngspice " << r.spice.frequency << " Hz, OpenSTA " << r.sta.frequency << " Hz";
  std::string report = ringReport({RingRow{r, {}}}, {"a note"}, "make ring");
  EXPECT_NE(report.find("| lab-nominal | 1.80 | 25 |"), std::string::npos) << report;
  EXPECT_NE(report.find("- a note"), std::string::npos);
  EXPECT_NE(report.find("- Gate `ring-error-lab-nominal`: "), std::string::npos) << report;
}

TEST(RingOscillator, CommandNeedsACornerBeforeItsLiberty) {
  try {
    test::callCommand({"ring", "--lib", "x.lib"});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 21);
    EXPECT_NE(e.line().find("--lib follows its --corner"), std::string::npos);
  }
}
