// Internal power rows of a cell's CSV (rise_power/fall_power, J) -> the
// internal_power groups of CellTables: one per arc of an output pin over the
// delay grid, one per input pin state over the slews.  Failed points keep
// their status; the writer refuses them by name.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"

namespace js {

class PowerTables {
public:
  // Uses the rows with a power table and marks them in `used`.  A CSV with
  // no power rows (written before issue 16) adds nothing.  FlowError 3403-3406
  // (a point twice, a hole in a table, an arc without its power rows, a
  // power row of an arc the model does not have).
  static void add(CellTables& out, const std::vector<Measurement>& rows, const CellModel& cell,
                  std::vector<bool>& used, const std::string& where);
};

}  // namespace js
