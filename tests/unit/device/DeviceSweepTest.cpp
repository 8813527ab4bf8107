// Device sizes found in the cells, the device deck text, and reading its
// result table back (synthetic table, no ngspice).
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>

#include "TestSupport.h"
#include "device/DeviceStudy.h"
#include "device/DeviceSweep.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
std::string netlist() {
  return test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
}  // namespace

TEST(DeviceSweep, SizesInTheLabCells) {
  auto sizes = DeviceSweep::sizesInCells(netlist(), DeviceStudy::labCells(),
                                         {{"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}});
  std::map<std::string, std::vector<double>> widths;
  for (const auto& s : sizes) {
    EXPECT_NEAR(s.l, 0.15e-6, 1e-12) << s.label();
    widths[s.model].push_back(s.w * 1e6);
  }
  for (auto& kv : widths) std::sort(kv.second.begin(), kv.second.end());
  auto near = [](const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
      if (std::fabs(a[i] - b[i]) > 1e-9) return false;
    return true;
  };
  EXPECT_TRUE(near(widths["sky130_fd_pr__nfet_01v8"], {0.42, 0.65}));
  EXPECT_TRUE(near(widths["sky130_fd_pr__pfet_01v8_hvt"], {0.42, 0.55, 0.64, 1.0}));
  EXPECT_TRUE(near(widths["sky130_fd_pr__pfet_01v8"], {0.42, 0.55, 0.64, 1.0}));
  EXPECT_TRUE(near(widths["sky130_fd_pr__special_nfet_01v8"], {0.36}));
  EXPECT_EQ(sizes.size(), 11u);
  for (const auto& s : sizes)
    if (s.model == "sky130_fd_pr__pfet_01v8") EXPECT_TRUE(s.usedBy.empty());   // comparison only
    else EXPECT_FALSE(s.usedBy.empty());
}

TEST(DeviceSweep, DeckText) {
  DeviceGrid g;
  std::vector<DeviceSize> sizes = {{"sky130_fd_pr__pfet_01v8_hvt", 1e-6, 0.15e-6, {}},
                                   {"sky130_fd_pr__pfet_01v8_hvt", 0.42e-6, 0.15e-6, {}}};
  std::string deck = DeviceSweep::writeDeck("sky130_fd_pr__pfet_01v8_hvt", sizes, g, "/pdk/sky130.lib.spice");
  for (const char* s : {"* Supplies", "* Stimulus", "* Load", "* Measurements", ".option scale=1e-6",
                        "X0 dr_0 gneg sr_0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                        "X1 dr_1 gneg sr_1 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
                        "foreach temp_v -40 0 25 85 125", "set temp=$temp_v", "option gmin=1e-15",
                        "dc vg 0 1.8 0.005 vd 0.05 1.8 0.05", "wrdata iv_t{$temp_v}.txt pt_index vgs vds id_0 is_0 id_1 is_1",
                        "JOULESCALE_DECK_DONE"})
    EXPECT_NE(deck.find(s), std::string::npos) << s;
  EXPECT_EQ(deck.find("{{"), std::string::npos);
  EXPECT_EQ(DeviceSweep::resultFiles(g).front(), "iv_t-40.txt");
  try {
    DeviceSweep::writeDeck("sky130_fd_pr__nfet_01v8", sizes, g, "/x");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1124);
  }
}

TEST(DeviceSweep, ReadsTheNestedSweep) {
  DeviceGrid g;
  g.vgsStop = 0.01;   // 3 Vgs points
  g.vdsStop = 0.15;   // 3 Vds points
  std::vector<DeviceSize> sizes = {{"sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6, {}}};
  std::ostringstream t;
  t << "pt_index pt_index vgs vds id_0 is_0\n";
  int r = 0;
  for (int j = 0; j < 3; ++j)
    for (int i = 0; i < 3; ++i, ++r)
      t << r << " " << r << " " << 0.005 * i << " " << 0.05 * (j + 1) << " " << (100 + r) << " " << r << "\n";
  auto curves = DeviceSweep::read(WrdataTable::parse(t.str(), "t"), sizes, g, "t");
  ASSERT_EQ(curves.size(), 1u);
  ASSERT_EQ(curves[0].channel.size(), 3u);
  EXPECT_DOUBLE_EQ(curves[0].channel[1].vds, 0.1);
  EXPECT_DOUBLE_EQ(curves[0].channel[1].id[2], 5);
  EXPECT_DOUBLE_EQ(curves[0].drain[2].id[0], 106);
  // Rows out of order (Vds inner) are refused.
  std::string swapped = "pt_index pt_index vgs vds id_0 is_0\n0 0 0 0.05 1 1\n1 1 0 0.1 1 1\n2 2 0 0.15 1 1\n"
                        "3 3 0.005 0.05 1 1\n4 4 0.005 0.1 1 1\n5 5 0.005 0.15 1 1\n6 6 0.01 0.05 1 1\n"
                        "7 7 0.01 0.1 1 1\n8 8 0.01 0.15 1 1\n";
  try {
    DeviceSweep::read(WrdataTable::parse(swapped, "s"), sizes, g, "s");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1126);
  }
}
