// scripts/plot.py where python3 cannot import matplotlib (issue 59): every
// plot fails with exit 4 and one line naming matplotlib, and draws nothing;
// it never returns 0 with the plot "skipped".  So does `make plot-tool`, the
// check before the runs whose reports link the plots.
#include <gtest/gtest.h>

#include <string>

#include "TestSupport.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

std::string plotScript() { return shellQuote(test::sourceDir() + "/scripts/plot.py"); }

}  // namespace

TEST(PlotScript, EveryPlotFailsNamingMatplotlibWithoutIt) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/plot-no-matplotlib";
  std::string out;
  test::runShell("rm -rf " + shellQuote(dir), out);
  makeDirs(dir);
  // kit-compare's per-point errors: input the histogram can draw.
  const std::string errors = dir + "/kit-errors.csv";
  writeFileAtomic(errors, "table,error\ncell_rise,0.05\ncell_fall,-0.12\nrise_transition,0.30\nfall_transition,-0.02\n");
  const std::string png = dir + "/kit-errors.png";
  ASSERT_EQ(test::runShell("python3 " + plotScript() + " kit-errors " + shellQuote(errors) + " " + shellQuote(png), out), 0)
      << out;
  ASSERT_TRUE(fileExists(png)) << "the histogram with matplotlib";
  std::remove(png.c_str());

  const std::string hide = test::withoutMatplotlib(dir + "/python");
  const std::string modes[] = {
      "--check",
      "kit-errors " + shellQuote(errors) + " " + shellQuote(png),
      "kit-errors-pair " + shellQuote(errors) + " " + shellQuote(errors) + " " + shellQuote(png),
      "--datasheet " + shellQuote(dir),
      shellQuote(dir),   // the trip plot
  };
  for (const auto& mode : modes) {
    SCOPED_TRACE(mode);
    EXPECT_EQ(test::runShell(hide + "python3 " + plotScript() + " " + mode, out), 4) << out;
    EXPECT_EQ(out.rfind("plot.py: matplotlib cannot be imported by ", 0), 0u) << out;
    EXPECT_NE(out.find("matplotlib hidden by the test"), std::string::npos) << out;
    EXPECT_EQ(out.find("skipped"), std::string::npos) << out;
    EXPECT_FALSE(fileExists(png));
  }
  // make's check before a run that links the plots: passes with matplotlib, fails without.
  const std::string make = "make --no-print-directory -C " + shellQuote(test::sourceDir()) + " plot-tool";
  EXPECT_EQ(test::runShell(make, out), 0) << out;
  EXPECT_NE(test::runShell(hide + make, out), 0) << out;
  EXPECT_NE(out.find("plot.py: matplotlib cannot be imported by "), std::string::npos) << out;
}
