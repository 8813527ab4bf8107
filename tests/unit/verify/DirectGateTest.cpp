// The direct agreement's accuracy gates (issue 44) on hand-made arc rows, no
// ngspice: the worst |delay| and |transition| error over the arcs checked
// (bound 5 %) and over the chain's compared edges (10 %); an arc or cell that
// reports/unmet.md leaves out is never sampled; a list that cannot be read
// or parsed stops the command before anything runs.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "TestSupport.h"
#include "app/Command.h"
#include "corner/LeftOut.h"
#include "util/FileUtil.h"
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
  a.points = a.judged = 10;
  a.worstDelayError = delay;
  a.worstTransitionError = transition;
  a.pass = std::fabs(delay) <= 0.05 && std::fabs(transition) <= 0.05;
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
  // No chain was run: its gate is a plain line, not a 0 % that passes.
  auto parsed = ReportFigure::parse(g.markdown());
  ASSERT_EQ(parsed.size(), 2u);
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
    ASSERT_EQ(g.worstRows.size(), 2u);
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
    ChainAgreement y = chain("tt_025C_1v80", {{"ok", -0.0787}, {"outside_axes", 0.50}});
    DirectGates g =
        DirectSummary::gates(cells, swap ? std::vector<ChainAgreement>{y, x} : std::vector<ChainAgreement>{x, y});
    EXPECT_NEAR(figure(g, "direct-worst-chain-error").value, 7.87, 1e-9);
    EXPECT_NE(g.worstRows[2].find("tt_025C_1v80"), std::string::npos) << g.worstRows[2];
    EXPECT_EQ(g.chainEdges, 3u);
    EXPECT_TRUE(g.met());
  }
  // Nothing judged: the gates miss, and their lines do not read as met.
  DirectGates none = DirectSummary::gates({}, {});
  EXPECT_FALSE(none.met());
  EXPECT_TRUE(ReportFigure::parse(none.markdown()).empty()) << none.markdown();
  ArcSummary failedOnly = arc("A ^ -> Y", "A", "Y", 0, 0);
  failedOnly.judged = 0;
  failedOnly.failed = failedOnly.points;
  EXPECT_FALSE(DirectSummary::gates({cell("c", "sky130_fd_sc_hd__nand2_1", {failedOnly})}, {}).met());
  // grid-direct: its own ids, no chain gate.
  DirectGates grid = DirectSummary::gates(cells, {}, "grid-direct", false);
  ASSERT_EQ(grid.figures.size(), 2u);
  EXPECT_EQ(grid.figures[0].id, "grid-direct-worst-delay-error");
  EXPECT_EQ(grid.figures[1].id, "grid-direct-worst-transition-error");
}

// An arc on the list is not sampled at that corner (both edges, once named);
// the rest pass the gate that the arc alone would miss.
TEST(DirectGate, LeftOutArcIsNotJudgedAndTheRestPass) {
  LeftOutList l = list("| `liberty ff_n40C_1v76 nand2_1 B Y` | `direct-worst-delay-error` | 7.00 % | <= 5 % | x | y |\n");
  std::vector<DirectPoint> points;
  for (const char* pin : {"A", "B"})
    for (bool rises : {true, false})
      for (double slew : {20e-12, 80e-12}) points.push_back({directArc(pin, "Y", rises), slew, 3e-15});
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
