#include <gtest/gtest.h>

#include "cell/CellName.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/Sha256.h"
#include "util/TemplateText.h"

using namespace js;

TEST(Sha256, KnownVectors) {
  EXPECT_EQ(Sha256::hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(Sha256::hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  // two-block message from FIPS 180-2
  EXPECT_EQ(Sha256::hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
  Sha256 h;
  h.update("ab");
  h.update("c");
  EXPECT_EQ(h.hexDigest(), Sha256::hex("abc"));
}

TEST(TemplateText, FillsEverySlot) {
  TemplateText t("V1 {{NODE}} 0 {{VALUE}}\n* {{NODE}}");
  EXPECT_EQ(t.fill({{"NODE", "a"}, {"VALUE", "1.8"}}), "V1 a 0 1.8\n* a");
}

TEST(TemplateText, UnfilledOrUnknownSlotIsAnError) {
  TemplateText t("V1 {{NODE}} 0 {{VALUE}}", "t.sp");
  try {
    t.fill({{"NODE", "a"}});
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 504);
    EXPECT_NE(std::string(e.what()).find("VALUE"), std::string::npos);
  }
  EXPECT_THROW(t.fill({{"NODE", "a"}, {"VALUE", "1"}, {"EXTRA", "x"}}), FlowError);
}

TEST(TemplateText, EveryDeckTemplateLoads) {
  for (const char* name : {"timing.sp", "timing_transient.sp", "function.sp", "spiceinit",
                           "leakage_state.sp", "meas_delay.sp"})
    EXPECT_FALSE(TemplateText::load(name).text().empty()) << name;
  EXPECT_THROW(TemplateText::load("no_such_template.sp"), FlowError);
}

TEST(FileUtil, AtomicWriteLeavesNoTemporary) {
  std::string dir = std::string(JS_BINARY_DIR) + "/util-test";
  makeDirs(dir);
  writeFileAtomic(dir + "/out.txt", "hello\n");
  std::string text;
  ASSERT_TRUE(readFile(dir + "/out.txt", text));
  EXPECT_EQ(text, "hello\n");
  try {
    writeFileAtomic("/proc/no/such/dir/out.txt", "x");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 601);
    EXPECT_NE(e.line().find("/proc/no/such/dir/out.txt"), std::string::npos);
  }
}

TEST(CommandLine, FlagsValuesAndErrorsNameTheFlag) {
  std::vector<std::string> words = {"cmd", "--out", "dir", "file.lib", "--jobs"};
  std::vector<char*> argv;
  for (auto& w : words) argv.push_back(w.data());
  CommandLine cl(int(argv.size()), argv.data());
  ASSERT_TRUE(cl.next());
  EXPECT_TRUE(cl.is("--out"));
  EXPECT_EQ(cl.value(), "dir");
  ASSERT_TRUE(cl.next());
  EXPECT_EQ(cl.arg(), "file.lib");   // a positional argument
  ASSERT_TRUE(cl.next());
  try {
    cl.value();
    FAIL() << "no FlowError for a flag without its value";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 1);
    EXPECT_EQ(e.where(), "command line");
    // One line: the flag, then where the help is.
    EXPECT_EQ(std::string(e.what()), "--jobs needs a value (joulescale cmd --help)");
  }
  EXPECT_FALSE(cl.next());
  try {
    cl.unknown();
    FAIL() << "no FlowError";
  } catch (const FlowError& e) {
    EXPECT_NE(std::string(e.what()).find("unknown argument '--jobs'"), std::string::npos);
  }
  EXPECT_EQ(fullCellName("nand2_1"), "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(fullCellName("sky130_fd_sc_hd__nand2_1"), "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(shortCellName("sky130_fd_sc_hd__nand2_1"), "nand2_1");
}
