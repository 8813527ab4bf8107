// kit-cells (issue 16): per-cell median |delay error| from a hand-written
// kit-errors.csv (tests/cases/verify/kit-errors-cells.csv): transition rows
// ignored, a cell above the limit named and the exit status 3 (a gate
// missed, issue 44), a cell asked for without points listed (decaps have none
// and are not an error).  Nothing is left out here (an empty list); the
// left-out cases are in tests/unit/verify/KitGateTest.cpp.
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

TEST(KitCells, PerCellMediansAndTheWorstAsAFigure) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/kit-cells";
  makeDirs(dir);
  const std::string report = dir + "/report.md";
  writeFileAtomic(report, "# report\n\nkept text\n");
  const std::string emptyList = dir + "/nothing-left-out.md", corners = test::sourceDir() + "/corners";
  writeFileAtomic(emptyList, "# nothing left out\n");
  int rc = test::callCommand({"kit-cells", "--errors", test::casesDir() + "/verify/kit-errors-cells.csv", "--report",
                              report, "--cells", "lpflow_clkinvkapwr_1 lpflow_isobufsrc_1 lpflow_decapkapwr_3",
                              "--left-out", emptyList, "--corner-dir", corners});
  // isobufsrc_1: median of |-0.4|, |0.3| = 35 % > 25 %
  EXPECT_EQ(rc, 3);
  std::string text;
  ASSERT_TRUE(readFile(report, text));
  EXPECT_NE(text.find("kept text"), std::string::npos);
  EXPECT_NE(text.find("| lpflow_clkinvkapwr_1 | 2 | 3 | 20.0 % | -20.0 % | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("| lpflow_isobufsrc_1 | 1 | 2 | 35.0 % | -5.0 % | **no** |"), std::string::npos) << text;
  EXPECT_NE(text.find("| lpflow_decapkapwr_3 | 0 | 0 |"), std::string::npos) << text;
  auto figures = ReportFigure::parse(text);
  ASSERT_EQ(figures.size(), 2u);
  // overall: median of 0.1, 0.2, 0.3, 0.4, 0.3 = 30 %
  EXPECT_EQ(figures[0].id, "kit-cells-median-delay-error");
  EXPECT_NEAR(figures[0].value, 30.0, 1e-9);
  EXPECT_EQ(figures[1].id, "kit-worst-cell-median-delay-error");
  EXPECT_NEAR(figures[1].value, 35.0, 1e-9);
  EXPECT_FALSE(figures[1].met());
  EXPECT_TRUE(figures[0].gate && figures[1].gate);
  // A second run replaces its section, not appends another.
  test::callCommand({"kit-cells", "--errors", test::casesDir() + "/verify/kit-errors-cells.csv", "--report", report,
                     "--left-out", emptyList, "--corner-dir", corners});
  ASSERT_TRUE(readFile(report, text));
  EXPECT_EQ(ReportFigure::parse(text).size(), 2u);
}
