// `joulescale grid-report` on axes files the test writes (no ngspice): the
// report's figure is the worst held-back error over every cell and corner,
// each cell's the larger of its delay and transition error, against the
// largest target; unequal values in both orders (issue 50).
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <tuple>
#include <vector>

#include "TestSupport.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

struct AxesCell {
  std::string name;
  double delay = 0, transition = 0, target = 0.02;
};

// One corner naming an axes file with these cells (a measured dense grid
// each); runs grid-report on it and returns the report's figure.
ReportFigure gridReportFigure(const std::string& tag, const std::vector<AxesCell>& cells, std::string* report = nullptr) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/grid-report-" + tag;
  makeDirs(dir);
  std::string axes;
  for (const auto& c : cells)
    axes += "cell " + c.name + "\nslews 1e-11 1e-10\nloads 1e-15 4e-15\ncandidates 25 25\ndense 25 25\ntarget " +
            formatDouble(c.target, 6) + "\nworst_delay_error " + formatDouble(c.delay, 6) +
            " cell_fall A->Y at slew 5e-11 s load 2e-15 F\nworst_transition_error " + formatDouble(c.transition, 6) +
            " rise_transition A->Y at slew 2e-11 s load 3e-15 F\n";
  writeFileAtomic(dir + "/g.axes", axes);
  writeFileAtomic(dir + "/g.corner", "name = g\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
                                     "axes = g.axes\n");
  EXPECT_EQ(test::callCommand({"grid-report", "--report", dir + "/grid-choice.md", dir + "/g.corner"}), 0);
  std::string md;
  EXPECT_TRUE(readFile(dir + "/grid-choice.md", md));
  if (report) *report = md;
  for (const auto& f : ReportFigure::parse(md))
    if (f.id == "grid-choice-worst-heldback-error") return f;
  ADD_FAILURE() << "no grid-choice-worst-heldback-error figure in\n" << md;
  return {};
}

}  // namespace

// One cell: its figure is the larger of |delay| and |transition| error,
// whichever quantity holds it and whatever its sign; 18 % misses the 2 %
// target, 1.5 % meets it.
TEST(GridReport, CellWorstIsTheLargerOfDelayAndTransitionInBothOrders) {
  int k = 0;
  for (auto [delay, transition, worst] : {std::tuple<double, double, double>{0.01, 0.18, 18},
                                          {0.18, 0.01, 18},
                                          {-0.01, -0.18, 18},
                                          {-0.18, 0.01, 18},
                                          {0.01, 0.015, 1.5},
                                          {0.015, -0.01, 1.5}}) {
    std::string md;
    ReportFigure f = gridReportFigure("one-" + std::to_string(k++), {{"sky130_fd_sc_hd__inv_1", delay, transition}}, &md);
    EXPECT_NEAR(f.value, worst, 1e-9) << delay << " / " << transition << "\n" << md;
    EXPECT_DOUBLE_EQ(f.target, 2.0);
    EXPECT_EQ(f.met(), worst <= 2.0) << f.line();
  }
}

// Two cells: the figure is the worse cell's, whichever cell it is.
TEST(GridReport, WorstOverCellsInBothOrders) {
  for (bool swap : {false, true}) {
    const AxesCell bad{"sky130_fd_sc_hd__inv_1", 0.005, -0.18}, good{"sky130_fd_sc_hd__nand2_1", 0.01, 0.005};
    AxesCell first = swap ? good : bad, second = swap ? bad : good;
    first.name = "sky130_fd_sc_hd__inv_1";
    second.name = "sky130_fd_sc_hd__nand2_1";
    ReportFigure f = gridReportFigure(std::string("two-") + (swap ? "b" : "a"), {first, second});
    EXPECT_NEAR(f.value, 18.0, 1e-9) << swap;
    EXPECT_FALSE(f.met()) << swap << " " << f.line();
  }
  // Both within 2 %: the larger of the two, met.
  for (bool swap : {false, true}) {
    ReportFigure f = gridReportFigure(std::string("two-within-") + (swap ? "b" : "a"),
                                      {{"sky130_fd_sc_hd__inv_1", swap ? 0.019 : 0.004, 0.001},
                                       {"sky130_fd_sc_hd__nand2_1", swap ? 0.004 : 0.019, 0.001}});
    EXPECT_NEAR(f.value, 1.9, 1e-9) << swap;
    EXPECT_TRUE(f.met()) << swap << " " << f.line();
  }
}

// The bound is the largest of the cells' targets: 3 % against targets of 2 %
// and 5 % is within it, whichever cell carries the 5 %.
TEST(GridReport, BoundIsTheLargestTargetInBothOrders) {
  for (bool swap : {false, true}) {
    ReportFigure f = gridReportFigure(std::string("targets-") + (swap ? "b" : "a"),
                                      {{"sky130_fd_sc_hd__inv_1", 0.03, 0.0, swap ? 0.05 : 0.02},
                                       {"sky130_fd_sc_hd__nand2_1", 0.01, 0.0, swap ? 0.02 : 0.05}});
    EXPECT_DOUBLE_EQ(f.target, 5.0) << swap;
    EXPECT_NEAR(f.value, 3.0, 1e-9) << swap;
    EXPECT_TRUE(f.met()) << swap << " " << f.line();
  }
}
