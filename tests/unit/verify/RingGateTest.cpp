// The ring oscillator's accuracy gate (issue 44) on hand-made rows, no
// ngspice or OpenSTA: |error| <= 10 % at every corner that ran, a stand-in
// label exempts nothing, a corner whose ring cell or loop arc is left out
// (reports/unmet.md, Left out) is not run and decides nothing, and the
// Liberty of a corner that runs is checked before any run.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>

#include "TestSupport.h"
#include "app/Command.h"
#include "corner/LeftOut.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/RingOscillator.h"

using namespace js;

namespace {

RingRow ran(const std::string& corner, double error, const std::string& label = "") {
  RingRow row;
  row.result.corner = corner;
  row.result.label = label;
  row.result.inverters = 4;
  row.result.error = error;
  row.result.spice.frequency = 1e9;
  row.result.sta.frequency = 1e9 * (1 + error);
  return row;
}

const std::string kLeftOutHead = test::leftOutTable("");

std::string tmpDir(const std::string& name) {
  std::string d = std::string(JS_BINARY_DIR) + "/test-tmp/" + name;
  makeDirs(d);
  return d;
}

// The hand-written inverter library (tests/cases/liberty/ocv_inv.lib) as one ring cell.
std::string cellLibrary(const std::string& cell, const std::string& related = "A") {
  std::string text;
  EXPECT_TRUE(readFile(test::casesDir() + "/liberty/ocv_inv.lib", text));
  for (size_t p; (p = text.find("\"inv_t\"")) != std::string::npos;) text.replace(p, 7, "\"" + cell + "\"");
  size_t p = text.find("related_pin : \"A\"");
  text.replace(p, 17, "related_pin : \"" + related + "\"");
  return text;
}

std::string writeLib(const std::string& dir, const std::string& name, const std::string& text) {
  std::string path = dir + "/" + name;
  writeFileAtomic(path, text);
  return path;
}

using test::flowErrorCode;

}  // namespace

TEST(RingGate, IdComesFromTheCornerNameOnly) {
  EXPECT_EQ(ringGateId("ss_n40C_1v28"), "ring-error-ss-n40c-1v28");
  EXPECT_EQ(ringGateId("lab-nominal"), "ring-error-lab-nominal");
  std::string md = ringReport({ran("ss_n40C_1v28", 0.05, "ss_n40C_1v28 (stand-in)")}, {}, "x");
  auto figures = ReportFigure::parse(md);
  ASSERT_EQ(figures.size(), 1u) << md;
  EXPECT_EQ(figures[0].id, "ring-error-ss-n40c-1v28");
  EXPECT_TRUE(figures[0].gate);
  EXPECT_EQ(md.find("stand-in`"), std::string::npos) << md;
}

// Just past 10 % fails and just inside passes, for a fast and a slow OpenSTA ring.
TEST(RingGate, JustPastTenPercentFailsOnEachSide) {
  for (double e : {0.1001, -0.1001}) {
    auto m = ringMisses({ran("lab-nominal", e)});
    ASSERT_EQ(m.size(), 1u) << e;
    EXPECT_NE(m[0].find("lab-nominal"), std::string::npos);
    auto f = ReportFigure::parse(ringReport({ran("lab-nominal", e)}, {}, "x"));
    ASSERT_EQ(f.size(), 1u);
    EXPECT_NEAR(f[0].value, 10.01, 1e-9);
    EXPECT_FALSE(f[0].met());   // the Gate line reads as missed too
  }
  for (double e : {0.0999, -0.0999}) {
    EXPECT_TRUE(ringMisses({ran("lab-nominal", e)}).empty()) << e;
    auto f = ReportFigure::parse(ringReport({ran("lab-nominal", e)}, {}, "x"));
    ASSERT_EQ(f.size(), 1u);
    EXPECT_TRUE(f[0].met());
  }
  EXPECT_EQ(ringMisses({ran("lab-nominal", std::nan(""))}).size(), 1u);   // no number is no pass
}

// Four corners, one just past the bound: only that one is named, wherever it stands.
TEST(RingGate, OneCornerOfFourIsNamed) {
  const std::vector<std::string> names = {"lab-nominal", "ss_n40C_1v28", "ss_100C_1v40", "ff_n40C_1v76"};
  for (size_t bad = 0; bad < names.size(); ++bad) {
    std::vector<RingRow> rows;
    for (size_t i = 0; i < names.size(); ++i)
      rows.push_back(ran(names[i], i == bad ? 0.1015 : (i % 2 ? -0.0903 : 0.0294), i ? names[i] + " (stand-in)" : ""));
    auto m = ringMisses(rows);
    ASSERT_EQ(m.size(), 1u) << bad;
    EXPECT_EQ(m[0].rfind(names[bad] + " ", 0), 0u) << m[0];
    int missed = 0;
    for (const auto& f : ReportFigure::parse(ringReport(rows, {}, "x")))
      if (!f.met()) {
        ++missed;
        EXPECT_EQ(f.id, ringGateId(names[bad]));
      }
    EXPECT_EQ(missed, 1);
  }
}

TEST(RingGate, AStandInLabelExemptsNothing) {
  auto m = ringMisses({ran("lab-nominal", 0.0294), ran("ss_n40C_1v28", 0.108, "ss_n40C_1v28 (stand-in)")});
  ASSERT_EQ(m.size(), 1u);
  EXPECT_NE(m[0].find("ss_n40C_1v28 +10.80 %"), std::string::npos) << m[0];
}

// A corner whose ring cell is left out is not run: no figure, a line naming
// its gate and the item, and no verdict from it.
TEST(RingGate, LeftOutCornerIsNamedAndDecidesNothing) {
  LeftOutList list = LeftOutList::parse(
      std::string(kLeftOutHead) +
          "| `liberty ss_n40C_1v28 nand2_1` | `ring-error-ss-n40c-1v28` | 10.8 % | <= 10 % | make ring | x |\n"
          "| `liberty ss_n40C_1v28 lpflow_clkinvkapwr_2` | `ring-error-ss-n40c-1v28` | 10.8 % | <= 10 % | make ring | x |\n"
          "| `liberty ff_n40C_1v76 lpflow_clkinvkapwr_2 A Y` | `ring-error-ff-n40c-1v76` | 11 % | <= 10 % | x | x |\n"
          "| `liberty ss_100C_1v40 nand2_1 B Y` | `direct-worst-delay-error` | 7 % | <= 5 % | x | x |\n",
      "list.md");
  auto corner = [](const std::string& name) {
    return CornerReader::read(test::sourceDir() + "/corners/" + name + ".corner");
  };
  auto ss = RingOscillator::leftOut(list, corner("ss_n40C_1v28"));
  ASSERT_EQ(ss.size(), 2u);
  EXPECT_EQ(ss[0]->text(), "liberty ss_n40C_1v28 nand2_1");
  EXPECT_EQ(ss[1]->text(), "liberty ss_n40C_1v28 lpflow_clkinvkapwr_2");
  EXPECT_EQ(RingOscillator::leftOut(list, corner("ff_n40C_1v76")).size(), 1u);   // the loop arc
  EXPECT_TRUE(RingOscillator::leftOut(list, corner("ss_100C_1v40")).empty());    // B -> Y is not on the loop
  EXPECT_TRUE(RingOscillator::leftOut(list, corner("lab-nominal")).empty());

  RingRow notRun = ran("ss_n40C_1v28", 0.5, "ss_n40C_1v28 (stand-in)");   // its error is never read
  notRun.result.vdd = 1.28;
  notRun.result.temp = -40;
  for (const auto* item : ss) notRun.leftOut.push_back(*item);
  std::vector<RingRow> rows = {ran("lab-nominal", 0.0294), notRun};
  EXPECT_TRUE(ringMisses(rows).empty());
  std::string md = ringReport(rows, {}, "x");
  auto f = ReportFigure::parse(md);
  ASSERT_EQ(f.size(), 1u) << md;
  EXPECT_EQ(f[0].id, "ring-error-lab-nominal");
  auto lo = ReportFigure::parseLeftOut(md);
  ASSERT_EQ(lo.size(), 2u) << md;
  for (size_t i = 0; i < 2; ++i) {
    EXPECT_EQ(lo[i].item, ss[i]->text());
    EXPECT_EQ(lo[i].figure.id, "ring-error-ss-n40c-1v28");
    EXPECT_FALSE(lo[i].checked);
  }
  EXPECT_NE(md.find("| ss_n40C_1v28 (stand-in) | 1.28 | -40 | - | - | - | - | - | not run (left out, list.md) |"),
            std::string::npos)
      << md;
  EXPECT_EQ(md.find("### ss_n40C_1v28"), std::string::npos) << md;
}

// The Liberty of a corner that runs: both cells with their loop arc, or one error.
TEST(RingGate, LibertyOfACornerThatRunsIsChecked) {
  std::string dir = tmpDir("ring_gate_libs");
  std::string nand = writeLib(dir, "nand.lib", cellLibrary("sky130_fd_sc_hd__nand2_1"));
  std::string inv = writeLib(dir, "inv.lib", cellLibrary("sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
  EXPECT_EQ(flowErrorCode([&] { RingOscillator::checkLiberty({nand, inv}, "c"); }), 0);
  EXPECT_EQ(flowErrorCode([&] { RingOscillator::checkLiberty({inv}, "c"); }), 3620);
  std::string noLoop = writeLib(dir, "nand_b.lib", cellLibrary("sky130_fd_sc_hd__nand2_1", "B"));
  EXPECT_EQ(flowErrorCode([&] { RingOscillator::checkLiberty({noLoop, inv}, "c"); }), 3621);
  std::string text = cellLibrary("sky130_fd_sc_hd__nand2_1");
  std::string garbled = writeLib(dir, "garbled.lib", text.substr(0, text.find("cell_fall")));
  int code = flowErrorCode([&] { RingOscillator::checkLiberty({garbled, inv}, "c"); });
  EXPECT_NE(code, 0);
  EXPECT_NE(code, 3620);
  EXPECT_EQ(flowErrorCode([&] { RingOscillator::checkLiberty({dir + "/missing.lib", inv}, "c"); }), 2000);
}

// The command: a left-out corner's missing Liberty is not read; a missing one
// of a corner that runs stops the command before any ngspice; a run with no
// corner left to time fails.
TEST(RingGate, CommandReadsOnlyTheLibertyOfCornersThatRun) {
  std::string dir = tmpDir("ring_gate_cmd");
  std::string list = dir + "/unmet.md";
  writeFileAtomic(list, std::string(kLeftOutHead) +
                            "| `liberty ss_n40C_1v28 nand2_1` | `ring-error-ss-n40c-1v28` | 10.8 % | <= 10 % | x | x |\n");
  std::string report = dir + "/ring.md";
  std::remove(report.c_str());
  const std::string corners = test::sourceDir() + "/corners/";
  std::vector<std::string> args = {"ring", "--left-out", list, "--cache", dir + "/cache", "--work", dir + "/work",
                                   "--report", report, "--corner", corners + "ss_n40C_1v28.corner", "--lib",
                                   dir + "/none/sky130_fd_sc_hd__nand2_1.lib", "--stand-in"};
  EXPECT_EQ(test::callCommand(args), 3);   // nothing ran
  std::string md;
  ASSERT_TRUE(readFile(report, md));
  EXPECT_TRUE(ReportFigure::parse(md).empty()) << md;
  EXPECT_NE(md.find("- Left out `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`): not checked, not written\n"),
            std::string::npos)
      << md;

  std::remove(report.c_str());
  args.insert(args.end(), {"--corner", corners + "lab-nominal.corner", "--lib", dir + "/none/lab.lib"});
  EXPECT_EQ(flowErrorCode([&] { test::callCommand(args); }), 2000);
  EXPECT_FALSE(fileExists(report));

  std::vector<std::string> noList = {"ring", "--left-out", dir + "/no-such-list.md", "--cache", dir + "/cache",
                                     "--corner", corners + "lab-nominal.corner", "--lib", dir + "/none/lab.lib"};
  EXPECT_EQ(flowErrorCode([&] { test::callCommand(noList); }), 3600);

  std::vector<std::string> twice = {"ring", "--left-out", list, "--cache", dir + "/cache", "--corner",
                                    corners + "ss_n40C_1v28.corner", "--lib", "x.lib", "--corner",
                                    corners + "ss_n40C_1v28.corner", "--lib", "x.lib"};
  EXPECT_EQ(flowErrorCode([&] { test::callCommand(twice); }), 3622);
}
