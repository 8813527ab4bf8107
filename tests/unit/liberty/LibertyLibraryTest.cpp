// The Liberty view the Verilog and SDF writers read (LibertyLibrary): units,
// pins, arcs, tables, OpenSTA-style interpolation and extrapolation, and the
// boolean functions (LibertyFunction).
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "liberty/LibertyFunction.h"
#include "liberty/LibertyLibrary.h"
#include "util/Error.h"

using namespace js;

namespace {

const std::string kMux = test::casesDir() + "/verilog/when_mux.lib";

// The tables of when_mux.lib are v = base + 1.0 * slew + 20 * load (ns, pF).
double plane(double base, double slewNs, double loadPf) { return base + slewNs + 20 * loadPf; }

}  // namespace

TEST(LibertyFunction, ParsesLibertyOperatorsAndEvaluates) {
  auto f = LibertyFunction::parse("(A&!SLEEP)", "t");
  EXPECT_TRUE(f.eval({{"A", true}, {"SLEEP", false}}));
  EXPECT_FALSE(f.eval({{"A", true}, {"SLEEP", true}}));
  EXPECT_EQ(f.verilog(), "(A & ~SLEEP)");
  auto g = LibertyFunction::parse("(!A) | (!B)", "t");
  EXPECT_EQ(g.verilog(), "(~A | ~B)");
  EXPECT_EQ(g.variables(), (std::set<std::string>{"A", "B"}));
  // juxtaposition is AND, + is OR, ' is NOT, ^ is XOR
  auto h = LibertyFunction::parse("A B' + C ^ 1", "t");
  EXPECT_TRUE(h.eval({{"A", true}, {"B", false}, {"C", true}}));    // 1 | (1^1)
  EXPECT_FALSE(h.eval({{"A", false}, {"B", false}, {"C", true}}));  // 0 | 0
  EXPECT_TRUE(h.eval({{"A", false}, {"B", true}, {"C", false}}));   // 0 | (0^1)
}

TEST(LibertyFunction, RefusesBadTextAndMissingLevels) {
  try {
    LibertyFunction::parse("(A & B", "cell X");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2010);
    EXPECT_NE(e.line().find("missing ')'"), std::string::npos) << e.line();
  }
  auto f = LibertyFunction::parse("A & B", "t");
  try {
    f.eval({{"A", true}});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2011);
  }
}

TEST(LibertyLibrary, ReadsPinsArcsAndUnits) {
  LibertyLibrary lib = LibertyLibrary::read(kMux);
  EXPECT_DOUBLE_EQ(lib.timeUnit(), 1e-9);
  EXPECT_DOUBLE_EQ(lib.capacitanceUnit(), 1e-12);
  const LibCell* c = lib.cell("js_mux2");
  ASSERT_NE(c, nullptr);
  EXPECT_EQ(c->inputs().size(), 3u);
  ASSERT_EQ(c->outputs().size(), 1u);
  EXPECT_EQ(c->outputs()[0]->function, "(A0&!S) | (A1&S)");
  EXPECT_NEAR(c->pin("S")->riseCapacitance, 0.00303e-12, 1e-20);
  EXPECT_NEAR(c->pin("S")->fallCapacitance, 0.00297e-12, 1e-20);
  auto arcs = c->delayArcs("X");
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[2]->relatedPin, "S");
  EXPECT_EQ(arcs[2]->when, "!A0&A1");
  EXPECT_EQ(arcs[3]->timingSense, "negative_unate");
  EXPECT_EQ(c->pgPins.size(), 2u);
}

TEST(LibertyLibrary, InterpolatesAndExtrapolatesAsOpenSta) {
  LibertyLibrary lib = LibertyLibrary::read(kMux);
  const LibTable* t = lib.cell("js_mux2")->delayArcs("X")[0]->table("cell_rise");
  ASSERT_NE(t, nullptr);
  // inside: bilinear on a plane is exact
  bool off = false;
  double v = t->lookup({{kInputNetTransition, 0.05e-9}, {kTotalOutputNetCapacitance, 0.004e-12}}, &off);
  EXPECT_NEAR(v, plane(0.05, 0.05, 0.004) * 1e-9, 1e-18);
  EXPECT_FALSE(off);
  // off both axis ends: linear from the end interval, and flagged
  v = t->lookup({{kInputNetTransition, 0.2e-9}, {kTotalOutputNetCapacitance, 0.0001e-12}}, &off);
  EXPECT_NEAR(v, plane(0.05, 0.2, 0.0001) * 1e-9, 1e-18);
  EXPECT_TRUE(off);
  // a non-planar table: the bilinear weights written out
  LibTable b;
  b.variables = {kInputNetTransition, kTotalOutputNetCapacitance};
  b.axes = {{1, 3}, {10, 20}};
  b.values = {1, 2, 5, 11};   // (1,10)=1 (1,20)=2 (3,10)=5 (3,20)=11
  // x1 = 2 (d1 = .5), x2 = 15 (d2 = .5): mean of the four
  EXPECT_DOUBLE_EQ(b.lookup({{kInputNetTransition, 2}, {kTotalOutputNetCapacitance, 15}}), 4.75);
  // x1 = 4 (d1 = 1.5), x2 = 10: 1 + 1.5 * (5 - 1)
  EXPECT_DOUBLE_EQ(b.lookup({{kInputNetTransition, 4}, {kTotalOutputNetCapacitance, 10}}), 7);
}

TEST(LibertyLibrary, RefusesATableThatDoesNotFillItsAxes) {
  std::string text =
      "library (x) { time_unit : \"1ns\"; lu_table_template (t) { variable_1 : input_net_transition; "
      "index_1 (\"1, 2\"); } cell (c) { pin (Y) { direction : output; function : \"A\"; timing () { "
      "related_pin : \"A\"; cell_rise (t) { index_1 (\"1, 2\"); values (\"1, 2, 3\"); } } } } }";
  try {
    LibertyLibrary::fromText(text, "bad.lib");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2001);
    EXPECT_NE(e.line().find("3 values for 2 grid points"), std::string::npos) << e.line();
  }
}
