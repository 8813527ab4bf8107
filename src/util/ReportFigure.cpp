#include "util/ReportFigure.h"

#include <cstdio>
#include <regex>

namespace js {

std::string ReportFigure::line() const {
  char v[32], t[32];
  std::snprintf(v, sizeof v, "%.3g", value);
  std::snprintf(t, sizeof t, "%g", target);
  return "- Figure `" + id + "`: " + v + " " + unit + " (target " + op + " " + t + " " + unit + ")\n";
}

std::vector<ReportFigure> ReportFigure::parse(const std::string& markdown) {
  static const std::regex figure(
      R"(^- Figure `([a-z0-9-]+)`: (-?[0-9.eE+-]+) (\S+) \(target (<=|>=) (-?[0-9.eE+-]+) \S+\)$)");
  std::vector<ReportFigure> out;
  size_t from = 0;
  while (from <= markdown.size()) {
    size_t nl = markdown.find('\n', from);
    std::string l = markdown.substr(from, nl == std::string::npos ? std::string::npos : nl - from);
    std::smatch m;
    if (std::regex_match(l, m, figure))
      out.push_back({m[1], std::stod(m[2]), m[3], m[4], std::stod(m[5])});
    if (nl == std::string::npos) break;
    from = nl + 1;
  }
  return out;
}

}  // namespace js
