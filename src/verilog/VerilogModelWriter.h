// Verilog simulation models with specify blocks, one module per cell, from a
// Liberty file we wrote (LibertyLibrary): the function as continuous
// assignments, a latch group as a level-sensitive always block with a
// notifier, pg pins behind `ifdef USE_POWER_PINS` (output X unless its
// related supply is 1 and ground 0), and a specify block with one path per
// timing arc and output edge plus $setup/$hold/$width from the latch's
// constraint groups.  Path delays are our tables at one stated (slew, load);
// an SDF file overrides them.
#pragma once
#include <string>
#include <vector>

#include "liberty/LibertyLibrary.h"

namespace js {

struct SpecifyPath {
  std::string relatedPin, pin;
  std::string edge;        // "" (level path), "posedge", "negedge"
  std::string polarity;    // "+", "-" or "" (non-unate)
  std::string when;        // Liberty when, "" if none
  double rise = 0, fall = 0;   // s, output rise and fall delay
};

struct TimingCheck {
  std::string kind;        // setup | hold | width
  std::string dataEdge;    // posedge | negedge (data pin for setup/hold, the pin for width)
  std::string dataPin;
  std::string refEdge;     // posedge | negedge of the related pin (setup/hold)
  std::string refPin;
  double limit = 0;        // s
};

struct VerilogModelOptions {
  double slew = 0.1e-9;    // s, input transition the path delays are read at
  double load = 5e-15;     // F, output load the path delays are read at
};

class VerilogModelWriter {
public:
  VerilogModelWriter(const LibertyLibrary& lib, VerilogModelOptions options = {});

  // One module.  FlowError 2020 for an unknown cell, 2021 for a latch group
  // without IQ/data_in/enable, 2024 for an output without a function, 2022 for a timing group without the table its
  // path needs, 2023 for a negative setup or hold without its pair.
  std::string module(const std::string& cell) const;
  // The paths and checks the module's specify block holds (for tests).
  std::vector<SpecifyPath> paths(const std::string& cell) const;
  std::vector<TimingCheck> checks(const std::string& cell) const;

  // Delay rounded as written in the module (ns, 3 decimals = the 1 ps precision).
  static std::string ns(double seconds);
  const VerilogModelOptions& options() const { return options_; }

private:
  const LibCell& cellOf(const std::string& cell) const;
  const LibertyLibrary& lib_;
  VerilogModelOptions options_;
};

}  // namespace js
