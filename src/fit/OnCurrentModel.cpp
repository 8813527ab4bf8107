#include "fit/OnCurrentModel.h"

#include <Eigen/Dense>
#include <cmath>
#include <string>

#include "util/Error.h"

namespace js {

namespace {

constexpr double kBoltzmannOverQ = 8.617333262e-5;   // V/K
constexpr double kZeroC = 273.15;
constexpr double kRefK = 298.15;

double softplus(double u) { return u > 30 ? u : std::log1p(std::exp(u)); }

}  // namespace

double OnCurrentModel::subthreshold(double tempC) const {
  return m * std::log(10.0) * kBoltzmannOverQ * (tempC + kZeroC);
}

double OnCurrentModel::vt(double tempC) const { return vt0 + dvtdT * (tempC - 25.0); }

double OnCurrentModel::io(double tempC) const {
  double tk = (tempC + kZeroC) / kRefK;
  double s = n * subthreshold(tempC) / std::log(10.0);
  return std::exp(lnKappa + kappaExp * std::log(tk)) * std::pow(s, n);
}

double OnCurrentModel::current(double vdd, double tempC, double shift) const {
  double tk = (tempC + kZeroC) / kRefK;
  double s = n * subthreshold(tempC) / std::log(10.0);
  double u = (vdd - vt(tempC) - shift + eta * (vdd - vref)) / s;
  double vov = s * softplus(u);
  double kappa = std::exp(lnKappa + kappaExp * std::log(tk));
  double theta = std::exp(lnTheta + thetaExp * std::log(tk));
  return kappa * std::pow(vov, n) / (1.0 + theta * vov);
}

std::vector<double> OnCurrentModel::packed() const {
  return {vt0, dvtdT * 1e3, m, lnKappa, kappaExp, n, lnTheta, thetaExp};
}

void OnCurrentModel::unpack(const std::vector<double>& p) {
  vt0 = p[0];
  dvtdT = p[1] * 1e-3;
  m = p[2];
  lnKappa = p[3];
  kappaExp = p[4];
  n = p[5];
  lnTheta = p[6];
  thetaExp = p[7];
}

double levenbergMarquardt(const LmProblem& problem, std::vector<double>& p, int maxIterations) {
  const size_t np = p.size(), nr = problem.residualCount();
  std::vector<double> r(nr), r2(nr);
  auto cost = [&](const std::vector<double>& q, std::vector<double>& out) {
    problem.residuals(q, out);
    double c = 0;
    for (double v : out) c += v * v;
    return std::isfinite(c) ? c : HUGE_VAL;
  };
  double c = cost(p, r);
  double lambda = 1e-3;
  for (int it = 0; it < maxIterations; ++it) {
    Eigen::MatrixXd J(nr, np);
    for (size_t j = 0; j < np; ++j) {
      std::vector<double> q = p;
      double h = 1e-6 * std::max(1.0, std::fabs(p[j]));
      q[j] += h;
      problem.residuals(q, r2);
      for (size_t i = 0; i < nr; ++i) J(Eigen::Index(i), Eigen::Index(j)) = (r2[i] - r[i]) / h;
    }
    Eigen::VectorXd rv = Eigen::Map<Eigen::VectorXd>(r.data(), Eigen::Index(nr));
    Eigen::MatrixXd A = J.transpose() * J;
    Eigen::VectorXd g = J.transpose() * rv;
    bool improved = false;
    for (int tries = 0; tries < 12 && !improved; ++tries) {
      Eigen::MatrixXd Ad = A;
      for (Eigen::Index k = 0; k < Ad.rows(); ++k) Ad(k, k) += lambda * (A(k, k) + 1e-12);
      Eigen::VectorXd step = Ad.ldlt().solve(-g);
      std::vector<double> q = p;
      for (size_t j = 0; j < np; ++j) q[j] += step(Eigen::Index(j));
      double c2 = cost(q, r2);
      if (c2 < c) {
        double gain = (c - c2) / std::max(c, 1e-300);
        p = q;
        r = r2;
        c = c2;
        lambda = std::max(lambda / 3, 1e-12);
        improved = true;
        if (gain < 1e-12) return c;
      } else {
        lambda *= 4;
      }
    }
    if (!improved) break;
  }
  return c;
}

namespace {

struct CurrentProblem : LmProblem {
  const std::vector<OnCurrentSample>& samples;
  OnCurrentModel base;
  CurrentProblem(const std::vector<OnCurrentSample>& s, OnCurrentModel b) : samples(s), base(b) {}
  size_t residualCount() const override { return samples.size(); }
  void residuals(const std::vector<double>& p, std::vector<double>& r) const override {
    OnCurrentModel mdl = base;
    mdl.unpack(p);
    r.resize(samples.size());
    for (size_t i = 0; i < samples.size(); ++i)
      r[i] = std::log(mdl.current(samples[i].vdd, samples[i].temp) / samples[i].current);
  }
};

}  // namespace

OnCurrentModel OnCurrentFit::fit(const std::vector<OnCurrentSample>& samples, OnCurrentModel start) {
  if (samples.size() < 12)
    throw FlowError(3501, "on-current fit " + start.device, "fewer than 12 swept points (" +
                                                              std::to_string(samples.size()) + ")");
  CurrentProblem problem(samples, start);
  std::vector<double> p = start.packed();
  levenbergMarquardt(problem, p);
  OnCurrentModel out = start;
  out.unpack(p);
  std::vector<double> r;
  problem.residuals(p, r);
  double sum = 0, worst = 0;
  for (double v : r) {
    sum += v * v;
    worst = std::max(worst, std::fabs(v));
  }
  out.samples = r.size();
  out.rmsLog = std::sqrt(sum / double(r.size()));
  out.worstLog = worst;
  if (!std::isfinite(out.rmsLog) || !(out.m > 0) || !(out.n > 0))
    throw FlowError(3502, "on-current fit " + start.device, "did not converge to a finite model");
  return out;
}

}  // namespace js
