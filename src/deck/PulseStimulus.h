// Input sources as PULSE cards set with `alter` (decks/stimulus_pulse.sp):
// each input holds its first level until edge `first`, takes the other level
// for `span` windows, then returns.  Every procedure drives its inputs so.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"

namespace js {

class PulseStimulus {
public:
  // One filled stimulus_pulse.sp per input of the cell for these phase levels.
  // FlowError 407 (naming `where`) when an input changes more than twice.
  // Edge k starts at tdv + (k-1)*win, or at tdv + starts[k-1] when `starts`
  // (deck expressions, one per edge and one for the end) is given.
  static std::string alterLines(const CellModel& cell, const std::vector<PinLevels>& phases,
                                const std::string& where, const std::vector<std::string>& starts = {});
  // The initial PULSE source of every input ("V_A A 0 PULSE(...)").
  static std::string sources(const CellModel& cell);
};

}  // namespace js
