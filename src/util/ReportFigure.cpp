#include "util/ReportFigure.h"

#include <cstdio>
#include <regex>

#include "util/FileUtil.h"

namespace js {

std::string ReportFigure::line() const {
  char v[32], t[32];
  std::snprintf(t, sizeof t, "%g", target);
  // Three digits, more where rounding would move the value across its target
  // (5.004 % against <= 5 % reads "5.004", not "5").
  for (int digits = 3; digits <= 17; ++digits) {
    std::snprintf(v, sizeof v, "%.*g", digits, value);
    ReportFigure shown = *this;
    shown.value = std::stod(v);
    shown.target = std::stod(t);
    if (shown.met() == met()) break;
  }
  return std::string(gate ? "- Gate `" : "- Figure `") + id + "`: " + v + " " + unit + (gate ? " (bound " : " (target ") +
         op + " " + t + " " + unit + ")\n";
}

std::string ReportFigure::linesWithSources(const std::vector<ReportFigure>& figures,
                                           const std::vector<std::string>& rows) {
  std::string s;
  for (size_t i = 0; i < figures.size(); ++i)
    s += figures[i].line() + (i < rows.size() && !rows[i].empty() ? "  - from " + rows[i] + "\n" : "");
  return s;
}

std::string ReportFigure::leftOutLine(const std::string& item) const {
  std::string l = line();
  size_t colon = l.find("`: ");
  return "- Left out `" + item + "` (`" + id + "`)" + l.substr(colon + 1);
}

std::string ReportFigure::notCheckedLine(const std::string& item, const std::string& id) {
  return "- Left out `" + item + "` (`" + id + "`): not checked, not written\n";
}

std::vector<ReportFigure::LeftOut> ReportFigure::parseLeftOut(const std::string& markdown) {
  std::vector<LeftOut> out;
  for (size_t from = 0; from < markdown.size();) {
    size_t nl = markdown.find('\n', from);
    std::string l = markdown.substr(from, nl == std::string::npos ? std::string::npos : nl - from);
    size_t close = l.find("` (`"), idEnd = close == std::string::npos ? close : l.find("`)", close + 4);
    if (l.rfind("- Left out `", 0) == 0 && idEnd != std::string::npos) {
      std::string item = l.substr(12, close - 12), id = l.substr(close + 4, idEnd - close - 4);
      // "- Gate `id`" and the rest of the line parse as the gate's figure.
      std::vector<ReportFigure> f = parse("- Gate " + l.substr(close + 3, idEnd - close - 2) + l.substr(idEnd + 2));
      if (f.size() == 1) out.push_back({item, f[0], true});
      else if (l == chop(notCheckedLine(item, id))) out.push_back({item, ReportFigure{id, 0, "", "<=", 0, true}, false});
    }
    if (nl == std::string::npos) break;
    from = nl + 1;
  }
  return out;
}

std::vector<ReportFigure> ReportFigure::parse(const std::string& markdown) {
  static const std::regex figure(
      R"(^- (Figure|Gate) `([a-z0-9-]+)`: (-?[0-9.eE+-]+) (.+?) \((target|bound) (<=|>=) (-?[0-9.eE+-]+) (.+)\)$)");
  std::vector<ReportFigure> out;
  size_t from = 0;
  while (from <= markdown.size()) {
    size_t nl = markdown.find('\n', from);
    std::string l = markdown.substr(from, nl == std::string::npos ? std::string::npos : nl - from);
    std::smatch m;
    // A gate says "bound", a figure "target", and the target has the value's
    // unit: a line that mixes them is not read (UnmetList names it).
    if (std::regex_match(l, m, figure) && (m[1] == "Gate") == (m[5] == "bound") && m[4] == m[8])
      out.push_back({m[2], std::stod(m[3]), m[4], m[6], std::stod(m[7]), m[1] == "Gate"});
    if (nl == std::string::npos) break;
    from = nl + 1;
  }
  return out;
}

}  // namespace js
