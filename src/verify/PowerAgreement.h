// Our internal energy (rise_power/fall_power rows) against the kit's
// internal_power tables at the kit's PVT points and index points (issue 16
// section 3).  Error = (ours - kit) / |kit| per point; a kit value within
// kTinyKit of zero leaves the relative error undefined and is listed, not
// compared.  The kit is the reference only; nothing here writes its values
// anywhere but the error report.
#pragma once
#include <string>
#include <vector>

#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"

namespace js {

struct PowerErrorPoint {
  std::string corner, cell, pin, relatedPin, when, table;   // relatedPin empty: an input pin's group
  double inputNetTransition = 0, totalOutputNetCapacitance = 0;
  double ours = 0, kit = 0;   // J
  double error = 0;
};

struct PowerComparison {
  std::vector<PowerErrorPoint> points;
  std::vector<std::string> failed, unmatched;
  size_t betweenKitPoints = 0;
};

class PowerAgreement {
public:
  static constexpr double kTinyKit = 1e-18;   // J (1e-6 pJ)
  static void compare(const std::vector<Measurement>& rows, const KitLibrary& kit, const std::string& corner,
                      PowerComparison& into);
  static double medianAbs(const std::vector<PowerErrorPoint>& points);   // NaN when empty
  // The report section (markdown, no markers): headline figure, per table and per cell.
  static std::string section(const PowerComparison& c, size_t corners, const std::string& command);
  static std::string errorsCsv(const std::vector<PowerErrorPoint>& points);
};

}  // namespace js
