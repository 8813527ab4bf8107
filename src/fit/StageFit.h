// Fits of the V/T model's physical part (fit/StageModel.h), Levenberg-
// Marquardt with Eigen, iteration counts fixed (no time limit):
//  - DeviceLawFit: one device's law to its swept channel currents (ln I),
//    the starting values and the figures reported beside the cell fit;
//  - StageFit: the two device laws (all but beta, which the widths carry)
//    and every chain's widths, capacitances and threshold shift to the
//    cell's own measured delays and transitions.
#pragma once
#include <string>
#include <vector>

#include "fit/StageModel.h"

namespace js {

struct DeviceSample {
  double vgs = 0, vds = 0, temp = 0;   // V, V, degC (conducting sense)
  double current = 0;                  // A per metre of width
};

struct StageSample {
  size_t chain = 0;
  double vdd = 0, temp = 0, slew = 0, load = 0;   // V, degC, s, F
  double delay = 0, transition = 0;               // s, measured
};

struct FitSummary {
  size_t points = 0, iterations = 0;
  double rms = 0, worst = 0;   // of the residuals (ln I, or the table residuals below)
};

class DeviceLawFit {
public:
  static constexpr int kIterations = 60;
  // A FlowError with fewer samples than parameters.
  static FitSummary fit(DeviceLaw& law, const std::vector<DeviceSample>& samples);
};

class StageFit {
public:
  static constexpr int kIterations = 40;
  // Converged once an iteration gains less than this share of the cost (0.05 %
  // of the rms): each iteration simulates every sample once per fitted number,
  // over an hour for a cell with three-stage chains at 1e-6, and the residual
  // spline takes what the chains leave.
  static constexpr double kMinGain = 1e-3;
  // Residuals of one sample: delay (model - measured) / measured transition,
  // transition ln(model / measured); a chain that does not switch counts kMissResidual.
  static constexpr double kMissResidual = 3.0;
  // jobs: threads for the residuals (one ngspice-free evaluation each).
  static FitSummary fit(DeviceLaw& nmos, DeviceLaw& pmos, std::vector<StageChain>& chains,
                        const std::vector<StageSample>& samples, const Thresholds& th, unsigned jobs,
                        bool devicesFree = true);
};

}  // namespace js
