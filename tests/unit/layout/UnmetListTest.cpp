// reports/unmet.md is the one list of figures not yet met: every report
// figure below its target has a row there, and no row is for a figure that
// its report now shows met.
#include <gtest/gtest.h>

#include <dirent.h>

#include <algorithm>
#include <map>
#include <regex>
#include <string>

#include "TestSupport.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

// id -> figure, over every reports/*.md but the list itself.
std::map<std::string, ReportFigure> reportFigures(const std::string& dir) {
  std::map<std::string, ReportFigure> out;
  if (DIR* d = ::opendir(dir.c_str())) {
    while (dirent* e = ::readdir(d)) {
      std::string name = e->d_name;
      if (name.size() < 4 || name.compare(name.size() - 3, 3, ".md") != 0 || name == "unmet.md") continue;
      std::string text;
      readFile(dir + "/" + name, text);
      for (const auto& f : ReportFigure::parse(text)) out[f.id] = f;
    }
    ::closedir(d);
  }
  return out;
}

// Figure ids of the list's table rows.
std::vector<std::string> unmetRows(const std::string& text) {
  std::vector<std::string> ids;
  std::regex row(R"(^\| `([a-z0-9-]+)`)");
  for (const auto& l : split(text, '\n')) {
    std::smatch m;
    if (std::regex_search(l, m, row)) ids.push_back(m[1]);
  }
  return ids;
}

// The check itself: what is wrong with this pair of report figures and list.
std::vector<std::string> problems(const std::map<std::string, ReportFigure>& figures,
                                  const std::vector<std::string>& rows) {
  std::vector<std::string> out;
  for (const auto& [id, f] : figures) {
    bool listed = std::find(rows.begin(), rows.end(), id) != rows.end();
    if (!f.met() && !listed) out.push_back(id + " misses its target and is not in reports/unmet.md");
    if (f.met() && listed) out.push_back(id + " is met now: remove its row from reports/unmet.md");
  }
  for (const auto& id : rows)
    if (!figures.count(id)) out.push_back(id + " in reports/unmet.md has no Figure line in any report");
  return out;
}

}  // namespace

TEST(UnmetList, EveryMissedFigureListedAndNoMetOne) {
  std::string list;
  ASSERT_TRUE(readFile(test::sourceDir() + "/reports/unmet.md", list)) << "reports/unmet.md is missing";
  auto figures = reportFigures(test::sourceDir() + "/reports");
  EXPECT_GE(figures.size(), 4u);
  std::string all;
  for (const auto& p : problems(figures, unmetRows(list))) all += "\n  " + p;
  EXPECT_TRUE(all.empty()) << all;
}

TEST(UnmetList, CheckCatchesAMissingAndAStaleRow) {
  std::map<std::string, ReportFigure> figures;
  for (const auto& f : ReportFigure::parse("- Figure `a`: 7 % (target <= 5 %)\n"
                                           "- Figure `b`: 30 x (target >= 20 x)\nnot a figure\n"))
    figures[f.id] = f;
  ASSERT_EQ(figures.size(), 2u);
  EXPECT_FALSE(figures["a"].met());
  EXPECT_TRUE(figures["b"].met());
  EXPECT_EQ(problems(figures, {"a"}).size(), 0u);
  EXPECT_EQ(problems(figures, {}).size(), 1u);          // a missing
  EXPECT_EQ(problems(figures, {"a", "b"}).size(), 1u);  // b is met
  EXPECT_EQ(problems(figures, {"a", "c"}).size(), 1u);  // c has no figure
  EXPECT_EQ((ReportFigure{"x", 3.8, "%", "<=", 5}.line()), "- Figure `x`: 3.8 % (target <= 5 %)\n");
}
