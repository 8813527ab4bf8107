// Direct validation of the measured latch constraints (issue 4): for three
// setup and three hold points of the isolation latch at lab-nominal, one
// plain transient with the data 5 % inside the measured value must pass the
// criterion, one with it 5 % outside must fail it.  The constraint deck
// (~75 s) and the direct runs go through the run cache (build/test-cache or
// JS_TEST_CACHE), so a rerun is instant.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <tuple>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/LatchDirect.h"

namespace js {
namespace {

const std::string kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

// A hand-written latch cell model: only what the deck writer reads.
CellModel handLatch() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__mini_latch";
  m.pins = {{"D", PinRole::Input},         {"Q", PinRole::Output},   {"SLEEP_B", PinRole::Input},
            {"VGND", PinRole::PrimaryGround}, {"VNB", PinRole::PWell}, {"VPB", PinRole::NWell},
            {"VPWR", PinRole::PrimaryPower}};
  m.inputs = {"D", "SLEEP_B"};
  m.outputs = {"Q"};
  m.netlist.name = m.name;
  m.netlist.pins = {"D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
  m.netlist.text = ".subckt sky130_fd_sc_hd__mini_latch D SLEEP_B VGND VNB VPB VPWR Q\n.ends\n";
  OutputFunction f;
  f.pin = "Q";
  f.function = "IQ";
  f.latch = LatchInfo{"D", "SLEEP_B", "SLEEP_B", true};
  m.functions = {f};
  return m;
}

// Breakpoint times of "V_<pin> ... PWL(0 v t1 v t2 v2)".
std::pair<double, double> pwl(const std::string& deck, const std::string& pin) {
  std::smatch m;
  std::regex re("V_" + pin + " " + pin + " 0 PWL\\(0 \\S+ (\\S+) \\S+ (\\S+) \\S+\\)");
  EXPECT_TRUE(std::regex_search(deck, m, re)) << pin;
  return {std::stod(m[1]), std::stod(m[2])};
}

TEST(LatchDirect, DeckIsOnePlainTransient) {
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  Thresholds th;   // 20-80 %, derate 1: full ramp = slew / 0.6
  LatchDirectCase c;
  c.setup = true;
  c.dataFrom = 1;
  c.dataTo = 0;
  c.relatedPinTransition = 0.5e-9;
  c.constrainedPinTransition = 0.01e-9;
  c.offset = 120e-12;
  c.vdd = 1.8;
  c.temp = 25;
  std::string d = LatchDirect::deck(handLatch(), corner, th, 0.5e-15, "/models.lib", c);
  std::string code;   // the deck without its comment lines
  for (const auto& l : split(d, '\n'))
    if (l.empty() || l[0] != '*') code += l + "\n";
  for (const char* banned : {"alter", "foreach", "while", "repeat", "{{"})
    EXPECT_EQ(code.find(banned), std::string::npos) << banned;
  EXPECT_EQ(code.find("\ntran "), code.rfind("\ntran ")) << "one transient";
  EXPECT_NE(code.find("\ntran "), std::string::npos);
  EXPECT_NE(d.find(".temp 25\n"), std::string::npos);
  EXPECT_NE(d.find("V_VPWR VPWR 0 1.8\n"), std::string::npos);
  EXPECT_NE(d.find("V_VGND VGND 0 0\n"), std::string::npos);
  EXPECT_NE(d.find("TRIG v(D) VAL=0.9 FALL=1"), std::string::npos);
  EXPECT_NE(d.find("TARG v(Q) VAL=0.9 FALL=1"), std::string::npos);
  // Data's 50 % crossing 120 ps before the enable's 50 % crossing, full ramps.
  auto [d0, d1] = pwl(d, "D");
  auto [e0, e1] = pwl(d, "SLEEP_B");
  EXPECT_NEAR(d1 - d0, 0.01e-9 / 0.6, 1e-16);
  EXPECT_NEAR(e1 - e0, 0.5e-9 / 0.6, 1e-16);
  EXPECT_NEAR((e0 + e1) / 2 - (d0 + d1) / 2, 120e-12, 1e-16);
  // The enable starts open (high) and closes (falls).
  EXPECT_NE(d.find("V_SLEEP_B SLEEP_B 0 PWL(0 1.8 "), std::string::npos);

  // Hold: data after the edge.
  c.setup = false;
  c.offset = 80e-12;
  d = LatchDirect::deck(handLatch(), corner, th, 0.5e-15, "/models.lib", c);
  std::tie(d0, d1) = pwl(d, "D");
  std::tie(e0, e1) = pwl(d, "SLEEP_B");
  EXPECT_NEAR((d0 + d1) / 2 - (e0 + e1) / 2, 80e-12, 1e-16);
  EXPECT_GT(e0, 0.9e-9);   // quiet lead-in
}

TEST(LatchDirect, PicksSpreadPoints) {
  std::vector<ConstraintRow> rows;
  for (const char* type : {"setup_falling", "hold_falling"})
    for (const char* table : {"rise_constraint", "fall_constraint"})
      for (double rel : {0.01e-9, 0.5e-9, 1.5e-9})
        for (double con : {0.01e-9, 0.5e-9, 1.5e-9}) {
          ConstraintRow r;
          r.cell = "c";
          r.timingType = type;
          r.table = table;
          r.relatedPinTransition = rel;
          r.constrainedPinTransition = con;
          r.value = (std::string(table) == "fall_constraint" ? 1 : -0.5) * (con + 0.1e-9 * rel / 1e-9);
          r.status = "ok";
          rows.push_back(r);
        }
  rows[0].status = "no_settle";
  auto p = LatchDirect::pickPoints(rows, 3, 10e-12);
  ASSERT_EQ(p.size(), 6u);
  for (size_t k = 0; k < 2; ++k) {
    std::set<double> related;
    std::set<std::string> tables;
    for (size_t i = 3 * k; i < 3 * k + 3; ++i) {
      related.insert(p[i].relatedPinTransition);
      tables.insert(p[i].table);
      EXPECT_GE(0.05 * std::fabs(p[i].value), 10e-12);
      EXPECT_EQ(p[i].timingType, k ? "hold_falling" : "setup_falling");
    }
    EXPECT_EQ(related.size(), 3u);
    EXPECT_EQ(tables.size(), 2u);
  }
  try {
    LatchDirect::pickPoints(rows, 3, 1e-9);
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1202);
  }
}

TEST(LatchDirect, InsideCapturesOutsideFailsAtLabNominal) {
  ASSERT_TRUE(fileExists(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"))) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  Characteriser flow(paths);
  bool hit = false;
  std::vector<ConstraintRow> rows = flow.constraints(kLatch, corner, hit);
  for (const auto& r : rows) ASSERT_EQ(r.status, "ok") << r.timingType << " " << r.table;
  // 5 % of the value at least 10 ps: well above the bisection's resolution
  // (1e-4 of a bracket of at most ~25 ns).
  std::vector<ConstraintRow> points = LatchDirect::pickPoints(rows, 3, 10e-12);
  std::vector<LatchDirectPoint> result = LatchDirect::validate(paths, kLatch, corner, points, 4);
  ASSERT_EQ(result.size(), 6u);
  for (const auto& p : result) {
    const ConstraintRow& r = p.row;
    std::printf("%-14s %-16s rel %6.3g ns con %6.3g ns  value %9.2f ps  inside %9.2f ps: %s | outside %9.2f ps: %s\n",
                r.timingType.c_str(), r.table.c_str(), r.relatedPinTransition * 1e9,
                r.constrainedPinTransition * 1e9, r.value * 1e12, p.insideOffset * 1e12, p.insideWhy.c_str(),
                p.outsideOffset * 1e12, p.outsideWhy.c_str());
    EXPECT_TRUE(p.insidePass) << r.timingType << " " << r.table << ": " << p.insideWhy;
    EXPECT_FALSE(p.outsidePass) << r.timingType << " " << r.table << ": " << p.outsideWhy;
  }
}

}  // namespace
}  // namespace js
