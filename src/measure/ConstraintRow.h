// One measured constraint point of a latch (setup, hold, min_pulse_width):
// a row of the per-cell, per-corner constraints CSV.  SI units.
#pragma once
#include <string>
#include <vector>

namespace js {

// The capture criterion of setup/hold: at most this much extra D->Q delay
// (the kit's violation_delay_degrade_pct).
constexpr double kViolationDelayDegradePct = 10.0;

struct ConstraintRow {
  std::string cell, pin, relatedPin, timingType, table;
  double vdd = 0, temp = 0;
  std::string process;
  double relatedPinTransition = 0, constrainedPinTransition = 0;   // s
  double value = 0;                                                // s, when status == ok
  std::string status;   // ok | no_settle | out_of_bracket | not_run
};

class ConstraintRowSet {
public:
  static std::string toCsv(const std::vector<ConstraintRow>& rows);
  // FlowError naming file:line on a bad header, field count, number, unit or status.
  static std::vector<ConstraintRow> fromCsv(const std::string& text, const std::string& where);
};

}  // namespace js
