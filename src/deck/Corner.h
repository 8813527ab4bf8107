// A named corner: process section, supply voltage(s), temperature(s) and the
// kit Liberty it takes its header and index grids from.  Read from corners/*.corner.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "deck/CharGrid.h"

namespace js {

struct Corner {
  std::string name;                       // lab-nominal
  std::string process = "tt";             // section of combined/sky130.lib.spice
  std::vector<double> vdds;               // volts; the loop runs over all
  std::vector<double> temps;              // degC
  std::map<std::string, double> supplies; // pg pin -> volts, overrides "follows VDD"
  std::string kitCorner;                  // tt_025C_1v80: header and grids
  // Far from the kit (e.g. 0.60 V) the kit's slew/load axes do not span what
  // the cell produces; the kit grid is multiplied by these (docs/liberty.md).
  double slewScale = 1.0;                 // slew_scale
  double loadScale = 1.0;                 // load_scale
  // Each kit interval split into this many (geometric midpoints, 4 significant
  // digits): OpenSTA interpolates bilinearly, and between the kit's slow-slew
  // rows a light-load delay bends by more than 5 % (reports/direct-agreement.md).
  int slewRefine = 1;                     // slew_refine
  int loadRefine = 1;                     // load_refine
  // netlist: "kit" (the plain SPICE), "extracted" (Magic on the kit's layout,
  // LVS-checked, parasitic C; src/extract/LayoutExtractor) or "extracted-rc"
  // (the same with Magic's extresist resistances).
  std::string netlist = "kit";
  std::string description;
  std::string sourcePath;

  // The kit's models are qualified for -40..125 degC.
  bool extrapolated() const;
  double supplyVoltage(const std::string& pgPin, double vdd) const;
  // The kit grid with slew_scale/load_scale and slew_refine/load_refine applied.
  CharGrid scaleGrid(const CharGrid& kitGrid) const;
};

class CornerReader {
public:
  // Throws FlowError 201 (unreadable), 202 (syntax, unknown key, bad number or
  // unit, missing field) naming file:line.
  static Corner read(const std::string& path);
  static Corner parse(const std::string& text, const std::string& path);
};

}  // namespace js
