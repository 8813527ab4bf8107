// Issue 11, the CI sample of `make validate`: clkinvkapwr_2, isobufsrc_4 and
// inputiso0p_1 (and nand2_1 but at the cold corner) characterised at
// lab-nominal, hot-sign-off and cold-near-threshold (each on the grid its corner file gives: chosen axes
// where the corner names an axes file), their Liberty written through the
// product path, and OpenSTA on it against one ngspice process per point at
// kDrawnPerArc fixed-seed off-grid points per arc and input edge and the four
// fixed ones at the middle of the table's corner cells (issue 47): every point
// simulated and inside the table axes, the same output edge on both sides,
// every delay and transition within max(5 %, 2 ps) of the direct run, at
// every size of delay; an arc with no judged point fails.  isobufsrc_4 at
// cold-near-threshold costs about 400 s of
// ngspice CPU for its 13x13 grid with today's deck (3.5 CPU hours estimated
// earlier on a loaded machine, when it was left out; reports/performance.md).
// A cell or arc that reports/unmet.md leaves out of the Liberty is not
// sampled (as `joulescale direct` does); the gates are over the rest.
// And: the cold corner's slew axis starts at or below the fastest fall
// transition the cells produce there.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "LabLibrary.h"
#include "TestSupport.h"
#include "corner/IndexAxes.h"
#include "corner/LeftOut.h"
#include "liberty/LibertyLibrary.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"
#include "verify/DirectSummary.h"

using namespace js;

namespace {

constexpr int kDrawnPerArc = 2;
constexpr size_t kPointsPerArc = kDrawnPerArc + 4;   // and the four table-corner points

std::vector<std::string> sampleCells() {
  return {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
          "sky130_fd_sc_hd__lpflow_inputiso0p_1"};
}

// nand2_1 too where its sessions are cheap (its kit-grid 13x13 at the two
// 1.6-1.8 V corners): its A ^ -> Y at hot-sign-off changes sign in the last
// slew interval, the case of issue 47.
std::vector<std::string> sampleCells(const std::string& corner) {
  std::vector<std::string> cells = sampleCells();
  if (corner != "cold-near-threshold") cells.push_back("sky130_fd_sc_hd__nand2_1");
  return cells;
}

bool haveTools() {
  return std::system("command -v sta >/dev/null 2>&1 && command -v ngspice >/dev/null 2>&1") == 0 &&
         fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

std::string sampleDir(const std::string& corner) { return std::string(JS_BINARY_DIR) + "/corner-sample/" + corner; }

void expectCornerAgrees(const std::string& cornerName) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string dir = sampleDir(cornerName);
  std::string lib = test::labLibrary(dir, cornerName, sampleCells(cornerName));
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/" + cornerName + ".corner");
  DirectAgreement::Options opt;
  opt.jobs = 2;
  opt.workDir = dir + "/sta";
  DirectAgreement check(FlowPaths::fromEnvironment(test::testCache()), opt);
  const LeftOutList leftOut = LeftOutList::readDefault();
  std::vector<CellAgreement> checked;
  for (const auto& cell : sampleCells(cornerName)) {
    if (const LeftOutItem* item = leftOut.cell(corner, cell)) {
      std::printf("not checked, left out: %s\n", item->describe().c_str());
      continue;
    }
    std::vector<LeftOutItem> arcsOut;
    std::vector<DirectPoint> points = DirectSummary::withoutLeftOut(check.samplePoints(cell, corner, kDrawnPerArc),
                                                                    corner, cell, leftOut, arcsOut);
    for (const auto& item : arcsOut) std::printf("not checked, left out: %s\n", item.describe().c_str());
    if (points.empty()) continue;
    CellAgreement r = check.compareCell(lib, cell, corner, points);
    SCOPED_TRACE(cell + " at " + cornerName);
    ASSERT_FALSE(r.arcs.empty());
    for (const auto& p : r.points)
      EXPECT_EQ(p.status, "ok") << p.point.arc.label() << " slew " << p.point.slew << " load " << p.point.load << ": "
                                << p.direct.status << " " << p.direct.detail << " " << p.axesNote;
    for (const auto& p : r.points)
      EXPECT_TRUE(p.withinBound()) << p.point.arc.label() << " (" << (p.point.place.empty() ? "drawn" : p.point.place)
                                   << ") slew " << p.point.slew << " load " << p.point.load << ": delay "
                                   << p.staDelay << " vs " << p.direct.delay << ", transition " << p.staTransition
                                   << " vs " << p.direct.transition;
    for (const auto& a : r.arcs) {
      EXPECT_EQ(a.points, kPointsPerArc) << a.arc;
      EXPECT_EQ(a.judged, a.points) << a.arc;
      EXPECT_EQ(a.pastBound, 0u) << a.arc;
      EXPECT_TRUE(a.pass) << a.arc;
    }
    checked.push_back(r);
  }
  // The gates over what was checked, as the report computes them.
  ASSERT_FALSE(checked.empty()) << "every sample cell is left out at " << cornerName;
  DirectGates gates = DirectSummary::gates(checked, {});
  for (const auto& m : gates.misses) ADD_FAILURE() << m;
  EXPECT_GT(gates.arcs, 0u);
}

}  // namespace

TEST(CornerSample, LabNominalAgreesWithDirectRuns) { expectCornerAgrees("lab-nominal"); }
TEST(CornerSample, HotSignOffAgreesWithDirectRuns) { expectCornerAgrees("hot-sign-off"); }
TEST(CornerSample, ColdNearThresholdAgreesWithDirectRuns) { expectCornerAgrees("cold-near-threshold"); }

// Issue 47's point: nand2_1 A ^ -> Y at hot-sign-off, input slew 4.139 ns
// (in the last slew interval) and load 0.628 fF, where the delay changes
// sign within one table interval.  On the kit's refined 13x13 OpenSTA read
// 15.55 ps against 18.96 ps at the transistor level (the runs).
// Issue 56: the gate between index points judges that interval at its
// held-back middle (3.859 ns); where it misses, reports/unmet.md leaves the
// arc out at hot-sign-off and the Liberty holds no timing group for it;
// otherwise OpenSTA at the point is within the bound.
TEST(CornerSample, HotSignOffNand2SignChangeInTheLastSlewInterval) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string dir = sampleDir("hot-sign-off");
  std::string lib = test::labLibrary(dir, "hot-sign-off", sampleCells("hot-sign-off"));
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/hot-sign-off.corner");
  DirectAgreement::Options opt;
  opt.jobs = 1;
  opt.workDir = dir + "/sta-issue-47";
  DirectAgreement check(FlowPaths::fromEnvironment(test::testCache()), opt);
  CellModel nand = check.cellModel("sky130_fd_sc_hd__nand2_1");
  DirectPoint p{DirectPointGenerator::arcsOf(nand)[0], 4.139e-9, 0.628e-15, "issue 47"};
  ASSERT_EQ(p.arc.label(), "A ^ -> Y");
  const LeftOutList leftOut = LeftOutList::readDefault();
  if (const LeftOutItem* item = leftOut.arc(corner, nand.name, "A", "Y")) {
    EXPECT_NE(item->gate.rfind("heldback-", 0), std::string::npos) << item->describe();
    LibertyLibrary written = LibertyLibrary::read(lib);
    ASSERT_NE(written.cell(nand.name), nullptr);
    for (const auto& t : written.cell(nand.name)->timings)
      EXPECT_FALSE(t.pin == "Y" && t.relatedPin == "A") << "a left-out arc is written";
    return;
  }
  CellAgreement r = check.compareCell(lib, nand.name, corner, {p});
  ASSERT_EQ(r.points.size(), 1u);
  const DirectComparison& c = r.points[0];
  ASSERT_EQ(c.status, "ok") << c.direct.status << " " << c.direct.detail << " " << c.axesNote;
  EXPECT_NEAR(c.direct.delay, 18.96e-12, 0.2e-12) << "the issue's transistor-level delay";
  EXPECT_TRUE(c.delayWithin) << "OpenSTA " << c.staDelay << " s against " << c.direct.delay << " s";
  EXPECT_TRUE(c.transitionWithin) << "OpenSTA " << c.staTransition << " s against " << c.direct.transition << " s";
  EXPECT_TRUE(r.pass());
}

TEST(CornerSample, ColdSlewAxisCoversTheCellsOwnFastestFall) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string dir = sampleDir("cold-near-threshold");
  test::labLibrary(dir, "cold-near-threshold", sampleCells());
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/cold-near-threshold.corner");
  ASSERT_FALSE(corner.axesFile.empty()) << "cold-near-threshold names no axes file";
  IndexAxes axes = IndexAxes::read(corner.axesFile);
  double fastestFall = 0;
  for (const auto& cell : sampleCells()) {
    std::string csv;
    ASSERT_TRUE(readFile(dir + "/" + cell + ".csv", csv)) << cell;
    for (const auto& r : MeasurementSet::fromCsv(csv, cell))
      if (r.status == "ok" && r.table == "fall_transition")
        fastestFall = fastestFall == 0 ? r.value : std::min(fastestFall, r.value);
    const CellAxes* a = axes.cell(cell);
    ASSERT_NE(a, nullptr) << cell << " has no chosen axes at cold-near-threshold";
    // Both edges of the lab cells over the span; the sample cells' own fastest
    // fall lies on the axis.
    EXPECT_LE(a->slews.front(), fastestFall) << cell;
    EXPECT_DOUBLE_EQ(a->slews.front(), axes.spanSlewMin) << cell;
  }
  EXPECT_GT(fastestFall, 0);
  // The ramp of the chain example (set_input_transition 0.05 ns)
  // was far below the old axis start (500 ns); the fastest fall is well
  // below it too (tens of ns at 0.60 V), so the old axis did not cover it.
  EXPECT_LT(fastestFall, 500e-9);
}
