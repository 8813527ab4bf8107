// Slew-row parts of a session (issue 18): which rows a part holds, where
// leakage goes, the join order, and `joulescale join` refusing what is not
// one complete split.  Starts no simulator.
#include <gtest/gtest.h>

#include <cstdio>
#include <functional>

#include "TestSupport.h"
#include "flow/SlewPart.h"
#include "measure/ConstraintRow.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
using test::flowErrorCode;

Measurement row(const std::string& table, const std::string& measure, double slew, double load, double value) {
  Measurement r;
  r.cell = "sky130_fd_sc_hd__nand2_1";
  r.pin = "Y";
  r.relatedPin = table == "leakage_power" ? "" : "A";
  r.timingType = table == "leakage_power" ? "" : "combinational";
  r.table = table;
  r.vdd = 1.8;
  r.temp = 25;
  r.process = "tt";
  r.inputNetTransition = slew;
  r.totalOutputNetCapacitance = load;
  r.value = value;
  r.unit = table == "leakage_power" ? "W" : "s";
  r.status = "ok";
  r.measure = measure;
  return r;
}
}  // namespace

TEST(SlewPart, ParseAndRowsAreStrided) {
  SlewPart p = SlewPart::parse("2/3");
  EXPECT_EQ(p.index, 1);
  EXPECT_EQ(p.count, 3);
  EXPECT_EQ(p.tag(), "part-2-of-3");
  EXPECT_EQ(p.rows(13), (std::vector<size_t>{1, 4, 7, 10}));
  CharGrid g{{1, 2, 3, 4, 5, 6, 7}, {10, 20}};
  CharGrid sub = p.subGrid(g);
  EXPECT_EQ(sub.slews, (std::vector<double>{2, 5}));
  EXPECT_EQ(sub.loads, g.loads);
  // Exactly one part of a split holds leakage: the one with the slowest row.
  for (size_t ns : {1u, 7u, 13u}) {
    int holders = 0;
    for (int k = 0; k < 3 && size_t(k) < ns; ++k) {
      SlewPart q{k, 3};
      if (q.holdsLeakage(ns)) {
        ++holders;
        EXPECT_EQ(q.rows(ns).back(), ns - 1);
      }
    }
    EXPECT_EQ(holders, 1) << ns;
  }
  EXPECT_TRUE(SlewPart{}.whole());
  EXPECT_EQ(SlewPart{}.rows(7).size(), 7u);
}

TEST(SlewPart, ParseRefusals) {
  EXPECT_EQ(flowErrorCode([] { SlewPart::parse("3"); }), 2301);
  EXPECT_EQ(flowErrorCode([] { SlewPart::parse("0/3"); }), 2301);
  EXPECT_EQ(flowErrorCode([] { SlewPart::parse("1/x"); }), 2301);
  EXPECT_EQ(flowErrorCode([] { SlewPart::parse("1/3a"); }), 2301);
  EXPECT_EQ(flowErrorCode([] { SlewPart::parse("4/3"); }), 2302);
  EXPECT_EQ(flowErrorCode([] { SlewPart{8, 9}.rows(7); }), 2303);
}

TEST(SlewPart, JoinOrdersRowsWhicheverPartTheyCameFrom) {
  std::vector<Measurement> p1 = {row("cell_rise", "cell_rise__A__Y", 2e-9, 1e-15, 3),
                                 row("rise_transition", "rise_transition__A__Y", 2e-9, 1e-15, 4),
                                 row("leakage_power", "leakage__s0", 0, 0, 9)};
  std::vector<Measurement> p0 = {row("cell_rise", "cell_rise__A__Y", 1e-9, 1e-15, 1),
                                 row("rise_transition", "rise_transition__A__Y", 1e-9, 1e-15, 2),
                                 row("rise_capacitance", "rise_capacitance__A", 1e-9, 0, 5)};
  std::vector<Measurement> a = SlewPart::join({p0, p1}), b = SlewPart::join({p1, p0});
  ASSERT_EQ(a.size(), 6u);
  std::vector<double> values;
  for (const auto& r : a) values.push_back(r.value);
  EXPECT_EQ(values, (std::vector<double>{1, 2, 3, 4, 5, 9}));
  EXPECT_EQ(MeasurementSet::toCsv(a), MeasurementSet::toCsv(b));
}

TEST(JoinCommand, RefusesWhatIsNotOneCompleteSplit) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/join-refusals";
  makeDirs(dir);
  const std::string stem = dir + "/sky130_fd_sc_hd__nand2_1";
  auto writePart = [&](int k, int n, const std::vector<Measurement>& rows, const std::string& model) {
    std::string tag = ".part-" + std::to_string(k) + "-of-" + std::to_string(n);
    writeFileAtomic(stem + tag + ".csv", MeasurementSet::toCsv(rows));
    writeFileAtomic(stem + tag + ".cell", model);
    return stem + tag + ".csv";
  };
  std::string a = writePart(1, 2, {row("cell_rise", "cell_rise__A__Y", 1e-9, 1e-15, 1)}, "model\n");
  std::string b = writePart(2, 2, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "model\n");
  std::string c = writePart(3, 3, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "model\n");
  std::string out = stem + ".csv";
  std::remove(out.c_str());
  auto call = [](std::vector<std::string> args) { return flowErrorCode([&] { test::callCommand(args); }); };
  EXPECT_EQ(call({"join", a}), 2304);
  EXPECT_EQ(call({"join", "--out", out}), 2305);
  EXPECT_EQ(call({"join", "--out", out, dir + "/x.csv"}), 2306);
  EXPECT_EQ(call({"join", "--out", dir + "/other.csv", a}), 2307);
  EXPECT_EQ(call({"join", "--out", out, a, c}), 2308);
  EXPECT_EQ(call({"join", "--out", out, a, a}), 2309);
  EXPECT_EQ(call({"join", "--out", out, a, stem + ".part-2-of-2.csv.missing"}), 2306);
  EXPECT_EQ(call({"join", "--out", out, a}), 2313);
  // Leakage in no part, then in two: refused, never duplicated or left out.
  std::string b0 = writePart(2, 2, {row("cell_rise", "cell_rise__A__Y", 2e-9, 1e-15, 1)}, "model\n");
  EXPECT_EQ(call({"join", "--out", out, a, b0}), 2314);
  writePart(1, 2, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "model\n");
  writePart(2, 2, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "model\n");
  EXPECT_EQ(call({"join", "--out", out, a, b}), 2314);
  // A part measured from another cell model.
  writePart(2, 2, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "another model\n");
  EXPECT_EQ(call({"join", "--out", out, a, b}), 2312);
  EXPECT_FALSE(fileExists(out));
  // A complete split is joined, model first.
  writePart(1, 2, {row("cell_rise", "cell_rise__A__Y", 1e-9, 1e-15, 1)}, "model\n");
  writePart(2, 2, {row("leakage_power", "leakage__s0", 0, 0, 9)}, "model\n");
  EXPECT_EQ(test::callCommand({"join", "--out", out, b, a}), 0);
  std::string text, model;
  ASSERT_TRUE(readFile(out, text));
  ASSERT_TRUE(readFile(stem + ".cell", model));
  EXPECT_EQ(model, "model\n");
  EXPECT_EQ(MeasurementSet::fromCsv(text, out).size(), 2u);
}

TEST(JoinCommand, ConstraintPartsInTheWholeSessionsOrder) {
  const std::string dir = std::string(JS_BINARY_DIR) + "/test-work/join-constraints";
  makeDirs(dir);
  const std::string stem = dir + "/sky130_fd_sc_hd__lpflow_inputisolatch_1.constraints";
  auto crow = [](double related, double constrained, const std::string& type, double value) {
    ConstraintRow r;
    r.cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
    r.pin = "D";
    r.relatedPin = "SLEEP_B";
    r.timingType = type;
    r.table = type == "min_pulse_width" ? "rise_constraint" : "fall_constraint";
    r.vdd = 1.8;
    r.temp = 25;
    r.process = "tt";
    r.relatedPinTransition = related;
    r.constrainedPinTransition = constrained;
    r.value = value;
    r.status = "ok";
    return r;
  };
  // Part 1 holds enable rows 1 and 3, part 2 row 2 (strided), as --part writes them.
  std::vector<ConstraintRow> p1 = {crow(1e-11, 1e-11, "setup_falling", 1), crow(1e-11, 0, "min_pulse_width", 2),
                                   crow(3e-11, 1e-11, "setup_falling", 5), crow(3e-11, 0, "min_pulse_width", 6)};
  std::vector<ConstraintRow> p2 = {crow(2e-11, 1e-11, "setup_falling", 3), crow(2e-11, 0, "min_pulse_width", 4)};
  writeFileAtomic(stem + ".part-1-of-2.csv", ConstraintRowSet::toCsv(p1));
  writeFileAtomic(stem + ".part-2-of-2.csv", ConstraintRowSet::toCsv(p2));
  EXPECT_EQ(test::callCommand({"join", "--out", stem + ".csv", stem + ".part-2-of-2.csv", stem + ".part-1-of-2.csv"}),
            0);
  std::string text;
  ASSERT_TRUE(readFile(stem + ".csv", text));
  std::vector<double> values;
  for (const auto& r : ConstraintRowSet::fromCsv(text, "joined")) values.push_back(r.value);
  EXPECT_EQ(values, (std::vector<double>{1, 2, 3, 4, 5, 6}));
}
