// Issue 13 in CI: the V/T models of lpflow_clkinvkapwr_2 and
// lpflow_isobufsrc_4 (tests/cases/vt-model/, copies of `make vt-model`'s
// output) against direct ngspice runs (one process per point, .temp, fixed
// supplies) at two (VDD, T) points the fit never saw: 0.75 V at 0 C and
// 1.25 V at 85 C, two off-grid (slew, load) points per arc.  The bar is the
// mission's: every point switches, |error| <= 5 % on delay and transition.
#include <gtest/gtest.h>

#include <cmath>

#include "../TestSupport.h"
#include "cell/CellModelFile.h"
#include "flow/FlowPaths.h"
#include "verify/VtHeldOut.h"

namespace js {
namespace {

void checkCell(const std::string& cell) {
  VtCellModel m = VtModelFile::read(test::casesDir() + "/vt-model/sky130_fd_sc_hd__" + cell + ".vtm");
  CellModel cm = CellModelFile::parse(m.cellModelText, cell);
  VtHeldOut check(FlowPaths::fromEnvironment(test::testCache()), 2);
  auto points = check.check(m, cm, {{0.75, 0.0}, {1.25, 85.0}}, 2);
  ASSERT_FALSE(points.empty());
  for (const auto& p : points) {
    std::string at = p.arc + " at " + std::to_string(p.vdd) + " V " + std::to_string(p.temp) + " C slew " +
                     std::to_string(p.slew) + " load " + std::to_string(p.load) + " (" + p.region + ")";
    ASSERT_EQ(p.status, "ok") << at << ": " << p.direct.status << " " << p.direct.detail;
    EXPECT_FALSE(p.extrapolated) << at;
    EXPECT_TRUE(std::isfinite(p.modelDelay) && std::isfinite(p.modelTransition)) << at;
    if (!p.small) EXPECT_LE(std::fabs(p.delayError), 0.05) << at << " delay: model " << p.modelDelay << " direct " << p.direct.delay;
    EXPECT_LE(std::fabs(p.transitionError), 0.05) << at << " transition: model " << p.modelTransition << " direct "
                                                  << p.direct.transition;
  }
}

TEST(VtHeldOut, ClkinvkapwrAtTwoHeldOutPoints) { checkCell("lpflow_clkinvkapwr_2"); }
TEST(VtHeldOut, IsobufsrcAtTwoHeldOutPoints) { checkCell("lpflow_isobufsrc_4"); }

}  // namespace
}  // namespace js
