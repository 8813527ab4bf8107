// makeCellModel on real kit cells: pin roles, supplies, related pins.
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "cell/CellModel.h"
#include "util/Error.h"

namespace js {
namespace {

std::string kitSpice() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string(root && *root ? root : "/opt/pdk") +
         "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

CellModel kitCell(const std::string& name) {
  return makeCellModel(NetlistReader::readCell(kitSpice(), "sky130_fd_sc_hd__" + name));
}

PinRole roleOf(const CellModel& c, const std::string& pin) {
  const Pin* p = c.findPin(pin);
  EXPECT_NE(p, nullptr) << pin;
  return p ? p->role : PinRole::Input;
}

TEST(CellModelTest, InputIso0pRoles) {
  CellModel c = kitCell("lpflow_inputiso0p_1");
  EXPECT_EQ(c.name, "sky130_fd_sc_hd__lpflow_inputiso0p_1");
  EXPECT_EQ(c.inputs, (std::vector<std::string>{"A", "SLEEP"}));
  EXPECT_EQ(c.outputs, (std::vector<std::string>{"X"}));
  ASSERT_EQ(c.pins.size(), 7u);
  EXPECT_EQ(c.pins[0].name, "A");  // subckt order
  EXPECT_EQ(roleOf(c, "VPWR"), PinRole::PrimaryPower);
  EXPECT_EQ(roleOf(c, "VGND"), PinRole::PrimaryGround);
  EXPECT_EQ(roleOf(c, "VPB"), PinRole::NWell);
  EXPECT_EQ(roleOf(c, "VNB"), PinRole::PWell);
  EXPECT_EQ(roleOf(c, "X"), PinRole::Output);
  EXPECT_TRUE(c.findPin("VPB")->isPg());
  EXPECT_FALSE(c.findPin("A")->isPg());
  EXPECT_EQ(c.pgSupply.at("VPB"), "VPWR");
  EXPECT_EQ(c.pgSupply.at("VNB"), "VGND");
  EXPECT_EQ(c.pgSupply.at("VPWR"), "VPWR");
  EXPECT_EQ(c.pgSupply.at("VGND"), "VGND");
  EXPECT_EQ(c.pgSupply.size(), 4u);
  EXPECT_EQ(c.relatedPowerPin(), "VPWR");
  EXPECT_EQ(c.relatedGroundPin(), "VGND");
  EXPECT_EQ(c.netlist.transistors.size(), 8u);
  EXPECT_FALSE(c.hasPin("KAPWR"));
  EXPECT_EQ(c.findPin("Q"), nullptr);
}

TEST(CellModelTest, ClkInvKapwrBackupPower) {
  CellModel c = kitCell("lpflow_clkinvkapwr_2");
  EXPECT_EQ(roleOf(c, "KAPWR"), PinRole::BackupPower);
  EXPECT_EQ(c.inputs, (std::vector<std::string>{"A"}));
  EXPECT_EQ(c.outputs, (std::vector<std::string>{"Y"}));
  EXPECT_EQ(c.relatedPowerPin(), "KAPWR");
  EXPECT_EQ(c.pgSupply.at("KAPWR"), "KAPWR");
  EXPECT_EQ(c.pgSupply.at("VPB"), "VPWR");
  EXPECT_STREQ(pgTypeName(PinRole::BackupPower), "backup_power");
}

TEST(CellModelTest, ClkBufKapwrRelatedPower) {
  CellModel c = kitCell("lpflow_clkbufkapwr_8");
  EXPECT_EQ(c.outputs, (std::vector<std::string>{"X"}));
  EXPECT_EQ(c.relatedPowerPin(), "KAPWR");
}

TEST(CellModelTest, LatchAndNandRoles) {
  CellModel latch = kitCell("lpflow_inputisolatch_1");
  EXPECT_EQ(latch.inputs, (std::vector<std::string>{"D", "SLEEP_B"}));
  EXPECT_EQ(latch.outputs, (std::vector<std::string>{"Q"}));
  CellModel nand = kitCell("nand2_1");
  EXPECT_EQ(nand.inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(nand.outputs, (std::vector<std::string>{"Y"}));
}

TEST(CellModelTest, KapwrPinButOutputOnVpwr) {
  // A KAPWR pin alone does not make it the related power pin.
  Subckt s = NetlistReader::parseSubckt(
      ".subckt t A KAPWR VGND VNB VPB VPWR Y\n"
      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=1u\n"
      "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=1u\n"
      "X2 n1 A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=1u\n"
      ".ends\n",
      "t", "mem");
  CellModel c = makeCellModel(s);
  EXPECT_EQ(c.relatedPowerPin(), "VPWR");
}

TEST(CellModelTest, PgTypeNamesAndLowPowerPins) {
  EXPECT_STREQ(pgTypeName(PinRole::PrimaryPower), "primary_power");
  EXPECT_STREQ(pgTypeName(PinRole::PrimaryGround), "primary_ground");
  EXPECT_STREQ(pgTypeName(PinRole::NWell), "nwell");
  EXPECT_STREQ(pgTypeName(PinRole::PWell), "pwell");
  Subckt s = NetlistReader::parseSubckt(
      ".subckt t A LOWLVPWR VPWRIN VGND Y\n"
      "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1u l=1u\n"
      ".ends\n",
      "t", "mem");
  CellModel c = makeCellModel(s);
  EXPECT_EQ(roleOf(c, "LOWLVPWR"), PinRole::PrimaryPower);
  EXPECT_EQ(roleOf(c, "VPWRIN"), PinRole::PrimaryPower);
  EXPECT_EQ(c.pgSupply.at("LOWLVPWR"), "LOWLVPWR");
}

TEST(CellModelTest, DuplicatePinThrows) {
  Subckt s;
  s.name = "dup";
  s.pins = {"A", "A", "Y"};
  EXPECT_THROW(makeCellModel(s), FlowError);
}

}  // namespace
}  // namespace js
