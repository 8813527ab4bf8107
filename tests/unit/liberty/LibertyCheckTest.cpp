// End-to-end Liberty checks with the real tools: five cells characterised at
// lab-nominal with ngspice (run cache under the build dir, or JS_TEST_CACHE),
// written by `joulescale liberty`, merged by `joulescale merge`, then
//  - header equal to the kit's (units, thresholds, derate, nominal PVT,
//    operating_conditions, voltage_map, lu_table_template), also for every
//    shipped corner file against its kit Liberty;
//  - attributes per cell (pg_pin/KAPWR, always_on, isolation, latch,
//    functions, arcs, tables, capacitance, leakage);
//  - OpenSTA reads every file with zero warnings and errors;
//  - Yosys maps a small design with the merged library;
//  - a failed point and a bad corner file leave no output behind.
// One TEST does the ngspice work, so parallel ctest runs simulate each deck once.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <thread>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "corner/Corner.h"
#include "corner/IndexAxes.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyParser.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

const std::string kSource = JS_SOURCE_DIR;
const char* const kCells[] = {"sky130_fd_sc_hd__lpflow_inputisolatch_1", "sky130_fd_sc_hd__lpflow_inputiso1n_1",
                              "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__nand2_1",
                              // abc refuses a library with fewer than three cell classes
                              "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"};

bool haveKit() { return fileExists(kitLibertyPath(pdkRootFromEnv(), "tt_025C_1v80")); }

bool onPath(const std::string& tool) {
  return std::system(("command -v " + tool + " >/dev/null 2>&1").c_str()) == 0;
}

int run(const std::string& cmd, std::string& output) { return test::runShell(cmd, output); }

int runCommand(std::vector<std::string> args) { return test::callCommand(std::move(args)); }

bool isNum(const std::string& s, double& v) {
  char* end = nullptr;
  v = std::strtod(s.c_str(), &end);
  return !s.empty() && end && *end == '\0';
}

// Equal as numbers when both are numbers, else as text.
void expectSameValue(const std::string& ours, const std::string& kit, const std::string& what) {
  double a, b;
  if (isNum(ours, a) && isNum(kit, b))
    EXPECT_NEAR(a, b, 1e-9 * std::max(1.0, std::fabs(b))) << what;
  else
    EXPECT_EQ(ours, kit) << what;
}

void expectSameAttribute(const LibertyGroup& ours, const LibertyGroup& kit, const std::string& name,
                         const std::string& where) {
  const LibertyAttribute* k = kit.attribute(name);
  const LibertyAttribute* o = ours.attribute(name);
  ASSERT_NE(k, nullptr) << where << ": kit has no " << name;
  ASSERT_NE(o, nullptr) << where << ": we wrote no " << name;
  ASSERT_EQ(o->values.size(), k->values.size()) << where << " " << name;
  for (size_t i = 0; i < k->values.size(); ++i) expectSameValue(o->values[i], k->values[i], where + " " + name);
}

void expectSameGroup(const LibertyGroup& ours, const LibertyGroup& kit, const std::string& where) {
  EXPECT_EQ(ours.names, kit.names) << where;
  ASSERT_EQ(ours.attributes.size(), kit.attributes.size()) << where;
  for (const auto& a : kit.attributes) expectSameAttribute(ours, kit, a.name, where + " " + kit.type);
}

// The header of `ours` against the kit; nominal PVT, operating_conditions
// and supply voltages are the corner's own when it is not the kit's point.
void checkHeader(const LibertyGroup& ours, const KitLibrary& kit, const Corner& corner, bool kitPoint) {
  const LibertyGroup& k = kit.library();
  const std::string where = "header vs " + kit.path();
  for (const char* name :
       {"time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
        "capacitive_load_unit", "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
        "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
        "nom_process", "delay_model"})
    expectSameAttribute(ours, k, name, where);
  auto kitTemplates = k.children("lu_table_template");
  // A refined corner adds the delay template of its shape (del_1_13_13).
  size_t refined = corner.slewRefine > 1 || corner.loadRefine > 1 ? 1 : 0;
  // Chosen axes (corner `axes = FILE`) add a del_1_<n>_<m> per size the kit lacks.
  std::set<std::string> names;
  for (const LibertyGroup* t : kitTemplates) names.insert(t->names.front());
  if (refined)
    names.insert("del_1_" + std::to_string(6 * corner.slewRefine + 1) + "_" + std::to_string(6 * corner.loadRefine + 1));
  size_t chosen = 0;
  if (!corner.axesFile.empty())
    for (const auto& kv : IndexAxes::read(corner.axesFile).cells)
      chosen += names.insert("del_1_" + std::to_string(kv.second.slews.size()) + "_" +
                             std::to_string(kv.second.loads.size()))
                    .second;
  ASSERT_EQ(ours.children("lu_table_template").size(), kitTemplates.size() + refined + chosen) << where;
  if (refined) {
    std::string name = "del_1_" + std::to_string(6 * corner.slewRefine + 1) + "_" +
                       std::to_string(6 * corner.loadRefine + 1);
    const LibertyGroup* o = ours.child("lu_table_template", name);
    ASSERT_NE(o, nullptr) << where << " lu_table_template " << name;
    EXPECT_EQ(o->value("variable_1"), "input_net_transition");
    EXPECT_EQ(o->value("variable_2"), "total_output_net_capacitance");
  }
  for (const LibertyGroup* t : kitTemplates) {
    const LibertyGroup* o = ours.child("lu_table_template", t->names.front());
    ASSERT_NE(o, nullptr) << where << " lu_table_template " << t->names.front();
    expectSameGroup(*o, *t, where + " lu_table_template " + t->names.front());
  }
  std::map<std::string, std::string> vm;
  for (const auto& a : ours.attributes)
    if (a.name == "voltage_map") vm[a.values.at(0)] = a.values.at(1);
  auto kvm = kit.voltageMap();
  EXPECT_EQ(vm.size(), kvm.size()) << where;
  if (kitPoint) {
    for (const char* name : {"nom_voltage", "nom_temperature", "default_operating_conditions"})
      expectSameAttribute(ours, k, name, where);
    auto oc = k.children("operating_conditions");
    ASSERT_EQ(oc.size(), 1u);
    const LibertyGroup* o = ours.child("operating_conditions", oc.front()->names.front());
    ASSERT_NE(o, nullptr) << where;
    expectSameGroup(*o, *oc.front(), where + " operating_conditions");
    // a rail of the corner's own (a level shifter's LOWLVPWR) at its value, the rest as the kit
    for (const auto& [name, v] : kvm)
      expectSameValue(vm[name],
                      formatDouble(corner.supplies.count(name) ? corner.supplyVoltage(name, corner.vdds.at(0)) : v, 12),
                      where + " voltage_map " + name);
  } else {
    double vdd = corner.vdds.at(0), temp = corner.temps.at(0);
    expectSameValue(ours.value("nom_voltage"), formatDouble(vdd, 12), where + " nom_voltage");
    expectSameValue(ours.value("nom_temperature"), formatDouble(temp, 12), where + " nom_temperature");
    EXPECT_EQ(ours.value("default_operating_conditions"), corner.name);
    const LibertyGroup* o = ours.child("operating_conditions", corner.name);
    ASSERT_NE(o, nullptr) << where;
    expectSameValue(o->value("voltage"), formatDouble(vdd, 12), where + " operating_conditions voltage");
    expectSameValue(o->value("temperature"), formatDouble(temp, 12), where + " operating_conditions temperature");
    for (const auto& [name, v] : kvm)
      expectSameValue(vm[name], formatDouble(v == 0 ? 0 : corner.supplyVoltage(name, vdd), 12),
                      where + " voltage_map " + name);
  }
}

// The header for every shipped corner file against its kit Liberty.
TEST(LibertyCheck, HeaderMatchesKitAtEveryCorner) {
  ASSERT_TRUE(haveKit()) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
  const std::string dir = kSource + "/corners/";
  std::map<std::string, std::unique_ptr<KitLibrary>> kits;
  std::string names;
  std::string out;
  ASSERT_EQ(run("ls " + dir, out), 0);
  int checked = 0, kitPoints = 0;
  for (const auto& file : splitWhitespace(out)) {
    if (file.size() < 8 || file.substr(file.size() - 7) != ".corner") continue;
    SCOPED_TRACE(file);
    Corner corner = CornerReader::read(dir + file);
    auto& kit = kits[corner.kitCorner];
    if (!kit) kit = std::make_unique<KitLibrary>(KitLibrary::read(kitLibertyPath(pdkRootFromEnv(), corner.kitCorner)));
    // A corner of several points (ls-two-supplies) is one library per point.
    const std::vector<Corner> points = corner.points();
    for (const Corner& c : points) {
      LibertyWriter w(*kit, c);
      if (points.size() == 1) kitPoints += w.kitPoint();
      auto lib = LibertyParser::parseText(w.writeLibrary("h", {}), file);
      checkHeader(*lib, *kit, c, w.kitPoint());
    }
    ++checked;
  }
  EXPECT_GE(checked, 19);
  EXPECT_EQ(kits.size(), 16u);      // every kit corner is used by some corner file
  EXPECT_GE(kitPoints, 18);          // 16 kit points, lab-nominal, hot-sign-off
}

// ---- end to end at lab-nominal ---------------------------------------------

struct Work {
  std::string dir, cache, corner;
  std::vector<std::string> libs;
  std::string merged;
  std::map<std::string, std::vector<Measurement>> rows;
};

void characterise(Work& w) {
  Corner corner = CornerReader::read(w.corner);
  std::vector<std::string> cells(std::begin(kCells), std::end(kCells));
  std::vector<std::string> errors(cells.size());
  // Two ngspice runs at a time.
  auto worker = [&](size_t first) {
    Characteriser flow(FlowPaths::fromEnvironment(w.cache));
    for (size_t i = first; i < cells.size(); i += 2) {
      try {
        CharacterisationResult r = flow.characterise(cells[i], corner);
        r.write(w.dir);
      } catch (const FlowError& e) {
        errors[i] = e.line();
      }
    }
  };
  std::thread t0(worker, 0), t1(worker, 1);
  t0.join();
  t1.join();
  for (size_t i = 0; i < cells.size(); ++i) ASSERT_EQ(errors[i], "") << cells[i];
  for (const auto& c : cells) {
    std::string text;
    ASSERT_TRUE(readFile(w.dir + "/" + c + ".csv", text));
    w.rows[c] = MeasurementSet::fromCsv(text, c);
  }
}

const LibertyGroup* pinOf(const LibertyGroup& cell, const std::string& pin) { return cell.child("pin", pin); }

void checkCell(const LibertyGroup& cell, const KitLibrary& kit, const Corner& corner,
               const std::vector<Measurement>& rows) {
  const std::string name = cell.names.at(0);
  SCOPED_TRACE(name);
  const LibertyGroup* kc = kit.cell(name);
  ASSERT_NE(kc, nullptr);
  expectSameValue(cell.value("area"), kc->value("area"), "area");

  // pg_pin groups and their types, as the kit has them (KAPWR as backup_power).
  for (const LibertyGroup* kp : kc->children("pg_pin")) {
    const LibertyGroup* p = cell.child("pg_pin", kp->names.at(0));
    ASSERT_NE(p, nullptr) << "pg_pin " << kp->names.at(0);
    EXPECT_EQ(p->value("pg_type"), kp->value("pg_type")) << kp->names.at(0);
  }
  EXPECT_EQ(cell.children("pg_pin").size(), kc->children("pg_pin").size());
  EXPECT_EQ(cell.value("always_on", "false"), kc->value("always_on", "false"));
  EXPECT_EQ(cell.value("is_isolation_cell", "false"), kc->value("is_isolation_cell", "false"));

  // Signal pins: related pins, isolation roles, clock, functions as the kit.
  for (const LibertyGroup* kp : kc->children("pin")) {
    const std::string pn = kp->names.at(0);
    const LibertyGroup* p = pinOf(cell, pn);
    ASSERT_NE(p, nullptr) << "pin " << pn;
    EXPECT_EQ(p->value("direction"), kp->value("direction")) << pn;
    EXPECT_EQ(p->value("related_power_pin"), kp->value("related_power_pin")) << pn;
    EXPECT_EQ(p->value("related_ground_pin"), kp->value("related_ground_pin")) << pn;
    for (const char* flag : {"isolation_cell_enable_pin", "isolation_cell_data_pin", "clock"})
      EXPECT_EQ(p->value(flag, "false"), kp->value(flag, "false")) << pn << " " << flag;
    if (p->value("direction") == "output") {
      EXPECT_EQ(p->value("function"), kp->value("function")) << pn;
      EXPECT_FALSE(p->value("max_capacitance").empty());
      EXPECT_FALSE(p->value("max_transition").empty());
      EXPECT_FALSE(p->value("power_down_function").empty());
    } else {
      double c = std::stod(p->value("capacitance")), r = std::stod(p->value("rise_capacitance")),
             f = std::stod(p->value("fall_capacitance"));
      EXPECT_NEAR(c, (r + f) / 2, 1e-6 * c) << pn;
      EXPECT_FALSE(p->value("max_transition").empty());
      // Mean of our own rise_capacitance rows (pF), not the kit's number.
      double sum = 0;
      int n = 0;
      for (const auto& m : rows)
        if (m.table == "rise_capacitance" && m.pin == pn) sum += m.value, ++n;
      ASSERT_GT(n, 0);
      EXPECT_NEAR(r, sum / n / 1e-12, 1e-6 * r) << pn;
    }
  }
  EXPECT_EQ(cell.children("pin").size(), kc->children("pin").size());

  // Latch group of the isolation latch.
  auto kl = kc->children("latch");
  auto ol = cell.children("latch");
  ASSERT_EQ(ol.size(), kl.size());
  if (!kl.empty()) {
    EXPECT_EQ(ol[0]->names, (std::vector<std::string>{"IQ", "IQ_N"}));
    EXPECT_EQ(ol[0]->value("data_in"), kl[0]->value("data_in"));
    EXPECT_EQ(ol[0]->value("enable"), kl[0]->value("enable"));
  }

  // Arcs: the kit's delay arcs, with four tables on the kit's grid as the
  // corner refines it (13x13 at lab-nominal).
  std::set<std::string> kitArcs, ourArcs;
  for (const auto& a : kit.arcs(name)) kitArcs.insert(a.pin + " " + a.relatedPin + " " + a.timingType + " " + a.timingSense);
  for (const LibertyGroup* p : cell.children("pin"))
    for (const LibertyGroup* t : p->children("timing")) {
      ourArcs.insert(p->names.at(0) + " " + t->value("related_pin") + " " + t->value("timing_type") + " " +
                     t->value("timing_sense"));
      IndexGrid kg = kit.delayGrid(name, p->names.at(0), t->value("related_pin"));
      CharGrid cg = corner.scaleGrid(CharGrid{kg.inputNetTransition, kg.totalOutputNetCapacitance});
      IndexGrid g{cg.slews, cg.loads};
      for (const char* tn : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        auto tabs = t->children(tn);
        ASSERT_EQ(tabs.size(), 1u) << tn;
        auto i1 = LibertyParser::parseNumberList(tabs[0]->attribute("index_1")->values.at(0));
        auto i2 = LibertyParser::parseNumberList(tabs[0]->attribute("index_2")->values.at(0));
        ASSERT_EQ(i1.size(), g.inputNetTransition.size());
        ASSERT_EQ(i2.size(), g.totalOutputNetCapacitance.size());
        for (size_t i = 0; i < i1.size(); ++i) EXPECT_NEAR(i1[i] * 1e-9, g.inputNetTransition[i], 1e-6 * i1[i] * 1e-9);
        for (size_t i = 0; i < i2.size(); ++i)
          EXPECT_NEAR(i2[i] * 1e-12, g.totalOutputNetCapacitance[i], 1e-6 * i2[i] * 1e-12);
        EXPECT_EQ(tabs[0]->attribute("values")->values.size(), g.inputNetTransition.size());
      }
    }
  EXPECT_EQ(ourArcs, kitArcs);

  // Leakage: one group per measured state, cell_leakage_power their mean.
  auto leak = cell.children("leakage_power");
  double sum = 0;
  int n = 0;
  for (const auto& m : rows)
    if (m.table == "leakage_power") sum += m.value, ++n;
  EXPECT_EQ(int(leak.size()), n);
  EXPECT_NEAR(std::stod(cell.value("cell_leakage_power")), sum / n / 1e-9, 1e-6 * sum / n / 1e-9);
  for (const LibertyGroup* l : leak) EXPECT_FALSE(l->value("when").empty());
}

TEST(LibertyCheck, LabNominalEndToEnd) {
  ASSERT_TRUE(haveKit()) << "no sky130A kit under PDK_ROOT=" << test::pdkRoot();
  for (const char* tool : {"ngspice", "sta", "yosys"}) ASSERT_TRUE(onPath(tool)) << tool << " is not on PATH";
  Work w;
  w.dir = "js_liberty_check";   // under the build dir (ctest's working directory)
  w.cache = test::testCache();
  w.corner = kSource + "/corners/lab-nominal.corner";
  makeDirs(w.dir);
  makeDirs(w.cache);
  characterise(w);
  if (HasFatalFailure()) return;

  for (const char* cell : kCells) {
    std::string lib = w.dir + "/" + cell + ".lib";
    ASSERT_EQ(runCommand({"liberty", "--cell", cell, "--corner", w.corner, "--csv", w.dir + "/" + cell + ".csv",
                          "--out", lib}),
              0);
    w.libs.push_back(lib);
  }
  w.merged = w.dir + "/joulescale_lab-nominal.lib";
  std::vector<std::string> mergeArgs = {"merge", "--corner", w.corner, "--out", w.merged};
  mergeArgs.insert(mergeArgs.end(), w.libs.begin(), w.libs.end());
  ASSERT_EQ(runCommand(mergeArgs), 0);

  // Header and attributes, per-cell files and the merged library.
  KitLibrary kit = KitLibrary::read(kitLibertyPath(pdkRootFromEnv(), "tt_025C_1v80"));
  Corner corner = CornerReader::read(w.corner);
  std::vector<std::string> all = w.libs;
  all.push_back(w.merged);
  for (const auto& path : all) {
    SCOPED_TRACE(path);
    auto lib = LibertyParser::parseFile(path);
    checkHeader(*lib, kit, corner, true);
    for (const LibertyGroup* cell : lib->children("cell")) checkCell(*cell, kit, CornerReader::read(w.corner), w.rows.at(cell->names.at(0)));
  }
  auto merged = LibertyParser::parseFile(w.merged);
  EXPECT_EQ(merged->children("cell").size(), std::size(kCells));

  // OpenSTA: zero warnings, zero errors on every written file; the samples
  // in a session of their own (their library names are the same as ours).
  std::string out;
  int rc = 0;
  std::vector<std::string> samples;
  for (const char* s : {"sky130_fd_sc_hd__nand2_1.lib", "sky130_fd_sc_hd__lpflow_inputisolatch_1.lib"})
    samples.push_back(kSource + "/samples/" + s);
  for (const auto* set : {&all, &samples}) {
    std::string files;
    for (const auto& f : *set) files += f + " ";
    rc = run("JS_LIBERTY_FILES='" + files + "' sta -no_init -no_splash -exit " + kSource + "/tcl/read_liberty.tcl", out);
    EXPECT_EQ(rc, 0) << out;
    EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
    EXPECT_EQ(out.find("Error"), std::string::npos) << out;
    EXPECT_NE(out.find(std::to_string(set->size()) + " files, 0 warnings, 0 errors"), std::string::npos) << out;
  }

  // Yosys: read_liberty -lib and abc mapping of the small design.
  rc = run("JS_LIBERTY='" + w.merged + "' yosys -q -c " + kSource + "/tcl/yosys_map.tcl", out);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("yosys_map.tcl: mapped small"), std::string::npos) << out;

  // A failed point: the cell is refused by name and no output is left,
  // not even an older one.
  {
    const std::string cell = "sky130_fd_sc_hd__nand2_1";
    std::string csv;
    ASSERT_TRUE(readFile(w.dir + "/" + cell + ".csv", csv));
    std::vector<std::string> lines = split(csv, '\n');
    bool planted = false;
    for (auto& l : lines) {
      auto f = split(l, ',');
      if (f.size() == MeasurementSet::csvColumns().size() && f[6] == "cell_fall" && f[2] == "B") {
        f[12] = "";
        f[14] = "no_switch";
        l.clear();
        for (size_t i = 0; i < f.size(); ++i) l += (i ? "," : "") + f[i];
        planted = true;
        break;
      }
    }
    ASSERT_TRUE(planted) << "no B cell_fall row of the CSV's width to plant the failed point in";
    std::string bad;
    for (size_t i = 0; i < lines.size(); ++i) bad += lines[i] + (i + 1 < lines.size() ? "\n" : "");
    std::string badCsv = w.dir + "/failed.csv", badLib = w.dir + "/failed.lib";
    writeFileAtomic(badCsv, bad);
    std::string model;
    ASSERT_TRUE(readFile(w.dir + "/" + cell + ".cell", model));
    writeFileAtomic(w.dir + "/failed.cell", model);
    writeFileAtomic(badLib, "stale");
    try {
      runCommand({"liberty", "--cell", cell, "--corner", w.corner, "--csv", badCsv, "--out", badLib});
      ADD_FAILURE() << "no FlowError";
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), 1019);
      EXPECT_EQ(e.where(), cell + " B->Y combinational cell_fall") << e.line();
      EXPECT_NE(std::string(e.what()).find("input_net_transition 1e-11 s"), std::string::npos) << e.line();
      EXPECT_NE(std::string(e.what()).find("no_switch"), std::string::npos) << e.line();
    }
    EXPECT_FALSE(fileExists(badLib));
  }

  // What reports/unmet.md leaves out is not written (here a list of the
  // test's own): one arc of nand2_1, the whole clkinvkapwr_2.  Merge passes
  // over the missing cell and OpenSTA reads what is left.
  {
    std::string list = w.dir + "/left-out.md";
    makeDirs(w.dir + "/left-out");
    writeFileAtomic(list,
                    "## Left out\n\n| item | gate | measured |\n|---|---|---|\n"
                    "| `liberty lab-nominal nand2_1 B Y` | `direct-worst-delay-error` | 7.00 % |\n"
                    "| `liberty lab-nominal lpflow_clkinvkapwr_2` | `ring-error-lab-nominal` | 10.8 % |\n");
    std::vector<std::string> libs;
    for (const char* cell : kCells) {
      std::string lib = w.dir + "/left-out/" + cell + ".lib";   // as make names them: merge reads the cell from it
      writeFileAtomic(lib, "stale");
      ASSERT_EQ(runCommand({"liberty", "--cell", cell, "--corner", w.corner, "--csv", w.dir + "/" + cell + ".csv",
                            "--left-out", list, "--out", lib}),
                0);
      bool inverter = std::string(cell) == "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
      EXPECT_EQ(fileExists(lib), !inverter) << lib;
      libs.push_back(lib);
    }
    auto nand = LibertyParser::parseFile(w.dir + "/left-out/sky130_fd_sc_hd__nand2_1.lib");
    const LibertyGroup* y = nand->child("cell", "sky130_fd_sc_hd__nand2_1")->child("pin", "Y");
    ASSERT_NE(y, nullptr);
    std::vector<std::string> related;
    for (const LibertyGroup* t : y->children("timing")) related.push_back(t->value("related_pin"));
    EXPECT_EQ(related, std::vector<std::string>{"A"});
    std::string merged = w.dir + "/left-out-merged.lib";
    std::vector<std::string> args = {"merge", "--corner", w.corner, "--left-out", list, "--out", merged};
    args.insert(args.end(), libs.begin(), libs.end());
    ASSERT_EQ(runCommand(args), 0);
    auto m = LibertyParser::parseFile(merged);
    EXPECT_EQ(m->children("cell").size(), std::size(kCells) - 1);
    EXPECT_EQ(m->child("cell", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"), nullptr);
    rc = run("JS_LIBERTY_FILES='" + merged + "' sta -no_init -no_splash -exit " + kSource + "/tcl/read_liberty.tcl", out);
    EXPECT_EQ(rc, 0) << out;
    EXPECT_NE(out.find("1 files, 0 warnings, 0 errors"), std::string::npos) << out;
    // A list that cannot be read never means "nothing is left out".
    try {
      runCommand({"liberty", "--cell", "nand2_1", "--corner", w.corner, "--csv",
                  w.dir + "/sky130_fd_sc_hd__nand2_1.csv", "--left-out", w.dir + "/no-such-list.md", "--out",
                  w.dir + "/no-list.lib"});
      ADD_FAILURE() << "no FlowError";
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), 3600);
    }
    EXPECT_FALSE(fileExists(w.dir + "/no-list.lib"));
  }

  // A corner file with a unit typo, then one with a missing field.
  struct BadCorner {
    std::string text, where;
    int code;
  };
  for (const auto& [text, where, code] :
       {BadCorner{"name = t\nprocess = tt\nvdd = 1.80\ntemperature = 25 K\nkit_corner = tt_025C_1v80\n", ":4", 202},
        BadCorner{"name = t\nprocess = tt\nvdd = 1.80\nkit_corner = tt_025C_1v80\n", "", 211}}) {
    std::string badCorner = w.dir + "/bad.corner", out2 = w.dir + "/bad.lib";
    writeFileAtomic(badCorner, text);
    writeFileAtomic(out2, "stale");
    try {
      runCommand({"liberty", "--cell", "nand2_1", "--corner", badCorner, "--csv",
                  w.dir + "/sky130_fd_sc_hd__nand2_1.csv", "--out", out2});
      ADD_FAILURE() << "no FlowError";
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), code);
      EXPECT_EQ(e.where(), badCorner + where) << e.line();
    }
    EXPECT_FALSE(fileExists(out2));
  }
}

}  // namespace
}  // namespace js
