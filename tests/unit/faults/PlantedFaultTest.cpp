// Planted faults through the product path (issue 11, item 5; issue 46): each
// fault is a patch file in tests/cases/faults/ (a deliberate test bug, as its
// first lines say), applied to a copy of the source tree (deck templates,
// Liberty writer; the copy is built) or of the kit's netlist file.  Then
// characterise -> liberty -> validation must fail on the named arc by a value
// outside its tolerance, every other arc of the cell must pass and every run
// must be ok, while the clean run on the same path passes.  A patch that does
// not apply, a copy that does not build or a tool that is missing fails the
// test.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>

#include "PlantedFaultBench.h"

using namespace js;
using namespace js::faults;

namespace {

const std::vector<std::string> kPatches = {"temperature-never-set",
                                           "transition-thresholds-widened",
                                           "clkbufkapwr_8-output-pmos-length-doubled",
                                           "clkinvkapwr_2-one-nmos-length-doubled",
                                           "writer-rise-fall-swapped",
                                           "writer-time-unit-off-by-1000",
                                           "writer-timing-sense-inverted"};

// Largest |fall / rise - 1| of the clean rows at the validation points: a
// swap of rise and fall is visible only where they differ.
double largestRiseFallDifference(const Baseline& clean) {
  std::map<std::pair<double, double>, double> rise, fall;
  for (const auto& row : clean.run.rows)
    if (row.table == "cell_rise" || row.table == "cell_fall")
      (row.table == "cell_rise" ? rise : fall)[{row.inputNetTransition, row.totalOutputNetCapacitance}] = row.value;
  double largest = 0;
  for (const auto& p : clean.points) {
    std::pair<double, double> at{p.slew, p.load};
    EXPECT_TRUE(rise.count(at) && fall.count(at)) << "no clean row at slew " << p.slew << " load " << p.load;
    if (rise.count(at) && fall.count(at)) largest = std::max(largest, std::fabs(fall.at(at) / rise.at(at) - 1.0));
  }
  return largest;
}

}  // namespace

// Every fault's patch says what it is before its first diff line.
TEST(PlantedFaultPatches, EachSaysItIsADeliberateTestBug) {
  for (const auto& name : kPatches) {
    std::string preamble = patchPreamble(name);
    EXPECT_EQ(preamble.rfind("# DELIBERATE TEST BUG", 0), 0u) << name << ":\n" << preamble;
    EXPECT_NE(preamble.find("What it breaks:"), std::string::npos) << name << ":\n" << preamble;
  }
}

// ---- deck templates: a copy of the tree, built, runs its own decks ----------

// clkinvkapwr_2 at hot-7x7 through the copy patched with `patch`, validated on
// the clean run's points.
CellAgreement deckFaultAtHot7x7(const std::string& patch) {
  Baseline clean = cleanBaseline(kClkinv, "hot-7x7");
  std::string binary = patchedBinary(patch);
  EXPECT_FALSE(binary.empty()) << patch;
  ProductRun bad = runProduct(binary, kClkinv, "hot-7x7", patch);
  return validate(bad, kClkinv, "hot-7x7", clean.points);
}

// The loop forgets `set temp`: every point is simulated at ngspice's default
// 27 C.  At the hot corner at high VDD (1.60 V, 100 C, well above the
// cell's temperature-inversion voltage) that is far outside the tolerance.
TEST(PlantedFault, TemperatureNeverSetAtHot7x7) {
  CellAgreement r = deckFaultAtHot7x7("temperature-never-set");
  expectCaughtOnlyOn(r, {"A ^ -> Y", "A v -> Y"}, By::Delay);
}

// Output transitions measured 10-90 % where the header says 20-80 %; delays
// (at 50 %) stay right.
TEST(PlantedFault, TransitionThresholdsWidenedAtHot7x7) {
  CellAgreement r = deckFaultAtHot7x7("transition-thresholds-widened");
  expectCaughtOnlyOn(r, {"A ^ -> Y", "A v -> Y"}, By::Transition);
  for (const auto& a : r.arcs) {
    // a 10-90 % edge is longer than the 20-80 % one: the table is too slow
    EXPECT_GT(a.worstTransitionError, r.bound.relative) << describe(r);
    EXPECT_FALSE(pastBoundOn(a, By::Delay, r.bound)) << "delays are measured at 50 %" << describe(r);
  }
}

// ---- the kit's netlist: a patched copy, characterised with --netlist --------

// lpflow_clkbufkapwr_8 (X = A): its output-stage PMOS (X7-X9, X12-X16) drive X
// high after A rises, so the rise arc A ^ -> X is the one they slow.
TEST(PlantedFault, ClkbufOutputPmosLengthDoubledAtHot7x7) {
  Baseline clean = cleanBaseline(kClkbuf, "hot-7x7");
  std::string netlist = patchedKitNetlist("clkbufkapwr_8-output-pmos-length-doubled", "clkbuf-netlist");
  ASSERT_FALSE(netlist.empty());
  ProductRun bad = runProduct(mainBinary(), kClkbuf, "hot-7x7", "clkbuf-output-pmos-long", netlist);
  CellAgreement r = validate(bad, kClkbuf, "hot-7x7", clean.points);
  expectCaught(r, "A ^ -> X", By::Delay);
  expectTableValuesWrong(r, "A ^ -> X");
  const ArcSummary* rise = r.arc("A ^ -> X");
  const ArcSummary* fall = r.arc("A v -> X");
  ASSERT_NE(rise, nullptr);
  ASSERT_NE(fall, nullptr);
  EXPECT_GT(rise->worstDelayError, r.bound.relative) << "the weaker pull-up makes the kit's cell look slower" << describe(r);
  // The fall arc cannot stay within the tolerance (README, Planted faults):
  // twice the length is twice those PMOS's gate area, which the first stage
  // charges when A falls.  It too moves by value, never by a failed run, and
  // far less than the rise arc the weaker pull-up drives.
  EXPECT_EQ(fall->failed, 0u) << describe(r);
  EXPECT_EQ(fall->outsideAxes, 0u) << describe(r);
  EXPECT_EQ(fall->mismatched, 0u) << describe(r);
  EXPECT_GT(rise->worstDelayError, 2 * std::fabs(fall->worstDelayError)) << describe(r);
}

// One transistor: X3, one of lpflow_clkinvkapwr_2's two pull-down NMOS.  Y
// falls after A rises; the rise of Y (through the PMOS) is untouched.
void oneNmosLengthDoubledAt(const std::string& cornerName) {
  Baseline clean = cleanBaseline(kClkinv, cornerName);
  std::string netlist = patchedKitNetlist("clkinvkapwr_2-one-nmos-length-doubled", "clkinv-netlist-" + cornerName);
  ASSERT_FALSE(netlist.empty());
  ProductRun bad = runProduct(mainBinary(), kClkinv, cornerName, "clkinv-one-nmos-long-" + cornerName, netlist);
  CellAgreement r = validate(bad, kClkinv, cornerName, clean.points);
  expectCaughtOnlyOn(r, {"A ^ -> Y"}, By::Delay);
  const ArcSummary* fall = r.arc("A ^ -> Y");
  ASSERT_NE(fall, nullptr);
  EXPECT_GT(fall->worstDelayError, r.bound.relative) << "a weaker pull-down makes the kit's cell look slower" << describe(r);
}
TEST(PlantedFault, OneNmosLengthDoubledAtHot7x7) { oneNmosLengthDoubledAt("hot-7x7"); }
TEST(PlantedFault, OneNmosLengthDoubledAtLabNominal) { oneNmosLengthDoubledAt("lab-nominal"); }

// ---- the Liberty writer: a copy of the tree, built; one copy per fault ------

// Both corners from one patched build.  The CSVs are the clean ones (the
// copy's decks are this tree's, so its characterise finds them in the run
// cache); only what the copy's writer makes of them differs.
template <class Check>
void writerFault(const std::string& patch, Check check) {
  std::string binary = patchedBinary(patch);
  ASSERT_FALSE(binary.empty());
  for (const std::string cornerName : {"hot-7x7", "lab-nominal"}) {
    SCOPED_TRACE(cornerName);
    Baseline clean = cleanBaseline(kClkinv, cornerName);
    ProductRun bad = runProduct(binary, kClkinv, cornerName, patch + "-" + cornerName);
    check(clean, validate(bad, kClkinv, cornerName, clean.points));
  }
}

TEST(PlantedFault, WriterRiseFallSwapped) {
  writerFault("writer-rise-fall-swapped", [](const Baseline& clean, const CellAgreement& r) {
    // rise and fall differ at a validation point by more than the tolerance
    // (our own clean rows say so), else a swap would be invisible
    ASSERT_GT(largestRiseFallDifference(clean), r.bound.relative);
    expectCaughtOnlyOn(r, {"A ^ -> Y", "A v -> Y"}, By::Delay);
  });
}

TEST(PlantedFault, WriterTimeUnitOffBy1000) {
  writerFault("writer-time-unit-off-by-1000", [](const Baseline&, const CellAgreement& r) {
    expectCaughtOnlyOn(r, {"A ^ -> Y", "A v -> Y"}, By::Delay);
    // 1000 times the clean values, which are within the tolerance
    for (const auto& a : r.arcs)
      for (double e : {a.worstDelayError, a.worstTransitionError}) {
        EXPECT_GT(e, 1000 * (1 - r.bound.relative) - 1) << describe(r);
        EXPECT_LT(e, 1000 * (1 + r.bound.relative) - 1) << describe(r);
      }
  });
}

// OpenSTA times each input edge with the other output edge's tables.  The
// value it gives for that input edge is judged against the transistors'.
TEST(PlantedFault, WriterTimingSenseInverted) {
  writerFault("writer-timing-sense-inverted", [](const Baseline& clean, const CellAgreement& r) {
    ASSERT_GT(largestRiseFallDifference(clean), r.bound.relative);
    for (const char* label : {"A ^ -> Y", "A v -> Y"}) expectCaught(r, label, By::Delay);
  });
}
