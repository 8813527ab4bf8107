#include "liberty/CellEntryBuilder.h"

#include "table/CellTables.h"
#include "util/Error.h"

namespace js {

CellEntry CellEntryBuilder::fromRows(const KitLibrary& kit, const CellModel& model,
                                     const std::vector<Measurement>& rows, double vdd, double temp,
                                     const std::string& process, const std::string& where) {
  CellEntry entry;
  entry.model = model;
  entry.tables = TableAssembler::assemble(rows, model, vdd, temp, process, where);
  entry.area = kit.area(model.name);
  if (!model.arcs.empty()) {
    const TimingArc& first = model.arcs.front();
    try {
      entry.kitGrid = kit.delayGrid(model.name, first.pin, first.relatedPin);
    } catch (const FlowError&) {
      // No kit arc to compare with: the comment then says "measured grid".
    }
  }
  return entry;
}

}  // namespace js
