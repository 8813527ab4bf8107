// The input capacitance procedure: the charge each input draws from its
// source over a ramp, per slew, divided by VDD (decks/capacitance_transient.sp,
// capacitance.txt).
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Corner.h"
#include "deck/DeckFragment.h"
#include "deck/TimingProcedure.h"
#include "measure/Measurement.h"
#include "sim/WrdataReader.h"

namespace js {

// Input capacitance: the pin toggles 0 -> 1 -> 0 with the others at `sides`.
struct CapacitanceProbe {
  std::string pin;
  PinLevels sides;
  std::string rail;   // the rail the input swings to (a level shifter's LOWLVPWR); "" = vdd
};

class CapacitanceProcedure {
public:
  static constexpr const char* resultFile = "capacitance.txt";
  static constexpr double load = 1e-15;   // output load while the input capacitance is measured

  // One probe per input, side levels from the first kind in which it switches.
  static std::vector<CapacitanceProbe> plan(const CellModel& cell, const std::vector<TransientKind>& kinds);
  static DeckFragment write(const CellModel& cell, const std::vector<CapacitanceProbe>& probes,
                            const Corner& corner, const CharGrid& grid);
  static size_t rowCount(const Corner& corner, const CharGrid& grid);
  static std::vector<Measurement> read(const std::string& cell, const std::vector<CapacitanceProbe>& probes,
                                       const Corner& corner, const CharGrid& grid, const WrdataTable& results);
};

}  // namespace js
