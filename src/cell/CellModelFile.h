// The cell-model sidecar: the cell model a measurement CSV was taken from
// (pins, pg roles and supplies, functions, latch, arcs with their when
// states and side inputs, and the subckt text itself), written beside the
// CSV so that every writer works from measured files alone.
#pragma once
#include <string>

#include "cell/CellModel.h"

namespace js {

class CellModelFile {
public:
  // <dir>/<cell>.cell beside <dir>/<cell>.csv
  static std::string pathBeside(const std::string& csvPath);
  // extrapolated: when the CSV beside holds points outside the models'
  // temperatures, what they are ("130 C outside -40..125 C"), written as an
  // `extrapolated` record; "" writes none.
  static std::string toText(const CellModel& cell, const std::string& extrapolated = "");
  // FlowError naming file:line on a malformed line, or when the pins and
  // roles recorded disagree with the subckt recorded.
  static CellModel parse(const std::string& text, const std::string& where);
  static CellModel read(const std::string& path);
};

}  // namespace js
