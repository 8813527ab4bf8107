// One cell's CellEntry for LibertyWriter from its measurement rows at one
// PVT point: the tables, the kit's area and the kit's grid of its first arc
// (for the grid comment).
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"

namespace js {

class CellEntryBuilder {
public:
  // Rows of one (vdd, temp, process) point; `where` names the CSV for
  // messages (TableAssembler::assemble's FlowErrors).
  static CellEntry fromRows(const KitLibrary& kit, const CellModel& model, const std::vector<Measurement>& rows,
                            double vdd, double temp, const std::string& process, const std::string& where);
};

}  // namespace js
