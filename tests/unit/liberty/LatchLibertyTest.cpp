// The latch's constraint groups in Liberty (issue 4):
//  - from hand-written rows: constraints CSV -> ConstraintGroup tables -> Liberty text, with
//    the kit's names and templates; failed or missing points refused by name;
//  - end to end at lab-nominal: `joulescale liberty --constraints` on the
//    isolation latch, groups as the kit has them, values equal to our CSV,
//    OpenSTA reads it with zero warnings and reports the setup, hold and
//    pulse width checks of tests/cases/latch/latch_path.v with our numbers.
// The ngspice decks go through the run cache (build/test-cache or JS_TEST_CACHE).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <regex>
#include <sys/wait.h>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "deck/ConstraintProcedure.h"
#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyParser.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

const std::string kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

bool haveKit() { return fileExists(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80")); }

int run(const std::string& cmd, std::string& output) { return test::runShell(cmd, output); }

int runCommand(std::vector<std::string> args) { return test::callCommand(std::move(args)); }

// The isolation latch as the function deck finds it, without running it.
CellModel handLatch() {
  CellModel m;
  m.name = kLatch;
  m.pins = {{"D", PinRole::Input},         {"Q", PinRole::Output},   {"SLEEP_B", PinRole::Input},
            {"VGND", PinRole::PrimaryGround}, {"VNB", PinRole::PWell}, {"VPB", PinRole::NWell},
            {"VPWR", PinRole::PrimaryPower}};
  m.inputs = {"D", "SLEEP_B"};
  m.outputs = {"Q"};
  OutputFunction f;
  f.pin = "Q";
  f.function = "IQ";
  f.latch = LatchInfo{"D", "SLEEP_B", "SLEEP_B", true};
  m.functions = {f};
  return m;
}

const double kSlews[] = {0.01e-9, 0.5e-9, 1.5e-9};

// A full constraints CSV in ConstraintProcedure's order; value = a recognisable number per point.
std::vector<ConstraintRow> handRows() {
  std::vector<ConstraintRow> rows;
  for (size_t i = 0; i < 3; ++i) {
    int k = 0;
    for (const char* type : {"setup_falling", "hold_falling"})
      for (const char* table : {"rise_constraint", "fall_constraint"}) {
        ++k;
        for (size_t j = 0; j < 3; ++j)
          rows.push_back({kLatch, "D", "SLEEP_B", type, table, 1.8, 25, "tt", kSlews[i], kSlews[j],
                          (k * 100 + int(i) * 10 + int(j) - 150) * 1e-12, "ok"});
      }
    rows.push_back({kLatch, "SLEEP_B", "SLEEP_B", "min_pulse_width", "rise_constraint", 1.8, 25, "tt", kSlews[i], 0,
                    (200 + int(i)) * 1e-12, "ok"});
  }
  return rows;
}

CellEntry handEntry(const std::vector<ConstraintRow>& rows) {
  CellEntry e;
  e.model = handLatch();
  e.tables.cell = kLatch;
  e.tables.vdd = 1.8;
  e.tables.temp = 25;
  e.tables.process = "tt";
  for (const char* pin : {"D", "SLEEP_B"}) {
    PinCapacitance c;
    c.pin = pin;
    c.rise = c.fall = 1.2e-15;
    c.risePoints = c.fallPoints = 1;
    e.tables.capacitance.push_back(c);
  }
  e.tables.leakage.push_back({"D&SLEEP_B&Q", 5e-12, "ok"});
  e.area = 13.7632;
  TableAssembler::addConstraints(e.tables, rows, e.model, "hand.constraints.csv");
  return e;
}

class LatchLibertyHand : public ::testing::Test {
protected:
  void SetUp() override {
    ASSERT_TRUE(haveKit()) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
    kit_ = std::make_unique<KitLibrary>(KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80")));
    corner_ = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  }
  std::string write(const std::vector<ConstraintRow>& rows) {
    LibertyWriter w(*kit_, corner_);
    return w.writeLibrary("hand", {handEntry(rows)});
  }
  std::unique_ptr<KitLibrary> kit_;
  Corner corner_;
};

TEST(LatchTables, CsvRoundTrip) {
  std::vector<ConstraintRow> rows = handRows();
  rows[4].status = "out_of_bracket";
  auto back = ConstraintRowSet::fromCsv(ConstraintRowSet::toCsv(rows), "x.csv");
  ASSERT_EQ(back.size(), rows.size());
  for (size_t i = 0; i < rows.size(); ++i) {
    EXPECT_EQ(back[i].timingType, rows[i].timingType);
    EXPECT_EQ(back[i].table, rows[i].table);
    EXPECT_EQ(back[i].status, rows[i].status);
    EXPECT_DOUBLE_EQ(back[i].relatedPinTransition, rows[i].relatedPinTransition);
    if (rows[i].status == "ok") {
      EXPECT_NEAR(back[i].value, rows[i].value, 1e-20);
    }
  }
  try {
    ConstraintRowSet::fromCsv("cell,pin\n", "bad.csv");
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1226);
    EXPECT_EQ(e.where(), "bad.csv:1");
  }
}

TEST(LatchTables, GroupsAndGrid) {
  CellEntry e = handEntry(handRows());
  ASSERT_EQ(e.tables.constraints.size(), 3u);
  const ConstraintGroup& setup = e.tables.constraints[0];
  EXPECT_EQ(setup.timingType, "setup_falling");
  EXPECT_EQ(setup.pin, "D");
  EXPECT_EQ(setup.relatedPin, "SLEEP_B");
  EXPECT_EQ(setup.relatedOutputPin, "");
  ASSERT_EQ(setup.tables.size(), 2u);
  EXPECT_EQ(setup.tables[0].name, "rise_constraint");
  EXPECT_NEAR(setup.tables[1].values[2][1], (200 + 21 - 150) * 1e-12, 1e-20);
  const ConstraintGroup& mpw = e.tables.constraints[2];
  EXPECT_EQ(mpw.timingType, "min_pulse_width");
  EXPECT_EQ(mpw.pin, "SLEEP_B");
  EXPECT_EQ(mpw.relatedOutputPin, "Q");
  ASSERT_EQ(mpw.tables.size(), 1u);
  EXPECT_TRUE(mpw.tables[0].index2.empty());
  EXPECT_NEAR(mpw.tables[0].values[1][0], 201e-12, 1e-20);

  // A hole in the grid, a row of another PVT, a cell without a latch.
  auto rows = handRows();
  rows.erase(rows.begin() + 5);
  try {
    handEntry(rows);
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e2) {
    EXPECT_EQ(e2.code(), 1236);
    EXPECT_NE(e2.where().find("setup_falling fall_constraint"), std::string::npos) << e2.line();
    EXPECT_NE(std::string(e2.what()).find("constrained_pin_transition 1.5e-09"), std::string::npos) << e2.line();
  }
  rows = handRows();
  rows[3].temp = 100;
  try {
    handEntry(rows);
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e2) {
    EXPECT_EQ(e2.code(), 1221);
  }
  CellModel notLatch = handLatch();
  notLatch.functions[0].latch.reset();
  CellTables t;
  try {
    TableAssembler::addConstraints(t, handRows(), notLatch, "x");
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e2) {
    EXPECT_EQ(e2.code(), 1224);
  }
}

TEST_F(LatchLibertyHand, KitNamesAndTemplates) {
  std::string text = write(handRows());
  auto lib = LibertyParser::parseText(text, "hand.lib");
  const LibertyGroup* cell = lib->child("cell", kLatch);
  ASSERT_NE(cell, nullptr);
  const LibertyGroup* d = cell->child("pin", "D");
  ASSERT_NE(d, nullptr);
  auto timings = d->children("timing");
  ASSERT_EQ(timings.size(), 2u);
  const char* types[] = {"setup_falling", "hold_falling"};
  for (size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(timings[k]->value("timing_type"), types[k]);
    EXPECT_EQ(timings[k]->value("related_pin"), "SLEEP_B");
    EXPECT_EQ(std::stod(timings[k]->value("violation_delay_degrade_pct")), 10.0);
    for (const char* tn : {"rise_constraint", "fall_constraint"}) {
      auto t = timings[k]->children(tn);
      ASSERT_EQ(t.size(), 1u) << tn;
      EXPECT_EQ(t[0]->names, (std::vector<std::string>{"vio_3_3_1"}));
      EXPECT_EQ(LibertyParser::parseNumberList(t[0]->value("index_1")), (std::vector<double>{0.01, 0.5, 1.5}));
      EXPECT_EQ(LibertyParser::parseNumberList(t[0]->value("index_2")), (std::vector<double>{0.01, 0.5, 1.5}));
      EXPECT_EQ(t[0]->attribute("values")->values.size(), 3u);
    }
  }
  // hold_falling fall_constraint, related 0.5 ns row: k=4 -> 400+10+j-150 ps
  auto holdFall = timings[1]->children("fall_constraint")[0];
  EXPECT_EQ(LibertyParser::parseNumberList(holdFall->attribute("values")->values[1]),
            (std::vector<double>{0.26, 0.261, 0.262}));
  const LibertyGroup* sb = cell->child("pin", "SLEEP_B");
  ASSERT_NE(sb, nullptr);
  EXPECT_EQ(sb->value("clock"), "true");
  auto mt = sb->children("timing");
  ASSERT_EQ(mt.size(), 1u);
  EXPECT_EQ(mt[0]->value("timing_type"), "min_pulse_width");
  EXPECT_EQ(mt[0]->value("related_pin"), "SLEEP_B");
  EXPECT_EQ(mt[0]->value("related_output_pin"), "Q");
  auto rc = mt[0]->children("rise_constraint");
  ASSERT_EQ(rc.size(), 1u);
  EXPECT_EQ(rc[0]->names, (std::vector<std::string>{"constraint_3_0_1"}));
  EXPECT_EQ(rc[0]->attribute("index_2"), nullptr);
  EXPECT_EQ(LibertyParser::parseNumberList(rc[0]->value("values")), (std::vector<double>{0.2, 0.201, 0.202}));
  EXPECT_EQ(cell->children("latch").size(), 1u);
}

TEST_F(LatchLibertyHand, FailedPointRefusedByName) {
  auto rows = handRows();
  for (auto& r : rows)
    if (r.timingType == "hold_falling" && r.table == "rise_constraint" && r.relatedPinTransition == 1.5e-9 &&
        r.constrainedPinTransition == 0.5e-9)
      r.status = "out_of_bracket";
  try {
    write(rows);
    ADD_FAILURE() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1230);
    EXPECT_EQ(e.where(), kLatch + " SLEEP_B->D hold_falling rise_constraint");
    EXPECT_NE(std::string(e.what()).find("related_pin_transition 1.5e-09 s, constrained_pin_transition 5e-10 s"),
              std::string::npos)
        << e.line();
    EXPECT_NE(std::string(e.what()).find("out_of_bracket"), std::string::npos) << e.line();
  }
}

// ---- end to end at lab-nominal ---------------------------------------------

TEST(LatchLiberty, LabNominalWithOpenSta) {
  ASSERT_TRUE(haveKit()) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "sta is not on PATH";
  const std::string dir = "js_latch_liberty";   // under the build dir
  makeDirs(dir);
  const std::string cornerPath = test::sourceDir() + "/corners/lab-nominal.corner";
  Corner corner = CornerReader::read(cornerPath);
  Characteriser flow(FlowPaths::fromEnvironment(test::testCache()));
  CharacterisationResult r = flow.characterise(kLatch, corner);
  ASSERT_EQ(r.failedRows(), 0u);
  bool hit = false;
  std::vector<ConstraintRow> rows = flow.constraints(kLatch, corner, hit);
  const std::string csv = dir + "/" + kLatch + ".csv", ccsv = dir + "/" + kLatch + ".constraints.csv";
  r.write(dir);
  writeFileAtomic(ccsv, ConstraintRowSet::toCsv(rows));
  const std::string lib = dir + "/" + kLatch + ".lib";
  ASSERT_EQ(runCommand({"liberty", "--cell", kLatch, "--corner", cornerPath, "--csv", csv, "--constraints", ccsv,
                        "--out", lib}),
            0);

  // Groups as the kit has them, on the kit's grids, with our CSV's values.
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  auto parsed = LibertyParser::parseFile(lib);
  const LibertyGroup* cell = parsed->child("cell", kLatch);
  ASSERT_NE(cell, nullptr);
  const LibertyGroup* kc = kit.cell(kLatch);
  std::map<std::string, double> ours;   // "type table i j" -> ns
  for (const auto& row : rows) {
    auto idx = [](double s) { return std::to_string(int(std::lround(std::log10(s * 1e9 / 0.01) * 10))); };
    ours[row.timingType + " " + row.table + " " + idx(row.relatedPinTransition) +
         (row.timingType == "min_pulse_width" ? "" : " " + idx(row.constrainedPinTransition))] = row.value * 1e9;
  }
  size_t compared = 0;
  for (const char* pin : {"D", "SLEEP_B"}) {
    const LibertyGroup* op = cell->child("pin", pin);
    const LibertyGroup* kp = kc->child("pin", pin);
    ASSERT_NE(op, nullptr);
    auto ot = op->children("timing"), kt = kp->children("timing");
    ASSERT_EQ(ot.size(), kt.size()) << pin;
    for (size_t k = 0; k < kt.size(); ++k) {
      const std::string type = kt[k]->value("timing_type");
      EXPECT_EQ(ot[k]->value("timing_type"), type);
      EXPECT_EQ(ot[k]->value("related_pin"), kt[k]->value("related_pin"));
      EXPECT_EQ(ot[k]->value("related_output_pin"), kt[k]->value("related_output_pin"));
      for (const char* tn : {"rise_constraint", "fall_constraint"}) {
        auto o = ot[k]->children(tn), kk = kt[k]->children(tn);
        ASSERT_EQ(o.size(), kk.size()) << type << " " << tn;
        if (kk.empty()) continue;
        EXPECT_EQ(o[0]->names, kk[0]->names) << type << " " << tn;
        for (const char* ix : {"index_1", "index_2"})
          EXPECT_EQ(LibertyParser::parseNumberList(o[0]->value(ix)), LibertyParser::parseNumberList(kk[0]->value(ix)))
              << type << " " << tn << " " << ix;
        auto i1 = LibertyParser::parseNumberList(o[0]->value("index_1"));
        auto i2 = LibertyParser::parseNumberList(o[0]->value("index_2"));
        const auto& vals = o[0]->attribute("values")->values;
        ASSERT_EQ(vals.size(), i2.empty() ? 1u : i1.size());
        for (size_t i = 0; i < i1.size(); ++i)
          for (size_t j = 0; j < std::max<size_t>(1, i2.size()); ++j) {
            double v = i2.empty() ? LibertyParser::parseNumberList(vals[0])[i] : LibertyParser::parseNumberList(vals[i])[j];
            auto idx = [](double ns) { return std::to_string(int(std::lround(std::log10(ns / 0.01) * 10))); };
            std::string key = type + " " + tn + " " + idx(i1[i]) + (i2.empty() ? "" : " " + idx(i2[j]));
            ASSERT_TRUE(ours.count(key)) << key;
            EXPECT_NEAR(v, ours[key], 1e-6 * std::max(0.01, std::fabs(v))) << key;
            ++compared;
          }
      }
    }
  }
  EXPECT_EQ(compared, 4 * 9u + 3u);

  // OpenSTA: zero warnings reading it; the checks use our numbers at the
  // 0.5 ns grid point (setup shows in the time borrowing table, negated).
  std::string out;
  int rc = run("JS_LIBERTY_FILES='" + lib + "' sta -no_init -no_splash -exit " + test::sourceDir() +
                   "/tcl/read_liberty.tcl",
               out);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("1 files, 0 warnings, 0 errors"), std::string::npos) << out;
  rc = run("JS_LIBERTY='" + lib + "' sta -no_init -no_splash -exit " + test::sourceDir() + "/tcl/latch_checks.tcl",
           out);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("latch_checks.tcl: 0 warnings, 0 errors"), std::string::npos) << out;
  std::smatch m;
  std::regex re("setup_borrow_margin rise (\\S+) fall (\\S+) hold rise (\\S+) fall (\\S+) min_pulse_width (\\S+)");
  ASSERT_TRUE(std::regex_search(out, m, re)) << out;
  const double tol = 1e-5;   // ns: the report's 5 digits
  EXPECT_NEAR(-std::stod(m[1]), ours.at("setup_falling rise_constraint 17 17"), tol) << out;
  EXPECT_NEAR(-std::stod(m[2]), ours.at("setup_falling fall_constraint 17 17"), tol) << out;
  EXPECT_NEAR(std::stod(m[3]), ours.at("hold_falling rise_constraint 17 17"), tol) << out;
  EXPECT_NEAR(std::stod(m[4]), ours.at("hold_falling fall_constraint 17 17"), tol) << out;
  EXPECT_NEAR(std::stod(m[5]), ours.at("min_pulse_width rise_constraint 17"), tol) << out;
}

// Issue 50: the min_pulse_width written is the larger of the measured width
// and one full ramp of the enable, whichever of the two that is: at a 0.1 ns
// enable slew (ramp 0.167 ns) the measured 0.5 ns, at 1.5 ns (ramp 2.5 ns)
// the ramp over a measured 0.8 ns; a point that did not settle has no value.
TEST(LatchTables, MinPulseWidthIsAtLeastOneFullRamp) {
  Corner corner;
  corner.name = "c";
  corner.process = "tt";
  corner.vdds = {1.8};
  corner.temps = {25};
  ConstraintGrid grid{{0.1e-9, 1.5e-9, 0.5e-9}, {0.1e-9}};
  const Thresholds th;
  ConstraintDeckText deck;   // no setup or hold table: the pulse width alone
  WrdataTable results = WrdataTable::parse("i x\n0 0\n1 0\n2 0\n", "results");
  WrdataTable widths = WrdataTable::parse(
      "i status__min_pulse_width min_pulse_width\n0 0 0.5e-9\n1 0 0.8e-9\n2 1 0.9e-9\n", "widths");
  std::vector<ConstraintRow> rows = ConstraintProcedure::read(handLatch(), corner, grid, th, deck, results, widths);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].timingType, "min_pulse_width");
  EXPECT_NEAR(th.fullRamp(0.1e-9), 0.1667e-9, 1e-13);
  EXPECT_DOUBLE_EQ(rows[0].value, 0.5e-9);               // measured above the ramp
  EXPECT_DOUBLE_EQ(rows[1].value, th.fullRamp(1.5e-9));  // the ramp above the measured
  EXPECT_NEAR(rows[1].value, 2.5e-9, 1e-21);
  EXPECT_EQ(rows[2].status, "no_settle");
  EXPECT_DOUBLE_EQ(rows[2].value, 0.0);
}

}  // namespace
}  // namespace js
