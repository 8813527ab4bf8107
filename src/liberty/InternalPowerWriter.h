// The internal_power groups of our Liberty (issue 16 section 3) and the
// power_lut_templates they name: the kit's (power_outputs_1, power_inputs_1)
// and, for a corner with slew_refine/load_refine, the same with the refined
// axis lengths.  Energies in voltage_unit x capacitive_load_unit (pJ for the
// kit's 1 V and 1 pF); the definition is in docs/liberty.md.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"
#include "liberty/KitLibrary.h"
#include "table/CellTables.h"

namespace js {

class InternalPowerWriter {
public:
  InternalPowerWriter(const KitLibrary& kit, const Corner& corner);
  // power_lut_template groups for the header, two spaces per nesting level.
  std::vector<std::string> headerLines() const;
  // Templates for a cell measured on index points of its own (a corner's
  // axes file, issue 11): output energies over slews x loads, input energies
  // over slews.  A shape already present is not added again.
  void addChosenShape(size_t slews, size_t loads);
  // The internal_power groups of one pin.  FlowError 3408 when a point did
  // not measure (refusing the cell, no defaults), 3409 when no template has
  // the table's shape.
  std::vector<std::string> pinLines(const std::string& cell, const CellTables& tables, const std::string& pin) const;
  double energyUnit() const { return energyUnit_; }

private:
  struct PowerTemplate {
    std::string name, variable1, variable2;
    size_t size1 = 0, size2 = 0;
    std::string note;   // a template of ours: what it is (the kit's own: empty)
  };
  const PowerTemplate& templateFor(const NldmTable& t) const;
  std::vector<PowerTemplate> templates_;
  double timeUnit_, capUnit_, energyUnit_;
  std::string kitPath_;
};

}  // namespace js
