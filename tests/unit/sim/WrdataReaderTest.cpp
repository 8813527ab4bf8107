#include <gtest/gtest.h>

#include "sim/WrdataReader.h"
#include "util/Error.h"

using namespace js;

TEST(WrdataReader, ParsesSingleScaleWithNames) {
  // what ngspice 45 writes with wr_singlescale and wr_vecnames
  WrdataTable t = WrdataTable::parse(
      " pt_index        pt_index        cell_rise__A__Y \n"
      " 0.00000000e+00  0.00000000e+00  1.23456789e-11 \n"
      " 1.00000000e+00  1.00000000e+00  2.50000000e-11 \n",
      "r.txt");
  EXPECT_EQ(t.rows(), 2u);
  EXPECT_DOUBLE_EQ(t.column("cell_rise__A__Y")[0], 1.23456789e-11);
  EXPECT_DOUBLE_EQ(t.column("pt_index")[1], 1.0);
  EXPECT_THROW(t.column("nope"), FlowError);
}

TEST(WrdataReader, RejectsShortRows) {
  try {
    WrdataTable::parse("a a b\n0 0 1\n1 1\n", "r.txt");
    FAIL();
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), "r.txt:3");
  }
}
