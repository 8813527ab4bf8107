// The deck that finds each output's logic behaviour from the transistors:
// one transient through every ordered pair of input vectors at 1.80 V, 25 C.
#pragma once
#include <string>

#include "cell/CellModel.h"
#include "cell/FunctionExtractor.h"
#include "sim/WrdataReader.h"

namespace js {

class FunctionDeck {
public:
  static constexpr double vdd = 1.8;
  static constexpr double hold = 2e-9;     // per vector; the cells settle in < 0.3 ns here
  static constexpr double ramp = 20e-12;
  static constexpr double load = 2e-15;
  static constexpr const char* resultFile = "function.txt";

  static std::string write(const CellModel& cell, const std::string& modelLib);
  // Levels: >= 90 % of VDD is 1, <= 10 % is 0, else -1.
  static SettledOutputs read(const CellModel& cell, const WrdataTable& table);
};

}  // namespace js
