// A named corner: process section, supply voltage(s), temperature(s) and the
// kit Liberty it takes its header and index grids from.  Read from corners/*.corner.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace js {

struct Corner {
  std::string name;                       // lab-nominal
  std::string process = "tt";             // section of combined/sky130.lib.spice
  std::vector<double> vdds;               // volts; the loop runs over all
  std::vector<double> temps;              // degC
  std::map<std::string, double> supplies; // pg pin -> volts, overrides "follows VDD"
  std::string kitCorner;                  // tt_025C_1v80: header and grids
  std::string description;
  std::string sourcePath;

  // The kit's models are qualified for -40..125 degC.
  bool extrapolated() const;
  double supplyVoltage(const std::string& pgPin, double vdd) const;
};

class CornerReader {
public:
  // Throws FlowError 201 (unreadable), 202 (syntax, unknown key, bad number or
  // unit, missing field) naming file:line.
  static Corner read(const std::string& path);
  static Corner parse(const std::string& text, const std::string& path);
};

}  // namespace js
