// Shared helpers for the unit tests.
#pragma once
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js::test {

// The hand-made inverter of the Liberty writer's cases (tests/cases/liberty/writer):
// pins, function and its one arc A -> Y.
inline CellModel miniInverter() {
  CellModel m;
  m.name = "sky130_fd_sc_hd__mini_inv";
  m.pins = {{"A", PinRole::Input},  {"VGND", PinRole::PrimaryGround}, {"VNB", PinRole::PWell},
            {"VPB", PinRole::NWell}, {"VPWR", PinRole::PrimaryPower},  {"Y", PinRole::Output}};
  m.inputs = {"A"};
  m.outputs = {"Y"};
  OutputFunction f;
  f.pin = "Y";
  f.function = "(!A)";
  f.truth = {1, 0};
  m.functions = {f};
  m.arcs = {TimingArc{"Y", "A", "combinational", "negative_unate", "", {}}};
  return m;
}

inline std::string sourceDir() { return JS_SOURCE_DIR; }
inline std::string casesDir() { return sourceDir() + "/tests/cases"; }
// Run cache shared by the tests that run ngspice (JS_TEST_CACHE or build/test-cache).
inline std::string testCache() {
  if (const char* c = std::getenv("JS_TEST_CACHE")) return c;
  return std::string(JS_BINARY_DIR) + "/test-cache";
}
inline std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  return (p && *p) ? p : "/opt/pdk";
}

// Runs a shell command; its exit status, with stdout and stderr in `output`.
inline int runShell(const std::string& cmd, std::string& output) {
  output.clear();
  FILE* p = ::popen((cmd + " 2>&1").c_str(), "r");
  if (!p) return -1;
  char buf[4096];
  size_t n;
  while ((n = std::fread(buf, 1, sizeof buf, p)) > 0) output.append(buf, n);
  int st = ::pclose(p);
  return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}

// A shell prefix under which python3 cannot import matplotlib: `dir` gets a
// package of that name that raises ImportError, first on PYTHONPATH.  It
// reaches only the command the test runs behind it (no switch in the product).
inline std::string withoutMatplotlib(const std::string& dir) {
  makeDirs(dir + "/matplotlib");
  writeFileAtomic(dir + "/matplotlib/__init__.py", "raise ImportError('matplotlib hidden by the test')\n");
  return "PYTHONPATH=" + shellQuote(dir) + "${PYTHONPATH:+:$PYTHONPATH} ";
}

// Compares `text` with the golden file tests/cases/<rel>.  The text produced
// is always left in build/golden-actual/<rel>; only `make golden` (after a
// review) copies those over the goldens -- a test run never rewrites one.
inline ::testing::AssertionResult matchesGolden(const std::string& text, const std::string& rel) {
  std::string actual = std::string(JS_BINARY_DIR) + "/golden-actual/" + rel;
  std::string out;
  runShell("mkdir -p \"$(dirname '" + actual + "')\"", out);
  if (FILE* f = std::fopen(actual.c_str(), "w")) {
    std::fwrite(text.data(), 1, text.size(), f);
    std::fclose(f);
  }
  std::string golden;
  if (FILE* f = std::fopen((casesDir() + "/" + rel).c_str(), "r")) {
    char buf[65536];
    size_t n;
    while ((n = std::fread(buf, 1, sizeof buf, f)) > 0) golden.append(buf, n);
    std::fclose(f);
  } else {
    return ::testing::AssertionFailure() << "no golden tests/cases/" << rel;
  }
  if (text == golden) return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << "differs from tests/cases/" << rel << "; the new text is in " << actual
                                       << " (`make golden` copies it over after review)";
}


// Calls a registered command's entry point with these arguments (args[0] is
// the command word); its FlowError reaches the test.
inline int callCommand(std::vector<std::string> args) {
  const Command* command = CommandRegistry::find(args.at(0));
  if (!command) throw std::runtime_error("no command " + args.at(0));
  std::vector<char*> argv;
  for (auto& a : args) argv.push_back(a.data());
  return command->run(int(argv.size()), argv.data());
}

// Runs a command as main() does (a FlowError becomes its exit code), with its stderr in `err`.
inline int dispatchCaptured(std::vector<std::string> args, std::string& err) {
  std::vector<char*> argv;
  for (auto& a : args) argv.push_back(a.data());
  ::testing::internal::CaptureStderr();
  int rc = dispatchCommand(int(argv.size()), argv.data());
  err = ::testing::internal::GetCapturedStderr();
  return rc;
}

// reports/unmet.md's "Left out" table with these rows (corner/LeftOut.h reads it).
inline std::string leftOutTable(const std::string& rows) {
  return std::string("## Left out\n\n| item | gate | measured | bound | command | reason |\n|---|---|---|---|---|---|\n") + rows;
}

// A corner that only names itself (what LeftOutList matches on).
inline Corner namedCorner(const std::string& name, const std::string& netlist = "kit") {
  Corner c;
  c.name = name;
  c.netlist = netlist;
  return c;
}

// The FlowError code `f` throws; 0 when it throws none.
inline int flowErrorCode(const std::function<void()>& f) {
  try {
    f();
  } catch (const FlowError& e) {
    return e.code();
  }
  return 0;
}

}  // namespace js::test
