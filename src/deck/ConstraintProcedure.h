// The deck that measures a latch's setup and hold to its closing edge and the
// minimum width of its enable pulse, by bisection inside one ngspice session.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Thresholds.h"
#include "corner/Corner.h"
#include "measure/ConstraintRow.h"
#include "sim/WrdataReader.h"

namespace js {

// SI units: seconds.
struct ConstraintGrid {
  std::vector<double> relatedPinTransition;      // index_1 (the enable)
  std::vector<double> constrainedPinTransition;  // index_2 (the data)
};

// One bisection: a Liberty timing group's table.
struct ConstraintSpec {
  std::string name;        // setup_falling__rise_constraint
  std::string timingType;  // setup_falling | hold_falling (setup_rising... for active-low enables)
  std::string table;       // rise_constraint | fall_constraint (the data pin's edge)
  bool setup = true;
  int dataFrom = 0, dataTo = 1;
};


struct ConstraintDeckText {
  std::string text;
  std::vector<ConstraintSpec> specs;
  static constexpr const char* resultFile = "constraints.txt";
  static constexpr const char* widthFile = "pulse_width.txt";
};

class ConstraintProcedure {
public:
  static constexpr double degradePct = kViolationDelayDegradePct;
  static constexpr double resolution = 1e-4;   // bisection stops at this fraction of the bracket

  // Throws FlowError 420 if the cell has no latch output.
  static ConstraintDeckText write(const CellModel& cell, const Corner& corner, const ConstraintGrid& grid,
                                  const Thresholds& thresholds, double load, const std::string& modelLib);
  static std::vector<ConstraintSpec> specs(const LatchInfo& latch);
  static std::vector<ConstraintRow> read(const CellModel& cell, const Corner& corner, const ConstraintGrid& grid,
                                         const Thresholds& thresholds, const ConstraintDeckText& deck,
                                         const WrdataTable& results,
                                         const WrdataTable& widths);
  static std::string statusName(int code);
};

}  // namespace js
