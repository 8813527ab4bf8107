// One Monte Carlo sample of every arc edge and leakage state of a set of
// cells (decks/mc_spread.sp): each on its own instance at its cell's
// reference slew and load, loaded from the kit's `tt_mm` section with
// `.option seed` (`mc` lacks the latch's special_nfet_01v8).  The kit switches (MC_PR_SWITCH: global process,
// MC_MM_SWITCH: local mismatch) and VDD change inside the session by
// alterparam + reset, with temp and options set again after each reset.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "deck/DeckWriter.h"
#include "sim/WrdataReader.h"
#include "verify/DirectPoints.h"

namespace js {

struct SpreadCell {
  CellModel cell;
  double slew = 0, load = 0;   // reference point, s and F
  Thresholds th;
};

struct SpreadConfig {
  std::string mode;   // global | mismatch | both
  double vdd = 0;
  double tph = 0;     // s, phase length (the window after the measured edge)
  int prSwitch() const { return mode == "mismatch" ? 0 : 1; }
  int mmSwitch() const { return mode == "global" ? 0 : 1; }
};

struct SpreadItem {
  size_t cellIndex = 0;
  bool leakage = false;
  DirectArc arc;          // arc edge (leakage == false)
  LeakageState state;     // leakage state (leakage == true)
  std::string column;     // a3 / l7: the deck's vector suffix
};

// One measured value of one item in one configuration; value valid when status == "ok".
struct SpreadValue {
  std::string table;      // cell_rise | cell_fall | rise_transition | fall_transition | leakage_power
  std::string status = "ok";
  double value = 0;
};

class McSpreadDeck {
public:
  static constexpr double kSettle = 0.05;   // output within 5 % of a rail before the edge and at the end
  static constexpr int kStepsPerPhase = 200;   // max step: 20 ps at 1.8 V, 5 ns at 0.6 V (edges get LTE-controlled steps)
  static std::string resultFile(size_t config);

  // Configurations: each mode in `modes` at every VDD, VDD order reversed
  // at every other mode so consecutive runs change one thing where they can.
  // tph(vdd): the phase length used at that VDD.
  static std::vector<SpreadConfig> configs(const std::vector<std::string>& modes, const std::vector<double>& vdds);
  static double phaseLength(double vdd);

  // FlowError 2220 when there is no cell or configuration, 2223 when an arc or state leaves an input open.
  static std::string write(const std::vector<SpreadCell>& cells, const std::vector<SpreadConfig>& configs,
                           const std::string& modelLib, double temp, unsigned seed, int sampleIndex,
                           std::vector<SpreadItem>* itemsOut = nullptr);
  static std::vector<SpreadItem> items(const std::vector<SpreadCell>& cells);
  // Values of every item from one configuration's result table (FlowError 2221: not one row, 2224: an empty column).
  static std::vector<std::vector<SpreadValue>> read(const WrdataTable& table, const std::vector<SpreadItem>& items,
                                                    const std::vector<SpreadCell>& cells, const SpreadConfig& config,
                                                    const std::string& name);
};

}  // namespace js
