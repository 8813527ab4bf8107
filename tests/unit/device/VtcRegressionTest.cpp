// V_M of lpflow_clkinvkapwr_2 from the looping VTC deck (the one `joulescale
// trip` runs: every VDD and temperature in one session) against a direct DC
// sweep, one ngspice run per point with no loop, whose crossing is found
// here from the written curve.  Catches a loop that does not apply VDD or
// temperature, and a meas that reads the wrong crossing.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "device/DeviceStudy.h"
#include "device/InvertingStage.h"
#include "device/VtcSweep.h"
#include "sim/RunCache.h"

using namespace js;

namespace {

struct Fixture {
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  RunCache cache{paths.cacheDir, RunCache::modelIdentity(paths.modelDir())};
  CellModel cell;
  InvertingStage stage;
  Fixture() {
    cell = makeCellModel(NetlistReader::readCell(paths.netlist(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
    cell.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
    stage = StageFinder::find(cell).at(0);
  }
};

}  // namespace

TEST(VtcRegression, LoopDeckMatchesDirectSweeps) {
  Fixture f;
  VtcGrid grid;
  grid.vdds = DeviceStudy::defaultVdds();
  bool hit = false;
  double seconds = 0;
  std::string dir = f.cache.runOrReuse(VtcSweep::writeDeck(f.cell, f.stage, grid, f.paths.modelLib()),
                                       {VtcSweep::resultFile}, "clkinvkapwr_2 VTC", hit, seconds);
  auto points = VtcSweep::read(WrdataTable::read(dir + "/" + VtcSweep::resultFile), grid, dir);

  // 1.8 V and 0.4 V as the issue asks; 125 C as well, where a loop that
  // never applies the temperature would be caught.
  for (double temp : {25.0, 125.0})
    for (double vdd : {1.8, 0.4}) {
      const VtcPoint* loop = nullptr;
      for (const auto& p : points)
        if (std::fabs(p.vdd - vdd) < 1e-9 && p.temp == temp) loop = &p;
      ASSERT_NE(loop, nullptr);
      ASSERT_TRUE(loop->ok()) << loop->status;
      std::string pdir = f.cache.runOrReuse(
          VtcSweep::writePointDeck(f.cell, f.stage, vdd, temp, grid.steps, f.paths.modelLib()),
          {VtcSweep::pointFile}, "clkinvkapwr_2 VTC point", hit, seconds);
      WrdataTable curve = WrdataTable::read(pdir + "/" + VtcSweep::pointFile);
      ASSERT_EQ(curve.rows(), size_t(grid.steps + 1));
      double vm = VtcSweep::crossing(curve.column("vin"), curve.column("vout"));
      // Same circuit, same grid, both linear interpolation: they differ only
      // by the 7 digits meas prints (measured: at most 0.04 uV).
      EXPECT_NEAR(loop->vm, vm, 1e-6) << "vdd " << vdd << " temp " << temp;
      EXPECT_NEAR(loop->voutLowIn, curve.column("vout").front(), 1e-5);
    }
  // The plain netlist's V_M at 25 C (measured 838.1 mV at 1.8 V, 186.0 mV at 0.4 V):
  // a change of models, netlist or deck shows here first.
  for (const auto& p : points) {
    if (p.temp != 25.0) continue;
    if (std::fabs(p.vdd - 1.8) < 1e-9) {
      EXPECT_NEAR(p.vm, 0.8381, 0.0005);
    } else if (std::fabs(p.vdd - 0.4) < 1e-9) {
      EXPECT_NEAR(p.vm, 0.1860, 0.0005);
    }
  }
}
