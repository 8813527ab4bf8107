#include "deck/DeckCards.h"

#include "util/FileUtil.h"

namespace js {

SupplyCards supplyCards(const CellModel& cell, const Corner& corner, double vdd) {
  SupplyCards out;
  for (const auto& pin : cell.pins) {
    if (!pin.isPg()) continue;
    auto it = corner.supplies.find(pin.name);
    bool followsVdd = !pin.isGround() && it == corner.supplies.end();
    std::string value = pin.isGround() ? "0" : formatDouble(corner.supplyVoltage(pin.name, vdd), 10);
    out.sources += "V_" + pin.name + " " + pin.name + " 0 " + value + "\n";
    if (followsVdd) out.alters += "  alter V_" + pin.name + " dc=$vdd_v\n";
    if (!pin.isGround()) out.powerPins.push_back(pin.name);
  }
  // Swept rails nest inside the vdd loop in name order (Corner::supplyPoints).
  for (const std::string& rail : corner.sweptRails()) {
    // The loop runs even for a cell without the pin: the point index counts it.
    out.alters += "  foreach " + railVariable(rail) + " " + joinNumbers(corner.supplies.at(rail)) + "\n";
    if (cell.hasPin(rail)) out.alters += "  alter V_" + rail + " dc=$" + railVariable(rail) + "\n";
    out.loopEnds += "  end\n";
  }
  // A level shifter's inputs swing to its input rail (decks/stimulus_pulse.sp,
  // the input threshold in timing_transient.sp); written only for such cells,
  // so every other deck's text (and its cache key) stays as it was.
  const std::string inRail = cell.inputRailPin();
  if (!inRail.empty()) {
    auto it = corner.supplies.find(inRail);
    std::string v = it == corner.supplies.end() ? "$vdd_v"
                    : it->second.size() > 1    ? "$" + railVariable(inRail)
                                               : formatDouble(it->second.front(), 10);
    out.alters += "  let vin_now = " + v + "\n";
  }
  return out;
}

std::string inputLevelVector(const CellModel& cell) {
  return cell.inputRailPin().empty() ? "vdd_now" : "vin_now";
}

std::string railVariable(const std::string& rail) { return "rail_" + rail + "_v"; }

std::string dutCard(const CellModel& cell) {
  std::string dut = "XDUT";
  for (const auto& p : cell.netlist.pins) dut += " " + p;
  return dut + " " + cell.name;
}

}  // namespace js
