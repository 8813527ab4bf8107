// The POCV library's accuracy gate (issue 44) on hand-made sigmas, no ngspice
// or OpenSTA: OpenSTA's chain sigma within 20 % of the transistor-level one on
// both edges, or the library is not published; a library left out in
// reports/unmet.md is never published and its figures are Left out lines; a
// failed sample or a missing edge is never a pass.  Also the sigma/mu the
// POCV tables carry and the monte-carlo exit code over its parts (issue 50).
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "app/Command.h"
#include "app/MonteCarloParts.h"
#include "corner/LeftOut.h"
#include "fit/SampleStats.h"
#include "util/Error.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

// OpenSTA's sigma = ratio x the samples' sigma (8 ps).
PocvEdge edge(const std::string& name, double ratio, int failed = 0) {
  return PocvEdge{name, ratio * 8e-12, 8e-12, failed};
}

std::vector<LeftOutItem> pocvRows(const std::string& gate) {
  LeftOutList list = LeftOutList::parse(
      test::leftOutTable("| `pocv lab-nominal` | `" + gate + "` | 25.6 % | <= 20 % | make monte-carlo | x |\n"),
      "reports/unmet.md");
  return list.items();
}

int codeOf(const std::vector<PocvEdge>& edges) {
  try {
    pocvVerdict(edges, {});
  } catch (const FlowError& e) {
    return e.code();
  }
  return 0;
}

}  // namespace

// Just inside 20 % on both edges publishes; just past on either side of 1 fails.
TEST(PocvVerdict, JustInsideBothEdgesPublishes) {
  for (double r : {0.801, 1.199}) {
    PocvVerdict v = pocvVerdict({edge("rise", r), edge("fall", r)}, {});
    EXPECT_TRUE(v.publish) << r;
    EXPECT_FALSE(v.fail) << r;
    EXPECT_EQ(v.whyNot, "");
    auto f = ReportFigure::parse(v.lines);
    ASSERT_EQ(f.size(), 2u) << v.lines;
    EXPECT_EQ(f[0].id, "pocv-chain-sigma-error-rise");
    EXPECT_EQ(f[1].id, "pocv-chain-sigma-error-fall");
    EXPECT_TRUE(f[0].gate && f[0].met() && f[1].met()) << v.lines;
  }
  for (double r : {0.799, 1.201}) {
    PocvVerdict v = pocvVerdict({edge("rise", r), edge("fall", r)}, {});
    EXPECT_FALSE(v.publish) << r;
    EXPECT_TRUE(v.fail) << r;
    auto f = ReportFigure::parse(v.lines);
    ASSERT_EQ(f.size(), 2u);
    EXPECT_NEAR(f[0].value, 20.1, 1e-9) << v.lines;
    EXPECT_FALSE(f[0].met());
  }
}

// One edge misses while the other passes, in both orders: not published, that edge named.
TEST(PocvVerdict, OneEdgeMissingIsEnough) {
  PocvVerdict riseMisses = pocvVerdict({edge("rise", 0.744), edge("fall", 0.868)}, {});
  EXPECT_FALSE(riseMisses.publish);
  EXPECT_TRUE(riseMisses.fail);
  EXPECT_NE(riseMisses.whyNot.find("rise 25.6 %"), std::string::npos) << riseMisses.whyNot;
  EXPECT_EQ(riseMisses.whyNot.find("fall"), std::string::npos) << riseMisses.whyNot;
  PocvVerdict fallMisses = pocvVerdict({edge("rise", 0.868), edge("fall", 0.744)}, {});
  EXPECT_FALSE(fallMisses.publish);
  EXPECT_TRUE(fallMisses.fail);
  EXPECT_NE(fallMisses.whyNot.find("fall 25.6 %"), std::string::npos) << fallMisses.whyNot;
  EXPECT_EQ(fallMisses.whyNot.find("rise"), std::string::npos) << fallMisses.whyNot;
  int missed = 0;
  for (const auto& f : ReportFigure::parse(fallMisses.lines))
    if (!f.met()) {
      ++missed;
      EXPECT_EQ(f.id, "pocv-chain-sigma-error-fall");
    }
  EXPECT_EQ(missed, 1);
}

// Left out: measured and reported, never published, and the miss does not fail the run.
TEST(PocvVerdict, LeftOutLibraryIsReportedNotPublished) {
  PocvVerdict v = pocvVerdict({edge("rise", 0.744), edge("fall", 0.868)}, pocvRows("pocv-chain-sigma-error-rise"));
  EXPECT_FALSE(v.publish);
  EXPECT_FALSE(v.fail);
  EXPECT_NE(v.whyNot.find("`pocv lab-nominal` is left out (reports/unmet.md)"), std::string::npos) << v.whyNot;
  auto lo = ReportFigure::parseLeftOut(v.lines);
  ASSERT_EQ(lo.size(), 1u) << v.lines;
  EXPECT_EQ(lo[0].item, "pocv lab-nominal");
  EXPECT_EQ(lo[0].figure.id, "pocv-chain-sigma-error-rise");
  EXPECT_NEAR(lo[0].figure.value, 25.6, 1e-9);
  auto gates = ReportFigure::parse(v.lines);   // the passing edge stays a gate line
  ASSERT_EQ(gates.size(), 1u) << v.lines;
  EXPECT_EQ(gates[0].id, "pocv-chain-sigma-error-fall");

  // Passing now: still not published while its row stands, and its Left out line says it passes.
  PocvVerdict passes = pocvVerdict({edge("rise", 0.9), edge("fall", 0.9)}, pocvRows("pocv-chain-sigma-error-rise"));
  EXPECT_FALSE(passes.publish);
  EXPECT_FALSE(passes.fail);
  lo = ReportFigure::parseLeftOut(passes.lines);
  ASSERT_EQ(lo.size(), 1u) << passes.lines;
  EXPECT_TRUE(lo[0].figure.met());

  // An edge that misses beyond the row's gate is a Left out line too.
  PocvVerdict both = pocvVerdict({edge("rise", 0.744), edge("fall", 0.7)}, pocvRows("pocv-chain-sigma-error-rise"));
  EXPECT_EQ(ReportFigure::parseLeftOut(both.lines).size(), 2u) << both.lines;
  EXPECT_TRUE(ReportFigure::parse(both.lines).empty()) << both.lines;
}

// A failed sample, no sigma, or a missing edge is never a pass, left out or not.
TEST(PocvVerdict, GarbledOrMissingInputFails) {
  for (const auto& rows : {std::vector<LeftOutItem>{}, pocvRows("pocv-chain-sigma-error-rise")}) {
    PocvVerdict failed = pocvVerdict({edge("rise", 1.0, 3), edge("fall", 1.0)}, rows);
    EXPECT_FALSE(failed.publish);
    EXPECT_TRUE(failed.fail);
    EXPECT_NE(failed.lines.find("- `pocv-chain-sigma-error-rise`: not computed (3 chain samples failed)"),
              std::string::npos)
        << failed.lines;
    EXPECT_EQ(ReportFigure::parse(failed.lines).size(), 1u);   // only the fall edge is a figure
  }
  for (PocvEdge bad : {PocvEdge{"rise", 8e-12, 0, 0}, PocvEdge{"rise", NAN, 8e-12, 0}, PocvEdge{"rise", 8e-12, NAN, 0}}) {
    PocvVerdict v = pocvVerdict({bad, edge("fall", 1.0)}, {});
    EXPECT_FALSE(v.publish);
    EXPECT_TRUE(v.fail);
  }
  EXPECT_EQ(codeOf({edge("rise", 1.0)}), 3625);
  EXPECT_EQ(codeOf({edge("fall", 1.0), edge("rise", 1.0)}), 3625);
  EXPECT_EQ(codeOf({}), 3625);
}

// The list is read before any sample runs: a missing one stops the command.
TEST(PocvVerdict, UnreadableLeftOutListStopsTheCommand) {
  try {
    test::callCommand({"monte-carlo", "--out", std::string(JS_BINARY_DIR) + "/test-tmp/pocv_no_list", "--parts",
                       "pocv", "--lib", "/nonexistent", "--left-out", "/nonexistent/unmet.md"});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3600) << e.line();
  }
}

// Issue 50: a POCV table that two input edges land on (the rise and fall
// input of one non-unate arc) takes the larger sigma/mu, whichever edge's
// row comes first; a row at another VDD, a leakage row and a row of one
// sample are not ratios.
TEST(PocvRatios, TwoEdgesOntoOneTableTakeTheLargerInBothOrders) {
  auto row = [](const std::string& what, double vdd, std::vector<double> mismatch) {
    SpreadRow r;
    r.cell = "sky130_fd_sc_hd__xor2_1";
    r.pin = "X";
    r.relatedPin = "A";
    r.what = what;
    r.vdd = vdd;
    r.values["mismatch"] = std::move(mismatch);
    r.values["global"] = {50, 150};   // another mode: never read
    return r;
  };
  const SpreadRow narrow = row("cell_rise", 1.8, {99, 101}), wide = row("cell_rise", 1.8, {82, 118});
  const double narrowRatio = SampleStats::sigma({99, 101}) / 100, wideRatio = SampleStats::sigma({82, 118}) / 100;
  ASSERT_LT(narrowRatio, 0.02);
  ASSERT_GT(wideRatio, 0.2);
  const OcvKey key{"sky130_fd_sc_hd__xor2_1", "X", "A", "cell_rise"};
  for (bool wideFirst : {false, true}) {
    std::vector<SpreadRow> spread = wideFirst ? std::vector<SpreadRow>{wide, narrow} : std::vector<SpreadRow>{narrow, wide};
    spread.push_back(row("cell_fall", 0.6, {10, 90}));        // another VDD
    spread.push_back(row("leakage_power", 1.8, {10, 90}));    // leakage: no POCV table
    spread.push_back(row("rise_transition", 1.8, {100}));     // one sample: no sigma
    auto ratios = mismatchSigmaOverMu(spread, 1.8);
    ASSERT_EQ(ratios.size(), 1u) << wideFirst;
    EXPECT_DOUBLE_EQ(ratios.at(key), wideRatio) << wideFirst;
  }
}

// Issue 50: the command's exit code is the worst of its parts', whichever
// part missed: 3 from any part is 3, 0 only when every part returned 0.
TEST(MonteCarloExit, WorstPartCodeInBothOrders) {
  for (bool missFirst : {false, true}) {
    int rc = 0;
    for (int part : missFirst ? std::vector<int>{3, 0, 0} : std::vector<int>{0, 0, 3}) rc = worstExitCode(rc, part);
    EXPECT_EQ(rc, 3) << missFirst;
  }
  EXPECT_EQ(worstExitCode(worstExitCode(0, 0), 0), 0);
}
