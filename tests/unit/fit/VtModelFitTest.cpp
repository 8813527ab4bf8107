// Issue 22's fit test: the V/T model's physical part recovers known numbers
// from synthetic data made with them (within 1 %), and its interpolator
// holds the polynomials it claims to.
#include <gtest/gtest.h>

#include <cmath>
#include <random>

#include "fit/CubicSpline.h"
#include "fit/StageFit.h"
#include "fit/StageModel.h"
#include "fit/VtModelFit.h"
#include "util/Error.h"

namespace js {
namespace {

DeviceLaw knownNmos() {
  DeviceLaw d;
  d.lnBeta = std::log(300.0);
  d.vt0 = 0.48;
  d.dvtdT = -0.9e-3;
  d.m = 0.75;
  d.alpha = 1.35;
  d.eta = 0.06;
  d.lambda = 0.12;
  d.mu = 1.4;
  d.theta = 0.4;
  return d;
}

DeviceLaw knownPmos() {
  DeviceLaw d;
  d.lnBeta = std::log(80.0);
  d.vt0 = 0.68;
  d.dvtdT = -1.3e-3;
  d.m = 0.85;
  d.alpha = 1.2;
  d.eta = 0.04;
  d.lambda = 0.2;
  d.mu = 1.1;
  d.theta = 0.6;
  return d;
}

void expectWithin(double got, double want, double rel, const std::string& what) {
  EXPECT_LE(std::fabs(got - want), rel * std::fabs(want)) << what << ": got " << got << ", want " << want;
}

// A chain's own tables over (VDD, T, slew, load); slews follow the stage's
// own speed, as the plan's scaled axes do.
std::vector<StageSample> ownTables(const StageChain& chain, const DeviceLaw& n, const DeviceLaw& p,
                                   const std::vector<double>& vdds, const std::vector<double>& slewsPs,
                                   const std::vector<double>& loadsFf) {
  StageSimulator sim(n, p, Thresholds{});
  std::vector<StageSample> samples;
  for (double vdd : vdds)
    for (double t : {-40.0, 25.0, 125.0})
      for (double slewPs : slewsPs)
        for (double loadFf : loadsFf) {
          double slew = slewPs * 1e-12 * 1.8 / vdd * std::exp(2.0 * (1.0 - vdd));
          StageResult r = sim.run(chain, vdd, t, slew, loadFf * 1e-15);
          EXPECT_TRUE(r.ok) << vdd << " V " << t << " C";
          samples.push_back({0, vdd, t, slew, loadFf * 1e-15, r.delay, r.transition});
        }
  return samples;
}

TEST(CubicSpline, NotAKnotHoldsACubicAndExtendsByALine) {
  std::vector<double> x = {-40, 0, 25, 85, 125};
  auto f = [](double t) { return 1 + 0.02 * t - 3e-4 * t * t + 2e-6 * t * t * t; };
  std::vector<double> y;
  for (double t : x) y.push_back(f(t));
  CubicSpline s(x);
  for (double t : {-20.0, 50.0, 100.0, 7.5}) EXPECT_NEAR(s.value(y, t), f(t), 1e-9) << t;
  // Weights sum to one (a constant is held) inside and outside.
  for (double t : {-60.0, 10.0, 140.0}) {
    double sum = 0;
    for (double w : s.weights(t)) sum += w;
    EXPECT_NEAR(sum, 1.0, 1e-12);
  }
  // Beyond the last knot: the end value plus the end slope, not the cubic.
  double slope = 0.02 - 6e-4 * 125 + 6e-6 * 125 * 125;
  EXPECT_NEAR(s.value(y, 135), f(125) + 10 * slope, 1e-9);
  EXPECT_GT(std::fabs(s.value(y, 135) - f(135)), 1e-3);
  // Three knots: the parabola through them.
  CubicSpline p({0.3, 0.35, 0.45});
  auto g = [](double v) { return 2 - v + 4 * v * v; };
  EXPECT_NEAR(p.value({g(0.3), g(0.35), g(0.45)}, 0.4), g(0.4), 1e-12);
  EXPECT_THROW(CubicSpline({1.0, 1.0}), FlowError);
}

TEST(CubicSpline, RaggedSkipsWhatIsNotThere) {
  CubicSpline::Ragged g;
  g.x = {0.3, 0.35, 0.4, 0.45, 0.5};
  g.t = {-40, 0, 25};
  g.available = {{false, false, false, true, true}, {false, true, true, true, true}, {true, true, true, true, true}};
  auto f = [](double v, double t) { return 3 * v + 0.01 * t; };   // linear: every spline holds it
  std::vector<double> y;
  for (double t : g.t)
    for (double v : g.x) y.push_back(f(v, t));
  std::vector<double> w;
  // -40 C has no run around 0.375 V: 0 and 25 C carry it, continued 20 C past 0 C.
  EXPECT_FALSE(g.weights(0.375, -20, w));
  ASSERT_TRUE(g.weights(0.375, -20, w, 30));
  double v = 0;
  for (size_t k = 0; k < w.size(); ++k) v += w[k] * y[k];
  EXPECT_NEAR(v, f(0.375, -20), 1e-12);
  EXPECT_EQ(w[0 * 5 + 3], 0.0);
  // Below every run: no value.
  EXPECT_FALSE(g.weights(0.25, 25, w));
  // -20 C at 0.32 V: only 25 C reaches, 45 C away: beyond a 30 C reach.
  EXPECT_FALSE(g.weights(0.32, -20, w, 30));
  EXPECT_TRUE(g.weights(0.32, 0, w, 30));
}

TEST(StageFit, DeviceLawRecoveredFromItsOwnCurrents) {
  const DeviceLaw known = knownNmos();
  std::vector<DeviceSample> samples;
  for (double t : {-40.0, 0.0, 25.0, 85.0, 125.0})
    for (double vds : {0.05, 0.1, 0.4, 0.8, 1.2, 1.8})
      for (double vgs = 0; vgs <= 1.8 + 1e-9; vgs += 0.05) samples.push_back({vgs, vds, t, known.current(vgs, vds, t)});
  DeviceLaw start = known;
  start.lnBeta += 0.4;
  start.vt0 += 0.05;
  start.dvtdT *= 0.7;
  start.m *= 1.15;
  start.alpha *= 0.9;
  start.eta *= 1.5;
  start.lambda *= 0.5;
  start.mu *= 0.8;
  start.theta *= 1.4;
  FitSummary s = DeviceLawFit::fit(start, samples);
  EXPECT_LT(s.rms, 1e-6);
  std::vector<double> got = start.get(), want = known.get();
  for (int k = 0; k < DeviceLaw::kParameters; ++k) expectWithin(got[size_t(k)], want[size_t(k)], 0.01, DeviceLaw::name(k));
}

// Issue 50: a fit's reported worst residual is the largest |residual| over
// the samples, whichever sample holds it: two samples off the law by 1 % and
// 18 % (in ln I), in both orders; the worst sits at the 18 % sample and is
// above the rms.
TEST(StageFit, WorstResidualIsTheLargestInBothOrders) {
  const DeviceLaw known = knownNmos();
  std::vector<DeviceSample> clean;
  for (double t : {-40.0, 25.0, 125.0})
    for (double vds : {0.1, 0.8, 1.8})
      for (double vgs = 0; vgs <= 1.8 + 1e-9; vgs += 0.1) clean.push_back({vgs, vds, t, known.current(vgs, vds, t)});
  const size_t first = 20, second = 90;
  for (bool largeFirst : {false, true}) {
    std::vector<DeviceSample> samples = clean;
    samples[first].current *= std::exp(largeFirst ? -0.18 : -0.01);
    samples[second].current *= std::exp(largeFirst ? -0.01 : -0.18);
    DeviceLaw law = known;
    FitSummary s = DeviceLawFit::fit(law, samples);
    double largest = 0;
    size_t at = 0;
    for (size_t i = 0; i < samples.size(); ++i) {
      const double r = std::fabs(std::log(law.current(samples[i].vgs, samples[i].vds, samples[i].temp) / samples[i].current));
      if (r > largest) largest = r, at = i;
    }
    EXPECT_DOUBLE_EQ(s.worst, largest) << largeFirst;
    EXPECT_EQ(at, largeFirst ? first : second) << largeFirst;
    EXPECT_GT(s.worst, 0.1) << largeFirst;
    EXPECT_GT(s.worst, s.rms) << largeFirst;
  }
}

// Issue 50: a device law's starting beta comes from the strongest on-current
// at 1.8 V / 1.8 V and 25 C, whichever sample holds it (2 mA over 1 mA, both
// orders; a larger current at 125 C is not at 25 C).
TEST(StageFit, StartBetaFromTheStrongestOnCurrentInBothOrders) {
  const DeviceLaw unit = VtModelFit::startLaw(false, {});
  ASSERT_DOUBLE_EQ(unit.lnBeta, 0.0);
  for (bool strongFirst : {false, true}) {
    const DeviceSample weak{1.8, 1.8, 25, 1e-3}, strong{1.8, 1.8, 25, 2e-3}, hot{1.8, 1.8, 125, 5e-3};
    DeviceLaw d = VtModelFit::startLaw(false, strongFirst ? std::vector<DeviceSample>{strong, weak, hot}
                                                          : std::vector<DeviceSample>{hot, weak, strong});
    EXPECT_NEAR(d.lnBeta, std::log(2e-3 / unit.current(1.8, 1.8, 25.0)), 1e-12) << strongFirst;
    EXPECT_NEAR(d.current(1.8, 1.8, 25.0), 2e-3, 2e-3 * 1e-12) << strongFirst;
  }
}

TEST(StageFit, ChainRecoveredFromItsOwnTables) {
  const DeviceLaw n = knownNmos(), p = knownPmos();
  Thresholds th;
  StageChain known;
  known.label = "A->Y fall";
  known.inputRises = true;
  known.outputRises = false;
  known.stages = 1;
  known.wn[0] = 0.84e-6;
  known.wp[0] = 3e-6;
  known.cap[0] = 2.5e-15;
  known.miller = 0.6e-15;
  known.dvt[0] = 0.02;
  std::vector<StageSample> samples = ownTables(known, n, p, {0.45, 0.6, 0.9, 1.3, 1.8}, {10, 100, 1000}, {1, 10, 80});
  std::vector<StageChain> chains = {known};
  chains[0].wn[0] *= 1.3;
  chains[0].wp[0] *= 0.8;
  chains[0].cap[0] *= 0.6;
  chains[0].miller *= 1.5;
  chains[0].dvt[0] = 0;
  DeviceLaw nFit = n, pFit = p;
  FitSummary s = StageFit::fit(nFit, pFit, chains, samples, th, 2, false);
  EXPECT_LT(s.rms, 1e-4);
  expectWithin(chains[0].wn[0], known.wn[0], 0.01, "wn");
  expectWithin(chains[0].wp[0], known.wp[0], 0.01, "wp");
  expectWithin(chains[0].cap[0], known.cap[0], 0.01, "C_out");
  expectWithin(chains[0].miller, known.miller, 0.01, "C_miller");
  expectWithin(chains[0].dvt[0], known.dvt[0], 0.01, "dV_T");
}

TEST(StageModel, ThreeStagesInvertAndHoldTheirIntegrationError) {
  const DeviceLaw n = knownNmos(), p = knownPmos();
  Thresholds th;
  StageChain c;
  c.stages = 3;
  c.inputRises = true;
  c.outputRises = false;   // odd: the output falls as the input rises
  for (int k = 0; k < 3; ++k) {
    c.wn[k] = 0.42e-6 * (k + 1);
    c.wp[k] = 0.84e-6 * (k + 1);
    c.cap[k] = 1.5e-15 * (k + 1);
  }
  StageChain one = c;   // the last stage alone
  one.stages = 1;
  one.wn[0] = c.wn[2];
  one.wp[0] = c.wp[2];
  one.cap[0] = c.cap[2];
  StageSimulator sim(n, p, th), fine(n, p, th);
  fine.tolerance = sim.tolerance / 2000;
  for (auto [vdd, slew] : {std::pair<double, double>{1.8, 50e-12}, {0.3, 2e-4}}) {
    StageResult r = sim.run(c, vdd, 25, slew, 5e-15), f = fine.run(c, vdd, 25, slew, 5e-15);
    ASSERT_TRUE(r.ok && f.ok) << vdd << " V: " << r.why << " " << f.why;
    // A delay is judged against max(|delay|, 0.1 slew) (reports/vt-model.md):
    // under the 0.2 ms ramp the trip point's time carries the step's error
    // (2e-8 s of a 2 us delay, 8e-5 of the ramp, measured; two stages 1.4e-8 s).
    EXPECT_NEAR(r.delay, f.delay, 1e-3 * std::max(std::fabs(f.delay), 0.1 * slew)) << vdd;
    EXPECT_NEAR(r.transition, f.transition, 1e-3 * f.transition) << vdd;
  }
  // Under a fast ramp each stage adds its own delay.
  StageResult three = sim.run(c, 1.8, 25, 50e-12, 5e-15), last = sim.run(one, 1.8, 25, 50e-12, 5e-15);
  ASSERT_TRUE(three.ok && last.ok);
  EXPECT_GT(three.delay, 2 * last.delay);
  // The near-threshold edge under a 0.2 ms ramp is the stiff one: the
  // implicit method (three nodes) took it over.
  sim.steps = 0;
  ASSERT_TRUE(sim.run(c, 0.3, 25, 2e-4, 5e-15).ok);
  EXPECT_GT(sim.steps, StageSimulator::kExplicitSteps);
  // The wrong sense for three stages is no edge at all.
  StageChain wrong = c;
  wrong.outputRises = true;
  EXPECT_FALSE(sim.run(wrong, 1.8, 25, 50e-12, 5e-15).ok);
}

TEST(StageFit, ThreeStageChainRecoveredFromItsOwnTables) {
  const DeviceLaw n = knownNmos(), p = knownPmos();
  Thresholds th;
  StageChain known;
  known.label = "S->X fall";
  known.stages = 3;
  known.inputRises = true;
  known.outputRises = false;
  const double wn[3] = {0.42e-6, 0.42e-6, 0.65e-6}, wp[3] = {0.42e-6, 0.84e-6, 1e-6};
  for (int k = 0; k < 3; ++k) {
    known.wn[k] = wn[k];
    known.wp[k] = wp[k];
    known.cap[k] = 1.2e-15;
    known.dvt[k] = 0.01 * (k + 1);
  }
  known.miller = 0.4e-15;
  std::vector<StageSample> samples = ownTables(known, n, p, {0.5, 0.9, 1.3, 1.8}, {10, 300, 3000}, {1, 10, 60});
  std::vector<StageChain> chains = {known};
  for (int k = 0; k < 3; ++k) {
    chains[0].wn[k] *= 1.15;
    chains[0].wp[k] *= 0.9;
    chains[0].dvt[k] = 0;
  }
  chains[0].cap[2] *= 0.8;
  DeviceLaw nFit = n, pFit = p;
  FitSummary s = StageFit::fit(nFit, pFit, chains, samples, th, 2, false);
  EXPECT_LT(s.rms, 1e-4);
  for (int k = 0; k < 3; ++k) {
    std::string st = " stage " + std::to_string(k);
    expectWithin(chains[0].wn[k], known.wn[k], 0.01, "wn" + st);
    expectWithin(chains[0].wp[k], known.wp[k], 0.01, "wp" + st);
  }
  expectWithin(chains[0].cap[2], known.cap[2], 0.01, "C_out");
  expectWithin(chains[0].miller, known.miller, 0.01, "C_miller");
}

TEST(StageModel, AnInverterSlowsWithLoadAndTowardThreshold) {
  const DeviceLaw n = knownNmos(), p = knownPmos();
  Thresholds th;
  StageChain c;
  c.inputRises = true;
  c.outputRises = false;
  c.wn[0] = 0.84e-6;
  c.wp[0] = 3e-6;
  StageSimulator sim(n, p, th);
  StageResult light = sim.run(c, 1.8, 25, 50e-12, 2e-15), heavy = sim.run(c, 1.8, 25, 50e-12, 20e-15);
  ASSERT_TRUE(light.ok && heavy.ok);
  EXPECT_GT(heavy.delay, light.delay);
  EXPECT_GT(heavy.transition, 2 * light.transition);
  StageResult low = sim.run(c, 0.35, 25, 50e-12, 2e-15), lower = sim.run(c, 0.3, 25, 50e-12, 2e-15);
  ASSERT_TRUE(low.ok && lower.ok);
  EXPECT_GT(low.delay, 100 * light.delay);
  // Below threshold the current is exponential in VDD: 50 mV less costs a factor, not 50/350.
  EXPECT_GT(lower.delay / low.delay, 2.0);
  // Two stages: the output follows the input.
  StageChain b = c;
  b.stages = 2;
  b.outputRises = true;
  StageResult buf = sim.run(b, 1.8, 25, 50e-12, 2e-15);
  ASSERT_TRUE(buf.ok);
  EXPECT_GT(buf.delay, light.delay);
}

}  // namespace
}  // namespace js
