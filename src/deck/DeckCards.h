// SPICE cards every deck of a cell needs: the supply sources and the
// instance of the cell under test.  One place, so all decks agree.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"

namespace js {

struct SupplyCards {
  std::string sources;                  // "V_VPWR VPWR 0 1.8\n"... one per pg pin
  std::string alters;                   // "  alter V_VPWR dc=$vdd_v\n" for pins that follow VDD,
                                        // then a foreach (and its alter) per swept rail
  std::string loopEnds;                 // "  end\n" per swept rail, after the point index steps
  std::vector<std::string> powerPins;   // pg pins that are not grounds
};

// Grounds at 0; a pin on a rail of its own (supply.KAPWR = ...) at that
// rail's first voltage, swept by a foreach of its own when it has several;
// every other power pin follows `vdd`.  A level shifter's alters end with
// `let vin_now = <its input rail>` (inputLevelVector).
SupplyCards supplyCards(const CellModel& cell, const Corner& corner, double vdd);
// The deck's loop variable of a swept rail: rail_LOWLVPWR_v
std::string railVariable(const std::string& rail);
// The control vector an input's logic 1 and input threshold scale with:
// vin_now on a level shifter (set by supplyCards), vdd_now on every other cell.
std::string inputLevelVector(const CellModel& cell);
// "XDUT <subckt pins> <cell>"
std::string dutCard(const CellModel& cell);

}  // namespace js
