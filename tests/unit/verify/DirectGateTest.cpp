// The direct agreement's accuracy gates (issue 44) on hand-made arc rows, no
// ngspice: the worst |delay| and |transition| error over the arcs checked
// (bound max(5 %, 2 ps), issue 47) and over the chain's compared edges
// (10 %); each point judged on hand-made values; an arc or cell that
// reports/unmet.md leaves out is never sampled; a list that cannot be read
// or parsed stops the command before anything runs.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "TestSupport.h"
#include "app/Command.h"
#include "corner/LeftOut.h"
#include "util/FileUtil.h"
#include "util/ErrorBound.h"
#include "util/ReportFigure.h"
#include "verify/DirectSummary.h"

using namespace js;

namespace {

ArcSummary arc(const std::string& label, const std::string& related, const std::string& pin, double delay,
               double transition) {
  ArcSummary a;
  a.arc = label;
  a.relatedPin = related;
  a.pin = pin;
  a.points = a.judged = a.delayRelative = a.transitionRelative = 10;   // every point at 40 ps or more
  a.worstDelayError = delay;
  a.worstTransitionError = transition;
  a.pastBound = std::fabs(delay) > 0.05 || std::fabs(transition) > 0.05;
  a.pass = !a.pastBound;
  return a;
}

CellAgreement cell(const std::string& corner, const std::string& name, std::vector<ArcSummary> arcs) {
  CellAgreement c;
  c.corner = corner;
  c.cell = name;
  c.arcs = std::move(arcs);
  return c;
}

ChainAgreement chain(const std::string& corner, std::vector<std::pair<std::string, double>> edges) {
  ChainAgreement c;
  c.corner = corner;
  c.slew = 1e-10;
  c.load = 2e-15;
  bool rise = true;
  for (const auto& [status, error] : edges) {
    ChainEdgeAgreement e;
    e.inputRises = rise;
    rise = !rise;
    e.status = status;
    e.error = error;
    e.pass = status == "ok" && std::fabs(error) <= 0.10;
    c.edges.push_back(e);
  }
  return c;
}

const ReportFigure& figure(const DirectGates& g, const std::string& id) {
  for (const auto& f : g.figures)
    if (f.id == id) return f;
  throw std::runtime_error("no figure " + id);
}

DirectArc directArc(const std::string& related, const std::string& pin, bool rises) {
  DirectArc a;
  a.relatedPin = related;
  a.pin = pin;
  a.timingType = "combinational";
  a.inputRises = rises;
  return a;
}

using test::namedCorner;

const std::string kHead = test::leftOutTable("");

LeftOutList list(const std::string& rows) { return LeftOutList::parse(test::leftOutTable(rows), "unmet.md"); }

int dispatch(std::vector<std::string> args, std::string& err) { return test::dispatchCaptured(std::move(args), err); }

}  // namespace

// One arc edge of several just past 5 % while the rest pass: the gate misses and names it.
TEST(DirectGate, OneArcJustPastItsBoundAmongPassingOnesIsNamed) {
  std::vector<CellAgreement> cells = {
      cell("ff_n40C_1v76", "sky130_fd_sc_hd__nand2_1",
           {arc("A ^ -> Y", "A", "Y", 0.012, 0.01), arc("A v -> Y", "A", "Y", -0.034, 0.02),
            arc("B ^ -> Y", "B", "Y", 0.0501, 0.003), arc("B v -> Y", "B", "Y", -0.01, -0.02)}),
      cell("tt_025C_1v80", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
           {arc("A ^ -> Y", "A", "Y", 0.049, 0.049), arc("A v -> Y", "A", "Y", -0.049, -0.049)})};
  DirectGates g = DirectSummary::gates(cells, {});
  EXPECT_FALSE(g.met());
  ASSERT_EQ(g.misses.size(), 1u);
  EXPECT_NE(g.misses[0].find("ff_n40C_1v76 nand2_1 `B ^ -> Y`"), std::string::npos) << g.misses[0];
  EXPECT_NEAR(figure(g, "direct-worst-delay-error").value, 5.01, 1e-9);
  EXPECT_FALSE(figure(g, "direct-worst-delay-error").met());
  EXPECT_TRUE(figure(g, "direct-worst-delay-error").gate);
  EXPECT_TRUE(figure(g, "direct-worst-transition-error").met());
  EXPECT_EQ(g.arcs, 6u);
  // The report's lines parse as gates; the one that misses fails UnmetList.
  // No chain was run: its gate is a plain line, not a 0 % that passes; the
  // failed-edges gate reads 0 (every arc edge judged in full).
  auto parsed = ReportFigure::parse(g.markdown());
  ASSERT_EQ(parsed.size(), 3u);
  EXPECT_EQ(figure(g, "direct-failed-edges").value, 0);
  EXPECT_NE(g.markdown().find("- `direct-worst-chain-error`: no chain edge compared (no chain run)"), std::string::npos)
      << g.markdown();
  EXPECT_TRUE(DirectSummary::gates(cells, {chain("c", {{"outside_axes", 0}, {"direct_failed", 0}})})
                  .markdown()
                  .find("every chain edge failed") != std::string::npos);
  EXPECT_EQ(parsed[0].id, "direct-worst-delay-error");
  EXPECT_FALSE(parsed[0].met());
  EXPECT_NE(g.markdown().find("from ff_n40C_1v76 nand2_1 `B ^ -> Y` (delay +5.01 %)"), std::string::npos)
      << g.markdown();
}

// 5.01 % fails and 4.99 % passes, on delay and on transition, of either sign.
TEST(DirectGate, JustPastFailsJustInsidePassesOnDelayAndTransitionEachSign) {
  for (bool delay : {true, false})
    for (double sign : {1.0, -1.0})
      for (double v : {0.0499, 0.0501}) {
        SCOPED_TRACE((delay ? "delay " : "transition ") + formatDouble(sign * v));
        ArcSummary a = delay ? arc("A ^ -> Y", "A", "Y", sign * v, 0.01) : arc("A ^ -> Y", "A", "Y", 0.01, sign * v);
        DirectGates g = DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", {a})}, {});
        const ReportFigure& f = figure(g, delay ? "direct-worst-delay-error" : "direct-worst-transition-error");
        EXPECT_NEAR(f.value, 100 * v, 1e-9);
        EXPECT_EQ(f.met(), v < 0.05);
        EXPECT_EQ(g.met(), v < 0.05);
        EXPECT_EQ(g.misses.size(), v < 0.05 ? 0u : 1u);
      }
}

// The worst value and its row do not depend on the order of the arcs (nor of the corners).
TEST(DirectGate, WorstOfUnequalArcsInBothOrders) {
  ArcSummary small = arc("A ^ -> Y", "A", "Y", 0.021, -0.032), large = arc("B ^ -> Y", "B", "Y", -0.047, 0.011);
  for (bool swap : {false, true}) {
    std::vector<ArcSummary> arcs = swap ? std::vector<ArcSummary>{large, small} : std::vector<ArcSummary>{small, large};
    DirectGates g = DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", arcs)}, {});
    ASSERT_EQ(g.worstRows.size(), 3u);
    EXPECT_NEAR(figure(g, "direct-worst-delay-error").value, 4.7, 1e-9) << swap;
    EXPECT_NEAR(figure(g, "direct-worst-transition-error").value, 3.2, 1e-9) << swap;
    EXPECT_NE(g.worstRows[0].find("`B ^ -> Y`"), std::string::npos) << g.worstRows[0];
    EXPECT_NE(g.worstRows[1].find("`A ^ -> Y`"), std::string::npos) << g.worstRows[1];
  }
  for (bool swap : {false, true}) {
    CellAgreement a = cell("ff_n40C_1v76", "sky130_fd_sc_hd__nand2_1", {arc("A ^ -> Y", "A", "Y", 0.01, 0.01)});
    CellAgreement b = cell("ss_n40C_1v28", "sky130_fd_sc_hd__nand2_1", {arc("A ^ -> Y", "A", "Y", 0.03, 0.01)});
    DirectGates g = DirectSummary::gates(swap ? std::vector<CellAgreement>{b, a} : std::vector<CellAgreement>{a, b}, {});
    EXPECT_NEAR(figure(g, "direct-worst-delay-error").value, 3.0, 1e-9);
    EXPECT_NE(g.worstRows[0].find("ss_n40C_1v28"), std::string::npos) << g.worstRows[0];
  }
}

// The chain: 10.01 % fails, 9.99 % passes, either sign and order; an edge not
// compared gives no value (it fails on its own, as the command counts it).
TEST(DirectGate, ChainJustPastAndJustInsideBothOrders) {
  std::vector<CellAgreement> cells = {cell("c", "sky130_fd_sc_hd__nand2_1", {arc("A ^ -> Y", "A", "Y", 0.01, 0.01)})};
  for (double sign : {1.0, -1.0}) {
    for (double v : {0.0999, 0.1001}) {
      DirectGates g = DirectSummary::gates(cells, {chain("c", {{"ok", 0.02}, {"ok", sign * v}})});
      EXPECT_NEAR(figure(g, "direct-worst-chain-error").value, 100 * v, 1e-9);
      EXPECT_EQ(g.met(), v < 0.10) << sign * v;
    }
  }
  for (bool swap : {false, true}) {
    ChainAgreement x = chain("ff_n40C_1v76", {{"ok", 0.05}, {"ok", 0.01}});
    ChainAgreement y = chain("tt_025C_1v80", {{"ok", -0.0787}, {"ok", 0.02}});
    DirectGates g =
        DirectSummary::gates(cells, swap ? std::vector<ChainAgreement>{y, x} : std::vector<ChainAgreement>{x, y});
    EXPECT_NEAR(figure(g, "direct-worst-chain-error").value, 7.87, 1e-9);
    EXPECT_NE(g.worstRows[g.figures.size() - 1].find("tt_025C_1v80"), std::string::npos);
    EXPECT_EQ(g.chainEdges, 4u);
    EXPECT_EQ(figure(g, "direct-failed-edges").value, 0);
    EXPECT_TRUE(g.met());
  }
  // Issue 57: one corner's chain refused (OpenSTA would read a table off its
  // axes) while the other corners' chains pass: a path that cannot be judged
  // fails the gate, in both orders; its compared edge still counts.
  for (bool swap : {false, true}) {
    ChainAgreement x = chain("ff_n40C_1v76", {{"ok", 0.05}, {"ok", 0.01}});
    ChainAgreement z = chain("ss_n40C_1v28", {{"ok", 0.03}, {"ok", -0.02}});
    ChainAgreement y = chain("ff_n40C_1v95", {{"outside_axes", 0}, {"ok", 0.02}});
    DirectGates g = DirectSummary::gates(cells, swap ? std::vector<ChainAgreement>{y, x, z}
                                                     : std::vector<ChainAgreement>{x, z, y});
    EXPECT_FALSE(g.met()) << swap;
    const ReportFigure& failed = figure(g, "direct-failed-edges");
    EXPECT_TRUE(failed.gate);
    EXPECT_EQ(failed.value, 1);
    EXPECT_FALSE(failed.met());
    ASSERT_EQ(g.misses.size(), 1u);
    EXPECT_NE(g.misses[0].find("ff_n40C_1v95 chain"), std::string::npos) << g.misses[0];
    EXPECT_NE(g.misses[0].find("outside_axes"), std::string::npos) << g.misses[0];
    EXPECT_EQ(g.chainEdges, 5u);
    EXPECT_TRUE(figure(g, "direct-worst-chain-error").met());
    // The report's lines carry it: the failed-edges gate reads back as missed.
    bool seen = false;
    for (const auto& f : ReportFigure::parse(g.markdown()))
      if (f.id == "direct-failed-edges") {
        seen = true;
        EXPECT_FALSE(f.met());
      }
    EXPECT_TRUE(seen);
  }
  // An arc with a point off the table's axes fails it too, whatever its values.
  ArcSummary off = arc("A ^ -> Y", "A", "Y", 0.01, 0.01);
  off.outsideAxes = 1;
  off.pass = false;
  DirectGates offAxes = DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", {off})}, {});
  EXPECT_FALSE(offAxes.met());
  EXPECT_EQ(figure(offAxes, "direct-failed-edges").value, 1);
  // Nothing judged: the gates miss, and their lines do not read as met.
  DirectGates none = DirectSummary::gates({}, {});
  EXPECT_FALSE(none.met());
  EXPECT_TRUE(ReportFigure::parse(none.markdown()).empty()) << none.markdown();
  ArcSummary failedOnly = arc("A ^ -> Y", "A", "Y", 0, 0);
  failedOnly.judged = failedOnly.delayRelative = failedOnly.transitionRelative = 0;
  failedOnly.failed = failedOnly.points;
  EXPECT_FALSE(DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", {failedOnly})}, {}).met());
  // grid-direct: its own ids, no chain gate.
  DirectGates grid = DirectSummary::gates(cells, {}, "grid-direct", false);
  ASSERT_EQ(grid.figures.size(), 3u);
  EXPECT_EQ(grid.figures[0].id, "grid-direct-worst-delay-error");
  EXPECT_EQ(grid.figures[1].id, "grid-direct-worst-transition-error");
  EXPECT_EQ(grid.figures[2].id, "grid-direct-failed-edges");
}

// An arc on the list is not sampled at that corner (both edges, once named);
// the rest pass the gate that the arc alone would miss.
TEST(DirectGate, LeftOutArcIsNotJudgedAndTheRestPass) {
  LeftOutList l = list("| `liberty ff_n40C_1v76 nand2_1 B Y` | `direct-worst-delay-error` | 7.00 % | <= 5 % | x | y |\n");
  std::vector<DirectPoint> points;
  for (const char* pin : {"A", "B"})
    for (bool rises : {true, false})
      for (double slew : {20e-12, 80e-12}) points.push_back({directArc(pin, "Y", rises), slew, 3e-15, ""});
  std::vector<LeftOutItem> out;
  std::vector<DirectPoint> kept =
      DirectSummary::withoutLeftOut(points, namedCorner("ff_n40C_1v76"), "sky130_fd_sc_hd__nand2_1", l, out);
  ASSERT_EQ(kept.size(), 4u);
  for (const auto& p : kept) EXPECT_EQ(p.arc.relatedPin, "A");
  ASSERT_EQ(out.size(), 1u);
  EXPECT_EQ(out[0].text(), "liberty ff_n40C_1v76 nand2_1 B Y");
  // Another corner, another cell, the extracted netlist at that corner: nothing taken out.
  for (const auto& [corner, cellName] : {std::pair<Corner, std::string>{namedCorner("ff_100C_1v95"), "nand2_1"},
                                         {namedCorner("ff_n40C_1v76"), "lpflow_clkinvkapwr_2"},
                                         {namedCorner("ff_n40C_1v76", "extracted"), "nand2_1"}}) {
    std::vector<LeftOutItem> none;
    EXPECT_EQ(DirectSummary::withoutLeftOut(points, corner, cellName, l, none).size(), points.size()) << corner.name;
    EXPECT_TRUE(none.empty());
  }
  // The gate over what was checked: the A arcs pass; with the B arc judged it would miss.
  std::vector<ArcSummary> checked = {arc("A ^ -> Y", "A", "Y", 0.02, 0.01), arc("A v -> Y", "A", "Y", -0.01, 0.01)};
  EXPECT_TRUE(DirectSummary::gates({cell("ff_n40C_1v76", "sky130_fd_sc_hd__nand2_1", checked)}, {}).met());
  checked.push_back(arc("B ^ -> Y", "B", "Y", -0.07, 0.0038));
  EXPECT_FALSE(DirectSummary::gates({cell("ff_n40C_1v76", "sky130_fd_sc_hd__nand2_1", checked)}, {}).met());
  // The report's line names the item and its gate, and is no figure or Left out line.
  std::string line = out[0].reportLine("not checked");
  EXPECT_NE(line.find("`liberty ff_n40C_1v76 nand2_1 B Y`"), std::string::npos) << line;
  EXPECT_NE(line.find("`direct-worst-delay-error`"), std::string::npos) << line;
  EXPECT_TRUE(ReportFigure::parse(line).empty());
  EXPECT_TRUE(ReportFigure::parseLeftOut(line).empty());
}

// The chain is not run where one of its stages (cell or the arc it uses) is left out.
TEST(DirectGate, ChainWithALeftOutStageIsNotRun) {
  ChainSpec c = ChainSpec::labChain();
  Corner ff = namedCorner("ff_n40C_1v76");
  auto row = [](const std::string& item) { return "| `" + item + "` | `direct-worst-delay-error` | 7 % | | | |\n"; };
  EXPECT_EQ(DirectSummary::chainLeftOut(c, ff, list(row("liberty ff_n40C_1v76 nand2_1 B Y"))), nullptr);   // B is tied
  EXPECT_EQ(DirectSummary::chainLeftOut(c, ff, list(row("liberty ff_100C_1v95 nand2_1 A Y"))), nullptr);
  for (const char* item : {"liberty ff_n40C_1v76 nand2_1 A Y", "liberty ff_n40C_1v76 lpflow_clkinvkapwr_2",
                           "liberty ff_n40C_1v76", "liberty ff_n40C_1v76 lpflow_isobufsrc_4 A X"}) {
    const LeftOutList l = list(row(item));   // the row lives in the list
    const LeftOutItem* it = DirectSummary::chainLeftOut(c, ff, l);
    ASSERT_NE(it, nullptr) << item;
    EXPECT_EQ(it->text(), item);
  }
}

// A list that cannot be read, or a garbled row, stops `direct` and
// `grid-direct` with its numbered error before any corner, Liberty or
// ngspice run: a list that cannot be read never means "nothing is left out".
TEST(DirectGate, MissingOrGarbledListIsTheCommandsError) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/direct-gate";
  makeDirs(dir);
  const std::string garbled = dir + "/garbled.md";
  writeFileAtomic(garbled, std::string(kHead) + "| `liberty ff_n40C_1v76 nand2_1 B` | `direct-worst-delay-error` | 7 % | | | |\n");
  const std::string noGate = dir + "/no-gate.md";
  writeFileAtomic(noGate, std::string(kHead) + "| `liberty ff_n40C_1v76 nand2_1` | direct-worst-delay-error | 7 % | | | |\n");
  for (const char* command : {"direct", "grid-direct"})
    for (const auto& [path, code] : std::vector<std::pair<std::string, std::string>>{
             {dir + "/no-such-list.md", "JS-3600"}, {garbled, "JS-3603"}, {noGate, "JS-3616"}}) {
      std::vector<std::string> args =
          std::string(command) == "direct"
              ? std::vector<std::string>{"direct", "--corner", "/nonexistent.corner", "--lib", "/nonexistent.lib",
                                         "--left-out", path}
              : std::vector<std::string>{"grid-direct", "--grid", "/nonexistent.grid", "--libs", "/nonexistent",
                                         "--cells", "nand2_1", "--left-out", path};
      std::string err;
      EXPECT_EQ(dispatch(args, err), 1) << command << " " << path;
      EXPECT_NE(err.find(code), std::string::npos) << command << " " << path << ": " << err;
    }
}

// ---- every point judged against max(5 %, 2 ps) (issue 47) -------------------

namespace {

// One compared point as compareCell leaves it: both sides' values, its
// status, and the verdict of the bound on each.
DirectComparison judgedPoint(const std::string& pin, bool rises, double staDelay, double directDelay,
                             double staTransition, double directTransition, const std::string& status = "ok") {
  DirectComparison c;
  c.point = {directArc(pin, "Y", rises), 1e-9, 1e-15, ""};
  c.status = status;
  c.staFound = true;
  c.staDelay = staDelay;
  c.staTransition = staTransition;
  c.direct.status = "ok";
  c.direct.delay = directDelay;
  c.direct.transition = directTransition;
  const ErrorBound b;
  c.delayError = (staDelay - directDelay) / directDelay;
  c.transitionError = (staTransition - directTransition) / directTransition;
  c.delayWithin = b.within(staDelay, directDelay);
  c.transitionWithin = b.within(staTransition, directTransition);
  return c;
}

constexpr double ps = 1e-12;

}  // namespace

TEST(DirectJudge, TheBoundIsFivePercentOrTwoPicosecondsWhicheverIsLarger) {
  const ErrorBound b;
  EXPECT_DOUBLE_EQ(b.crossover(), 40 * ps);
  EXPECT_DOUBLE_EQ(b.at(100 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(b.at(10 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(b.at(-37.56 * ps), 2 * ps);   // a negative delay: its size decides
  EXPECT_DOUBLE_EQ(b.at(-200 * ps), 10 * ps);
  EXPECT_TRUE(b.relativeGoverns(40 * ps));
  EXPECT_FALSE(b.relativeGoverns(39.9 * ps));
}

// The cases just past and just inside, on delay and on transition,
// above 40 ps (5 %) and below (2 ps), each sign; negative and near-zero
// delays are judged as any other.
TEST(DirectJudge, JustPastFailsJustInsidePassesOnEachTermQuantityAndSign) {
  struct Case {
    double direct, error;   // s
    bool within;
    const char* what;
  };
  const Case cases[] = {
      {100 * ps, 5.1 * ps, false, "5.1 % above 40 ps"},   {100 * ps, 4.9 * ps, true, "4.9 % above 40 ps"},
      {20 * ps, 2.1 * ps, false, "2.1 ps below 40 ps"},   {20 * ps, 1.9 * ps, true, "1.9 ps below 40 ps"},
      {41 * ps, 2.1 * ps, false, "5.12 % at 41 ps"},      {39 * ps, 2.1 * ps, false, "2.1 ps at 39 ps"},
      {-37.56 * ps, 2.1 * ps, false, "negative delay"},   {-37.56 * ps, 1.9 * ps, true, "negative delay inside"},
      {0.3 * ps, 2.1 * ps, false, "near-zero delay"},     {0.3 * ps, 1.9 * ps, true, "near-zero delay inside"},
      {18.96 * ps, -3.41 * ps, false, "the issue's nand2_1 point (15.55 vs 18.96 ps)"}};
  for (const Case& k : cases)
    for (double sign : {1.0, -1.0})
      for (bool onDelay : {true, false}) {
        if (!onDelay && k.direct <= 0) continue;   // a transition is positive
        SCOPED_TRACE(std::string(k.what) + (onDelay ? ", delay" : ", transition") + (sign > 0 ? ", +" : ", -"));
        const double sta = k.direct + sign * k.error;
        DirectComparison c = onDelay ? judgedPoint("A", true, sta, k.direct, 100 * ps, 100 * ps)
                                     : judgedPoint("A", true, 100 * ps, 100 * ps, sta, k.direct);
        EXPECT_EQ(c.withinBound(), k.within);
        std::vector<ArcSummary> arcs = CellAgreement::summarise({c}, ErrorBound{});
        ASSERT_EQ(arcs.size(), 1u);
        EXPECT_EQ(arcs[0].pass, k.within);
        EXPECT_EQ(arcs[0].judged, 1u);
        EXPECT_EQ(arcs[0].pastBound, k.within ? 0u : 1u);
        // The gate over it: its term's figure misses exactly when the point does.
        DirectGates g = DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", arcs)}, {});
        EXPECT_EQ(g.met(), k.within) << g.markdown();
        const bool relative = std::fabs(k.direct) >= 40 * ps;
        const std::string id = std::string("direct-worst-") + (onDelay ? "delay" : "transition") +
                               (relative ? "-error" : "-abs-error");
        const ReportFigure& f = figure(g, id);
        EXPECT_NEAR(f.value, relative ? 100 * std::fabs(k.error / k.direct) : std::fabs(k.error) / ps, 1e-6);
        EXPECT_EQ(f.met(), k.within);
        EXPECT_EQ(f.unit, relative ? "%" : "ps");
      }
}

// One point of one arc past its bound while every other point and arc is
// inside: only that arc fails, and the gate names it alone.  For each term:
// 5 % above 40 ps and 2 ps below, delay and transition.
TEST(DirectJudge, OnePointOfOneArcPastItsBoundAmongPassingOnes) {
  struct Bad {
    double sta, direct;
    bool onDelay;
    const char* id;
  };
  for (const Bad& bad : {Bad{105.1 * ps, 100 * ps, true, "direct-worst-delay-error"},
                         Bad{22.1 * ps, 20 * ps, true, "direct-worst-delay-abs-error"},
                         Bad{94.9 * ps, 100 * ps, false, "direct-worst-transition-error"},
                         Bad{17.9 * ps, 20 * ps, false, "direct-worst-transition-abs-error"}}) {
    SCOPED_TRACE(bad.id);
    std::vector<DirectComparison> pts;
    for (const char* pin : {"A", "B"})
      for (bool rises : {true, false}) {
        // inside on every term: 4.9 % at 100 ps, 1.9 ps at 20 ps and at -10 ps
        pts.push_back(judgedPoint(pin, rises, 104.9 * ps, 100 * ps, 95.1 * ps, 100 * ps));
        pts.push_back(judgedPoint(pin, rises, 21.9 * ps, 20 * ps, 18.1 * ps, 20 * ps));
        pts.push_back(judgedPoint(pin, rises, -8.1 * ps, -10 * ps, 30 * ps, 30 * ps));
      }
    // the one past its bound: B v -> Y's middle point
    pts[10] = bad.onDelay ? judgedPoint("B", false, bad.sta, bad.direct, 50 * ps, 50 * ps)
                          : judgedPoint("B", false, 50 * ps, 50 * ps, bad.sta, bad.direct);
    std::vector<ArcSummary> arcs = CellAgreement::summarise(pts, ErrorBound{});
    ASSERT_EQ(arcs.size(), 4u);
    for (const auto& a : arcs) {
      EXPECT_EQ(a.judged, 3u) << a.arc;
      EXPECT_EQ(a.pass, a.arc != "B v -> Y") << a.arc;
      EXPECT_EQ(a.pastBound, a.arc == "B v -> Y" ? 1u : 0u) << a.arc;
    }
    DirectGates g = DirectSummary::gates({cell("ss_100C_1v60", "sky130_fd_sc_hd__nand2_1", arcs)}, {});
    ASSERT_EQ(g.misses.size(), 1u) << g.markdown();
    EXPECT_NE(g.misses[0].find("nand2_1 `B v -> Y`"), std::string::npos) << g.misses[0];
    for (const auto& f : g.figures) EXPECT_EQ(f.met(), f.id != bad.id) << f.id;
  }
}

// The worst of a term is the largest |error| of its points, in either order
// of the points: a larger and a smaller error, each sign (min for max fails).
TEST(DirectJudge, WorstOfUnequalPointsInBothOrders) {
  const DirectComparison smallRel = judgedPoint("A", true, 101 * ps, 100 * ps, 198 * ps, 200 * ps);
  const DirectComparison largeRel = judgedPoint("A", true, 96.5 * ps, 100 * ps, 203 * ps, 200 * ps);
  const DirectComparison smallAbs = judgedPoint("A", true, 10.5 * ps, 10 * ps, 30.2 * ps, 30 * ps);
  const DirectComparison largeAbs = judgedPoint("A", true, 8.6 * ps, 10 * ps, 31.3 * ps, 30 * ps);
  for (bool swap : {false, true}) {
    std::vector<DirectComparison> pts = swap ? std::vector<DirectComparison>{largeAbs, largeRel, smallAbs, smallRel}
                                             : std::vector<DirectComparison>{smallRel, smallAbs, largeRel, largeAbs};
    std::vector<ArcSummary> arcs = CellAgreement::summarise(pts, ErrorBound{});
    ASSERT_EQ(arcs.size(), 1u);
    const ArcSummary& a = arcs[0];
    EXPECT_NEAR(a.worstDelayError, -0.035, 1e-12) << swap;
    EXPECT_NEAR(a.worstDelayAbsError, -1.4 * ps, 1e-18) << swap;
    EXPECT_NEAR(a.worstTransitionError, 0.015, 1e-12) << swap;
    EXPECT_NEAR(a.worstTransitionAbsError, 1.3 * ps, 1e-18) << swap;
    EXPECT_EQ(a.delayRelative, 2u);
    EXPECT_EQ(a.delayAbsolute, 2u);
    EXPECT_TRUE(a.pass);
  }
}

// An arc with no judged point fails (every point failed, or off the axes);
// a corner with no judged point is a gate miss of its own, even when
// another corner's points pass.
TEST(DirectJudge, AnArcOrCornerWithNoJudgedPointFails) {
  DirectComparison failed = judgedPoint("A", true, 0, 0, 0, 0, "direct_failed");
  DirectComparison offAxes = judgedPoint("A", false, 50 * ps, 50 * ps, 50 * ps, 50 * ps, "outside_axes");
  std::vector<ArcSummary> arcs = CellAgreement::summarise({failed, offAxes}, ErrorBound{});
  ASSERT_EQ(arcs.size(), 2u);
  for (const auto& a : arcs) {
    EXPECT_EQ(a.judged, 0u) << a.arc;
    EXPECT_FALSE(a.pass) << a.arc;
  }
  std::vector<ArcSummary> good = CellAgreement::summarise({judgedPoint("A", true, 50 * ps, 50 * ps, 50 * ps, 50 * ps)},
                                                          ErrorBound{});
  ASSERT_TRUE(good[0].pass);
  for (bool swap : {false, true}) {
    CellAgreement ok = cell("tt_025C_1v80", "sky130_fd_sc_hd__nand2_1", good);
    CellAgreement none = cell("ss_n40C_1v28", "sky130_fd_sc_hd__nand2_1", arcs);
    DirectGates g = DirectSummary::gates(swap ? std::vector<CellAgreement>{none, ok} : std::vector<CellAgreement>{ok, none}, {});
    EXPECT_FALSE(g.met());
    bool named = false;
    for (const auto& m : g.misses) named = named || m.find("ss_n40C_1v28: no judged point") != std::string::npos;
    EXPECT_TRUE(named) << g.markdown();
    for (const auto& m : g.misses) EXPECT_EQ(m.find("tt_025C_1v80"), std::string::npos) << m;
  }
  // An edge-mismatched point is judged on its value, and fails its arc by its status.
  DirectComparison mismatched = judgedPoint("B", true, 50 * ps, 50 * ps, 50 * ps, 50 * ps, "edge_mismatch");
  std::vector<ArcSummary> m = CellAgreement::summarise({mismatched}, ErrorBound{});
  EXPECT_EQ(m[0].judged, 1u);
  EXPECT_EQ(m[0].mismatched, 1u);
  EXPECT_FALSE(m[0].pass);
}

// A term no point fell on is a plain line, not a figure and not a pass of 0.
TEST(DirectJudge, ATermWithoutPointsIsAPlainLine) {
  std::vector<ArcSummary> arcs = CellAgreement::summarise({judgedPoint("A", true, 101 * ps, 100 * ps, 99 * ps, 100 * ps)},
                                                          ErrorBound{});
  DirectGates g = DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", arcs)}, {}, "direct", false);
  EXPECT_TRUE(g.met());
  ASSERT_EQ(g.figures.size(), 3u);
  EXPECT_EQ(g.figures[0].id, "direct-worst-delay-error");
  EXPECT_EQ(g.figures[1].id, "direct-worst-transition-error");
  EXPECT_EQ(g.figures[2].id, "direct-failed-edges");
  EXPECT_NE(g.markdown().find("- `direct-worst-delay-abs-error`: no judged delay below 40 ps"), std::string::npos)
      << g.markdown();
  EXPECT_EQ(ReportFigure::parse(g.markdown()).size(), 3u);
}

// `direct` at a corner where nothing can be judged (the library holds none of
// the cells asked for; no chain): the corner is named and the command fails
// (exit 3), never passes on an empty check.
TEST(DirectGate, ACornerWithNoJudgedPointFailsTheCommand) {
  ASSERT_TRUE(fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice"))
      << "needs the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/direct-gate-no-point";
  makeDirs(dir);
  const std::string report = dir + "/report.md";
  std::string err;
  int rc = dispatch({"direct", "--corner", test::sourceDir() + "/corners/lab-nominal.corner", "--lib",
                     test::sourceDir() + "/samples/sky130_fd_sc_hd__lpflow_inputisolatch_1.lib", "--cells", "nand2_1",
                     "--chain-points", "0", "--cache", dir + "/cache", "--report", report},
                    err);
  EXPECT_EQ(rc, 3) << err;
  EXPECT_NE(err.find("JS-3644 lab-nominal: no judged point at this corner"), std::string::npos) << err;
  std::string md;
  ASSERT_TRUE(readFile(report, md));
  EXPECT_NE(md.find("- lab-nominal: no judged point at this corner"), std::string::npos) << md;
  EXPECT_EQ(md.find("**all arcs and chains pass**"), std::string::npos) << md;
}

// Issue 50: the grid-corner check of a point past its bound keeps, per
// quantity, the corner error of largest magnitude (its sign kept) whichever
// corner comes first, and is within only when every corner is; the arc keeps
// the larger of a point's delay and transition corner error, and the largest
// over its points, whichever comes first.
TEST(DirectJudge, GridCornerWorstsInBothOrders) {
  const ErrorBound b;
  struct Corner4 {
    double staDelay, directDelay, staTransition, directTransition;
  };
  // 1 % and 18 % on the delay, -18 % and 1 % on the transition; 100 ps and 200 ps direct (5 % governs).
  const Corner4 small{101 * ps, 100 * ps, 202 * ps, 200 * ps}, large{118 * ps, 100 * ps, 164 * ps, 200 * ps};
  for (bool largeFirst : {false, true}) {
    DirectComparison c = judgedPoint("A", true, 110 * ps, 100 * ps, 200 * ps, 200 * ps);
    c.gridChecked = true;
    for (const Corner4& k : largeFirst ? std::vector<Corner4>{large, small} : std::vector<Corner4>{small, large})
      c.addGridCorner(k.staDelay, k.directDelay, k.staTransition, k.directTransition, b);
    EXPECT_NEAR(c.gridDelayError, 0.18, 1e-12) << largeFirst;
    EXPECT_NEAR(c.gridTransitionError, -0.18, 1e-12) << largeFirst;
    EXPECT_FALSE(c.gridWithin) << largeFirst;
  }
  // 1 % and 4 %: within 5 % at every corner, the worst 4 %.
  const Corner4 inside{104 * ps, 100 * ps, 199 * ps, 200 * ps};
  for (bool insideFirst : {false, true}) {
    DirectComparison c = judgedPoint("A", true, 110 * ps, 100 * ps, 200 * ps, 200 * ps);
    c.gridChecked = true;
    for (const Corner4& k : insideFirst ? std::vector<Corner4>{inside, small} : std::vector<Corner4>{small, inside})
      c.addGridCorner(k.staDelay, k.directDelay, k.staTransition, k.directTransition, b);
    EXPECT_NEAR(c.gridDelayError, 0.04, 1e-12) << insideFirst;
    EXPECT_NEAR(c.gridTransitionError, 0.01, 1e-12) << insideFirst;
    EXPECT_TRUE(c.gridWithin) << insideFirst;
  }

  // The arc: one point with 1 % delay and -18 % transition at its corners, one with 3 % and 2 %.
  auto checked = [&](double delayError, double transitionError, bool within) {
    DirectComparison c = judgedPoint("A", true, 110 * ps, 100 * ps, 200 * ps, 200 * ps);
    c.gridChecked = true;
    c.gridDelayError = delayError;
    c.gridTransitionError = transitionError;
    c.gridWithin = within;
    return c;
  };
  for (bool swapTerms : {false, true})
    for (bool largeFirst : {false, true}) {
      const DirectComparison bad = swapTerms ? checked(-0.18, 0.01, false) : checked(0.01, -0.18, false);
      const DirectComparison fine = checked(0.03, 0.02, true);
      std::vector<ArcSummary> arcs =
          CellAgreement::summarise(largeFirst ? std::vector<DirectComparison>{bad, fine} : std::vector<DirectComparison>{fine, bad}, b);
      ASSERT_EQ(arcs.size(), 1u);
      EXPECT_NEAR(arcs[0].worstGridError, -0.18, 1e-12) << swapTerms << largeFirst;
      EXPECT_EQ(arcs[0].outOfTolerance, 2u);
      EXPECT_EQ(arcs[0].interpolationOnly, 1u);
      EXPECT_FALSE(arcs[0].pass);   // both points are 10 % off: past the bound
      CellAgreement cellRow = cell("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", arcs);
      const std::string md = DirectAgreement::markdownCells({cellRow});
      EXPECT_NE(md.find("| 2 (1) | -18.00 % | FAIL |"), std::string::npos) << md;
    }
}

// The chain's worst error: the compared edge of largest magnitude, its sign kept, in either order.
TEST(DirectGate, ChainWorstErrorInBothOrders) {
  for (bool largeFirst : {false, true}) {
    ChainAgreement c = largeFirst ? chain("tt_025C_1v80", {{"ok", -0.18}, {"ok", 0.01}})
                                  : chain("tt_025C_1v80", {{"ok", 0.01}, {"ok", -0.18}});
    EXPECT_DOUBLE_EQ(c.worstError(), -0.18) << largeFirst;
    EXPECT_FALSE(c.pass());
    ChainAgreement within = largeFirst ? chain("tt_025C_1v80", {{"ok", -0.04}, {"ok", 0.01}})
                                       : chain("tt_025C_1v80", {{"ok", 0.01}, {"ok", -0.04}});
    EXPECT_DOUBLE_EQ(within.worstError(), -0.04) << largeFirst;
    EXPECT_TRUE(within.pass());
  }
  // An edge that was not compared is no value.
  EXPECT_DOUBLE_EQ(chain("tt_025C_1v80", {{"ok", 0.01}, {"direct_failed", 0.5}}).worstError(), 0.01);
}
