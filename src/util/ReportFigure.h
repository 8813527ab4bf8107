// A headline figure of a report with its target, in one line that people and
// tests both read:  - Figure `lab-wall-time`: 2107.6 s (target <= 120 s)
// A figure whose value misses its target must have a row in reports/unmet.md.
// An accuracy gate (an error against the kit's tables, direct runs or a whole
// timed path) is written "- Gate `direct-worst-delay-error`: 4.99 % (bound <= 5 %)"
// over what is written; it never stands on that list: what misses it is
// left out of every library and model and named in reports/unmet.md's
// "Left out" table (corner/LeftOut.h), and a gate line that misses fails CI.
#pragma once
#include <string>
#include <vector>

namespace js {

struct ReportFigure {
  std::string id;        // kit-median-delay-error
  double value = 0;
  std::string unit;      // %, x, s
  std::string op;        // <= or >=
  double target = 0;
  bool gate = false;     // an accuracy gate: "Gate ... (bound ...)"
  bool met() const { return op == "<=" ? value <= target : value >= target; }
  std::string line() const;   // the Markdown list item, with its newline
  // The same figure of an item that is left out (reports/unmet.md, Left out):
  // "- Left out `liberty ss_n40C_1v28 nand2_1` (`ring-error-ss-n40c-1v28`): 10.8 % (bound <= 10 %)".
  // Not a Figure or Gate line: it is reported, and decides nothing.
  std::string leftOutLine(const std::string& item) const;
  // A left-out item whose gate cannot be run while it is left out (its
  // Liberty is not written): "- Left out `ITEM` (`id`): not checked, not written".
  static std::string notCheckedLine(const std::string& item, const std::string& id);
  struct LeftOut;
  // Every line of either kind in a Markdown text.
  static std::vector<LeftOut> parseLeftOut(const std::string& markdown);
  // Each figure's line, then "  - from ROW" where its row is not empty (rows[i] gives figures[i]).
  static std::string linesWithSources(const std::vector<ReportFigure>& figures, const std::vector<std::string>& rows);
  // Every figure line in a Markdown text (lines that do not parse are not figures).
  static std::vector<ReportFigure> parse(const std::string& markdown);
};

struct ReportFigure::LeftOut {
  std::string item;      // liberty ss_n40C_1v28 nand2_1
  ReportFigure figure;   // its gate's figure (gate = true); only the id when not checked
  bool checked = true;   // false: "not checked, not written"
};

}  // namespace js
