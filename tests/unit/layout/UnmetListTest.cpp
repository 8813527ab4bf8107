// reports/unmet.md is the one list of what is not met: every report figure
// below its target has a row in its first table, and no row is for a figure
// that its report now shows met.  An accuracy gate (a "Gate" line) never
// stands there: it must be met over what is written, and what missed it is a
// row of the "Left out" table, which the writers read (corner/LeftOut.h).
#include <gtest/gtest.h>

#include <dirent.h>

#include <algorithm>
#include <map>
#include <regex>
#include <string>

#include "TestSupport.h"
#include "corner/LeftOut.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"

using namespace js;

namespace {

struct Reports {
  std::map<std::string, ReportFigure> figures;   // id -> figure
  std::vector<std::string> unparsed;             // "file: line" of a figure or gate line that does not parse
  std::vector<ReportFigure::LeftOut> leftOut;    // items a report left out, with their figures
};

void addReport(Reports& r, const std::string& name, const std::string& text) {
  for (const auto& f : ReportFigure::parse(text)) r.figures[f.id] = f;
  for (const auto& lo : ReportFigure::parseLeftOut(text)) r.leftOut.push_back(lo);
  for (const auto& l : split(text, '\n'))
    if (((l.rfind("- Figure `", 0) == 0 || l.rfind("- Gate `", 0) == 0) && ReportFigure::parse(l).empty()) ||
        (l.rfind("- Left out `", 0) == 0 && ReportFigure::parseLeftOut(l).empty()))
      r.unparsed.push_back(name + ": " + l);
}

// Every reports/*.md but the list itself.
Reports readReports(const std::string& dir) {
  Reports r;
  if (DIR* d = ::opendir(dir.c_str())) {
    while (dirent* e = ::readdir(d)) {
      std::string name = e->d_name;
      if (name.size() < 4 || name.compare(name.size() - 3, 3, ".md") != 0 || name == "unmet.md") continue;
      std::string text;
      readFile(dir + "/" + name, text);
      addReport(r, name, text);
    }
    ::closedir(d);
  }
  return r;
}

// Figure ids of the rows of the list's first table (before "## Left out").
std::vector<std::string> unmetRows(const std::string& text) {
  std::vector<std::string> ids;
  std::regex row(R"(^\| `([a-z0-9-]+)`)");
  for (const auto& l : split(text, '\n')) {
    if (l.rfind("## Left out", 0) == 0) break;
    std::smatch m;
    if (std::regex_search(l, m, row)) ids.push_back(m[1]);
  }
  return ids;
}

// The check itself: what is wrong with these reports and this list.
std::vector<std::string> problems(const Reports& reports, const std::string& list) {
  std::vector<std::string> out;
  std::vector<std::string> rows = unmetRows(list);
  for (const auto& l : reports.unparsed) out.push_back("a figure line that does not parse: " + l);
  for (const auto& [id, f] : reports.figures) {
    bool listed = std::find(rows.begin(), rows.end(), id) != rows.end();
    if (f.gate) {
      if (listed) out.push_back(id + " is an accuracy gate: it never stands on the list of figures not yet met");
      if (!f.met())
        out.push_back(id + " misses its bound over what is written: leave the missed cell, arc or corner out "
                           "(reports/unmet.md, Left out) and run its report again");
      continue;
    }
    if (!f.met() && !listed) out.push_back(id + " misses its target and is not in reports/unmet.md");
    if (f.met() && listed) out.push_back(id + " is met now: remove its row from reports/unmet.md");
  }
  for (const auto& id : rows)
    if (!reports.figures.count(id)) out.push_back(id + " in reports/unmet.md has no Figure line in any report");
  try {
    LeftOutList leftOut = LeftOutList::parse(list, "reports/unmet.md");
    for (const auto& item : leftOut.items()) {
      auto f = reports.figures.find(item.gate);
      bool named = f != reports.figures.end() && f->second.gate;
      for (const auto& lo : reports.leftOut) named = named || lo.figure.id == item.gate;
      if (!named) out.push_back(item.describe() + ": its gate is neither a Gate nor a Left out line of any report");
    }
    // What a report left out is on the list; once its figure passes, its row goes.
    for (const auto& lo : reports.leftOut) {
      bool listed = false;
      for (const auto& item : leftOut.items())
        listed = listed || (splitWhitespace(lo.item) == splitWhitespace(item.text()) && item.gate == lo.figure.id);
      if (!listed) out.push_back("a report leaves out `" + lo.item + "` (" + lo.figure.id + ") and reports/unmet.md does not");
      if (lo.checked && lo.figure.met())
        out.push_back("`" + lo.item + "` passes " + lo.figure.id + " now: remove its Left out row and write it again");
    }
  } catch (const FlowError& e) {
    out.push_back(e.line());
  }
  return out;
}

Reports reportsOf(const std::string& text) {
  Reports r;
  addReport(r, "case.md", text);
  return r;
}

const std::string kLeftOutHead = test::leftOutTable("");

}  // namespace

TEST(UnmetList, EveryMissedFigureListedAndNoMetOne) {
  std::string list;
  ASSERT_TRUE(readFile(test::sourceDir() + "/reports/unmet.md", list)) << "reports/unmet.md is missing";
  Reports reports = readReports(test::sourceDir() + "/reports");
  EXPECT_GE(reports.figures.size(), 4u);
  std::string all;
  for (const auto& p : problems(reports, list)) all += "\n  " + p;
  EXPECT_TRUE(all.empty()) << all;
}

TEST(UnmetList, CheckCatchesAMissingAndAStaleRow) {
  Reports r = reportsOf("- Figure `a`: 7 % (target <= 5 %)\n- Figure `b`: 30 x (target >= 20 x)\nnot a figure\n");
  ASSERT_EQ(r.figures.size(), 2u);
  EXPECT_FALSE(r.figures["a"].met());
  EXPECT_TRUE(r.figures["b"].met());
  EXPECT_EQ(problems(r, "| `a` |\n").size(), 0u);
  EXPECT_EQ(problems(r, "").size(), 1u);                  // a missing
  EXPECT_EQ(problems(r, "| `a` |\n| `b` |\n").size(), 1u);  // b is met
  EXPECT_EQ(problems(r, "| `a` |\n| `c` |\n").size(), 1u);  // c has no figure
  EXPECT_EQ((ReportFigure{"x", 3.8, "%", "<=", 5}.line()), "- Figure `x`: 3.8 % (target <= 5 %)\n");
  EXPECT_EQ((ReportFigure{"x", 3.8, "%", "<=", 5, true}.line()), "- Gate `x`: 3.8 % (bound <= 5 %)\n");
  // A value that three digits would round onto its target keeps the digits that judge it.
  EXPECT_EQ((ReportFigure{"x", 5.004, "%", "<=", 5, true}.line()), "- Gate `x`: 5.004 % (bound <= 5 %)\n");
  EXPECT_EQ((ReportFigure{"x", 19.996, "x", ">=", 20, true}.line()), "- Gate `x`: 19.996 x (bound >= 20 x)\n");
  EXPECT_EQ((ReportFigure{"x", 4.9996, "%", "<=", 5, true}.line()), "- Gate `x`: 5 % (bound <= 5 %)\n");
}

// A gate just past its bound fails whether or not it is listed; just inside it passes.
TEST(UnmetList, GateJustPastItsBoundFailsOnEitherSide) {
  for (const char* line : {"- Gate `g`: 5.01 % (bound <= 5 %)\n", "- Gate `g`: 19.9 x (bound >= 20 x)\n"}) {
    Reports r = reportsOf(line);
    ASSERT_EQ(r.figures.size(), 1u) << line;
    EXPECT_EQ(problems(r, "").size(), 1u) << line;
    EXPECT_EQ(problems(r, "| `g` |\n").size(), 2u) << line;   // and a gate never stands on the list
  }
  for (const char* line : {"- Gate `g`: 4.99 % (bound <= 5 %)\n", "- Gate `g`: 20.1 x (bound >= 20 x)\n"})
    EXPECT_EQ(problems(reportsOf(line), "").size(), 0u) << line;
}

// One gate of several misses while the rest pass: that one is named.
TEST(UnmetList, OneMissedGateAmongPassingOnesIsNamed) {
  Reports r = reportsOf("- Gate `ring-error-a`: 2.9 % (bound <= 10 %)\n- Gate `ring-error-b`: 10.8 % (bound <= 10 %)\n"
                        "- Gate `ring-error-c`: 9.03 % (bound <= 10 %)\n");
  auto p = problems(r, "");
  ASSERT_EQ(p.size(), 1u);
  EXPECT_NE(p[0].find("ring-error-b"), std::string::npos) << p[0];
}

// A left-out row must name a gate that a report has; a garbled row or a
// garbled figure line fails the check instead of being passed over.
TEST(UnmetList, LeftOutRowsAndGarbledLinesAreChecked) {
  Reports r = reportsOf("- Gate `direct-worst-delay-error`: 4.99 % (bound <= 5 %)\n");
  std::string good = std::string(kLeftOutHead) +
                     "| `liberty ff_n40C_1v76 nand2_1 B Y` | `direct-worst-delay-error` | 7.00 % | <= 5 % | x | y |\n";
  EXPECT_EQ(problems(r, good).size(), 0u);
  std::string noGate = std::string(kLeftOutHead) + "| `liberty ff_n40C_1v76 nand2_1` | `no-such-gate` | 7 % | | | |\n";
  EXPECT_EQ(problems(r, noGate).size(), 1u);
  std::string garbled = std::string(kLeftOutHead) + "| `libertee ff_n40C_1v76 nand2_1` | `direct-worst-delay-error` | 7 % |\n";
  auto p = problems(r, garbled);
  ASSERT_EQ(p.size(), 1u);
  EXPECT_NE(p[0].find("JS-3602"), std::string::npos) << p[0];
  // A left-out row above the Left out section is a row of the first table: a gate there fails.
  EXPECT_EQ(problems(r, "| `direct-worst-delay-error` | <= 5 % | 7 % |\n").size(), 1u);
  Reports mixed = reportsOf("- Gate `g`: 4 % (target <= 5 %)\n- Figure `h`: 4 (target <= 5 %)\n");
  EXPECT_EQ(mixed.figures.size(), 0u);
  EXPECT_EQ(problems(mixed, "").size(), 2u);
}

// A left-out item's figure is reported in a line of its own that no check reads as a gate.
TEST(UnmetList, LeftOutLineIsNotAGate) {
  ReportFigure f{"ring-error-ss-n40c-1v28", 10.8, "%", "<=", 10, true};
  std::string l = f.leftOutLine("liberty ss_n40C_1v28 nand2_1");
  EXPECT_EQ(l, "- Left out `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`): 10.8 % (bound <= 10 %)\n");
  EXPECT_TRUE(ReportFigure::parse(l).empty());
  // Not on the list: named; on it: accepted; passing now: its row must go.
  EXPECT_EQ(problems(reportsOf(l), "").size(), 1u);
  std::string row = std::string(kLeftOutHead) +
                    "| `liberty ss_n40C_1v28 nand2_1` | `ring-error-ss-n40c-1v28` | 10.8 % | <= 10 % | x | y |\n";
  for (const auto& p : problems(reportsOf(l), row)) ADD_FAILURE() << p;
  ReportFigure passes = f;
  passes.value = 9.9;
  EXPECT_EQ(problems(reportsOf(passes.leftOutLine("liberty ss_n40C_1v28 nand2_1")), row).size(), 1u);
  EXPECT_EQ(problems(reportsOf("- Left out `liberty x` (`g`): 3 (bound <= 5 %)\n"), "").size(), 1u);   // garbled
  // Not checked while left out: named by its report, decided by nothing.
  std::string notChecked = ReportFigure::notCheckedLine("liberty ss_n40C_1v28 nand2_1", "ring-error-ss-n40c-1v28");
  EXPECT_EQ(notChecked, "- Left out `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`): not checked, not written\n");
  EXPECT_EQ(problems(reportsOf(notChecked), row).size(), 0u);
  EXPECT_EQ(problems(reportsOf(notChecked), "").size(), 1u);
  EXPECT_EQ(problems(reportsOf("- Left out `liberty x` (`g`): not checkd\n"), "").size(), 1u);   // garbled
}
