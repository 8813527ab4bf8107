// The leakage procedure: static power per input state (and latch state), from
// the supply currents after the state has settled (decks/leakage_state.sp,
// leakage.txt).
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "deck/DeckFragment.h"
#include "measure/Measurement.h"
#include "sim/WrdataReader.h"

namespace js {

struct LeakageState {
  std::string name;                      // leakage__s0
  std::string when;                      // Liberty when string
  std::vector<PinLevels> phases;         // 4 phases; the state is read in the last
};

class LeakageProcedure {
public:
  static constexpr const char* resultFile = "leakage.txt";

  static std::vector<LeakageState> plan(const CellModel& cell);
  // powerPins: the pg pins whose currents are summed (SupplyCards::powerPins).
  static DeckFragment write(const CellModel& cell, const std::vector<LeakageState>& states,
                            const Corner& corner, const std::vector<std::string>& powerPins);
  static std::vector<Measurement> read(const std::string& cell, const std::vector<LeakageState>& states,
                                       const Corner& corner, const WrdataTable& results);
};

}  // namespace js
