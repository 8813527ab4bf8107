#include "fit/TripModel.h"

#include <algorithm>
#include <cmath>

namespace js {

double TripModel::vmEq4(double vdd, double s, double eta, double alpha, double beta) {
  return 0.5 * (vdd + s * std::log10(alpha * beta) / (1.0 + eta));
}

double TripModel::vmEq3(double vdd, double sN, double sP, double etaN, double etaP, double alpha,
                        double beta) {
  // log(alpha beta) = (V_M + eta_n (V_M - V_dd)) / S_n - ((V_dd - V_M) - eta_p V_M) / S_p
  double a = (1.0 + etaN) / sN + (1.0 + etaP) / sP;
  double b = std::log10(alpha * beta) + etaN * vdd / sN + vdd / sP;
  return b / a;
}

double TripModel::chiEq5(double s, double eta, double alpha, double beta) {
  return std::fabs(s * std::log10(alpha / beta) / (2.0 * (1.0 + eta)));
}

double TripModel::vmEq9(double vdd, double vtn, double vtp, double kappa, double beta, double n) {
  double r = std::pow(kappa * beta, 1.0 / n);
  return (r * (vdd - vtp) + vtn) / (1.0 + r);
}

double TripModel::vmEq10(double vdd, double vtn, double vtp) { return 0.5 * ((vtn - vtp) + vdd); }

double TripModel::chiEq11(double s, double alpha) { return 0.5 * s * std::log10(alpha); }

const char* TripModel::region(double vdd, double vtn, double vtp) {
  return vdd < std::min(vtn, vtp) ? "subthreshold" : (vdd > vtn + vtp ? "superthreshold" : "near-threshold");
}

}  // namespace js
