// AxisCoverage: a query off a table's axes is named, one inside is not.
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "verify/AxisCoverage.h"

using namespace js;

TEST(AxisCoverage, SlewOrLoadOutsideTheTableAxesIsNamed) {
  // The golden mini inverter: slews 0.01..0.1 ns, loads 0.001..0.016 pF.
  AxisCoverage c(test::casesDir() + "/liberty/writer/mini_inv.lib");
  const std::string cell = "sky130_fd_sc_hd__mini_inv";
  EXPECT_EQ(c.outside(cell, "A", "Y", 5e-11, 2e-15), "");
  EXPECT_EQ(c.outside(cell, "A", "Y", 1e-11, 1e-15), "");   // the axis ends themselves
  std::string below = c.outside(cell, "A", "Y", 5e-12, 2e-15);
  EXPECT_NE(below.find("slew 5e-12 s below the axis start 1e-11 s"), std::string::npos) << below;
  std::string beyond = c.outside(cell, "A", "Y", 5e-11, 2e-14);
  EXPECT_NE(beyond.find("load 2e-14 F beyond the axis end 1.6e-14 F"), std::string::npos) << beyond;
}

TEST(AxisCoverage, EveryStageOfAChainPathIsChecked) {
  AxisCoverage c(test::casesDir() + "/liberty/writer/mini_inv.lib");
  ChainSpec chain{"two inverters", {{"sky130_fd_sc_hd__mini_inv", "A", "Y", {}}, {"sky130_fd_sc_hd__mini_inv", "A", "Y", {}}}};
  StaPath p;
  p.found = true;
  p.stages = {{"u1/Y", true, 3e-11, 2e-11}, {"u2/Y", false, 6e-11, 3e-11}};
  EXPECT_EQ(c.outsideChain(chain, p, 5e-11, 2e-15), "");
  p.stages[0].slew = 3e-10;   // u1 drives u2 with a slower edge than u2's slew axis holds
  std::string s = c.outsideChain(chain, p, 5e-11, 2e-15);
  EXPECT_NE(s.find("u2: slew 3e-10 s beyond the axis end 1e-10 s"), std::string::npos) << s;
  EXPECT_EQ(s.find("u1"), std::string::npos) << s;
}
