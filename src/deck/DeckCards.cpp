#include "deck/DeckCards.h"

#include "util/FileUtil.h"

namespace js {

SupplyCards supplyCards(const CellModel& cell, const Corner& corner, double vdd) {
  SupplyCards out;
  for (const auto& pin : cell.pins) {
    if (!pin.isPg()) continue;
    auto it = corner.supplies.find(pin.name);
    bool followsVdd = !pin.isGround() && it == corner.supplies.end();
    std::string value = pin.isGround() ? "0" : formatDouble(followsVdd ? vdd : it->second, 10);
    out.sources += "V_" + pin.name + " " + pin.name + " 0 " + value + "\n";
    if (followsVdd) out.alters += "  alter V_" + pin.name + " dc=$vdd_v\n";
    if (!pin.isGround()) out.powerPins.push_back(pin.name);
  }
  return out;
}

std::string dutCard(const CellModel& cell) {
  std::string dut = "XDUT";
  for (const auto& p : cell.netlist.pins) dut += " " + p;
  return dut + " " + cell.name;
}

}  // namespace js
