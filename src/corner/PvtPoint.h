// One process/voltage/temperature point of a corner or grid.
#pragma once
#include <map>
#include <string>

namespace js {

struct PvtPoint {
  std::string process;
  double vdd = 0, temp = 0;
  std::map<std::string, double> rails;   // rails of their own (supply.X), pin -> volts
  // "tt_0p60V_n40C" (+ "_LOWLVPWR1p20V" per rail of its own): a file- and
  // library-name-safe tag.
  std::string tag() const;
  // "LOWLVPWR=1.2 VPWRIN=1.65" as in the CSV's rails column, and back.
  std::string railsText() const;
  static std::map<std::string, double> parseRails(const std::string& text);
  // The one spelling of a rails map, shared by the CSV rows and the points
  // that select them (they must agree byte for byte).
  static std::string railsText(const std::map<std::string, double>& rails);
};

}  // namespace js
