// Bad input at the command line: one clear error line, non-zero exit, no output file.
#include <gtest/gtest.h>

#include <cstdio>
#include <string>

#include "TestSupport.h"
#include "util/FileUtil.h"

namespace {
struct CliRun {
  int status;
  std::string output;
};
CliRun run(const std::string& args, const std::string& env = "") {
  std::string cmd = env + " " + std::string(JS_BINARY_DIR) + "/joulescale " + args + " 2>&1";
  FILE* p = popen(cmd.c_str(), "r");
  std::string out;
  char buf[512];
  while (fgets(buf, sizeof buf, p)) out += buf;
  int rc = pclose(p);
  return {WEXITSTATUS(rc), out};
}
std::string outDir() { return std::string(JS_BINARY_DIR) + "/cli-test"; }
std::string lab() { return js::test::sourceDir() + "/corners/lab-nominal.corner"; }
}  // namespace

TEST(Cli, UnknownCell) {
  CliRun r = run("characterise --cell no_such_cell_1 --corner " + lab() + " --out " + outDir() +
              " --cache " + js::test::testCache());
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.output.find("sky130_fd_sc_hd__no_such_cell_1"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("sky130_fd_sc_hd.spice"), std::string::npos) << r.output;
  EXPECT_FALSE(js::fileExists(outDir() + "/sky130_fd_sc_hd__no_such_cell_1.csv"));
}

TEST(Cli, MissingPdkRoot) {
  CliRun r = run("characterise --cell nand2_1 --corner " + lab() + " --out " + outDir(),
              "PDK_ROOT=/no/such/pdk");
  EXPECT_EQ(r.status, 1);
  EXPECT_EQ(r.output, "JS-901 PDK_ROOT=/no/such/pdk: no sky130A process kit there (set PDK_ROOT)\n");
}

TEST(Cli, MalformedCornerFile) {
  CliRun r = run("characterise --cell nand2_1 --corner " + js::test::casesDir() + "/deck/bad_unit.corner --out " +
              outDir() + " --cache " + js::test::testCache());
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.output.find("bad_unit.corner:4"), std::string::npos) << r.output;
  EXPECT_FALSE(js::fileExists(outDir() + "/sky130_fd_sc_hd__nand2_1.csv"));
}

TEST(Cli, UnwritableOutput) {
  CliRun r = run("characterise --cell lpflow_clkinvkapwr_2 --corner " + lab() + " --out /proc/joulescale --cache " +
              js::test::testCache());
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.output.find("/proc/joulescale"), std::string::npos) << r.output;
}

TEST(Cli, UnreadableNetlist) {
  // a PDK tree without the cell netlist
  std::string fake = std::string(JS_BINARY_DIR) + "/fake-pdk";
  std::system(("mkdir -p " + fake + "/sky130A/libs.tech/combined && touch " + fake +
               "/sky130A/libs.tech/combined/sky130.lib.spice").c_str());
  CliRun r = run("arcs --cell nand2_1 --cache " + outDir() + "/c", "PDK_ROOT=" + fake);
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.output.find("sky130_fd_sc_hd.spice"), std::string::npos) << r.output;
}
