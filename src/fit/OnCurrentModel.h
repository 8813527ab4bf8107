// The on-current of one transistor size over supply and temperature
// (issue 13, docs/vt-model.md): V_gs = |V_ds| = VDD, the current that
// (dis)charges a cell's output.  One smooth expression whose limits are
// document 1's Eq. 1 below threshold and Eq. 9 (kappa (V - V_T)^n) above:
//   I/W = kappa(T) V_ov^n / (1 + theta(T) V_ov)
//   V_ov = s ln(1 + e^u),  u = (V - V_T(T) + eta (V - V_ref)) / s,  s = n S(T) / ln 10
// Far below threshold V_ov^n -> s^n 10^((V - V_T + eta (V - V_ref)) / S):
// Eq. 1 with I_o = kappa s^n.  Far above, V_ov -> V - V_T (+ DIBL) and,
// with theta = 0, Eq. 9; theta (velocity saturation) lets the exponent fall
// from n towards n - 1 at high drive.  The softplus is the near-threshold
// bridge.  S(T) = m ln10 kT/q, V_T(T) = V_T0 + dVT/dT (T - 25), kappa and
// theta power laws in absolute temperature.  eta and V_ref come from the
// device extraction (fixed), the other 8 are fitted to swept currents.
#pragma once
#include <string>
#include <vector>

namespace js {

struct OnCurrentSample {
  double vdd = 0, temp = 0;   // V, degC
  double current = 0;         // A per metre of width
};

struct OnCurrentModel {
  std::string device;         // "nfet_01v8 W=0.42 L=0.15"
  double vt0 = 0.7;           // V at 25 C
  double dvtdT = -1e-3;       // V/K
  double m = 1.3;             // S = m ln10 kT/q
  double eta = 0.05;          // V/V (Eq. 1 DIBL), fixed
  double vref = 1.8;          // V, the |V_ds| at which I_o was defined
  double lnKappa = 0;         // ln(A/m/V^n) at 25 C
  double kappaExp = -1.5;     // kappa ~ (T/298.15 K)^kappaExp
  double n = 2.0;             // Eq. 9 exponent
  double lnTheta = 0;         // ln(1/V) at 25 C
  double thetaExp = 0;        // theta ~ (T/298.15 K)^thetaExp
  double rmsLog = 0;          // fit: rms of ln(I_model / I)
  double worstLog = 0;        // fit: largest |ln(I_model / I)|
  size_t samples = 0;

  static constexpr int kFree = 8;   // fitted parameters (eta, vref fixed)
  double current(double vdd, double tempC, double shift = 0) const;   // A/m
  double subthreshold(double tempC) const;                             // S(T), V/decade
  double vt(double tempC) const;                                       // V
  double io(double tempC) const;                                       // A/m, Eq. 1's I_o = kappa s^n
  std::vector<double> packed() const;
  void unpack(const std::vector<double>& p);
};

class OnCurrentFit {
public:
  // Levenberg-Marquardt on ln I (Eigen), starting from `start`.  FlowError
  // 3501 with fewer than 12 samples, 3502 when the fit does not converge to a
  // finite result.
  static OnCurrentModel fit(const std::vector<OnCurrentSample>& samples, OnCurrentModel start);
};

// Generic Levenberg-Marquardt on residuals r(p) (numerical Jacobian).  Used
// for the device currents here and the arc models (VtArcModel).
struct LmProblem {
  virtual ~LmProblem() = default;
  virtual size_t residualCount() const = 0;
  virtual void residuals(const std::vector<double>& p, std::vector<double>& r) const = 0;
};
double levenbergMarquardt(const LmProblem& problem, std::vector<double>& p, int maxIterations = 200);

}  // namespace js
