// The Left out table of reports/unmet.md as the writers read it.
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "corner/LeftOut.h"
#include "util/Error.h"

using namespace js;

namespace {

const char* kList =
    "# Figures not yet met\n\n| figure | target |\n|---|---|\n| `lab-wall-time` | <= 120 s |\n\n"
    "## Left out\n\nText.\n\n"
    "| item | gate | measured | bound | command | reason |\n|---|---|---|---|---|---|\n"
    "| `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` | `ring-error-ss-n40c-1v28` | 10.8 % | <= 10 % | `make ring` | r |\n"
    "| `liberty ff_n40C_1v76 nand2_1 B Y` | `direct-worst-delay-error` | 7.00 % | <= 5 % | `make validate-direct` | r |\n"
    "| `liberty ss_n40C_1v28@extracted` | `kit-extracted-worst-corner-median-delay-error` | 10.8 % | <= 10 % | c | r |\n"
    "| `vt-model lpflow_inputiso0p_1 0p5-1p0v` | `vt-heldout-lpflow-inputiso0p-1-0p5-1p0v` | 13.6 % | <= 5 % | c | r |\n"
    "| `pocv lab-nominal` | `pocv-chain-sigma-error-rise` | 25.6 % | <= 20 % | `make monte-carlo` | r |\n"
    "\n## After\n\n| item | gate | measured |\n|---|---|---|\n| `nonsense here` | `x` | 1 |\n";

Corner corner(const std::string& name, const std::string& netlist = "kit") { return test::namedCorner(name, netlist); }

}  // namespace

TEST(LeftOut, ReadsEachKindOfItem) {
  LeftOutList l = LeftOutList::parse(kList, "unmet.md");
  ASSERT_EQ(l.items().size(), 5u);   // the table after the section is not read
  EXPECT_EQ(l.items()[0].cell, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_EQ(l.items()[0].gate, "ring-error-ss-n40c-1v28");
  EXPECT_EQ(l.items()[0].measured, "10.8 %");
  EXPECT_EQ(l.items()[0].where, "unmet.md:13");
  EXPECT_EQ(l.items()[1].relatedPin, "B");
  EXPECT_EQ(l.items()[1].pin, "Y");
  EXPECT_EQ(l.items()[1].describe(), "liberty ff_n40C_1v76 nand2_1 B Y (direct-worst-delay-error 7.00 %, unmet.md:14)");
}

TEST(LeftOut, CellCornerAndArcMatchOnlyWhatTheyName) {
  LeftOutList l = LeftOutList::parse(kList, "unmet.md");
  // One cell at one corner: not the other ring cell, not another corner, not the extracted netlist.
  EXPECT_NE(l.cell(corner("ss_n40C_1v28"), "lpflow_clkinvkapwr_2"), nullptr);
  EXPECT_NE(l.cell(corner("ss_n40C_1v28"), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"), nullptr);
  EXPECT_EQ(l.cell(corner("ss_n40C_1v28"), "nand2_1"), nullptr);
  EXPECT_EQ(l.cell(corner("ss_n40C_1v35"), "lpflow_clkinvkapwr_2"), nullptr);
  // A whole corner of one netlist: every cell there, none of the plain netlist's.
  EXPECT_NE(l.cell(corner("ss_n40C_1v28", "extracted"), "nand2_1"), nullptr);
  EXPECT_NE(l.cell(corner("ss_n40C_1v28", "extracted"), "lpflow_isobufsrc_4"), nullptr);
  EXPECT_EQ(l.cell(corner("ss_n40C_1v28", "extracted-rc"), "nand2_1"), nullptr);
  // An arc leaves the arc out, not the cell, and not the other arc or pin order.
  EXPECT_EQ(l.cell(corner("ff_n40C_1v76"), "nand2_1"), nullptr);
  EXPECT_NE(l.arc(corner("ff_n40C_1v76"), "nand2_1", "B", "Y"), nullptr);
  EXPECT_EQ(l.arc(corner("ff_n40C_1v76"), "nand2_1", "A", "Y"), nullptr);
  EXPECT_EQ(l.arc(corner("ff_n40C_1v76"), "nand2_1", "Y", "B"), nullptr);
  EXPECT_EQ(l.arc(corner("ff_100C_1v95"), "nand2_1", "B", "Y"), nullptr);
  ASSERT_EQ(l.pocv(corner("lab-nominal")).size(), 1u);
  EXPECT_EQ(l.pocv(corner("lab-nominal"))[0].gate, "pocv-chain-sigma-error-rise");
  EXPECT_TRUE(l.pocv(corner("tt_025C_1v80")).empty());
}

TEST(LeftOut, ForGatesKeepsOnlyTheirRows) {
  LeftOutList l = LeftOutList::parse(kList, "unmet.md");
  LeftOutList ring = l.forGates({"ring-error-ss-n40c-1v28"});
  ASSERT_EQ(ring.items().size(), 1u);
  EXPECT_NE(ring.cell(corner("ss_n40C_1v28"), "lpflow_clkinvkapwr_2"), nullptr);
  LeftOutList kit = l.forGates({"kit-median-delay-error", "kit-extracted-worst-corner-median-delay-error"});
  ASSERT_EQ(kit.items().size(), 1u);
  EXPECT_EQ(kit.cell(corner("ss_n40C_1v28"), "lpflow_clkinvkapwr_2"), nullptr);
  EXPECT_NE(kit.cell(corner("ss_n40C_1v28", "extracted"), "nand2_1"), nullptr);
  EXPECT_TRUE(l.forGates({}).items().empty());
}

TEST(LeftOut, VtModelRegionEdges) {
  LeftOutList l = LeftOutList::parse(kList, "unmet.md");
  EXPECT_EQ(l.vtModel("lpflow_inputiso0p_1", 0.499), nullptr);
  EXPECT_NE(l.vtModel("lpflow_inputiso0p_1", 0.5), nullptr);
  EXPECT_NE(l.vtModel("lpflow_inputiso0p_1", 1.0), nullptr);
  EXPECT_EQ(l.vtModel("lpflow_inputiso0p_1", 1.001), nullptr);
  EXPECT_EQ(l.vtModel("lpflow_inputiso1n_1", 0.8), nullptr);
  EXPECT_NE(l.vtModelRegion("lpflow_inputiso0p_1", "0p5-1p0v"), nullptr);
  EXPECT_EQ(l.vtModelRegion("lpflow_inputiso0p_1", "below-0p5v"), nullptr);
  EXPECT_EQ(vtRegion(0.4999), "below-0p5v");
  EXPECT_EQ(vtRegion(1.0001), "above-1p0v");
}

TEST(LeftOut, GarbledRowsAndAMissingListFail) {
  const std::string head = test::leftOutTable("");
  auto code = [&](const std::string& rows) {
    try {
      LeftOutList::parse(head + rows, "u.md");
    } catch (const FlowError& e) {
      return e.code();
    }
    return 0;
  };
  EXPECT_EQ(code("| `liberty ss_n40C_1v28 nand2_1` | `g` | 1 % |\n"), 0);
  EXPECT_EQ(code("| `liberty ss_n40C_1v28 nand2_1` | `g` |\n"), 3601);        // no measured column
  EXPECT_EQ(code("| liberty ss_n40C_1v28 nand2_1 | `g` | 1 % |\n"), 3615);   // item not backquoted
  EXPECT_EQ(code("| `liberty ss_n40C_1v28 nand2_1` | g | 1 % |\n"), 3616);   // gate not backquoted
  EXPECT_EQ(code("| `liberty ss_n40C_1v28 nand2_1` | `g` | |\n"), 3617);     // no measured error
  EXPECT_EQ(code("| `lib ss_n40C_1v28` | `g` | 1 % |\n"), 3602);
  EXPECT_EQ(code("| `liberty ss_n40C_1v28 nand2_1 B` | `g` | 1 % |\n"), 3603);
  EXPECT_EQ(code("| `vt-model nand2_1 mid` | `g` | 1 % |\n"), 3604);
  EXPECT_EQ(code("| `vt-model nand2_1` | `g` | 1 % |\n"), 3607);
  EXPECT_EQ(code("| `pocv` | `g` | 1 % |\n"), 3608);
  try {
    LeftOutList::parse("## Left out\n\n| thing | gate | measured |\n", "u.md");
    ADD_FAILURE() << "a table without its header was read";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3605);
  }
  try {
    LeftOutList::read(std::string(JS_BINARY_DIR) + "/no-such-dir/unmet.md");
    ADD_FAILURE() << "a missing list was read as empty";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3600);
  }
  EXPECT_TRUE(LeftOutList::parse("# no section\n", "u.md").items().empty());
}

TEST(LeftOut, TheProjectListParses) {
  LeftOutList l = LeftOutList::readDefault();
  for (const auto& it : l.items()) EXPECT_FALSE(it.gate.empty()) << it.describe();
}
