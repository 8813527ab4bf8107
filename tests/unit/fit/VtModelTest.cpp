// Issue 22: the V/T model's residual spline and its Liberty at any (VDD, T),
// on a synthetic model whose "measured" tables are its own stage simulation
// with known corrections (no ngspice): the corrections come back exactly
// between fit points, the model file reads back the same, and
// `joulescale liberty --model` writes those values.
#include <gtest/gtest.h>

#include <algorithm>

#include <cmath>

#include "../TestSupport.h"
#include "cell/CellModel.h"
#include "cell/CellModelFile.h"
#include "corner/Corner.h"
#include "fit/VtModel.h"
#include "liberty/LibertyLibrary.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

constexpr double kTransitionFactor = 1.1;   // measured transition = 1.1 x simulated
constexpr double kDelayShare = 0.02;        // measured delay = simulated + 0.02 x measured transition

std::string kitSpice() { return test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }

VtCellModel syntheticInverter(std::vector<double> fitVdds = {0.8, 0.9, 1.0, 1.1}) {
  VtCellModel m;
  m.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  m.plan = "synthetic";
  m.kitCorner = "tt_025C_1v80";
  m.fitVdds = fitVdds;
  m.fitTemps = {0, 25, 85};
  m.selectVdds = {0.95};
  m.selectTemps = {40};
  m.heldOutVdds = {0.85};
  m.heldOutTemps = {50};
  m.design = VtDesign::StageBlended;
  // 7 x 7, as the kit's templates (the Liberty writer takes its templates from the kit header).
  m.kitSlews = {1e-11, 2.3e-11, 5e-11, 1.2e-10, 3e-10, 7e-10, 1.5e-9};
  m.kitLoads = {5e-16, 1.2e-15, 3e-15, 7e-15, 1.6e-14, 3.5e-14, 8e-14};
  m.nmos.lnBeta = std::log(300.0);
  m.nmos.vt0 = 0.45;
  m.pmos.lnBeta = std::log(80.0);
  m.pmos.vt0 = 0.62;
  std::string ref = "vdd,temp,switches,edge,slew_scale,why\n";
  for (double v : m.fitVdds)
    for (double t : m.fitTemps)
      ref += formatDouble(v) + "," + formatDouble(t) + ",1,1e-10," + formatDouble(std::pow(1.8 / v, 3) * (1 + t / 200)) + ",\n";
  m.slewRef = SlewReference::fromCsv(ref, "synthetic");
  CellModel cell = makeCellModel(NetlistReader::readCell(kitSpice(), m.cell));
  cell.functions = {{"Y", "!A", {1, 0}, {}}};
  cell.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
  m.cellModelText = CellModelFile::toText(cell);
  for (bool rises : {true, false}) {
    StageChain c;
    c.label = std::string("A->Y ") + (rises ? "rise" : "fall");
    c.outputRises = rises;
    c.inputRises = !rises;
    c.wn[0] = 0.84e-6;
    c.wp[0] = 3e-6;
    m.chains.push_back(c);
  }
  const size_t n = m.kitSlews.size() * m.kitLoads.size(), points = m.fitVdds.size() * m.fitTemps.size();
  for (const char* t : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    VtTable tb;
    tb.pin = "Y";
    tb.relatedPin = "A";
    tb.timingType = "combinational";
    tb.timingSense = "negative_unate";
    tb.table = t;
    tb.outputRises = std::string(t).find("rise") != std::string::npos;
    tb.chain = tb.outputRises ? 0 : 1;
    tb.measured.assign(points, std::vector<double>(n, 0.0));
    m.tables.push_back(tb);
  }
  m.tables[0].partner = 1, m.tables[1].partner = 0, m.tables[2].partner = 3, m.tables[3].partner = 2;
  m.side = {{"rise_capacitance", "A", "", std::vector<double>(points, 2.0e-15)},
            {"fall_capacitance", "A", "", std::vector<double>(points, 2.1e-15)},
            {"leakage_power", "", "A", std::vector<double>(points, 1e-11)},
            {"leakage_power", "", "!A", std::vector<double>(points, 3e-11)}};
  m.simulateFitEntries(2);
  for (size_t d : {size_t(0), size_t(2)})
    for (size_t k = 0; k < points; ++k)
      for (size_t e = 0; e < n; ++e) {
        double tr = kTransitionFactor * m.tables[d + 1].stage[k][e];
        m.tables[d + 1].measured[k][e] = tr;
        m.tables[d].measured[k][e] = m.tables[d].stage[k][e] + kDelayShare * tr;
      }
  return m;
}

// The synthetic model is not the project's: its Liberty is judged against an
// empty Left out list, not reports/unmet.md (which leaves regions of the real
// clkinvkapwr_2 model out).
std::string emptyLeftOut(const std::string& dir) {
  std::string path = dir + "/no-left-out.md";
  writeFileAtomic(path, "# x\n\n" + test::leftOutTable(""));
  return path;
}

TEST(VtModel, TheResidualSplineReturnsKnownCorrectionsBetweenFitPoints) {
  VtCellModel m = syntheticInverter();
  StageSimulator sim(m.nmos, m.pmos, m.th);
  for (double vdd : {0.85, 0.95, 1.05})
    for (double temp : {10.0, 50.0})
      for (double slewRel : {2e-11, 5e-10}) {
        double slew = slewRel * m.slewScaleAt(vdd, temp), load = 7e-15;
        StageResult s = sim.run(m.chains[1], vdd, temp, slew, load);
        ASSERT_TRUE(s.ok);
        VtPrediction d, tr;
        m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::StageCorrected, d, tr);
        ASSERT_TRUE(d.ok && d.corrected);
        EXPECT_NEAR(tr.value / s.transition, kTransitionFactor, 1e-9);
        EXPECT_NEAR(d.value, s.delay + kDelayShare * tr.value, 1e-9 * tr.value);
        // The stage alone misses by the factor: the correction is what moved it.
        m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::Stage, d, tr);
        EXPECT_NEAR(tr.value / s.transition, 1.0, 1e-12);
      }
  // Beyond the fit VDDs no fit point reaches: the stage alone, said so.
  VtPrediction d, tr;
  m.predictEdge(m.tables[2], 1.3, 25, 1e-10, 7e-15, VtDesign::StageCorrected, d, tr);
  EXPECT_TRUE(d.ok);
  EXPECT_FALSE(d.corrected);
  m.predictEdge(m.tables[2], 1.3, 25, 1e-10, 7e-15, VtDesign::Interpolated, d, tr);
  EXPECT_FALSE(d.ok);
}

TEST(VtModel, TheBlendIsTheCorrectionWhereTheResidualDoesNotMove) {
  // A constant residual: the chain's shape is the cell's everywhere (beta 0).
  VtCellModel m = syntheticInverter();
  for (double slewRel : {1.5e-11, 8e-11, 9e-10, 4e-9}) {   // inside the index and past its end
    double vdd = 0.95, temp = 50, slew = slewRel * m.slewScaleAt(vdd, temp), load = 5e-15;
    VtPrediction d, tr, dc, trc;
    m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::StageBlended, d, tr);
    m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::StageCorrected, dc, trc);
    ASSERT_TRUE(d.ok && d.corrected && dc.ok);
    EXPECT_NEAR(tr.value / trc.value, 1.0, 1e-9) << slewRel;
    EXPECT_NEAR(d.value, dc.value, 1e-9 * trc.value) << slewRel;
  }
}

TEST(VtModel, TheBlendFollowsTheCellWhereTheChainBendsAndTheCellDoesNot) {
  // The cell's transition is flat in slew (2 ns at every entry and fit point)
  // while the chain's grows with the ramp: the residual moves by the whole
  // change and beta is 1, so between entries the blend gives the flat value;
  // the residual form gives the chain's bend times the residual's spline.
  VtCellModel m = syntheticInverter();
  for (auto& v : m.tables[3].measured) std::fill(v.begin(), v.end(), 2e-9);
  const double vdd = 0.9, temp = 25, load = 3e-15;   // a fit point
  double worstCorrected = 0;
  for (double slewRel : {1.6e-11, 3.5e-11, 8e-11, 1.9e-10, 4.5e-10, 1.0e-9}) {   // between entries
    double slew = slewRel * m.slewScaleAt(vdd, temp);
    VtPrediction d, tr, dc, trc;
    m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::StageBlended, d, tr);
    m.predictEdge(m.tables[2], vdd, temp, slew, load, VtDesign::StageCorrected, dc, trc);
    ASSERT_TRUE(tr.ok && trc.ok);
    EXPECT_NEAR(tr.value, 2e-9, 1e-6 * 2e-9) << slewRel;
    worstCorrected = std::max(worstCorrected, std::fabs(trc.value / 2e-9 - 1));
  }
  EXPECT_GT(worstCorrected, 1e-4);   // the chain's shape leaks into the residual form
  // At an index entry both forms are the measured value.
  VtPrediction d, tr;
  m.predictEdge(m.tables[2], vdd, temp, m.kitSlews[3] * m.slewScaleAt(vdd, temp), m.kitLoads[2],
                VtDesign::StageBlended, d, tr);
  EXPECT_NEAR(tr.value, 2e-9, 1e-9 * 2e-9);
  EXPECT_NEAR(d.value, m.tables[2].measured[m.pointIndex(1, 1)][3 * m.kitLoads.size() + 2], 1e-9 * 2e-9);
}

TEST(VtModel, WhereTheChainDoesNotSwitchTheBlendIsTheTablesAndSaysSo) {
  VtCellModel m = syntheticInverter();
  m.chains[0].wp[0] = 1e-13;   // a pull-up that cannot lift the output in the chain's step budget
  const double vdd = 0.95, temp = 50, slew = 1e-10 * m.slewScaleAt(vdd, temp), load = 5e-15;
  VtPrediction d, tr, di, ti, dc, tc;
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::StageCorrected, dc, tc);
  ASSERT_FALSE(dc.ok) << "the weakened chain still switches";
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::StageBlended, d, tr);
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::Interpolated, di, ti);
  ASSERT_TRUE(d.ok && di.ok);
  EXPECT_TRUE(d.interpolated && tr.interpolated);
  EXPECT_FALSE(di.interpolated);
  EXPECT_DOUBLE_EQ(d.value, di.value);
  EXPECT_DOUBLE_EQ(tr.value, ti.value);
}

TEST(VtModel, WhereNoFitPointHasTheChainsValuesTheBlendIsTheTables) {
  // The chain switches at the query but at no fit point's index entries (its
  // values there cleared): the correction has nothing to stand on.
  VtCellModel m = syntheticInverter();
  for (auto& t : m.tables)
    for (auto& v : t.stage) v.clear();
  const double vdd = 0.95, temp = 50, slew = 1e-10 * m.slewScaleAt(vdd, temp), load = 5e-15;
  VtPrediction d, tr, di, ti, dc, tc;
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::StageCorrected, dc, tc);
  ASSERT_TRUE(dc.ok);
  EXPECT_FALSE(dc.corrected);   // the stage alone
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::StageBlended, d, tr);
  m.predictEdge(m.tables[0], vdd, temp, slew, load, VtDesign::Interpolated, di, ti);
  ASSERT_TRUE(d.ok && di.ok);
  EXPECT_TRUE(d.interpolated && tr.interpolated);
  EXPECT_DOUBLE_EQ(d.value, di.value);
  EXPECT_DOUBLE_EQ(tr.value, ti.value);
  EXPECT_NE(d.value, dc.value);
}

TEST(VtModel, TheModelFileReadsBackTheSamePredictions) {
  VtCellModel m = syntheticInverter();
  std::string path = std::string(JS_BINARY_DIR) + "/vt-model-test/inv.vtm";
  makeParentDirs(path);
  writeFileAtomic(path, VtModelFile::toText(m));
  VtCellModel back = VtModelFile::read(path);
  ASSERT_EQ(back.tables.size(), m.tables.size());
  for (size_t t = 0; t < m.tables.size(); ++t) {
    VtPrediction a = m.predict(m.tables[t], 0.87, 40, 3e-9, 5e-15, *m.design),
                 b = back.predict(back.tables[t], 0.87, 40, 3e-9, 5e-15, *back.design);
    ASSERT_TRUE(a.ok && b.ok);
    EXPECT_NEAR(b.value, a.value, 1e-6 * std::fabs(a.value)) << m.tables[t].key();
  }
  EXPECT_THROW(VtModelFile::parse("cell\tx\nbogus\t1\n", "bad.vtm"), FlowError);
  // The chosen design and the points that chose it read back; every design's name does.
  EXPECT_EQ(back.selectVdds, m.selectVdds);
  EXPECT_EQ(back.selectTemps, m.selectTemps);
  for (VtDesign d : allDesigns()) {
    VtCellModel other = m;
    other.design = d;
    EXPECT_EQ(VtModelFile::parse(VtModelFile::toText(other), "d.vtm").design, d) << designName(d);
  }
  // A model without a chosen design (vt-model --fit-only) reads back without one.
  VtCellModel none = m;
  none.design.reset();
  EXPECT_FALSE(VtModelFile::parse(VtModelFile::toText(none), "none.vtm").design.has_value());
  // An unknown design is an error with its number and line.
  std::string text = VtModelFile::toText(m);
  size_t at = text.find("design\tstage+correction+blend\n");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, std::string("design\tstage+correction+blend").size(), "design\tstage+blend");
  try {
    VtModelFile::parse(text, "bad.vtm");
    ADD_FAILURE() << "expected JS-3584";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3584);
    EXPECT_NE(e.line().find("bad.vtm:"), std::string::npos) << e.line();
  }
}

TEST(VtModel, TheModelFileKeepsEveryStageOfALongChain) {
  VtCellModel m = syntheticInverter();
  StageChain& c = m.chains[0];   // A->Y rise, made three stages (odd: still inverting)
  c.stages = 3;
  for (int k = 0; k < 3; ++k) {
    c.wn[k] = 0.4e-6 + 0.1e-6 * k;
    c.wp[k] = 0.9e-6 + 0.2e-6 * k;
    c.cap[k] = 1.1e-15 + 0.3e-15 * k;
    c.dvt[k] = 0.01 * k - 0.005;
  }
  // The fit's difference steps follow get()'s layout: its threshold shifts
  // are the three dV_T, nothing else.
  std::vector<double> p = c.get();
  std::vector<double> shifts;
  for (size_t k = 0; k < p.size(); ++k)
    if (StageChain::isThresholdShift(k)) shifts.push_back(p[k]);
  std::sort(shifts.begin(), shifts.end());
  EXPECT_EQ(shifts, (std::vector<double>{c.dvt[0], c.dvt[1], c.dvt[2]}));
  std::string text = VtModelFile::toText(m);
  VtCellModel back = VtModelFile::parse(text, "three.vtm");
  ASSERT_EQ(back.chains.size(), m.chains.size());
  const StageChain& b = back.chains[0];
  ASSERT_EQ(b.stages, 3);
  for (int k = 0; k < 3; ++k) {
    EXPECT_NEAR(b.wn[k], c.wn[k], 1e-6 * c.wn[k]) << k;
    EXPECT_NEAR(b.wp[k], c.wp[k], 1e-6 * c.wp[k]) << k;
    EXPECT_NEAR(b.cap[k], c.cap[k], 1e-6 * c.cap[k]) << k;
    EXPECT_NEAR(b.dvt[k], c.dvt[k], 1e-9) << k;
  }
  // A chain line with a held capacitance missing, or five stages, is an error.
  size_t at = text.find("chain\tA->Y rise");
  ASSERT_NE(at, std::string::npos);
  std::string line = text.substr(at, text.find('\n', at) - at);
  std::string noHeld = text;
  noHeld.replace(at, line.size(), line.substr(0, line.rfind('\t')));
  EXPECT_THROW(VtModelFile::parse(noHeld, "held.vtm"), FlowError);
  std::string five = text;
  five.replace(at, line.size(), "chain\tA->Y rise\t0\t1\t5\t" + line.substr(line.find("\t3\t") + 3));
  EXPECT_THROW(VtModelFile::parse(five, "five.vtm"), FlowError);
}

TEST(VtModel, LibertyAtAnyPointCarriesTheModelsValues) {
  VtCellModel m = syntheticInverter();
  std::string dir = std::string(JS_BINARY_DIR) + "/vt-model-test";
  makeDirs(dir);
  writeFileAtomic(dir + "/inv.vtm", VtModelFile::toText(m));
  std::string out = dir + "/inv_0p85_50.lib";
  ASSERT_EQ(test::callCommand({"liberty", "--model", dir + "/inv.vtm", "--vdd", "0.85", "--temp", "50", "--out", out,
                               "--left-out", emptyLeftOut(dir)}),
            0);
  Corner c = CornerReader::read(dir + "/inv_0p85_50.corner");
  EXPECT_DOUBLE_EQ(c.vdds.at(0), 0.85);
  EXPECT_DOUBLE_EQ(c.temps.at(0), 50.0);
  EXPECT_NEAR(c.slewScale, m.slewScaleAt(0.85, 50), 1e-3 * c.slewScale);
  LibertyLibrary lib = LibertyLibrary::read(out);
  const LibCell* cell = lib.cell(m.cell);
  ASSERT_NE(cell, nullptr);
  auto arcs = cell->delayArcs("Y");
  ASSERT_EQ(arcs.size(), 1u);
  for (const char* name : {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}) {
    const LibTable* t = arcs[0]->table(name);
    ASSERT_NE(t, nullptr) << name;
    const VtTable* mt = m.find("A", "Y", name);
    for (size_t i : {size_t(0), size_t(4), size_t(6)})
      for (size_t j : {size_t(0), size_t(3), size_t(6)}) {
        VtPrediction p = m.predict(*mt, 0.85, 50, t->axes[0][i], t->axes[1][j], *m.design);
        ASSERT_TRUE(p.ok);
        EXPECT_NEAR(t->value(i, j), p.value, 2e-3 * std::fabs(p.value) + 1e-15) << name << " " << i << "," << j;
      }
  }
  // Beyond -40..125 C: written, and said so.
  ASSERT_EQ(test::callCommand({"liberty", "--model", dir + "/inv.vtm", "--vdd", "0.9", "--temp", "105", "--out",
                               dir + "/inv_hot.lib", "--left-out", emptyLeftOut(dir)}),
            0);
  EXPECT_FALSE(m.extrapolated(0.9, 105));
  EXPECT_TRUE(m.extrapolated(0.9, 130));
  EXPECT_TRUE(m.extrapolated(0.5, 25));
}

// The Liberty is the model's chosen design: another design gives other
// values, and a model with no design chosen (--fit-only) writes none.
TEST(VtModel, LibertyIsTheChosenDesign) {
  VtCellModel m = syntheticInverter();
  std::string dir = std::string(JS_BINARY_DIR) + "/vt-model-design-test";
  makeDirs(dir);
  const VtTable* mt = m.find("A", "Y", "cell_fall");
  ASSERT_NE(mt, nullptr);
  for (VtDesign d : {VtDesign::Stage, VtDesign::StageBlended}) {
    m.design = d;
    writeFileAtomic(dir + "/inv.vtm", VtModelFile::toText(m));
    std::string out = dir + "/inv_" + std::to_string(int(d)) + ".lib";
    ASSERT_EQ(test::callCommand({"liberty", "--model", dir + "/inv.vtm", "--vdd", "0.85", "--temp", "50", "--out", out,
                                 "--left-out", emptyLeftOut(dir)}),
              0);
    LibertyLibrary lib = LibertyLibrary::read(out);
    const LibCell* cell = lib.cell(m.cell);
    ASSERT_NE(cell, nullptr);
    auto arcs = cell->delayArcs("Y");
    ASSERT_EQ(arcs.size(), 1u);
    const LibTable* t = arcs[0]->table("cell_fall");
    ASSERT_NE(t, nullptr);
    VtPrediction mine = m.predict(*mt, 0.85, 50, t->axes[0][3], t->axes[1][3], d);
    VtPrediction other = m.predict(*mt, 0.85, 50, t->axes[0][3], t->axes[1][3],
                                   d == VtDesign::Stage ? VtDesign::StageBlended : VtDesign::Stage);
    ASSERT_TRUE(mine.ok && other.ok);
    // The stage alone misses the synthetic correction (2 % of the transition): the two differ.
    ASSERT_GT(std::fabs(mine.value - other.value), 0.01 * std::fabs(mine.value));
    EXPECT_NEAR(t->value(3, 3), mine.value, 2e-3 * std::fabs(mine.value)) << designName(d);
  }
  m.design.reset();
  writeFileAtomic(dir + "/inv.vtm", VtModelFile::toText(m));
  writeFileAtomic(dir + "/none.lib", "library (old) {}\n");
  try {
    test::callCommand({"liberty", "--model", dir + "/inv.vtm", "--vdd", "0.85", "--temp", "50", "--out", dir + "/none.lib",
                       "--left-out", emptyLeftOut(dir)});
    ADD_FAILURE() << "expected JS-3585";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3585) << e.line();
  }
  EXPECT_FALSE(fileExists(dir + "/none.lib"));
}

// A (cell, VDD region) that reports/unmet.md leaves out gets no Liberty from
// the model: refused with its number, no file left (an older one removed);
// just outside the region the Liberty is written.
TEST(VtModel, NoLibertyInALeftOutRegion) {
  VtCellModel m = syntheticInverter({0.45, 0.6, 0.8, 1.0, 1.1});   // across both region bounds
  std::string dir = std::string(JS_BINARY_DIR) + "/vt-model-left-out-test";   // its own: the test above writes inv.vtm in parallel
  makeDirs(dir);
  writeFileAtomic(dir + "/inv.vtm", VtModelFile::toText(m));
  const std::string head = "# x\n\n" + test::leftOutTable("");
  auto listWith = [&](const std::string& region) {
    std::string path = dir + "/unmet-" + region + ".md";
    writeFileAtomic(path, head + "| `vt-model lpflow_clkinvkapwr_2 " + region + "` | `vt-heldout-lpflow-clkinvkapwr-2-" +
                              region + "` | 7.5 % | <= 5 % | `make vt-model` | test |\n");
    return path;
  };
  struct Case {
    std::string region, vdd;
    bool written;
  };
  for (const Case& c : {Case{"0p5-1p0v", "0.5", false}, Case{"0p5-1p0v", "0.499", true}, Case{"0p5-1p0v", "1.0", false},
                        Case{"0p5-1p0v", "1.001", true}, Case{"below-0p5v", "0.499", false}, Case{"below-0p5v", "0.5", true},
                        Case{"above-1p0v", "1.001", false}, Case{"above-1p0v", "1.0", true}}) {
    std::string out = dir + "/inv_" + c.vdd + ".lib", corner = dir + "/inv_" + c.vdd + ".corner";
    // An older Liberty of the same path: removed when the new one is refused.
    writeFileAtomic(out, "library (old) {}\n");
    writeFileAtomic(corner, "name old\n");
    std::vector<std::string> args = {"liberty", "--model", dir + "/inv.vtm", "--vdd", c.vdd, "--temp", "50",
                                     "--out", out, "--left-out", listWith(c.region)};
    std::string what = c.region + " at " + c.vdd + " V";
    if (c.written) {
      EXPECT_EQ(test::callCommand(args), 0) << what;
      std::string text;
      ASSERT_TRUE(readFile(out, text)) << what;
      EXPECT_NE(text.find(m.cell), std::string::npos) << what;
      EXPECT_DOUBLE_EQ(CornerReader::read(corner).vdds.at(0), std::stod(c.vdd)) << what;
      continue;
    }
    try {
      test::callCommand(args);
      ADD_FAILURE() << what << ": expected JS-3660";
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), 3660) << e.line();
      EXPECT_NE(e.line().find("vt-model lpflow_clkinvkapwr_2 " + c.region + " (vt-heldout-lpflow-clkinvkapwr-2-" +
                              c.region + " 7.5 %"),
                std::string::npos)
          << e.line();
    }
    EXPECT_FALSE(fileExists(out)) << what;
    EXPECT_FALSE(fileExists(corner)) << what;
  }
  // Without a readable list nothing is written either.
  writeFileAtomic(dir + "/unmet-garbled.md", head + "| `vt-model lpflow_clkinvkapwr_2` | `vt-heldout-x` | 7.5 % | | | |\n");
  for (auto [list, code] : {std::pair<std::string, int>{dir + "/no-such-unmet.md", 3600}, {dir + "/unmet-garbled.md", 3607}}) {
    try {
      test::callCommand({"liberty", "--model", dir + "/inv.vtm", "--vdd", "0.9", "--temp", "50", "--out",
                         dir + "/inv_nolist.lib", "--left-out", list});
      ADD_FAILURE() << "expected JS-" << code;
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), code) << e.line();
    }
    EXPECT_FALSE(fileExists(dir + "/inv_nolist.lib")) << list;
  }
}

TEST(VtModel, MissingArgumentsAreOneError) {
  try {
    test::callCommand({"liberty", "--model", "x.vtm", "--vdd", "0.9"});
    FAIL() << "expected JS-91";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 91);
  }
}

}  // namespace
}  // namespace js
