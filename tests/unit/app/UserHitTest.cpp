// What a new user hit (issue "a tool a new user can trust"), one test each:
// every one of these failed before the fix it names.
#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "cell/CellModelFile.h"
#include "flow/Characteriser.h"
#include "util/FileUtil.h"
#include "verify/StaDelay.h"

using namespace js;

namespace {

std::string joulescale() { return std::string(JS_BINARY_DIR) + "/joulescale"; }
std::string src() { return test::sourceDir(); }
std::string work(const std::string& name) {
  std::string dir = std::string(JS_BINARY_DIR) + "/user-hit/" + name, out;
  test::runShell("rm -rf '" + dir + "' && mkdir -p '" + dir + "'", out);
  return dir;
}
// make in the source tree with the test's own results and the shared cache.
int make(const std::string& args, std::string& out) {
  return test::runShell("make --no-print-directory -C " + src() + " BUILD=" + JS_BINARY_DIR + " CACHE=" +
                            test::testCache() + " " + args,
                        out);
}
size_t count(const std::string& text, const std::string& what) {
  size_t n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}

}  // namespace

TEST(UserHit, MergedLibraryFollowsTheCellSetAndSaysWhatItDropped) {
  std::string results = work("stale-merge"), out;
  const std::string both = "CELLS='lpflow_clkinvkapwr_2 nand2_1'";
  const std::string merged = results + "/lab-nominal/joulescale_lab-nominal.lib";
  ASSERT_EQ(make("lib CORNER=lab-nominal RESULTS=" + results + " " + both, out), 0) << out;
  std::string text;
  ASSERT_TRUE(readFile(merged, text));
  EXPECT_EQ(count(text, "\n  cell (\""), 2u);
  // One cell: the merged library is rebuilt, and says it lost nand2_1.
  ASSERT_EQ(make("lib CORNER=lab-nominal RESULTS=" + results + " CELLS=lpflow_clkinvkapwr_2", out), 0) << out;
  EXPECT_NE(out.find("JS-1040"), std::string::npos) << out;
  EXPECT_NE(out.find("sky130_fd_sc_hd__nand2_1"), std::string::npos) << out;
  // Back to both: not "up to date" with one cell (the old failure).
  ASSERT_EQ(make("lib CORNER=lab-nominal RESULTS=" + results + " " + both, out), 0) << out;
  ASSERT_TRUE(readFile(merged, text));
  EXPECT_EQ(count(text, "\n  cell (\""), 2u) << "merged library kept the one-cell set";
}

TEST(UserHit, MissingKitThroughMakeIsTheToolsOwnError) {
  std::string results = work("no-pdk"), out;
  int rc = make("lib CORNER=hot-sign-off CELLS=nand2_1 PDK_ROOT=/no/such/pdk RESULTS=" + results, out);
  EXPECT_NE(rc, 0);
  EXPECT_NE(out.find("JS-901 PDK_ROOT=/no/such/pdk"), std::string::npos) << out;
  EXPECT_EQ(out.find("No rule to make target"), std::string::npos) << out;
}

TEST(UserHit, OutputCheckedBeforeSimulating) {
  std::string cache = work("out-check") + "/cache", out;
  auto t0 = std::chrono::steady_clock::now();
  int rc = test::runShell(joulescale() + " characterise --cell nand2_1 --corner " + src() +
                              "/corners/hot-sign-off.corner --out /etc/passwd/x --cache " + cache,
                          out);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  EXPECT_EQ(rc, 1);
  EXPECT_NE(out.find("JS-602 /etc/passwd/x"), std::string::npos) << out;
  EXPECT_FALSE(fileExists(cache)) << "ngspice ran before the output was checked";
  EXPECT_LT(seconds, 5.0);
}

TEST(UserHit, ProgressLinesWhileSimulatingAndQuietWithQ) {
  // A fresh cache, so that ngspice really runs (a cached run has no progress).
  std::string dir = work("progress"), out;
  std::string corner = dir + "/tiny.corner";
  writeFileAtomic(corner, "name = tiny\nprocess = tt\nvdd = 1.8 1.6\ntemperature = 25\nkit_corner = tt_025C_1v80\n");
  std::string cmd = joulescale() + " characterise --cell lpflow_clkinvkapwr_2 --corner " + corner + " --out " + dir +
                    "/out --cache " + dir + "/cache";
  ASSERT_EQ(test::runShell(cmd, out), 0) << out;
  // 2 VDDs x 7 slews: one line per slew row, counting up to 14, with elapsed time;
  // points are transients: 7 loads x 2 input edges (one transient each) per row.
  EXPECT_NE(out.find("slew row 1/14"), std::string::npos) << out;
  EXPECT_NE(out.find("slew row 14/14, 196/196 points"), std::string::npos) << out;
  EXPECT_TRUE(std::regex_search(out, std::regex(R"(\[tiny\] .*slew row 7/14.*\([0-9.]+ s\))"))) << out;
  // A CSV of two PVT points becomes two Liberty files (one per point).
  std::string csv = dir + "/out/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.csv";
  ASSERT_TRUE(fileExists(CellModelFile::pathBeside(csv)));
  ASSERT_EQ(test::runShell(joulescale() + " liberty --cell lpflow_clkinvkapwr_2 --corner " + corner + " --csv " + csv +
                               " --out " + dir + "/lib/inv.lib",
                           out),
            0)
      << out;
  EXPECT_TRUE(fileExists(dir + "/lib/inv__tt_1p80V_25C.lib"));
  EXPECT_TRUE(fileExists(dir + "/lib/inv__tt_1p60V_25C.lib"));
  std::string lib;
  ASSERT_TRUE(readFile(dir + "/lib/inv__tt_1p60V_25C.lib", lib));
  EXPECT_NE(lib.find("nom_voltage : 1.6"), std::string::npos);
  // -q: the same run again, from a new cache, prints no progress.
  ASSERT_EQ(test::runShell(cmd + "2 -q", out), 0) << out;
  EXPECT_EQ(out.find("slew row"), std::string::npos) << out;
}

TEST(UserHit, EveryCommandHasHelpAndAnUnknownOneIsNamed) {
  std::string out;
  ASSERT_EQ(test::runShell(joulescale() + " --help", out), 0);
  std::string list = out;
  size_t commands = 0;
  for (const auto& c : CommandRegistry::all()) {
    ++commands;
    EXPECT_NE(list.find("  " + c.name + " "), std::string::npos) << c.name << " missing from --help";
    EXPECT_EQ(test::runShell(joulescale() + " " + c.name + " --help", out), 0) << c.name;
    EXPECT_NE(out.find("usage: joulescale " + c.name), std::string::npos) << c.name << ": " << out;
  }
  EXPECT_GE(commands, 10u);
  EXPECT_EQ(test::runShell(joulescale() + " bogus", out), 2);
  EXPECT_EQ(out, "JS-3 command line: unknown command 'bogus' (joulescale --help lists them)\n");
  // A missing required flag is one line, not the usage text.
  EXPECT_EQ(test::runShell(joulescale() + " characterise --corner x", out), 2);
  EXPECT_EQ(count(out, "\n"), 1u) << out;
}

TEST(UserHit, RelativeLibertyPathReachesOpenSta) {
  // `make direct` with the default relative RESULTS failed: OpenSTA runs in
  // its own work folder and could not open results/... (JS-1311).
  std::string dir = work("relative"), out;
  ASSERT_EQ(test::runShell("cp " + src() + "/samples/sky130_fd_sc_hd__nand2_1.lib " + dir + "/nand2_1.lib", out), 0);
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  CellModel nand = flow.cellModel("sky130_fd_sc_hd__nand2_1");
  std::string relative = "user-hit/relative/nand2_1.lib";   // ctest runs in the build directory
  ASSERT_TRUE(fileExists(relative)) << "run from " << JS_BINARY_DIR;
  auto edges = StaDelay::cellArcs(relative, nand, {{"A", "Y", 100e-12, 5e-15}}, dir + "/sta");
  ASSERT_EQ(edges.size(), 1u);
  ASSERT_FALSE(edges[0].empty());
  EXPECT_GT(edges[0][0].delay, 0.0);
}

TEST(UserHit, SetupSaysWhichNgspiceItFound) {
  std::string dir = work("setup"), out;
  writeFileAtomic(dir + "/ngspice", "#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n");
  test::runShell("chmod +x " + dir + "/ngspice", out);
  int rc = test::runShell("cd " + src() + " && PATH=" + dir + ":$PATH bash scripts/setup.sh", out);
  EXPECT_EQ(rc, 1);
  EXPECT_NE(out.find("ngspice 45 required, found 'ngspice-44'"), std::string::npos) << out;
  // With everything present, setup says so in one line (no apt or pip noise).
  ASSERT_EQ(test::runShell("cd " + src() + " && bash scripts/setup.sh", out), 0) << out;
  EXPECT_EQ(count(out, "\n"), 1u) << out;
  EXPECT_EQ(out.rfind("setup: tools and sky130A present (ngspice-45", 0), 0u) << out;
}

// Issue 59: where python3 cannot import matplotlib and the installer does not
// change that (stand-ins for apt-get, sudo and pip that install nothing),
// setup fails naming matplotlib; it never goes on with the plots "skipped".
// Debian's python3 (PEP 668: pip may not install into it) is sent to apt's
// python3-matplotlib; the python3 first on PATH otherwise gets whichever
// route reaches it.
TEST(UserHit, SetupFailsNamingMatplotlibWhenThePlotsCannotBeDrawn) {
  std::string dir = work("setup-no-matplotlib"), out;
  const std::string hide = test::withoutMatplotlib(dir + "/python");
  makeDirs(dir + "/python/pip");
  makeDirs(dir + "/bin");
  writeFileAtomic(dir + "/python/pip/__init__.py", "");
  writeFileAtomic(dir + "/python/pip/__main__.py", "import sys\nsys.exit(0)   # installs nothing\n");
  writeFileAtomic(dir + "/bin/apt-get", "#!/bin/sh\necho \"apt-get $*\" >>" + shellQuote(dir + "/apt-calls") + "\n");
  writeFileAtomic(dir + "/bin/sudo", "#!/bin/sh\nexec \"$@\"\n");
  ASSERT_EQ(test::runShell("chmod +x " + shellQuote(dir + "/bin/apt-get") + " " + shellQuote(dir + "/bin/sudo"), out), 0);
  std::vector<std::string> pathHeads = {""};
  if (fileExists("/usr/lib/python3/dist-packages") && fileExists("/usr/bin/python3")) pathHeads.push_back("/usr/bin:");
  for (const auto& head : pathHeads) {
    SCOPED_TRACE("PATH starts " + dir + "/bin:" + head);
    std::remove((dir + "/apt-calls").c_str());
    int rc = test::runShell("cd " + src() + " && " + hide + "PATH=" + dir + "/bin:" + head + "$PATH bash scripts/setup.sh",
                            out);
    EXPECT_EQ(rc, 1) << out;
    EXPECT_NE(out.find("plot.py: matplotlib cannot be imported by "), std::string::npos) << out;
    EXPECT_NE(out.find("setup: matplotlib still cannot be imported by "), std::string::npos) << out;
    EXPECT_EQ(out.find("skipped"), std::string::npos) << out;
    EXPECT_EQ(out.find("setup: tools and sky130A present"), std::string::npos) << out;
    std::string calls;
    readFile(dir + "/apt-calls", calls);
    if (head == "/usr/bin:" || out.find("(apt)") != std::string::npos) {
      EXPECT_NE(out.find("setup: installed python3-matplotlib (apt)"), std::string::npos) << out;
      EXPECT_NE(calls.find("install -y -qq python3-matplotlib"), std::string::npos) << calls;
    } else {
      EXPECT_NE(out.find("setup: installed matplotlib (pip, scripts/requirements.txt)"), std::string::npos) << out;
      EXPECT_EQ(calls, "");
    }
  }
}

TEST(UserHit, ReportsNamePathsInsideTheRepository) {
  // reports/kit-agreement.md once named /tmp/... outputs.
  std::string out;
  test::runShell("grep -l '/tmp/' " + src() + "/reports/*.md", out);
  EXPECT_EQ(out, "") << "reports naming /tmp paths:\n" << out;
  EXPECT_EQ(reportPath(std::string(JS_BINARY_DIR) + "/x/k.csv"), "x/k.csv");   // ctest runs in the build dir
  EXPECT_EQ(reportPath("/tmp/jsval/validate/k.csv", "/tmp/jsval", "results"), "results/validate/k.csv");
}

TEST(UserHit, ReadmeNamesOnlyWhatExists) {
  // Every `make X` and `joulescale X` the README names must exist; what is
  // planned is marked so.
  std::string readme, out;
  ASSERT_TRUE(readFile(src() + "/README.md", readme));
  std::smatch m;
  std::string rest = readme;
  std::regex makeTarget(R"(\bmake ([a-z][a-z0-9-]*))");
  size_t targets = 0;
  while (std::regex_search(rest, m, makeTarget)) {
    std::string t = m[1];
    ++targets;
    EXPECT_EQ(test::runShell("make -n --no-print-directory -C " + src() + " BUILD=" + JS_BINARY_DIR + " " + t +
                                 " >/dev/null",
                             out),
              0)
        << "README names `make " << t << "`: " << out;
    rest = m.suffix();
  }
  EXPECT_GE(targets, 5u);
  rest = readme;
  std::regex command(R"(build/joulescale ([a-z][a-z-]*))");
  while (std::regex_search(rest, m, command)) {
    EXPECT_NE(CommandRegistry::find(m[1]), nullptr) << "README names `joulescale " << m[1] << "`";
    rest = m.suffix();
  }
}
