// What we read from the kit's shipped Liberty: header (units, thresholds,
// derates, nominal PVT, voltage_map, templates), per-cell index grids, arc
// list and area.  Table *values* are exposed only for error measurement
// against our own results (validation), never for writing.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Corner.h"
#include "corner/Thresholds.h"
#include "liberty/LibertyParser.h"

namespace js {

struct KitArc {
  std::string pin, relatedPin, timingType, timingSense, when;
  bool operator==(const KitArc& o) const {
    return pin == o.pin && relatedPin == o.relatedPin && timingType == o.timingType &&
           timingSense == o.timingSense && when == o.when;
  }
};

// SI units: seconds and farads.
struct IndexGrid {
  std::vector<double> inputNetTransition;          // index_1
  std::vector<double> totalOutputNetCapacitance;   // index_2
};

struct KitTable {                 // SI units (seconds) after unit conversion
  std::vector<double> index1, index2;
  std::vector<std::vector<double>> values;   // [index1][index2]
};

class KitLibrary {
public:
  static KitLibrary read(const std::string& path);   // throws FlowError
  // The kit Liberty a corner names (kit_corner) under $PDK_ROOT; FlowError
  // naming the corner file when the kit has no such file.
  static KitLibrary forCorner(const Corner& corner);

  const std::string& path() const { return path_; }
  const LibertyGroup& library() const { return *root_; }
  // Library-level simple attribute as written (e.g. time_unit -> "1ns").
  std::string headerValue(const std::string& name) const;
  double timeUnit() const;         // seconds per time_unit (1e-9)
  double capacitanceUnit() const;  // farads per capacitive_load_unit (1e-12)
  // Joules per internal_power table unit: voltage_unit x capacitive_load_unit
  // (1 V x 1 pF = 1 pJ); the header names no energy unit of its own.
  double energyUnit() const;
  double nomVoltage() const;
  double nomTemperature() const;
  std::string nomProcessCornerName() const;   // from file name: tt/ss/ff
  std::map<std::string, double> voltageMap() const;

  // Measurement thresholds and slew derate of the header (FlowError when one
  // is missing, or rise and fall differ: the decks assume one set).
  Thresholds thresholds() const;
  // The slew/load index axes of the cell's first arc (FlowError when the kit
  // lacks the cell, the model has no arcs or the kit table no grid).
  CharGrid cellGrid(const CellModel& cell) const;

  bool hasCell(const std::string& cell) const;
  const LibertyGroup* cell(const std::string& cell) const;
  double area(const std::string& cell) const;
  std::vector<KitArc> arcs(const std::string& cell) const;   // timing groups of output pins, delay arcs only (no constraints)
  // Index grid of the cell_rise table (falls back to cell_fall) of that arc.
  IndexGrid delayGrid(const std::string& cell, const std::string& pin,
                      const std::string& relatedPin) const;
  // cell_rise / cell_fall / rise_transition / fall_transition of an arc, SI.
  bool table(const std::string& cell, const std::string& pin, const std::string& relatedPin,
             const std::string& timingType, const std::string& tableName, KitTable& out) const;

  // rise_power / fall_power of the internal_power group of `pin` whose
  // related_pin lists relatedPin (empty: an input pin's group) and whose when
  // is `when`; values in J (validation only, issue 16).
  bool powerTable(const std::string& cell, const std::string& pin, const std::string& relatedPin,
                  const std::string& when, const std::string& tableName, KitTable& out) const;

private:
  // Throws FlowError when the cell is missing.
  const LibertyGroup& requireCell(const std::string& cell) const;
  // First delay timing() of pin whose related_pin lists relatedPin;
  // empty timingType matches any delay type.
  const LibertyGroup* findTiming(const std::string& cell, const std::string& pin,
                                 const std::string& relatedPin,
                                 const std::string& timingType) const;
  double axisScale(const std::string& variable, const std::string& where) const;
  void readTable(const LibertyGroup& tableGroup, KitTable& out) const;

  std::string path_;
  std::shared_ptr<LibertyGroup> root_;
  std::map<std::string, const LibertyGroup*> cells_;   // cell name -> group in root_
};

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib
std::string kitLibertyPath(const std::string& pdkRoot, const std::string& corner);
// getenv("PDK_ROOT"), or /opt/pdk when unset or empty.
std::string pdkRootFromEnv();

}  // namespace js
