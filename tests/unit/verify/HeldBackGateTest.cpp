// Issue 56: the gate between a written table's index points, over planted
// records: every term of max(5 %, 2 ps) just past and just inside each side,
// one arc, cell or corner failing among passing ones (in both orders), cells
// not judged (no record, no dense grid, an interval with no held-back point),
// the list's rows for these gates and for others, and a garbled record.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "corner/IndexAxes.h"
#include "corner/LeftOut.h"
#include "verify/HeldBackGate.h"

using namespace js;

namespace {

const std::string kCell = "sky130_fd_sc_hd__nand2_1";

HeldBackArc arc(const std::string& related, int term, double worst) {
  HeldBackArc a{related, "Y", {}};
  for (int k = 0; k < HeldBackArc::kTerms; ++k) a.terms[k] = HeldBackTerm{0.0, 10, "cell_rise at slew 1e-10 s load 1e-15 F"};
  a.terms[term].worst = worst;
  return a;
}

CellAxes judgedRecord(std::vector<HeldBackArc> arcs) {
  CellAxes c;
  c.slews = {1e-11, 1e-9};
  c.loads = {1e-15, 1e-14};
  c.denseSlews = c.denseLoads = 25;
  c.heldBack = std::move(arcs);
  return c;
}

const ReportFigure* figure(const HeldBackVerdict& v, const std::string& id) {
  for (const auto& f : v.figures)
    if (f.id == id) return &f;
  return nullptr;
}

LeftOutList list(const std::string& rows) { return LeftOutList::parse(test::leftOutTable(rows), "unmet.md"); }

}  // namespace

TEST(HeldBackGate, EveryTermJustPastEachSideFailsJustInsidePasses) {
  struct Case {
    int term;
    double worst;
    bool met;
  };
  const int D = HeldBackArc::DelayRelative, DA = HeldBackArc::DelayAbsolute, T = HeldBackArc::TransitionRelative,
            TA = HeldBackArc::TransitionAbsolute;
  for (const Case& c : {Case{D, 0.0501, false}, Case{D, -0.0501, false}, Case{D, 0.0499, true}, Case{D, -0.0499, true},
                        Case{DA, 2.01e-12, false}, Case{DA, -2.01e-12, false}, Case{DA, 1.99e-12, true},
                        Case{T, 0.0501, false}, Case{T, -0.0501, false}, Case{T, 0.0499, true},
                        Case{TA, 2.01e-12, false}, Case{TA, -2.01e-12, false}, Case{TA, -1.99e-12, true}}) {
    SCOPED_TRACE(std::string(HeldBackArc::termName(c.term)) + " " + std::to_string(c.worst));
    CellAxes r = judgedRecord({arc("A", c.term, c.worst)});
    HeldBackVerdict v = HeldBackGate::judge({HeldBackEntry{test::namedCorner("hot"), kCell, &r}}, LeftOutList{});
    const ReportFigure* f = figure(v, HeldBackGate::gateIds()[size_t(c.term)]);
    ASSERT_NE(f, nullptr);
    EXPECT_TRUE(f->gate);
    EXPECT_NEAR(f->value, HeldBackArc::relativeTerm(c.term) ? 100 * std::fabs(c.worst) : 1e12 * std::fabs(c.worst), 1e-9);
    EXPECT_EQ(f->met(), c.met);
    EXPECT_EQ(v.misses.size(), c.met ? 0u : 1u);
    EXPECT_EQ(r.heldBack[0].within(ErrorBound{}), c.met);
    // The line a report carries reads back as the same gate.
    auto parsed = ReportFigure::parse(v.markdown());
    ASSERT_EQ(parsed.size(), 5u);
    const ReportFigure* unjudged = figure(v, "heldback-unjudged-cells");
    ASSERT_NE(unjudged, nullptr);
    EXPECT_TRUE(unjudged->met());
  }
}

// One arc of one cell at one corner past the bound while every other passes:
// it alone is named, and the gate's worst is its value, in both orders.
TEST(HeldBackGate, OneArcCellOrCornerPastTheBoundIsNamedInBothOrders) {
  CellAxes good = judgedRecord({arc("A", HeldBackArc::DelayRelative, 0.031), arc("B", HeldBackArc::DelayRelative, -0.02)});
  CellAxes bad = judgedRecord({arc("A", HeldBackArc::DelayRelative, 0.012), arc("B", HeldBackArc::DelayRelative, -0.0526)});
  for (bool swap : {false, true}) {
    std::vector<HeldBackEntry> e = {{test::namedCorner("cold"), kCell, swap ? &bad : &good},
                                    {test::namedCorner("hot"), kCell, swap ? &good : &bad},
                                    {test::namedCorner("lab"), kCell, &good}};
    HeldBackVerdict v = HeldBackGate::judge(e, LeftOutList{});
    const ReportFigure* f = figure(v, "heldback-worst-delay-error");
    ASSERT_NE(f, nullptr);
    EXPECT_NEAR(f->value, 5.26, 1e-9) << swap;
    EXPECT_FALSE(f->met());
    ASSERT_EQ(v.misses.size(), 1u) << swap;
    EXPECT_NE(v.misses[0].find(std::string(swap ? "cold" : "hot") + " nand2_1 `B->Y` -5.26 %"), std::string::npos)
        << v.misses[0];
    EXPECT_NE(v.worstRows[0].find("B->Y"), std::string::npos) << v.worstRows[0];
  }
  // The least-bad cell alone: the worst is its larger arc (3.1 %), whichever arc comes first.
  for (bool swap : {false, true}) {
    CellAxes r = judgedRecord(swap ? std::vector<HeldBackArc>{good.heldBack[1], good.heldBack[0]} : good.heldBack);
    HeldBackVerdict v = HeldBackGate::judge({{test::namedCorner("lab"), kCell, &r}}, LeftOutList{});
    EXPECT_NEAR(figure(v, "heldback-worst-delay-error")->value, 3.1, 1e-9) << swap;
    EXPECT_TRUE(v.misses.empty());
  }
}

// A cell written at a corner with no record, with no dense grid, or with an
// interval that holds no held-back point is not judged: that fails the gate
// (one unjudged cell among judged ones), unless the list leaves it out.
TEST(HeldBackGate, CellNotJudgedFailsUnlessLeftOut) {
  CellAxes good = judgedRecord({arc("A", HeldBackArc::DelayRelative, 0.01)});
  CellAxes noDense = good;
  noDense.denseSlews = noDense.denseLoads = 0;
  CellAxes neighbours = good;
  neighbours.unjudgedSlewIntervals = 1;
  CellAxes noArcs = good;
  noArcs.heldBack.clear();
  for (const CellAxes* r : std::vector<const CellAxes*>{nullptr, &noDense, &neighbours, &noArcs}) {
    std::vector<HeldBackEntry> e = {{test::namedCorner("lab"), kCell, &good},
                                    {test::namedCorner("ss_n40C_1v28"), kCell, r}};
    HeldBackVerdict v = HeldBackGate::judge(e, LeftOutList{});
    const ReportFigure* f = figure(v, "heldback-unjudged-cells");
    ASSERT_NE(f, nullptr);
    EXPECT_EQ(f->value, 1);
    EXPECT_FALSE(f->met());
    ASSERT_EQ(v.misses.size(), 1u);
    EXPECT_NE(v.misses[0].find("ss_n40C_1v28 nand2_1: not judged"), std::string::npos) << v.misses[0];
    // Left out there, for this gate, by the whole corner or by the cell: it does not count, and its line says so.
    for (const char* item : {"liberty ss_n40C_1v28", "liberty ss_n40C_1v28 nand2_1"}) {
      LeftOutList l = list("| `" + std::string(item) + "` | `heldback-unjudged-cells` | not measured | <= 0 cells | x | y |\n");
      HeldBackVerdict out = HeldBackGate::judge(e, l);
      EXPECT_TRUE(figure(out, "heldback-unjudged-cells")->met()) << item;
      EXPECT_TRUE(out.misses.empty()) << item;
      EXPECT_NE(out.leftOutLines.find("- Left out `" + std::string(item) + "` (`heldback-unjudged-cells`): 1 cells"),
                std::string::npos)
          << out.leftOutLines;
    }
    // Left out there for another gate: judged like any other.
    LeftOutList other = list("| `liberty ss_n40C_1v28 nand2_1` | `ring-error-ss-n40c-1v28` | 10.3 % | <= 10 % | x | y |\n");
    EXPECT_FALSE(figure(HeldBackGate::judge(e, other), "heldback-unjudged-cells")->met());
  }
  // Nothing judged anywhere is no pass: the term gates read NaN, never met.
  HeldBackVerdict none = HeldBackGate::judge({{test::namedCorner("lab"), kCell, nullptr}},
                                             list("| `liberty lab` | `heldback-unjudged-cells` | x | y | z | w |\n"));
  const ReportFigure* f = figure(none, "heldback-worst-delay-error");
  ASSERT_NE(f, nullptr);
  EXPECT_TRUE(std::isnan(f->value));
  EXPECT_FALSE(f->met());
}

// An arc the list leaves out for this gate is reported on its own line with
// its figure (past the bound: the row stays; within it now: UnmetList makes
// the row go), and a cell left out as not judged that is judged now reads 0.
TEST(HeldBackGate, LeftOutArcsReportTheirFigureAndStaleRowsShow) {
  CellAxes r = judgedRecord({arc("A", HeldBackArc::DelayRelative, 0.01), arc("SLEEP", HeldBackArc::TransitionRelative, 0.0568)});
  std::vector<HeldBackEntry> e = {{test::namedCorner("cold"), kCell, &r}};
  LeftOutList l = list("| `liberty cold nand2_1 SLEEP Y` | `heldback-worst-transition-error` | 5.68 % | <= 5 % | x | y |\n");
  HeldBackVerdict v = HeldBackGate::judge(e, l);
  EXPECT_TRUE(v.misses.empty());
  EXPECT_TRUE(figure(v, "heldback-worst-transition-error") == nullptr ||
              figure(v, "heldback-worst-transition-error")->met());
  auto lines = ReportFigure::parseLeftOut(v.leftOutLines);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_EQ(lines[0].item, "liberty cold nand2_1 SLEEP Y");
  EXPECT_NEAR(lines[0].figure.value, 5.68, 1e-9);
  EXPECT_FALSE(lines[0].figure.met());
  // Judged now although listed as not judged: its line reads 0 cells, met.
  LeftOutList stale = list("| `liberty cold nand2_1` | `heldback-unjudged-cells` | x | <= 0 cells | y | z |\n");
  auto staleLines = ReportFigure::parseLeftOut(HeldBackGate::judge(e, stale).leftOutLines);
  ASSERT_EQ(staleLines.size(), 1u);
  EXPECT_TRUE(staleLines[0].checked);
  EXPECT_TRUE(staleLines[0].figure.met());
}

// The record in the axes file reads back as written; a garbled or cut line
// is a numbered error naming its line, never a record of nothing.
TEST(HeldBackGate, AxesRecordRoundTripsAndGarbledLinesFail) {
  IndexAxes a;
  a.cells[kCell] = judgedRecord({arc("A", HeldBackArc::DelayAbsolute, -2.13e-12)});
  a.cells[kCell].unjudgedLoadIntervals = 0;
  IndexAxes back = IndexAxes::parse(a.toText(), "x.axes");
  const CellAxes* c = back.cell(kCell);
  ASSERT_NE(c, nullptr);
  ASSERT_EQ(c->heldBack.size(), 1u);
  EXPECT_TRUE(c->judged());
  EXPECT_NEAR(c->heldBack[0].terms[HeldBackArc::DelayAbsolute].worst, -2.13e-12, 1e-16);
  EXPECT_EQ(c->heldBack[0].terms[HeldBackArc::DelayAbsolute].points, 10u);
  EXPECT_EQ(c->heldBack[0].terms[HeldBackArc::DelayAbsolute].at, "cell_rise at slew 1e-10 s load 1e-15 F");
  EXPECT_FALSE(c->heldBack[0].within(ErrorBound{}));
  const std::string text = a.toText();
  std::string badTerm = text, cut = text;
  badTerm.replace(badTerm.find("delay_absolute"), 14, "delay_absolut");
  EXPECT_EQ(test::flowErrorCode([&] { IndexAxes::parse(badTerm, "x.axes"); }), 3009);
  const size_t line = cut.find("heldback A Y delay_relative");
  cut.replace(line, cut.find('\n', line) - line, "heldback A Y delay_relative 0");   // no point count, no place
  EXPECT_EQ(test::flowErrorCode([&] { IndexAxes::parse(cut, "x.axes"); }), 3002);
}
