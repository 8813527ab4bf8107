// characterise --decks DIR (a study copy of decks/, scripts/deck_accuracy_sample.sh):
// a folder that is not one is refused before anything runs.
#include <gtest/gtest.h>

#include <string>

#include "TestSupport.h"
#include "util/FileUtil.h"

using namespace js;

TEST(DecksOption, FolderWithoutSpiceinitIsRefused) {
  std::string out, work = std::string(JS_BINARY_DIR) + "/decks-option-test", dir = work + "/not-decks";
  makeDirs(dir);
  std::string cmd = std::string(JS_BINARY_DIR) + "/joulescale characterise --cell lpflow_clkinvkapwr_2 --corner '" +
                    test::casesDir() + "/faults/hot-7x7.corner' --out '" + work + "' --decks '" + dir + "'";
  EXPECT_NE(test::runShell(cmd, out), 0);
  EXPECT_NE(out.find("JS-53 "), std::string::npos) << out;
  EXPECT_NE(out.find("not a deck template folder"), std::string::npos) << out;
}
