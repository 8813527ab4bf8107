// Issue 13: the V/T model's fits recover known parameters from synthetic
// data (within 1 %), and the model file reads back what was written.
#include <gtest/gtest.h>

#include <cmath>
#include <random>

#include "corner/Corner.h"
#include "fit/OnCurrentModel.h"
#include "fit/VtModel.h"
#include "util/Error.h"

namespace js {
namespace {

// Parameters of the size the lab's NMOS fit lands near (reports/vt-model.md).
OnCurrentModel knownNmos() {
  OnCurrentModel m;
  m.device = "synthetic nfet";
  m.vt0 = 0.64;
  m.dvtdT = -0.13e-3;
  m.m = 1.40;
  m.eta = 0.052;
  m.lnKappa = 7.1;
  m.kappaExp = 1.15;
  m.n = 2.18;
  m.lnTheta = 0.77;
  m.thetaExp = 2.25;
  return m;
}

OnCurrentModel knownPmos() {
  OnCurrentModel m = knownNmos();
  m.device = "synthetic pfet";
  m.vt0 = 0.93;
  m.dvtdT = -1.46e-3;
  m.m = 1.32;
  m.eta = 0.041;
  m.lnKappa = 6.0;
  m.kappaExp = -1.2;
  m.n = 2.12;
  m.lnTheta = 1.2;
  m.thetaExp = -0.8;
  return m;
}

TEST(OnCurrentFit, RecoversKnownParametersWithinOnePercent) {
  OnCurrentModel truth = knownNmos();
  std::vector<OnCurrentSample> s;
  for (double t : {-40.0, 25.0, 125.0})
    for (double v = 0.2; v <= 1.8 + 1e-9; v += 0.05) s.push_back({v, t, truth.current(v, t)});
  OnCurrentModel start = truth;   // a start well away from the truth
  start.vt0 = 0.75;
  start.dvtdT = -1e-3;
  start.m = 1.2;
  start.lnKappa = 6.5;
  start.kappaExp = 0;
  start.n = 2.0;
  start.lnTheta = 0;
  start.thetaExp = 0;
  OnCurrentModel got = OnCurrentFit::fit(s, start);
  EXPECT_LT(got.worstLog, 1e-3);
  auto t = truth.packed(), g = got.packed();
  for (size_t i = 0; i < t.size(); ++i) EXPECT_NEAR(g[i], t[i], 0.01 * std::fabs(t[i])) << "parameter " << i;
  // Held-out temperatures follow.
  for (double v : {0.3, 0.7, 1.2, 1.7})
    for (double temp : {0.0, 85.0}) EXPECT_NEAR(got.current(v, temp) / truth.current(v, temp), 1.0, 0.01);
}

TEST(OnCurrentFit, TooFewSamplesIsAnError) {
  std::vector<OnCurrentSample> s(5, OnCurrentSample{1.0, 25.0, 1.0});
  try {
    OnCurrentFit::fit(s, knownNmos());
    FAIL() << "expected JS-3501";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3501);
  }
}

VtCellModel syntheticCell() {
  VtCellModel m;
  m.cell = "sky130_fd_sc_hd__synthetic";
  m.kitCorner = "tt_025C_1v80";
  m.nmos = knownNmos();
  m.pmos = knownPmos();
  m.wn = 0.84e-6;
  m.wp = 2.0e-6;
  m.vddMin = 0.3;
  m.vddMax = 1.95;
  m.fitTemps = {-40, 25, 125};
  return m;
}

TEST(VtModelFit, RecoversArcParametersWithinOnePercent) {
  VtCellModel m = syntheticCell();
  VtArcModel truth;
  truth.pin = "Y";
  truth.relatedPin = "A";
  truth.table = "cell_fall";
  truth.inputRises = true;
  truth.shift = 0.031;
  truth.p = {3.2, 0.9, 0.4, 0.15, -0.6, 0.8, 0.05, 0.1, 0.5, 0.05};
  std::vector<VtSample> s;
  for (double v : {0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8})
    for (double t : {-40.0, 25.0, 125.0})
      for (double slew : {0.5, 5.0, 50.0})
        for (double load : {0.5e-15, 5e-15, 50e-15}) {
          // Slews span what the cell produces at that VDD (as the grid's scaling).
          double tau = v / (m.wn * m.nmos.current(v, t)) * 1e-15;
          VtSample q{v, t, slew * tau, load, 0};
          q.value = m.predict(truth, v, t, q.slew, load);
          s.push_back(q);
        }
  VtArcModel got = truth;
  got.p.assign(VtArcModel::kBasis, 0.0);
  got.shift = 0;
  VtModelFit::fitArc(m, got, s);
  EXPECT_NEAR(got.shift, truth.shift, 0.01 * truth.shift);
  for (size_t i = 0; i < truth.p.size(); ++i)
    EXPECT_NEAR(got.p[i], truth.p[i], 0.01 * std::fabs(truth.p[i])) << "p" << i;
  EXPECT_LT(got.worstError, 0.01);
}

TEST(VtModelFile, RoundTrip) {
  VtCellModel m = syntheticCell();
  m.fitGrid = "corners/vt-fit.grid";
  m.heldOutTemps = {0, 85};
  m.heldOutVdds = {0.55, 0.75};
  m.slewScale = {{0.3, 1e5}, {1.8, 1}};
  VtArcModel a;
  a.pin = "Y";
  a.relatedPin = "A";
  a.timingType = "combinational";
  a.timingSense = "negative_unate";
  a.table = "cell_rise";
  a.outputRises = true;
  a.inputRises = false;
  a.shift = 0.0123;
  a.p = {1, 2, 3, 4, 5, 6, 7, 8, 9, 10};
  a.points = 42;
  a.excluded = {"0.3 V -40 C slew 1e-06 load 5e-16: no_switch"};
  m.arcs.push_back(a);
  m.side.push_back({"leakage_power", "", "A", {1, 2, 3, 4, 5}});
  m.cellModelText = "cell\tsky130_fd_sc_hd__synthetic\n";
  VtCellModel back = VtModelFile::parse(VtModelFile::toText(m), "test");
  EXPECT_EQ(VtModelFile::toText(back), VtModelFile::toText(m));
  EXPECT_EQ(back.arcs.at(0).excluded.size(), 1u);
  EXPECT_DOUBLE_EQ(back.predict(back.arcs[0], 0.9, 60, 1e-10, 1e-14), m.predict(m.arcs[0], 0.9, 60, 1e-10, 1e-14));
  EXPECT_NEAR(back.slewScaleAt(1.05), std::exp(0.5 * std::log(1e5)), 1e-6);
  EXPECT_EQ(back.rangeNote(1.0, 60), "");
  EXPECT_NE(back.rangeNote(1.0, 150).find("EXTRAPOLATED"), std::string::npos);
  EXPECT_NE(back.rangeNote(2.0, 25).find("VDD outside"), std::string::npos);
}

TEST(VtModelFile, BadLineIsAnError) {
  try {
    VtModelFile::parse("cell\tx\nbogus\t1\n", "m.vtm");
    FAIL() << "expected JS-3510";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3510);
  }
}

TEST(CornerPick, KeepsKitIndexPositions) {
  Corner c = CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
                                 "slew_scale = 2\nslew_pick = 0 2\nload_pick = 1\n",
                                 "x.corner");
  CharGrid g = c.scaleGrid(CharGrid{{1e-11, 2e-11, 4e-11}, {1e-15, 2e-15}});
  ASSERT_EQ(g.slews.size(), 2u);
  EXPECT_DOUBLE_EQ(g.slews[1], 8e-11);
  ASSERT_EQ(g.loads.size(), 1u);
  EXPECT_DOUBLE_EQ(g.loads[0], 2e-15);
  try {
    CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = k\nslew_pick = 2 1\n", "y");
    FAIL() << "expected JS-3500";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3500);
  }
}

}  // namespace
}  // namespace js
