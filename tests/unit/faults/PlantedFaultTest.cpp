// Planted faults through the product path (issue 11, item 5; issues 46, 58): each
// fault is a patch file in tests/cases/faults/ (a deliberate test bug, as its
// first lines say), applied to a copy of the source tree (deck templates,
// Liberty writer, the power read back; the copy is built) or of the kit's
// netlist file.  Then characterise -> liberty -> validation (delays and
// transitions against direct runs; internal power and leakage against runs of
// their own, verify/PowerPlayback) must fail on the named arc or power group by
// a value outside its tolerance, every other one of the cell must pass and every
// run must be ok, while the clean run on the same path passes.  A patch that does
// not apply, a copy that does not build or a tool that is missing fails the
// test.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>

#include "PlantedFaultBench.h"
#include "cell/CellModelFile.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/ReportFigure.h"
#include "verify/PowerPlayback.h"
#include "verify/PowerPlaybackReport.h"

using namespace js;
using namespace js::faults;

namespace {

const std::vector<std::string> kPatches = {"temperature-never-set",
                                           "transition-thresholds-widened",
                                           "clkbufkapwr_8-output-pmos-length-doubled",
                                           "clkinvkapwr_2-one-nmos-length-doubled",
                                           "writer-rise-fall-swapped",
                                           "writer-time-unit-off-by-1000",
                                           "writer-timing-sense-inverted",
                                           "input-power-doubled",
                                           "leakage-states-shifted"};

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

// ---- the power read back: a copy of the tree, built; its decks are this tree's ----

// Every power value of a product run's Liberty at lab-nominal against runs of
// their own (verify/PowerPlayback, this tree's): each combinational output
// edge at 0.2 ns / 20 fF, each input-pin group at the first, an off-grid and
// the last slew, each leakage state.  The runs depend on the cell and the
// state only, so the clean and the faulty Liberty share them (run cache).
PowerPlaybackRun playBack(const std::string& cellName, const ProductRun& run) {
  const Corner c = corner("lab-nominal");
  PowerPlayback playback(paths().netlist(), paths().modelLib(), test::testCache(),
                         RunCache::modelIdentity(paths().modelDir()));
  const Thresholds th = KitLibrary::forCorner(c).thresholds();
  const CellModel cell = CellModelFile::read(CellModelFile::pathBeside(run.csv));
  PowerPlaybackRun out;
  for (const DirectArc& arc : DirectPointGenerator::arcsOf(cell))
    if (arc.timingType == "combinational") out.outputEdges.push_back(playback.run(cell, arc, 0.2e-9, 20e-15, c, th, run.lib));
  for (const auto& pin : cell.inputs)
    for (const auto& when : PowerPlayback::inputGroups(run.lib, cellName, pin))
      for (double slew : {0.01e-9, 0.2e-9, 1.5e-9})
        for (const auto& r : playback.runInput(cell, pin, when, slew, c, th, run.lib)) out.inputEdges.push_back(r);
  for (const auto& when : PowerPlayback::leakageStates(run.lib, cellName))
    out.leakage.push_back(playback.runLeakage(cell, when, c, run.lib));
  std::printf("power playback of %s:\n%s", run.lib.c_str(), PowerPlaybackReport::gateLines(out, PowerPlayback::kBound).c_str());
  return out;
}

template <class Row>
void expectWithinBound(const std::vector<Row>& rows, const std::string& what) {
  for (const auto& r : rows) {
    EXPECT_TRUE(r.ok()) << what << " " << r.cell << ": " << r.status << " " << r.detail;
    EXPECT_LE(std::fabs(r.error), PowerPlayback::kBound) << what << " " << r.cell << " " << r.error;
  }
}

// The clean product on the same path: every value within the bound.
PowerPlaybackRun cleanPowerBaseline(const std::string& cell) {
  std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
  PowerPlaybackRun clean = playBack(cell, runProduct(mainBinary(), cell, "lab-nominal", "clean-" + cell + "-" + test));
  EXPECT_FALSE(clean.outputEdges.empty());
  EXPECT_FALSE(clean.leakage.empty());
  expectWithinBound(clean.outputEdges, "clean output edge");
  expectWithinBound(clean.inputEdges, "clean input pin");
  expectWithinBound(clean.leakage, "clean leakage");
  return clean;
}

// Issue 58: every input-pin energy doubled.  nand2_1's four groups (A when
// !B, B when !A, rise and fall) at three slews are each caught by their value,
// |error| 100 %; its output edges and leakage pass.
TEST(PlantedFault, InputPowerDoubledAtLabNominal) {
  const std::string nand = "sky130_fd_sc_hd__nand2_1";
  PowerPlaybackRun clean = cleanPowerBaseline(nand);
  ASSERT_EQ(clean.inputEdges.size(), 2u * 2 * 3);
  std::string binary = patchedBinary("input-power-doubled");
  ASSERT_FALSE(binary.empty());
  PowerPlaybackRun bad = playBack(nand, runProduct(binary, nand, "lab-nominal", "input-power-doubled"));
  ASSERT_EQ(bad.inputEdges.size(), clean.inputEdges.size());
  for (const auto& r : bad.inputEdges) {
    ASSERT_TRUE(r.ok()) << r.arc << ": caught by a failed run, not by a value: " << r.status << " " << r.detail;
    // twice the direct value, whatever its sign: |error| 100 %
    EXPECT_GT(r.libertyEnergy / r.directEnergy, 1.9) << r.arc << " " << r.table << " slew " << r.slew;
    EXPECT_LT(r.libertyEnergy / r.directEnergy, 2.1) << r.arc << " " << r.table << " slew " << r.slew;
    EXPECT_GT(std::fabs(r.error), PowerPlayback::kBound);
  }
  expectWithinBound(bad.outputEdges, "output edge (untouched by the fault)");
  expectWithinBound(bad.leakage, "leakage (untouched by the fault)");
  EXPECT_EQ(PowerPlaybackReport::exitCode(bad, PowerPlayback::kBound), 5);
  EXPECT_EQ(PowerPlaybackReport::exitCode(clean, PowerPlayback::kBound), 0);
}

// Issue 58: each leakage state written under the next state's `when`.
// clkinvkapwr_2's `!A` then holds A's 8.18 pW and `A` the 0.151 pW of `!A`:
// both caught by their value; the output edges pass.
TEST(PlantedFault, LeakageStatesShiftedAtLabNominal) {
  PowerPlaybackRun clean = cleanPowerBaseline(kClkinv);
  ASSERT_EQ(clean.leakage.size(), 2u);
  std::string binary = patchedBinary("leakage-states-shifted");
  ASSERT_FALSE(binary.empty());
  PowerPlaybackRun bad = playBack(kClkinv, runProduct(binary, kClkinv, "lab-nominal", "leakage-states-shifted"));
  ASSERT_EQ(bad.leakage.size(), 2u);
  for (const auto& r : bad.leakage) {
    ASSERT_TRUE(r.ok()) << r.when << ": caught by a failed run, not by a value: " << r.status << " " << r.detail;
    EXPECT_GT(std::fabs(r.error), 0.5) << r.when << ": direct " << r.directPower << " W, Liberty " << r.libertyPower;
  }
  expectWithinBound(bad.outputEdges, "output edge (untouched by the fault)");
  bool missed = false;
  for (const auto& g : ReportFigure::parse(PowerPlaybackReport::gateLines(bad, PowerPlayback::kBound)))
    missed = missed || (g.id == PowerPlaybackReport::kLeakageGate && !g.met());
  EXPECT_TRUE(missed) << PowerPlaybackReport::gateLines(bad, PowerPlayback::kBound);
}
