// Statistical (POCV) tables for a Liberty file we wrote: after every
// cell_rise / cell_fall / rise_transition / fall_transition table of a delay
// arc, an ocv_sigma_<table> group (sigma_type early_and_late) on the same
// template and index grid whose values are sigma/mu of that arc and table
// (from the Monte Carlo samples at the reference point) times the nominal
// values.  The result is a separate library file; the nominal one is read only.
#pragma once
#include <map>
#include <string>
#include <tuple>

namespace js {

struct OcvKey {
  std::string cell, pin, relatedPin, table;   // full cell name, Liberty names
  bool operator<(const OcvKey& o) const {
    return std::tie(cell, pin, relatedPin, table) < std::tie(o.cell, o.pin, o.relatedPin, o.table);
  }
};

class OcvSigmaWriter {
public:
  // libraryName: the new library's name.  FlowError 2230 when a delay table
  // has no sigma/mu (never a default), 2231 on a group that never closes, 2232 on a table without index or template, 2233 without a library group.
  static std::string write(const std::string& nominalText, const std::map<OcvKey, double>& sigmaOverMu,
                           const std::string& libraryName, size_t* tablesOut = nullptr);
};

}  // namespace js
