// `joulescale grid-report` on axes files the test writes (no ngspice), issue
// 56: the report carries the gate between index points over the cells and
// corners given (verify/HeldBackGate), read back as Gate lines: an arc past
// max(5 %, 2 ps) at a held-back point misses, whichever cell or corner holds
// it (both orders); a cell with no record at a corner is not judged and
// misses unless the list leaves it out; an unreadable axes file or list is
// the command's error, not an empty report.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

struct AxesCell {
  std::string name;
  double delay = 0, transition = 0;   // the worst relative held-back error of arc A->Y, per quantity
};

std::string axesText(const std::vector<AxesCell>& cells) {
  std::string axes;
  for (const auto& c : cells)
    axes += "cell " + c.name + "\nslews 1e-11 1e-10\nloads 1e-15 4e-15\ncandidates 25 25\ndense 25 25\ntarget 0.02\n"
            "worst_delay_error 0 -\nworst_transition_error 0 -\nunjudged_intervals 0 0\n"
            "heldback A Y delay_relative " + formatDouble(c.delay, 6) + " 12 at cell_fall at slew 5e-11 s load 2e-15 F\n"
            "heldback A Y delay_absolute 0 0\n"
            "heldback A Y transition_relative " + formatDouble(c.transition, 6) +
            " 24 at rise_transition at slew 2e-11 s load 3e-15 F\n"
            "heldback A Y transition_absolute 0 0\n";
  return axes;
}

struct ReportRun {
  int rc = 0;
  std::string md, err;
  const ReportFigure* gate(const std::string& id) const {
    for (const auto& f : figures)
      if (f.id == id) return &f;
    return nullptr;
  }
  std::vector<ReportFigure> figures;
};

// One corner g naming an axes file with these cells; grid-report over --cells.
ReportRun gridReport(const std::string& tag, const std::vector<AxesCell>& cells, const std::string& cellList,
               const std::string& leftOutRows = "", const std::string& axesOverride = "") {
  const std::string dir = std::string(JS_BINARY_DIR) + "/grid-report-" + tag;
  makeDirs(dir);
  writeFileAtomic(dir + "/g.axes", axesOverride.empty() ? axesText(cells) : axesOverride);
  writeFileAtomic(dir + "/g.corner", "name = g\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
                                     "axes = g.axes\n");
  writeFileAtomic(dir + "/unmet.md", test::leftOutTable(leftOutRows));
  std::remove((dir + "/grid-choice.md").c_str());
  ReportRun r;
  r.rc = test::dispatchCaptured({"grid-report", "--report", dir + "/grid-choice.md", "--cells", cellList,
                                 "--left-out", dir + "/unmet.md", dir + "/g.corner"},
                                r.err);
  readFile(dir + "/grid-choice.md", r.md);
  r.figures = ReportFigure::parse(r.md);
  return r;
}

}  // namespace

// Just past and just inside 5 % on each quantity, either sign.
TEST(GridReport, GateJustPastFailsJustInsidePasses) {
  int k = 0;
  for (double v : {0.0501, -0.0501, 0.0499, -0.0499}) {
    for (bool onDelay : {true, false}) {
      ReportRun r = gridReport("edge-" + std::to_string(k++), {{"sky130_fd_sc_hd__inv_1", onDelay ? v : 0.01, onDelay ? 0.01 : v}},
                         "inv_1");
      ASSERT_EQ(r.rc, 0) << r.md;
      const ReportFigure* f = r.gate(onDelay ? "heldback-worst-delay-error" : "heldback-worst-transition-error");
      ASSERT_NE(f, nullptr) << r.md;
      EXPECT_TRUE(f->gate);
      EXPECT_NEAR(f->value, 100 * std::fabs(v), 1e-9);
      EXPECT_EQ(f->met(), std::fabs(v) < 0.05) << f->line();
      EXPECT_EQ(r.md.find("Not met:") != std::string::npos, std::fabs(v) > 0.05) << r.md;
      ASSERT_NE(r.gate("heldback-unjudged-cells"), nullptr);
      EXPECT_TRUE(r.gate("heldback-unjudged-cells")->met());
    }
  }
}

// Two cells: the gate's value is the worse cell's, whichever comes first.
TEST(GridReport, WorstOverCellsInBothOrders) {
  for (bool swap : {false, true}) {
    const AxesCell bad{"sky130_fd_sc_hd__inv_1", 0.005, -0.18}, good{"sky130_fd_sc_hd__nand2_1", 0.01, 0.005};
    AxesCell first = swap ? good : bad, second = swap ? bad : good;
    first.name = "sky130_fd_sc_hd__inv_1";
    second.name = "sky130_fd_sc_hd__nand2_1";
    ReportRun r = gridReport(std::string("two-") + (swap ? "b" : "a"), {first, second}, "inv_1,nand2_1");
    const ReportFigure* f = r.gate("heldback-worst-transition-error");
    ASSERT_NE(f, nullptr) << r.md;
    EXPECT_NEAR(f->value, 18.0, 1e-9) << swap;
    EXPECT_FALSE(f->met()) << swap;
    EXPECT_NE(r.md.find("g " + std::string(swap ? "nand2_1" : "inv_1") + " `A->Y` -18.00 %"), std::string::npos) << r.md;
  }
}

// A cell of --cells that the axes file does not hold is not judged: one such
// cell among judged ones fails; the list leaving it out makes it a Left out
// line and the gate holds.
TEST(GridReport, CellWithoutARecordFailsUnlessLeftOut) {
  ReportRun r = gridReport("unjudged", {{"sky130_fd_sc_hd__inv_1", 0.01, 0.01}}, "inv_1,nand2_1");
  ASSERT_NE(r.gate("heldback-unjudged-cells"), nullptr) << r.md;
  EXPECT_EQ(r.gate("heldback-unjudged-cells")->value, 1);
  EXPECT_FALSE(r.gate("heldback-unjudged-cells")->met());
  EXPECT_NE(r.md.find("g nand2_1: not judged between its index points"), std::string::npos) << r.md;
  ReportRun out = gridReport("unjudged-left-out", {{"sky130_fd_sc_hd__inv_1", 0.01, 0.01}}, "inv_1,nand2_1",
                       "| `liberty g nand2_1` | `heldback-unjudged-cells` | not measured | <= 0 cells | x | y |\n");
  EXPECT_TRUE(out.gate("heldback-unjudged-cells")->met()) << out.md;
  EXPECT_NE(out.md.find("- Left out `liberty g nand2_1` (`heldback-unjudged-cells`): 1 cells (bound <= 0 cells)"),
            std::string::npos)
      << out.md;
}

// A garbled axes file or an unreadable list is the command's error (exit 1,
// a numbered line), and no report is left behind.
TEST(GridReport, GarbledAxesOrMissingListFailsTheCommand) {
  std::string garbled = axesText({{"sky130_fd_sc_hd__inv_1", 0.01, 0.01}});
  garbled.replace(garbled.find("delay_relative"), 14, "delay_relativ");
  ReportRun r = gridReport("garbled", {}, "inv_1", "", garbled);
  EXPECT_EQ(r.rc, 1);
  EXPECT_NE(r.err.find("JS-3009"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("g.axes:"), std::string::npos) << r.err;
  EXPECT_TRUE(r.md.empty());
  const std::string dir = std::string(JS_BINARY_DIR) + "/grid-report-garbled";
  std::string err;
  EXPECT_EQ(test::dispatchCaptured({"grid-report", "--report", dir + "/x.md", "--left-out", dir + "/no-such.md",
                                    dir + "/g.corner"},
                                   err),
            1);
  EXPECT_NE(err.find("JS-3600"), std::string::npos) << err;
  EXPECT_FALSE(fileExists(dir + "/x.md"));
}
