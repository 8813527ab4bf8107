// Direct check of measured latch constraints: one plain transient per case
// (decks/latch_direct.sp: fixed supplies, .temp, PWL sources, no loops, no
// alter), with the data placed a little inside and a little outside the
// setup or hold value that the bisection deck found.  Inside must pass the
// criterion, outside must fail it.
#pragma once
#include <string>
#include <vector>

#include "flow/Characteriser.h"
#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Thresholds.h"
#include "deck/ConstraintProcedure.h"
#include "corner/Corner.h"
#include "sim/WrdataReader.h"

namespace js {

// One transient.  `offset` is the time from the data's 50 % crossing to the
// closing edge's 50 % crossing: data before the edge for setup, after it
// for hold (the sign convention of the constraint tables).
struct LatchDirectCase {
  bool setup = true;
  int dataFrom = 0, dataTo = 1;          // the data edge: 0->1 is rise_constraint
  double relatedPinTransition = 0;       // s, the enable's Liberty slew
  double constrainedPinTransition = 0;   // s, the data's Liberty slew
  double offset = 0;                     // s
  double vdd = 0, temp = 0;
};

// What one transient shows.  Levels in volts, delay in seconds.
struct LatchDirectWave {
  double qEnd = 0;     // output at the end of the run
  double qDelay = 0;   // data 50 % -> output 50 % (1e30 when the output never crossed)
  double qMax = 0, qMin = 0;   // output extremes from the closing edge to the end
};

// One validated point: the reference (long setup) run for the delay degrade,
// then the inside and outside runs.
struct LatchDirectPoint {
  ConstraintRow row;           // the measured constraint under test
  double margin = 0;           // s: 5 % of |value|
  double insideOffset = 0, outsideOffset = 0;
  double referenceOffset = 0;  // s: the long setup that captured (setup points)
  LatchDirectWave reference, inside, outside;   // reference only for setup
  bool insidePass = false, outsidePass = false;
  std::string insideWhy, outsideWhy;   // the criterion's verdict in words
  bool ok() const { return insidePass && !outsidePass; }
};

class LatchDirect {
public:
  static constexpr double marginFraction = 0.05;   // 5 % of the constraint
  static constexpr double referenceOffset = 2.5e-9;   // the bisection deck's first long setup (x4 until captured)
  static constexpr double captureFraction = 0.1;      // output within 10 % of VDD of the new level
  static constexpr const char* resultFile = "latch_direct.txt";

  // Deck text of one case (FlowError 1201 if the cell has no latch).
  static std::string deck(const CellModel& cell, const Corner& corner, const Thresholds& thresholds, double load,
                          const std::string& modelLib, const LatchDirectCase& c);
  static LatchDirectWave read(const WrdataTable& table, const std::string& where);

  // Picks `perType` setup and `perType` hold points from a constraints CSV's
  // rows, one per related_pin_transition where possible, each with the
  // largest |value| (so 5 % is far above the bisection's resolution), both
  // tables represented.  FlowError 1202 when there are too few ok rows.
  static std::vector<ConstraintRow> pickPoints(const std::vector<ConstraintRow>& rows, size_t perType,
                                               double minMargin);

  // Runs the cases of every point (run cache under paths.cacheDir, up to
  // `jobs` ngspice processes) and applies the criterion of ConstraintProcedure.
  static std::vector<LatchDirectPoint> validate(const FlowPaths& paths, const std::string& cellName,
                                                const Corner& corner, const std::vector<ConstraintRow>& points,
                                                unsigned jobs);
};

}  // namespace js
