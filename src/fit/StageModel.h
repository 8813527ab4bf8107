// The V/T model's physical part (issue 22, docs/vt-model.md): a cell's
// output stage, and for a non-inverting arc the stage before it, simulated
// as C dVo/dt = I_p(Vin(t), Vo) - I_n(Vin(t), Vo) with the real input ramp.
//
// DeviceLaw is the device current of β-ratio modulation for UDVS: Eq. 1's subthreshold exponential
// (slope S, DIBL eta) below threshold and Eq. 9's velocity-saturated power
// law above it, bridged by a softplus (the equations are cited, not
// retyped, in docs/vt-model.md as M1):
//
//   I = beta W (T/T0)^-mu (F(vg)^alpha - F(vg - Vds)^alpha) (1 + lambda Vds) / (1 + theta F(vg))
//   F(x) = 2 m phi ln(1 + exp(x / (2 m phi))),  vg = Vgs - V_T(T) + eta Vds
//   V_T(T) = vt0 + dvtdT (T - 25 C),  phi = kT/q
//
// Well below threshold F^alpha ~ exp(alpha vg / (2 m phi)): Eq. 1 with
// S = ln10 2 m phi / alpha; well above, beta W vg^alpha: Eq. 9's form,
// theta bending the exponent from alpha toward alpha - 1 at high drive
// (velocity saturation; the hvt PMOS swept without it missed ln I by 0.31 rms).
#pragma once
#include <string>
#include <vector>

#include <cmath>

#include "corner/Thresholds.h"

namespace js {

struct DeviceLaw {
  double lnBeta = std::log(1e-4 / 1e-6);   // ln(A / V^alpha per metre of width)
  double vt0 = 0.5, dvtdT = -1e-3;         // V, V/K
  double m = 1.0, alpha = 1.3;             // softplus scale factor, power-law exponent
  double eta = 0.05, lambda = 0.05;        // V/V, 1/V
  double mu = 1.5;                         // mobility temperature exponent
  double theta = 0.0;                      // 1/V, high-drive bend
  static constexpr int kParameters = 9;
  std::vector<double> get() const;
  void set(const std::vector<double>& p);  // clamps each to its physical range
  static const char* name(int k);          // "vt0", ...

  // Channel current per metre of width (A/m); vgs, vds in the device's
  // conducting sense (a PMOS's source-gate and source-drain voltages).
  double current(double vgs, double vds, double tempC) const { return at(tempC).current(vgs, vds); }
  // The law at one temperature, its temperature terms worked out once (a
  // stage simulation calls it thousands of times at one temperature).
  struct AtTemperature {
    double beta = 0, scale = 0, vt = 0, alpha = 1, eta = 0, lambda = 0, theta = 0;
    double current(double vgs, double vds) const;
  };
  AtTemperature at(double tempC) const;
  double threshold(double tempC) const { return vt0 + dvtdT * (tempC - 25.0); }
  double subthresholdSlope(double tempC) const;   // V/decade
};

// One arc and output edge of a cell as a chain of inverting stages, as many
// as the netlist's channel-connected stages from the related pin to the
// output (cell/StagePath), else one when the output moves against the input
// and two when with it.  Widths are effective (a stack counts as a narrower
// device), capacitances in farads; stage 0 is driven by the input ramp.
struct StageChain {
  static constexpr int kMaxStages = 4;
  std::string label;        // "A->Y fall"
  bool inputRises = false, outputRises = false;
  int stages = 1;
  double wn[kMaxStages] = {1e-6, 1e-6, 1e-6, 1e-6}, wp[kMaxStages] = {1e-6, 1e-6, 1e-6, 1e-6};   // m
  double cap[kMaxStages] = {1e-15, 1e-15, 1e-15, 1e-15};   // F: each stage's node (the last: the output's own)
  double dvt[kMaxStages] = {0, 0, 0, 0};   // V, threshold shift of each stage's driving device
  double miller = 0.3e-15;          // F, gate-drain of the last stage
  // The free numbers of one chain, in log form where positive: the last
  // stage's wn, wp, C, C_m and dV_T, then each earlier stage's wn, wp and
  // dV_T from the one before the last.  An earlier stage's node capacitance is
  // not among them: only its ratio to that stage's widths sets its speed
  // (fitted, the pair wandered off together to 0.06 um and 0.16 fF); it stays
  // at its starting value.
  std::vector<double> get() const;
  void set(const std::vector<double>& p);
  int parameterCount() const { return 5 + 3 * (stages - 1); }
  // Whether get()'s number k is a threshold shift (volts; the others are logs).
  static bool isThresholdShift(size_t k) { return k == 4 || (k > 4 && (k - 5) % 3 == 2); }
};

struct StageResult {
  bool ok = false;                 // false: the output did not cross both slew thresholds
  const char* why = "";            // when not ok: "no edge" (the DC state is past the first level) | "steps"
  double delay = 0, transition = 0;   // s, as the tables measure them
};

class StageSimulator {
public:
  StageSimulator(const DeviceLaw& nmos, const DeviceLaw& pmos, const Thresholds& th) : n_(nmos), p_(pmos), th_(th) {}
  StageResult run(const StageChain& c, double vdd, double tempC, double slew, double load) const;
  // Counts, not times: the explicit method's budget, then the implicit one's;
  // past both the edge is not ok.
  static constexpr int kExplicitSteps = 400;   // a non-stiff edge takes about 70 (measured)
  static constexpr int kMaxSteps = 20000;
  static constexpr double kStiffTolerance = 0.1;   // the implicit method's tolerance, x tolerance
  // Local error per step, a share of VDD (tests tighten it to measure the integration error).
  double tolerance = 2e-5;
  static constexpr double kSwingPerStep = 0.02;
  mutable long steps = 0;                   // accepted and rejected steps of every run so far

private:
  const DeviceLaw& n_;
  const DeviceLaw& p_;
  Thresholds th_;
};

}  // namespace js
