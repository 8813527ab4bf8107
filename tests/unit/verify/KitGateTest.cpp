// The kit agreement's accuracy gates (issue 44) on hand-made error points, no
// ngspice: median |delay error| per kit corner (25 % plain, 10 % extracted),
// per cell (the family) and over all, each over what is written; a corner
// or cell that reports/unmet.md leaves out is kept apart and its own median
// reported on a Left out line.  And kit-cells end to end on a written CSV.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "TestSupport.h"
#include "app/Command.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/KitAgreement.h"

using namespace js;

namespace {

// n delay points (alternating cell_rise, cell_fall) with |error| `e`, and one
// transition point far off (never part of a delay median).
std::vector<KitErrorPoint> points(const std::string& corner, const std::string& cell, double e, int n = 3) {
  std::vector<KitErrorPoint> out;
  for (int i = 0; i < n; ++i) {
    KitErrorPoint p;
    p.corner = corner;
    p.cell = cell;
    p.table = i % 2 ? "cell_fall" : "cell_rise";
    p.error = i % 2 ? -e : e;
    out.push_back(p);
  }
  KitErrorPoint t;
  t.corner = corner;
  t.cell = cell;
  t.table = "rise_transition";
  t.error = 0.9;
  out.push_back(t);
  return out;
}

std::vector<KitErrorPoint> join(std::vector<std::vector<KitErrorPoint>> parts) {
  std::vector<KitErrorPoint> all;
  for (const auto& p : parts) all.insert(all.end(), p.begin(), p.end());
  return all;
}

Corner corner(const std::string& name, const std::string& netlist = "kit") { return test::namedCorner(name, netlist); }

const std::string kHead = test::leftOutTable("");

LeftOutList list(const std::string& rows) { return LeftOutList::parse(test::leftOutTable(rows), "unmet.md"); }

std::string row(const std::string& item, const std::string& gate) {
  return "| `" + item + "` | `" + gate + "` | 25.01 % | <= 25 % | x | y |\n";
}

const std::string kNand = "sky130_fd_sc_hd__nand2_1", kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16";

int dispatch(std::vector<std::string> args, std::string& err) { return test::dispatchCaptured(std::move(args), err); }

}  // namespace

TEST(KitGate, MedianOfDelayPointsOnlyInAnyOrder) {
  std::vector<KitErrorPoint> p = join({points("a", kNand, 0.10, 1), points("a", kNand, 0.30, 1), points("a", kNand, 0.20, 1)});
  EXPECT_NEAR(KitAgreement::medianAbsDelay(p), 0.20, 1e-12);
  std::reverse(p.begin(), p.end());
  EXPECT_NEAR(KitAgreement::medianAbsDelay(p), 0.20, 1e-12);
  EXPECT_TRUE(std::isnan(KitAgreement::medianAbsDelay({})));
}

// Per kit corner: one corner just past 25 % (10 % extracted) while the rest
// pass fails, naming it; just inside passes; the worst and the corner that
// gives it do not depend on the corners' order.
TEST(KitGate, PerCornerMedianJustPastFailsNamingItJustInsidePasses) {
  for (double limit : {0.25, 0.10}) {
    for (double past : {limit + 0.0001, limit - 0.0001}) {
      for (bool swap : {false, true}) {
        auto a = points("ff_n40C_1v76", kNand, 0.6 * limit), b = points("ss_n40C_1v28", kNand, past),
             c = points("tt_025C_1v80", kNand, 0.9 * limit);
        std::vector<KitErrorPoint> all = swap ? join({b, c, a}) : join({a, b, c});
        KitGate g = KitAgreement::worstGroupGate("kit-worst-corner-median-delay-error", all, limit, false);
        SCOPED_TRACE(formatDouble(past) + (swap ? " swapped" : ""));
        EXPECT_NEAR(g.figure.value, 100 * past, 1e-9);
        EXPECT_TRUE(g.figure.gate);
        EXPECT_EQ(g.met(), past <= limit);
        EXPECT_EQ(g.figure.met(), past <= limit);
        EXPECT_NE(g.from.find("ss_n40C_1v28"), std::string::npos) << g.from;
        if (past > limit) {
          ASSERT_EQ(g.misses.size(), 1u);
          EXPECT_NE(g.misses[0].find("ss_n40C_1v28"), std::string::npos) << g.misses[0];
        }
      }
    }
  }
}

// The same corner left out: the gate passes over the rest, and its Left out
// line carries its measured median against the bound.
TEST(KitGate, LeftOutCornerPassesAndItsLineCarriesItsMedian) {
  auto all = join({points("ff_n40C_1v76", kNand, 0.07), points("ss_n40C_1v28", kNand, 0.108),
                   points("tt_025C_1v80", kNand, 0.09)});
  std::map<std::string, Corner> corners = {{"ff_n40C_1v76", corner("ff_n40C_1v76", "extracted")},
                                           {"ss_n40C_1v28", corner("ss_n40C_1v28", "extracted")},
                                           {"tt_025C_1v80", corner("tt_025C_1v80", "extracted")}};
  const std::string id = "kit-extracted-worst-corner-median-delay-error";
  // The kit netlist's corner of the same name is another item: nothing left out.
  KitWritten plain = KitAgreement::splitLeftOut(all, corners, list(row("liberty ss_n40C_1v28", id)));
  EXPECT_EQ(plain.written.size(), all.size());
  EXPECT_FALSE(KitAgreement::worstGroupGate(id, plain.written, 0.10, false).met());

  KitWritten split = KitAgreement::splitLeftOut(all, corners, list(row("liberty ss_n40C_1v28@extracted", id)));
  EXPECT_EQ(split.written.size(), 8u);
  ASSERT_EQ(split.leftOut.size(), 1u);
  EXPECT_EQ(split.leftOut[0].points.size(), 4u);
  std::vector<KitGate> gates = {KitAgreement::overallGate("kit-extracted-median-delay-error", split.written, 0.10),
                                KitAgreement::worstGroupGate(id, split.written, 0.10, false)};
  EXPECT_TRUE(gates[0].met());
  EXPECT_TRUE(gates[1].met());
  EXPECT_NEAR(gates[1].figure.value, 9.0, 1e-9);
  auto lines = ReportFigure::parseLeftOut(KitAgreement::leftOutLines(split.leftOut, gates));
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_EQ(lines[0].item, "liberty ss_n40C_1v28@extracted");
  EXPECT_EQ(lines[0].figure.id, id);
  EXPECT_NEAR(lines[0].figure.value, 10.8, 1e-9);
  EXPECT_FALSE(lines[0].figure.met());   // still missing: its row stays on the list
  EXPECT_TRUE(ReportFigure::parse(KitAgreement::leftOutLines(split.leftOut, gates)).empty());
}

// Per cell (the family): one cell just past 25 % fails naming it; left out at
// every corner it was compared at, the rest pass; an item left out for
// another report's gate is named on a plain line, not a Left out line.
TEST(KitGate, PerCellGateAndLeftOutCells) {
  auto all = join({points("lab-nominal", kNand, 0.19), points("lab-nominal", kInv, 0.2501),
                   points("ss_n40C_1v28", kInv, 0.2501), points("ss_n40C_1v28", kNand, 0.22)});
  std::map<std::string, Corner> corners = {{"lab-nominal", corner("lab-nominal")},
                                           {"ss_n40C_1v28", corner("ss_n40C_1v28")}};
  const std::string id = "kit-worst-cell-median-delay-error";
  KitGate g = KitAgreement::worstGroupGate(id, all, 0.25, true);
  EXPECT_FALSE(g.met());
  ASSERT_EQ(g.misses.size(), 1u);
  EXPECT_NE(g.misses[0].find("lpflow_clkinvkapwr_16"), std::string::npos) << g.misses[0];
  EXPECT_NEAR(g.figure.value, 25.01, 1e-9);

  LeftOutList l = list(row("liberty lab-nominal lpflow_clkinvkapwr_16", id) +
                       row("liberty ss_n40C_1v28 lpflow_clkinvkapwr_16", id) +
                       row("liberty ss_n40C_1v28 nand2_1", "ring-error-ss-n40c-1v28"));
  KitWritten split = KitAgreement::splitLeftOut(all, corners, l);
  std::vector<KitGate> gates = {KitAgreement::overallGate("kit-cells-median-delay-error", split.written, 0.25),
                                KitAgreement::worstGroupGate(id, split.written, 0.25, true)};
  EXPECT_TRUE(gates[0].met());
  EXPECT_TRUE(gates[1].met());
  EXPECT_NEAR(gates[1].figure.value, 19.0, 1e-9);   // nand2_1 at lab-nominal only: ss is left out for the ring
  ASSERT_EQ(split.leftOut.size(), 3u);
  std::string text = KitAgreement::leftOutLines(split.leftOut, gates);
  auto lines = ReportFigure::parseLeftOut(text);
  ASSERT_EQ(lines.size(), 2u) << text;
  for (const auto& lo : lines) {
    EXPECT_EQ(lo.figure.id, id);
    EXPECT_NEAR(lo.figure.value, 25.01, 1e-9);
  }
  EXPECT_NE(text.find("- `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`"), std::string::npos) << text;
  EXPECT_NE(text.find("median |delay error| here 22.0 %"), std::string::npos) << text;
}

// Nothing written, or a point of a corner without its file: never a pass.
TEST(KitGate, NothingWrittenOrNoCornerIsNoPass) {
  KitGate overall = KitAgreement::overallGate("kit-median-delay-error", {}, 0.25);
  EXPECT_FALSE(overall.met());
  EXPECT_FALSE(KitAgreement::worstGroupGate("kit-worst-corner-median-delay-error", {}, 0.25, false).met());
  EXPECT_TRUE(ReportFigure::parse(overall.markdown()).empty());   // "nan": UnmetList names the line
  try {
    KitAgreement::splitLeftOut(points("lab-nominal", kNand, 0.1), {}, list(""));
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3645);
  }
}

// kit-cells end to end: a CSV with one cell past 25 % fails (exit 3) naming
// it; the same cell on the list passes and its Left out line carries its
// median; a missing or garbled list is the command's error.
TEST(KitGate, KitCellsCommandGatesOverWhatIsWritten) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/kit-gate";
  makeDirs(dir);
  const std::string csv = dir + "/kit-errors.csv", report = dir + "/report.md";
  std::string text = "corner,kit_corner,cell,pin,related_pin,timing_type,table,input_net_transition,"
                     "total_output_net_capacitance,ours,kit,error\n";
  auto add = [&](const std::string& c, const std::string& cell, const std::string& table, double e) {
    text += c + ",tt_025C_1v80," + cell + ",Y,A,combinational," + table + ",1e-11,1e-15,1e-10,1e-10," +
            formatDouble(e) + "\n";
  };
  for (double e : {0.2501, -0.2501, 0.30}) add("lab-nominal", kInv, "cell_rise", e);
  for (double e : {0.10, -0.12, 0.11}) add("lab-nominal", kNand, "cell_fall", e);
  for (double e : {0.2, -0.2}) add("ss_n40C_1v28", kNand, "cell_rise", e);
  add("ss_n40C_1v28", kNand, "rise_transition", 0.9);
  writeFileAtomic(csv, text);
  const std::string emptyList = dir + "/empty.md", leftOutList = dir + "/left-out.md";
  writeFileAtomic(emptyList, "# nothing left out\n");
  writeFileAtomic(leftOutList, std::string(kHead) + row("liberty lab-nominal lpflow_clkinvkapwr_16",
                                                        "kit-worst-cell-median-delay-error"));
  const std::string corners = test::sourceDir() + "/corners";
  auto run = [&](const std::string& listPath, std::string& err) {
    return dispatch({"kit-cells", "--errors", csv, "--report", report, "--corner-dir", corners, "--left-out", listPath,
                     "--cells", "nand2_1 lpflow_clkinvkapwr_16"},
                    err);
  };
  std::string err, md;
  EXPECT_EQ(run(emptyList, err), 3);
  EXPECT_NE(err.find("lpflow_clkinvkapwr_16"), std::string::npos) << err;
  ASSERT_TRUE(readFile(report, md));
  auto figures = ReportFigure::parse(md);
  ASSERT_EQ(figures.size(), 2u) << md;
  EXPECT_EQ(figures[1].id, "kit-worst-cell-median-delay-error");
  EXPECT_TRUE(figures[1].gate);
  EXPECT_NEAR(figures[1].value, 25.01, 1e-9);
  EXPECT_FALSE(figures[1].met());

  EXPECT_EQ(run(leftOutList, err), 0) << err;
  ASSERT_TRUE(readFile(report, md));
  figures = ReportFigure::parse(md);
  ASSERT_EQ(figures.size(), 2u) << md;
  for (const auto& f : figures) EXPECT_TRUE(f.met() && f.gate) << f.line();
  EXPECT_NEAR(figures[1].value, 12.0, 1e-9);   // nand2_1: 0.10 0.11 0.12 0.2 0.2
  EXPECT_NEAR(figures[0].value, 12.0, 1e-9);
  auto lines = ReportFigure::parseLeftOut(md);
  ASSERT_EQ(lines.size(), 1u) << md;
  EXPECT_EQ(lines[0].item, "liberty lab-nominal lpflow_clkinvkapwr_16");
  EXPECT_NEAR(lines[0].figure.value, 25.01, 1e-9);
  EXPECT_NE(md.find("| lpflow_clkinvkapwr_16 | 1 | 3 | 25.0 % | +25.0 % | left out at lab-nominal |"), std::string::npos)
      << md;

  EXPECT_EQ(run(dir + "/no-such-list.md", err), 1);
  EXPECT_NE(err.find("JS-3600"), std::string::npos) << err;
  const std::string garbled = dir + "/garbled.md";
  writeFileAtomic(garbled, std::string(kHead) + "| `liberty lab-nominal lpflow_clkinvkapwr_16` | `g` |\n");
  EXPECT_EQ(run(garbled, err), 1);
  EXPECT_NE(err.find("JS-3601"), std::string::npos) << err;
}
