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
  std::string alters;                   // "  alter V_VPWR dc=$vdd_v\n" for pins that follow VDD
  std::vector<std::string> powerPins;   // pg pins that are not grounds
};

// Grounds at 0; a pin the corner sets (supply.KAPWR = ...) at that value;
// every other power pin follows `vdd`.
SupplyCards supplyCards(const CellModel& cell, const Corner& corner, double vdd);
// "XDUT <subckt pins> <cell>"
std::string dutCard(const CellModel& cell);

}  // namespace js
