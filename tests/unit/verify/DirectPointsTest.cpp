// Direct validation without simulators: the fixed-seed point generator, the
// arcs and stimulus phases, the one-point deck text, and the OpenSTA parsers
// on recorded output (tests/cases/verify).
#include <gtest/gtest.h>

#include <cmath>
#include <set>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectDeck.h"
#include "verify/DirectPoints.h"
#include "verify/StaDelay.h"

using namespace js;

namespace {

const std::vector<double> kSlews = {0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9};
const std::vector<double> kLoads = {0.0005e-12, 0.00132e-12, 0.00349e-12, 0.0092e-12, 0.0243e-12, 0.0642e-12, 0.169e-12};

// nand2-like model, hand-written: Y = !(A&B), arcs from A (B=1) and B (A=1).
CellModel nandModel() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__nand2_1";
  m.inputs = {"A", "B"};
  m.outputs = {"Y"};
  m.pins = {{"A", PinRole::Input}, {"B", PinRole::Input}, {"VGND", PinRole::PrimaryGround},
            {"VNB", PinRole::PWell}, {"VPB", PinRole::NWell}, {"VPWR", PinRole::PrimaryPower},
            {"Y", PinRole::Output}};
  m.functions = {{"Y", "!(A&B)", {1, 1, 1, 0}, std::nullopt}};
  m.arcs = {{"Y", "A", "combinational", "negative_unate", "", {{"B", true}}},
            {"Y", "B", "combinational", "negative_unate", "", {{"A", true}}}};
  return m;
}

CellModel latchModel() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  m.inputs = {"D", "SLEEP_B"};
  m.outputs = {"Q"};
  LatchInfo l{"D", "SLEEP_B", "SLEEP_B", true};
  m.functions = {{"Q", "IQ", {}, l}};
  m.arcs = {{"Q", "D", "combinational", "positive_unate", "", {{"SLEEP_B", true}}},
            {"Q", "SLEEP_B", "rising_edge", "non_unate", "", {}}};
  return m;
}

CharGrid grid() { return CharGrid{kSlews, kLoads}; }

bool haveKit() { return fileExists(test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"); }

}  // namespace

TEST(DirectPoints, ArcsHaveBothInputEdgesAndLatchOpensWithEachDataLevel) {
  auto nand = DirectPointGenerator::arcsOf(nandModel());
  ASSERT_EQ(nand.size(), 4u);
  EXPECT_EQ(nand[0].label(), "A ^ -> Y");
  EXPECT_EQ(nand[1].label(), "A v -> Y");
  EXPECT_EQ(nand[0].phases.size(), 2u);
  EXPECT_FALSE(nand[0].phases[0].at("A"));
  EXPECT_TRUE(nand[0].phases[1].at("A"));
  EXPECT_TRUE(nand[0].phases[1].at("B"));   // side input at its sensitising level

  auto latch = DirectPointGenerator::arcsOf(latchModel());
  ASSERT_EQ(latch.size(), 4u);
  EXPECT_EQ(latch[2].label(), "SLEEP_B ^ -> Q (D=1)");
  EXPECT_EQ(latch[3].label(), "SLEEP_B ^ -> Q (D=0)");
  const auto& p = latch[2].phases;
  ASSERT_EQ(p.size(), 4u);
  // open with old data 0, close, data to 1, open (measured edge)
  EXPECT_TRUE(p[0].at("SLEEP_B"));
  EXPECT_FALSE(p[0].at("D"));
  EXPECT_FALSE(p[1].at("SLEEP_B"));
  EXPECT_TRUE(p[2].at("D"));
  EXPECT_FALSE(p[2].at("SLEEP_B"));
  EXPECT_TRUE(p[3].at("SLEEP_B"));
  EXPECT_TRUE(latch[2].inputRises);
}

TEST(DirectPoints, GeneratorIsDeterministicOffGridAndInRange) {
  auto arcs = DirectPointGenerator::arcsOf(nandModel());
  auto a = DirectPointGenerator::generate(arcs, grid(), 6, DirectPointGenerator::kSeed, "nand2_1");
  auto b = DirectPointGenerator::generate(arcs, grid(), 6, DirectPointGenerator::kSeed, "nand2_1");
  ASSERT_EQ(a.size(), arcs.size() * 6);
  std::set<std::pair<double, double>> distinct;
  for (size_t i = 0; i < a.size(); ++i) {
    EXPECT_EQ(a[i].slew, b[i].slew);
    EXPECT_EQ(a[i].load, b[i].load);
    EXPECT_EQ(a[i].arc.label(), arcs[i / 6].label());
    EXPECT_GT(a[i].slew, kSlews.front());
    EXPECT_LT(a[i].slew, kSlews.back());
    EXPECT_GT(a[i].load, kLoads.front());
    EXPECT_LT(a[i].load, kLoads.back());
    EXPECT_FALSE(DirectPointGenerator::nearGrid(a[i].slew, kSlews)) << a[i].slew;
    EXPECT_FALSE(DirectPointGenerator::nearGrid(a[i].load, kLoads)) << a[i].load;
    distinct.insert({a[i].slew, a[i].load});
  }
  EXPECT_EQ(distinct.size(), a.size());

  // Another seed or cell gives other points; more points per arc keep the first ones.
  auto c = DirectPointGenerator::generate(arcs, grid(), 6, DirectPointGenerator::kSeed + 1, "nand2_1");
  auto d = DirectPointGenerator::generate(arcs, grid(), 6, DirectPointGenerator::kSeed, "clkinvkapwr_2");
  EXPECT_NE(a[0].slew, c[0].slew);
  EXPECT_NE(a[0].slew, d[0].slew);
  auto e = DirectPointGenerator::generate(arcs, grid(), 9, DirectPointGenerator::kSeed, "nand2_1");
  EXPECT_EQ(e[9].slew, a[6].slew);   // arc 1 draws from its own stream

  // Log-uniform: about half of many draws fall below the geometric mid-point.
  auto many = DirectPointGenerator::generate({arcs[0]}, grid(), 2000);
  double mid = std::sqrt(kSlews.front() * kSlews.back());
  int below = 0;
  for (const auto& p : many) below += p.slew < mid;
  EXPECT_NEAR(below / 2000.0, 0.5, 0.05);
}

TEST(DirectPoints, NearGrid) {
  EXPECT_TRUE(DirectPointGenerator::nearGrid(0.122474e-9 * 1.02, kSlews));
  EXPECT_FALSE(DirectPointGenerator::nearGrid(0.122474e-9 * 1.05, kSlews));
}

TEST(DirectDeck, OnePointDeckHasTempFixedSuppliesAndNoLoop) {
  ASSERT_TRUE(haveKit()) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
  std::string kitNetlist = test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  // A copy of nand2_1 with a changed width: the deck must take it from there.
  Subckt kit = NetlistReader::readCell(kitNetlist, "sky130_fd_sc_hd__nand2_1");
  std::string text = kit.text;
  size_t at = text.find("w=1e+06u");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 8, "w=1.23e+06u");
  std::string copy = std::string(JS_BINARY_DIR) + "/direct_nand2_copy.spice";
  writeFileAtomic(copy, text);

  Corner hot = CornerReader::read(test::sourceDir() + "/corners/tt_100C_1v80.corner");
  CellModel cell = makeCellModel(kit);
  cell.functions = nandModel().functions;
  cell.arcs = nandModel().arcs;
  DirectPoint p{DirectPointGenerator::arcsOf(cell)[0], 0.1e-9, 5e-15, ""};
  Thresholds th;
  DirectDeck deck(copy, test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice", "/nowhere", "id");
  std::string d = deck.pointDeck(cell, p, hot, th, 2e-9);
  EXPECT_NE(d.find(".temp 100\n"), std::string::npos);
  EXPECT_NE(d.find("w=1.23e+06u"), std::string::npos);
  std::string cards;   // the deck without its comment lines
  for (const auto& line : split(d, '\n'))
    if (line.rfind("*", 0) != 0) cards += line + "\n";
  EXPECT_EQ(cards.find("foreach"), std::string::npos);
  EXPECT_EQ(cards.find("alter"), std::string::npos);
  EXPECT_EQ(cards.find("while"), std::string::npos);
  EXPECT_NE(d.find("V_VPWR VPWR 0 1.8\n"), std::string::npos);
  EXPECT_NE(d.find("V_VGND VGND 0 0\n"), std::string::npos);
  EXPECT_NE(d.find("V_B B 0 1.8\n"), std::string::npos);           // side input held
  EXPECT_NE(d.find("V_A A 0 PWL(0 0 2e-10 0 "), std::string::npos);  // the measured edge
  EXPECT_NE(d.find("Cload Y 0 5e-15"), std::string::npos);
  for (const char* section : {"* Supplies", "* Stimulus", "* Load", "* Measurements"})
    EXPECT_NE(d.find(section), std::string::npos) << section;

  // A corner with more than one temperature is refused.
  Corner two = hot;
  two.temps = {25, 100};
  try {
    deck.pointDeck(cell, p, two, th, 2e-9);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1306);
  }
}

TEST(StaDelay, ParsesDcalcEdgesOfTheLatch) {
  std::string text;
  ASSERT_TRUE(readFile(test::casesDir() + "/verify/dcalc_inputisolatch_1.txt", text));
  auto pts = StaDelay::parseDcalc(text, 2);
  ASSERT_EQ(pts.size(), 2u);
  ASSERT_EQ(pts[0].size(), 2u);   // non_unate enable arc: SLEEP_B ^ -> Q ^ and Q v
  EXPECT_EQ(pts[0][0].from, "SLEEP_B");
  EXPECT_TRUE(pts[0][0].inputRises);
  EXPECT_TRUE(pts[0][0].outputRises);
  EXPECT_FALSE(pts[0][1].outputRises);
  EXPECT_NEAR(pts[0][0].delay, 0.267017e-9, 1e-18);
  EXPECT_NEAR(pts[0][0].slew, 0.140281e-9, 1e-18);
  EXPECT_NEAR(pts[0][1].delay, 0.327036e-9, 1e-18);
  ASSERT_EQ(pts[1].size(), 2u);   // D ^ -> Q ^, D v -> Q v
  EXPECT_FALSE(pts[1][1].inputRises);
  EXPECT_FALSE(pts[1][1].outputRises);
  EXPECT_NEAR(pts[1][1].delay, 0.342986e-9, 1e-18);
  EXPECT_NEAR(pts[1][1].slew, 0.093502e-9, 1e-18);
}

TEST(StaDelay, ParsesChainPaths) {
  std::string text;
  ASSERT_TRUE(readFile(test::casesDir() + "/verify/chain_paths.txt", text));
  auto paths = StaDelay::parsePaths(text);
  ASSERT_EQ(paths.size(), 2u);
  EXPECT_TRUE(paths[0].inputRises);
  EXPECT_TRUE(paths[0].found);
  EXPECT_NEAR(paths[0].arrival, 0.427682e-9, 1e-18);
  EXPECT_TRUE(paths[0].outputRises);
  EXPECT_NEAR(paths[0].outputSlew, 0.113633e-9, 1e-18);
  ASSERT_EQ(paths[0].stages.size(), 6u);
  EXPECT_EQ(paths[0].stages[4].pin, "u5/Y");
  EXPECT_FALSE(paths[0].stages[4].rises);
  EXPECT_NEAR(paths[0].stages[4].arrival, 0.334527e-9, 1e-18);
  EXPECT_FALSE(paths[1].inputRises);
  EXPECT_NEAR(paths[1].arrival, 0.589540e-9, 1e-18);
  EXPECT_FALSE(paths[1].outputRises);
  ASSERT_EQ(paths[1].stages.size(), 6u);
}

TEST(StaDelay, ChainVerilogTiesSideInputs) {
  ChainSpec chain = ChainSpec::labChain();
  std::vector<CellModel> models;
  for (const auto& st : chain.stages) {
    CellModel m;
    m.name = st.cell;
    m.pins.push_back({st.inPin, PinRole::Input});
    for (const auto& t : st.ties) m.pins.push_back({t.first, PinRole::Input});
    m.pins.push_back({"VPWR", PinRole::PrimaryPower});
    m.pins.push_back({st.outPin, PinRole::Output});
    models.push_back(m);
  }
  std::string v = StaDelay::chainVerilog(chain, models, "js_chain");
  EXPECT_NE(v.find("sky130_fd_sc_hd__lpflow_inputiso0p_1 u1 (.A(in), .SLEEP(1'b0), .X(n1));"), std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__nand2_1 u6 (.A(n5), .B(1'b1), .Y(out));"), std::string::npos) << v;
  EXPECT_EQ(v.find("VPWR"), std::string::npos);
  std::set<std::string> cells;
  for (const auto& st : chain.stages) cells.insert(st.cell);
  EXPECT_GE(cells.size(), 5u);
}

// The fixed list (issue 47): four points per arc edge, one at the middle of
// each corner cell of the table, so the last interval of each axis (where a
// delay that changes sign bends most) is always sampled, off the grid in both axes.
TEST(DirectPoints, TableCornersAreTheMiddlesOfTheFourCornerCells) {
  auto arcs = DirectPointGenerator::arcsOf(nandModel());
  auto pts = DirectPointGenerator::tableCorners(arcs, grid());
  ASSERT_EQ(pts.size(), 4 * arcs.size());
  const double s0 = 0.5 * (kSlews[0] + kSlews[1]), sN = 0.5 * (kSlews[5] + kSlews[6]);
  const double l0 = 0.5 * (kLoads[0] + kLoads[1]), lN = 0.5 * (kLoads[5] + kLoads[6]);
  for (size_t a = 0; a < arcs.size(); ++a) {
    const DirectPoint* p = &pts[4 * a];
    for (int k = 0; k < 4; ++k) EXPECT_EQ(p[k].arc.label(), arcs[a].label());
    const double want[4][2] = {{s0, l0}, {s0, lN}, {sN, l0}, {sN, lN}};
    for (int k = 0; k < 4; ++k) {
      EXPECT_DOUBLE_EQ(p[k].slew, want[k][0]) << k;
      EXPECT_DOUBLE_EQ(p[k].load, want[k][1]) << k;
    }
    EXPECT_EQ(p[2].place, "last slew, first load interval");
    EXPECT_EQ(p[1].place, "first slew, last load interval");
    for (int k = 0; k < 4; ++k) {
      EXPECT_FALSE(DirectPointGenerator::nearGrid(p[k].slew, kSlews)) << k;
      EXPECT_FALSE(DirectPointGenerator::nearGrid(p[k].load, kLoads)) << k;
    }
  }
  // The last interval of each axis: strictly inside it.
  EXPECT_GT(sN, kSlews[5]);
  EXPECT_LT(sN, kSlews[6]);
  EXPECT_GT(lN, kLoads[5]);
  EXPECT_LT(lN, kLoads[6]);
  // A grid of unequal intervals (the hot-sign-off slew axis ends 2.979, 5 ns): the middle, not a grid value.
  CharGrid g{{1e-11, 2.979e-9, 5e-9}, {5e-16, 8.57e-16, 1e-13}};
  auto q = DirectPointGenerator::tableCorners({arcs[0]}, g);
  ASSERT_EQ(q.size(), 4u);
  EXPECT_DOUBLE_EQ(q[3].slew, 3.9895e-9);
  EXPECT_DOUBLE_EQ(q[2].load, 6.785e-16);
  // A one-value axis has no interval: refused, as the drawn points refuse it.
  try {
    DirectPointGenerator::tableCorners({arcs[0]}, CharGrid{{1e-11}, kLoads});
    ADD_FAILURE() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1309);
  }
}
