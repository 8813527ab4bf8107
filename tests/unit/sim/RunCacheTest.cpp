#include <gtest/gtest.h>

#include <unistd.h>

#include <fstream>
#include <vector>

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
  // partial: no manifest (a run that died before finishing); the re-run is said
  std::remove((dir + "/" + RunCache::manifestName).c_str());
  std::vector<std::string> said;
  cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s,
                   [&](const std::string& line) { said.push_back(line); });
  EXPECT_FALSE(hit);
  ASSERT_FALSE(said.empty());
  EXPECT_NE(said[0].find("corrupt, re-running"), std::string::npos) << said[0];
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

TEST(RunCache, KilledRunTemporariesAreRemovedAtStart) {
  std::string dir = freshDir("cache-test-3");
  RunCache cache(dir, "models-v1");
  // A run killed with its process gone (pid 2^22 - 1 is above pid_max's
  // default, so no process has it) and one of a live process (ours).
  std::string out;
  test::runShell("mkdir -p " + dir + "/abc.tmp.4194303 " + dir + "/def.tmp." + std::to_string(::getpid()), out);
  bool hit = false;
  double s = 0;
  cache.runOrReuse(dividerDeck("1"), {"out.txt"}, "divider", hit, s);
  EXPECT_FALSE(fileExists(dir + "/abc.tmp.4194303")) << "a dead run's temporary stays forever";
  EXPECT_TRUE(fileExists(dir + "/def.tmp." + std::to_string(::getpid()))) << "a live run's folder was removed";
}

TEST(NgspiceRunner, ProgressLinesArriveWhileTheDeckRuns) {
  std::string deck = "progress\nR1 a 0 1k\nV1 a 0 1\n.control\necho JS_PROGRESS one\nshell sleep 1\n"
                     "echo JS_PROGRESS two\necho JOULESCALE_DECK_DONE\nquit\n.endc\n.end\n";
  std::vector<std::string> lines;
  NgspiceRunner::run(deck, freshDir("runner-progress"), "progress",
                     [&](const std::string& l) { lines.push_back(l); });
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_EQ(lines[0], "JS_PROGRESS one");
  EXPECT_EQ(lines[1], "JS_PROGRESS two");
}
