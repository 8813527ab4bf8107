// One process/voltage/temperature point of a corner or grid.
#pragma once
#include <string>

namespace js {

struct PvtPoint {
  std::string process;
  double vdd = 0, temp = 0;
  // "tt_0p60V_n40C": a file- and library-name-safe tag.
  std::string tag() const;
};

}  // namespace js
