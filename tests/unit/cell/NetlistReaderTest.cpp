// NetlistReader on the real kit netlist and on hand-written cases.
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "cell/Netlist.h"
#include "util/Error.h"

namespace js {
namespace {

std::string kitSpice() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string(root && *root ? root : "/opt/pdk") +
         "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

std::string casePath(const std::string& name) {
  return std::string(JS_SOURCE_DIR) + "/tests/cases/cell/" + name;
}

const Transistor* find(const Subckt& s, const std::string& name) {
  for (const Transistor& t : s.transistors)
    if (t.name == name) return &t;
  return nullptr;
}

TEST(NetlistReaderTest, KitInputIso0p) {
  Subckt s = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__lpflow_inputiso0p_1");
  EXPECT_EQ(s.name, "sky130_fd_sc_hd__lpflow_inputiso0p_1");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"}));
  ASSERT_EQ(s.transistors.size(), 8u);
  const Transistor* x2 = find(s, "X2");
  ASSERT_NE(x2, nullptr);
  EXPECT_EQ(x2->drain, "VGND");
  EXPECT_EQ(x2->gate, "a_207_413#");
  EXPECT_EQ(x2->source, "X");
  EXPECT_EQ(x2->bulk, "VNB");
  EXPECT_EQ(x2->model, "sky130_fd_pr__nfet_01v8");
  EXPECT_FALSE(x2->isPmos());
  EXPECT_NEAR(x2->w, 0.65e-6, 1e-15);
  EXPECT_NEAR(x2->l, 0.15e-6, 1e-15);
  const Transistor* x1 = find(s, "X1");
  ASSERT_NE(x1, nullptr);
  EXPECT_TRUE(x1->isPmos());
  EXPECT_NEAR(x1->w, 1.0e-6, 1e-15);  // written 1e+06u
  EXPECT_EQ(s.sourcePath, kitSpice());
  EXPECT_GT(s.sourceLine, 0);
  // Verbatim text: from the .subckt card through .ends, nothing else.
  EXPECT_EQ(s.text.rfind(".subckt sky130_fd_sc_hd__lpflow_inputiso0p_1 A SLEEP", 0), 0u);
  EXPECT_NE(s.text.find("X2 VGND a_207_413# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"),
            std::string::npos);
  EXPECT_EQ(s.text.substr(s.text.size() - 6), ".ends\n");
  EXPECT_EQ(s.text.find(".subckt", 1), std::string::npos);
}

TEST(NetlistReaderTest, KitOtherCells) {
  Subckt buf = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_8");
  EXPECT_EQ(buf.transistors.size(), 20u);
  Subckt inv = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_EQ(inv.transistors.size(), 5u);
  EXPECT_EQ(inv.pins, (std::vector<std::string>{"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"}));

  Subckt latch = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__lpflow_inputisolatch_1");
  EXPECT_EQ(latch.transistors.size(), 16u);
  const Transistor* x2 = find(latch, "X2");
  ASSERT_NE(x2, nullptr);
  EXPECT_EQ(x2->model, "sky130_fd_pr__special_nfet_01v8");
  EXPECT_FALSE(x2->isPmos());
  EXPECT_NEAR(x2->w, 0.36e-6, 1e-15);

  Subckt nand = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(nand.transistors.size(), 4u);
  EXPECT_EQ(nand.pins, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
}

TEST(NetlistReaderTest, KitPinContinuation) {
  // The kit wraps long .subckt pin lists with '+'.
  Subckt s = NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__sdfbbn_1");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"CLK_N", "D", "RESET_B", "SCD", "SCE", "SET_B", "VGND",
                                              "VNB", "VPB", "VPWR", "Q", "Q_N"}));
  EXPECT_NE(s.text.find("\n+ Q Q_N\n"), std::string::npos);
}

TEST(NetlistReaderTest, UnknownCellNamesCellAndFile) {
  try {
    NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__no_such_cell_1");
    FAIL() << "expected FlowError";
  } catch (const FlowError& e) {
    EXPECT_GE(e.code(), 100);
    EXPECT_LE(e.code(), 199);
    EXPECT_NE(e.line().find("sky130_fd_sc_hd__no_such_cell_1"), std::string::npos);
    EXPECT_NE(e.line().find(kitSpice()), std::string::npos);
  }
}

TEST(NetlistReaderTest, UnreadableFileNamesPath) {
  const std::string path = casePath("does_not_exist.spice");
  try {
    NetlistReader::readCell(path, "x");
    FAIL() << "expected FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), path);
    EXPECT_NE(std::string(e.what()).find(path), std::string::npos);
  }
  EXPECT_THROW(NetlistReader::readCell(casePath(""), "x"), FlowError);  // a directory
}

TEST(NetlistReaderTest, ContinuationCommentsAndSuffixes) {
  Subckt s = NetlistReader::readCell(casePath("continuation.spice"), "test_cont_nand");
  EXPECT_EQ(s.name, "test_cont_nand");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(s.sourceLine, 4);
  // The resistor stays in the text but is not a transistor.
  ASSERT_EQ(s.transistors.size(), 4u);
  EXPECT_NE(s.text.find("XR0 VGND Y"), std::string::npos);
  EXPECT_EQ(s.text.rfind(".SUBCKT test_cont_nand A\n+ B VGND VNB\n* a comment", 0), 0u);
  EXPECT_EQ(s.text.substr(s.text.size() - 21), ".Ends test_cont_nand\n");

  const Transistor& x0 = s.transistors[0];
  EXPECT_EQ(x0.name, "X0");
  EXPECT_TRUE(x0.isPmos());
  EXPECT_NEAR(x0.w, 1.0e-6, 1e-15);
  EXPECT_NEAR(x0.l, 0.15e-6, 1e-15);

  const Transistor& x1 = s.transistors[1];  // "w = 1.0 l=150m" (milli), inline $ comment
  EXPECT_NEAR(x1.w, 1.0e-6, 1e-15);
  EXPECT_NEAR(x1.l, 0.15e-6, 1e-15);

  const Transistor& x2 = s.transistors[2];  // split over three lines with a comment
  EXPECT_EQ(x2.drain, "VGND");
  EXPECT_EQ(x2.gate, "B");
  EXPECT_EQ(x2.source, "a_113_47#");
  EXPECT_EQ(x2.bulk, "VNB");
  EXPECT_EQ(x2.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_NEAR(x2.w, 0.65e-6, 1e-15);
  EXPECT_NEAR(x2.l, 0.15e-6, 1e-15);

  const Transistor& m3 = s.transistors[3];  // M card, upper-case W/L, no suffix
  EXPECT_EQ(m3.name, "M3");
  EXPECT_NEAR(m3.w, 0.65e-6, 1e-15);
  EXPECT_NEAR(m3.l, 0.15e-6, 1e-15);

  Subckt other = NetlistReader::readCell(casePath("continuation.spice"), "TEST_OTHER");
  EXPECT_EQ(other.transistors.size(), 1u);
}

TEST(NetlistReaderTest, ExplicitAndDeclaredScale) {
  const std::string text =
      ".subckt s A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u\n.ends\n";
  Subckt unscaled = NetlistReader::parseSubckt(text, "s", "mem", 1.0);
  EXPECT_NEAR(unscaled.transistors[0].w, 0.42e-6, 1e-15);
  Subckt kit = NetlistReader::parseSubckt(text, "s", "mem");
  EXPECT_NEAR(kit.transistors[0].w, 0.42e-12, 1e-21);  // kit default scale 1e-6
  Subckt declared = NetlistReader::parseSubckt(".OPTIONS scale=1\n" + text, "s", "mem");
  EXPECT_NEAR(declared.transistors[0].w, 0.42e-6, 1e-15);
}

// Issue 50: the widest transistor of a model (the V/T model takes its device
// law from it), whichever card comes first: 0.65 um over 0.42 um for the
// nfet; a wider pfet is another model.
TEST(NetlistReaderTest, WidestTransistorOfAModelInBothOrders) {
  const std::string narrow = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u\n",
                    wide = "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u\n",
                    pfet = "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u\n";
  for (bool wideFirst : {false, true}) {
    Subckt s = NetlistReader::parseSubckt(".subckt s A B Y\n" + pfet + (wideFirst ? wide + narrow : narrow + wide) + ".ends\n",
                                          "s", "mem", 1.0);
    const Transistor* n = s.widest("sky130_fd_pr__nfet_01v8");
    ASSERT_NE(n, nullptr);
    EXPECT_EQ(n->name, "X1") << wideFirst;
    EXPECT_NEAR(n->w, 0.65e-6, 1e-15) << wideFirst;
    EXPECT_EQ(s.widest("sky130_fd_pr__pfet_01v8_hvt")->name, "X2");
    EXPECT_EQ(s.widest("sky130_fd_pr__pfet_01v8"), nullptr);
  }
}

TEST(NetlistReaderTest, NumberSuffixes) {
  double v = 0;
  ASSERT_TRUE(NetlistReader::parseNumber("420000u", v));
  EXPECT_DOUBLE_EQ(v, 0.42);
  ASSERT_TRUE(NetlistReader::parseNumber("1e+06u", v));
  EXPECT_DOUBLE_EQ(v, 1.0);
  ASSERT_TRUE(NetlistReader::parseNumber("3n", v));
  EXPECT_DOUBLE_EQ(v, 3e-9);
  ASSERT_TRUE(NetlistReader::parseNumber("2M", v));
  EXPECT_DOUBLE_EQ(v, 2e-3);
  ASSERT_TRUE(NetlistReader::parseNumber("2Meg", v));
  EXPECT_DOUBLE_EQ(v, 2e6);
  ASSERT_TRUE(NetlistReader::parseNumber("1.5k", v));
  EXPECT_DOUBLE_EQ(v, 1500.0);
  ASSERT_TRUE(NetlistReader::parseNumber("4.7E-3", v));
  EXPECT_DOUBLE_EQ(v, 4.7e-3);
  ASSERT_TRUE(NetlistReader::parseNumber("+5", v));
  EXPECT_DOUBLE_EQ(v, 5.0);
  ASSERT_TRUE(NetlistReader::parseNumber("10pF", v));
  EXPECT_DOUBLE_EQ(v, 10e-12);
  EXPECT_FALSE(NetlistReader::parseNumber("u", v));
  EXPECT_FALSE(NetlistReader::parseNumber("4x2u", v));
  EXPECT_FALSE(NetlistReader::parseNumber("", v));
}

TEST(NetlistReaderTest, MalformedCardsNameFileAndLine) {
  const std::string path = casePath("malformed.spice");
  auto whereOf = [&](const std::string& cell) -> std::string {
    try {
      NetlistReader::readCell(path, cell);
    } catch (const FlowError& e) {
      EXPECT_GE(e.code(), 100);
      EXPECT_LE(e.code(), 199);
      return e.where();
    }
    return "no error";
  };
  EXPECT_EQ(whereOf("bad_width"), path + ":3");
  EXPECT_EQ(whereOf("no_length"), path + ":6");
  EXPECT_EQ(whereOf("short_mos"), path + ":9");
  EXPECT_EQ(whereOf("no_ends"), path + ":11");
  EXPECT_THROW(NetlistReader::parseSubckt("+ X\n", "x", "mem"), FlowError);
}

}  // namespace
}  // namespace js
