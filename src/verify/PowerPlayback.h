// The internal power and leakage checks against direct runs (issue 16
// section 3, issue 58).  Each value our Liberty holds is set beside a run of
// its own in ngspice with fixed cards and no loop, which shares no deck,
// measure or reading code with the characterisation (deck/PowerProcedure,
// deck/LeakageProcedure):
// - an output edge at an off-grid (slew, load) point (decks/power_direct.sp):
//   its supply energy against the rise_power/fall_power tables there by
//   bilinear interpolation, plus the load's C V^2 / 2 the tables leave out;
// - an input pin's internal_power group (no related_pin): the state its
//   `when` names is set up from the `when` itself, the pin rises and falls
//   once (decks/power_direct_input.sp), each edge's supply energy against the
//   group's rise_power/fall_power at that slew; an output that moves fails;
// - a leakage_power group: the state its `when` names, held
//   (decks/leakage_direct.sp), the static supply power against its value.
// A `when` that names the latch's output (`!SLEEP_B&!Q`) is set up by
// opening the latch with the data that gives that level, then closing it;
// the run checks the output holds that level.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "corner/Thresholds.h"
#include "verify/DirectPoints.h"

namespace js {

struct PowerPlaybackResult {
  std::string cell, arc, table;          // arc label ("A ^ -> Y", "A ^ when !B"), rise_power | fall_power
  std::string when;                      // input-pin groups: the state, as written
  double slew = 0, load = 0;             // s, F (load 0 for an input pin's group)
  std::string status = "not_run";        // ok | not_settled | output_moved | off_axis | meas_failed | run_failed
  std::string detail;
  double directEnergy = 0;               // J from the supplies, static current taken off
  double libertyInternal = 0;            // J, the tables' internal energy at the point
  double libertyEnergy = 0;              // J, libertyInternal (+ C V^2 / 2 on an output edge)
  double error = 0;                      // (liberty - direct) / |direct|
  double seconds = 0;
  bool ok() const { return status == "ok"; }
};

struct LeakagePlaybackResult {
  std::string cell, when;
  std::string status = "not_run";        // ok | not_settled | meas_failed | run_failed
  std::string detail;
  double directPower = 0;                // W drawn from the power pins in the state
  double libertyPower = 0;               // W, the leakage_power group's value
  double error = 0;                      // (liberty - direct) / |direct|
  double seconds = 0;
  bool ok() const { return status == "ok"; }
};

// A `when` of an input-pin or leakage group as levels: "!SLEEP_B&!Q" ->
// SLEEP_B 0, Q 0.  Only a conjunction of pin literals; a pin that is not an
// input or output of the cell or any other operator is FlowError 3423, a pin
// named twice 3426.
PinLevels whenLevels(const std::string& when, const CellModel& cell, const std::string& where);

class PowerPlayback {
public:
  PowerPlayback(std::string netlist, std::string modelLib, std::string cacheDir, std::string modelIdentity);
  static constexpr const char* resultFile = "power_direct.txt";
  static constexpr double kTEdge = 1e-9;      // the input edge starts here
  static constexpr double kSettle = 0.02;     // output within 2 % of its rail at both ends
  static constexpr double kBound = 0.05;      // the requirements' bound against direct runs
  // An input pin's energy near zero: the direct reference itself moved by
  // 0.010 fJ when its window was doubled (inputiso1n_1 SLEEP_B rising with
  // A = 1 at 0.01 ns, 0.092 fJ; issue 58), so below kInputFloor / kBound
  // (0.4 fJ) an input edge is held to kInputFloor, twice that, instead of 5 %.
  // A factor of 2 on the smallest group of the lab cells (0.092 fJ) is still
  // 4.6x past it.
  static constexpr double kInputFloor = 0.02e-15;   // J
  // |Liberty - direct| within max(bound x |direct|, kInputFloor).
  static bool inputWithin(const PowerPlaybackResult& r, double bound = kBound);

  std::string deck(const CellModel& cell, const DirectArc& arc, double slew, double load, const Corner& corner,
                   const Thresholds& th, double window) const;
  // Runs the point (window from the Liberty's delay and transition there) and
  // compares.  FlowError 3412-3415 when the Liberty lacks the cell, arc or
  // table; a failed simulation is a status, never a number.
  PowerPlaybackResult run(const CellModel& cell, const DirectArc& arc, double slew, double load,
                          const Corner& corner, const Thresholds& th, const std::string& libertyPath) const;

  // The `when` of every internal_power group of `pin` without related_pin
  // (an input pin's), in file order; FlowError 3412/3413 without the cell or pin.
  static std::vector<std::string> inputGroups(const std::string& libertyPath, const std::string& cell,
                                              const std::string& pin);
  // The `when` of every leakage_power group of the cell, in file order.
  static std::vector<std::string> leakageStates(const std::string& libertyPath, const std::string& cell);

  std::string inputDeck(const CellModel& cell, const std::string& pin, const std::string& when, double slew,
                        const Corner& corner, const Thresholds& th) const;
  // One pulse of `pin` in the state `when`: two results, the rise and the
  // fall.  FlowError 3415 when the Liberty has no such group or table.
  std::vector<PowerPlaybackResult> runInput(const CellModel& cell, const std::string& pin, const std::string& when,
                                            double slew, const Corner& corner, const Thresholds& th,
                                            const std::string& libertyPath) const;

  std::string leakageDeck(const CellModel& cell, const std::string& when, const Corner& corner) const;
  // FlowError 3424 when the Liberty has no leakage_power group with this
  // `when`, 3425 when the library's leakage_power_unit cannot be read, 3430
  // when the group's value is not a number.  A `when` that does not set every
  // input (3429), names the measured pin (3428) or an output without a latch
  // (3427) is refused by the decks.
  LeakagePlaybackResult runLeakage(const CellModel& cell, const std::string& when, const Corner& corner,
                                   const std::string& libertyPath) const;

private:
  std::string netlist_, modelLib_, cacheDir_, modelIdentity_;
};

}  // namespace js
