// SDF 3.0 for a gate-level netlist from our Liberty tables alone.
//
// Per instance and timing arc: the IOPATH delay read from cell_rise /
// cell_fall at the instance's own input slew and output load, interpolated
// as OpenSTA does (LibTable::lookup).  The load of a net is the sum of its
// fan-out pins' rise_capacitance (output rising) or fall_capacitance
// (falling) from the Liberty, plus a set load on an output port; there is no
// wire.  The slew at an input pin is its driver's output transition for that
// edge (the input ports get a stated slew), propagated in topological order;
// like OpenSTA, the max corner takes the largest slew reaching a pin and the
// min corner the smallest, and the triple is written as (min::max).
// TIMINGCHECK holds the setup, hold and width groups at the pins' slews.
// A lookup off a table's axis is extrapolated linearly (as OpenSTA does) and
// listed in extrapolations().
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/LibertyLibrary.h"
#include "sdf/GateNetlist.h"

namespace js {

struct SdfOptions {
  double inputSlew = 0.05e-9;   // s, transition at every input port (set_input_transition)
  double outputLoad = 0;        // F, on every output port (set_load)
  int digits = 6;               // decimals of ns in the file (6: 1 fs)
  // false: DELAY only.  Icarus warns on every TIMINGCHECK (it implements
  // none), so the file it reads is written without them.
  bool timingChecks = true;
};

// Index 0 = min, 1 = max.
struct SdfValue {
  double v[2] = {0, 0};
  bool has[2] = {false, false};
  bool valid = false;
  // Folds in one value of corner mm: min for 0, max for 1.
  void put(int mm, double x);
};

struct SdfIoPath {
  std::string instance, cell, relatedPin, pin;
  std::string edge;             // "" or posedge/negedge (edge-triggered arcs)
  std::string when;             // Liberty condition ("" = none)
  SdfValue rise, fall;          // output rise / fall delay, s
};

struct SdfTimingCheck {
  std::string instance, kind;   // SETUP | HOLD | WIDTH
  std::string dataEdge, dataPin, refEdge, refPin;
  SdfValue value;               // s
};

class SdfWriter {
public:
  // FlowError 2040 a cell of the netlist missing from the library, 2041 a
  // combinational loop, 2042 an instance pin the cell lacks, 2043 a net with
  // two drivers, 2044 a delay arc without its tables.
  SdfWriter(const LibertyLibrary& lib, const GateNetlist& netlist, SdfOptions options = {});

  std::string text() const;
  const std::vector<SdfIoPath>& ioPaths() const { return paths_; }
  const std::vector<SdfTimingCheck>& checks() const { return checks_; }
  // "u1 A->Y cell_rise: slew 0.002 ns below the axis start 0.01 ns" per lookup off an axis.
  const std::vector<std::string>& extrapolations() const { return extrapolations_; }

  // Slew (s) at a net for one edge, 0 = min 1 = max; load (F) of a net for the driver's edge.
  double slew(const std::string& net, bool rise, int minMax) const;
  double load(const std::string& net, bool rise) const;
  // The IOPATH of an instance arc (nullptr if none); the delay as written
  // (rounded to the file's digits), s.
  const SdfIoPath* ioPath(const std::string& instance, const std::string& relatedPin, const std::string& pin) const;
  double written(double seconds) const;
  // Escaped SDF identifier.
  static std::string escape(const std::string& name);

private:
  void propagate();
  std::string triple(const SdfValue& v) const;

  const LibertyLibrary& lib_;
  const GateNetlist& netlist_;
  SdfOptions options_;
  std::map<std::string, double> loadRise_, loadFall_;
  std::map<std::string, SdfValue> slewRise_, slewFall_;
  std::vector<SdfIoPath> paths_;
  std::vector<SdfTimingCheck> checks_;
  std::vector<std::string> extrapolations_;
};

}  // namespace js
