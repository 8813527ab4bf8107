// The session deck: one ngspice control script (decks/timing.sp) that runs
// every measurement procedure of a cell at every (vdd, temp) of a corner --
// timing, input capacitance and leakage -- loading the models once.  Each
// procedure owns its plan, templates and result columns; this file only
// stitches their fragments into the loop and reads their files back.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Corner.h"
#include "corner/Thresholds.h"
#include "deck/CapacitanceProcedure.h"
#include "deck/LeakageProcedure.h"
#include "deck/PowerProcedure.h"
#include "deck/TimingProcedure.h"
#include "measure/Measurement.h"

namespace js {

struct Deck {
  std::string cell;
  std::string text;
  std::vector<TransientKind> kinds;
  std::vector<LeakageState> leakageStates;
  std::vector<CapacitanceProbe> capacitanceProbes;
  std::vector<InputPowerProbe> inputPowerProbes;
  Corner corner;
  CharGrid grid;
  Thresholds thresholds;
  std::vector<std::string> resultColumns;
  std::vector<std::string> leakageColumns;
  std::vector<std::string> capacitanceColumns;
  static std::vector<std::string> outputFiles() {
    return {TimingProcedure::resultFile, LeakageProcedure::resultFile, CapacitanceProcedure::resultFile,
            PowerProcedure::resultFile};
  }
  size_t pointCount() const {
    return corner.supplyPoints().size() * corner.temps.size() * grid.slews.size() * grid.loads.size();
  }
};

class DeckWriter {
public:
  // modelLib: path of combined/sky130.lib.spice.  Throws FlowError 4xx when
  // the cell has no arcs or an arc cannot be sensitised.  withLeakage false:
  // no leakage states (a slew part of a session whose leakage another part measures).
  static Deck write(const CellModel& cell, const Corner& corner, const CharGrid& grid,
                    const Thresholds& thresholds, const std::string& modelLib, bool withLeakage = true);
  // Every procedure's rows from the wrdata files of a finished run directory.
  static std::vector<Measurement> read(const Deck& deck, const std::string& runDir);
  static std::vector<Measurement> read(const Deck& deck, const WrdataTable& results, const WrdataTable& leakage,
                                       const WrdataTable& capacitance, const WrdataTable& inputPower = {});
};

}  // namespace js
