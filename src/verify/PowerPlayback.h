// The internal power check against a direct run (issue 16 section 3): one
// transition at an off-grid (slew, load) point, simulated on its own
// (decks/power_direct.sp: fixed cards, no loop), its supply energy set beside
// what our Liberty's rise_power/fall_power tables give there by bilinear
// interpolation, plus the load's C V^2 / 2 the tables leave out.
#pragma once
#include <string>

#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "corner/Thresholds.h"
#include "verify/DirectPoints.h"

namespace js {

struct PowerPlaybackResult {
  std::string cell, arc, table;          // arc label ("A ^ -> Y"), rise_power | fall_power
  double slew = 0, load = 0;             // s, F
  std::string status = "not_run";        // ok | not_settled | meas_failed | run_failed
  std::string detail;
  double directEnergy = 0;               // J from the supplies, static current taken off
  double libertyInternal = 0;            // J, the tables' internal energy at the point
  double libertyEnergy = 0;              // J, libertyInternal + C V^2 / 2
  double error = 0;                      // (liberty - direct) / |direct|
  double seconds = 0;
  bool ok() const { return status == "ok"; }
};

class PowerPlayback {
public:
  PowerPlayback(std::string netlist, std::string modelLib, std::string cacheDir, std::string modelIdentity);
  static constexpr const char* resultFile = "power_direct.txt";
  static constexpr double kTEdge = 1e-9;      // the input edge starts here
  static constexpr double kSettle = 0.02;     // output within 2 % of its rail at both ends

  std::string deck(const CellModel& cell, const DirectArc& arc, double slew, double load, const Corner& corner,
                   const Thresholds& th, double window) const;
  // Runs the point (window from the Liberty's delay and transition there) and
  // compares.  FlowError 3412-3415 when the Liberty lacks the cell, arc or
  // table; a failed simulation is a status, never a number.
  PowerPlaybackResult run(const CellModel& cell, const DirectArc& arc, double slew, double load,
                          const Corner& corner, const Thresholds& th, const std::string& libertyPath) const;

private:
  std::string netlist_, modelLib_, cacheDir_, modelIdentity_;
};

}  // namespace js
