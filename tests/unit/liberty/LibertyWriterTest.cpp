// LibertyWriter and TableAssembler on hand-made inputs (tests/cases/liberty/writer):
// golden text, refusal of failed points, non-kit and extrapolated corners, merge.
// `make golden` copies build/golden-actual over the golden files after review.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>

#include "corner/Corner.h"
#include "TestSupport.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyParser.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

std::string casePath(const std::string& name) {
  return std::string(JS_SOURCE_DIR) + "/tests/cases/liberty/writer/" + name;
}

std::string readCase(const std::string& name) {
  std::string text;
  EXPECT_TRUE(readFile(casePath(name), text)) << name;
  return text;
}

Corner corner(const std::string& name) { return CornerReader::parse(readCase(name), name); }

std::vector<Measurement> rows(const std::string& csv) { return MeasurementSet::fromCsv(readCase(csv), csv); }

CellEntry entry(const KitLibrary& kit, const Corner& c, const std::vector<Measurement>& r) {
  CellEntry e;
  e.model = test::miniInverter();
  e.tables = TableAssembler::assemble(r, e.model, c.vdds.front(), c.temps.front(), c.process, "mini_inv.csv");
  e.area = kit.area(e.model.name);
  e.kitGrid = kit.delayGrid(e.model.name, "Y", "A");
  return e;
}

void checkGolden(const std::string& text, const std::string& golden) {
  EXPECT_TRUE(test::matchesGolden(text, "liberty/writer/" + golden));
}

class LibertyWriterMini : public ::testing::Test {
protected:
  void SetUp() override { kit_ = std::make_unique<KitLibrary>(KitLibrary::read(casePath("kit__tt_025C_1v80.lib"))); }
  std::unique_ptr<KitLibrary> kit_;
};

TEST_F(LibertyWriterMini, AssemblesTheGrid) {
  Corner c = corner("mini.corner");
  CellEntry e = entry(*kit_, c, rows("mini_inv.csv"));
  ASSERT_EQ(e.tables.slews.size(), 2u);
  ASSERT_EQ(e.tables.loads.size(), 3u);
  ASSERT_EQ(e.tables.arcs.size(), 1u);
  const NldmTable* t = e.tables.arcs[0].table("cell_fall");
  ASSERT_NE(t, nullptr);
  EXPECT_DOUBLE_EQ(t->values[1][2], 1.5e-11 + 0.25e-10 + 3 * 2e-12);
  // Pin capacitance is the mean over the 6 grid points.
  const PinCapacitance* pc = e.tables.pinCapacitance("A");
  ASSERT_NE(pc, nullptr);
  EXPECT_NEAR(pc->rise, 2.0e-15 + 2.5e-17, 1e-25);
  EXPECT_EQ(pc->risePoints, 6u);
  EXPECT_DOUBLE_EQ(e.tables.cellLeakagePower(), 2.5e-12);
}

TEST_F(LibertyWriterMini, GoldenKitPoint) {
  Corner c = corner("mini.corner");
  LibertyWriter w(*kit_, c);
  EXPECT_TRUE(w.kitPoint());
  std::string text = w.writeLibrary(LibertyWriter::libraryName(c, "sky130_fd_sc_hd__mini_inv"),
                                    {entry(*kit_, c, rows("mini_inv.csv"))});
  checkGolden(text, "mini_inv.lib");
  LibertyParser::parseText(text, "mini_inv.lib");   // it is Liberty
}

TEST_F(LibertyWriterMini, GoldenExtrapolatedNonKitCorner) {
  Corner c = corner("mini-hot.corner");
  ASSERT_TRUE(c.extrapolated());
  LibertyWriter w(*kit_, c);
  EXPECT_FALSE(w.kitPoint());
  std::string text = w.writeLibrary(LibertyWriter::libraryName(c, "sky130_fd_sc_hd__mini_inv"),
                                    {entry(*kit_, c, rows("mini_inv_hot.csv"))});
  checkGolden(text, "mini_inv_hot.lib");
  auto lib = LibertyParser::parseText(text, "mini_inv_hot.lib");
  // The corner's own PVT, not the kit's.
  EXPECT_EQ(lib->value("nom_voltage"), "1.5");
  EXPECT_EQ(lib->value("nom_temperature"), "150");
  EXPECT_EQ(lib->value("default_operating_conditions"), "mini-hot");
  const LibertyGroup* oc = lib->child("operating_conditions", "mini-hot");
  ASSERT_NE(oc, nullptr);
  EXPECT_EQ(oc->value("voltage"), "1.5");
  EXPECT_EQ(oc->value("temperature"), "150");
  for (const auto& a : lib->attributes) {
    if (a.name == "voltage_map" && a.values[0] == "VPWR") {
      EXPECT_EQ(a.values[1], "1.5");
    }
  }
  // Marked extrapolated in a comment and in the library's description.
  EXPECT_NE(text.find("EXTRAPOLATED: 150 C"), std::string::npos);
  EXPECT_NE(lib->value("comment").find("EXTRAPOLATED"), std::string::npos);
}

// Each failed point is refused with cell, arc, table and point named.
TEST_F(LibertyWriterMini, RefusesFailedPoints) {
  Corner c = corner("mini.corner");
  struct Case {
    std::string table;
    int code;
    std::string expectWhere;
  };
  for (const Case& k : {Case{"fall_transition", 1019, "sky130_fd_sc_hd__mini_inv A->Y combinational fall_transition"},
                        Case{"rise_capacitance", 1007, "sky130_fd_sc_hd__mini_inv pin A rise_capacitance"},
                        Case{"leakage_power", 1005, "sky130_fd_sc_hd__mini_inv leakage_power when \"A\""}}) {
    SCOPED_TRACE(k.table);
    auto r = rows("mini_inv.csv");
    for (auto it = r.rbegin(); it != r.rend(); ++it)
      if (it->table == k.table) {
        it->status = "meas_failed";
        it->value = 0;
        break;
      }
    CellEntry e = entry(*kit_, c, r);
    LibertyWriter w(*kit_, c);
    try {
      w.writeLibrary("x", {e});
      FAIL() << "no FlowError";
    } catch (const FlowError& err) {
      EXPECT_EQ(err.code(), k.code);
      EXPECT_EQ(err.where(), k.expectWhere);
      EXPECT_NE(std::string(err.what()).find("meas_failed"), std::string::npos) << err.line();
      if (k.table != "leakage_power") {
        EXPECT_NE(std::string(err.what()).find("input_net_transition 1e-10 s, total_output_net_capacitance 1.6e-14 F"),
                  std::string::npos)
            << err.line();
      }
    }
  }
}

TEST_F(LibertyWriterMini, RejectsIncompleteOrForeignRows) {
  Corner c = corner("mini.corner");
  auto r = rows("mini_inv.csv");
  r.erase(r.begin() + 2);   // one rise_transition point missing
  try {
    entry(*kit_, c, r);
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1033);
    EXPECT_NE(std::string(e.what()).find("grid point not in the CSV"), std::string::npos);
  }
  r = rows("mini_inv.csv");
  r[5].vdd = 1.6;
  EXPECT_THROW(
      try { entry(*kit_, c, r); } catch (const FlowError& e) {
        EXPECT_EQ(e.code(), 1003);
        throw;
      },
      FlowError);
  r = rows("mini_inv.csv");
  r[1].relatedPin = "B";   // an arc the model does not have, and a hole in A->Y
  EXPECT_THROW(entry(*kit_, c, r), FlowError);
}

TEST_F(LibertyWriterMini, CornerMustBeOnePvtPoint) {
  Corner c = corner("mini.corner");
  c.temps = {25, 85};
  try {
    LibertyWriter w(*kit_, c);
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1001);
  }
}

TEST_F(LibertyWriterMini, MergeChecksHeadersAndDuplicates) {
  Corner c = corner("mini.corner");
  LibertyWriter w(*kit_, c);
  std::string dir = ::testing::TempDir() + "js_liberty_merge";
  makeDirs(dir);
  std::string one = dir + "/one.lib";
  writeFileAtomic(one, w.writeLibrary("one", {entry(*kit_, c, rows("mini_inv.csv"))}));
  std::string merged = w.mergeLibraries(LibertyWriter::libraryName(c), {one}, LeftOutList{}).text;
  auto lib = LibertyParser::parseText(merged, "merged");
  EXPECT_EQ(lib->names.front(), "joulescale_mini");
  EXPECT_EQ(lib->children("cell").size(), 1u);
  EXPECT_NE(lib->child("cell", "sky130_fd_sc_hd__mini_inv"), nullptr);
  // Same cell twice.
  try {
    w.mergeLibraries("m", {one, one}, LeftOutList{});
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1025);
  }
  // Written for another corner.
  Corner hot = corner("mini-hot.corner");
  LibertyWriter wh(*kit_, hot);
  try {
    wh.mergeLibraries("m", {one}, LeftOutList{});
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1023);
    EXPECT_EQ(e.where(), one);
  }
}

// What reports/unmet.md leaves out (corner/LeftOut.h) is not written: a
// left-out arc is not in the cell's Liberty, a left-out cell is not merged.
LeftOutList leftOutList(const std::string& rows) {
  return LeftOutList::parse(test::leftOutTable(rows), "list.md");
}

TEST_F(LibertyWriterMini, LeftOutArcIsNotWrittenAndNotMerged) {
  Corner c = corner("mini.corner");
  std::string dir = ::testing::TempDir() + "js_liberty_left_out";
  makeDirs(dir);
  std::string kept = dir + "/sky130_fd_sc_hd__mini_inv.lib";
  LibertyWriter w(*kit_, c);
  writeFileAtomic(kept, w.writeLibrary("one", {entry(*kit_, c, rows("mini_inv.csv"))}));
  // Another corner's row, or another arc's, leaves nothing out here.
  for (const char* row : {"| `liberty mini-hot mini_inv A Y` | `g` | 7 % |\n", "| `liberty mini mini_inv B Y` | `g` | 7 % |\n",
                          "| `liberty mini@extracted mini_inv A Y` | `g` | 7 % |\n"}) {
    CellEntry e = entry(*kit_, c, rows("mini_inv.csv"));
    EXPECT_TRUE(w.leaveOutArcs(e, leftOutList(row)).empty()) << row;
    EXPECT_EQ(e.tables.arcs.size(), 1u) << row;
  }
  LeftOutList arc = leftOutList("| `liberty mini mini_inv A Y` | `g` | 7 % |\n");
  CellEntry e = entry(*kit_, c, rows("mini_inv.csv"));
  LibertyWriter wa(*kit_, c);
  std::vector<std::string> lines = wa.leaveOutArcs(e, arc);
  EXPECT_TRUE(e.tables.arcs.empty());
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find("arc A -> Y left out"), std::string::npos) << lines[0];
  auto lib = LibertyParser::parseText(wa.writeLibrary("one", {e}), "left-out.lib");
  const LibertyGroup* y = lib->child("cell", "sky130_fd_sc_hd__mini_inv")->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_TRUE(y->children("timing").empty());
  // A per-cell file written before the arc was left out is refused by merge.
  try {
    w.mergeLibraries("m", {kept}, arc);
    FAIL() << "a left-out arc was merged";
  } catch (const FlowError& err) {
    EXPECT_EQ(err.code(), 3612);
    EXPECT_EQ(err.where(), kept);
  }
}

TEST_F(LibertyWriterMini, LeftOutCellIsNotMergedAndItsMissingFileIsNoError) {
  Corner c = corner("mini.corner");
  std::string dir = ::testing::TempDir() + "js_liberty_left_out_cell";
  makeDirs(dir);
  std::string kept = dir + "/sky130_fd_sc_hd__mini_inv.lib", gone = dir + "/sky130_fd_sc_hd__mini_buf.lib";
  LibertyWriter w(*kit_, c);
  writeFileAtomic(kept, w.writeLibrary("one", {entry(*kit_, c, rows("mini_inv.csv"))}));
  std::remove(gone.c_str());
  // mini_buf left out: its missing file is passed over, mini_inv merged.
  LeftOutList buf = leftOutList("| `liberty mini mini_buf` | `g` | 7 % |\n");
  MergedLibrary m = w.mergeLibraries("m", {kept, gone}, buf);
  auto lib = LibertyParser::parseText(m.text, "m");
  EXPECT_EQ(lib->children("cell").size(), 1u);
  // Not left out: a missing file is an error, as before.
  try {
    w.mergeLibraries("m", {kept, gone}, LeftOutList{});
    FAIL() << "a missing file was merged";
  } catch (const FlowError& err) {
    EXPECT_EQ(err.code(), 1009);
  }
  // The written cell left out (a stale file): not merged; with nothing left, no library.
  for (const char* row : {"| `liberty mini mini_inv` | `g` | 7 % |\n", "| `liberty mini` | `g` | 7 % |\n"}) {
    try {
      w.mergeLibraries("m", {kept}, leftOutList(row));
      FAIL() << "merged a library whose only cell is left out: " << row;
    } catch (const FlowError& err) {
      EXPECT_EQ(err.code(), 3613) << row;
    }
  }
}

// Issue 60: the merge counts the cells it merged, not the files it was
// given, and names the cells left out (a missing file and a stale one), in
// name order whichever order the inputs come in.
TEST_F(LibertyWriterMini, MergeCountsMergedCellsAndNamesLeftOutInBothOrders) {
  Corner c = corner("mini.corner");
  std::string dir = ::testing::TempDir() + "js_liberty_merge_count";
  makeDirs(dir);
  LibertyWriter w(*kit_, c);
  const std::string one = w.writeLibrary("one", {entry(*kit_, c, rows("mini_inv.csv"))});
  // The same cell under other names: each file holds one cell, as make writes them.
  auto fileOf = [&](const std::string& cell) {
    std::string text = one, from = "cell (\"sky130_fd_sc_hd__mini_inv\")";
    text.replace(text.find(from), from.size(), "cell (\"sky130_fd_sc_hd__" + cell + "\")");
    std::string path = dir + "/sky130_fd_sc_hd__" + cell + ".lib";
    writeFileAtomic(path, text);
    return path;
  };
  const std::string inv = fileOf("mini_inv"), invB = fileOf("mini_inv_b"), stale = fileOf("mini_inv_c");
  const std::string gone = dir + "/sky130_fd_sc_hd__mini_buf.lib";
  std::remove(gone.c_str());
  LeftOutList list = leftOutList("| `liberty mini mini_inv_c` | `g` | 7 % |\n| `liberty mini mini_buf` | `g` | 7 % |\n");
  const std::vector<std::string> leftOut = {"sky130_fd_sc_hd__mini_buf", "sky130_fd_sc_hd__mini_inv_c"};
  for (bool reversed : {false, true}) {
    SCOPED_TRACE(reversed ? "reversed" : "forward");
    std::vector<std::string> inputs = {inv, stale, gone, invB};
    if (reversed) std::reverse(inputs.begin(), inputs.end());
    MergedLibrary m = w.mergeLibraries("m", inputs, list);
    EXPECT_EQ(m.cells.size(), 2u);   // of 4 files asked for
    EXPECT_EQ(m.cells, reversed ? (std::vector<std::string>{"sky130_fd_sc_hd__mini_inv_b", "sky130_fd_sc_hd__mini_inv"})
                                : (std::vector<std::string>{"sky130_fd_sc_hd__mini_inv", "sky130_fd_sc_hd__mini_inv_b"}));
    EXPECT_EQ(m.leftOut, leftOut);
    auto lib = LibertyParser::parseText(m.text, "m");
    EXPECT_EQ(lib->children("cell").size(), 2u);
    EXPECT_EQ(lib->child("cell", "sky130_fd_sc_hd__mini_inv_c"), nullptr);
  }
  // Nothing left out: every cell counted, none named.
  MergedLibrary all = w.mergeLibraries("m", {inv, invB, stale}, LeftOutList{});
  EXPECT_EQ(all.cells.size(), 3u);
  EXPECT_TRUE(all.leftOut.empty());
}

// Issue 60: a library's note on the kit's voltage range names the supply
// outside it and that library's voltage; a library whose own voltages are
// all inside has none, whatever other values the corner's rail sweeps.
TEST_F(LibertyWriterMini, OutsideKitNoteNamesTheLibrarysOwnSupply) {
  const std::string base = readCase("mini.corner");
  auto writeAt = [&](const Corner& p) {
    // The hand-made rows at this point's VDD (the writer states the point, not the rows).
    auto r = rows("mini_inv.csv");
    for (auto& row : r) row.vdd = p.vdds.front();
    LibertyWriter w(*kit_, p);
    return w.writeLibrary(LibertyWriter::libraryName(p, "sky130_fd_sc_hd__mini_inv"), {entry(*kit_, p, r)});
  };
  auto commentOf = [](const std::string& text) { return LibertyParser::parseText(text, "x")->value("comment"); };

  // The issue's corner: VDD 1.80 inside, LOWLVPWR 1.20 and 0.95 below 1.28 V.
  Corner issue = CornerReader::parse(base + "supply.LOWLVPWR = 1.20 0.95\n", "issue.corner");
  try {
    LibertyWriter w(*kit_, issue);   // one library holds one rail value
    FAIL() << "a corner sweeping LOWLVPWR was taken as one library";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1001);
    EXPECT_NE(std::string(e.what()).find("supply.X"), std::string::npos) << e.line();
  }
  for (const Corner& p : issue.points()) {
    double rail = p.supplies.at("LOWLVPWR").front();
    std::string note = "LOWLVPWR " + formatDouble(rail, 6) + " V outside the kit's 1.28..1.95 V";
    SCOPED_TRACE(note);
    std::string text = writeAt(p), comment = commentOf(text);
    EXPECT_NE(comment.find("; " + note), std::string::npos) << comment;
    EXPECT_NE(text.find(" * OUTSIDE THE KIT'S RANGE: " + note + ";"), std::string::npos);
    EXPECT_EQ(text.find("VDD outside"), std::string::npos);
    EXPECT_EQ(text.find("VDD 1.8 V outside"), std::string::npos);
    // The other point's rail value is not this library's.
    EXPECT_EQ(comment.find(rail > 1 ? "0.95" : "1.2 V"), std::string::npos) << comment;
  }

  // One rail value inside (1.65 V), one outside: no note on the inside library.
  Corner mixed = CornerReader::parse(base + "supply.LOWLVPWR = 1.65 0.95\n", "mixed.corner");
  for (const Corner& p : mixed.points()) {
    double rail = p.supplies.at("LOWLVPWR").front();
    std::string text = writeAt(p), comment = commentOf(text);
    if (rail > 1.28) {
      EXPECT_EQ(comment.find("outside"), std::string::npos) << comment;
      EXPECT_EQ(text.find("OUTSIDE THE KIT'S RANGE"), std::string::npos);
    } else {
      EXPECT_NE(comment.find("; LOWLVPWR 0.95 V outside the kit's 1.28..1.95 V"), std::string::npos) << comment;
    }
  }

  // VDD itself outside: named as VDD with its voltage, the rail inside unnamed.
  Corner low = CornerReader::parse(
      "name = low\nprocess = tt\nvdd = 0.60\ntemperature = 25\nkit_corner = tt_025C_1v80\nsupply.LOWLVPWR = 1.65\n",
      "low.corner");
  std::string text = writeAt(low), comment = commentOf(text);
  EXPECT_NE(comment.find("; VDD 0.6 V outside the kit's 1.28..1.95 V"), std::string::npos) << comment;
  EXPECT_EQ(comment.find("LOWLVPWR 1.65 V outside"), std::string::npos) << comment;
  EXPECT_NE(text.find(" * OUTSIDE THE KIT'S RANGE: VDD 0.6 V outside the kit's 1.28..1.95 V;"), std::string::npos);
  // Both outside: both named.
  Corner both = CornerReader::parse(
      "name = both\nprocess = tt\nvdd = 0.60\ntemperature = 25\nkit_corner = tt_025C_1v80\nsupply.LOWLVPWR = 0.90\n",
      "both.corner");
  EXPECT_NE(commentOf(writeAt(both)).find("; VDD 0.6 V and LOWLVPWR 0.9 V outside the kit's 1.28..1.95 V"),
            std::string::npos);
  // The kit's own point: no note.
  EXPECT_EQ(commentOf(writeAt(corner("mini.corner"))).find("outside"), std::string::npos);
}

TEST(LibertyWriterRoles, IsolationFromNameAndTruthTable) {
  CellModel m;
  m.name = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
  m.inputs = {"A", "SLEEP"};
  OutputFunction f;
  f.pin = "X";
  f.function = "(A&!SLEEP)";
  f.truth = {0, 1, 0, 0};   // bit0 = A, bit1 = SLEEP
  m.functions = {f};
  IsolationRoles r = LibertyWriter::isolationRoles(m);
  EXPECT_TRUE(r.isolationCell);
  EXPECT_EQ(r.enablePin, "SLEEP");
  EXPECT_EQ(r.dataPin, "A");
  EXPECT_FALSE(r.alwaysOn);

  // The same name without a clamp is refused.
  m.functions[0].truth = {0, 1, 1, 0};
  EXPECT_THROW(LibertyWriter::isolationRoles(m), FlowError);

  // The latch isolates through its enable.
  CellModel l;
  l.name = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  l.inputs = {"D", "SLEEP_B"};
  OutputFunction q;
  q.pin = "Q";
  q.function = "IQ";
  q.latch = LatchInfo{"D", "SLEEP_B", "SLEEP_B", true};
  l.functions = {q};
  r = LibertyWriter::isolationRoles(l);
  EXPECT_TRUE(r.isolationCell);
  EXPECT_EQ(r.enablePin, "SLEEP_B");
  EXPECT_EQ(r.dataPin, "D");

  // nand2 clamps too, but is not an lpflow isolation cell.
  CellModel n;
  n.name = "sky130_fd_sc_hd__nand2_1";
  n.inputs = {"A", "B"};
  OutputFunction y;
  y.pin = "Y";
  y.truth = {1, 1, 1, 0};
  n.functions = {y};
  EXPECT_FALSE(LibertyWriter::isolationRoles(n).isolationCell);
}

TEST(LibertyWriterCorner, ScaleKeysAndErrorsNameFileAndLine) {
  Corner c = CornerReader::parse(
      "name = x\nprocess = tt\nvdd = 0.6\ntemperature = -40\nkit_corner = ss_n40C_1v28\n"
      "slew_scale = 50000\nload_scale = 2\n",
      "x.corner");
  EXPECT_DOUBLE_EQ(c.slewScale, 50000);
  EXPECT_DOUBLE_EQ(c.loadScale, 2);
  CharGrid g = c.scaleGrid(CharGrid{{1e-11, 1e-9}, {1e-15}});
  EXPECT_DOUBLE_EQ(g.slews[1], 5e-5);
  EXPECT_DOUBLE_EQ(g.loads[0], 2e-15);
  try {
    CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8v\n", "typo.corner");
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), "typo.corner:3");
  }
  try {
    CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = k\nslew_scale = -1\n",
                        "neg.corner");
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), "neg.corner:6");
  }
  try {
    CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\n", "short.corner");
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), "short.corner");
    EXPECT_NE(std::string(e.what()).find("kit_corner"), std::string::npos);
  }
}

// Every corner file under corners/ parses; kit points name their own kit
// Liberty and carry its PVT in their name.
TEST(LibertyWriterCorner, ShippedCornerFiles) {
  const std::string dir = std::string(JS_SOURCE_DIR) + "/corners/";
  const char* kitPoints[] = {"ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76",
                             "ff_n40C_1v95", "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35",
                             "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80",
                             "tt_100C_1v80"};
  for (const char* k : kitPoints) {
    SCOPED_TRACE(k);
    Corner c = CornerReader::read(dir + k + ".corner");
    EXPECT_EQ(c.name, k);
    EXPECT_EQ(c.kitCorner, k);
    std::string n = k;
    EXPECT_EQ(c.process, n.substr(0, 2));
    int t = std::atoi(n.substr(3, 1) == "n" ? n.substr(4, 2).c_str() : n.substr(3, 3).c_str());
    if (n.substr(3, 1) == "n") t = -t;
    EXPECT_DOUBLE_EQ(c.temps.at(0), t);
    EXPECT_NEAR(c.vdds.at(0), std::atof((n.substr(n.size() - 4, 1) + "." + n.substr(n.size() - 2)).c_str()), 1e-9);
    EXPECT_FALSE(c.extrapolated());
  }
  Corner lab = CornerReader::read(dir + "lab-nominal.corner");
  EXPECT_EQ(lab.process, "tt");
  EXPECT_DOUBLE_EQ(lab.vdds.at(0), 1.8);
  EXPECT_DOUBLE_EQ(lab.temps.at(0), 25);
  Corner cold = CornerReader::read(dir + "cold-near-threshold.corner");
  EXPECT_EQ(cold.process, "tt");
  EXPECT_DOUBLE_EQ(cold.vdds.at(0), 0.6);
  EXPECT_DOUBLE_EQ(cold.temps.at(0), -40);
  EXPECT_GT(cold.slewScale, 1.0);
  Corner hot = CornerReader::read(dir + "hot-sign-off.corner");
  EXPECT_EQ(hot.process, "ss");
  EXPECT_DOUBLE_EQ(hot.vdds.at(0), 1.6);
  EXPECT_DOUBLE_EQ(hot.temps.at(0), 100);
}

TEST_F(LibertyWriterMini, MaxTransitionStaysWithinTheSlewAxis) {
  // nand2 Y once said 1.7676 ns against a 1.5 ns axis: every max_transition
  // must lie within the characterised input_net_transition range.
  Corner c = corner("mini.corner");
  CellEntry e = entry(*kit_, c, rows("mini_inv.csv"));
  LibertyWriter w(*kit_, c);
  std::string text = w.writeLibrary("x", {e});
  double axisEnd = e.tables.slews.back() / 1e-9;   // ns, the kit's time_unit
  ASSERT_GT(e.tables.maxOutputTransition() / 1e-9, 0.0);
  size_t at = 0, seen = 0;
  while ((at = text.find("max_transition : ", at)) != std::string::npos) {
    double v = std::atof(text.c_str() + at + 17);
    EXPECT_LE(v, axisEnd * (1 + 1e-9)) << text.substr(at, 40);
    ++seen;
    ++at;
  }
  EXPECT_GE(seen, 2u);   // the input pin and the output pin
}

}  // namespace
}  // namespace js
