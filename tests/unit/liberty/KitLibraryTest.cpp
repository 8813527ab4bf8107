// KitLibrary on a tiny snippet and on the real sky130 hd tt file.
#include <gtest/gtest.h>

#include <chrono>
#include <fstream>

#include "liberty/KitLibrary.h"
#include "util/Error.h"

namespace js {
namespace {

std::string casePath(const std::string& name) {
  return std::string(JS_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

TEST(KitLibraryPaths, KitLibertyPath) {
  EXPECT_EQ(kitLibertyPath("/opt/pdk", "tt_025C_1v80"),
            "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(kitLibertyPath("/x/", "ss_100C_1v60"),
            "/x/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib");
}

TEST(KitLibraryMini, UnitsArcsAndSwappedTemplate) {
  KitLibrary k = KitLibrary::read(casePath("mini__ss_100C_1v60.lib"));
  EXPECT_DOUBLE_EQ(k.timeUnit(), 1e-12);
  EXPECT_DOUBLE_EQ(k.capacitanceUnit(), 1e-15);
  EXPECT_DOUBLE_EQ(k.nomVoltage(), 1.6);
  EXPECT_DOUBLE_EQ(k.nomTemperature(), 100.0);
  EXPECT_EQ(k.nomProcessCornerName(), "ss");
  auto vm = k.voltageMap();
  ASSERT_EQ(vm.size(), 2u);
  EXPECT_DOUBLE_EQ(vm["VPWR"], 1.6);
  EXPECT_DOUBLE_EQ(vm["VGND"], 0.0);

  // "A B" gives two arcs; the setup_rising group is not an arc.
  auto arcs = k.arcs("nand2");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0], (KitArc{"Y", "A", "combinational", "negative_unate", ""}));
  EXPECT_EQ(arcs[1], (KitArc{"Y", "B", "combinational", "negative_unate", ""}));

  // Template lists load first: index_1 is capacitance (fF), index_2 slew (ps).
  IndexGrid g = k.delayGrid("nand2", "Y", "B");
  ASSERT_EQ(g.totalOutputNetCapacitance.size(), 2u);
  ASSERT_EQ(g.inputNetTransition.size(), 3u);
  EXPECT_DOUBLE_EQ(g.totalOutputNetCapacitance[1], 2e-15);
  EXPECT_DOUBLE_EQ(g.inputNetTransition[2], 30e-12);

  KitTable t;
  ASSERT_TRUE(k.table("nand2", "Y", "A", "combinational", "cell_fall", t));
  ASSERT_EQ(t.values.size(), 2u);
  EXPECT_DOUBLE_EQ(t.values[1][2], 6e-12);
  EXPECT_DOUBLE_EQ(t.index1[0], 1e-15);
  EXPECT_FALSE(k.table("nand2", "Y", "A", "combinational", "cell_rise", t));
  EXPECT_FALSE(k.table("nand2", "Y", "A", "rising_edge", "cell_fall", t));

  try {
    k.area("nope");
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 311);
  }
  EXPECT_THROW(k.delayGrid("nand2", "Y", "C"), FlowError);
}

// The real kit file; skipped if the PDK is not installed.
class KitLibraryTt : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    path_ = kitLibertyPath(pdkRootFromEnv(), "tt_025C_1v80");
    if (!std::ifstream(path_)) return;
    auto t0 = std::chrono::steady_clock::now();
    kit_ = new KitLibrary(KitLibrary::read(path_));
    seconds_ = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  }
  static void TearDownTestSuite() {
    delete kit_;
    kit_ = nullptr;
  }
  void SetUp() override {
    ASSERT_TRUE(kit_) << "kit Liberty not found: " << path_;
  }
  static std::string path_;
  static KitLibrary* kit_;
  static double seconds_;
};
std::string KitLibraryTt::path_;
KitLibrary* KitLibraryTt::kit_ = nullptr;
double KitLibraryTt::seconds_ = 0;

TEST_F(KitLibraryTt, Header) {
  EXPECT_EQ(kit_->headerValue("time_unit"), "1ns");
  EXPECT_EQ(kit_->headerValue("slew_lower_threshold_pct_rise"), "20.000000000");
  EXPECT_DOUBLE_EQ(std::stod(kit_->headerValue("slew_lower_threshold_pct_rise")), 20.0);
  EXPECT_DOUBLE_EQ(kit_->timeUnit(), 1e-9);
  EXPECT_DOUBLE_EQ(kit_->capacitanceUnit(), 1e-12);
  EXPECT_DOUBLE_EQ(kit_->nomVoltage(), 1.8);
  EXPECT_DOUBLE_EQ(kit_->nomTemperature(), 25.0);
  EXPECT_EQ(kit_->nomProcessCornerName(), "tt");
  auto vm = kit_->voltageMap();
  EXPECT_DOUBLE_EQ(vm.at("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(vm.at("VGND"), 0.0);
  EXPECT_DOUBLE_EQ(vm.at("KAPWR"), 1.8);
}

TEST_F(KitLibraryTt, ClkinvkapwrAreaArcGrid) {
  const std::string c = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  ASSERT_TRUE(kit_->hasCell(c));
  EXPECT_DOUBLE_EQ(kit_->area(c), 5.0048);
  auto arcs = kit_->arcs(c);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0], (KitArc{"Y", "A", "combinational", "negative_unate", ""}));

  IndexGrid g = kit_->delayGrid(c, "Y", "A");
  ASSERT_EQ(g.inputNetTransition.size(), 7u);
  ASSERT_EQ(g.totalOutputNetCapacitance.size(), 7u);
  EXPECT_NEAR(g.inputNetTransition.front(), 1e-11, 1e-22);
  EXPECT_NEAR(g.inputNetTransition.back(), 1.5e-9, 1e-20);
  EXPECT_NEAR(g.totalOutputNetCapacitance.front(), 0.0005e-12, 1e-24);
  EXPECT_NEAR(g.totalOutputNetCapacitance.back(), 0.395518e-12, 1e-22);

  KitTable t;
  ASSERT_TRUE(kit_->table(c, "Y", "A", "combinational", "cell_fall", t));
  ASSERT_EQ(t.values.size(), 7u);
  ASSERT_EQ(t.values[0].size(), 7u);
  EXPECT_NEAR(t.values[0][0], 0.0198380e-9, 1e-20);
  EXPECT_NEAR(t.values[6][6], 1.6820830e-9, 1e-18);
  EXPECT_NEAR(t.index1[0], 1e-11, 1e-22);
}

TEST_F(KitLibraryTt, InputIsolatchArcsExcludeConstraints) {
  const std::string c = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  auto arcs = kit_->arcs(c);
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0], (KitArc{"Q", "D", "combinational", "positive_unate", ""}));
  EXPECT_EQ(arcs[1], (KitArc{"Q", "SLEEP_B", "rising_edge", "non_unate", ""}));
  KitTable t;
  ASSERT_TRUE(kit_->table(c, "Q", "SLEEP_B", "rising_edge", "cell_rise", t));
  EXPECT_NEAR(t.values[0][0], 0.2205510e-9, 1e-20);
  EXPECT_FALSE(kit_->table(c, "Q", "SLEEP_B", "combinational", "cell_rise", t));
}

TEST_F(KitLibraryTt, ParseTime) {
  RecordProperty("parse_seconds", std::to_string(seconds_));
  std::printf("tt parse: %.3f s\n", seconds_);
#ifdef NDEBUG
  EXPECT_LT(seconds_, 2.0);
#endif
}

}  // namespace
}  // namespace js
