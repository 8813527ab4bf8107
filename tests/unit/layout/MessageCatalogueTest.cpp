// One number per message, and docs/messages.md generated from the source
// (scripts/find_messages.tcl, as OpenSTA's FindMessages.tcl).
#include <gtest/gtest.h>

#include <fstream>
#include <string>

#include "TestSupport.h"
#include "util/FileUtil.h"

namespace {
std::string finder() { return "tclsh " + js::test::sourceDir() + "/scripts/find_messages.tcl"; }
}  // namespace

TEST(MessageCatalogue, NoNumberUsedTwice) {
  std::string out;
  int rc = js::test::runShell(finder() + " -check", out);
  EXPECT_EQ(rc, 0) << "numbers used by more than one message:\n" << out;
}

TEST(MessageCatalogue, DocsMatchTheSource) {
  std::string out, docs;
  ASSERT_EQ(js::test::runShell(finder(), out), 0) << out;
  ASSERT_TRUE(js::readFile(js::test::sourceDir() + "/docs/messages.md", docs));
  EXPECT_EQ(out, docs) << "docs/messages.md is stale: run `make messages`";
  EXPECT_NE(docs.find("| JS-901 |"), std::string::npos);
}

TEST(MessageCatalogue, CheckCatchesADuplicate) {
  std::string root = std::string(JS_BINARY_DIR) + "/messages-case", out;
  js::test::runShell("rm -rf " + root + " && mkdir -p " + root + "/src/a", out);
  std::ofstream(root + "/src/a/One.cpp") << "throw FlowError(4242, where, \"first\");\n";
  std::ofstream(root + "/src/a/Two.cpp") << "  throw FlowError(\n 4242, w, \"second\");\nstd::printf(\"JS-77 x\");\n";
  int rc = js::test::runShell(finder() + " -check -root " + root, out);
  // The second site wraps its number onto the next line: still found.
  EXPECT_EQ(rc, 1) << out;
  EXPECT_NE(out.find("JS-4242 used at src/a/One.cpp:1"), std::string::npos) << out;
}
