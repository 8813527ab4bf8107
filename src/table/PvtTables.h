// A cell's tables over several PVT points: what the V/T fits and the
// temperature-inversion search read (one record per arc, its tables at every
// point), and what the Liberty path splits into one library per point.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/PvtPoint.h"
#include "measure/Measurement.h"
#include "table/CellTables.h"

namespace js {

// One arc across PVT: tables[k] is the arc's ArcTables at pvt[k].
struct ArcRecord {
  TimingArc arc;
  std::vector<PvtPoint> pvt;
  std::vector<ArcTables> tables;
};

class PvtTables {
public:
  // The distinct (process, vdd, temp) of the rows, in the order they first appear.
  static std::vector<PvtPoint> points(const std::vector<Measurement>& rows);
  // One CellTables per PVT point of the rows (TableAssembler on that point's rows).
  static std::vector<CellTables> assembleAll(const std::vector<Measurement>& rows, const CellModel& cell,
                                             const std::string& where);
  static std::vector<Measurement> rowsAt(const std::vector<Measurement>& rows, const PvtPoint& p);
  // Per arc of the cell model, its tables at every point.
  static std::vector<ArcRecord> arcRecords(const std::vector<CellTables>& perPoint);
};

}  // namespace js
