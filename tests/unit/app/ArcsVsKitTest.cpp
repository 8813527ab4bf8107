// Arcs found from the transistors (function deck in ngspice) against the
// kit Liberty's arc list: same arcs, none missing, none extra.
#include <gtest/gtest.h>

#include <algorithm>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"

using namespace js;

namespace {
const KitLibrary& kit() {
  static KitLibrary k = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  return k;
}
Characteriser& flow() {
  static Characteriser c(FlowPaths::fromEnvironment(test::testCache()));
  return c;
}
// "(A&!SLEEP)" and "(!SLEEP&A)" are the same function: compare sorted
// literals within sorted products.
std::string canonical(const std::string& function) {
  std::vector<std::string> products;
  std::string cur;
  for (char ch : function + "|") {
    if (ch == '(' || ch == ')' || ch == ' ') continue;
    if (ch == '|') {
      std::vector<std::string> lits;
      std::string lit;
      for (char x : cur + "&") {
        if (x == '&') {
          lits.push_back(lit);
          lit.clear();
        } else {
          lit += x;
        }
      }
      std::sort(lits.begin(), lits.end());
      std::string p;
      for (const auto& l : lits) p += (p.empty() ? "" : "&") + l;
      products.push_back(p);
      cur.clear();
    } else {
      cur += ch;
    }
  }
  std::sort(products.begin(), products.end());
  std::string out;
  for (const auto& p : products) out += (out.empty() ? "" : "|") + p;
  return out;
}
std::string key(const std::string& pin, const std::string& rel, const std::string& type,
                const std::string& sense, const std::string& when) {
  return rel + "->" + pin + " " + type + " " + sense + " when '" + when + "'";
}
}  // namespace

class ArcsVsKit : public ::testing::TestWithParam<std::string> {};

TEST_P(ArcsVsKit, SameArcsAsTheKit) {
  const std::string cell = "sky130_fd_sc_hd__" + GetParam();
  CellModel m = flow().cellModel(cell);
  std::vector<std::string> ours, theirs;
  for (const auto& a : m.arcs) ours.push_back(key(a.pin, a.relatedPin, a.timingType, a.timingSense, a.when));
  for (const auto& a : kit().arcs(cell))
    theirs.push_back(key(a.pin, a.relatedPin, a.timingType.empty() ? "combinational" : a.timingType,
                         a.timingSense, a.when));
  std::sort(ours.begin(), ours.end());
  std::sort(theirs.begin(), theirs.end());
  EXPECT_EQ(ours, theirs);
}

TEST_P(ArcsVsKit, FunctionMatchesTheKit) {
  const std::string cell = "sky130_fd_sc_hd__" + GetParam();
  CellModel m = flow().cellModel(cell);
  const LibertyGroup* c = kit().cell(cell);
  ASSERT_NE(c, nullptr);
  for (const auto& f : m.functions) {
    const LibertyGroup* pin = c->child("pin", f.pin);
    ASSERT_NE(pin, nullptr) << f.pin;
    EXPECT_EQ(canonical(f.function), canonical(pin->value("function"))) << cell << " " << f.pin;
  }
}

TEST(ArcsVsKitHelpers, CanonicalFunction) {
  EXPECT_EQ(canonical("(A&!SLEEP)"), canonical("(!SLEEP&A)"));
  EXPECT_EQ(canonical("(A) | (!SLEEP_B)"), canonical("(!SLEEP_B) | (A)"));
  EXPECT_NE(canonical("(A&!SLEEP)"), canonical("(A&SLEEP)"));
}

INSTANTIATE_TEST_SUITE_P(LabCells, ArcsVsKit,
                         ::testing::Values("lpflow_inputiso0p_1", "lpflow_inputiso1n_1", "lpflow_isobufsrc_4",
                                           "lpflow_clkbufkapwr_8", "lpflow_clkinvkapwr_2",
                                           "lpflow_inputisolatch_1", "nand2_1"));

TEST(CellModelFromKit, LatchIsRecognised) {
  CellModel m = flow().cellModel("sky130_fd_sc_hd__lpflow_inputisolatch_1");
  ASSERT_EQ(m.functions.size(), 1u);
  ASSERT_TRUE(m.functions[0].latch.has_value());
  EXPECT_EQ(m.functions[0].latch->dataIn, "D");
  EXPECT_EQ(m.functions[0].latch->enablePin, "SLEEP_B");
  EXPECT_TRUE(m.functions[0].latch->enableActiveHigh);
}
