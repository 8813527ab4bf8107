// `joulescale merge` (no simulator): its last line counts the cells it merged,
// not the files it was given, and names the cells left out (issue 60: "merged
// 7 Liberty files" when 5 were merged).  The per-cell files are written here
// under the kit's tt_025C_1v80 header from the hand-made inverter rows of
// tests/cases/liberty/writer (timing arcs dropped: the kit has no 2x3 template).
#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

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

// The hand-made inverter without its arc: these files carry no timing.
CellModel inverterWithoutArcs() {
  CellModel m = test::miniInverter();
  m.arcs.clear();
  return m;
}

// One per-cell Liberty of `cell` at the corner: pin capacitance and leakage
// from the hand-made rows (moved to the corner's VDD), no timing arcs.
std::string writeCellFile(const KitLibrary& kit, const Corner& corner, const std::string& dir,
                          const std::string& cell) {
  std::string csv;
  EXPECT_TRUE(readFile(test::casesDir() + "/liberty/writer/mini_inv.csv", csv));
  std::vector<Measurement> rows;
  for (Measurement r : MeasurementSet::fromCsv(csv, "mini_inv.csv")) {
    if (r.unit == "s") continue;   // timing rows
    r.vdd = corner.vdds.front();
    rows.push_back(r);
  }
  CellEntry e;
  e.model = inverterWithoutArcs();
  e.tables = TableAssembler::assemble(rows, e.model, corner.vdds.front(), corner.temps.front(), corner.process,
                                      "mini_inv.csv");
  e.model.name = "sky130_fd_sc_hd__" + cell;
  e.tables.cell = e.model.name;
  e.area = 1.25;
  LibertyWriter w(kit, corner);
  const std::string path = dir + "/sky130_fd_sc_hd__" + cell + ".lib";
  writeFileAtomic(path, w.writeLibrary(LibertyWriter::libraryName(corner, e.model.name), {e}));
  return path;
}

int merge(const std::vector<std::string>& args, std::string& stdoutText) {
  std::vector<std::string> command = {"merge"};
  command.insert(command.end(), args.begin(), args.end());
  ::testing::internal::CaptureStdout();
  int rc = test::callCommand(command);
  stdoutText = ::testing::internal::GetCapturedStdout();
  return rc;
}

}  // namespace

TEST(MergeCommand, LineCountsMergedCellsAndNamesLeftOutInBothOrders) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/merge-count";
  std::string shell;
  test::runShell("rm -rf '" + dir + "' && mkdir -p '" + dir + "'", shell);
  // VDD 0.60 V: the line also says which supply is outside the kit's range.
  const std::string cornerFile = dir + "/merge-count.corner";
  writeFileAtomic(cornerFile, "name = merge-count\nprocess = tt\nvdd = 0.60\ntemperature = 25\n"
                              "kit_corner = tt_025C_1v80\n");
  Corner corner = CornerReader::read(cornerFile);
  KitLibrary kit = KitLibrary::forCorner(corner);
  std::vector<std::string> kept;
  for (const char* cell : {"inv_1", "inv_2", "inv_4", "inv_6", "inv_8"})
    kept.push_back(writeCellFile(kit, corner, dir, cell));
  // clkinv_1: a stale file of a left-out cell; clkinv_2: left out, no file.
  const std::string stale = writeCellFile(kit, corner, dir, "clkinv_1");
  const std::string gone = dir + "/sky130_fd_sc_hd__clkinv_2.lib";
  const std::string list = dir + "/unmet.md";
  writeFileAtomic(list, test::leftOutTable("| `liberty merge-count clkinv_1` | `g` | 7 % |\n"
                                           "| `liberty merge-count clkinv_2` | `g` | 7 % |\n"));
  const std::string out = dir + "/joulescale_merge-count.lib";
  const std::string expected = "[merge-count, VDD 0.6 V outside the kit's 1.28..1.95 V] merged 5 cells (left out 2: "
                               "sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__clkinv_2) -> " + out + "\n";
  // 7 files asked for, 5 cells merged, in both orders of the inputs (the
  // left-out cells met as clkinv_2, clkinv_1 forward; named in name order).
  for (bool reversed : {false, true}) {
    SCOPED_TRACE(reversed ? "reversed" : "forward");
    std::vector<std::string> inputs = {kept[0], gone, kept[1], kept[2], stale, kept[3], kept[4]};
    if (reversed) std::reverse(inputs.begin(), inputs.end());
    std::vector<std::string> args = {"--corner", cornerFile, "--left-out", list, "--out", out};
    args.insert(args.end(), inputs.begin(), inputs.end());
    std::string line;
    ASSERT_EQ(merge(args, line), 0);
    EXPECT_EQ(line, expected);
    std::string text;
    ASSERT_TRUE(readFile(out, text));
    auto lib = LibertyParser::parseText(text, out);
    EXPECT_EQ(lib->children("cell").size(), 5u);
    EXPECT_EQ(lib->child("cell", "sky130_fd_sc_hd__clkinv_1"), nullptr);
    EXPECT_NE(lib->value("comment").find("; VDD 0.6 V outside the kit's 1.28..1.95 V"), std::string::npos)
        << lib->value("comment");
  }
  // Nothing left out: every cell counted, none named; one cell is "1 cell".
  std::string line;
  ASSERT_EQ(merge({"--corner", cornerFile, "--left-out", list, "--out", out, kept[0], kept[1]}, line), 0);
  EXPECT_EQ(line, "[merge-count, VDD 0.6 V outside the kit's 1.28..1.95 V] merged 2 cells -> " + out + "\n");
  ASSERT_EQ(merge({"--corner", cornerFile, "--left-out", list, "--out", out, stale, kept[2]}, line), 0);
  EXPECT_EQ(line, "[merge-count, VDD 0.6 V outside the kit's 1.28..1.95 V] merged 1 cell (left out 1: "
                  "sky130_fd_sc_hd__clkinv_1) -> " + out + "\n");
}
