// The inverting stages a cell exposes at its pins: an input pin that drives
// a gate of the channel-connected stage whose output is an output pin, along
// a negative-unate combinational arc (its side inputs sensitise the stage).
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"

namespace js {

struct InvertingStage {
  std::string cell, input, output;
  PinLevels sideInputs;   // the arc's other inputs and their levels
  // A plain inverter: every transistor of the stage is gated by `input`, the
  // PMOS sit between a power pin and the output, the NMOS between the output
  // and a ground pin (all in parallel).  Only then do Eq. 4/9/10 apply as written.
  bool plainInverter = false;
  std::string nmosModel, pmosModel;   // of a plain inverter (one size each)
  double wn = 0, wp = 0;              // total widths, m
  double unitWn = 0, unitWp = 0, ln = 0, lp = 0;   // one finger's W and L, m
  std::string label() const;   // lpflow_clkinvkapwr_2 A->Y (B=1)
};

class StageFinder {
public:
  // Needs cell.arcs (Characteriser::cellModel).  FlowError 1130 when a plain
  // inverter mixes transistor sizes (the models take one size per type).
  static std::vector<InvertingStage> find(const CellModel& cell);
  // The channel-connected transistors of `net`, not crossing supply pins.
  static std::vector<const Transistor*> stageOf(const CellModel& cell, const std::string& net);
};

}  // namespace js
