// SDF from our Liberty (src/sdf/SdfWriter) and the checks around it
// (src/verify/SdfCheck):
//  - exact values on a hand-made library whose tables are planes (any
//    bilinear interpolation is exact): net load from the fan-out's rise/fall
//    capacitance, slews propagated as max/min over the driving arcs, COND
//    for when arcs, extrapolation flagged, loops and unknown cells refused;
//  - the gated-clock design (tests/cases/sdf/gated_clock.sv) synthesised by
//    Yosys onto our lab-nominal Liberty (product path, shared test cache):
//    every IOPATH within 2 % of OpenSTA's write_sdf, OpenSTA read_sdf with
//    zero warnings and every cell arc annotated, report_checks equal to our
//    path sum within 1 ps, and Icarus -gspecify with $sdf_annotate giving
//    the clock's arrival at every latch enable exactly.
#include <gtest/gtest.h>

#include <cmath>

#include "LabLibrary.h"
#include "TestSupport.h"
#include "app/Command.h"
#include "liberty/LibertyLibrary.h"
#include "sdf/GateNetlist.h"
#include "sdf/SdfReader.h"
#include "sdf/SdfWriter.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/SdfCheck.h"

using namespace js;

namespace {

const std::string kMuxLib = test::casesDir() + "/verilog/when_mux.lib";
const std::string kMuxPair = test::casesDir() + "/sdf/mux_pair.v";

bool onPath(const std::string& tool) { return std::system(("command -v " + tool + " >/dev/null 2>&1").c_str()) == 0; }

// when_mux.lib: v = base + slew + 20 * load (ns, pF); bases per arc in file order.
constexpr double kCellRise[] = {0.05, 0.06, 0.07, 0.08};
constexpr double kRiseTrans[] = {0.025, 0.03, 0.035, 0.04};

}  // namespace

TEST(SdfWriter, ExactValuesOnPlaneTables) {
  LibertyLibrary lib = LibertyLibrary::read(kMuxLib);
  GateNetlist n = GateNetlist::read(kMuxPair);
  SdfOptions o;   // 0.05 ns at the inputs, no output load
  SdfWriter w(lib, n, o);
  const double capA0Rise = 0.00202, capA0Fall = 0.00198;   // pF, u2/A0 loads net m
  EXPECT_NEAR(w.load("m", true), capA0Rise * 1e-12, 1e-21);
  EXPECT_NEAR(w.load("m", false), capA0Fall * 1e-12, 1e-21);
  // u1 A0->X rise: slew 0.05, load m
  const SdfIoPath* p = w.ioPath("u1", "A0", "X");
  ASSERT_NE(p, nullptr);
  EXPECT_NEAR(p->rise.v[1], (kCellRise[0] + 0.05 + 20 * capA0Rise) * 1e-9, 1e-18);
  // slew at m (rise): max / min of the four arcs' rise_transition
  EXPECT_NEAR(w.slew("m", true, 1), (kRiseTrans[3] + 0.05 + 20 * capA0Rise) * 1e-9, 1e-18);
  EXPECT_NEAR(w.slew("m", true, 0), (kRiseTrans[0] + 0.05 + 20 * capA0Rise) * 1e-9, 1e-18);
  // u2 A0->X rise reads those slews at zero load (off the axis: extrapolated)
  p = w.ioPath("u2", "A0", "X");
  ASSERT_NE(p, nullptr);
  EXPECT_NEAR(p->rise.v[1], (kCellRise[0] + w.slew("m", true, 1) * 1e9) * 1e-9, 1e-18);
  EXPECT_NEAR(p->rise.v[0], (kCellRise[0] + w.slew("m", true, 0) * 1e9) * 1e-9, 1e-18);
  EXPECT_FALSE(w.extrapolations().empty());
  for (const auto& e : w.extrapolations()) EXPECT_NE(e.find("mux_pair/u2"), std::string::npos) << e;
  std::string text = w.text();
  EXPECT_NE(text.find("(COND ~S (IOPATH A0 X "), std::string::npos) << text;
  EXPECT_NE(text.find("(COND (A0 & ~A1) (IOPATH S X "), std::string::npos) << text;
  // read back: two instances x four arcs
  SdfFile f = SdfReader::parse(text, "mux.sdf");
  EXPECT_EQ(f.design, "mux_pair");
  EXPECT_EQ(f.entries.size(), 8u);
  // with faster inputs and 1 fF on the output every lookup lies on the axes
  o.inputSlew = 0.01e-9;
  o.outputLoad = 1e-15;
  SdfWriter onAxes(lib, n, o);
  EXPECT_TRUE(onAxes.extrapolations().empty()) << onAxes.extrapolations().front();
}

TEST(SdfWriter, RefusesLoopsAndUnknownCells) {
  LibertyLibrary lib = LibertyLibrary::read(kMuxLib);
  GateNetlist loop = GateNetlist::parse(
      "module l(a, y);\n input a;\n output y;\n wire m;\n"
      " js_mux2 u1 (.A0(y), .A1(a), .S(a), .X(m));\n js_mux2 u2 (.A0(m), .A1(a), .S(a), .X(y));\nendmodule\n",
      "loop.v");
  try {
    SdfWriter w(lib, loop);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2041);
    EXPECT_NE(e.line().find("u1 u2"), std::string::npos) << e.line();
  }
  GateNetlist other = GateNetlist::parse("module o(a, y);\n input a;\n output y;\n inv u1 (.A(a), .Y(y));\nendmodule\n",
                                         "other.v");
  try {
    SdfWriter w(lib, other);
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2040);
    EXPECT_EQ(e.where(), "o/u1");
  }
}

TEST(SdfCheck, ComparisonFindsTheWorstValue) {
  SdfFile a = SdfReader::parse(
      "(DELAYFILE (CELL (CELLTYPE \"c\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100::0.100) (0.200::0.200))))))",
      "a.sdf");
  SdfFile b = SdfReader::parse(
      "(DELAYFILE (CELL (CELLTYPE \"c\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100::0.103) (0.200::0.200))))))",
      "b.sdf");
  SdfComparison c = SdfCheck::compare(a, b);
  EXPECT_EQ(c.iopaths, 1u);
  EXPECT_EQ(c.values, 4u);
  EXPECT_EQ(c.worst.key, "u1 IOPATH A Y rise max");
  EXPECT_NEAR(c.worst.relative(), 0.003 / 0.103, 1e-12);
  EXPECT_FALSE(c.pass(0.02));
  EXPECT_EQ(c.over.size(), 1u);
}

// Issue 50: the largest |value| of the INTERCONNECT entries, whichever entry
// and end of the triple hold it (0.018 ns against 0.002 ns, both orders).
TEST(SdfReaderInterconnect, LargestValueInBothOrders) {
  for (bool largeFirst : {false, true}) {
    const std::string small = "(INTERCONNECT u1/Y u2/A (0.001::0.002) (0.001::0.002))",
                      large = "(INTERCONNECT u1/Y u3/A (-0.018::0.004) (0.003::0.005))";
    SdfFile f = SdfReader::parse("(DELAYFILE (CELL (CELLTYPE \"top\") (INSTANCE) (DELAY (ABSOLUTE " +
                                     (largeFirst ? large + " " + small : small + " " + large) + "))))",
                                 "wires.sdf");
    EXPECT_EQ(f.interconnects, 2u);
    EXPECT_DOUBLE_EQ(f.maxInterconnect, 0.018) << largeFirst;
  }
}

TEST(SdfCheck, GatedClockAgainstOpenStaAndIcarus) {
  for (const char* tool : {"yosys", "sta", "iverilog", "vvp"}) ASSERT_TRUE(onPath(tool)) << tool << " is not on PATH";
  const std::string lib = test::labLibrary("js_sdf_lab", "lab-nominal");
  const std::string dir = "js_sdf_lab/gated";
  makeDirs(dir);
  const std::string netlist = dir + "/gated_clock.v";
  std::string log;
  ASSERT_EQ(test::runShell("JS_LIBERTY=" + lib + " JS_NETLIST=" + netlist + " yosys -q -c " + test::sourceDir() +
                               "/tcl/yosys_gated_clock.tcl",
                           log),
            0)
      << log;
  GateNetlist gates = GateNetlist::read(netlist);
  for (const char* inst : {"u_clk_inv", "u_en_latch", "u_gate", "u_gate_inv", "u_clk_tree", "u_iso0", "u_iso1", "u_iso2"})
    EXPECT_NE(gates.instance(inst), nullptr) << inst << " was not kept";
  // the product path: joulescale sdf (full, delay-only) with the options of make sdf
  const std::vector<std::string> opts = {"--input-slew", "0.05", "--output-load", "0.005"};
  auto sdfCommand = [&](const std::string& out, bool delaysOnly) {
    std::vector<std::string> a = {"sdf", "--netlist", netlist, "--lib", lib, "--out", out};
    a.insert(a.end(), opts.begin(), opts.end());
    if (delaysOnly) a.push_back("--delays-only");
    return test::callCommand(a);
  };
  ASSERT_EQ(sdfCommand(dir + "/ours.sdf", false), 0);
  ASSERT_EQ(sdfCommand(dir + "/ours.delays.sdf", true), 0);
  LibertyLibrary library = LibertyLibrary::read(lib);
  SdfOptions o;
  o.inputSlew = 0.05e-9;
  o.outputLoad = 0.005e-12;
  SdfWriter ours(library, gates, o);
  std::string text;
  ASSERT_TRUE(readFile(dir + "/ours.sdf", text));
  EXPECT_EQ(text, ours.text());
  EXPECT_TRUE(ours.extrapolations().empty());
  SdfFile mine = SdfReader::read(dir + "/ours.sdf");
  EXPECT_EQ(mine.entries.size(), 35u + 25u);   // 35 IOPATHs; 5 latches x (2 setup, 2 hold, 1 width)

  // 1. every IOPATH value within 2 % of OpenSTA's write_sdf
  SdfComparison cmp = SdfCheck::compare(mine, SdfReader::read(SdfCheck::openStaSdf(lib, netlist, gates.top(), o, dir + "/write_sdf")));
  EXPECT_TRUE(cmp.missing.empty()) << cmp.missing.front();
  EXPECT_EQ(cmp.iopaths, 35u);
  EXPECT_LE(cmp.worst.relative(), 0.02) << cmp.worst.key;
  EXPECT_EQ(cmp.checks, 25u);
  // 2. read_sdf: zero warnings (StaSession throws on any), all cell arcs annotated
  AnnotationResult ann = SdfCheck::annotate(lib, netlist, gates, dir + "/ours.sdf", ours, "clk", "q_out[0]", dir + "/read_sdf");
  EXPECT_EQ(ann.notAnnotated, 0u);
  ASSERT_EQ(ann.paths.size(), 2u);
  for (const auto& p : ann.paths) {
    EXPECT_EQ(p.stages.size(), 5u);   // gate, gate_inv, clk_tree, latch, isolation
    EXPECT_NEAR(p.staArrival, p.ourSum, 1e-12);
    EXPECT_GT(p.ourSum, 0.1e-9);
  }
  // 3. Icarus: the gated clock at every latch enable, exactly our path sum
  IcarusResult ica = SdfCheck::icarus(library, netlist, gates, dir + "/ours.delays.sdf", ours, "clk", dir + "/icarus");
  EXPECT_TRUE(ica.clean()) << ica.compileLog << ica.runLog;
  ASSERT_EQ(ica.arrivals.size(), 10u);   // 5 latch enables x 2 clock edges
  for (const auto& a : ica.arrivals) {
    EXPECT_GT(a.expected, 0) << a.pin;
    EXPECT_NEAR(a.simulated, a.expected, 0.5e-15) << a.pin << (a.clockRises ? " clock rise" : " clock fall");
  }
}

TEST(SdfCommand, WritesAtomicallyAndRefusesStaleFiles) {
  const std::string dir = "js_sdf_command";
  makeDirs(dir);
  const std::string sdf = dir + "/mux.sdf", delays = dir + "/mux.delays.sdf";
  ASSERT_EQ(test::callCommand({"sdf", "--netlist", kMuxPair, "--lib", kMuxLib, "--out", sdf}), 0);
  ASSERT_EQ(test::callCommand({"sdf", "--netlist", kMuxPair, "--lib", kMuxLib, "--out", delays, "--delays-only"}),
            0);
  std::string text;
  ASSERT_TRUE(readFile(sdf, text));
  EXPECT_NE(text.find("(DESIGN \"mux_pair\")"), std::string::npos);
  try {
    test::callCommand({"sdf", "--netlist", kMuxPair, "--out", sdf});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 31);
  }
  // sdf-check only checks the files these inputs and options write
  try {
    test::callCommand({"sdf-check", "--netlist", kMuxPair, "--lib", kMuxLib, "--sdf", sdf,
                                      "--sdf-delays", delays, "--clock", "s", "--to", "y", "--work", dir,
                                      "--input-slew", "0.07"});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2083);
    EXPECT_EQ(e.where(), sdf);
  }
}
