#include <gtest/gtest.h>

#include "TestSupport.h"
#include "deck/Corner.h"
#include "util/Error.h"

using namespace js;

TEST(Corner, ReadsLabNominal) {
  Corner c = CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner");
  EXPECT_EQ(c.name, "lab-nominal");
  EXPECT_EQ(c.process, "tt");
  ASSERT_EQ(c.vdds.size(), 1u);
  EXPECT_DOUBLE_EQ(c.vdds[0], 1.8);
  EXPECT_DOUBLE_EQ(c.temps[0], 25.0);
  EXPECT_EQ(c.kitCorner, "tt_025C_1v80");
  EXPECT_FALSE(c.extrapolated());
  EXPECT_DOUBLE_EQ(c.supplyVoltage("KAPWR", 1.8), 1.8);  // follows VDD
}

TEST(Corner, ListsUnitsAndSupplyOverride) {
  Corner c = CornerReader::parse(
      "name = sweep\nprocess = ss\nvdd = 0.6V 1.2 1.8V\ntemperature = -55C 25\n"
      "kit_corner = ss_n40C_1v60\nsupply.KAPWR = 1.2V\n",
      "sweep.corner");
  EXPECT_EQ(c.vdds, (std::vector<double>{0.6, 1.2, 1.8}));
  EXPECT_EQ(c.temps, (std::vector<double>{-55, 25}));
  EXPECT_TRUE(c.extrapolated());
  EXPECT_DOUBLE_EQ(c.supplyVoltage("KAPWR", 1.8), 1.2);
}

namespace {
void expectError(const std::string& text, const std::string& where, const std::string& what) {
  try {
    CornerReader::parse(text, "bad.corner");
    FAIL() << "no error for: " << text;
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 202);
    EXPECT_EQ(e.where(), where);
    EXPECT_NE(std::string(e.what()).find(what), std::string::npos) << e.line();
  }
}
}  // namespace

TEST(Corner, ErrorsNameFileAndLine) {
  const std::string ok = "name = x\nprocess = tt\n";
  expectError(ok + "vdd = 1.8mV\ntemperature = 25\nkit_corner = tt_025C_1v80\n", "bad.corner:3",
              "not a number");
  expectError(ok + "vdd = 1.8\ntemperature = 25\n", "bad.corner", "kit_corner");
  expectError(ok + "vdd = 1.8\ntemprature = 25\n", "bad.corner:4", "unknown key");
  expectError("name = x\nprocess = xx\n", "bad.corner:2", "unknown process");
  expectError("name x\n", "bad.corner:1", "key = value");
  EXPECT_THROW(CornerReader::read("/no/such.corner"), FlowError);
}
