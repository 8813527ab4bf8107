// The velocity-saturated drain current of β-ratio modulation for UDVS, Eq. 8/9:
//   I_d = kappa * W * (V_gs - V_T)^n     (|V_ds| large, lambda ignored)
// fitted in the log domain with Eigen least squares.  V_T is found by a
// scan and golden-section search around the smallest log residual.
#pragma once
#include <cstddef>
#include <vector>

namespace js {

struct AlphaPowerResult {
  double kappa = 0;    // A / (m V^n)
  double vt = 0;       // V
  double n = 0;
  double rmsLog = 0;   // rms of ln(I_fit / I_data)
  size_t points = 0;
};

struct SharedExponentResult {
  double n = 0;
  double kappaA = 0, kappaB = 0;   // A / (m V^n)
  double rmsLog = 0;
};

// Points of one above-threshold characteristic: gate drive magnitude (V) and
// current magnitude (A) of a device of width `width` (m).
struct PowerLawData {
  std::vector<double> vgs, id;
  double width = 0;
};

class AlphaPowerFit {
public:
  // kappa and n at a fixed V_T (every vgs must exceed vt).  FlowError 1101
  // when fewer than 3 usable points, 1102 when the system is singular.
  static AlphaPowerResult fitFixedVt(const PowerLawData& data, double vt);
  // V_T free in [vtLow, vtHigh] (vtHigh below the smallest vgs).
  static AlphaPowerResult fit(const PowerLawData& data, double vtLow, double vtHigh);
  // One n for two devices whose V_T are given (Eq. 9 assumes n_p = n_n).
  static SharedExponentResult fitSharedExponent(const PowerLawData& a, double vtA,
                                                const PowerLawData& b, double vtB);
};

}  // namespace js
