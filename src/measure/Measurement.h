// One measured point: a row of the per-cell, per-corner CSV.  SI units.
#pragma once
#include <string>
#include <vector>


namespace js {

struct Measurement {
  std::string cell, pin, relatedPin, timingType, timingSense, when, table;
  double vdd = 0, temp = 0;
  std::string process;
  double inputNetTransition = 0;          // s (0 for leakage rows)
  double totalOutputNetCapacitance = 0;   // F
  double value = 0;                       // valid only when status == "ok"
  std::string unit;                       // s | F | W
  std::string status;                     // ok | no_switch | meas_failed | not_run
  std::string measure;                    // the deck's vector name, e.g. cell_rise__A__X
  // Rails with voltages of their own (supply.X of the corner), "LOWLVPWR=1.2";
  // empty when every supply follows vdd.
  std::string rails;
  // Outside the models' -40..125 C: the CSV's `extrapolated` column, derived from temp.
  bool extrapolated() const;
};

class MeasurementSet {
public:
  static const std::vector<std::string>& csvColumns();
  static std::string toCsv(const std::vector<Measurement>& rows);
  static std::vector<Measurement> fromCsv(const std::string& text, const std::string& nameForErrors);
  static std::string statusName(int code);
  // "130 C outside -40..125 C: EXTRAPOLATED" for rows outside the models'
  // temperatures (each such temperature once), "" when none is.
  static std::string extrapolatedNote(const std::vector<Measurement>& rows);   // 0 ok, 1 no_switch, 2 meas_failed, -1 not_run
};

}  // namespace js
