// The trip-voltage models of β-ratio modulation for UDVS of a static CMOS inverter (Eq. 3, 4, 5,
// 9, 10, 11).  Units: volts, and S in volts per decade; logs are base 10.
// V_T,p is the magnitude of the PMOS threshold, as the paper writes Eq. 9/10.
#pragma once

namespace js {

class TripModel {
public:
  // Eq. 4: V_M = (V_dd + S log(alpha beta) / (1 + eta)) / 2, with
  // alpha = I_off,p / I_off,n (per unit width) and beta = W_p / W_n.
  static double vmEq4(double vdd, double s, double eta, double alpha, double beta);
  // Eq. 3 without the S_n = S_p, eta_n = eta_p simplification (it is linear in V_M).
  static double vmEq3(double vdd, double sN, double sP, double etaN, double etaP, double alpha,
                      double beta);
  // Eq. 5 exactly as printed: |S log(alpha / beta) / (2 (1 + eta))|.  Eq. 4
  // itself implies log(alpha beta); both are reported, neither is adjusted.
  static double chiEq5(double s, double eta, double alpha, double beta);
  // Eq. 9: velocity-saturated V_M with kappa = kappa_p / kappa_n and a common n.
  static double vmEq9(double vdd, double vtn, double vtp, double kappa, double beta, double n);
  // Eq. 10: Eq. 9 at kappa beta = 1.
  static double vmEq10(double vdd, double vtn, double vtp);
  // Eq. 11: chi_super = (S / 2) log(alpha).
  static double chiEq11(double s, double alpha);
  // Where a model is meant to hold: subthreshold below the lower of the two
  // thresholds, superthreshold above their sum, near-threshold between.
  static const char* region(double vdd, double vtn, double vtp);
};

}  // namespace js
