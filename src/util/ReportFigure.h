// A headline figure of a report with its target, in one line that people and
// tests both read:  - Figure `kit-median-delay-error`: 16.7 % (target <= 25 %)
// A figure whose value misses its target must have a row in reports/unmet.md.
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
  bool met() const { return op == "<=" ? value <= target : value >= target; }
  std::string line() const;   // the Markdown list item, with its newline
  // Every figure line in a Markdown text (lines that do not parse are not figures).
  static std::vector<ReportFigure> parse(const std::string& markdown);
};

}  // namespace js
