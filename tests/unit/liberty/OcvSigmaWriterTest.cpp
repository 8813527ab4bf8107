// POCV tables beside a Liberty file: scaled values, one template per grid,
// no default for a missing sigma, and OpenSTA's reading of the result.
#include <gtest/gtest.h>

#include <regex>

#include "TestSupport.h"
#include "liberty/OcvSigmaWriter.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

std::string inverterLib() {
  std::string text;
  EXPECT_TRUE(readFile(test::casesDir() + "/liberty/ocv_inv.lib", text));
  return text;
}

std::map<OcvKey, double> ratios() {
  return {{{"inv_t", "Y", "A", "cell_rise"}, 0.05},
          {{"inv_t", "Y", "A", "cell_fall"}, 0.1},
          {{"inv_t", "Y", "A", "rise_transition"}, 0.02},
          {{"inv_t", "Y", "A", "fall_transition"}, 0.04}};
}

}  // namespace

TEST(OcvSigmaWriter, ScalesEveryTableAndAddsATemplate) {
  size_t tables = 0;
  std::string out = OcvSigmaWriter::write(inverterLib(), ratios(), "ocv_inv_pocv", &tables);
  EXPECT_EQ(tables, 4u);
  EXPECT_NE(out.find("library (\"ocv_inv_pocv\") {"), std::string::npos);
  EXPECT_NE(out.find("lu_table_template (\"ocv_del_2_2_g0\") {"), std::string::npos);
  // cell_fall 0.01, 0.2 / 0.08, 0.3 times 0.1
  std::regex fall(R"re(ocv_sigma_cell_fall \("ocv_del_2_2_g0"\) \{\s*sigma_type : early_and_late;\s*values \("0.001, 0.02", \\\s*"0.008, 0.03"\);)re");
  EXPECT_TRUE(std::regex_search(out, fall)) << out;
  // The sigma groups take their axes from the template only.
  size_t at = out.find("ocv_sigma_cell_rise");
  ASSERT_NE(at, std::string::npos);
  EXPECT_EQ(out.substr(at, out.find('}', at) - at).find("index_1"), std::string::npos);
  // The nominal tables are untouched.
  EXPECT_NE(out.find("values (\"0.02, 0.4\", \\"), std::string::npos);
}

TEST(OcvSigmaWriter, MissingSigmaIsAnError) {
  auto r = ratios();
  r.erase({"inv_t", "Y", "A", "fall_transition"});
  try {
    OcvSigmaWriter::write(inverterLib(), r, "x");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 2230);
    EXPECT_NE(std::string(e.what()).find("fall_transition"), std::string::npos);
  }
}

// OpenSTA reads the POCV library with no warning, and at quantile 3 the
// arrival is the nominal plus three sigma of the table (cell_fall at the
// grid corner: 0.01 ns nominal, sigma 0.001 ns).
TEST(OcvSigmaWriter, OpenStaPocvAddsThreeSigma) {
  std::string dir = std::string(JS_BINARY_DIR) + "/test-tmp/ocv_sigma";
  makeDirs(dir);
  std::string lib = dir + "/ocv_inv_pocv.lib";
  writeFileAtomic(lib, OcvSigmaWriter::write(inverterLib(), ratios(), "ocv_inv_pocv"));
  std::regex arrival(R"re((\S+)\s+data arrival time)re");
  std::vector<double> arrivals;
  for (const char* mode : {"scalar", "normal"}) {
    std::string out;
    int rc = test::runShell("cd " + dir + " && JS_POCV_MODE=" + mode + " JS_POCV_LIB=" + lib +
                                " JS_POCV_VERILOG=" + test::casesDir() + "/mc/pocv_inv.v sta -no_init -no_splash -exit " +
                                test::casesDir() + "/mc/pocv_inv.tcl",
                            out);
    ASSERT_EQ(rc, 0) << "sta (OpenSTA) must be on PATH: " << out;
    EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
    EXPECT_EQ(out.find("Error"), std::string::npos) << out;
    for (std::sregex_iterator it(out.begin(), out.end(), arrival), end; it != end; ++it)
      arrivals.push_back(std::stod((*it)[1]));
  }
  ASSERT_EQ(arrivals.size(), 2u);
  EXPECT_NEAR(arrivals[0], 0.010, 1e-6);
  EXPECT_NEAR(arrivals[1], 0.013, 1e-6);
}
