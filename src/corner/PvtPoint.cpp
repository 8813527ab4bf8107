#include "corner/PvtPoint.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace js {

namespace {

// 0.6 -> "0p60", -40 -> "n40"
std::string tagNumber(double v, int decimals) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.*f", decimals, std::fabs(v));
  std::string s = buf;
  for (char& c : s)
    if (c == '.') c = 'p';
  return (v < 0 ? "n" : "") + s;
}

}  // namespace

std::string PvtPoint::tag() const {
  // Two decimals of a volt; three when the point needs them (0.325 V).
  int decimals = std::fabs(vdd * 100 - std::round(vdd * 100)) < 1e-6 ? 2 : 3;
  int tDecimals = std::fabs(temp - std::round(temp)) < 1e-9 ? 0 : 1;
  std::string tag = process + "_" + tagNumber(vdd, decimals) + "V_" + tagNumber(temp, tDecimals) + "C";
  for (const auto& kv : rails) {
    int d = std::fabs(kv.second * 100 - std::round(kv.second * 100)) < 1e-6 ? 2 : 3;
    tag += "_" + kv.first + tagNumber(kv.second, d) + "V";
  }
  return tag;
}

std::string PvtPoint::railsText() const { return railsText(rails); }

std::string PvtPoint::railsText(const std::map<std::string, double>& rails) {
  std::string s;
  for (const auto& kv : rails) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6g", kv.second);
    s += (s.empty() ? "" : " ") + kv.first + "=" + buf;
  }
  return s;
}

std::map<std::string, double> PvtPoint::parseRails(const std::string& text) {
  std::map<std::string, double> out;
  size_t from = 0;
  while (from < text.size()) {
    size_t sp = text.find(' ', from);
    std::string word = text.substr(from, sp == std::string::npos ? std::string::npos : sp - from);
    size_t eq = word.find('=');
    if (eq != std::string::npos) out[word.substr(0, eq)] = std::atof(word.c_str() + eq + 1);
    if (sp == std::string::npos) break;
    from = sp + 1;
  }
  return out;
}

}  // namespace js
