#include <gtest/gtest.h>

#include <fstream>

#include "TestSupport.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

using namespace js;

namespace {
std::string dividerDeck(const std::string& volts) {
  std::string text;
  readFile(test::casesDir() + "/sim/divider.sp", text);
  return TemplateText(text).fill({{"VOLTS", volts}});
}
std::string freshDir(const std::string& name) {
  std::string dir = std::string(JS_BINARY_DIR) + "/" + name;
  std::system(("rm -rf '" + dir + "'").c_str());
  return dir;
}
}  // namespace

TEST(RunCache, MissThenHitThenChangedInputMisses) {
  RunCache cache(freshDir("cache-test-1"), "models-v1");
  bool hit = true;
  double s = 0;
  std::string dir1 = cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_FALSE(hit);
  EXPECT_TRUE(fileExists(dir1 + "/out.txt"));
  std::string dir2 = cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_TRUE(hit);
  EXPECT_EQ(dir1, dir2);
  cache.runOrReuse(dividerDeck("2"), {"out.txt"}, "divider", hit, s);
  EXPECT_FALSE(hit) << "a changed deck must re-run";
  // the same deck against other model files is another key
  RunCache other(freshDir("cache-test-1b"), "models-v2");
  EXPECT_NE(other.key(dividerDeck("1")), cache.key(dividerDeck("1")));
}

TEST(RunCache, CorruptOrPartialEntryIsRerunNeverServed) {
  RunCache cache(freshDir("cache-test-2"), "models-v1");
  bool hit = false;
  double s = 0;
  std::string dir = cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  std::string good;
  readFile(dir + "/out.txt", good);
  {  // corrupt: one byte changed
    std::ofstream f(dir + "/out.txt", std::ios::app);
    f << "0";
  }
  EXPECT_EQ(cache.lookup(cache.key(dividerDeck("1"))), "");
  dir = cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_FALSE(hit);
  std::string again;
  readFile(dir + "/out.txt", again);
  EXPECT_EQ(again, good);
  // partial: no manifest (a run that died before finishing)
  std::remove((dir + "/" + RunCache::manifestName).c_str());
  cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_FALSE(hit);
  cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_TRUE(hit);
}

TEST(NgspiceRunner, RejectedDeckIsOneClearError) {
  std::string deck;
  readFile(test::casesDir() + "/sim/rejected.sp", deck);
  try {
    NgspiceRunner::run(deck, freshDir("runner-test"), "rejected deck");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 702);
    EXPECT_EQ(e.where(), "rejected deck");
    EXPECT_NE(std::string(e.what()).find("deck.sp"), std::string::npos) << e.line();
  }
}

TEST(NgspiceRunner, FatalLineIgnoresFailedMeasurements) {
  EXPECT_EQ(NgspiceRunner::firstFatalLine("Error: measure  d  trig(TARG) : out of interval\n"
                                          " meas tran d trig v(a) val=0.9 rise=1 failed!\n"),
            "");
  EXPECT_EQ(NgspiceRunner::firstFatalLine("ok\nError on line 3 : m1 a a 0 0 no_such_model\n"),
            "Error on line 3 : m1 a a 0 0 no_such_model");
  EXPECT_EQ(NgspiceRunner::version().rfind("ngspice-", 0), 0u);
}
