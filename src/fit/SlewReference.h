// Where a cell switches over the V/T plane, and how fast (docs/vt-model.md,
// "The plan").  From the probe session (the kit's middle slew and load at
// every fit point): a fit point switches when every timing row of the probe
// is ok there; its reference edge is the geometric mean of the cell's output
// transitions there.  A fit point's slew axis is the kit's times that edge
// over the reference point's, so that one index position means the same
// ramp, relative to the cell's own speed, over the whole plane: between fit
// points the scale is the spline of its log over (ln VDD, T).
#pragma once
#include <string>
#include <vector>

#include "corner/VtPlan.h"
#include "measure/Measurement.h"

namespace js {

struct SlewReferencePoint {
  double vdd = 0, temp = 0;
  bool switches = false;
  std::string why;           // when not: the first failed probe row ("cell_rise A->Y: no_switch")
  double edge = 0;           // s, geometric mean of the probe's output transitions (switching points)
  double slewScale = 0;      // edge / the reference point's edge
};

class SlewReference {
public:
  // A FlowError when the probe holds no row of a fit point, or the
  // reference point did not switch.
  static SlewReference fromProbe(const VtPlan& plan, const std::vector<Measurement>& probeRows,
                                 const std::string& where);
  static SlewReference fromCsv(const std::string& text, const std::string& where);   // FlowError naming the line
  std::string toCsv() const;

  const std::vector<SlewReferencePoint>& points() const { return points_; }
  // The slew scale at any (vdd, temp) inside the switching fit points, or
  // up to kTemperatureReach past the last temperature that reaches vdd (a
  // linear continuation); a FlowError beyond.
  static constexpr double kTemperatureReach = 30.0;
  double scaleAt(double vdd, double temp) const;
  bool covers(double vdd, double temp) const;
  // The lowest fit VDD at temp from which every higher fit VDD switches.
  double lowestSwitching(double temp) const;

private:
  std::vector<SlewReferencePoint> points_;
  std::vector<double> vdds_, temps_;
  const SlewReferencePoint* at(double vdd, double temp) const;
};

}  // namespace js
