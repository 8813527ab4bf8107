// The internal power procedure (issue 16 section 3).  Output pins: the
// energy of every output edge of a timing transient, from the supply charges
// over that edge's window (meas INTEG inside the timing transient, so no run
// of its own; decks/meas_power.sp).  Input pins: the energy an input edge
// draws from the supplies while no output changes, in a short transient of
// its own per slew (decks/power_input.sp, power.txt).
//
// Internal energy of an edge (docs/liberty.md, "Internal power"):
//   E = sum over power pins r of V_r * (Q_r - T * (I_r,before + I_r,after) / 2)
//       - C_load * V_out^2 / 2          (output edges only, rise and fall alike)
// Q_r the charge the source of r delivers over the window of length T, I_r the
// settled (static) currents just before the edge and one window later: the
// static part is leakage, reported apart.  Half the load's C V^2 is taken off
// each edge as the kit's header declares (switching_power_split_model).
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

// An input pin toggled 0 -> 1 -> 0 while no output changes.
struct InputPowerProbe {
  std::string name;                  // A__SLEEP1 (pin, then the side levels)
  std::string pin;
  std::string when;                  // Liberty when of the state, e.g. "SLEEP" or "!SLEEP_B&!Q"
  std::vector<PinLevels> phases;     // 4 phases; edges at windows 1..3
  int riseEdge = 1, fallEdge = 2;
  std::vector<int> outputLevels;     // expected output level per phase (constant)
};

class PowerProcedure {
public:
  static constexpr const char* resultFile = "power.txt";
  static constexpr double probeLoad = 1e-15;   // output load of the input probes (output does not move)

  static bool isPowerTable(const std::string& table) { return table == "rise_power" || table == "fall_power"; }
  // The measure of an output edge's energy: rise_power__A__X (output rising).
  static MeasureSpec outputMeasure(bool outputRises, const TimingArc& arc, const std::string& suffix);
  // Deck lines measuring a MeasureSpec of an output edge inside a timing
  // transient (current plot = the transient's; `$load_v` is the load).
  static std::string outputMeasureLines(const CellModel& cell, const Corner& corner, const std::string& name,
                                        int edge);

  // Every input pin, every state of the other inputs (and latch state) in
  // which toggling it changes no output.  A pin with no such state (an
  // inverter's input) has none: its energy is in the output pin's tables.
  static std::vector<InputPowerProbe> plan(const CellModel& cell);
  static size_t rowCount(const Corner& corner, const CharGrid& grid);
  static DeckFragment write(const CellModel& cell, const std::vector<InputPowerProbe>& probes,
                            const Corner& corner, const CharGrid& grid);
  static std::vector<Measurement> read(const std::string& cell, const std::vector<InputPowerProbe>& probes,
                                       const Corner& corner, const CharGrid& grid, const WrdataTable& results);

  // The deck expression of a power pin's voltage at the current loop point.
  static std::string railExpression(const Corner& corner, const std::string& pgPin);
};

}  // namespace js
