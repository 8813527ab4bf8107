#include "liberty/LevelShifterAttributes.h"

#include "util/FileUtil.h"

namespace js {

namespace {
bool nameHas(const CellModel& m, const std::string& part) { return m.name.find(part) != std::string::npos; }
std::string quoted(const std::string& s) { return "\"" + s + "\""; }
}  // namespace

std::string LevelShifterAttributes::shifterType(const CellModel& m) {
  return nameHas(m, "lsbuf_lh_hl") ? "HL_LH" : "LH";
}

std::vector<std::string> LevelShifterAttributes::cellLines(const CellModel& m, const Corner& corner, double vdd) {
  std::vector<std::string> out;
  if (nameHas(m, "decap")) out.push_back("is_decap_cell : true;");
  if (!isLevelShifter(m)) return out;
  // One library is one PVT point: the ranges are the rail voltages it was
  // characterised at.  The lowest input rail at which the shifter still
  // switches is measured by `joulescale ls-minimum` (reports/level-shifter.md).
  std::string vin = formatDouble(corner.supplyVoltage(m.inputRailPin(), vdd), 6);
  std::string vout = formatDouble(vdd, 6);
  out.push_back("is_level_shifter : true;");
  out.push_back("level_shifter_type : " + shifterType(m) + ";");
  out.push_back("input_voltage_range (" + vin + ", " + vin + ");  /* " + m.inputRailPin() + " of this point */");
  out.push_back("output_voltage_range (" + vout + ", " + vout + ");  /* VPWR of this point */");
  return out;
}

std::string LevelShifterAttributes::inputPowerPin(const CellModel& m) {
  return isLevelShifter(m) ? m.inputRailPin() : m.relatedPowerPin();
}

std::vector<std::string> LevelShifterAttributes::inputPinLines(const CellModel& m) {
  if (!isLevelShifter(m)) return {};
  return {"level_shifter_data_pin : true;", "input_signal_level : " + quoted(m.inputRailPin()) + ";"};
}

std::vector<std::string> LevelShifterAttributes::pgPinLines(const CellModel& m, const Pin& p) {
  if (isLevelShifter(m) && p.name == "VPWR") return {"std_cell_main_rail : true;"};
  return {};
}

bool LevelShifterAttributes::hasRelatedBiasPin(const CellModel& m, const Pin& p) {
  return p.name != m.inputRailPin();
}

std::string LevelShifterAttributes::powerDownFunction(const CellModel& m) {
  std::string f = "(!" + m.relatedPowerPin();
  if (isLevelShifter(m)) f = "(!" + m.inputRailPin() + "+!" + m.relatedPowerPin();
  return f + "+" + m.relatedGroundPin() + ")";
}

}  // namespace js
