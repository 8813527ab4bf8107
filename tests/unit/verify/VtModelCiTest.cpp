// Issue 22, CI's held-out check of the V/T model: `make vt-model` on the
// small plan tests/cases/vt/ci.plan (clkinvkapwr_2 and isobufsrc_4, fit points
// around four held-out (VDD, T) points, one below 0.6 V), through the product
// path (probe, plan, one ngspice session per fit point, fit, direct runs),
// and every region's worst error of the kept design within 5 % there.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "TestSupport.h"
#include "corner/VtPlan.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

bool haveTools() {
  return std::system("command -v ngspice >/dev/null 2>&1 && command -v make >/dev/null 2>&1") == 0 &&
         fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

}  // namespace

TEST(VtModelCi, FourHeldOutPointsWithinFivePercent) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, make and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string plan = test::casesDir() + "/vt/ci.plan";
  VtPlan p = VtPlanReader::read(plan);
  ASSERT_EQ(p.heldOutPoints().size(), 4u);
  bool belowSix = false;
  for (const auto& pt : p.heldOutPoints()) belowSix = belowSix || pt.first < 0.6;
  EXPECT_TRUE(belowSix) << "one held-out point below 0.6 V";

  const std::string dir = std::string(JS_BINARY_DIR) + "/vt-ci";
  const std::string report = dir + "/vt-model.md";
  std::string cmd = "make -C " + shellQuote(test::sourceDir()) + " --no-print-directory vt-model VT_BUILD= BUILD=" +
                    shellQuote(JS_BINARY_DIR) + " VT_PLAN=" + shellQuote(plan) + " VT_DIR=" + shellQuote(dir + "/data") +
                    " VT_OUT=" + shellQuote(dir + "/model") + " VT_REPORT=" + shellQuote(report) +
                    " CACHE=" + shellQuote(test::testCache()) +
                    " VT_CELLS='lpflow_clkinvkapwr_2 lpflow_isobufsrc_4' JOBS=2 VT_FLAGS='--no-inversion --points 1'";
  std::string out;
  int rc = test::runShell(cmd, out);
  std::string text;
  ASSERT_TRUE(readFile(report, text)) << "no report; make said (exit " << rc << "):\n" << out;
  auto figures = ReportFigure::parse(text);
  for (const std::string cell : {"lpflow-clkinvkapwr-2", "lpflow-isobufsrc-4"}) {
    size_t regions = 0;
    for (const auto& f : figures) {
      if (f.id.rfind("vt-heldout-" + cell + "-", 0) != 0) continue;
      ++regions;
      EXPECT_TRUE(f.gate) << f.line();   // an accuracy gate (issue 44), not a figure that may stand on a list
      EXPECT_TRUE(f.met()) << f.line();
      EXPECT_LE(f.value, 5.0) << f.id;
    }
    // 0.575 V is in 0p5-1p0v, 1.125 V in above-1p0v.
    EXPECT_EQ(regions, 2u) << cell << " in\n" << text;
  }
  EXPECT_EQ(rc, 0) << out;
  // Every held-out point switched and was judged: 4 points x 2 per input edge.
  for (const std::string cell : {"lpflow_clkinvkapwr_2", "lpflow_isobufsrc_4"}) {
    std::string csv;
    ASSERT_TRUE(readFile(dir + "/model/sky130_fd_sc_hd__" + cell + ".heldout.csv", csv));
    auto lines = split(csv, '\n');
    size_t rows = 0;
    for (size_t i = 1; i < lines.size(); ++i) {
      if (trim(lines[i]).empty()) continue;
      ++rows;
      EXPECT_NE(lines[i].find(",ok,"), std::string::npos) << lines[i];
    }
    EXPECT_EQ(rows, (cell == "lpflow_clkinvkapwr_2" ? 2u : 4u) * 4u) << cell;
  }
}
