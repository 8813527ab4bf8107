// What a measurement procedure adds to the session deck: the result vectors
// it declares (before the loop), the blocks it runs inside the loop, and the
// columns of the wrdata file it writes after it.
#pragma once
#include <string>
#include <vector>

namespace js {

struct DeckFragment {
  std::string vectors;                // `let ... = vector(n)` lines
  std::string blocks;                 // the procedure's transients, filled templates
  std::vector<std::string> columns;   // wrdata columns, index vector first
  std::string columnList() const {
    std::string out;
    for (const auto& c : columns) out += (out.empty() ? "" : " ") + c;
    return out;
  }
};

}  // namespace js
