// Our tables against the kit's: point matching, error statistics, the overall
// delay check and the rise/fall balance check.  Hand-made cases
// (tests/cases/verify/kit), plus one cheap real run at lab-nominal.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/KitAgreement.h"

using namespace js;

namespace {

std::string caseDir() { return test::casesDir() + "/verify/kit"; }

const KitLibrary& miniKit() {
  static KitLibrary k = KitLibrary::read(caseDir() + "/mini__tt_025C_1v80.lib");
  return k;
}

std::vector<Measurement> caseRows(const std::string& name) {
  std::string text;
  EXPECT_TRUE(readFile(caseDir() + "/" + name, text)) << name;
  return MeasurementSet::fromCsv(text, name);
}

const BalanceResult* find(const std::vector<BalanceResult>& v, const std::string& kind) {
  for (const auto& b : v)
    if (b.kind == kind) return &b;
  return nullptr;
}

}  // namespace

TEST(KitAgreement, MedianOfOddEvenAndEmpty) {
  EXPECT_DOUBLE_EQ(KitAgreement::median({3, 1, 2}), 2.0);
  EXPECT_DOUBLE_EQ(KitAgreement::median({4, 1, 3, 2}), 2.5);
  EXPECT_TRUE(std::isnan(KitAgreement::median({})));
}

TEST(KitAgreement, ComparesEveryTimingPointAndReportsTheFailedOne) {
  KitComparison c;
  KitAgreement::compare(caseRows("buf_true.csv"), miniKit(), "tt", c);
  // 4 tables x 4 points, one meas_failed; the leakage row is not a timing table.
  EXPECT_EQ(c.points.size(), 15u);
  ASSERT_EQ(c.failed.size(), 1u);
  EXPECT_NE(c.failed[0].find("rise_transition"), std::string::npos);
  EXPECT_NE(c.failed[0].find("meas_failed"), std::string::npos);
  EXPECT_TRUE(c.unmatched.empty());
  for (const auto& p : c.points) {
    double expected = p.table == "cell_fall" ? -0.2 : -0.1;
    EXPECT_NEAR(p.error, expected, 1e-6) << p.table;
    EXPECT_EQ(p.corner, "tt");
    // The failed point never appears with a value.
    EXPECT_FALSE(p.table == "rise_transition" && p.inputNetTransition > 5e-11 &&
                 p.totalOutputNetCapacitance > 5e-15);
  }
  // The kit's value at the matching index point, in seconds.
  bool seen = false;
  for (const auto& p : c.points)
    if (p.table == "cell_rise" && p.inputNetTransition > 5e-11 && p.totalOutputNetCapacitance < 5e-15) {
      EXPECT_NEAR(p.kit, 0.3e-9, 1e-15);
      seen = true;
    }
  EXPECT_TRUE(seen);
}

TEST(KitAgreement, SwappedTemplateAxesAndNonPositiveKitValue) {
  KitComparison c;
  KitAgreement::compare(caseRows("inv.csv"), miniKit(), "tt", c);
  // The kit's cell_fall at slew 0.1 ns / load 0.001 pF is -0.01 ns: no
  // relative error exists there, so it is listed, not compared.
  EXPECT_EQ(c.points.size(), 7u);
  ASSERT_EQ(c.unmatched.size(), 1u);
  EXPECT_NE(c.unmatched[0].find("cell_fall"), std::string::npos);
  for (const auto& p : c.points) EXPECT_NEAR(p.error, 0.1, 1e-6) << p.table;
}

TEST(KitAgreement, RowAtAnotherPvtPointIsAnError) {
  auto rows = caseRows("buf_true.csv");
  for (auto& r : rows) r.vdd = 1.6;
  KitComparison c;
  try {
    KitAgreement::compare(rows, miniKit(), "tt", c);
    FAIL() << "expected FlowError 1401";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1401);
  }
}

TEST(KitAgreement, RowWithoutKitArcIsListed) {
  auto rows = caseRows("buf_true.csv");
  for (auto& r : rows) r.relatedPin = "B";
  KitComparison c;
  KitAgreement::compare(rows, miniKit(), "tt", c);
  EXPECT_TRUE(c.points.empty());
  EXPECT_EQ(c.unmatched.size(), 4u);   // one per table
}

TEST(KitAgreement, SummaryPerCornerAndOverAllCorners) {
  std::vector<KitErrorPoint> pts;
  auto add = [&](const std::string& corner, const std::string& table, double e) {
    KitErrorPoint p;
    p.corner = corner; p.cell = "c"; p.pin = "X"; p.relatedPin = "A"; p.timingType = "combinational";
    p.table = table; p.error = e;
    pts.push_back(p);
  };
  add("k1", "cell_rise", -0.1);
  add("k1", "cell_rise", 0.3);
  add("k1", "cell_rise", -0.2);
  add("k2", "cell_rise", 0.5);
  auto s = KitAgreement::summarise(pts, true, true);
  ASSERT_EQ(s.size(), 3u);
  EXPECT_EQ(s[0].corner, "k1");
  EXPECT_EQ(s[0].points, 3u);
  EXPECT_NEAR(s[0].medianAbs, 0.2, 1e-12);
  EXPECT_NEAR(s[0].maxAbs, 0.3, 1e-12);
  EXPECT_NEAR(s[0].signedMean, 0.0, 1e-12);
  EXPECT_NEAR(s[0].signedMedian, -0.1, 1e-12);
  EXPECT_EQ(s[2].corner, "all");
  EXPECT_EQ(s[2].points, 4u);
  EXPECT_NEAR(s[2].medianAbs, 0.25, 1e-12);
  EXPECT_NEAR(s[2].maxAbs, 0.5, 1e-12);
  EXPECT_NEAR(s[2].signedMean, 0.125, 1e-12);
}

TEST(KitAgreement, DelayCheckUsesDelayTablesOnlyAndItsLimit) {
  auto rows = caseRows("buf_true.csv");
  DelayAgreementResult r = KitAgreement::checkDelayAgreement(rows, miniKit());
  EXPECT_EQ(r.points, 8u);
  EXPECT_NEAR(r.medianAbs, 0.15, 1e-6);   // half at 10 %, half at 20 %
  EXPECT_TRUE(r.pass);
  EXPECT_FALSE(KitAgreement::checkDelayAgreement(rows, miniKit(), 0.14).pass);
  EXPECT_FALSE(KitAgreement::checkDelayAgreement(std::vector<KitErrorPoint>{}).pass);   // nothing compared
}

TEST(KitAgreement, BalanceHoldsForTheTrueCellAndFlagsARiseOnlyFault) {
  auto ok = KitAgreement::checkRiseFallBalance(caseRows("buf_true.csv"), miniKit());
  ASSERT_EQ(ok.size(), 2u);
  const BalanceResult* d = find(ok, "delay");
  ASSERT_TRUE(d);
  EXPECT_NEAR(d->riseSignedMedian, -0.1, 1e-6);
  EXPECT_NEAR(d->fallSignedMedian, -0.2, 1e-6);
  EXPECT_NEAR(d->imbalance, 0.1, 1e-6);
  EXPECT_TRUE(KitAgreement::allPass(ok));

  auto bad = KitAgreement::checkRiseFallBalance(caseRows("buf_fault.csv"), miniKit());
  const BalanceResult* fd = find(bad, "delay");
  const BalanceResult* ft = find(bad, "transition");
  ASSERT_TRUE(fd && ft);
  EXPECT_NEAR(fd->imbalance, 0.45, 1e-6);
  EXPECT_FALSE(fd->pass);
  EXPECT_FALSE(ft->pass);
  EXPECT_FALSE(KitAgreement::allPass(bad));
  // The same fault keeps the median |delay error| under 25 %: that check alone misses it.
  EXPECT_TRUE(KitAgreement::checkDelayAgreement(caseRows("buf_fault.csv"), miniKit()).pass);
}

TEST(KitAgreement, BalanceBoundsPerKitPointAndUniformBound) {
  BalanceBound b;
  ASSERT_TRUE(KitAgreement::balanceBound("tt_025C_1v80", b));
  EXPECT_GT(b.delay, 0.0);
  EXPECT_GT(b.transition, 0.0);
  EXPECT_FALSE(KitAgreement::balanceBound("lab-nominal", b));   // a kit PVT point, not a corner name
  EXPECT_EQ(KitAgreement::kitCornerOf(miniKit()), "tt_025C_1v80");
  // Every kit point of corners/ has a bound.
  for (const char* k : {"ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76",
                        "ff_n40C_1v95", "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35",
                        "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80",
                        "tt_100C_1v80"})
    EXPECT_TRUE(KitAgreement::balanceBound(k, b)) << k;

  KitComparison c;
  KitAgreement::compare(caseRows("buf_fault.csv"), miniKit(), "tt", c);
  EXPECT_TRUE(KitAgreement::allPass(KitAgreement::checkRiseFallBalance(c.points, 0.8)));
  EXPECT_FALSE(KitAgreement::allPass(KitAgreement::checkRiseFallBalance(c.points, 0.3)));
  // A point compared at a kit PVT point without a measured bound is an error, not a pass.
  for (auto& p : c.points) p.kitCorner = "tt_050C_1v70";
  try {
    KitAgreement::checkRiseFallBalance(c.points);
    FAIL() << "expected FlowError 1402";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1402);
  }
}

TEST(KitAgreement, CsvOutputsHaveOneLinePerItem) {
  KitComparison c;
  KitAgreement::compare(caseRows("buf_true.csv"), miniKit(), "tt", c);
  auto lines = split(KitAgreement::errorsCsv(c.points), '\n');
  EXPECT_EQ(lines[0].substr(0, 7), "corner,");
  size_t n = 0;
  for (const auto& l : lines) n += !l.empty();
  EXPECT_EQ(n, 1 + c.points.size());
  auto bal = KitAgreement::checkRiseFallBalance(c.points, 0.3);
  EXPECT_NE(KitAgreement::balanceCsv(bal).find(",delay,"), std::string::npos);
  EXPECT_NE(KitAgreement::summaryCsv(KitAgreement::summarise(c.points, true, true)).find("\nall,buf,X,A,"),
            std::string::npos);
}

// Real data, cheap: two cells at lab-nominal (the kit's tt_025C_1v80 point)
// through the shared run cache.
TEST(KitAgreement, LabNominalInverterAndClockBufferAgreeWithTheKit) {
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  Corner corner = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), corner.kitCorner));
  std::vector<Measurement> rows;
  for (const char* cell : {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"}) {
    CharacterisationResult r = flow.characterise(cell, corner);
    EXPECT_EQ(r.failedRows(), 0u) << cell;
    rows.insert(rows.end(), r.rows.begin(), r.rows.end());
  }
  KitComparison c;
  KitAgreement::compare(rows, kit, corner.name, c);
  EXPECT_TRUE(c.failed.empty());
  // The kit's 7x7 points are compared; lab-nominal's refined points between
  // them (13x13 - 7x7 per table) are counted, not compared.
  EXPECT_EQ(c.points.size() + c.unmatched.size(), 2u * 4u * 49u);
  EXPECT_EQ(c.betweenKitPoints, 2u * 4u * (169u - 49u));
  DelayAgreementResult d = KitAgreement::checkDelayAgreement(c.points);
  EXPECT_TRUE(d.pass) << "median |delay error| " << d.medianAbs;
  auto balance = KitAgreement::checkRiseFallBalance(c.points);
  EXPECT_EQ(balance.size(), 4u);
  for (const auto& b : balance)
    EXPECT_TRUE(b.pass) << b.cell << " " << b.kind << " imbalance " << b.imbalance;
}
