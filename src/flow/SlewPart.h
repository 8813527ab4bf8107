// One part of a cell's session split by slew rows, so that a corner with
// fewer cells than cores keeps every core busy.  Each slew row of the timing
// deck starts its window afresh, so a part measures the same numbers as the
// whole session; part k of n holds rows k, k+n, k+2n... (strided, so slow and
// fast rows mix and the parts cost about the same).  Leakage is measured once
// per (VDD, T), by the part that holds the slowest slew row (its window
// follows the largest delay of the part, as in the whole session).
#pragma once
#include <string>
#include <vector>

#include "corner/CharGrid.h"
#include "measure/ConstraintRow.h"
#include "measure/Measurement.h"

namespace js {

struct SlewPart {
  int index = 0;   // 0-based
  int count = 1;   // 1: the whole session

  bool whole() const { return count == 1; }
  // "K/N", 1-based K (FlowError 2301-2302).
  static SlewPart parse(const std::string& text);
  // 1-based "part-K-of-N", the file-name tag of make's chunk targets.
  std::string tag() const;
  // The slew indices of this part, ascending; FlowError 2303 when it has none.
  std::vector<size_t> rows(size_t slewCount) const;
  CharGrid subGrid(const CharGrid& grid) const;
  bool holdsLeakage(size_t slewCount) const;

  // The rows of every part of one cell and corner as one set, in a fixed
  // order: timing, capacitance, leakage; within each by vdd, rails, temp,
  // arc (first appearance), slew, load, measure (first appearance).
  static std::vector<Measurement> join(const std::vector<std::vector<Measurement>>& parts);
  // Constraint rows of every part, in the whole session's order: (vdd, temp)
  // as first seen, then related-pin transition; within a row as measured.
  static std::vector<ConstraintRow> join(const std::vector<std::vector<ConstraintRow>>& parts);
};

}  // namespace js
