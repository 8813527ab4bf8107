// LibertyWriter with chosen index points (issue 11): the del_1_<n>_<m>
// template, the banner and the cell comment stating the grid and its
// held-back error, and a stale CSV named.
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyParser.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

std::string writerCase(const std::string& name) { return test::casesDir() + "/liberty/writer/" + name; }

CellEntry miniEntry(const KitLibrary& kit, const Corner& c) {
  std::string csv;
  EXPECT_TRUE(readFile(writerCase("mini_inv.csv"), csv));
  CellEntry e;
  e.model = test::miniInverter();
  e.tables = TableAssembler::assemble(MeasurementSet::fromCsv(csv, "mini_inv.csv"), e.model, c.vdds.front(),
                                      c.temps.front(), c.process, "mini_inv.csv");
  e.area = kit.area(e.model.name);
  e.kitGrid = kit.delayGrid(e.model.name, "Y", "A");
  return e;
}

}  // namespace

TEST(ChosenGridLiberty, TheCommentStatesTheChosenGridAndItsHeldBackError) {
  KitLibrary kit = KitLibrary::read(writerCase("kit__tt_025C_1v80.lib"));
  Corner c = CornerReader::read(writerCase("mini.corner"));
  c.axesFile = test::casesDir() + "/grid-choice/mini.axes";
  LibertyWriter w(kit, c);
  std::string text = w.writeLibrary("x", {miniEntry(kit, c)});
  LibertyParser::parseText(text, "chosen");   // it is Liberty
  EXPECT_NE(text.find("Index points per cell from an axes file (mini.axes, joulescale choose-grid)"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("Index points chosen from measured interpolation error (mini.axes)"), std::string::npos);
  EXPECT_NE(text.find("index_1 (input_net_transition) 2 of 13 candidates, index_2 (total_output_net_capacitance) 3 of 13"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("held-back points is within 1.23 % (delay > 10 ps)"), std::string::npos) << text;
  EXPECT_NE(text.find("0.45 % (transition); target 2 %"), std::string::npos) << text;
  EXPECT_NE(text.find("lu_table_template (\"del_1_2_3\")"), std::string::npos);
  // The file has no held-back record per arc: the comment says the gate has not run on it.
  EXPECT_NE(text.find("Not judged between its index points"), std::string::npos) << text;
  EXPECT_TRUE(w.notes().empty());
}

TEST(ChosenGridLiberty, ACsvMeasuredOnOtherAxesIsCalledStale) {
  KitLibrary kit = KitLibrary::read(writerCase("kit__tt_025C_1v80.lib"));
  Corner c = CornerReader::read(writerCase("mini.corner"));
  std::string axes = std::string(JS_BINARY_DIR) + "/chosen-grid-stale.axes";
  writeFileAtomic(axes, "cell sky130_fd_sc_hd__mini_inv\nslews 1e-11 5e-11 1e-10\nloads 1e-15 1.6e-14\n");
  c.axesFile = axes;
  LibertyWriter w(kit, c);
  std::string text = w.writeLibrary("x", {miniEntry(kit, c)});
  EXPECT_NE(text.find("The CSV was NOT measured on these axes (stale CSV): its grid is 2x3"), std::string::npos);
  ASSERT_EQ(w.notes().size(), 1u);
}
