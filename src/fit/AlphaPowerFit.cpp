#include "fit/AlphaPowerFit.h"

#include <Eigen/Dense>
#include <cmath>
#include <string>

#include "util/Error.h"

namespace js {

namespace {


void checkData(const PowerLawData& d, double vt) {
  if (d.vgs.size() != d.id.size() || d.width <= 0)
    throw FlowError(1103, "alpha-power fit", "malformed data");
  size_t usable = 0;
  for (size_t i = 0; i < d.vgs.size(); ++i) {
    if (d.id[i] <= 0 || d.vgs[i] <= vt)
      throw FlowError(1104, "alpha-power fit",
                      "point at vgs=" + std::to_string(d.vgs[i]) + " is not above V_T=" +
                          std::to_string(vt) + " or has no current");
    ++usable;
  }
  if (usable < 3) throw FlowError(1105, "alpha-power fit", "fewer than 3 points");
}

}  // namespace

AlphaPowerResult AlphaPowerFit::fitFixedVt(const PowerLawData& d, double vt) {
  checkData(d, vt);
  const Eigen::Index m = static_cast<Eigen::Index>(d.vgs.size());
  Eigen::MatrixXd a(m, 2);
  Eigen::VectorXd y(m);
  for (Eigen::Index i = 0; i < m; ++i) {
    a(i, 0) = 1.0;
    a(i, 1) = std::log(d.vgs[i] - vt);
    y(i) = std::log(d.id[i] / d.width);
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(a);
  if (qr.rank() < 2) throw FlowError(1102, "alpha-power fit", "singular system");
  Eigen::VectorXd x = qr.solve(y);
  AlphaPowerResult r;
  r.kappa = std::exp(x(0));
  r.n = x(1);
  r.vt = vt;
  r.rmsLog = std::sqrt((a * x - y).squaredNorm() / double(m));
  r.points = d.vgs.size();
  return r;
}

AlphaPowerResult AlphaPowerFit::fit(const PowerLawData& d, double vtLow, double vtHigh) {
  if (!(vtHigh > vtLow)) throw FlowError(1106, "alpha-power fit", "empty V_T range");
  // Scan first: the residual is not guaranteed unimodal over a wide range.
  const int steps = 80;
  double best = vtLow, bestRms = 1e300;
  for (int i = 0; i <= steps; ++i) {
    double vt = vtLow + (vtHigh - vtLow) * i / steps;
    double rms = fitFixedVt(d, vt).rmsLog;
    if (rms < bestRms) bestRms = rms, best = vt;
  }
  double h = (vtHigh - vtLow) / steps;
  double lo = std::max(vtLow, best - h), hi = std::min(vtHigh, best + h);
  const double g = (std::sqrt(5.0) - 1.0) / 2.0;
  double x1 = hi - g * (hi - lo), x2 = lo + g * (hi - lo);
  double f1 = fitFixedVt(d, x1).rmsLog, f2 = fitFixedVt(d, x2).rmsLog;
  for (int it = 0; it < 60 && hi - lo > 1e-7; ++it) {
    if (f1 < f2) {
      hi = x2, x2 = x1, f2 = f1;
      x1 = hi - g * (hi - lo);
      f1 = fitFixedVt(d, x1).rmsLog;
    } else {
      lo = x1, x1 = x2, f1 = f2;
      x2 = lo + g * (hi - lo);
      f2 = fitFixedVt(d, x2).rmsLog;
    }
  }
  AlphaPowerResult r = fitFixedVt(d, 0.5 * (lo + hi));
  return r.rmsLog <= bestRms ? r : fitFixedVt(d, best);
}

SharedExponentResult AlphaPowerFit::fitSharedExponent(const PowerLawData& a, double vtA,
                                                      const PowerLawData& b, double vtB) {
  checkData(a, vtA);
  checkData(b, vtB);
  const Eigen::Index ma = static_cast<Eigen::Index>(a.vgs.size());
  const Eigen::Index mb = static_cast<Eigen::Index>(b.vgs.size());
  Eigen::MatrixXd m = Eigen::MatrixXd::Zero(ma + mb, 3);
  Eigen::VectorXd y(ma + mb);
  for (Eigen::Index i = 0; i < ma; ++i) {
    m(i, 0) = 1.0;
    m(i, 2) = std::log(a.vgs[i] - vtA);
    y(i) = std::log(a.id[i] / a.width);
  }
  for (Eigen::Index i = 0; i < mb; ++i) {
    m(ma + i, 1) = 1.0;
    m(ma + i, 2) = std::log(b.vgs[i] - vtB);
    y(ma + i) = std::log(b.id[i] / b.width);
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(m);
  if (qr.rank() < 3) throw FlowError(1107, "shared-exponent fit", "singular system");
  Eigen::VectorXd x = qr.solve(y);
  SharedExponentResult r;
  r.kappaA = std::exp(x(0));
  r.kappaB = std::exp(x(1));
  r.n = x(2);
  r.rmsLog = std::sqrt((m * x - y).squaredNorm() / double(ma + mb));
  return r;
}

}  // namespace js
