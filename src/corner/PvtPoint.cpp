#include "corner/PvtPoint.h"

#include <cmath>
#include <cstdio>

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
  return process + "_" + tagNumber(vdd, decimals) + "V_" + tagNumber(temp, tDecimals) + "C";
}

}  // namespace js
