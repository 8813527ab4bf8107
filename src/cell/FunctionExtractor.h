// Logic function, latch and timing arcs of a cell from settled SPICE output
// levels (the function deck applies every ordered pair of input vectors and
// reads each output after the second one).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "cell/CellModel.h"

namespace js {

struct SettledOutputs {
  std::vector<std::string> inputs;   // order defines vector bits: bit i = inputs[i]
  std::vector<std::string> outputs;
  // level.at(output)[u][v]: output after vector u then vector v;
  // 1 high, 0 low, -1 not a logic level (between 10 % and 90 % of VDD).
  std::map<std::string, std::vector<std::vector<int>>> level;
};

class FunctionExtractor {
public:
  // Fills cell.functions and cell.arcs.  An output whose level at some vector
  // v depends on the previous vector u is state-holding: it must be a
  // transparent latch (one enable pin that selects hold vs follow, one data
  // pin followed while transparent) or FlowError is thrown.  Any -1 level
  // throws FlowError naming cell, output and vectors.
  static void classify(CellModel& cell, const SettledOutputs& settled);

  // Liberty function string for a truth table over `inputs` (bit i = inputs[i]),
  // as a sum of prime implicants, e.g. "(A&!SLEEP)", "(A) | (!SLEEP_B)", "(!A)".
  static std::string functionString(const std::vector<std::string>& inputs,
                                    const std::vector<int>& truth);
};

}  // namespace js
