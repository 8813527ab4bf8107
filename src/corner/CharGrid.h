// What one timing deck sweeps: the slew and load index axes.
#pragma once
#include <vector>

namespace js {

// SI units: seconds, farads.
struct CharGrid {
  std::vector<double> slews;   // input_net_transition
  std::vector<double> loads;   // total_output_net_capacitance
};

}  // namespace js
