// The data flow runs one way (README "Layout"): a file may include its own
// stage or a lower one, never a higher one.  FindMessages-style: the source
// tree itself is the input.
#include <gtest/gtest.h>

#include <dirent.h>

#include <fstream>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "TestSupport.h"

namespace {

// Lowest first.  A new folder under src/ must be placed here.
const std::vector<std::string> kStages = {"util",    "cell",   "corner", "sim",  "extract", "measure",
                                          "deck",    "table",  "fit",    "liberty", "verilog",
                                          "sdf",     "flow",   "device", "verify", "app"};

int rank(const std::string& stage) {
  for (size_t i = 0; i < kStages.size(); ++i)
    if (kStages[i] == stage) return int(i);
  return -1;
}

std::vector<std::string> listDir(const std::string& dir) {
  std::vector<std::string> out;
  if (DIR* d = ::opendir(dir.c_str())) {
    while (dirent* e = ::readdir(d))
      if (e->d_name[0] != '.') out.push_back(e->d_name);
    ::closedir(d);
  }
  return out;
}

// Project includes of a file: `#include "stage/File.h"`.
std::vector<std::string> projectIncludes(const std::string& path) {
  static const std::regex include(R"(^\s*#\s*include\s+"([^"/]+)/[^"]+")");
  std::vector<std::string> out;
  std::ifstream in(path);
  std::string line;
  std::smatch m;
  while (std::getline(in, line))
    if (std::regex_search(line, m, include)) out.push_back(m[1]);
  return out;
}

// "stage -> included stage" for every upward include under `root`.
std::vector<std::string> upwardIncludes(const std::string& root, std::vector<std::string>& unknownStages) {
  std::vector<std::string> bad;
  for (const auto& stage : listDir(root)) {
    if (rank(stage) < 0) {
      unknownStages.push_back(stage);
      continue;
    }
    for (const auto& file : listDir(root + "/" + stage))
      for (const auto& inc : projectIncludes(root + "/" + stage + "/" + file)) {
        if (rank(inc) < 0) unknownStages.push_back(stage + "/" + file + " includes " + inc);
        else if (rank(inc) > rank(stage)) bad.push_back(stage + "/" + file + " -> " + inc);
      }
  }
  return bad;
}

}  // namespace

TEST(IncludeGraph, NoStageIncludesAHigherOne) {
  std::vector<std::string> unknown;
  std::vector<std::string> bad = upwardIncludes(js::test::sourceDir() + "/src", unknown);
  EXPECT_TRUE(unknown.empty()) << "folders or includes outside the stage list: " << unknown.front();
  std::string all;
  for (const auto& b : bad) all += "\n  " + b;
  EXPECT_TRUE(bad.empty()) << "upward includes:" << all;
}

TEST(IncludeGraph, CheckCatchesAnUpwardInclude) {
  // A planted tree: cell/ including app/ must be reported, app/ including cell/ not.
  std::string root = std::string(JS_BINARY_DIR) + "/layering-case";
  std::string out;
  js::test::runShell("rm -rf " + root + " && mkdir -p " + root + "/cell " + root + "/app", out);
  std::ofstream(root + "/cell/Bad.h") << "#include \"app/Command.h\"\n";
  std::ofstream(root + "/app/Good.cpp") << "  #include \"cell/CellModel.h\"\n#include <vector>\n";
  std::vector<std::string> unknown;
  std::vector<std::string> bad = upwardIncludes(root, unknown);
  ASSERT_EQ(bad.size(), 1u);
  EXPECT_EQ(bad[0], "cell/Bad.h -> app");
  EXPECT_TRUE(unknown.empty());
}
