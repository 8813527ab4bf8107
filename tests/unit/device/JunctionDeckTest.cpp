// Issue 17: the extracted junction areas at cold, low VDD.  JunctionDeck's
// card reading and deck (fast), and `joulescale junction` on
// lpflow_clkinvkapwr_2 (slow: Magic, Netgen and three ngspice decks).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "TestSupport.h"
#include "device/JunctionDeck.h"
#include "device/VtcSweep.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
const std::string kText =
    ".subckt c A VGND VNB VPB VPWR Y\n"
    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15\n"
    "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15\n"
    "X2 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15\n"
    "C0 A Y 0.1f\n.ends\n";
}

TEST(JunctionDeck, DevicesOrientedToTheOutput) {
  auto d = JunctionDeck::devicesAt(kText, "c", "Y");
  ASSERT_EQ(d.size(), 2u);   // X2 does not touch Y
  EXPECT_EQ(d[0].name, "X0");
  EXPECT_FALSE(d[0].pmos);
  EXPECT_DOUBLE_EQ(d[0].ad, 0.0588);   // Y is X0's first terminal
  EXPECT_DOUBLE_EQ(d[0].ps, 1.37);
  EXPECT_TRUE(d[1].pmos);
  EXPECT_DOUBLE_EQ(d[1].ad, 0.14);     // Y is X1's third terminal: its "as" side
  EXPECT_DOUBLE_EQ(d[1].pd, 1.28);
  EXPECT_DOUBLE_EQ(d[1].as, 0.265);
  EXPECT_DOUBLE_EQ(d[1].w, 1.0);
}

TEST(JunctionDeck, DeckHasBothCardsOfEachDevice) {
  auto d = JunctionDeck::devicesAt(kText, "c", "Y");
  std::string deck = JunctionDeck::write("c", d, {-40, 25}, 0.3, "/m/sky130.lib.spice");
  EXPECT_NE(deck.find(".lib \"/m/sky130.lib.spice\" tt"), std::string::npos);
  EXPECT_NE(deck.find("X0 dr_0 0 sr_0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("X2 dr_2 0 sr_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1113 ps=1.37"),
            std::string::npos);
  EXPECT_NE(deck.find("X3 dr_3 0 sr_3 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.14 pd=1.28 as=0.265 ps=2.53"),
            std::string::npos);
  EXPECT_NE(deck.find("foreach temp_v -40 25"), std::string::npos);
  EXPECT_NE(deck.find("wrdata junction.txt pt_index temp_pt id_0 is_0 id_1 is_1 id_2 is_2 id_3 is_3"),
            std::string::npos);
}

TEST(JunctionDeck, CardWithoutGeometryIsAnError) {
  try {
    JunctionDeck::devicesAt(".subckt c A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n", "c", "Y");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3202);
  }
  try {
    JunctionDeck::devicesAt(kText, "c", "Z");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3203);
  }
}

// The kit netlist's fixed junction current sets V_M at -40 C, 0.3 V; with the
// layout's (smaller) junctions the drain current falls by more than 10x there
// and V_M moves by tens of mV, while at 25 C, 1.8 V nothing moves.
TEST(JunctionCommand, ClkinvkapwrColdLowVdd) {
  std::string dir = std::string(JS_BINARY_DIR) + "/test-junction";
  std::filesystem::remove_all(dir);
  makeDirs(dir);
  std::string trip = dir + "/trip.md", device = dir + "/device.md";
  writeFileAtomic(trip, "# Trip\n\nbody\n");
  writeFileAtomic(device, "# Device\n");
  for (int run = 0; run < 2; ++run)   // the second run replaces the section, from the cache
    ASSERT_EQ(test::callCommand({"junction", "--out", dir, "--cache", test::testCache(), "--trip-report", trip,
                                 "--device-report", device}),
              0);
  std::string t, d, vtc, dev;
  ASSERT_TRUE(readFile(trip, t));
  ASSERT_TRUE(readFile(device, d));
  EXPECT_EQ(t.find("# Trip\n\nbody\n"), 0u);
  EXPECT_EQ(t.find("section junction: begin"), t.rfind("section junction: begin"));   // once
  EXPECT_NE(d.find("section junction: begin"), std::string::npos);
  ASSERT_TRUE(readFile(dir + "/junction-vtc.csv", vtc));
  ASSERT_TRUE(readFile(dir + "/junction-devices.csv", dev));
  auto rowOf = [](const std::string& csv, const std::string& prefix) {
    size_t at = csv.find("\n" + prefix);
    return at == std::string::npos ? std::string() : csv.substr(at + 1, csv.find('\n', at + 1) - at - 1);
  };
  auto field = [](const std::string& row, int k) {
    size_t b = 0;
    for (int i = 0; i < k; ++i) b = row.find(',', b) + 1;
    return std::atof(row.substr(b, row.find(',', b) - b).c_str());
  };
  std::string cold = rowOf(vtc, "-40,0.3,ok,"), warm = rowOf(vtc, "25,1.8,ok,");
  ASSERT_FALSE(cold.empty()) << vtc;
  ASSERT_FALSE(warm.empty()) << vtc;
  EXPECT_GT(std::fabs(field(cold, 8)), 50.0) << cold;   // dvm_mv
  EXPECT_LT(std::fabs(field(warm, 8)), 0.5) << warm;
  std::string x0 = rowOf(dev, "X0,sky130_fd_pr__nfet_01v8,0.42,0.15,0.0588,0.7,0.1113,1.37,-40,");
  ASSERT_FALSE(x0.empty()) << dev;
  EXPECT_LT(field(x0, 12), 0.1 * field(x0, 10)) << x0;   // drain current: extracted < kit netlist / 10
}

// Issue 50: the junction report's largest |extracted - kit| V_M per group,
// whichever point comes first: at -40 C and VDD <= 0.6 V 18 mV over 1 mV
// (a cold point at 0.8 V and a point that is no inverter are not in it),
// above 0 C 3 mV over 0.5 mV.
TEST(JunctionDeck, LargestVmShiftsInBothOrders) {
  auto pt = [](double temp, double vdd, double vm, const std::string& status = "ok") {
    VtcPoint p;
    p.temp = temp;
    p.vdd = vdd;
    p.vm = vm;
    p.status = status;
    return p;
  };
  for (bool largeFirst : {false, true}) {
    // (kit, extracted) pairs; V_M in V.
    std::vector<std::pair<VtcPoint, VtcPoint>> pairs = {
        {pt(-40, 0.4, 0.200), pt(-40, 0.4, 0.201)},              // +1 mV
        {pt(-40, 0.5, 0.250), pt(-40, 0.5, 0.232)},              // -18 mV
        {pt(-40, 0.8, 0.400), pt(-40, 0.8, 0.430)},              // 30 mV, above 0.6 V
        {pt(-40, 0.3, 0.150), pt(-40, 0.3, 0.0, "no_crossing")}, // not an inverter
        {pt(25, 0.6, 0.300), pt(25, 0.6, 0.2995)},               // -0.5 mV
        {pt(25, 1.8, 0.900), pt(25, 1.8, 0.903)}};               // +3 mV
    if (largeFirst) std::swap(pairs[0], pairs[1]), std::swap(pairs[4], pairs[5]);
    std::vector<VtcPoint> kit, extracted;
    for (const auto& [k, e] : pairs) kit.push_back(k), extracted.push_back(e);
    const auto [coldLow, warm] = JunctionDeck::largestVmShifts(kit, extracted);
    EXPECT_NEAR(coldLow, 18.0, 1e-9) << largeFirst;
    EXPECT_NEAR(warm, 3.0, 1e-9) << largeFirst;
  }
}

// Issue 50: the drain I_off ratio range over the devices, in either order:
// lowest 1.01, highest 18; a device without a kit current is not in it.
TEST(JunctionDeck, DrainRatioRangeInBothOrders) {
  auto at = [](double plain, double extracted) {
    JunctionCurrents c;
    c.temp = -40;
    c.drainPlain = plain;
    c.drainExtracted = extracted;
    return std::vector<JunctionCurrents>{c};
  };
  for (bool largeFirst : {false, true}) {
    std::vector<std::vector<JunctionCurrents>> currents = {at(1e-12, 1.01e-12), at(2e-12, 36e-12), at(0, 5e-12)};
    if (largeFirst) std::swap(currents[0], currents[1]);
    const auto [lo, hi] = JunctionDeck::drainRatioRange(currents, 0);
    EXPECT_NEAR(lo, 1.01, 1e-12) << largeFirst;
    EXPECT_NEAR(hi, 18.0, 1e-12) << largeFirst;
  }
}
