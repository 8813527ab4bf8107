// reports/direct-agreement.md over every corner (issue 11): one row per
// corner x cell x arc, and the points whose direct delay is 10 ps or less
// listed apart with their absolute error.
#pragma once
#include <string>
#include <vector>

#include "verify/DirectAgreement.h"

namespace js {

struct DirectSummary {
  static std::string arcRows(const std::vector<CellAgreement>& cells);
  static std::string smallPoints(const std::vector<CellAgreement>& cells);
};

}  // namespace js
