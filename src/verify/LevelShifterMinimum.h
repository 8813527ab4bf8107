// The lowest input-rail voltage at which a level shifter still switches, per
// temperature (issue 16): a bisection on LOWLVPWR (or VPWRIN) with VPWR fixed,
// one ngspice session per cell (decks/ls_minimum.sp, through the run cache).
// A probe passes when the output settles within 5 % of its rail after each
// input edge, the same swing test as the characterisation deck's, within a
// window long enough that a slower edge is not a delay any table would hold.
#pragma once
#include <string>
#include <vector>

namespace js {

struct LevelShifterMinimumRow {
  std::string cell;
  std::string rail;        // LOWLVPWR or VPWRIN
  double temp = 0;         // degC
  double vpwr = 0;         // V
  bool worksAtVpwr = false;  // false: it does not switch even with the rail at VPWR (no minimum)
  double railMin = 0;      // V, lowest passing probe (bracket width = resolution)
  double resolution = 0;   // V
};

class LevelShifterMinimum {
public:
  static constexpr double kWindow = 10e-6;     // s each input level is held
  static constexpr double kRamp = 100e-12;     // s, 0-100 % input ramp
  static constexpr double kLoad = 5e-15;       // F on the output
  static constexpr double kLow = 0.2;          // V, bottom of the bracket
  static constexpr int kSteps = 10;            // bisection steps
  static constexpr double kSwingTolerance = 0.05;

  LevelShifterMinimum(std::string modelLib, std::string cacheDir, std::string modelIdentity);
  // netlist: the file holding the cell's subckt (the kit's, or a repaired copy).
  std::vector<LevelShifterMinimumRow> run(const std::string& cell, const std::string& netlist,
                                          const std::string& process, double vpwr,
                                          const std::vector<double>& temps) const;

private:
  std::string modelLib_, cacheDir_, modelIdentity_;
};

}  // namespace js
