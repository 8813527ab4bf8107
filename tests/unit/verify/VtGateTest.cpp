// Issue 44: the V/T model's held-out figures are accuracy gates per (cell,
// VDD region) over what is written.  A pair that reports/unmet.md's Left out
// table names (`vt-model CELL REGION`) is still measured and reported as a
// Left out line and decides nothing; every other pair fails the command when
// it misses 5 % or has a point without a value.  Synthetic held-out points, no
// ngspice: the report is written from them as `joulescale vt-model` writes it.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "corner/LeftOut.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/VtHeldOut.h"
#include "verify/VtModelReport.h"

using namespace js;

namespace {

const char* kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const char* kIso = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const char* kNand = "sky130_fd_sc_hd__nand2_1";
const double kVdds[] = {0.375, 0.875, 1.475};   // one per region

// One judged held-out point: every design gets the same errors (so the kept
// design is the same whichever the choice).
VtCheckPoint point(const std::string& cell, double vdd, double delayError, double transitionError) {
  VtCheckPoint c;
  c.cell = cell;
  c.arc = "A ^ -> Y";
  c.vdd = vdd;
  c.temp = 50;
  c.slew = 1e-10;
  c.load = 1e-15;
  c.region = vtRegion(vdd);
  c.status = "ok";
  c.direct.delay = 1e-9;   // above the 10 ps floor and the ramp share: judged as a relative error
  c.direct.transition = 1e-9;
  for (size_t d = 0; d < allDesigns().size(); ++d) {
    VtDesignError e;
    e.delay.ok = e.transition.ok = true;
    e.delay.corrected = true;
    e.delay.value = 1e-9 * (1 + delayError);
    e.transition.value = 1e-9 * (1 + transitionError);
    e.delayError = e.strictDelayError = delayError;
    e.transitionError = transitionError;
    c.designs.push_back(e);
  }
  return c;
}

// A cell with one point per region, each at `error` (transition), 0.5 % delay;
// its model fitted across the three regions, its design chosen.
VtCellRun cellRun(const std::string& cell, double error) {
  VtCellRun r;
  r.model.cell = cell;
  r.model.fitVdds = {0.35, 0.4, 0.9, 1.0, 1.4, 1.5};
  r.model.design = VtDesign::StageBlended;
  for (double v : kVdds) r.checks.push_back(point(cell, v, 0.005, error));
  return r;
}

// A point whose designs err by `errors` (transition, allDesigns() order), 0.1 % delay.
VtCheckPoint pointByDesign(const std::string& cell, double vdd, const std::vector<double>& errors) {
  VtCheckPoint c = point(cell, vdd, 0.001, 0);
  for (size_t d = 0; d < errors.size(); ++d) {
    c.designs[d].transitionError = errors[d];
    c.designs[d].transition.value = 1e-9 * (1 + errors[d]);
  }
  return c;
}

LeftOutList listOf(const std::string& rows) {
  return LeftOutList::parse(test::leftOutTable(rows), "unmet.md");
}

struct Written {
  std::string text;
  bool allPass = true;
  std::vector<ReportFigure> figures;
  std::vector<ReportFigure::LeftOut> leftOut;
};

Written report(const std::vector<VtCellRun>& runs, const LeftOutList& leftOut) {
  Written w;
  VtPlan plan;
  plan.sourcePath = "synthetic.plan";
  w.text = VtModelReport::write(runs, "joulescale vt-model (test)", plan, "out", {{0.375, 50}, {0.875, 50}, {1.475, 50}},
                                1, leftOut, w.allPass);
  w.figures = ReportFigure::parse(w.text);
  w.leftOut = ReportFigure::parseLeftOut(w.text);
  return w;
}

const ReportFigure* figure(const Written& w, const std::string& id) {
  for (const auto& f : w.figures)
    if (f.id == id) return &f;
  return nullptr;
}

std::vector<std::string> missed(const Written& w) {
  std::vector<std::string> ids;
  for (const auto& f : w.figures)
    if (f.gate && !f.met()) ids.push_back(f.id);
  return ids;
}

}  // namespace

// The region's figure is the larger of its worst delay and worst transition
// error, whichever of the two is large.
TEST(VtGate, WorstOfDelayAndTransitionInBothOrders) {
  for (auto [delay, transition] : {std::pair<double, double>{0.01, 0.18}, {0.18, 0.01}, {-0.01, -0.18}, {-0.18, 0.01}}) {
    VtWorst w;
    w.add(point(kInv, 0.875, delay, transition), 0);
    EXPECT_DOUBLE_EQ(w.worst(), 0.18) << delay << " / " << transition;
    EXPECT_DOUBLE_EQ(w.delay, delay);
    EXPECT_DOUBLE_EQ(w.transition, transition);
  }
  // Over two points, the larger magnitude wins whichever point comes first, its sign kept.
  VtCheckPoint small = point(kInv, 0.875, 0.01, -0.02), large = point(kInv, 0.625, -0.03, 0.18);
  for (bool largeFirst : {false, true}) {
    VtWorst w;
    w.add(largeFirst ? large : small, 0);
    w.add(largeFirst ? small : large, 0);
    EXPECT_DOUBLE_EQ(w.delay, -0.03) << largeFirst;
    EXPECT_DOUBLE_EQ(w.transition, 0.18) << largeFirst;
    EXPECT_DOUBLE_EQ(w.worst(), 0.18) << largeFirst;
    EXPECT_EQ(w.judged, 2u);
    EXPECT_NE(w.transitionAt.find("0.625 V"), std::string::npos) << w.transitionAt;
  }
  // And through the report: the region's gate carries 18 % in either order.
  for (auto [delay, transition] : {std::pair<double, double>{0.01, 0.18}, {0.18, 0.01}}) {
    VtCellRun r = cellRun(kInv, 0.01);
    r.checks = {point(kInv, 0.875, delay, transition)};
    r.model.fitVdds = {0.9, 1.0};
    Written w = report({r}, listOf(""));
    const ReportFigure* f = figure(w, "vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v");
    ASSERT_NE(f, nullptr) << w.text;
    EXPECT_TRUE(f->gate);
    EXPECT_DOUBLE_EQ(f->value, 18.0);
    EXPECT_FALSE(w.allPass);
  }
}

// Just past the bound fails, just inside passes.
TEST(VtGate, FivePercentBoundOnEachSide) {
  // Each term of the verdict: the transition error, then the delay error.
  for (bool onDelay : {false, true})
  for (auto [error, passes] : {std::pair<double, bool>{0.0501, false}, {0.0499, true}, {-0.0501, false}, {-0.0499, true}}) {
    VtCellRun r = cellRun(kIso, 0.01);
    r.checks = {onDelay ? point(kIso, 0.375, error, 0.001) : point(kIso, 0.375, 0.001, error)};
    r.model.fitVdds = {0.35, 0.4};
    Written w = report({r}, listOf(""));
    const ReportFigure* f = figure(w, "vt-heldout-lpflow-isobufsrc-4-below-0p5v");
    ASSERT_NE(f, nullptr) << w.text;
    EXPECT_TRUE(f->gate);
    EXPECT_NEAR(f->value, 100 * std::fabs(error), 1e-9);
    EXPECT_EQ(f->met(), passes) << f->line() << (onDelay ? " (delay)" : " (transition)");
    EXPECT_EQ(w.allPass, passes) << error << (onDelay ? " (delay)" : " (transition)");
    EXPECT_NE(w.text.find(std::string("- Gate `vt-heldout-lpflow-isobufsrc-4-below-0p5v`: ") +
                          (passes ? "4.99" : "5.01") + " % (bound <= 5 %)"),
              std::string::npos)
        << w.text;
  }
}

// Three cells in three regions: one pair just past 5 % fails the run and is the one named.
TEST(VtGate, OnePairPastTheBoundAmongPassingOnesIsNamed) {
  std::vector<VtCellRun> runs = {cellRun(kInv, 0.031), cellRun(kIso, 0.049), cellRun(kNand, -0.012)};
  runs[1].checks[0] = point(kIso, 0.375, 0.002, -0.0501);
  Written w = report(runs, listOf(""));
  EXPECT_FALSE(w.allPass);
  EXPECT_EQ(missed(w), std::vector<std::string>{"vt-heldout-lpflow-isobufsrc-4-below-0p5v"}) << w.text;
  size_t gates = 0;
  for (const auto& f : w.figures) gates += f.gate && f.id.rfind("vt-heldout-", 0) == 0;
  EXPECT_EQ(gates, 9u) << w.text;
  EXPECT_TRUE(w.leftOut.empty());
  // The same pair listed as left out: the run passes, and its Left out line carries the 5.01 %.
  Written lo = report(runs, listOf("| `vt-model lpflow_isobufsrc_4 below-0p5v` | `vt-heldout-lpflow-isobufsrc-4-below-0p5v` "
                                   "| 5.01 % | <= 5 % | `make vt-model` | r |\n"));
  EXPECT_TRUE(lo.allPass) << lo.text;
  EXPECT_TRUE(missed(lo).empty());
  ASSERT_EQ(lo.leftOut.size(), 1u) << lo.text;
  EXPECT_EQ(lo.leftOut[0].item, "vt-model lpflow_isobufsrc_4 below-0p5v");
  EXPECT_NEAR(lo.leftOut[0].figure.value, 5.01, 1e-9);
  EXPECT_FALSE(lo.leftOut[0].figure.met());
  // The same run with every pair inside: passes.
  runs[1].checks[0] = point(kIso, 0.375, 0.002, -0.0499);
  Written ok = report(runs, listOf(""));
  EXPECT_TRUE(ok.allPass) << ok.text;
  EXPECT_TRUE(missed(ok).empty());
}

// The pair that misses, listed as left out: the run passes, its figure is a
// Left out line with the measured value, and it is no Gate line.
TEST(VtGate, ALeftOutPairIsMeasuredAndDecidesNothing) {
  std::vector<VtCellRun> runs = {cellRun(kInv, 0.031), cellRun(kIso, 0.049), cellRun(kNand, -0.012)};
  runs[1].checks[0] = point(kIso, 0.375, 0.002, -0.0836);
  LeftOutList list = listOf(
      "| `vt-model lpflow_isobufsrc_4 below-0p5v` | `vt-heldout-lpflow-isobufsrc-4-below-0p5v` | 8.36 % | <= 5 % | "
      "`make vt-model` | r |\n");
  Written w = report(runs, list);
  EXPECT_TRUE(w.allPass) << w.text;
  EXPECT_EQ(figure(w, "vt-heldout-lpflow-isobufsrc-4-below-0p5v"), nullptr) << w.text;
  ASSERT_EQ(w.leftOut.size(), 1u) << w.text;
  EXPECT_EQ(w.leftOut[0].item, "vt-model lpflow_isobufsrc_4 below-0p5v");
  EXPECT_EQ(w.leftOut[0].figure.id, "vt-heldout-lpflow-isobufsrc-4-below-0p5v");
  EXPECT_NEAR(w.leftOut[0].figure.value, 8.36, 1e-9);
  EXPECT_FALSE(w.leftOut[0].figure.met());
  EXPECT_NE(w.text.find("- Left out `vt-model lpflow_isobufsrc_4 below-0p5v` (`vt-heldout-lpflow-isobufsrc-4-below-0p5v`): "
                        "8.36 % (bound <= 5 %)"),
            std::string::npos)
      << w.text;
  // The cell's other regions are still gates, and still judged.
  ASSERT_NE(figure(w, "vt-heldout-lpflow-isobufsrc-4-0p5-1p0v"), nullptr);
  runs[1].checks[1] = point(kIso, 0.875, 0.002, 0.0501);
  Written other = report(runs, list);
  EXPECT_FALSE(other.allPass);
  EXPECT_EQ(missed(other), std::vector<std::string>{"vt-heldout-lpflow-isobufsrc-4-0p5-1p0v"});
  // Another cell's row in the same region leaves this one in.
  Written notThis = report(runs, listOf("| `vt-model nand2_1 below-0p5v` | `vt-heldout-nand2-1-below-0p5v` | 9 % | <= 5 % | c | r |\n"));
  EXPECT_NE(figure(notThis, "vt-heldout-lpflow-isobufsrc-4-below-0p5v"), nullptr);
}

// A switching point the model gives no value for: a gate of its own (0 points)
// for a written pair; reported, not judged, for a left-out one.
TEST(VtGate, APointWithoutAValueFailsUnlessThePairIsLeftOut) {
  VtCellRun r = cellRun(kInv, 0.01);
  VtCheckPoint none = point(kInv, 0.875, 0, 0);
  for (auto& d : none.designs) d.delay.ok = false;
  r.checks.push_back(none);
  Written w = report({r}, listOf(""));
  EXPECT_FALSE(w.allPass);
  const ReportFigure* f = figure(w, "vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v-no-value");
  ASSERT_NE(f, nullptr) << w.text;
  EXPECT_TRUE(f->gate);
  EXPECT_DOUBLE_EQ(f->value, 1);
  EXPECT_EQ(missed(w), std::vector<std::string>{"vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v-no-value"});
  Written lo = report({r}, listOf("| `vt-model lpflow_clkinvkapwr_2 0p5-1p0v` | `vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v` "
                                  "| 1 % | <= 5 % | c | r |\n"));
  EXPECT_TRUE(lo.allPass) << lo.text;
  EXPECT_TRUE(missed(lo).empty());
  EXPECT_NE(lo.text.find("- `vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v-no-value`: 1 points, not judged"), std::string::npos)
      << lo.text;
}

// A direct run that failed is a check that did not run: the command fails
// even when every figure is inside.  A point where the cell does not switch or
// its output does not settle to a rail gets no value and is listed.
TEST(VtGate, AFailedDirectRunFails) {
  VtCellRun r = cellRun(kInv, 0.01);
  VtCheckPoint failed = point(kInv, 0.875, 0, 0);
  failed.status = "direct_failed";
  r.checks.push_back(failed);
  Written w = report({r}, listOf(""));
  EXPECT_TRUE(missed(w).empty());
  EXPECT_FALSE(w.allPass);
  // A failed run at a selection point fails the same way.
  VtCellRun sel = cellRun(kInv, 0.01);
  sel.selection = {failed};
  Written s = report({sel}, listOf(""));
  EXPECT_TRUE(missed(s).empty());
  EXPECT_FALSE(s.allPass);
  EXPECT_NE(s.text.find("- selection, A ^ -> Y at 0.875 V"), std::string::npos) << s.text;
  for (const char* status : {"no_switch", "not_settled"}) {
    VtCellRun dead = cellRun(kInv, 0.01);
    VtCheckPoint p = point(kInv, 0.875, 0.5, 0.5);   // its errors are never read
    p.status = status;
    p.direct.detail = "output at 0.303 V before the edge";
    dead.checks.push_back(p);
    Written d = report({dead}, listOf(""));
    EXPECT_TRUE(d.allPass) << status << "\n" << d.text;
    EXPECT_NEAR(figure(d, "vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v")->value, 1.0, 1e-9) << status;
    EXPECT_NE(d.text.find(std::string(": ") + status + " (output at 0.303 V before the edge)"), std::string::npos)
        << d.text;
  }
}

// The lab-cell counts are coverage figures, not gates.
TEST(VtGate, CoverageFiguresAreNotGates) {
  Written w = report({cellRun(kInv, 0.01)}, listOf(""));
  for (const char* id : {"vt-model-lab-cells", "vt-inversion-lab-cells"}) {
    const ReportFigure* f = figure(w, id);
    ASSERT_NE(f, nullptr) << id;
    EXPECT_FALSE(f->gate) << id;
  }
}

// The inversion rows: a gate per cell; a row with a crossing in a left-out
// region shows no model voltage and is not judged.
TEST(VtGate, InversionRowsInALeftOutRegionAreNotJudged) {
  VtCellRun r = cellRun(kIso, 0.01);
  auto row = [&](double model, double direct) {
    VtInversionRow x;
    x.cell = kIso;
    x.arc = "A ^ -> X";
    x.table = "cell_rise";
    x.reference = "kit-middle";
    x.cold = -40;
    x.hot = 25;
    x.vddMin = 0.35;
    x.vddMax = 1.95;
    x.model = {model};
    x.direct = {direct};
    x.differenceSteps = {std::fabs(model - direct) / VtModelReport::kInversionStep};
    x.pass = x.differenceSteps[0] <= 1.0;
    x.verdict = x.pass ? "pass" : "fail: more than one step apart";
    return x;
  };
  r.inversion = {row(1.250, 1.251), row(0.980, 1.020)};   // the second: 1.6 steps apart, at 0.98 V
  Written w = report({r}, listOf(""));
  const ReportFigure* f = figure(w, "vt-inversion-rows-disagreeing-lpflow-isobufsrc-4");
  ASSERT_NE(f, nullptr) << w.text;
  EXPECT_TRUE(f->gate);
  EXPECT_DOUBLE_EQ(f->value, 1);
  EXPECT_FALSE(w.allPass);
  EXPECT_NE(w.text.find("| 0.980 | 1.020 |"), std::string::npos);
  // Its region left out for the held-out gate: the row gives no model voltage, the gate passes over the rest.
  Written lo = report({r}, listOf("| `vt-model lpflow_isobufsrc_4 0p5-1p0v` | `vt-heldout-lpflow-isobufsrc-4-0p5-1p0v` | "
                                  "6 % | <= 5 % | c | r |\n"));
  f = figure(lo, "vt-inversion-rows-disagreeing-lpflow-isobufsrc-4");
  ASSERT_NE(f, nullptr);
  EXPECT_DOUBLE_EQ(f->value, 0);
  EXPECT_EQ(lo.text.find("| 0.980 |"), std::string::npos) << lo.text;
  EXPECT_NE(lo.text.find("| left out (`vt-model lpflow_isobufsrc_4 0p5-1p0v`) | 1.020 | - | not judged (left out) |"),
            std::string::npos)
      << lo.text;
  EXPECT_NE(lo.text.find("| 1.250 | 1.251 |"), std::string::npos);
  // Here the held-out figure of 0p5-1p0v is 1 % (the list's row is stale), so it is a Left out line that passes:
  // UnmetList asks for the row to go.
  ASSERT_EQ(lo.leftOut.size(), 1u);
  EXPECT_TRUE(lo.leftOut[0].figure.met());
  // A list row naming the inversion gate itself carries the left-out rows' count.
  Written inv = report({r}, listOf("| `vt-model lpflow_isobufsrc_4 0p5-1p0v` | `vt-inversion-rows-disagreeing-lpflow-isobufsrc-4` "
                                   "| 1 row | <= 0 rows | c | r |\n"));
  bool found = false;
  for (const auto& l : inv.leftOut)
    if (l.figure.id == "vt-inversion-rows-disagreeing-lpflow-isobufsrc-4") {
      found = true;
      EXPECT_DOUBLE_EQ(l.figure.value, 1);
    }
  EXPECT_TRUE(found) << inv.text;
  EXPECT_TRUE(inv.allPass) << inv.text;
}

// The command reads its list before any run: a list that cannot be read, or
// a row that does not parse, stops it.
TEST(VtGate, AMissingOrGarbledListStopsTheCommand) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/vt-gate-test";
  makeDirs(dir);
  writeFileAtomic(dir + "/garbled-unmet.md",
                  test::leftOutTable("| `vt-model lpflow_isobufsrc_4 below-0.5V` | `vt-heldout-lpflow-isobufsrc-4-below-0p5v` | 8.36 % | | | |\n"));
  for (auto [list, code] : {std::pair<std::string, int>{dir + "/no-such-unmet.md", 3600}, {dir + "/garbled-unmet.md", 3604}}) {
    try {
      test::callCommand({"vt-model", "--plan", test::casesDir() + "/vt/ci.plan", "--results", dir + "/none", "--out", dir,
                         "--left-out", list});
      ADD_FAILURE() << "expected JS-" << code;
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), code) << e.line();
    }
  }
}

// The wider bound for delays small against their ramp is capped at twice the
// requirement's: 5 % of 2 x |delay|, i.e. 10 % of the delay.
TEST(VtGate, RampShareBoundIsAtMostTwiceTheDelay) {
  // Large delay against its ramp: judged against itself.
  EXPECT_DOUBLE_EQ(VtHeldOut::judgedAgainst(50e-12, 100e-12), 50e-12);
  EXPECT_DOUBLE_EQ(VtHeldOut::judgedAgainst(-50e-12, 100e-12), 50e-12);
  // Small against the ramp, the ramp share below twice the delay: the ramp share.
  EXPECT_DOUBLE_EQ(VtHeldOut::judgedAgainst(8e-12, 100e-12), 10e-12);
  // Tiny against the ramp: never more than twice the delay (sign of the delay ignored).
  EXPECT_DOUBLE_EQ(VtHeldOut::judgedAgainst(1e-12, 1e-9), 2e-12);
  EXPECT_DOUBLE_EQ(VtHeldOut::judgedAgainst(-1e-12, 1e-9), 2e-12);
  // A 10.1 % miss of a tiny delay is past 5 % of the capped denominator; 9.9 % is inside.
  EXPECT_GT(0.101e-12 / VtHeldOut::judgedAgainst(1e-12, 1e-9), 0.05);
  EXPECT_LT(0.099e-12 / VtHeldOut::judgedAgainst(1e-12, 1e-9), 0.05);
}

// Issue 45: the selection points choose each cell's design; the held-out
// points judge that design and choose nothing.  Designs in allDesigns()
// order: stage, stage+correction, stage+correction+blend, interpolation.
TEST(VtDesignChoice, TheSelectionPointsChooseAndTheHeldOutPointsDoNot) {
  // On the selection points stage+correction is best (1 %), blend second (2 %);
  // on the held-out points the order is the other way round.
  const std::vector<double> select = {0.30, 0.01, 0.02, 0.06}, test = {0.30, 0.045, 0.01, 0.06};
  for (bool swap : {false, true}) {
    std::vector<double> sel = select, held = test;
    if (swap) std::swap(sel[1], sel[2]), std::swap(held[1], held[2]);
    VtCellRun r = cellRun(kInv, 0);
    r.selection.clear();
    r.checks.clear();
    for (double v : kVdds) {
      r.selection.push_back(pointByDesign(kInv, v, sel));
      r.checks.push_back(pointByDesign(kInv, v, held));
    }
    const VtDesign expected = swap ? VtDesign::StageBlended : VtDesign::StageCorrected;
    ASSERT_EQ(VtModelReport::chooseDesign(r.selection), expected) << swap;
    // Fed the held-out points instead it would choose the other one: the two sets disagree.
    EXPECT_NE(VtModelReport::chooseDesign(r.checks), expected) << swap;
    r.model.design = VtModelReport::chooseDesign(r.selection);
    Written w = report({r}, listOf(""));
    const ReportFigure* f = figure(w, "vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v");
    ASSERT_NE(f, nullptr) << w.text;
    // The gate carries the chosen design's held-out error, not the best one's.
    EXPECT_NEAR(f->value, 100 * (swap ? held[2] : held[1]), 1e-9) << swap;
    EXPECT_NE(w.text.find(std::string("lpflow_clkinvkapwr_2 **") + designName(expected) + "**"), std::string::npos)
        << w.text;
  }
}

// The fewest regions over 5 % first, then the smallest worst error; in both
// orders of the two designs compared.
TEST(VtDesignChoice, FewestRegionsOverTheBoundThenTheSmallestWorst) {
  // stage+correction: one region at 30 %, the others 1 %; blend: two regions at 6 %.
  // One miss beats two, though its worst is larger.
  for (bool swap : {false, true}) {
    std::vector<VtCheckPoint> sel;
    for (size_t k = 0; k < 3; ++k) {
      std::vector<double> e = {0.5, k == 0 ? 0.30 : 0.01, k < 2 ? 0.06 : 0.01, 0.5};
      if (swap) std::swap(e[1], e[2]);
      sel.push_back(pointByDesign(kIso, kVdds[k], e));
    }
    EXPECT_EQ(VtModelReport::chooseDesign(sel), swap ? VtDesign::StageBlended : VtDesign::StageCorrected) << swap;
  }
  // No region over: the smaller worst wins, in both orders.
  for (bool swap : {false, true}) {
    std::vector<VtCheckPoint> sel;
    for (size_t k = 0; k < 3; ++k) {
      std::vector<double> e = {0.5, 0.031, 0.029, 0.5};
      if (swap) std::swap(e[1], e[2]);
      sel.push_back(pointByDesign(kIso, kVdds[k], e));
    }
    EXPECT_EQ(VtModelReport::chooseDesign(sel), swap ? VtDesign::StageCorrected : VtDesign::StageBlended) << swap;
  }
  // A point a design gives no value for is a miss of its region.
  std::vector<VtCheckPoint> sel;
  for (double v : kVdds) sel.push_back(pointByDesign(kIso, v, {0.5, 0.01, 0.02, 0.5}));
  sel[1].designs[1].delay.ok = false;
  EXPECT_EQ(VtModelReport::chooseDesign(sel), VtDesign::StageBlended);
  // No selection point switched: nothing to choose on.
  for (auto& c : sel) c.status = "no_switch";
  EXPECT_FALSE(VtModelReport::chooseDesign(sel).has_value());
  EXPECT_FALSE(VtModelReport::chooseDesign({}).has_value());
}

// A region with a fit VDD and no judged held-out point is a gate that did
// not run: it fails.  A region without a fit VDD is not the model's.
TEST(VtGate, ARegionOfTheModelWithoutAJudgedPointFails) {
  VtCellRun r = cellRun(kNand, 0.01);
  r.checks.erase(r.checks.begin());   // nothing below 0.5 V judged
  Written w = report({r}, listOf(""));
  EXPECT_FALSE(w.allPass);
  EXPECT_EQ(missed(w), std::vector<std::string>{"vt-heldout-nand2-1-below-0p5v-judged"}) << w.text;
  // Its held-out point there did not switch: still no judged point.
  VtCheckPoint dead = point(kNand, 0.375, 0, 0);
  dead.status = "no_switch";
  r.checks.push_back(dead);
  EXPECT_EQ(missed(report({r}, listOf(""))), std::vector<std::string>{"vt-heldout-nand2-1-below-0p5v-judged"});
  // The model fitted from 0.5 V up: the region is not written, nothing to judge.
  r.model.fitVdds = {0.9, 1.0, 1.4, 1.5};
  Written above = report({r}, listOf(""));
  EXPECT_TRUE(above.allPass) << above.text;
  EXPECT_EQ(figure(above, "vt-heldout-nand2-1-below-0p5v-judged"), nullptr);
  // A run without a chosen design is not reported.
  r.model.design.reset();
  bool pass = true;
  EXPECT_THROW(VtModelReport::write({r}, "x", VtPlan{}, "out", {}, 1, listOf(""), pass), FlowError);
}

// Issue 50: the strict delay error and the small delays' absolute error are
// the largest magnitudes over the region's points, whichever point comes
// first, the strict error's sign kept; the held-out table reports them.
TEST(VtGate, StrictAndSmallDelayWorstsInBothOrders) {
  VtCheckPoint strictSmall = point(kInv, 0.875, 0.01, 0.0), strictLarge = point(kInv, 0.625, 0.01, 0.0);
  for (auto& d : strictSmall.designs) d.strictDelayError = 0.01;
  for (auto& d : strictLarge.designs) d.strictDelayError = -0.18;
  // Small delays (5 ps direct): the model 0.1 ps and 3 ps off.
  VtCheckPoint tinyNear = point(kInv, 0.875, 0, 0), tinyFar = point(kInv, 0.625, 0, 0);
  for (VtCheckPoint* c : {&tinyNear, &tinyFar}) {
    c->small = true;
    c->direct.delay = 5e-12;
    for (auto& d : c->designs) d.delay.value = 5e-12 + (c == &tinyNear ? 0.1e-12 : 3e-12);
  }
  for (bool largeFirst : {false, true}) {
    VtWorst w;
    for (const VtCheckPoint* c : largeFirst ? std::vector<const VtCheckPoint*>{&strictLarge, &tinyFar, &strictSmall, &tinyNear}
                                            : std::vector<const VtCheckPoint*>{&strictSmall, &tinyNear, &strictLarge, &tinyFar})
      w.add(*c, 0);
    EXPECT_DOUBLE_EQ(w.strictDelay, -0.18) << largeFirst;
    EXPECT_NEAR(w.smallAbs, 3e-12, 1e-24) << largeFirst;
    EXPECT_EQ(w.small, 2u);
    EXPECT_EQ(w.judged, 2u);
    EXPECT_DOUBLE_EQ(w.delay, 0.01);
    // The held-out table's row: worst delay, strict delay, worst transition, small worst abs.
    VtCellRun r = cellRun(kInv, 0.01);
    r.model.fitVdds = {0.6, 1.0};
    r.checks = largeFirst ? std::vector<VtCheckPoint>{strictLarge, tinyFar, strictSmall, tinyNear}
                          : std::vector<VtCheckPoint>{strictSmall, tinyNear, strictLarge, tinyFar};
    Written written = report({r}, listOf(""));
    EXPECT_NE(written.text.find("| +1.00 % | -18.00 % | +0.00 % | 3.00 ps (2) |"), std::string::npos)
        << largeFirst << "\n" << written.text;
    // Neither is a gate: the region's gate stands on the worst delay (1 %) and transition (0 %).
    const ReportFigure* f = figure(written, "vt-heldout-lpflow-clkinvkapwr-2-0p5-1p0v");
    ASSERT_NE(f, nullptr) << written.text;
    EXPECT_DOUBLE_EQ(f->value, 1.0);
    EXPECT_TRUE(f->met());
  }
}

// The inversion scans start where every temperature compared switches: the
// highest of the temperatures' lowest switching VDDs, whichever temperature
// that is and in whatever order the temperatures come.
TEST(VtGate, InversionScanStartsWhereEveryTemperatureSwitches) {
  // lowest[t]: the fit VDD from which temperature t switches.
  auto reference = [](double coldFrom, double hotFrom) {
    std::string csv = "vdd,temp,switches,edge,slew_scale,why\n";
    for (double v : {0.3, 0.4, 0.5, 0.6})
      for (double t : {-40.0, 25.0, 125.0}) {
        const double from = t < 0 ? coldFrom : t > 100 ? hotFrom : 0.4;
        csv += formatDouble(v) + "," + formatDouble(t) + (v >= from - 1e-9 ? ",1,1e-10,1," : ",0,,,no_switch") + "\n";
      }
    return SlewReference::fromCsv(csv, "synthetic");
  };
  for (bool coldLatest : {false, true}) {
    SlewReference ref = coldLatest ? reference(0.5, 0.3) : reference(0.3, 0.5);
    EXPECT_DOUBLE_EQ(ref.lowestSwitching(coldLatest ? -40 : 125), 0.5);
    EXPECT_DOUBLE_EQ(ref.lowestSwitching(coldLatest ? 125 : -40), 0.3);
    for (const std::vector<double>& temps : {std::vector<double>{-40, 25, 125}, std::vector<double>{125, 25, -40}}) {
      const double from = VtHeldOut::lowestScannedVdd(ref, temps);
      EXPECT_DOUBLE_EQ(from, 0.5) << coldLatest;
      // Every temperature switches there; one does not a fit step below.
      for (double t : temps) EXPECT_TRUE(ref.covers(from, t)) << t;
      EXPECT_FALSE(ref.covers(0.4, coldLatest ? -40 : 125));
    }
  }
}
