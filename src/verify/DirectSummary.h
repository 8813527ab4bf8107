// reports/direct-agreement.md over every corner (issue 11): one row per
// corner x cell x arc, the points whose direct delay is 10 ps or less
// listed apart with their absolute error, and one row per chain point.
#pragma once
#include <string>
#include <vector>

#include "verify/DirectAgreement.h"

namespace js {

struct DirectSummary {
  static std::string arcRows(const std::vector<CellAgreement>& cells);
  static std::string smallPoints(const std::vector<CellAgreement>& cells);
  static std::string chainRows(const std::vector<ChainAgreement>& chains);
};

}  // namespace js
