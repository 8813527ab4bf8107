// The timing procedure: delay and output transition of every arc over
// slew x load at each (vdd, temp) of the session.  Owns its plan (one
// transient kind per stimulus pattern), its deck templates
// (decks/timing_transient.sp and the meas_/check_/track_ pieces), its result
// columns (results.txt) and the reading of them into Measurement rows.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Corner.h"
#include "corner/Thresholds.h"
#include "deck/DeckFragment.h"
#include "measure/Measurement.h"
#include "sim/WrdataReader.h"

namespace js {

// One measured quantity of a transient kind.  `name` is used unchanged as the
// ngspice vector, the wrdata column and the CSV's measure column.
struct MeasureSpec {
  std::string name;          // cell_rise__A__X
  std::string table;         // cell_rise | cell_fall | rise_transition | fall_transition
  std::string pin;           // output pin
  std::string relatedPin;
  std::string timingType, timingSense, when;
};

// One stimulus pattern, run at every (vdd, temp, slew, load) point.
struct TransientKind {
  std::string name;                      // A__X, SLEEP_B__Q__rise
  std::string description;
  std::string output;
  int windows = 2;                       // input edges at td + k*thalf, k < windows
  std::vector<PinLevels> phases;         // input levels before edge 1, after 1, 2, 3
  std::vector<int> outputLevels;         // expected output level in each phase
  std::vector<MeasureSpec> measures;
};

class TimingProcedure {
public:
  static constexpr const char* resultFile = "results.txt";

  // The transient kinds that measure every arc of the cell (FlowError 402-404).
  static std::vector<TransientKind> plan(const CellModel& cell);
  // Result vectors and loop blocks for the session deck.
  static DeckFragment write(const CellModel& cell, const std::vector<TransientKind>& kinds,
                            const Corner& corner, const CharGrid& grid, const Thresholds& th);
  // Rows in loop order (vdd, temp, kind, slew, load, measure); FlowError 803
  // when the file does not hold one row per point.
  static std::vector<Measurement> read(const std::string& cell, const std::vector<TransientKind>& kinds,
                                       const Corner& corner, const CharGrid& grid, const Thresholds& th,
                                       const WrdataTable& results);

  // Output level a cell settles to after each phase (latches hold state).
  static std::vector<int> simulateLevels(const CellModel& cell, const std::string& output,
                                         const std::vector<PinLevels>& phases, int initialState);
};

}  // namespace js
