// Issue 51: no tracked file says that a person did what a program ran, and a
// paper is cited by its title, never by its number in the requirements.  The
// phrases are built from pieces so that this file does not match itself.
#include <gtest/gtest.h>

#include <regex>

#include "TestSupport.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

struct Finding {
  std::string file;
  int line;
  std::string text;
};

// Every line of the tracked text files that matches `pattern`, but for the
// lines that also match `allowed` (empty: none allowed).
std::vector<Finding> grepTracked(const std::regex& pattern, const std::regex* allowed) {
  std::string list;
  EXPECT_EQ(test::runShell("git -C '" + test::sourceDir() + "' ls-files", list), 0)
      << "git ls-files failed: the check cannot run";
  std::vector<Finding> found;
  size_t files = 0;
  for (const auto& path : split(list, '\n')) {
    if (path.empty()) continue;
    std::string text;
    if (!readFile(test::sourceDir() + "/" + path, text) || text.find('\0') != std::string::npos) continue;   // binary
    ++files;
    int n = 0;
    for (const auto& line : split(text, '\n')) {
      ++n;
      if (std::regex_search(line, pattern) && !(allowed && std::regex_search(line, *allowed)))
        found.push_back({path, n, line.substr(0, 160)});
    }
  }
  EXPECT_GT(files, 300u) << "too few tracked text files read: the check did not run over the tree";
  return found;
}

std::string list(const std::vector<Finding>& found) {
  std::string s;
  for (const auto& f : found) s += "\n  " + f.file + ":" + std::to_string(f.line) + ": " + f.text;
  return s;
}

const std::string kHand = std::string("by ") + "hand";

}  // namespace

// The phrase of kHand only in "do not edit ..." (an instruction, not a
// claim); a check or measurement said to be done by a person nowhere.
TEST(Wording, NoFileSaysAPersonDidWhatAProgramRan) {
  const std::regex claim("(" + kHand + "|hand[- ]check|(checked|verified|measured|confirmed) manually)",
                         std::regex::icase);
  const std::regex instruction("edit(ed)? " + kHand, std::regex::icase);
  std::vector<Finding> found = grepTracked(claim, &instruction);
  EXPECT_TRUE(found.empty()) << "say what ran instead:" << list(found);
}

TEST(Wording, PapersAreCitedByTitleNotByNumber) {
  const std::regex number(std::string("\\b(doc") + "ument|doc\\.)s? ?[0-9]", std::regex::icase);
  std::vector<Finding> found = grepTracked(number, nullptr);
  EXPECT_TRUE(found.empty()) << "cite by title and section or equation (../shared/reference/INDEX.md):" << list(found);
}

// The patterns catch what they are for (each a line the tree once held).
TEST(Wording, ThePatternsCatchTheirPhrases) {
  const std::regex claim("(" + kHand + "|hand[- ]check|(checked|verified|measured|confirmed) manually)",
                         std::regex::icase);
  const std::regex instruction("edit(ed)? " + kHand, std::regex::icase);
  const std::regex number(std::string("\\b(doc") + "ument|doc\\.)s? ?[0-9]", std::regex::icase);
  for (const std::string& line : {std::string("Checked ") + kHand + ": seed 7 twice", std::string("a hand") + " check of",
                                  std::string("a hand") + "-check of", std::string("measured ") + "manually"}) {
    EXPECT_TRUE(std::regex_search(line, claim)) << line;
    EXPECT_FALSE(std::regex_search(line, instruction)) << line;
  }
  EXPECT_TRUE(std::regex_search("Written by `joulescale direct`; do not edit " + kHand + ".", instruction));
  for (const std::string& line : {std::string("Doc") + "ument 1's worked examples", std::string("doc") + "ument 2, Eq. 6",
                                  std::string("(doc") + ". 1 Eq. 1, 8, 9)"})
    EXPECT_TRUE(std::regex_search(line, number)) << line;
  EXPECT_FALSE(std::regex_search("the documents beside it, Eq. 6", number));
}
