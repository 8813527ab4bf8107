// The measurement thresholds every deck uses, from the kit's Liberty header.
#pragma once

namespace js {

// Fractions of the supply, from the kit's Liberty header.
struct Thresholds {
  double inputRise = 0.5, inputFall = 0.5;     // input_threshold_pct_*
  double outputRise = 0.5, outputFall = 0.5;   // output_threshold_pct_*
  double slewLower = 0.2, slewUpper = 0.8;     // slew_*_threshold_pct_*
  double slewDerate = 1.0;                     // slew_derate_from_library
  // Full 0-100 % ramp of a source that gives Liberty transition `slew`.
  double fullRamp(double slew) const { return slew * slewDerate / (slewUpper - slewLower); }
};

}  // namespace js
