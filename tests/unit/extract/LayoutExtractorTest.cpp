// Layout extraction (Magic) + LVS (Netgen) of two lab cells, an LVS mismatch
// refused, and their kit agreement at tt_025C_1v80 from the extracted
// netlists (issue 17's bar: median |delay error| <= 10 %).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "app/KitSection.h"
#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "extract/LayoutExtractor.h"
#include "liberty/KitLibrary.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/KitAgreement.h"

using namespace js;

namespace {

const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string kIsobuf = "sky130_fd_sc_hd__lpflow_isobufsrc_4";

// A fresh folder under the build tree for one test's Magic and Netgen runs.
std::string runDir(const std::string& name) {
  std::string dir = std::string(JS_BINARY_DIR) + "/test-extract/" + name;
  std::filesystem::remove_all(dir);
  makeDirs(dir);
  return dir;
}

void expectExtracted(const std::string& cell, size_t transistors) {
  LayoutExtractor lx(test::pdkRoot());
  Extraction ex = lx.extract(cell, runDir(cell));
  EXPECT_EQ(ex.transistors, transistors);
  EXPECT_GT(ex.capacitors, 10u);
  EXPECT_EQ(ex.resistors, 0u);   // capacitances only by default
  std::string report;
  ASSERT_TRUE(readFile(ex.lvsReport, report));
  EXPECT_EQ(LayoutExtractor::lvsVerdict(report), "");

  Subckt kit = NetlistReader::readCell(lx.kitNetlist(), cell);
  Subckt got = NetlistReader::readCell(ex.netlistPath, cell);
  EXPECT_EQ(got.pins, kit.pins);
  ASSERT_EQ(got.transistors.size(), transistors);
  // Junction geometry the plain netlist lacks, and the kit's widths and lengths.
  EXPECT_NE(got.text.find(" ad="), std::string::npos);
  EXPECT_NE(got.text.find(" ps="), std::string::npos);
  double wKit = 0, wGot = 0;
  for (const auto& t : kit.transistors) wKit += t.w;
  for (const auto& t : got.transistors) wGot += t.w;
  EXPECT_NEAR(wGot, wKit, 1e-9 * wKit);
  CellModel a = makeCellModel(kit), b = makeCellModel(got);
  EXPECT_EQ(a.inputs, b.inputs);
  EXPECT_EQ(a.outputs, b.outputs);
}

Characteriser& flow() {
  static Characteriser c(FlowPaths::fromEnvironment(test::testCache()));
  return c;
}

Corner extractedCorner() {
  std::string text;
  std::string path = test::casesDir() + "/corners/tt_025C_1v80-7x7.corner";   // the kit's points only
  EXPECT_TRUE(readFile(path, text));
  return CornerReader::parse(text + "\nnetlist = extracted\n", path);
}

void expectKitAgreement(const std::string& cell, size_t delayPoints) {
  CharacterisationResult r = flow().characterise(cell, extractedCorner());
  EXPECT_EQ(r.failedRows(), 0u);
  // The timing deck simulated the extracted subckt, not the kit's.
  EXPECT_NE(r.deck.text.find(" ad="), std::string::npos);
  // Named by its layout, not the removed run folder: the parts of one cell must agree (joulescale join).
  EXPECT_EQ(r.cell.netlist.sourcePath, LayoutExtractor(test::pdkRoot()).magPath(cell) + " (extracted)");
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  DelayAgreementResult d = KitAgreement::checkDelayAgreement(r.rows, kit, 0.10);
  EXPECT_EQ(d.points, delayPoints);   // cell_rise and cell_fall, 7x7, per arc
  EXPECT_TRUE(d.pass) << cell << " median |delay error| " << d.medianAbs;
  std::printf("%s extracted at tt_025C_1v80: median |delay error| %.1f %% over %zu points\n", cell.c_str(),
              100 * d.medianAbs, d.points);
}

}  // namespace

TEST(LayoutExtractor, ClkinvkapwrExtractsAndMatchesKit) { expectExtracted(kInv, 5); }
TEST(LayoutExtractor, IsobufsrcExtractsAndMatchesKit) { expectExtracted(kIsobuf, 18); }

// A reference whose pull-down drain is moved to VPWR: LVS must refuse the
// extracted netlist, naming our error number, and write no netlist.
// The fault is planted in a copy of the kit: a PDK root whose every folder
// is the real one (links) but for the cell library's spice/, which holds a
// copy of the kit netlist with one device's drain moved from VGND to VPWR.
TEST(LayoutExtractor, LvsMismatchIsAnError) {
  namespace fs = std::filesystem;
  const fs::path real = fs::path(test::pdkRoot()) / "sky130A";
  std::string dir = runDir("mismatch");
  const fs::path root = fs::path(dir) / "pdk", copy = root / "sky130A";
  fs::remove_all(root);
  fs::create_directories(copy / "libs.ref" / "sky130_fd_sc_hd" / "spice");
  fs::create_directory_symlink(real / "libs.tech", copy / "libs.tech");
  for (const auto& e : fs::directory_iterator(real / "libs.ref"))
    if (e.path().filename() != "sky130_fd_sc_hd") fs::create_directory_symlink(e.path(), copy / "libs.ref" / e.path().filename());
  for (const auto& e : fs::directory_iterator(real / "libs.ref" / "sky130_fd_sc_hd"))
    if (e.path().filename() != "spice")
      fs::create_directory_symlink(e.path(), copy / "libs.ref" / "sky130_fd_sc_hd" / e.path().filename());
  LayoutExtractor kitLx(test::pdkRoot());
  std::string text;
  ASSERT_TRUE(readFile(kitLx.kitNetlist(), text));
  const size_t cellAt = text.find(".subckt " + kInv + " ");
  ASSERT_NE(cellAt, std::string::npos);
  size_t at = text.find("VGND A Y VNB", cellAt);
  ASSERT_NE(at, std::string::npos);
  ASSERT_LT(at, text.find(".ends", cellAt));
  text.replace(at, 4, "VPWR");
  LayoutExtractor lx(root.string());
  writeFileAtomic(lx.kitNetlist(), text);
  ASSERT_NE(lx.kitNetlist(), kitLx.kitNetlist());
  try {
    lx.extract(kInv, dir + "/run");
    FAIL() << "LVS mismatch not reported";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2105);
    EXPECT_NE(e.line().find("JS-2105 " + kInv + ": extracted layout does not match"), std::string::npos) << e.line();
  }
  EXPECT_FALSE(fileExists(dir + "/run/" + kInv + ".spice"));
}

TEST(LayoutExtractor, UnknownCellHasNoLayout) {
  try {
    LayoutExtractor(test::pdkRoot()).extract("sky130_fd_sc_hd__no_such_cell", runDir("unknown"));
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2101);
  }
}

TEST(LayoutExtractor, SubnodesPinsAndVerdicts) {
  EXPECT_EQ(LayoutExtractor::netOfSubnode("A.t12"), "A");
  EXPECT_EQ(LayoutExtractor::netOfSubnode("a_27_297.n3"), "a_27_297");
  EXPECT_EQ(LayoutExtractor::netOfSubnode("a_110_47#"), "a_110_47#");
  EXPECT_EQ(LayoutExtractor::netOfSubnode("X.t"), "X.t");
  EXPECT_EQ(LayoutExtractor::netOfSubnode("net.x1"), "net.x1");

  std::string t = "* c\n.subckt c Y A VPWR\nX0 Y A VPWR VPWR p w=1 l=0.15\n.ends\n";
  ASSERT_TRUE(LayoutExtractor::reorderPins(t, "c", {"A", "VPWR", "Y"}));
  EXPECT_NE(t.find(".subckt c A VPWR Y\n"), std::string::npos);
  EXPECT_FALSE(LayoutExtractor::reorderPins(t, "c", {"A", "VGND", "Y"}));

  EXPECT_EQ(LayoutExtractor::lvsVerdict("x\nFinal result: Circuits match uniquely.\n."), "");
  EXPECT_EQ(LayoutExtractor::lvsVerdict("Final result: Circuits match uniquely.\nProperty errors were found.\n"),
            "devices match but their properties (w, l) differ");
  EXPECT_EQ(LayoutExtractor::lvsVerdict("Final result: Netlists do not match.\n"), "Netlists do not match.");
  EXPECT_EQ(LayoutExtractor::lvsVerdict(""), "Netgen wrote no final result");
}

TEST(LayoutExtractor, CornerKey) {
  EXPECT_EQ(extractedCorner().netlist, "extracted");
  Corner plain = CornerReader::read(test::sourceDir() + "/corners/tt_025C_1v80.corner");
  EXPECT_EQ(plain.netlist, "kit");
  try {
    CornerReader::parse("name = x\nprocess = tt\nvdd = 1.8\ntemperature = 25\nkit_corner = tt_025C_1v80\n"
                        "netlist = layout\n", "t.corner");
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.line(), "JS-214 t.corner:6: netlist must be kit, extracted or extracted-rc, not 'layout'");
  }
}

TEST(LayoutExtractor, ParasiticOrderIsCanonical) {
  std::string a = ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=0.15\nC0 Y A 1f\nC1 A VNB 2f\n.ends\n";
  std::string b = ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=0.15\nC0 A VNB 2f\nC1 A Y 1f\n.ends\n";
  EXPECT_EQ(LayoutExtractor::canonicalElements(a), LayoutExtractor::canonicalElements(b));
  EXPECT_EQ(LayoutExtractor::canonicalElements(a),
            ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=0.15\nC0 A VNB 2f\nC1 A Y 1f\n.ends\n");
}

TEST(KitSection, SpliceAndKeep) {
  std::string sec = KitSection::beginMarker("extracted") + "\nA\n" + KitSection::endMarker("extracted") + "\n";
  std::string r = KitSection::splice("# Report\n", "extracted", sec);
  EXPECT_EQ(r, "# Report\n\n" + sec);
  std::string sec2 = KitSection::beginMarker("extracted") + "\nB\n" + KitSection::endMarker("extracted") + "\n";
  EXPECT_EQ(KitSection::splice(r, "extracted", sec2), "# Report\n\n" + sec2);
  // A regenerated plain report keeps the extracted section.
  EXPECT_EQ(KitSection::keepSections(r, "# New\n"), "# New\n\n" + sec);
  EXPECT_EQ(KitSection::keepSections("# Old, no sections\n", "# New\n"), "# New\n");
}

TEST(ExtractedKitAgreement, ClkinvkapwrAtTt) { expectKitAgreement(kInv, 98); }
TEST(ExtractedKitAgreement, IsobufsrcAtTt) { expectKitAgreement(kIsobuf, 196); }
