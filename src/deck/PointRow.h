// The part of a CSV row that every measurement procedure fills the same way:
// the cell and the PVT point (supply point, temperature, process) it ran at.
#pragma once
#include <string>

#include "corner/Corner.h"
#include "measure/Measurement.h"

namespace js {

inline Measurement pointRow(const std::string& cell, const Corner& corner, const Corner::SupplyPoint& supply,
                            double temp) {
  Measurement r;
  r.cell = cell;
  r.vdd = supply.vdd;
  r.rails = supply.railsText();
  r.temp = temp;
  r.process = corner.process;
  return r;
}

}  // namespace js
