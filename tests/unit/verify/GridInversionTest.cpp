// CI's inversion check (issue 12): lpflow_clkinvkapwr_2 on a reduced grid
// around its fall-arc crossing (tests/cases/grid/clkinv-inversion.grid:
// 1.15-1.40 V by 0.05 V, -40 and 25 C, two bands = two sessions side by
// side), through the commands make runs: grid plan, characterise per band,
// Liberty per point, merge per point, inversion.  The fall arc (A rises, Y
// falls) must cross, both methods within one grid step; the rise arc (hvt
// PMOS) must have none in range from both -- never a clamped end.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <thread>

#include "TestSupport.h"
#include "corner/VtGrid.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
const std::string kCell = "lpflow_clkinvkapwr_2";

struct CsvRow {
  std::string arc, table, cold, hot, method, vdd, status;
};

std::vector<CsvRow> readInversion(const std::string& path) {
  std::string text;
  EXPECT_TRUE(readFile(path, text)) << path;
  std::vector<CsvRow> out;
  auto lines = split(text, '\n');
  for (size_t i = 1; i < lines.size(); ++i) {
    auto f = split(lines[i], ',');
    if (f.size() < 15) continue;
    out.push_back({f[1], f[2], f[3], f[4], f[7], f[9], f[10]});
  }
  return out;
}
}  // namespace

TEST(GridInversion, ClkinvFallCrossesRiseNoneInRange) {
  const std::string grid = test::casesDir() + "/grid/clkinv-inversion.grid";
  const std::string dir = std::string(JS_BINARY_DIR) + "/grid-inversion";
  std::string ignored;
  test::runShell("rm -rf '" + dir + "'", ignored);
  ASSERT_EQ(test::callCommand({"grid", "--grid", grid, "--plan", dir}), 0);
  VtGrid g = VtGridReader::read(grid);
  ASSERT_EQ(g.bands.size(), 2u);

  // One session per band, both at once (the CI machine has two cores).
  int rc[2] = {-1, -1};
  auto band = [&](int b) {
    rc[b] = test::callCommand({"characterise", "--cell", kCell, "--corner",
                               dir + "/corners/" + g.bandNames[b] + ".corner", "--out", dir + "/" + g.bandNames[b],
                               "--cache", test::testCache(), "-q"});
  };
  std::thread t0(band, 0), t1(band, 1);
  t0.join();
  t1.join();
  ASSERT_EQ(rc[0], 0);
  ASSERT_EQ(rc[1], 0);

  const std::string full = "sky130_fd_sc_hd__" + kCell;
  for (const Corner& p : g.points()) {
    std::string tag = p.pvt().tag(), b = g.bandNameOf(p.vdds[0]);
    std::string cellLib = dir + "/" + b + "/" + full + "__" + tag + ".lib";
    ASSERT_EQ(test::callCommand({"liberty", "--cell", kCell, "--corner", dir + "/corners/" + b + ".corner", "--point",
                                 tag, "--csv", dir + "/" + b + "/" + full + ".csv", "--out", cellLib}),
              0);
    ASSERT_EQ(test::callCommand({"merge", "--corner", dir + "/points/" + tag + ".corner", "--out",
                                 dir + "/lib/" + tag + ".lib", cellLib}),
              0);
  }

  // A grid point is a corner of its own name: a list that leaves the cell
  // out at one point writes no file there (a stale one is taken away), and
  // the same band's other points are written (issue 51's ring at a grid point).
  {
    const Corner p = g.points().front();
    const std::string tag = p.pvt().tag(), b = g.bandNameOf(p.vdds[0]);
    const std::string list = dir + "/left-out.md", out = dir + "/left-out-" + tag + ".lib";
    writeFileAtomic(list, test::leftOutTable("| `liberty " + p.name + " " + kCell +
                                             "` | `ring-error-x` | 11.0 % | <= 10 % | `make ring` | planted |\n"));
    writeFileAtomic(out, "stale");
    std::string err;
    EXPECT_EQ(test::dispatchCaptured({"liberty", "--cell", kCell, "--corner", dir + "/corners/" + b + ".corner",
                                      "--point", tag, "--csv", dir + "/" + b + "/" + full + ".csv", "--left-out", list,
                                      "--out", out},
                                     err),
              0);
    EXPECT_FALSE(fileExists(out)) << "left out at " << p.name << ", yet written";
    EXPECT_NE(err.find("JS-3610 " + p.name), std::string::npos) << err;
    const Corner q = g.points().back();
    ASSERT_NE(q.name, p.name);
    const std::string other = dir + "/left-out-" + q.pvt().tag() + ".lib";
    EXPECT_EQ(test::callCommand({"liberty", "--cell", kCell, "--corner",
                                 dir + "/corners/" + g.bandNameOf(q.vdds[0]) + ".corner", "--point", q.pvt().tag(),
                                 "--csv", dir + "/" + g.bandNameOf(q.vdds[0]) + "/" + full + ".csv", "--left-out", list,
                                 "--out", other}),
              0);
    EXPECT_TRUE(fileExists(other));
  }

  test::callCommand({"inversion", "--grid", grid, "--libs", dir + "/lib", "--cells", kCell, "--cache",
                     test::testCache(), "--jobs", "2", "--out", dir + "/inversion", "--report",
                     dir + "/inversion.md"});
  auto rows = readInversion(dir + "/inversion/" + full + ".inversion.csv");
  ASSERT_FALSE(rows.empty());
  // Only the pair the grid holds.
  for (const auto& r : rows) {
    EXPECT_EQ(r.cold, "-40");
    EXPECT_EQ(r.hot, "25");
  }
  auto find = [&](const std::string& table, const std::string& method) {
    std::vector<CsvRow> out;
    for (const auto& r : rows)
      if (r.table == table && r.method == method) out.push_back(r);
    return out;
  };
  // Fall arc: one crossing from each method, inside the grid, within one step (0.05 V).
  auto fallLib = find("cell_fall", "liberty"), fallDir = find("cell_fall", "direct");
  ASSERT_EQ(fallLib.size(), 1u);
  ASSERT_EQ(fallDir.size(), 1u);
  ASSERT_EQ(fallLib[0].status, "crossing");
  ASSERT_EQ(fallDir[0].status, "crossing");
  double vLib = std::atof(fallLib[0].vdd.c_str()), vDir = std::atof(fallDir[0].vdd.c_str());
  EXPECT_GT(vLib, 1.15);
  EXPECT_LT(vLib, 1.40);
  EXPECT_LE(std::fabs(vLib - vDir), 0.05);
  // Measured here: 1.211 V (Liberty) and 1.210 V (direct) on the lab grid.
  EXPECT_NEAR(vDir, 1.21, 0.05);
  // Rise arc: none in range from both methods, with no voltage written.
  for (const char* m : {"liberty", "direct"}) {
    auto rise = find("cell_rise", m);
    ASSERT_EQ(rise.size(), 1u) << m;
    EXPECT_EQ(rise[0].status, "none_in_range") << m;
    EXPECT_EQ(rise[0].vdd, "") << m;
  }
  std::string md;
  ASSERT_TRUE(readFile(dir + "/inversion.md", md));
  EXPECT_NE(md.find("none in range (1.15-1.40 V)"), std::string::npos);

  // The datasheet of the same run: its plot marks the inversion voltages the
  // inversion CSV holds (Liberty method) and writes "none" where there is none.
  const std::string ds = dir + "/datasheet";
  ASSERT_EQ(test::callCommand({"datasheet", "--cell", kCell, "--grid", grid, "--results", dir, "--inversion",
                               dir + "/inversion", "--out", ds, "--corners",
                               test::sourceDir() + "/corners/lab-nominal.corner"}),
            0);
  for (const char* png : {"delay_vs_vdd.png", "delay_vs_temp.png", "leakage_vs_temp.png", "capacitance_vs_vdd.png"})
    EXPECT_TRUE(fileExists(ds + "/" + png)) << png;
  std::string markers;
  ASSERT_TRUE(readFile(ds + "/inversion_markers.csv", markers));
  size_t drawn = 0;
  for (const auto& line : split(markers, '\n')) {
    auto f = split(line, ',');
    if (f.size() < 5 || f[0] == "arc") continue;
    ++drawn;
    for (const auto& r : rows)
      if (r.method == "liberty" && r.arc == f[0] && r.table == f[1]) {
        if (r.status == "crossing") EXPECT_NEAR(std::atof(f[4].c_str()), std::atof(r.vdd.c_str()), 1e-5) << line;
        else EXPECT_EQ(f[4], "") << line;
      }
  }
  EXPECT_EQ(drawn, 2u);   // cell_fall and cell_rise, one pair
}
