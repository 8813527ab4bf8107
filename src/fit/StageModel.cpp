#include "fit/StageModel.h"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>

namespace js {

namespace {

constexpr double kBoltzmannOverQ = 8.617333262e-5;   // V/K
constexpr double kT0 = 298.15;                        // K, 25 C

double softplus(double x) { return x > 30 ? x : std::log1p(std::exp(x)); }

// Clamps keep a fit inside physical ranges (a negative exponent or slope
// factor has no meaning in Eq. 1 or Eq. 9).
double clampTo(double v, double lo, double hi) { return std::min(std::max(v, lo), hi); }

}  // namespace

std::vector<double> DeviceLaw::get() const { return {lnBeta, vt0, dvtdT * 1e3, m, alpha, eta, lambda, mu, theta}; }

void DeviceLaw::set(const std::vector<double>& p) {
  lnBeta = p[0];
  vt0 = clampTo(p[1], 0.0, 1.5);
  dvtdT = clampTo(p[2], -5.0, 2.0) * 1e-3;
  m = clampTo(p[3], 0.3, 4.0);
  alpha = clampTo(p[4], 0.5, 4.0);
  eta = clampTo(p[5], 0.0, 0.5);
  lambda = clampTo(p[6], 0.0, 2.0);
  mu = clampTo(p[7], -1.0, 4.0);
  theta = clampTo(p[8], 0.0, 20.0);
}

const char* DeviceLaw::name(int k) {
  static const char* names[kParameters] = {"ln_beta", "vt0", "dvt_dT_mV_per_K", "m", "alpha", "eta", "lambda", "mu", "theta"};
  return names[k];
}

DeviceLaw::AtTemperature DeviceLaw::at(double tempC) const {
  const double tk = tempC + 273.15;
  AtTemperature a;
  a.beta = std::exp(lnBeta) * std::pow(tk / kT0, -mu);
  a.scale = 2.0 * m * kBoltzmannOverQ * tk;
  a.vt = threshold(tempC);
  a.alpha = alpha;
  a.eta = eta;
  a.lambda = lambda;
  a.theta = theta;
  return a;
}

double DeviceLaw::AtTemperature::current(double vgs, double vds) const {
  const double vg = vgs - vt + eta * vds;
  const double forward = scale * softplus(vg / scale), reverse = scale * softplus((vg - vds) / scale);
  return beta * (std::pow(forward, alpha) - std::pow(reverse, alpha)) * (1.0 + lambda * vds) / (1.0 + theta * forward);
}

double DeviceLaw::subthresholdSlope(double tempC) const {
  return std::log(10.0) * 2.0 * m * kBoltzmannOverQ * (tempC + 273.15) / alpha;
}

std::vector<double> StageChain::get() const {
  const int last = stages - 1;
  std::vector<double> p = {std::log(wn[last]), std::log(wp[last]), std::log(cap[last]), std::log(miller), dvt[last]};
  for (int k = last - 1; k >= 0; --k) {
    p.push_back(std::log(wn[k]));
    p.push_back(std::log(wp[k]));
    p.push_back(dvt[k]);
  }
  return p;
}

void StageChain::set(const std::vector<double>& p) {
  const int last = stages - 1;
  auto width = [](double v) { return std::exp(clampTo(v, std::log(1e-9), std::log(1e-3))); };
  wn[last] = width(p[0]);
  wp[last] = width(p[1]);
  cap[last] = std::exp(clampTo(p[2], std::log(1e-18), std::log(1e-12)));
  miller = std::exp(clampTo(p[3], std::log(1e-19), std::log(1e-13)));
  dvt[last] = clampTo(p[4], -0.3, 0.3);
  size_t i = 5;
  for (int k = last - 1; k >= 0; --k, i += 3) {
    wn[k] = width(p[i]);
    wp[k] = width(p[i + 1]);
    dvt[k] = clampTo(p[i + 2], -0.3, 0.3);
  }
}

StageResult StageSimulator::run(const StageChain& c, double vdd, double tempC, double slew, double load) const {
  StageResult r;
  const int ns = c.stages;
  const int last = ns - 1;
  const double ramp = th_.fullRamp(slew);
  const double v0 = c.inputRises ? 0.0 : vdd, v1 = c.inputRises ? vdd : 0.0;
  auto vin = [&](double t) { return t <= 0 ? v0 : t >= ramp ? v1 : v0 + (v1 - v0) * t / ramp; };
  const double slope = (v1 - v0) / ramp;
  const DeviceLaw::AtTemperature nAt = n_.at(tempC), pAt = p_.at(tempC);
  // Each stage's driving device carries its threshold shift (stages invert:
  // the one before the last rises when the output falls).
  auto stageCurrent = [&](int k, double in, double out) {
    bool stageRises = (last - k) % 2 == 0 ? c.outputRises : !c.outputRises;
    double shift = c.dvt[k];
    double sn = stageRises ? 0.0 : shift, sp = stageRises ? shift : 0.0;
    return c.wp[k] * pAt.current(vdd - in - sp, vdd - out) - c.wn[k] * nAt.current(in - sn, out);
  };
  auto deriv = [&](double t, const double* y, double* dy) {
    double in = vin(t), din = (t > 0 && t < ramp) ? slope : 0.0;
    for (int k = 0; k < ns; ++k) {
      double i = stageCurrent(k, in, y[k]);
      if (k == last) dy[k] = (i + c.miller * din) / (c.cap[k] + load + c.miller);
      else dy[k] = i / c.cap[k];
      in = y[k];
      din = dy[k];
    }
  };
  // DC state before the edge: each node where its pull-up and pull-down balance.
  constexpr int kMax = StageChain::kMaxStages;
  double y[kMax] = {0, 0, 0, 0};
  {
    double in = v0;
    for (int k = 0; k < ns; ++k) {
      double lo = -0.05 * vdd, hi = 1.05 * vdd;
      for (int it = 0; it < 60; ++it) {
        double mid = 0.5 * (lo + hi);
        if (stageCurrent(k, in, mid) > 0) lo = mid;
        else hi = mid;
      }
      y[k] = 0.5 * (lo + hi);
      in = y[k];
    }
  }
  const bool rises = c.outputRises;
  const double outStart = y[last];
  const double lower = th_.slewLower * vdd, upper = th_.slewUpper * vdd;
  const double mid = (rises ? th_.outputRise : th_.outputFall) * vdd;
  const double tIn = c.inputRises ? ramp * th_.inputRise : ramp * (1.0 - th_.inputFall);
  // Levels to cross, in the order the edge reaches them.
  const double levels[3] = {rises ? lower : upper, mid, rises ? upper : lower};
  double crossed[3] = {0, 0, 0};
  int next = 0;
  if (rises ? outStart >= levels[0] : outStart <= levels[0]) {
    r.why = "no edge";   // the DC state before the edge is already past its first level
    return r;
  }

  // An accepted step from t to t + h: the levels crossed inside it, found
  // on the cubic Hermite through both ends.  True once all three are crossed.
  auto accept = [&](double t, double h, double a, double da, double b, double db) {
    da *= h;
    db *= h;
    auto hermite = [&](double s) {
      double s2 = s * s, s3 = s2 * s;
      return (2 * s3 - 3 * s2 + 1) * a + (s3 - 2 * s2 + s) * da + (-2 * s3 + 3 * s2) * b + (s3 - s2) * db;
    };
    while (next < 3 && (rises ? b >= levels[next] : b <= levels[next])) {
      double lo = 0, hi = 1;
      for (int it = 0; it < 40; ++it) {
        double s = 0.5 * (lo + hi);
        bool past = rises ? hermite(s) >= levels[next] : hermite(s) <= levels[next];
        (past ? hi : lo) = s;
      }
      crossed[next] = t + 0.5 * (lo + hi) * h;
      ++next;
    }
    return next == 3;
  };
  // A first step from the on-current of the driving device, when the input starts at rest.
  auto firstStep = [&]() {
    double h = ramp > 0 ? ramp / 50 : 1e-12;
    double ion = rises ? c.wp[last] * pAt.current(vdd, vdd) : c.wn[last] * nAt.current(vdd, vdd);
    if (ion > 0) h = std::min(h, (c.cap[last] + load) * vdd / ion / 50);
    return h;
  };
  // No node moves more than kSwingPerStep of VDD in one step (the Hermite must
  // follow the edge), and no step crosses the ramp's corner (its slope jumps).
  auto limit = [&](double t, double h, const double* dx) {
    for (int i = 0; i < ns; ++i)
      if (std::fabs(dx[i]) * h > kSwingPerStep * vdd) h = kSwingPerStep * vdd / std::fabs(dx[i]);
    if (t < ramp && t + h > ramp) h = ramp - t;
    return h;
  };
  // After the ramp, every node at rest (it would not move 1e-4 VDD over the
  // time elapsed so far) short of the far level: the edge never completes.
  auto settled = [&](double t, const double* dx) {
    if (t <= 2 * ramp) return false;
    for (int i = 0; i < ns; ++i)
      if (std::fabs(dx[i]) * t > 1e-4 * vdd) return false;
    r.why = "no full swing";
    return true;
  };
  auto done = [&]() {
    r.ok = true;
    r.why = "";
    r.delay = crossed[1] - tIn;
    r.transition = std::fabs(crossed[2] - crossed[0]) / th_.slewDerate;
    return r;
  };

  // Bogacki-Shampine 3(2) first: cheap, and smooth in the parameters (the
  // fit's finite differences need that).  The error is held to a share of
  // VDD per step.
  {
    const double tol = tolerance * vdd;
    double x[kMax], dx[kMax], k2[kMax], k3[kMax], k4[kMax], xt[kMax], xn[kMax];
    std::copy(y, y + kMax, x);
    double t = 0;
    deriv(t, x, dx);
    double h = firstStep();
    for (int step = 0; step < kExplicitSteps; ++step, ++steps) {
      h = limit(t, h, dx);
      for (int i = 0; i < ns; ++i) xt[i] = x[i] + 0.5 * h * dx[i];
      deriv(t + 0.5 * h, xt, k2);
      for (int i = 0; i < ns; ++i) xt[i] = x[i] + 0.75 * h * k2[i];
      deriv(t + 0.75 * h, xt, k3);
      for (int i = 0; i < ns; ++i) xn[i] = x[i] + h * (2.0 / 9 * dx[i] + 1.0 / 3 * k2[i] + 4.0 / 9 * k3[i]);
      deriv(t + h, xn, k4);
      double err = 0;
      for (int i = 0; i < ns; ++i)
        err = std::max(err, std::fabs(h * (-5.0 / 72 * dx[i] + 1.0 / 12 * k2[i] + 1.0 / 9 * k3[i] - 1.0 / 8 * k4[i])));
      if (err > tol && h > 1e-18) {
        h *= std::max(0.2, 0.9 * std::cbrt(tol / err));
        continue;
      }
      bool all = accept(t, h, x[last], dx[last], xn[last], k4[last]);
      t += h;
      for (int i = 0; i < ns; ++i) {
        x[i] = xn[i];
        dx[i] = k4[i];
      }
      if (all) return done();
      if (settled(t, dx)) return r;
      h *= std::min(4.0, 0.9 * std::cbrt(tol / std::max(err, 1e-30)));
    }
  }
  next = 0;   // stiff: start again with the implicit method

  // A fourth-order Rosenbrock method (Shampine's coefficients, as in
  // odeint's rosenbrock4; embedded third order for the step size): when the
  // explicit method runs out of steps: near threshold a node's own time
  // constant is microseconds under a millisecond ramp, too stiff for it
  // (over 20000 steps measured there).  The error is held to a share of VDD
  // per step.
  static constexpr double gamma = 0.25, d1 = 0.25, d2 = -0.1043, d3 = 0.1035, d4 = 0.3620000000000023e-01,
                          c2 = 0.386, c3 = 0.21, c4 = 0.63, c21 = -0.5668800000000000e+01,
                          a21 = 0.1544000000000000e+01, c31 = -0.2430093356833875e+01,
                          c32 = -0.2063599157091915e+00, a31 = 0.9466785280815826e+00, a32 = 0.2557011698983284e+00,
                          c41 = -0.1073529058151375e+00, c42 = -0.9594562251023355e+01,
                          c43 = -0.2047028614809616e+02, a41 = 0.3314825187068521e+01,
                          a42 = 0.2896124015972201e+01, a43 = 0.9986419139977817e+00,
                          c51 = 0.7496443313967647e+01, c52 = -0.1024680431464352e+02,
                          c53 = -0.3399990352819905e+02, c54 = 0.1170890893206160e+02,
                          a51 = 0.1221224509226641e+01, a52 = 0.6019134481288629e+01,
                          a53 = 0.1253708332932087e+02, a54 = -0.6878860361058950e+00,
                          c61 = 0.8083246795921522e+01, c62 = -0.7981132988064893e+01,
                          c63 = -0.3152159432874371e+02, c64 = 0.1631930543123136e+02,
                          c65 = -0.6058818238834054e+01;
  const double tol = kStiffTolerance * tolerance * vdd;
  double x[kMax], dxdt[kMax], dfdt[kMax], g[5][kMax], xt[kMax], fn[kMax], xout[kMax], err[kMax];
  std::copy(y, y + kMax, x);
  // (I / (gamma h) - J), factorised once per step for the step's five solves.
  using StageMatrix = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, 0, kMax, kMax>;
  using StageVector = Eigen::Matrix<double, Eigen::Dynamic, 1, 0, kMax, 1>;
  StageMatrix J(ns, ns);
  Eigen::PartialPivLU<StageMatrix> lu;
  auto solve = [&](double* v) {
    StageVector b = Eigen::Map<StageVector>(v, ns);
    Eigen::Map<StageVector>(v, ns) = lu.solve(b);
  };
  double t = 0;
  deriv(t, x, dxdt);
  double h = firstStep();
  for (int step = 0; step < kMaxSteps; ++step, ++steps) {
    h = limit(t, h, dxdt);
    // Jacobian and df/dt by forward differences (inside one ramp segment).
    for (int k = 0; k < ns; ++k) {
      for (int i = 0; i < ns; ++i) xt[i] = x[i];
      const double d = 1e-7 * vdd;
      xt[k] += d;
      deriv(t, xt, fn);
      for (int i = 0; i < ns; ++i) J(i, k) = (fn[i] - dxdt[i]) / d;
    }
    lu.compute(StageMatrix::Identity(ns, ns) / (gamma * h) - J);
    {
      const double dt = 1e-6 * h;
      deriv(t + dt, x, fn);
      for (int i = 0; i < ns; ++i) dfdt[i] = (fn[i] - dxdt[i]) / dt;
    }
    for (int i = 0; i < ns; ++i) g[0][i] = dxdt[i] + h * d1 * dfdt[i];
    solve(g[0]);
    for (int i = 0; i < ns; ++i) xt[i] = x[i] + a21 * g[0][i];
    deriv(t + c2 * h, xt, fn);
    for (int i = 0; i < ns; ++i) g[1][i] = fn[i] + h * d2 * dfdt[i] + c21 * g[0][i] / h;
    solve(g[1]);
    for (int i = 0; i < ns; ++i) xt[i] = x[i] + a31 * g[0][i] + a32 * g[1][i];
    deriv(t + c3 * h, xt, fn);
    for (int i = 0; i < ns; ++i) g[2][i] = fn[i] + h * d3 * dfdt[i] + (c31 * g[0][i] + c32 * g[1][i]) / h;
    solve(g[2]);
    for (int i = 0; i < ns; ++i) xt[i] = x[i] + a41 * g[0][i] + a42 * g[1][i] + a43 * g[2][i];
    deriv(t + c4 * h, xt, fn);
    for (int i = 0; i < ns; ++i)
      g[3][i] = fn[i] + h * d4 * dfdt[i] + (c41 * g[0][i] + c42 * g[1][i] + c43 * g[2][i]) / h;
    solve(g[3]);
    for (int i = 0; i < ns; ++i) xt[i] = x[i] + a51 * g[0][i] + a52 * g[1][i] + a53 * g[2][i] + a54 * g[3][i];
    deriv(t + h, xt, fn);
    for (int i = 0; i < ns; ++i)
      g[4][i] = fn[i] + (c51 * g[0][i] + c52 * g[1][i] + c53 * g[2][i] + c54 * g[3][i]) / h;
    solve(g[4]);
    for (int i = 0; i < ns; ++i) xt[i] += g[4][i];
    deriv(t + h, xt, fn);
    for (int i = 0; i < ns; ++i)
      err[i] = fn[i] + (c61 * g[0][i] + c62 * g[1][i] + c63 * g[2][i] + c64 * g[3][i] + c65 * g[4][i]) / h;
    solve(err);
    double e = 0;
    for (int i = 0; i < ns; ++i) {
      xout[i] = xt[i] + err[i];
      e = std::max(e, std::fabs(err[i]));
    }
    if (e > tol && h > 1e-18) {
      h *= std::max(0.2, 0.9 * std::pow(tol / e, 0.25));
      continue;
    }
    double dnew[kMax] = {0, 0, 0, 0};
    deriv(t + h, xout, dnew);
    bool all = accept(t, h, x[last], dxdt[last], xout[last], dnew[last]);
    t += h;
    for (int i = 0; i < ns; ++i) {
      x[i] = xout[i];
      dxdt[i] = dnew[i];
    }
    if (all) return done();
    if (settled(t, dxdt)) return r;
    h *= std::min(4.0, 0.9 * std::pow(tol / std::max(e, 1e-30), 0.25));
  }
  r.why = "steps";
  return r;
}

}  // namespace js
