// `joulescale monte-carlo --parts vm` on 10 samples at one VDD (issue 15's CI
// version of the sigma(V_M) study on lpflow_clkinvkapwr_2), and its bad input.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "app/Command.h"
#include "fit/SampleStats.h"
#include "sim/WrdataReader.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

std::vector<std::vector<std::string>> csvRows(const std::string& path) {
  std::string text;
  EXPECT_TRUE(readFile(path, text)) << path;
  std::vector<std::vector<std::string>> rows;
  for (const auto& line : split(text, '\n'))
    if (!line.empty()) rows.push_back(split(line, ','));
  return rows;
}

size_t col(const std::vector<std::string>& header, const std::string& name) {
  for (size_t i = 0; i < header.size(); ++i)
    if (header[i] == name) return i;
  ADD_FAILURE() << "no column " << name;
  return 0;
}

}  // namespace

TEST(MonteCarloCommand, TenSampleSigmaVmAtOneVdd) {
  std::string out = std::string(JS_BINARY_DIR) + "/test-tmp/mc_vm10";
  int rc = test::callCommand({"monte-carlo", "--out", out, "--cache", test::testCache(), "--parts", "vm", "--samples",
                              "10", "--vdds", "0.4", "--temps", "25", "--no-device-study", "--jobs", "2"});
  ASSERT_EQ(rc, 0);
  auto summary = csvRows(out + "/mc-vm.csv");
  ASSERT_EQ(summary.size(), 2u);   // header + clkinvkapwr_2 at 0.4 V, 25 C
  const auto& h = summary[0];
  const auto& r = summary[1];
  EXPECT_EQ(r[col(h, "cell")], "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_EQ(r[col(h, "samples_ok")], "10");
  EXPECT_EQ(r[col(h, "samples_failed")], "0");
  double sigma = std::stod(r[col(h, "vm_sigma_v")]);
  double lo = std::stod(r[col(h, "vm_sigma_ci95_low_v")]), hi = std::stod(r[col(h, "vm_sigma_ci95_high_v")]);
  // Mismatch moves V_M of this inverter by millivolts at 0.4 V: sigma(V_T) of its
  // fingers is tens of mV and Eq. 7b scales it by 1/(2(1+eta)).
  EXPECT_GT(sigma, 1e-3);
  EXPECT_LT(sigma, 40e-3);
  EXPECT_LT(lo, sigma);
  EXPECT_GT(hi, sigma);
  double svn = std::stod(r[col(h, "sigma_vtn_v")]), svp = std::stod(r[col(h, "sigma_vtp_v")]);
  EXPECT_GT(svn, 5e-3);
  EXPECT_GT(svp, 2e-3);
  // The summary is the per-sample file's statistics.
  auto samples = csvRows(out + "/mc-vm-samples.csv");
  ASSERT_EQ(samples.size(), 11u);
  std::vector<double> vm;
  for (size_t i = 1; i < samples.size(); ++i) vm.push_back(std::stod(samples[i][col(samples[0], "vm_v")]));
  EXPECT_NEAR(SampleStats::sigma(vm), sigma, 1e-9);
  EXPECT_NEAR(SampleStats::mean(vm), std::stod(r[col(h, "vm_mean_v")]), 1e-9);
}

TEST(MonteCarloCommand, BadArgumentsAreOneError) {
  struct Case {
    std::vector<std::string> args;
    int code;
  };
  for (const Case& c : {Case{{"monte-carlo", "--out", "/tmp/x", "--parts", "nothing"}, 42},
                        Case{{"monte-carlo", "--out", "/tmp/x", "--samples", "1"}, 40},
                        Case{{"monte-carlo", "--out", "/tmp/x", "--parts", "pocv"}, 44},
                        Case{{"monte-carlo", "--out", "/tmp/x", "--vdds", "a"}, 37}}) {
    try {
      test::callCommand(c.args);
      ADD_FAILURE() << "no error for " << c.args.back();
    } catch (const FlowError& e) {
      EXPECT_EQ(e.code(), c.code) << e.line();
    }
  }
}
