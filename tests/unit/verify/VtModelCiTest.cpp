// Issues 22 and 45, CI's held-out check of the V/T model: `make vt-model` on
// the small plan tests/cases/vt/ci.plan (clkinvkapwr_2 and isobufsrc_4) through
// the product path (probe, plan, one ngspice session per fit point, fit, direct
// runs): each cell's design chosen on the selection points, then judged on
// held-out points that choose nothing, one in each VDD region (below 0.5 V
// too), each region's worst error within 5 %.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <set>

#include "TestSupport.h"
#include "corner/LeftOut.h"
#include "corner/VtPlan.h"
#include "fit/VtModel.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

bool haveTools() {
  return std::system("command -v ngspice >/dev/null 2>&1 && command -v make >/dev/null 2>&1") == 0 &&
         fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

}  // namespace

TEST(VtModelCi, HeldOutPointsInEveryRegionWithinFivePercent) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, make and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string plan = test::casesDir() + "/vt/ci.plan";
  VtPlan p = VtPlanReader::read(plan);
  ASSERT_EQ(p.selectPoints().size(), 3u);
  ASSERT_EQ(p.heldOutPoints().size(), 3u);
  // One held-out point in each region the model is fitted over, and none at a
  // selection VDD or temperature.
  std::set<std::string> regions;
  for (const auto& pt : p.heldOutPoints()) regions.insert(vtRegion(pt.first));
  EXPECT_EQ(regions, (std::set<std::string>{"below-0p5v", "0p5-1p0v", "above-1p0v"}));
  for (double v : p.fitVdds) EXPECT_TRUE(regions.count(vtRegion(v))) << v;
  for (const auto& h : p.heldOutPoints())
    for (const auto& s : p.selectPoints()) {
      EXPECT_NE(h.first, s.first);
      EXPECT_NE(h.second, s.second);
    }

  const std::string dir = std::string(JS_BINARY_DIR) + "/vt-ci";
  const std::string report = dir + "/vt-model.md";
  // The sample's model is CI's own (this plan), never written into a library:
  // judged against an empty Left out list, so every region of both cells is a
  // gate here, whatever the full plan's model has left out.
  const std::string noneLeftOut = dir + "/no-left-out.md";
  makeDirs(dir);
  writeFileAtomic(noneLeftOut, "# Figures not yet met\n\n" + test::leftOutTable(""));
  std::string cmd = "make -C " + shellQuote(test::sourceDir()) + " --no-print-directory vt-model VT_BUILD= BUILD=" +
                    shellQuote(JS_BINARY_DIR) + " VT_PLAN=" + shellQuote(plan) + " VT_DIR=" + shellQuote(dir + "/data") +
                    " VT_OUT=" + shellQuote(dir + "/model") + " VT_REPORT=" + shellQuote(report) +
                    " CACHE=" + shellQuote(test::testCache()) +
                    " VT_CELLS='lpflow_clkinvkapwr_2 lpflow_isobufsrc_4' JOBS=2 VT_FLAGS='--no-inversion --points 1 --left-out " + noneLeftOut + "'";
  std::string out;
  int rc = test::runShell(cmd, out);
  std::string text;
  ASSERT_TRUE(readFile(report, text)) << "no report; make said (exit " << rc << "):\n" << out;
  auto figures = ReportFigure::parse(text);
  for (const std::string cell : {"lpflow-clkinvkapwr-2", "lpflow-isobufsrc-4"}) {
    std::set<std::string> judged;
    for (const auto& f : figures) {
      if (f.id.rfind("vt-heldout-" + cell + "-", 0) != 0) continue;
      EXPECT_TRUE(f.gate) << f.line();   // an accuracy gate (issue 44), not a figure that may stand on a list
      EXPECT_TRUE(f.met()) << f.line();
      for (const auto& region : vtRegions())
        if (f.id == "vt-heldout-" + cell + "-" + region) {
          judged.insert(region);
          EXPECT_LE(f.value, 5.0) << f.id;
        }
    }
    EXPECT_EQ(judged.size(), 3u) << cell << " in\n" << text;
  }
  EXPECT_EQ(rc, 0) << out;
  for (const std::string cell : {"lpflow_clkinvkapwr_2", "lpflow_isobufsrc_4"}) {
    // The design the selection chose is in the model file and named in the report.
    VtCellModel m = VtModelFile::read(dir + "/model/sky130_fd_sc_hd__" + cell + ".vtm");
    ASSERT_TRUE(m.design.has_value()) << cell;
    EXPECT_NE(text.find(cell + " **" + designName(*m.design) + "**"), std::string::npos) << cell << "\n" << text;
    EXPECT_EQ(m.selectVdds, p.selectVdds);
    EXPECT_EQ(m.heldOutVdds, p.heldOutVdds);
    // Every selection and held-out point switched and has a value: 3 points x 1 per input edge.
    for (const char* set : {"selection", "heldout"}) {
      std::string csv;
      ASSERT_TRUE(readFile(dir + "/model/sky130_fd_sc_hd__" + cell + "." + set + ".csv", csv)) << set;
      auto lines = split(csv, '\n');
      size_t rows = 0;
      std::set<std::string> at;
      for (size_t i = 1; i < lines.size(); ++i) {
        if (trim(lines[i]).empty()) continue;
        ++rows;
        EXPECT_NE(lines[i].find(",ok,"), std::string::npos) << set << ": " << lines[i];
        auto f = split(lines[i], ',');
        at.insert(f.at(2) + ":" + f.at(3));
      }
      EXPECT_EQ(rows, (cell == "lpflow_clkinvkapwr_2" ? 2u : 4u) * 3u) << cell << " " << set;
      const auto points = std::string(set) == "selection" ? p.selectPoints() : p.heldOutPoints();
      std::set<std::string> expected;
      for (const auto& pt : points) expected.insert(formatDouble(pt.first) + ":" + formatDouble(pt.second));
      EXPECT_EQ(at, expected) << cell << " " << set;
    }
  }
}
