// The worst-of figures of reports/kit-agreement.md (kit-compare, and its
// extracted section) on hand-made results, no ngspice: each the largest of
// unequal values in both orders (issue 50), with the verdict beside it.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "app/KitSection.h"
#include "verify/KitAgreement.h"

using namespace js;

namespace {

BalanceResult balance(const std::string& cell, const std::string& kind, double imbalance, double bound = 0.10) {
  BalanceResult b;
  b.corner = "tt_025C_1v80";
  b.kitCorner = "tt_025C_1v80";
  b.cell = cell;
  b.pin = "Y";
  b.relatedPin = "A";
  b.timingType = "combinational";
  b.kind = kind;
  b.imbalance = imbalance;
  b.bound = bound;
  b.pass = std::fabs(imbalance) <= bound;
  return b;
}

KitErrorStats stats(const std::string& corner, const std::string& cell, double medianAbs, double maxAbs) {
  KitErrorStats s;
  s.corner = corner;
  s.cell = cell;
  s.pin = "Y";
  s.relatedPin = "A";
  s.timingType = "combinational";
  s.table = "cell_rise";
  s.points = 49;
  s.medianAbs = medianAbs;
  s.maxAbs = maxAbs;
  return s;
}

template <class T>
std::vector<T> inOrder(bool swap, const T& a, const T& b) {
  return swap ? std::vector<T>{b, a} : std::vector<T>{a, b};
}

}  // namespace

// The headline's largest |imbalance| per kind: -18 % (past its 10 % bound)
// over 1 %, whichever comes first, its sign kept; the check fails.
TEST(KitReportWorst, LargestImbalanceOfEachKindInBothOrders) {
  for (bool swap : {false, true}) {
    std::vector<BalanceResult> all = inOrder(swap, balance("sky130_fd_sc_hd__inv_1", "delay", 0.01),
                                             balance("sky130_fd_sc_hd__nand2_1", "delay", -0.18));
    all.push_back(balance("sky130_fd_sc_hd__inv_1", "transition", 0.02));
    all.push_back(balance("sky130_fd_sc_hd__nand2_1", "transition", -0.03));
    const BalanceResult* d = KitAgreement::largestImbalance(all, "delay");
    const BalanceResult* t = KitAgreement::largestImbalance(all, "transition");
    ASSERT_NE(d, nullptr);
    ASSERT_NE(t, nullptr);
    EXPECT_DOUBLE_EQ(d->imbalance, -0.18) << swap;
    EXPECT_EQ(d->cell, "sky130_fd_sc_hd__nand2_1");
    EXPECT_FALSE(d->pass);
    EXPECT_DOUBLE_EQ(t->imbalance, -0.03) << swap;
    EXPECT_TRUE(t->pass);
    EXPECT_FALSE(KitAgreement::allPass(all));
  }
  EXPECT_EQ(KitAgreement::largestImbalance({}, "delay"), nullptr);
}

// The "now" column per kit PVT point: the largest |imbalance| of each kind,
// against the point's bound (24 % delay at tt_025C_1v80): 30 % is past it.
TEST(KitReportWorst, LargestImbalancePerKitPointInBothOrders) {
  BalanceBound bound;
  ASSERT_TRUE(KitAgreement::balanceBound("tt_025C_1v80", bound));
  ASSERT_LT(0.01, bound.delay);
  ASSERT_GT(0.30, bound.delay);
  for (bool swap : {false, true}) {
    std::vector<BalanceResult> all = inOrder(swap, balance("sky130_fd_sc_hd__inv_1", "delay", 0.01),
                                             balance("sky130_fd_sc_hd__nand2_1", "delay", -0.30, 0.24));
    for (const auto& b : inOrder(swap, balance("sky130_fd_sc_hd__inv_1", "transition", -0.001),
                                 balance("sky130_fd_sc_hd__nand2_1", "transition", 0.004)))
      all.push_back(b);
    auto now = KitAgreement::largestImbalanceByKitPoint(all);
    ASSERT_EQ(now.size(), 1u);
    EXPECT_DOUBLE_EQ(now["tt_025C_1v80"].first, 0.30) << swap;
    EXPECT_DOUBLE_EQ(now["tt_025C_1v80"].second, 0.004) << swap;
    EXPECT_GT(now["tt_025C_1v80"].first, bound.delay);          // the check fails on delay
    EXPECT_LE(now["tt_025C_1v80"].second, bound.transition);    // and holds on transition
  }
}

// The table of imbalances closest to their bound starts with the largest
// |imbalance| / bound: 9 % of a 10 % bound (0.9) before 1 % of 10 % (0.1).
TEST(KitReportWorst, ClosestToTheBoundFirstInBothOrders) {
  for (bool swap : {false, true}) {
    auto sorted = KitAgreement::closestToBound(inOrder(swap, balance("sky130_fd_sc_hd__inv_1", "delay", 0.01),
                                                       balance("sky130_fd_sc_hd__nand2_1", "delay", -0.09)));
    ASSERT_EQ(sorted.size(), 2u);
    EXPECT_DOUBLE_EQ(sorted[0].imbalance, -0.09) << swap;
    EXPECT_DOUBLE_EQ(sorted[1].imbalance, 0.01) << swap;
  }
  // The ratio decides, not the imbalance alone: 6 % of a 20 % bound (0.3) after 5 % of 10 % (0.5).
  for (bool swap : {false, true}) {
    auto sorted = KitAgreement::closestToBound(inOrder(swap, balance("sky130_fd_sc_hd__inv_1", "delay", 0.06, 0.20),
                                                       balance("sky130_fd_sc_hd__nand2_1", "delay", 0.05, 0.10)));
    EXPECT_EQ(sorted[0].cell, "sky130_fd_sc_hd__nand2_1") << swap;
  }
}

// The headline's worst cell x arc x table by median and its largest single
// error, over the rows of all corners only (a per-corner row is not one).
TEST(KitReportWorst, LargestMedianAndLargestErrorOverAllCornersInBothOrders) {
  for (bool swap : {false, true}) {
    std::vector<KitErrorStats> s = inOrder(swap, stats("all", "sky130_fd_sc_hd__inv_1", 0.01, 0.30),
                                           stats("all", "sky130_fd_sc_hd__nand2_1", 0.18, 0.20));
    s.push_back(stats("tt_025C_1v80", "sky130_fd_sc_hd__nor2_1", 0.50, 0.90));
    const KitErrorStats* median = KitAgreement::largestMedianOverCorners(s);
    const KitErrorStats* single = KitAgreement::largestMaxOverCorners(s);
    ASSERT_NE(median, nullptr);
    ASSERT_NE(single, nullptr);
    EXPECT_EQ(median->cell, "sky130_fd_sc_hd__nand2_1") << swap;
    EXPECT_DOUBLE_EQ(median->medianAbs, 0.18);
    EXPECT_EQ(single->cell, "sky130_fd_sc_hd__inv_1") << swap;
    EXPECT_DOUBLE_EQ(single->maxAbs, 0.30);
  }
  EXPECT_EQ(KitAgreement::largestMedianOverCorners({stats("tt_025C_1v80", "x", 0.1, 0.1)}), nullptr);
}

// The extracted section lists the per-arc medians over all corners largest
// first: 18 % before 1 %, whichever comes first in the summary.
TEST(KitReportWorst, ExtractedSectionListsTheLargestMedianFirstInBothOrders) {
  for (bool swap : {false, true}) {
    std::vector<KitErrorStats> s = inOrder(swap, stats("all", "sky130_fd_sc_hd__inv_1", 0.01, 0.02),
                                           stats("all", "sky130_fd_sc_hd__nand2_1", 0.18, 0.25));
    SectionOutcome out = KitSection::extracted({}, KitWritten{}, s, 2, 0.25, "", "out");
    const size_t table = out.markdown.find("Largest per-arc medians");
    ASSERT_NE(table, std::string::npos) << out.markdown;
    const size_t large = out.markdown.find("| nand2_1 |", table), small = out.markdown.find("| inv_1 |", table);
    ASSERT_NE(large, std::string::npos) << out.markdown;
    ASSERT_NE(small, std::string::npos) << out.markdown;
    EXPECT_LT(large, small) << swap << "\n" << out.markdown;
  }
}
