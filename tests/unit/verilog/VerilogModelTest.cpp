// Verilog models with specify blocks (src/verilog/VerilogModelWriter):
//  - a hand-made multiplexer with when arcs: `if (...)` paths, delays read
//    from the tables at the stated slew and load, Icarus compiles it;
//  - the 7 lab cells from our lab-nominal Liberty (product path, shared test
//    cache): Icarus -gspecify compiles every module with no message, with
//    and without USE_POWER_PINS; the latch's timing checks parse (Icarus
//    names each as unsupported when the guard is lifted);
//  - a simulation per cell: every arc and output edge is driven and the
//    output changes exactly the specify delay after the input (1 fs units).
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <regex>

#include "LabLibrary.h"
#include "TestSupport.h"
#include "app/Command.h"
#include "liberty/LibertyFunction.h"
#include "liberty/LibertyLibrary.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verilog/VerilogModelWriter.h"

using namespace js;

namespace {

const std::string kMux = test::casesDir() + "/verilog/when_mux.lib";

bool onPath(const std::string& tool) { return std::system(("command -v " + tool + " >/dev/null 2>&1").c_str()) == 0; }

// iverilog -gspecify on `files` in `dir`; returns its exit status, output in `log`.
int icarus(const std::string& dir, const std::string& files, const std::string& defines, std::string& log) {
  return test::runShell("cd " + dir + " && iverilog -gspecify " + defines + " -o sim.vvp " + files, log);
}

std::string labLib() {
  static std::string lib = test::labLibrary("js_verilog_lab", "lab-nominal");
  return lib;
}

// Levels of the other inputs under which `related` moves `pin` and `when` holds.
bool sensitise(const LibCell& cell, const LibertyFunction& f, const SpecifyPath& p, std::map<std::string, bool>& lv) {
  std::vector<std::string> others;
  for (const LibPin* i : cell.inputs())
    if (i->name != p.relatedPin) others.push_back(i->name);
  for (unsigned m = 0; m < (1u << others.size()); ++m) {
    lv.clear();
    for (size_t k = 0; k < others.size(); ++k) lv[others[k]] = (m >> k) & 1;
    lv[p.relatedPin] = false;
    if (!p.when.empty() && !LibertyFunction::parse(p.when, "when").eval(lv)) continue;
    bool a = f.eval(lv);
    lv[p.relatedPin] = true;
    if (!p.when.empty() && !LibertyFunction::parse(p.when, "when").eval(lv)) continue;
    if (f.eval(lv) != a) {
      lv[p.relatedPin] = false;
      return true;
    }
  }
  return false;
}

struct Expect {
  std::string label;
  double delay;   // ns as written
};

// A testbench that drives every path of one cell, both output edges.
std::string bench(const LibCell& cell, const std::vector<SpecifyPath>& paths, std::vector<Expect>& expect) {
  std::ostringstream tb;
  tb << "`timescale 1ns / 1fs\nmodule tb;\n  real t0;\n";
  std::string conns;
  for (const auto& p : cell.pins) {
    if (p.direction == "input") tb << "  reg " << p.name << " = 0;\n";
    else tb << "  wire " << p.name << ";\n";
    conns += (conns.empty() ? "" : ", ") + std::string(".") + p.name + "(" + p.name + ")";
  }
  tb << "  " << cell.name << " dut (" << conns << ");\n  initial #10000 $finish;\n  initial begin\n";
  auto set = [&](const std::map<std::string, bool>& lv) {
    for (const auto& [n, v] : lv) tb << "    " << n << " = " << v << ";\n";
    tb << "    #5;\n";
  };
  auto edge = [&](const std::string& in, bool v, const std::string& out, const std::string& label, double delay) {
    tb << "    t0 = $realtime; " << in << " = " << v << "; @(" << out << "); $display(\"JS_DELAY " << label
       << " %0.6f\", $realtime - t0);\n    #5;\n";
    expect.push_back({label, delay});
  };
  for (const auto& p : paths) {
    const LibPin* out = cell.pin(p.pin);
    if (p.edge.empty() && !cell.hasLatch) {
      LibertyFunction f = LibertyFunction::parse(out->function, cell.name);
      std::map<std::string, bool> lv;
      if (!sensitise(cell, f, p, lv)) {
        ADD_FAILURE() << cell.name << " " << p.relatedPin << "->" << p.pin << " cannot be sensitised";
        continue;
      }
      set(lv);
      bool low = f.eval(lv);
      lv[p.relatedPin] = true;
      bool high = f.eval(lv);
      std::string base = p.relatedPin + "->" + p.pin + (p.when.empty() ? "" : " when " + p.when);
      edge(p.relatedPin, true, p.pin, base + (high ? " rise" : " fall"), high ? p.rise : p.fall);
      edge(p.relatedPin, false, p.pin, base + (low ? " rise" : " fall"), low ? p.rise : p.fall);
    } else if (p.edge.empty()) {   // the latch's data path: transparent
      set({{cell.latch.enable, true}, {cell.latch.dataIn, false}});
      edge(cell.latch.dataIn, true, p.pin, p.relatedPin + "->" + p.pin + " rise", p.rise);
      edge(cell.latch.dataIn, false, p.pin, p.relatedPin + "->" + p.pin + " fall", p.fall);
    } else {   // the enable's edge: close, move D, open
      for (bool v : {true, false}) {
        set({{cell.latch.enable, true}, {cell.latch.dataIn, !v}});
        set({{cell.latch.enable, false}});
        set({{cell.latch.dataIn, v}});
        edge(cell.latch.enable, true, p.pin, "posedge " + p.relatedPin + "->" + p.pin + (v ? " rise" : " fall"),
             v ? p.rise : p.fall);
      }
    }
  }
  tb << "    $finish;\n  end\nendmodule\n";
  return tb.str();
}

}  // namespace

TEST(VerilogModel, WhenArcsBecomeConditionalPaths) {
  LibertyLibrary lib = LibertyLibrary::read(kMux);
  VerilogModelWriter w(lib);   // 0.1 ns, 0.005 pF: v = base + 0.1 + 0.1
  std::string v = w.module("js_mux2");
  EXPECT_NE(v.find("if (~S) (A0 +=> X) = (0.250, 0.260);"), std::string::npos) << v;
  EXPECT_NE(v.find("if (S) (A1 +=> X) = (0.260, 0.270);"), std::string::npos) << v;
  EXPECT_NE(v.find("if ((~A0 & A1)) (S +=> X) = (0.270, 0.280);"), std::string::npos) << v;
  EXPECT_NE(v.find("if ((A0 & ~A1)) (S -=> X) = (0.280, 0.290);"), std::string::npos) << v;
  EXPECT_NE(v.find("assign X = (VPWR === 1'b1 && VGND === 1'b0) ? ((A0 & ~S) | (A1 & S)) : 1'bx;"),
            std::string::npos)
      << v;
  // another default point: slew 0.05 ns, load 0.001 pF
  VerilogModelWriter w2(lib, {0.05e-9, 1e-15});
  EXPECT_NE(w2.module("js_mux2").find("if (~S) (A0 +=> X) = (0.120, 0.130);"), std::string::npos);
  try {
    w.module("nope");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2020);
  }
}

TEST(VerilogModel, CommandWritesModelsIcarusReadsThem) {
  ASSERT_TRUE(onPath("iverilog")) << "iverilog (Icarus Verilog) is not on PATH";
  const std::string dir = "js_verilog_mux";
  std::system(("rm -rf " + dir).c_str());
  ASSERT_EQ(test::callCommand({"verilog", "--lib", kMux, "--out", dir}), 0);
  ASSERT_TRUE(fileExists(dir + "/js_mux2.v"));
  for (const char* d : {"", "-DUSE_POWER_PINS"}) {
    std::string log;
    EXPECT_EQ(icarus(dir, "js_mux2.v", d, log), 0) << log;
    EXPECT_EQ(log, "") << d;
  }
  try {
    test::callCommand({"verilog", "--lib", kMux});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 34);
    EXPECT_NE(e.line().find("--out is required"), std::string::npos);
  }
}

TEST(VerilogModel, LabCellsCompileAndMeetTheirSpecifyDelays) {
  ASSERT_TRUE(onPath("iverilog")) << "iverilog (Icarus Verilog) is not on PATH";
  std::string libPath = labLib();
  LibertyLibrary lib = LibertyLibrary::read(libPath);
  ASSERT_EQ(lib.cells().size(), 7u);
  const std::string dir = "js_verilog_lab/models";
  std::system(("rm -rf " + dir).c_str());
  ASSERT_EQ(test::callCommand({"verilog", "--lib", libPath, "--out", dir}), 0);
  std::string all;
  for (const auto& c : lib.cells()) all += " " + c.first + ".v";
  for (const char* d : {"", "-DUSE_POWER_PINS"}) {
    std::string log;
    EXPECT_EQ(icarus(dir, all, d, log), 0) << log;
    EXPECT_EQ(log, "") << "Icarus messages " << d;
  }
  // The latch's checks are hidden from Icarus only because it ignores them:
  // with the guard lifted it parses each one and names it unsupported.
  const std::string latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  std::string text;
  ASSERT_TRUE(readFile(dir + "/" + latch + ".v", text));
  VerilogModelWriter writer(lib);
  auto checks = writer.checks(latch);
  ASSERT_EQ(checks.size(), 5u);   // setup and hold per D edge, high pulse width
  size_t lines = 0;
  for (const char* k : {"$setuphold(", "$setup(", "$hold(", "$width("})
    for (size_t at = text.find(k); at != std::string::npos; at = text.find(k, at + 1)) ++lines;
  EXPECT_EQ(lines, 3u) << text;   // 2 $setuphold (one limit negative each) + 1 $width
  std::string lifted = std::regex_replace(text, std::regex("`ifndef __ICARUS__\n|`endif\n(?=    endspecify)"), "");
  writeFileAtomic(dir + "/lifted.v", lifted);
  std::string log;
  EXPECT_EQ(icarus(dir, "lifted.v", "", log), 0) << log;
  size_t unsupported = 0;
  for (const auto& l : split(log, '\n')) unsupported += l.find("Timing checks are not supported") != std::string::npos;
  EXPECT_EQ(unsupported, lines) << log;

  // One simulation per cell: each output edge after exactly its specify delay.
  for (const auto& [name, cell] : lib.cells()) {
    SCOPED_TRACE(name);
    std::vector<Expect> expect;
    auto paths = writer.paths(name);
    ASSERT_FALSE(paths.empty());
    writeFileAtomic(dir + "/tb_" + name + ".v", bench(cell, paths, expect));
    std::string out;
    ASSERT_EQ(icarus(dir, "tb_" + name + ".v " + name + ".v", "", out), 0) << out;
    EXPECT_EQ(out, "");
    ASSERT_EQ(test::runShell("cd " + dir + " && vvp -n sim.vvp", out), 0) << out;
    std::vector<double> seen;
    for (const auto& l : split(out, '\n'))
      if (l.rfind("JS_DELAY ", 0) == 0) seen.push_back(std::atof(l.substr(l.rfind(' ') + 1).c_str()));
    ASSERT_EQ(seen.size(), expect.size()) << out;
    for (size_t k = 0; k < expect.size(); ++k)
      EXPECT_NEAR(seen[k], std::atof(VerilogModelWriter::ns(expect[k].delay).c_str()), 0.5e-6) << expect[k].label;
  }
}
