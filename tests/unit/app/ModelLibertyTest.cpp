// Issue 13: `joulescale liberty --model` writes a cell's Liberty at a
// (VDD, T) never simulated, from the V/T model file alone (no ngspice), with
// its one-point corner for `joulescale direct`; outside the fitted range it
// says EXTRAPOLATED.
#include <gtest/gtest.h>

#include <cmath>

#include "../TestSupport.h"
#include "corner/Corner.h"
#include "fit/VtModel.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {
namespace {

const std::string kModel = test::casesDir() + "/vt-model/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.vtm";

TEST(ModelLiberty, WritesAtAnUnsimulatedCorner) {
  std::string out = std::string(JS_BINARY_DIR) + "/model-liberty/clkinv_0p9_60.lib";
  ASSERT_EQ(test::callCommand({"liberty", "--model", kModel, "--vdd", "0.9", "--temp", "60", "--out", out}), 0);
  std::string lib, corner;
  ASSERT_TRUE(readFile(out, lib));
  ASSERT_TRUE(readFile(out.substr(0, out.size() - 4) + ".corner", corner));
  EXPECT_NE(lib.find("cell (\"sky130_fd_sc_hd__lpflow_clkinvkapwr_2\")"), std::string::npos);
  EXPECT_NE(lib.find("cell_fall"), std::string::npos);
  EXPECT_NE(lib.find("rise_transition"), std::string::npos);
  Corner c = CornerReader::parse(corner, "model corner");
  EXPECT_DOUBLE_EQ(c.vdds.at(0), 0.9);
  EXPECT_DOUBLE_EQ(c.temps.at(0), 60.0);
  // The slew axis at 0.9 V is the fit grid's (band `low`, slew_scale 50).
  EXPECT_DOUBLE_EQ(c.slewScale, VtModelFile::read(kModel).slewScaleAt(0.9));
  EXPECT_DOUBLE_EQ(c.slewScale, 50.0);
}

TEST(ModelLiberty, OutsideTheFittedRangeIsExtrapolated) {
  VtCellModel m = VtModelFile::read(kModel);
  EXPECT_FALSE(m.extrapolated(0.9, 60));
  EXPECT_TRUE(m.extrapolated(0.9, 150));
  EXPECT_TRUE(m.extrapolated(0.25, 25));
  std::string out = std::string(JS_BINARY_DIR) + "/model-liberty/clkinv_0p9_150.lib";
  ASSERT_EQ(test::callCommand({"liberty", "--model", kModel, "--vdd", "0.9", "--temp", "150", "--out", out}), 0);
  std::string lib;
  ASSERT_TRUE(readFile(out, lib));
  EXPECT_NE(lib.find("EXTRAPOLATED"), std::string::npos);
}

TEST(ModelLiberty, MissingArgumentsAreOneError) {
  try {
    test::callCommand({"liberty", "--model", kModel, "--vdd", "0.9"});
    FAIL() << "expected JS-91";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 91);
  }
}

}  // namespace
}  // namespace js
