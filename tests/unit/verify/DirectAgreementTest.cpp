// OpenSTA on our Liberty against direct transistor-level runs, CI size:
// the six chain cells characterised at lab-nominal (run cache under the build
// dir, or JS_TEST_CACHE), their Liberty written and merged, then
//  - clkinvkapwr_2 and nand2_1 at 4 drawn off-grid points per arc and input
//    edge and the 4 fixed ones in the table's corner cells: every point
//    simulated, same output edge on both sides, every delay and transition
//    within max(5 %, 2 ps) of the direct run;
//  - the six-cell chain at one off-grid point: path delay within 10 %;
//  - a point where bilinear interpolation of the kit's 7x7 grid is off by
//    more than max(5 %, 2 ps) (clkinvkapwr_2 characterised at tt_025C_1v80,
//    the same PVT on the kit grid): reported past the bound, with its grid
//    corners in agreement; on lab-nominal's 13x13 grid (slew_refine,
//    load_refine) the same point is within it.
// One TEST does the ngspice work (2 ngspice processes at a time), so
// parallel ctest runs simulate each deck once.
#include <gtest/gtest.h>

#include <cmath>
#include <thread>

#include "LabLibrary.h"
#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "liberty/LibertyWriter.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"

using namespace js;

namespace {

bool haveTools() {
  return std::system("command -v sta >/dev/null 2>&1 && command -v ngspice >/dev/null 2>&1") == 0 &&
         fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice");
}


std::vector<std::string> chainCells() {
  std::vector<std::string> cells;
  for (const auto& st : ChainSpec::labChain().stages) cells.push_back(st.cell);
  return cells;
}

// Characterises the cells and writes the merged Liberty (test::labLibrary)
// of a corner file.
std::string writeLiberty(const std::string& dir, const std::string& cornerFile, const std::vector<std::string>& cells) {
  return test::labLibrary(dir, cornerFile, cells);
}

void expectArcsPass(const CellAgreement& r) {
  SCOPED_TRACE(r.cell + " at " + r.corner);
  ASSERT_FALSE(r.arcs.empty());
  for (const auto& p : r.points) {
    EXPECT_EQ(p.status, "ok") << p.point.arc.label() << " slew " << p.point.slew << " load " << p.point.load << ": "
                              << p.direct.status << " " << p.direct.detail;
    EXPECT_EQ(p.staOutputEdge, p.direct.outputEdge) << p.point.arc.label();
  }
  for (const auto& p : r.points)
    EXPECT_TRUE(p.withinBound()) << p.point.arc.label() << " (" << (p.point.place.empty() ? "drawn" : p.point.place)
                                 << ") slew " << p.point.slew << " load " << p.point.load << ": delay "
                                 << p.staDelay << " vs " << p.direct.delay << ", transition " << p.staTransition
                                 << " vs " << p.direct.transition;
  for (const auto& a : r.arcs) {
    EXPECT_EQ(a.points, 8u) << a.arc;
    EXPECT_EQ(a.judged, 8u) << a.arc;
    EXPECT_EQ(a.pastBound, 0u) << a.arc;
    EXPECT_LE(std::fabs(a.worstDelayError), 0.05) << a.arc;
    EXPECT_LE(std::fabs(a.worstDelayAbsError), 2e-12) << a.arc;
    EXPECT_LE(std::fabs(a.worstTransitionError), 0.05) << a.arc;
    EXPECT_LE(std::fabs(a.worstTransitionAbsError), 2e-12) << a.arc;
    EXPECT_TRUE(a.pass) << a.arc;
  }
  EXPECT_TRUE(r.pass());
}

}  // namespace

TEST(DirectAgreement, LabNominalCellsAndChainAgreeWithDirectRuns) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string cornerFile = test::sourceDir() + "/corners/lab-nominal.corner";
  const std::string dir = std::string(JS_BINARY_DIR) + "/direct-agreement-test";
  makeDirs(dir);
  std::string lib = writeLiberty(dir, cornerFile, chainCells());
  Corner corner = CornerReader::read(cornerFile);

  DirectAgreement::Options opt;
  opt.jobs = 2;
  opt.workDir = dir + "/sta";
  DirectAgreement check(FlowPaths::fromEnvironment(test::testCache()), opt);

  for (const char* cell : {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__nand2_1"}) {
    auto points = check.samplePoints(cell, corner, 4);
    ASSERT_EQ(points.size(), std::string(cell).find("nand2") != std::string::npos ? 32u : 16u);
    expectArcsPass(check.compareCell(lib, cell, corner, points));
  }

  ChainSpec chain = ChainSpec::labChain();
  auto chainPoints = check.chainPoints(chain, corner, 1);
  ASSERT_EQ(chainPoints.size(), 1u);
  ChainAgreement c = check.compareChain(lib, chain, corner, chainPoints[0].first, chainPoints[0].second);
  ASSERT_EQ(c.edges.size(), 2u);
  for (const auto& e : c.edges) {
    SCOPED_TRACE(e.inputRises ? "input rise" : "input fall");
    EXPECT_EQ(e.status, "ok") << e.direct.path.detail;
    EXPECT_LE(std::fabs(e.error), 0.10);
    EXPECT_GT(e.direct.path.delay, 200e-12);   // six stages: a few hundred ps
    EXPECT_EQ(e.direct.stageArrival.size(), 6u);
    EXPECT_EQ(e.sta.stages.size(), 6u);
  }
  EXPECT_TRUE(c.pass());

  // Slow input (1.056 ns), light load (0.69 fF), clkinvkapwr_2 output fall:
  // on the kit's 7x7 grid cell_fall drops from 24.7 ps to -10.2 ps between
  // the 0.65 and 1.5 ns rows, and the bilinear interpolation misses the
  // direct 15.0 ps by -15 % (measured), past 2 ps, while the table agrees at
  // the grid points around it (within 0.25 %, measured).  It must show up as
  // past the bound, with the grid corners telling why, never be filtered out.
  // lab-nominal's 13x13 grid has a row at 0.9877 ns: there it is within the bound.
  CellModel inv = check.cellModel("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  DirectPoint hard{DirectPointGenerator::arcsOf(inv)[0], 1.0559e-9, 0.69e-15, "the interpolation case"};
  ASSERT_EQ(hard.arc.label(), "A ^ -> Y");
  const std::string kitGridCorner = test::casesDir() + "/corners/tt_025C_1v80-7x7.corner";
  std::string kitGridLib = writeLiberty(dir + "/kit-grid", kitGridCorner, {inv.name});
  CellAgreement h = check.compareCell(kitGridLib, inv.name, CornerReader::read(kitGridCorner), {hard});
  ASSERT_EQ(h.points.size(), 1u);
  const DirectComparison& p = h.points[0];
  ASSERT_EQ(p.status, "ok");
  EXPECT_FALSE(p.delayWithin);
  EXPECT_NEAR(p.direct.delay, 15.0e-12, 0.5e-12);
  EXPECT_LT(p.delayError, -0.10);
  EXPECT_LT(p.staDelay - p.direct.delay, -2e-12);
  EXPECT_FALSE(h.pass());
  EXPECT_TRUE(p.gridChecked);
  EXPECT_TRUE(p.gridWithin);
  EXPECT_EQ(p.gridUncompared, 0);
  EXPECT_LE(std::fabs(p.gridDelayError), 0.01);
  ASSERT_EQ(h.arcs.size(), 1u);
  EXPECT_EQ(h.arcs[0].outOfTolerance, 1u);
  EXPECT_EQ(h.arcs[0].interpolationOnly, 1u);

  CellAgreement refined = check.compareCell(lib, inv.name, corner, {hard});
  ASSERT_EQ(refined.points.size(), 1u);
  const DirectComparison& q = refined.points[0];
  ASSERT_EQ(q.status, "ok");
  EXPECT_NEAR(q.direct.delay, 15.0e-12, 0.5e-12);   // the same direct run
  EXPECT_TRUE(q.delayWithin);
  EXPECT_TRUE(q.transitionWithin);
  EXPECT_TRUE(refined.pass());
}

TEST(DirectAgreement, MissingLibertyIsAnError) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  DirectAgreement check(FlowPaths::fromEnvironment(test::testCache()));
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  try {
    check.compareCell("/nonexistent.lib", "sky130_fd_sc_hd__nand2_1", corner, {});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1304);
  }
}
