// Issue 11: an OpenSTA run of ours must not read a table off its axes
// without saying so.  Checks a (slew, load) query of one arc, and every
// stage of a chain path as OpenSTA computed it, against the index axes of
// the Liberty's delay and transition tables; what lies outside is named.
#pragma once
#include <string>
#include <vector>

#include "liberty/LibertyLibrary.h"
#include "verify/DirectDeck.h"
#include "verify/StaDelay.h"

namespace js {

class AxisCoverage {
public:
  explicit AxisCoverage(const std::string& liberty);
  // "" when every delay and transition table of related_pin -> pin covers
  // (slew, load); else what lies outside ("slew 5e-08 s below 7.9e-08 s of cell_fall").
  std::string outside(const std::string& cell, const std::string& relatedPin, const std::string& pin, double slew,
                      double load) const;
  // Every stage of an OpenSTA chain path: its input slew (the chain input or
  // the previous stage's output slew) and its load (the next stage's input
  // pin capacitance, the chain load at the end).  "" when all are inside.
  std::string outsideChain(const ChainSpec& chain, const StaPath& path, double slew, double load) const;

private:
  LibertyLibrary lib_;
};

}  // namespace js
