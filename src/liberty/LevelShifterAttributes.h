// The multi-rail Liberty attributes of a level shifter (issue 16) and of the
// cells without outputs (decaps, bleeder): what OpenSTA's LibertyReader
// parses (is_level_shifter, level_shifter_type, level_shifter_data_pin) plus
// the Liberty attributes that describe the two supply domains.  Kept apart
// from LibertyWriter so that the writer only asks where the lines go.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"

namespace js {

class LevelShifterAttributes {
public:
  // A level shifter: the cell has an input-domain rail (LOWLVPWR, VPWRIN).
  static bool isLevelShifter(const CellModel& m) { return !m.inputRailPin().empty(); }
  // LH, or HL_LH for the kit's lsbuf_lh_hl cells (their VPWRIN may sit above
  // or below VPWR).
  static std::string shifterType(const CellModel& m);
  // Cell-level lines: is_level_shifter, level_shifter_type and the input and
  // output voltage ranges of this library's one PVT point; is_decap_cell for
  // a decap.  Empty for every other cell.
  static std::vector<std::string> cellLines(const CellModel& m, const Corner& corner, double vdd);
  // The power pin an input is related to: the input rail on a shifter.
  static std::string inputPowerPin(const CellModel& m);
  // Extra lines of an input pin (level_shifter_data_pin, input_signal_level).
  static std::vector<std::string> inputPinLines(const CellModel& m);
  // Extra lines of a pg_pin: std_cell_main_rail on a shifter's VPWR.
  static std::vector<std::string> pgPinLines(const CellModel& m, const Pin& p);
  // Whether a pg_pin names the cell's well as its related_bias_pin: not the
  // input rail, whose PMOS bulk is the rail itself (the kit's own files name a
  // bias pin there, skywater-pdk issues 58 and 183).
  static bool hasRelatedBiasPin(const CellModel& m, const Pin& p);
  // The output's power_down_function: off when any rail it needs is off.
  static std::string powerDownFunction(const CellModel& m);
};

}  // namespace js
