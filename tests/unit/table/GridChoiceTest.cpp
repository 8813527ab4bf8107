// GridChoice: bilinear interpolation as OpenSTA does it, held-back error,
// and the choice of index points on synthetic dense tables.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <tuple>
#include <vector>

#include "table/GridChoice.h"

using namespace js;

namespace {

// A dense cell with one arc whose four tables follow f(slew, load).
CellTables denseCell(const std::vector<double>& slews, const std::vector<double>& loads,
                     double (*f)(double, double)) {
  CellTables t;
  t.cell = "synthetic";
  t.slews = slews;
  t.loads = loads;
  ArcTables a;
  a.arc.pin = "Y";
  a.arc.relatedPin = "A";
  for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    NldmTable n;
    n.name = name;
    n.index1 = slews;
    n.index2 = loads;
    for (double s : slews) {
      n.values.emplace_back();
      n.status.emplace_back();
      for (double l : loads) {
        n.values.back().push_back(f(s, l));
        n.status.back().push_back("ok");
      }
    }
    a.tables.push_back(n);
  }
  t.arcs.push_back(a);
  return t;
}

std::vector<double> axis(double lo, double step, size_t n) {
  std::vector<double> v;
  for (size_t i = 0; i < n; ++i) v.push_back(lo + step * double(i));
  return v;
}

std::vector<size_t> all(size_t n) {
  std::vector<size_t> v;
  for (size_t i = 0; i < n; ++i) v.push_back(i);
  return v;
}

}  // namespace

TEST(GridChoice, BilinearIsExactOnABilinearFunctionAndMatchesHandValues) {
  std::vector<double> xs = {1, 3}, ys = {10, 20};
  std::vector<std::vector<double>> v = {{1, 2}, {5, 8}};
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 1, 10), 1);
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 3, 20), 8);
  // midpoint: mean of the four corners
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 2, 15), 4);
  // along x at y = 10: 1 -> 5
  EXPECT_DOUBLE_EQ(GridChoice::bilinear(xs, ys, v, 2.5, 10), 4);
}

TEST(GridChoice, BilinearTablesNeedOnlyTheForcedEnds) {
  auto f = [](double s, double l) { return 100e-12 + 2 * s + 3e3 * l + 1e12 * s * l * 1e-12; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 9), f);
  GridChoiceResult r = GridChoice::choose(t, all(9), all(9), {0, 8}, {0, 8}, {});
  EXPECT_TRUE(r.metTarget);
  EXPECT_EQ(r.slews.size(), 2u);
  EXPECT_EQ(r.loads.size(), 2u);
  EXPECT_LE(std::fabs(r.worstDelayError), 1e-9);
}

TEST(GridChoice, AKinkAlongSlewGetsAPointAtTheKinkAndNoneAlongLoad) {
  // Delay bends at slew 5e-11 (index 4): linear pieces on either side.
  auto f = [](double s, double l) { return 50e-12 + (s < 5e-11 ? 0.1 * s : 0.1 * 5e-11 + 2.0 * (s - 5e-11)) + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 9), f);
  GridChoice::Options o;
  o.target = 0.02;
  GridChoiceResult r = GridChoice::choose(t, all(9), all(9), {0, 8}, {0, 8}, o);
  EXPECT_TRUE(r.metTarget);
  EXPECT_EQ(r.slewIndex, (std::vector<size_t>{0, 4, 8}));
  EXPECT_EQ(r.loadIndex, (std::vector<size_t>{0, 8}));
  // Without the kink point the held-back error is large: evaluate says so.
  GridChoiceResult ends = GridChoice::evaluate(t, {0, 8}, {0, 8}, o);
  EXPECT_GT(std::fabs(ends.worstDelayError), 0.2);
  EXPECT_NE(ends.worstDelayAt.find("cell_"), std::string::npos);
}

TEST(GridChoice, SmallDelaysAreNotJudgedInPercentButTransitionsAre) {
  // Delay near zero (5 ps) and bent; transition linear.
  auto f = [](double s, double l) { return 5e-12 * (1 + std::sin(s * 1e11)) + 0 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 5), axis(1e-15, 1e-15, 3), f);
  for (auto& tab : t.arcs[0].tables)
    if (tab.name.find("transition") != std::string::npos)
      for (size_t i = 0; i < 5; ++i)
        for (size_t j = 0; j < 3; ++j) tab.values[i][j] = 20e-12 + 1e3 * t.loads[j];
  GridChoiceResult r = GridChoice::evaluate(t, {0, 4}, {0, 2}, {});
  EXPECT_EQ(r.worstDelayError, 0.0);   // every delay <= 10 ps
  EXPECT_LE(std::fabs(r.worstTransitionError), 1e-9);
  EXPECT_TRUE(r.metTarget);
}

TEST(GridChoice, FullAxesStopTheChoiceAndSayTheTargetIsMissed) {
  auto f = [](double s, double l) { return 20e-12 + 1e-12 * std::fabs(std::sin(s * 3e11)) * 30 + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 9), axis(1e-15, 2e-15, 3), f);
  GridChoice::Options o;
  o.maxPoints = 3;
  GridChoiceResult r = GridChoice::choose(t, {0, 2, 4, 6, 8}, {0, 1, 2}, {0, 8}, {0, 2}, o);
  EXPECT_FALSE(r.metTarget);
  EXPECT_EQ(r.slews.size(), 3u);
  EXPECT_LE(r.loads.size(), 3u);
}

TEST(GridChoice, AFailedDensePointIsRefused) {
  auto f = [](double s, double l) { return 20e-12 + s + 1e3 * l; };
  CellTables t = denseCell(axis(1e-11, 1e-11, 3), axis(1e-15, 1e-15, 3), f);
  t.arcs[0].tables[2].status[1][1] = "no_switch";
  try {
    GridChoice::choose(t, all(3), all(3), {0, 2}, {0, 2}, {});
    FAIL() << "no error";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("no_switch"), std::string::npos);
  }
}

// ---- issue 50: each worst and least decision on unequal inputs, both orders ----

namespace {

// A dense cell over slews 1..n x 1e-11 s and loads {1, 2} fF whose delay
// tables take delay[i] and transition tables transition[i] at slew index i
// (the same at both loads).
CellTables slewCell(const std::vector<double>& delay, const std::vector<double>& transition) {
  CellTables t;
  t.cell = "synthetic";
  t.slews = axis(1e-11, 1e-11, delay.size());
  t.loads = {1e-15, 2e-15};
  ArcTables a;
  a.arc.pin = "Y";
  a.arc.relatedPin = "A";
  for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    const std::vector<double>& v = std::string(name).find("transition") != std::string::npos ? transition : delay;
    NldmTable n;
    n.name = name;
    n.index1 = t.slews;
    n.index2 = t.loads;
    for (double x : v) {
      n.values.push_back({x, x});
      n.status.push_back({"ok", "ok"});
    }
    a.tables.push_back(n);
  }
  t.arcs.push_back(a);
  return t;
}

// Three slews, the middle held back: its value makes the interpolation from
// its neighbours (100 ps) err by `error`.
std::vector<double> middleErring(double error) { return {100e-12, 100e-12 / (1 + error), 100e-12}; }

GridChoiceResult result(double delayError, double transitionError, size_t slews, bool met) {
  GridChoiceResult r;
  r.worstDelayError = delayError;
  r.worstTransitionError = transitionError;
  r.slews.assign(slews, 1e-11);
  r.loads.assign(2, 1e-15);
  r.metTarget = met;
  return r;
}

}  // namespace

// The target is met only when the larger of the worst delay and the worst
// transition error is within it: 1 % and 18 % in either quantity miss 5 %,
// 1 % and 4 % meet it.
TEST(GridChoice, TargetStandsOnTheLargerOfDelayAndTransitionInBothOrders) {
  GridChoice::Options o;
  o.target = 0.05;
  for (auto [delay, transition, met] : {std::tuple<double, double, bool>{0.01, 0.18, false},
                                        {0.18, 0.01, false},
                                        {0.01, 0.04, true},
                                        {0.04, 0.01, true}}) {
    GridChoiceResult r = GridChoice::evaluate(slewCell(middleErring(delay), middleErring(transition)), {0, 2}, {0, 1}, o);
    EXPECT_NEAR(r.worstDelayError, delay, 1e-9) << delay << " / " << transition;
    EXPECT_NEAR(r.worstTransitionError, transition, 1e-9) << delay << " / " << transition;
    EXPECT_EQ(r.metTarget, met) << delay << " / " << transition;
  }
}

// choose() keeps, of its two searches' results: the one within the target;
// of two within, the one with fewer table points; of two without, the one
// whose larger worst error is lower (18 % against 4 % though the 18 % result
// has a 1 % term).  Each in both orders.
TEST(GridChoice, BetterOfTwoResultsInBothOrders) {
  for (bool swap : {false, true}) {
    const GridChoiceResult a = result(swap ? 0.01 : 0.18, swap ? 0.18 : 0.01, 3, false), b = result(0.04, 0.04, 3, false);
    EXPECT_EQ(&GridChoice::better(a, b), &b) << swap;
    EXPECT_EQ(&GridChoice::better(b, a), &b) << swap;
    EXPECT_FALSE(GridChoice::better(a, b).metTarget);
  }
  const GridChoiceResult three = result(0.01, 0.01, 3, true), two = result(0.03, 0.03, 2, true);
  EXPECT_EQ(&GridChoice::better(three, two), &two);
  EXPECT_EQ(&GridChoice::better(two, three), &two);
  const GridChoiceResult met = result(0.03, 0.03, 3, true), missed = result(0.06, 0.0, 2, false);
  EXPECT_EQ(&GridChoice::better(met, missed), &met);
  EXPECT_EQ(&GridChoice::better(missed, met), &met);
}

// Seven slews, candidates 2 and 4, at most three points: the table bends at
// one of them (104 ps beside it on the steep side).  Keeping the bend leaves
// 0.96 % at its held-back neighbour; keeping the other candidate leaves 5 % at
// the bend.  Backward elimination drops the other one and meets a 3 %
// target; forward selection adds the bend, the same grid.  Both orders (the
// bend at 2 or, mirrored, at 4).
TEST(GridChoice, SearchesKeepTheLeastWorstInBothOrders) {
  GridChoice::Options o;
  o.target = 0.03;
  o.maxPoints = 3;
  for (bool swap : {false, true}) {
    std::vector<double> v = {110e-12, 104e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12};
    if (swap) v = std::vector<double>(v.rbegin(), v.rend());
    CellTables t = slewCell(v, v);
    const std::vector<size_t> kept = swap ? std::vector<size_t>{0, 4, 6} : std::vector<size_t>{0, 2, 6};
    const std::vector<size_t> other = swap ? std::vector<size_t>{0, 2, 6} : std::vector<size_t>{0, 4, 6};
    const double keptError = 105.0 / 104.0 - 1;   // the bend's neighbour, halfway to the end
    GridChoiceResult down = GridChoice::dropPoints(t, {2, 4}, {}, {0, 6}, {0, 1}, o);
    EXPECT_EQ(down.slewIndex, kept) << swap;
    EXPECT_NEAR(down.worstDelayError, keptError, 1e-9) << swap;
    EXPECT_NEAR(down.worstTransitionError, keptError, 1e-9) << swap;
    EXPECT_TRUE(down.metTarget) << swap;
    GridChoiceResult up = GridChoice::addPoints(t, {2, 4}, {}, {0, 6}, {0, 1}, o);
    EXPECT_EQ(up.slewIndex, kept) << swap;
    EXPECT_NEAR(up.worstDelayError, keptError, 1e-9) << swap;
    EXPECT_DOUBLE_EQ(up.excess, 0.0) << swap;
    EXPECT_TRUE(up.metTarget) << swap;
    // The other candidate alone leaves 5 % at the bend: past the target.
    GridChoiceResult wrong = GridChoice::evaluate(t, other, {0, 1}, o);
    EXPECT_NEAR(wrong.worstDelayError, 0.05, 1e-9) << swap;
    EXPECT_FALSE(wrong.metTarget) << swap;
    EXPECT_EQ(GridChoice::choose(t, {2, 4}, {}, {0, 6}, {0, 1}, o).slewIndex, kept) << swap;
  }
}

// Issue 56: the search never takes two neighbouring dense points, so every
// interval of the chosen axis holds a held-back point.  With every dense
// point a candidate and room for all of them, backward elimination keeps
// every other point and forward selection stops where each point left has a
// chosen neighbour (greedy: 0, 3, 5, 8 here); neither takes a neighbour.  A
// grid of neighbours given to evaluate() says how many of its intervals hold
// no held-back point, and is not within the gate.
TEST(GridChoice, NeverTwoNeighbouringDensePoints) {
  GridChoice::Options o;
  o.target = 1e-6;   // unreachable: the search takes all it may
  o.maxPoints = 13;
  std::vector<double> v;
  for (int i = 0; i < 9; ++i) v.push_back(100e-12 * (1 + 0.3 * i * i));   // curved everywhere
  CellTables t = slewCell(v, v);
  const std::vector<size_t> every = {0, 1, 2, 3, 4, 5, 6, 7, 8};
  GridChoiceResult up = GridChoice::addPoints(t, every, {}, {0, 8}, {0, 1}, o);
  GridChoiceResult down = GridChoice::dropPoints(t, every, {}, {0, 8}, {0, 1}, o);
  EXPECT_EQ(up.slewIndex, (std::vector<size_t>{0, 3, 5, 8}));
  EXPECT_EQ(down.slewIndex, (std::vector<size_t>{0, 2, 4, 6, 8}));
  for (const GridChoiceResult& r : {up, down, GridChoice::choose(t, every, {}, {0, 8}, {0, 1}, o)}) {
    EXPECT_EQ(r.unjudgedSlewIntervals, 0u);
    for (size_t k = 1; k < r.slewIndex.size(); ++k) EXPECT_GE(r.slewIndex[k], r.slewIndex[k - 1] + 2);
  }
  GridChoiceResult neighbours = GridChoice::evaluate(t, {0, 1, 2, 4, 8}, {0, 1}, o);
  EXPECT_EQ(neighbours.unjudgedSlewIntervals, 2u);   // 0-1 and 1-2
  EXPECT_FALSE(neighbours.withinBound);
  // Only the two loads of the dense grid, both chosen: one load interval, no point inside.
  EXPECT_EQ(neighbours.unjudgedLoadIntervals, 1u);
}

// The span a far corner's slew axis is built over: from the kit grids, the
// smallest first slew and the largest last slew, whichever grid holds each;
// from the probe, the fastest and the slowest output transition of either
// edge (a delay row is not a transition), whichever cell gave each.
TEST(GridChoice, SlewSpanEndsInBothOrders) {
  const CharGrid fast{{2e-11, 1e-10, 1e-9}, {1e-15, 1e-14}}, slow{{5e-11, 5e-10, 3e-9}, {1e-15, 1e-14}};
  for (bool swap : {false, true}) {
    const auto [lo, hi] = GridChoice::kitSlewSpan(swap ? std::vector<CharGrid>{slow, fast} : std::vector<CharGrid>{fast, slow});
    EXPECT_DOUBLE_EQ(lo, 2e-11) << swap;
    EXPECT_DOUBLE_EQ(hi, 3e-9) << swap;
  }
  auto row = [](const std::string& table, double value) {
    Measurement m;
    m.table = table;
    m.value = value;
    m.status = "ok";
    return m;
  };
  const std::vector<Measurement> inv = {row("rise_transition", 80e-12), row("fall_transition", 30e-12),
                                        row("cell_rise", 500e-12)},
                                 nand = {row("cell_fall", 1e-12), row("fall_transition", 12e-12),
                                         row("rise_transition", 40e-12)};
  for (bool swap : {false, true}) {
    const auto [tmin, tmax] = GridChoice::transitionSpan(swap ? std::vector<std::vector<Measurement>>{nand, inv}
                                                               : std::vector<std::vector<Measurement>>{inv, nand});
    EXPECT_DOUBLE_EQ(tmin, 12e-12) << swap;
    EXPECT_DOUBLE_EQ(tmax, 80e-12) << swap;
  }
}

// Issue 56: the gate per arc, max(5 %, 2 ps) at every held-back point, on
// the term that governs at the measured value: relative at or above 40 ps,
// absolute below, delays of every size included.  Just past each side of
// each term (delay and transition alike) the arc is not within; just inside,
// it is.  The design target still skips delays at or below 10 ps.
TEST(GridChoice, GateJudgesEveryHeldBackPointOnItsTermJustPastEachSide) {
  GridChoice::Options o;
  const double big = 100e-12, small = 20e-12;
  struct Case {
    double neighbours, measured;   // the held-back middle's value against its neighbours' (interpolated)
    int term;
    double worst;
    bool within;
  };
  for (bool transition : {false, true}) {
    const int rel = transition ? HeldBackArc::TransitionRelative : HeldBackArc::DelayRelative;
    const int abs = transition ? HeldBackArc::TransitionAbsolute : HeldBackArc::DelayAbsolute;
    for (const Case& c : {Case{big, big / 1.0501, rel, 0.0501, false}, Case{big, big / 1.0499, rel, 0.0499, true},
                          Case{big, big / 0.9499, rel, -0.0501, false}, Case{small, small - 2.01e-12, abs, 2.01e-12, false},
                          Case{small, small - 1.99e-12, abs, 1.99e-12, true},
                          Case{small, small + 2.01e-12, abs, -2.01e-12, false}}) {
      const std::vector<double> flat = {c.neighbours, c.neighbours, c.neighbours};
      const std::vector<double> bent = {c.neighbours, c.measured, c.neighbours};
      GridChoiceResult r =
          GridChoice::evaluate(transition ? slewCell(flat, bent) : slewCell(bent, flat), {0, 2}, {0, 1}, o);
      ASSERT_EQ(r.arcs.size(), 1u);
      const HeldBackArc& a = r.arcs[0];
      SCOPED_TRACE(std::string(HeldBackArc::termName(c.term)) + " " + std::to_string(c.worst));
      EXPECT_EQ(a.terms[c.term].points, 4u);   // both edges' tables of that quantity, at both loads
      EXPECT_NEAR(a.terms[c.term].worst, c.worst, std::fabs(c.worst) * 1e-6);
      EXPECT_NE(a.terms[c.term].at.find("at slew 2e-11 s"), std::string::npos) << a.terms[c.term].at;
      EXPECT_EQ(a.within(o.bound), c.within);
      EXPECT_EQ(a.points(), 8u);
      if (!transition) EXPECT_EQ(r.worstDelayError == 0, c.neighbours <= o.smallDelay);
    }
  }
}

// One arc past the bound among arcs within it: that arc alone is not within,
// and the result is not within the gate, in both orders of the arcs.
TEST(GridChoice, GateNamesTheOneArcPastTheBoundInBothOrders) {
  GridChoice::Options o;
  CellTables good = slewCell({100e-12, 100e-12 / 1.01, 100e-12}, {50e-12, 50e-12, 50e-12});
  CellTables bad = slewCell({100e-12, 100e-12 / 1.07, 100e-12}, {50e-12, 50e-12, 50e-12});
  for (bool swap : {false, true}) {
    CellTables t = good;
    t.loads = {1e-15, 2e-15, 3e-15};   // three loads, the middle held back: every interval judged
    for (auto& a : t.arcs)
      for (auto& n : a.tables) {
        n.index2 = t.loads;
        for (size_t i = 0; i < n.values.size(); ++i) n.values[i].push_back(n.values[i][1]), n.status[i].push_back("ok");
      }
    ArcTables other = t.arcs[0];
    other.arc.relatedPin = "B";
    for (size_t k = 0; k < other.tables.size(); ++k)
      if (other.tables[k].name == "cell_rise")
        for (size_t i = 0; i < 3; ++i) other.tables[k].values[i] = {bad.arcs[0].tables[k].values[i][0],
                                                                     bad.arcs[0].tables[k].values[i][0],
                                                                     bad.arcs[0].tables[k].values[i][0]};
    if (swap) t.arcs.insert(t.arcs.begin(), other);
    else t.arcs.push_back(other);
    GridChoiceResult r = GridChoice::evaluate(t, {0, 2}, {0, 2}, o);
    ASSERT_EQ(r.arcs.size(), 2u);
    EXPECT_EQ(r.unjudgedSlewIntervals + r.unjudgedLoadIntervals, 0u);
    for (const auto& a : r.arcs) {
      EXPECT_EQ(a.within(o.bound), a.relatedPin == "A") << a.label() << " " << swap;
      EXPECT_NEAR(a.terms[HeldBackArc::DelayRelative].worst, a.relatedPin == "A" ? 0.01 : 0.07, 1e-9) << swap;
    }
    EXPECT_FALSE(r.withinBound) << swap;
    // Without the bad arc the same grid is within the gate.
    t.arcs.erase(t.arcs.begin() + (swap ? 0 : 1));
    EXPECT_TRUE(GridChoice::evaluate(t, {0, 2}, {0, 2}, o).withinBound) << swap;
  }
}
