// Builds the one ngspice control script that characterises a cell at a corner.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "deck/CharGrid.h"
#include "deck/Corner.h"

namespace js {

// One measured quantity of a transient kind.  `name` is used unchanged as the
// ngspice vector, the wrdata column and the CSV's table key.
struct MeasureSpec {
  std::string name;          // cell_rise__A__X
  std::string table;         // cell_rise | cell_fall | rise_transition | ... | rise_capacitance
  std::string pin;           // output pin (or the input pin for capacitance)
  std::string relatedPin;
  std::string timingType, timingSense, when;
  int edge = 0;              // input edge it is measured at; 0: found from the output levels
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

struct LeakageState {
  std::string name;                      // leakage__s0
  std::string when;                      // Liberty when string
  std::vector<PinLevels> phases;         // 4 phases; the state is read in the last
};

struct Deck {
  std::string cell;
  std::string text;
  std::vector<TransientKind> kinds;
  std::vector<LeakageState> leakageStates;
  Corner corner;
  CharGrid grid;
  Thresholds thresholds;
  std::vector<std::string> resultColumns;
  std::vector<std::string> leakageColumns;
  static constexpr const char* resultFile = "results.txt";
  static constexpr const char* leakageFile = "leakage.txt";
  size_t pointCount() const {
    return corner.vdds.size() * corner.temps.size() * grid.slews.size() * grid.loads.size();
  }
};

class DeckWriter {
public:
  // modelLib: path of combined/sky130.lib.spice.  Throws FlowError 4xx when
  // the cell has no arcs or an arc cannot be sensitised.
  static Deck write(const CellModel& cell, const Corner& corner, const CharGrid& grid,
                    const Thresholds& thresholds, const std::string& modelLib);

  // The kinds and leakage states alone (no text), for readers of old results.
  static std::vector<TransientKind> transientKinds(const CellModel& cell);
  static std::vector<LeakageState> leakageStates(const CellModel& cell);

  // Output level a cell settles to after each phase (latches hold state).
  static std::vector<int> simulateLevels(const CellModel& cell, const std::string& output,
                                         const std::vector<PinLevels>& phases, int initialState);
};

}  // namespace js
