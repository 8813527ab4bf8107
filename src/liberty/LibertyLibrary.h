// A written Liberty file as the downstream writers (Verilog, SDF) need it:
// cells, pg pins, pins with capacitances, latch group, timing groups with
// their NLDM and constraint tables.  Built from LibertyParser's groups only,
// so the writers work from measured files alone.  Values are SI (s, F).
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace js {

// A 1-D or 2-D lookup table with the axes named by its template's variables.
struct LibTable {
  std::vector<std::string> variables;         // variable_1, variable_2 (Liberty names)
  std::vector<std::vector<double>> axes;      // index_1, index_2, SI
  std::vector<double> values;                 // row-major [i1][i2], SI

  // The value at one point per variable, interpolated as OpenSTA does:
  // bilinear between the two grid points around it, and linear from the
  // last interval when the point lies off an axis end (then `extrapolated`
  // is set).  `at` maps variable name -> value.
  double lookup(const std::map<std::string, double>& at, bool* extrapolated = nullptr) const;
  double value(size_t i1, size_t i2 = 0) const;
};

struct LibTiming {
  std::string pin, relatedPin, timingType, timingSense, when;
  std::map<std::string, LibTable> tables;     // cell_rise, rise_transition, rise_constraint...
  const LibTable* table(const std::string& name) const;
  bool combinational() const { return timingType.empty() || timingType == "combinational"; }
};

struct LibPgPin {
  std::string name, pgType;
};

struct LibPin {
  std::string name, direction, function;      // direction: input | output | inout
  double capacitance = 0, riseCapacitance = 0, fallCapacitance = 0;   // F
  std::string relatedPowerPin, relatedGroundPin;
  bool isolationData = false, isolationEnable = false;
  // rise_capacitance (rise) or fall_capacitance, as OpenSTA loads a net.
  double capacitanceFor(bool rise) const { return rise ? riseCapacitance : fallCapacitance; }
};

struct LibLatch {
  std::string iq, iqn, dataIn, enable;        // enable is level-high by our writer
};

struct LibCell {
  std::string name;
  std::vector<LibPgPin> pgPins;
  std::vector<LibPin> pins;                   // in file order
  std::vector<LibTiming> timings;             // every timing group of every pin
  bool hasLatch = false;
  LibLatch latch;
  bool isolationCell = false;

  const LibPin* pin(const std::string& name) const;
  std::vector<const LibPin*> inputs() const;
  std::vector<const LibPin*> outputs() const;
  // Delay arcs (combinational, rising_edge, falling_edge) into `pin`.
  std::vector<const LibTiming*> delayArcs(const std::string& pin) const;
  std::vector<const LibTiming*> constraints() const;   // setup/hold/min_pulse_width groups
};

class LibertyLibrary {
public:
  // FlowError 2000 unreadable, 2009 not a library, 2001 a table whose values
  // do not fill its axes, 2007/2008 a table without index / values, 2002 a
  // table without a known template, 2003-2005 units we cannot convert.
  // LibTable::lookup: 2006 when a variable has no value.
  static LibertyLibrary read(const std::string& path);
  static LibertyLibrary fromText(const std::string& text, const std::string& nameForErrors);

  const std::string& name() const { return name_; }
  const std::string& path() const { return path_; }
  double timeUnit() const { return timeUnit_; }          // s per Liberty time unit
  double capacitanceUnit() const { return capUnit_; }    // F per Liberty capacitance unit
  const std::map<std::string, LibCell>& cells() const { return cells_; }
  const LibCell* cell(const std::string& name) const;
  // nom_voltage, nom_temperature and the default operating conditions' name.
  double nomVoltage() const { return nomVoltage_; }
  double nomTemperature() const { return nomTemperature_; }
  // A line of the library's comment attribute ("" if none).
  const std::string& comment() const { return comment_; }

private:
  std::string name_, path_, comment_;
  double timeUnit_ = 1e-9, capUnit_ = 1e-12, nomVoltage_ = 0, nomTemperature_ = 0;
  std::map<std::string, LibCell> cells_;
};

// Liberty variable names of the delay tables' axes.
inline const char* kInputNetTransition = "input_net_transition";
inline const char* kTotalOutputNetCapacitance = "total_output_net_capacitance";
inline const char* kRelatedPinTransition = "related_pin_transition";
inline const char* kConstrainedPinTransition = "constrained_pin_transition";

}  // namespace js
