// A cell's measured Liberty content at one PVT point, assembled from the
// measurement CSV rows: NLDM tables per arc, pin capacitances, leakage per
// state.  SI units (s, F, W).  Failed points are kept with their status so
// the writer can refuse them by name; nothing is filled in here.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "measure/ConstraintRow.h"
#include "measure/Measurement.h"

namespace js {

// One NLDM table over (input_net_transition, total_output_net_capacitance).
struct NldmTable {
  std::string name;                                // cell_rise, rise_transition, ...
  std::vector<double> index1;                      // input_net_transition, s
  std::vector<double> index2;                      // total_output_net_capacitance, F
  std::vector<std::vector<double>> values;         // [index1][index2], s
  std::vector<std::vector<std::string>> status;    // [index1][index2], "ok" or the CSV status
};

struct ArcTables {
  TimingArc arc;                                   // pin, relatedPin, timingType, timingSense, when
  std::vector<NldmTable> tables;                   // in Liberty order: cell_rise, rise_transition, cell_fall, fall_transition
  const NldmTable* table(const std::string& name) const;
};

// A grid point that did not measure, for refusal messages.
struct FailedPoint {
  double inputNetTransition = 0, totalOutputNetCapacitance = 0;
  std::string status;
};

struct PinCapacitance {
  std::string pin;
  // Mean over the CSV's rise_/fall_capacitance rows, one per input slew
  // (the input charge depends slightly on slew; Liberty has one number per
  // pin, so we take the mean).
  double rise = 0, fall = 0;
  size_t risePoints = 0, fallPoints = 0;
  std::vector<FailedPoint> riseFailed, fallFailed;
};

struct LeakageEntry {
  std::string when;
  double value = 0;                                // W
  std::string status;
};

// One constraint table: over (related_pin_transition, constrained_pin_transition)
// for setup/hold, over related_pin_transition only (index2 empty, one
// column) for min_pulse_width.
struct ConstraintTable {
  std::string name;                                // rise_constraint | fall_constraint
  std::vector<double> index1;                      // related_pin_transition, s
  std::vector<double> index2;                      // constrained_pin_transition, s; empty for min_pulse_width
  std::vector<std::vector<double>> values;         // [index1][index2 or 0], s
  std::vector<std::vector<std::string>> status;    // "ok" or the CSV status
};

// One Liberty timing() group of an input pin: setup_falling, hold_falling or min_pulse_width.
struct ConstraintGroup {
  std::string pin, relatedPin, relatedOutputPin, timingType;
  std::vector<ConstraintTable> tables;             // rise_constraint first, then fall_constraint
  bool oneDimensional() const { return timingType == "min_pulse_width"; }
};

// One internal_power group (issue 16): of an output pin over the delay grid
// (relatedPin set), or of an input pin over input_net_transition only (index2
// empty, one column).  Tables rise_power then fall_power; values in J.
struct PowerGroup {
  std::string pin, relatedPin, when;
  std::vector<NldmTable> tables;
};

struct CellTables {
  std::string cell;
  double vdd = 0, temp = 0;
  std::string process;
  std::vector<double> slews, loads;                // the grid every table uses, SI
  std::vector<ArcTables> arcs;                     // cell model order
  std::vector<PinCapacitance> capacitance;         // input pins, cell model order
  std::vector<LeakageEntry> leakage;               // CSV order
  std::vector<ConstraintGroup> constraints;        // optional: a latch's, from its .constraints.csv
  std::vector<PowerGroup> power;                   // internal power (table/PowerTables); empty for an old CSV
  const PinCapacitance* pinCapacitance(const std::string& pin) const;
  // cell_leakage_power: the mean of the leakage states (states equally likely).
  double cellLeakagePower() const;
  // Largest rise/fall_transition measured at ok points (s); 0 if none.
  double maxOutputTransition() const;
};

class TableAssembler {
public:
  // Rows of one cell at one (vdd, temp, process) point.  Throws FlowError
  // 1002-1006 (rows of another cell or PVT, an incomplete or ragged grid, an
  // arc of the cell model missing from the CSV or one the model does not have).
  // `where` names the CSV for messages.
  static CellTables assemble(const std::vector<Measurement>& rows, const CellModel& cell,
                             double vdd, double temp, const std::string& process,
                             const std::string& where);
  // Adds the constraint groups of a latch from its constraints CSV rows
  // (ConstraintRowSet::toCsv).  Throws FlowError 1220-1224 (rows of another
  // cell or PVT, unknown timing type or table, a point twice, a hole in the
  // grid, a cell without a latch).  Failed points are kept with their status.
  static void addConstraints(CellTables& tables, const std::vector<ConstraintRow>& rows, const CellModel& cell,
                             const std::string& where);
};

}  // namespace js
