// Monte Carlo sample decks (issue 15): the seed makes a sample reproducible,
// different seeds draw differently, and mismatch is really on under tt_mm
// (two identical NMOS fingers in one sample differ) and off under tt.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "device/InvertingStage.h"
#include "device/McVtcDeck.h"
#include "sim/RunCache.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

struct Fixture {
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  std::string models = RunCache::modelIdentity(paths.modelDir());
  CellModel cell;
  InvertingStage stage;
  McVtcGrid grid;
  Fixture() {
    cell = makeCellModel(NetlistReader::readCell(paths.netlist(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
    cell.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
    stage = StageFinder::find(cell).at(0);
    grid.vdds = {0.4};
    grid.temps = {25};
    grid.steps = 400;
  }
  // Runs one sample in `cacheDir`; returns the entry directory.
  std::string run(const std::string& process, unsigned seed, const std::string& cacheDir) {
    RunCache cache(cacheDir, models);
    bool hit = false;
    double seconds = 0;
    return cache.runOrReuse(McVtcDeck::write(cell, stage, grid, paths.modelLib(), process, seed, 0),
                            McVtcDeck::outputFiles(grid), "MC test " + process + " " + std::to_string(seed), hit,
                            seconds);
  }
  McThresholds vt(const std::string& dir) {
    std::string f = dir + "/" + McVtcDeck::ivFile(25);
    return McVtcDeck::readThresholds(WrdataTable::read(f), grid, 25, f);
  }
};

std::string content(const std::string& path) {
  std::string s;
  EXPECT_TRUE(readFile(path, s)) << path;
  return s;
}

}  // namespace

TEST(McVtcDeck, SeedIsInTheDeckBeforeTheLibrary) {
  Fixture f;
  std::string deck = McVtcDeck::write(f.cell, f.stage, f.grid, "MODELS/sky130.lib.spice", "tt_mm", 1517, 17);
  size_t seed = deck.find("\n.option seed=1517\n"), lib = deck.find("\n.lib \"MODELS/sky130.lib.spice\" tt_mm\n");
  ASSERT_NE(seed, std::string::npos);
  ASSERT_NE(lib, std::string::npos);
  EXPECT_LT(seed, lib);
  EXPECT_NE(deck, McVtcDeck::write(f.cell, f.stage, f.grid, "MODELS/sky130.lib.spice", "tt_mm", 1518, 17));
}

TEST(McVtcDeck, ReproducibleIndependentAndMismatchOn) {
  Fixture f;
  // Two fresh runs of one seed (separate caches, so ngspice runs twice).
  std::string tmp = std::string(JS_BINARY_DIR) + "/test-tmp/mc_repro";
  std::string ignored;
  test::runShell("rm -rf " + tmp, ignored);
  std::string a = f.run("tt_mm", 1500, tmp + "/a"), b = f.run("tt_mm", 1500, tmp + "/b");
  ASSERT_NE(a, b);
  for (const auto& file : McVtcDeck::outputFiles(f.grid))
    EXPECT_EQ(content(a + "/" + file), content(b + "/" + file)) << file << " differs between two runs of seed 1500";

  // Another seed draws other thresholds.
  McThresholds s0 = f.vt(a), s1 = f.vt(f.run("tt_mm", 1501, test::testCache()));
  ASSERT_TRUE(s0.failure.empty()) << s0.failure;
  ASSERT_TRUE(s1.failure.empty()) << s1.failure;
  EXPECT_GT(std::fabs(s0.vtnOne - s1.vtnOne), 1e-4);
  EXPECT_GT(std::fabs(s0.vtpOne - s1.vtpOne), 1e-4);

  // Mismatch on: two identical fingers of one sample differ; under tt they do not.
  McThresholds tt = f.vt(f.run("tt", 1500, test::testCache()));
  ASSERT_TRUE(tt.failure.empty()) << tt.failure;
  EXPECT_GT(std::fabs(s0.vtnOne - s0.vtnTwin), 1e-4) << "tt_mm: identical devices drew the same V_T";
  EXPECT_GT(std::fabs(s1.vtnOne - s1.vtnTwin), 1e-4);
  EXPECT_EQ(tt.vtnOne, tt.vtnTwin) << "tt: identical devices must not differ";
  // The nominal V_T of this NMOS finger is about 0.74 V (reports/device-parameters.md).
  EXPECT_NEAR(tt.vtnOne, 0.744, 0.02);
}
