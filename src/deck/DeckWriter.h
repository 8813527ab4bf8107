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
  std::string table;         // cell_rise | cell_fall | rise_transition | fall_transition
  std::string pin;           // output pin (or the input pin for capacitance)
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

// Input capacitance: the pin toggles 0 -> 1 -> 0 with the others at `sides`.
struct CapacitanceProbe {
  std::string pin;
  PinLevels sides;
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
  std::vector<CapacitanceProbe> capacitanceProbes;
  Corner corner;
  CharGrid grid;
  Thresholds thresholds;
  std::vector<std::string> resultColumns;
  std::vector<std::string> leakageColumns;
  std::vector<std::string> capacitanceColumns;
  static constexpr const char* resultFile = "results.txt";
  static constexpr const char* leakageFile = "leakage.txt";
  static constexpr const char* capacitanceFile = "capacitance.txt";
  static constexpr double capacitanceLoad = 1e-15;   // output load while the input capacitance is measured
  static std::vector<std::string> outputFiles() { return {resultFile, leakageFile, capacitanceFile}; }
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
  // One probe per input, side levels from the first kind in which it switches.
  static std::vector<CapacitanceProbe> capacitanceProbes(const CellModel& cell,
                                                         const std::vector<TransientKind>& kinds);

  // Output level a cell settles to after each phase (latches hold state).
  static std::vector<int> simulateLevels(const CellModel& cell, const std::string& output,
                                         const std::vector<PinLevels>& phases, int initialState);
};

}  // namespace js
