// FunctionExtractor on synthetic settled levels (no SPICE).
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <functional>
#include <string>
#include <vector>

#include "cell/FunctionExtractor.h"
#include "util/Error.h"

namespace js {
namespace {

using Vec = size_t;  // bit i = inputs[i]
bool b(Vec v, size_t i) { return (v >> i) & 1u; }

CellModel makeCell(const std::string& name, std::vector<std::string> inputs,
                   std::vector<std::string> outputs) {
  CellModel c;
  c.name = name;
  c.inputs = std::move(inputs);
  c.outputs = std::move(outputs);
  return c;
}

// Combinational output: the level after u,v is f(v) for every u.
SettledOutputs combinational(const std::vector<std::string>& inputs, const std::string& out,
                             const std::function<int(Vec)>& f) {
  SettledOutputs s;
  s.inputs = inputs;
  s.outputs = {out};
  const size_t n = size_t{1} << inputs.size();
  auto& lv = s.level[out];
  lv.assign(n, std::vector<int>(n, 0));
  for (size_t u = 0; u < n; ++u)
    for (size_t v = 0; v < n; ++v) lv[u][v] = f(v);
  return s;
}

// Transparent latch: follows data (maybe inverted) while enable == active,
// else keeps what u left (u itself holding leaves 0, the deck's reset state).
SettledOutputs latchLevels(const std::vector<std::string>& inputs, const std::string& out,
                           size_t data, size_t enable, bool active, bool inverted) {
  SettledOutputs s;
  s.inputs = inputs;
  s.outputs = {out};
  const size_t n = size_t{1} << inputs.size();
  auto follow = [&](Vec v) { return int(b(v, data) != inverted); };
  auto& lv = s.level[out];
  lv.assign(n, std::vector<int>(n, 0));
  for (size_t u = 0; u < n; ++u) {
    int state = b(u, enable) == active ? follow(u) : 0;
    for (size_t v = 0; v < n; ++v) lv[u][v] = b(v, enable) == active ? follow(v) : state;
  }
  return s;
}

const TimingArc* arcFor(const CellModel& c, const std::string& related) {
  for (const TimingArc& a : c.arcs)
    if (a.relatedPin == related) return &a;
  return nullptr;
}

TEST(FunctionExtractorTest, InputIso0p) {
  CellModel c = makeCell("sky130_fd_sc_hd__lpflow_inputiso0p_1", {"A", "SLEEP"}, {"X"});
  FunctionExtractor::classify(c, combinational(c.inputs, "X", [](Vec v) { return b(v, 0) && !b(v, 1); }));
  ASSERT_EQ(c.functions.size(), 1u);
  EXPECT_EQ(c.functions[0].pin, "X");
  EXPECT_EQ(c.functions[0].function, "(A&!SLEEP)");
  EXPECT_EQ(c.functions[0].truth, (std::vector<int>{0, 1, 0, 0}));
  EXPECT_FALSE(c.functions[0].latch.has_value());
  ASSERT_EQ(c.arcs.size(), 2u);
  EXPECT_EQ(c.arcs[0].pin, "X");
  EXPECT_EQ(c.arcs[0].relatedPin, "A");
  EXPECT_EQ(c.arcs[0].timingType, "combinational");
  EXPECT_EQ(c.arcs[0].timingSense, "positive_unate");
  EXPECT_EQ(c.arcs[0].when, "");
  EXPECT_EQ(c.arcs[0].sideInputs, (PinLevels{{"SLEEP", false}}));
  EXPECT_EQ(c.arcs[1].relatedPin, "SLEEP");
  EXPECT_EQ(c.arcs[1].timingSense, "negative_unate");
  EXPECT_EQ(c.arcs[1].when, "");
  EXPECT_EQ(c.arcs[1].sideInputs, (PinLevels{{"A", true}}));
}

TEST(FunctionExtractorTest, InputIso1n) {
  CellModel c = makeCell("sky130_fd_sc_hd__lpflow_inputiso1n_1", {"A", "SLEEP_B"}, {"X"});
  FunctionExtractor::classify(c, combinational(c.inputs, "X", [](Vec v) { return b(v, 0) || !b(v, 1); }));
  EXPECT_EQ(c.functions.at(0).function, "(A) | (!SLEEP_B)");
  ASSERT_EQ(c.arcs.size(), 2u);
  EXPECT_EQ(arcFor(c, "A")->timingSense, "positive_unate");
  EXPECT_EQ(arcFor(c, "A")->sideInputs, (PinLevels{{"SLEEP_B", true}}));
  EXPECT_EQ(arcFor(c, "SLEEP_B")->timingSense, "negative_unate");
  EXPECT_EQ(arcFor(c, "SLEEP_B")->sideInputs, (PinLevels{{"A", false}}));
}

TEST(FunctionExtractorTest, Nand2) {
  CellModel c = makeCell("sky130_fd_sc_hd__nand2_1", {"A", "B"}, {"Y"});
  FunctionExtractor::classify(c, combinational(c.inputs, "Y", [](Vec v) { return !(b(v, 0) && b(v, 1)); }));
  EXPECT_EQ(c.functions.at(0).function, "(!A) | (!B)");
  ASSERT_EQ(c.arcs.size(), 2u);
  for (const TimingArc& a : c.arcs) {
    EXPECT_EQ(a.timingSense, "negative_unate");
    EXPECT_EQ(a.when, "");
  }
}

TEST(FunctionExtractorTest, InverterAndBuffer) {
  CellModel inv = makeCell("inv", {"A"}, {"Y"});
  FunctionExtractor::classify(inv, combinational(inv.inputs, "Y", [](Vec v) { return !b(v, 0); }));
  EXPECT_EQ(inv.functions.at(0).function, "(!A)");
  ASSERT_EQ(inv.arcs.size(), 1u);
  EXPECT_EQ(inv.arcs[0].timingSense, "negative_unate");
  EXPECT_TRUE(inv.arcs[0].sideInputs.empty());

  CellModel buf = makeCell("buf", {"A"}, {"X"});
  FunctionExtractor::classify(buf, combinational(buf.inputs, "X", [](Vec v) { return b(v, 0); }));
  EXPECT_EQ(buf.functions.at(0).function, "(A)");
  EXPECT_EQ(buf.arcs.at(0).timingSense, "positive_unate");
}

TEST(FunctionExtractorTest, SettledInputOrderIsRemapped) {
  // The deck may order vector bits differently from the cell's pins.
  CellModel c = makeCell("iso", {"A", "SLEEP"}, {"X"});
  FunctionExtractor::classify(c, combinational({"SLEEP", "A"}, "X", [](Vec v) { return !b(v, 0) && b(v, 1); }));
  EXPECT_EQ(c.functions.at(0).function, "(A&!SLEEP)");
  EXPECT_EQ(c.functions.at(0).truth, (std::vector<int>{0, 1, 0, 0}));
}

TEST(FunctionExtractorTest, InputIsoLatch) {
  CellModel c = makeCell("sky130_fd_sc_hd__lpflow_inputisolatch_1", {"D", "SLEEP_B"}, {"Q"});
  FunctionExtractor::classify(c, latchLevels(c.inputs, "Q", 0, 1, true, false));
  ASSERT_EQ(c.functions.size(), 1u);
  const OutputFunction& f = c.functions[0];
  EXPECT_EQ(f.function, "IQ");
  EXPECT_TRUE(f.truth.empty());
  ASSERT_TRUE(f.latch.has_value());
  EXPECT_EQ(f.latch->dataIn, "D");
  EXPECT_EQ(f.latch->enable, "SLEEP_B");
  EXPECT_EQ(f.latch->enablePin, "SLEEP_B");
  EXPECT_TRUE(f.latch->enableActiveHigh);
  ASSERT_EQ(c.arcs.size(), 2u);
  EXPECT_EQ(c.arcs[0].relatedPin, "D");
  EXPECT_EQ(c.arcs[0].timingType, "combinational");
  EXPECT_EQ(c.arcs[0].timingSense, "positive_unate");
  EXPECT_EQ(c.arcs[0].sideInputs, (PinLevels{{"SLEEP_B", true}}));
  EXPECT_EQ(c.arcs[1].relatedPin, "SLEEP_B");
  EXPECT_EQ(c.arcs[1].timingType, "rising_edge");
  EXPECT_EQ(c.arcs[1].timingSense, "non_unate");
  EXPECT_EQ(c.arcs[1].pin, "Q");
}

TEST(FunctionExtractorTest, ActiveLowInvertingLatch) {
  CellModel c = makeCell("latchn", {"GATE_N", "D"}, {"Q_N"});
  FunctionExtractor::classify(c, latchLevels(c.inputs, "Q_N", 1, 0, false, true));
  const OutputFunction& f = c.functions.at(0);
  EXPECT_EQ(f.function, "IQ_N");
  ASSERT_TRUE(f.latch.has_value());
  EXPECT_EQ(f.latch->dataIn, "D");
  EXPECT_EQ(f.latch->enable, "!GATE_N");
  EXPECT_FALSE(f.latch->enableActiveHigh);
  EXPECT_EQ(arcFor(c, "D")->timingSense, "negative_unate");
  EXPECT_EQ(arcFor(c, "D")->sideInputs, (PinLevels{{"GATE_N", false}}));
  EXPECT_EQ(arcFor(c, "GATE_N")->timingType, "falling_edge");
}

TEST(FunctionExtractorTest, Xor3NonUnateWithWhen) {
  CellModel c = makeCell("xor3", {"A", "B", "C"}, {"X"});
  FunctionExtractor::classify(
      c, combinational(c.inputs, "X", [](Vec v) { return int(b(v, 0) ^ b(v, 1) ^ b(v, 2)); }));
  EXPECT_EQ(c.functions.at(0).function, "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)");
  ASSERT_EQ(c.arcs.size(), 12u);
  std::vector<std::string> whenA;
  for (const TimingArc& a : c.arcs) {
    EXPECT_EQ(a.timingSense, "non_unate");
    EXPECT_EQ(a.timingType, "combinational");
    EXPECT_FALSE(a.when.empty());
    EXPECT_EQ(a.sideInputs.size(), 2u);
    if (a.relatedPin == "A") whenA.push_back(a.when);
  }
  EXPECT_EQ(whenA, (std::vector<std::string>{"!B&!C", "B&!C", "!B&C", "B&C"}));
  const TimingArc* c0 = arcFor(c, "C");
  EXPECT_EQ(c0->when, "!A&!B");
  EXPECT_EQ(c0->sideInputs, (PinLevels{{"A", false}, {"B", false}}));
}

TEST(FunctionExtractorTest, FunctionStrings) {
  using FE = FunctionExtractor;
  // a21oi: Y = !((A1&A2) | B1)
  std::vector<int> t(8);
  for (Vec v = 0; v < 8; ++v) t[v] = !((b(v, 0) && b(v, 1)) || b(v, 2));
  EXPECT_EQ(FE::functionString({"A1", "A2", "B1"}, t), "(!A1&!B1) | (!A2&!B1)");
  EXPECT_EQ(FE::functionString({"A", "B"}, {0, 0, 0, 1}), "(A&B)");
  EXPECT_EQ(FE::functionString({"A", "B"}, {0, 1, 1, 1}), "(A) | (B)");
  EXPECT_EQ(FE::functionString({"A"}, {1, 1}), "1");
  EXPECT_EQ(FE::functionString({"A"}, {0, 0}), "0");
  // Majority: minimal cover is the three pair products.
  std::vector<int> maj(8);
  for (Vec v = 0; v < 8; ++v) maj[v] = (b(v, 0) + b(v, 1) + b(v, 2)) >= 2;
  EXPECT_EQ(FE::functionString({"A", "B", "C"}, maj), "(A&B) | (A&C) | (B&C)");
  // A cyclic cover (no essential primes) still needs only 3 terms.
  std::vector<int> cyc = {0, 1, 1, 1, 1, 1, 1, 0};
  std::string s = FE::functionString({"A", "B", "C"}, cyc);
  EXPECT_EQ(std::count(s.begin(), s.end(), '|'), 2) << s;
  EXPECT_THROW(FE::functionString({"A", "B"}, {0, 1}), FlowError);
}

TEST(FunctionExtractorTest, NonLogicLevelThrows) {
  CellModel c = makeCell("iso", {"A", "SLEEP"}, {"X"});
  SettledOutputs s = combinational(c.inputs, "X", [](Vec v) { return b(v, 0) && !b(v, 1); });
  s.level["X"][2][1] = -1;
  try {
    FunctionExtractor::classify(c, s);
    FAIL() << "expected FlowError";
  } catch (const FlowError& e) {
    EXPECT_GE(e.code(), 100);
    EXPECT_LE(e.code(), 199);
    EXPECT_EQ(e.where(), "iso");
    const std::string what = e.what();
    EXPECT_NE(what.find("X"), std::string::npos);
    EXPECT_NE(what.find("A=0 SLEEP=1 then A=1 SLEEP=0"), std::string::npos) << what;
  }
}

TEST(FunctionExtractorTest, StateWithoutEnableThrows) {
  // Toggle-like output: depends on u everywhere, no enable selects follow.
  CellModel c = makeCell("odd", {"A", "B"}, {"Y"});
  SettledOutputs s = combinational(c.inputs, "Y", [](Vec) { return 0; });
  for (size_t u = 0; u < 4; ++u)
    for (size_t v = 0; v < 4; ++v) s.level["Y"][u][v] = int(b(u, 0) ^ b(v, 1));
  EXPECT_THROW(FunctionExtractor::classify(c, s), FlowError);
}

TEST(FunctionExtractorTest, MismatchedTablesThrow) {
  CellModel c = makeCell("iso", {"A", "SLEEP"}, {"X"});
  SettledOutputs s = combinational({"A", "B"}, "X", [](Vec) { return 0; });
  EXPECT_THROW(FunctionExtractor::classify(c, s), FlowError);
  SettledOutputs t = combinational(c.inputs, "X", [](Vec) { return 0; });
  t.level["X"].pop_back();
  EXPECT_THROW(FunctionExtractor::classify(c, t), FlowError);
  SettledOutputs m = combinational(c.inputs, "Z", [](Vec) { return 0; });
  EXPECT_THROW(FunctionExtractor::classify(c, m), FlowError);
}


// Whether a Liberty function string of "(A&!B) | (C)" terms is 1 at input vector v.
bool evaluates(const std::string& f, const std::vector<std::string>& inputs, Vec v) {
  size_t at = 0;
  while ((at = f.find('(', at)) != std::string::npos) {
    const size_t end = f.find(')', at);
    bool term = true;
    size_t k = at + 1;
    while (k < end) {
      size_t amp = std::min(f.find('&', k), end);
      std::string lit = f.substr(k, amp - k);
      const bool negated = lit[0] == '!';
      if (negated) lit = lit.substr(1);
      const size_t i = size_t(std::find(inputs.begin(), inputs.end(), lit) - inputs.begin());
      term = term && i < inputs.size() && b(v, i) != negated;
      k = amp + 1;
    }
    if (term) return true;
    at = end;
  }
  return false;
}

size_t literals(const std::string& f) {
  size_t n = 0;
  for (size_t i = 0; i < f.size(); ++i) n += std::isupper(static_cast<unsigned char>(f[i])) != 0;
  return n;
}

// Issue 50: after the essential primes, the cover of fewest terms with the
// fewest literals.  On-set {0, 2..9} of A..D: minterm 0 is left, and both
// !A&!D (2 literals) and !A&!B&!C (3) cover it alone; the 2-literal one is
// written, with the inputs in either order.
TEST(FunctionExtractorTest, FewestLiteralsAmongCoversOfFewestTerms) {
  std::vector<int> t(16);
  for (Vec v = 0; v < 16; ++v) t[v] = v == 0 || (v >= 2 && v <= 9);
  const std::vector<std::string> abcd = {"A", "B", "C", "D"}, dcba = {"D", "C", "B", "A"};
  std::vector<int> mirrored(16);
  for (Vec v = 0; v < 16; ++v) mirrored[(b(v, 0) << 3) | (b(v, 1) << 2) | (b(v, 2) << 1) | b(v, 3)] = t[v];
  const std::string f = FunctionExtractor::functionString(abcd, t);
  const std::string g = FunctionExtractor::functionString(dcba, mirrored);
  EXPECT_EQ(f, "(!A&!D) | (B&!D) | (C&!D) | (!B&!C&D)");
  EXPECT_EQ(g, "(!D&C) | (!D&B) | (D&!C&!B) | (!D&!A)");
  EXPECT_EQ(literals(f), 9u);
  EXPECT_EQ(literals(g), 9u);
  for (Vec v = 0; v < 16; ++v) {
    EXPECT_EQ(evaluates(f, abcd, v), bool(t[v])) << f << " at " << v;
    EXPECT_EQ(evaluates(g, dcba, (b(v, 3) | (b(v, 2) << 1) | (b(v, 1) << 2) | (b(v, 0) << 3))), bool(t[v])) << g;
  }
}

// Issue 50: more than 20 primes left after the essential ones: the greedy
// cover takes, each step, the prime that covers the most minterms still
// uncovered (the first of equals).  "Not all six inputs equal" has 30
// two-literal primes and no essential one; A against each other input covers it.
TEST(FunctionExtractorTest, GreedyCoverTakesThePrimeCoveringTheMost) {
  const std::vector<std::string> in = {"A", "B", "C", "D", "E", "F"};
  std::vector<int> t(64);
  for (Vec v = 0; v < 64; ++v) t[v] = v != 0 && v != 63;
  const std::string f = FunctionExtractor::functionString(in, t);
  EXPECT_EQ(f, "(A&!B) | (!A&B) | (A&!C) | (!A&C) | (A&!D) | (!A&D) | (A&!E) | (!A&E) | (A&!F) | (!A&F)");
  for (Vec v = 0; v < 64; ++v) EXPECT_EQ(evaluates(f, in, v), bool(t[v])) << v;
}

}  // namespace
}  // namespace js
