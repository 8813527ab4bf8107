// Issue 22: the V/T plan (held-out points fixed before the fit, never fit
// values) and the slew reference the probe gives it.
#include <gtest/gtest.h>

#include <cmath>
#include <map>

#include "../TestSupport.h"
#include "corner/LeftOut.h"
#include "corner/VtPlan.h"
#include "fit/SlewReference.h"
#include "util/Error.h"

namespace js {
namespace {

const char* kPlan =
    "name = p\nprocess = tt\nkit_corner = tt_025C_1v80\nfit_vdd = 0.5 0.6 1.8\nfit_temperature = -40 25 125\n"
    "select_vdd = 0.7\nselect_temperature = 100\n"
    "held_out_vdd = 0.55\nheld_out_temperature = 50\nreference_vdd = 1.8\nreference_temperature = 25\n";

TEST(VtPlan, ReadsTheLabPlanAndItsHeldOutPoints) {
  VtPlan p = VtPlanReader::read(test::sourceDir() + "/corners/lab-vt.plan");
  // The five fit temperatures, and -30 and -10 C about the selection
  // point -20 C (docs/vt-model.md, "Two more cold fit temperatures").
  EXPECT_EQ(p.fitTemps, (std::vector<double>{-40, -30, -10, 0, 25, 85, 125}));
  EXPECT_EQ(p.selectTemps, (std::vector<double>{-20, 50, 100}));
  EXPECT_EQ(p.selectPoints().size(), 18u);
  // The test set (issue 45): two VDDs in each region, four temperatures, none a selection value.
  EXPECT_EQ(p.heldOutVdds, (std::vector<double>{0.325, 0.475, 0.725, 0.975, 1.275, 1.75}));
  EXPECT_EQ(p.heldOutTemps, (std::vector<double>{-35, 10, 70, 115}));
  EXPECT_EQ(p.heldOutPoints().size(), p.heldOutVdds.size() * p.heldOutTemps.size());
  EXPECT_EQ(p.heldOutPoints().size(), 24u);
  std::map<std::string, int> regions;
  for (double v : p.heldOutVdds) ++regions[vtRegion(v)];
  EXPECT_EQ(regions, (std::map<std::string, int>{{"below-0p5v", 2}, {"0p5-1p0v", 2}, {"above-1p0v", 2}}));
  for (double v : p.heldOutVdds)
    for (double s : p.selectVdds) EXPECT_NE(v, s);
  for (double t : p.heldOutTemps)
    for (double s : p.selectTemps) EXPECT_NE(t, s);
  // Below 1 V the fit VDDs are 0.05 V apart or closer (the bar).
  for (size_t i = 1; i < p.fitVdds.size(); ++i) {
    if (p.fitVdds[i] <= 1.0 + 1e-9) {
      EXPECT_LE(p.fitVdds[i] - p.fitVdds[i - 1], 0.05 + 1e-9) << p.fitVdds[i];
    }
  }
  Corner c = p.pointCorner(0.45, -40, 1.234567e6);
  EXPECT_EQ(c.vdds, std::vector<double>{0.45});
  EXPECT_DOUBLE_EQ(c.slewScale, 1.235e6);   // 4 significant digits: the corner file and the deck agree
  EXPECT_EQ(c.windowTries, p.windowTries);
  Corner probe = p.probeCorner(7, 7);
  EXPECT_EQ(probe.slewPick, std::vector<int>{3});
  EXPECT_EQ(probe.procedures, std::vector<std::string>{"timing"});
  EXPECT_EQ(probe.windowTries, p.windowTries);
}

TEST(VtPlan, AHeldOutValueOnOrOutsideTheFitValuesIsRefused) {
  EXPECT_NO_THROW(VtPlanReader::parse(kPlan, "ok.plan"));
  auto refused = [](std::string text, const std::string& from, const std::string& to) {
    text.replace(text.find(from), from.size(), to);
    EXPECT_THROW(VtPlanReader::parse(text, "bad.plan"), FlowError) << to;
  };
  auto refusedWith = [](std::string text, const std::string& from, const std::string& to, int code) {
    text.replace(text.find(from), from.size(), to);
    try {
      VtPlanReader::parse(text, "bad.plan");
      ADD_FAILURE() << to << ": expected JS-" << code;
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), code) << to << ": " << e.line();
      EXPECT_NE(e.line().find("bad.plan:"), std::string::npos) << e.line();
    }
  };
  // The test set chooses nothing: a held-out VDD or temperature that is a selection one is refused.
  refusedWith(kPlan, "held_out_vdd = 0.55", "held_out_vdd = 0.55 0.7", 3582);
  refusedWith(kPlan, "held_out_temperature = 50", "held_out_temperature = 50 100", 3583);
  refusedWith(kPlan, "select_vdd = 0.7", "select_vdd = 0.6", 3533);                 // a fit VDD
  refusedWith(kPlan, "select_temperature = 100", "select_temperature = 130", 3533);   // above every fit temperature
  refusedWith(kPlan, "select_vdd = 0.7\n", "", 3560);                                 // no selection points
  refused(kPlan, "held_out_vdd = 0.55", "held_out_vdd = 0.6");          // a fit VDD
  refused(kPlan, "held_out_vdd = 0.55", "held_out_vdd = 1.9");          // above every fit VDD
  refused(kPlan, "held_out_temperature = 50", "held_out_temperature = 25");
  refused(kPlan, "held_out_temperature = 50", "held_out_temperature = -50");
  refused(kPlan, "reference_vdd = 1.8", "reference_vdd = 1.7");         // not a fit point
  refused(kPlan, "fit_vdd = 0.5 0.6 1.8", "fit_vdd = 0.6 0.5 1.8");     // not ascending
  refused(kPlan, "name = p", "nmae = p");                                // unknown key
  refused(kPlan, "process = tt\n", "");                                  // missing field
}

Measurement probeRow(double vdd, double temp, const std::string& table, double value, const std::string& status) {
  Measurement m;
  m.cell = "c";
  m.pin = "Y";
  m.relatedPin = "A";
  m.table = table;
  m.vdd = vdd;
  m.temp = temp;
  m.value = value;
  m.status = status;
  return m;
}

TEST(SlewReference, SwitchingPointsAndTheirScaleFromTheProbe) {
  VtPlan p = VtPlanReader::parse(kPlan, "p.plan");
  std::vector<Measurement> rows;
  for (double v : p.fitVdds)
    for (double t : p.fitTemps) {
      // Edges 10x slower per 0.1 V down, 4x slower cold: the reference point 1.8 V, 25 C has 1e-10 s.
      double edge = 1e-10 * std::pow(10.0, (1.8 - v) / 0.1) * std::pow(4.0, (25 - t) / 65.0);
      bool dead = v == 0.5 && t == -40;
      rows.push_back(probeRow(v, t, "cell_rise", edge / 2, dead ? "no_switch" : "ok"));
      rows.push_back(probeRow(v, t, "rise_transition", edge, dead ? "no_switch" : "ok"));
      rows.push_back(probeRow(v, t, "fall_transition", 4 * edge, "ok"));
    }
  SlewReference r = SlewReference::fromProbe(p, rows, "probe");
  EXPECT_EQ(r.lowestSwitching(-40), 0.6);
  EXPECT_EQ(r.lowestSwitching(25), 0.5);
  for (const auto& pt : r.points()) {
    if (pt.vdd == 0.5 && pt.temp == -40) {
      EXPECT_FALSE(pt.switches);
      EXPECT_NE(pt.why.find("no_switch"), std::string::npos);
      continue;
    }
    double edge = 1e-10 * std::pow(10.0, (1.8 - pt.vdd) / 0.1) * std::pow(4.0, (25 - pt.temp) / 65.0);
    EXPECT_NEAR(pt.slewScale, edge / 1e-10, 1e-3 * edge / 1e-10);   // geometric mean of 1x and 4x over the reference's
  }
  SlewReference back = SlewReference::fromCsv(r.toCsv(), "csv");
  EXPECT_NEAR(back.scaleAt(0.6, 25), r.scaleAt(0.6, 25), 1e-9 * r.scaleAt(0.6, 25));
  EXPECT_FALSE(r.covers(0.52, -40));    // -40 C starts at 0.6 V, and 25 C is 65 C away
  EXPECT_TRUE(r.covers(0.55, 0));
  EXPECT_THROW(r.scaleAt(0.45, 25), FlowError);
}

}  // namespace
}  // namespace js
