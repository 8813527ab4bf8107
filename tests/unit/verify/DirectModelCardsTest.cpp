// The model cards of a direct deck: the section's continuous files that define
// the cell's devices, and the same edge as with the whole section.
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>

#include "TestSupport.h"
#include "cell/FunctionExtractor.h"
#include "corner/Corner.h"
#include "flow/FlowPaths.h"
#include "verify/DirectModelCards.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectDeck.h"
#include "verify/DirectPoints.h"

namespace js {
namespace {

std::string combinedLib() { return test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

TEST(DirectModelCards, TheCellsFetsLoadTheirOwnFilesOnly) {
  std::string cards =
      DirectModelCards::forDevices(combinedLib(), "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
  EXPECT_EQ(cards.find(".lib "), std::string::npos) << cards;
  EXPECT_NE(cards.find("/continuous/models_fet.spice\""), std::string::npos) << cards;
  EXPECT_NE(cards.find("/continuous/parameters_fet_tt.spice\""), std::string::npos) << cards;
  EXPECT_NE(cards.find("/continuous/models_global.spice\""), std::string::npos) << cards;
  EXPECT_NE(cards.find(".param MC_MM_SWITCH=0"), std::string::npos) << cards;
  EXPECT_EQ(cards.find("models_bjt"), std::string::npos) << cards;
  EXPECT_EQ(cards.find("corners/tt.spice"), std::string::npos) << cards;
  // Another section's parameters.
  std::string ss = DirectModelCards::forDevices(combinedLib(), "ss", {"sky130_fd_pr__nfet_01v8"});
  EXPECT_NE(ss.find("/continuous/parameters_fet_ss.spice\""), std::string::npos) << ss;
  // The latch's special_nfet_01v8 is a discrete model: its own file family.
  std::string latch =
      DirectModelCards::forDevices(combinedLib(), "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"});
  EXPECT_NE(latch.find("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice\""), std::string::npos) << latch;
  EXPECT_NE(latch.find("sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice\""), std::string::npos) << latch;
  EXPECT_EQ(latch.find("special_pfet"), std::string::npos) << latch;
  EXPECT_EQ(latch.find(".lib "), std::string::npos) << latch;
  // A device the section does not have: the whole section, ngspice says what is missing.
  EXPECT_EQ(DirectModelCards::forDevices(combinedLib(), "tt", {"sky130_fd_pr__nfet_01v8", "nokit_fet"}),
            ".lib \"" + combinedLib() + "\" tt");
  EXPECT_THROW(DirectModelCards::forDevices(combinedLib(), "nokit", {"sky130_fd_pr__nfet_01v8"}), FlowError);
}

TEST(DirectModelCardsRun, TheSameEdgeAsTheWholeSection) {
  // One direct point of clkinvkapwr_2 at 0.9 V, -40 C with the cell's cards,
  // and again with the whole section (a seeded deck loads it; tt draws no
  // random numbers): the same delay and transition.
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  DirectDeck deck(paths.netlist(), paths.modelLib(), paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  DirectDeck whole = deck;
  whole.setSeed(1);
  CellModel inv = makeCellModel(NetlistReader::readCell(paths.netlist(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
  Corner c = CornerReader::parse("name = cards\nprocess = tt\nvdd = 0.9\ntemperature = -40\nkit_corner = tt_025C_1v80\n",
                                 "cards.corner");
  SettledOutputs settled;   // Y = !A, as the function deck finds it
  settled.inputs = {"A"};
  settled.outputs = {"Y"};
  settled.level["Y"] = {{1, 0}, {1, 0}};
  FunctionExtractor::classify(inv, settled);
  Thresholds th;
  std::vector<DirectArc> arcs = DirectPointGenerator::arcsOf(inv);
  ASSERT_EQ(arcs.size(), 2u);   // A rise, A fall
  for (const DirectArc& arc : arcs) {
    DirectPoint p{arc, 2e-9, 5e-15, ""};
    ASSERT_EQ(deck.pointDeck(inv, p, c, th, 1e-8).find(".lib "), std::string::npos);
    ASSERT_NE(whole.pointDeck(inv, p, c, th, 1e-8).find(".lib "), std::string::npos);
    DirectResult a = deck.runPoint(inv, p, c, th), b = whole.runPoint(inv, p, c, th);
    ASSERT_TRUE(a.ok() && b.ok()) << a.status << " " << b.status;
    EXPECT_NEAR(a.delay, b.delay, 1e-6 * std::fabs(b.delay)) << arc.label();
    EXPECT_NEAR(a.transition, b.transition, 1e-6 * b.transition) << arc.label();
    EXPECT_GT(a.delay, 1e-10) << arc.label();   // 0.9 V, cold: a real edge, not a zero
  }
}

TEST(DirectModelCardsRun, TheLatchDevicesDrawTheSameCurrents) {
  // The latch's three device types under the cards and under the whole
  // section, swept at -40 and 125 C: the same drain currents, digit for digit.
  const std::set<std::string> devices = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                         "sky130_fd_pr__special_nfet_01v8"};
  auto sweep = [&](const std::string& cards) {
    std::string deck = "* model cards\n" + cards +
                       "\n.option scale=1e-6\n"
                       "Xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "Xs ds g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"
                       "Xp dp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       "Vdd vdd 0 1.8\nVg g 0 0\nVgp gp 0 1.8\nVdn dn 0 0.9\nVds ds 0 0.9\nVdp dp 0 0.9\n"
                       "Vgpx gpx 0 0\n"
                       ".control\nforeach t -40 125\nset temp = $t\ndc Vg 0 1.8 0.3\n"
                       "print i(Vdn) i(Vds)\nend\ndc Vgp 0 1.8 0.3\nprint i(Vdp)\n.endc\n.end\n";
    std::string path = std::string(JS_BINARY_DIR) + "/test-work/model-cards.sp", out;
    makeParentDirs(path);
    writeFileAtomic(path, deck);
    EXPECT_EQ(test::runShell("cd '" + std::string(JS_BINARY_DIR) + "/test-work' && ngspice -b model-cards.sp", out), 0);
    std::string values;   // the printed table rows: index, sweep value, currents
    for (const auto& line : split(out, '\n')) {
      auto w = splitWhitespace(line);
      if (w.size() >= 3 && std::isdigit(static_cast<unsigned char>(w[0][0])) && line.find('e') != std::string::npos)
        values += line + "\n";
    }
    return values;
  };
  std::string mine = sweep(DirectModelCards::forDevices(combinedLib(), "tt", devices)),
              whole = sweep(DirectModelCards::wholeSection(combinedLib(), "tt"));
  EXPECT_GE(std::count(mine.begin(), mine.end(), '\n'), 3 * 7);   // three sweeps of 7 points
  EXPECT_EQ(mine, whole);
}

}  // namespace
}  // namespace js
