// The committed sample datasheet (samples/datasheet, `make datasheets`): its
// delay-against-VDD plot marks the inversion voltages of reports/inversion.md
// (Liberty method) and writes "none" where the report has none; small.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <map>

#include "TestSupport.h"
#include "util/FileUtil.h"

using namespace js;

TEST(DatasheetSample, MarkersSitAtTheReportVoltages) {
  const std::string dir = test::sourceDir() + "/samples/datasheet";
  std::string markers, report;
  ASSERT_TRUE(readFile(dir + "/inversion_markers.csv", markers));
  ASSERT_TRUE(readFile(test::sourceDir() + "/reports/inversion.md", report));
  // Report rows: | cell | `arc` | table | cold/hot C | slew | load | Liberty | direct | diff | result |
  std::map<std::string, std::string> liberty;   // "arc|table|cold|hot" -> Liberty column
  for (const auto& line : split(report, '\n')) {
    if (line.rfind("| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 |", 0) != 0) continue;
    auto f = split(line, '|');
    ASSERT_GE(f.size(), 10u) << line;
    std::string arc = trim(f[2]), pair = trim(f[4]);
    arc = arc.substr(1, arc.size() - 2);
    auto t = split(pair.substr(0, pair.find(' ')), '/');
    liberty[arc + "|" + trim(f[3]) + "|" + t[0] + "|" + t[1]] = trim(f[7]);
  }
  ASSERT_FALSE(liberty.empty());
  size_t checked = 0;
  for (const auto& line : split(markers, '\n')) {
    auto f = split(line, ',');
    if (f.size() < 5 || f[0] == "arc") continue;
    std::string key = f[0] + "|" + f[1] + "|" + f[2] + "|" + f[3];
    ASSERT_TRUE(liberty.count(key)) << "no report row for marker " << line;
    const std::string& want = liberty[key];
    if (want.rfind("none in range", 0) == 0) {
      EXPECT_EQ(f[4], "") << line;
    } else {
      EXPECT_NEAR(std::atof(f[4].c_str()), std::atof(want.c_str()), 0.0005) << line << " vs " << want;
    }
    ++checked;
  }
  EXPECT_EQ(checked, 6u);   // cell_fall and cell_rise, three pairs each
  std::string out;
  ASSERT_EQ(test::runShell("du -sk '" + dir + "' | cut -f1", out), 0);
  EXPECT_LT(std::atoi(out.c_str()), 1024) << "sample datasheet is " << out << " kB";
}
