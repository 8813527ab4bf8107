#include "fit/CubicSpline.h"

#include <algorithm>
#include <cmath>

#include "util/Error.h"

namespace js {

CubicSpline::CubicSpline(std::vector<double> knots) : x_(std::move(knots)) {
  const Eigen::Index n = Eigen::Index(x_.size());
  if (n == 0) throw FlowError(3530, "cubic spline", "no knots");
  for (size_t i = 1; i < x_.size(); ++i)
    if (!(x_[i] > x_[i - 1])) throw FlowError(3550, "cubic spline", "knots not strictly ascending");
  curvature_ = Eigen::MatrixXd::Zero(n, n);
  if (n < 3) return;   // constant or line: no curvature
  // A M = B y, M the second derivatives at the knots.
  Eigen::MatrixXd A = Eigen::MatrixXd::Zero(n, n), B = Eigen::MatrixXd::Zero(n, n);
  auto h = [&](Eigen::Index i) { return x_[size_t(i) + 1] - x_[size_t(i)]; };
  for (Eigen::Index i = 1; i + 1 < n; ++i) {
    A(i, i - 1) = h(i - 1);
    A(i, i) = 2 * (h(i - 1) + h(i));
    A(i, i + 1) = h(i);
    B(i, i - 1) = 6 / h(i - 1);
    B(i, i) = -6 / h(i - 1) - 6 / h(i);
    B(i, i + 1) = 6 / h(i);
  }
  if (n == 3) {
    // The parabola: one curvature everywhere.
    A(0, 0) = 1, A(0, 1) = -1;
    A(2, 2) = 1, A(2, 1) = -1;
  } else {
    // Not-a-knot: the third derivative is continuous at the second and the
    // second-to-last knot.
    A(0, 0) = h(1), A(0, 1) = -(h(0) + h(1)), A(0, 2) = h(0);
    A(n - 1, n - 3) = h(n - 2), A(n - 1, n - 2) = -(h(n - 3) + h(n - 2)), A(n - 1, n - 1) = h(n - 3);
  }
  curvature_ = A.fullPivLu().solve(B);
}

std::vector<double> CubicSpline::weights(double x) const {
  const size_t n = x_.size();
  std::vector<double> w(n, 0.0);
  if (n == 1) {
    w[0] = 1;
    return w;
  }
  // Value weights on interval i at x (inside or at its ends).
  auto inside = [&](size_t i, double xq, std::vector<double>& out) {
    double hh = x_[i + 1] - x_[i];
    double a = (x_[i + 1] - xq) / hh, b = 1 - a;
    out[i] += a;
    out[i + 1] += b;
    double ca = (a * a * a - a) * hh * hh / 6, cb = (b * b * b - b) * hh * hh / 6;
    for (size_t k = 0; k < n; ++k) out[k] += ca * curvature_(Eigen::Index(i), Eigen::Index(k)) +
                                             cb * curvature_(Eigen::Index(i + 1), Eigen::Index(k));
  };
  // Slope weights at an end knot of interval i (left end when atLeft).
  auto slope = [&](size_t i, bool atLeft, std::vector<double>& out) {
    double hh = x_[i + 1] - x_[i];
    out[i] += -1 / hh;
    out[i + 1] += 1 / hh;
    // s' = (y1-y0)/h - h (2 M0 + M1)/6 at the left end, + h (M0 + 2 M1)/6 at the right.
    double c0 = atLeft ? -2 * hh / 6 : hh / 6, c1 = atLeft ? -hh / 6 : 2 * hh / 6;
    for (size_t k = 0; k < n; ++k) out[k] += c0 * curvature_(Eigen::Index(i), Eigen::Index(k)) +
                                             c1 * curvature_(Eigen::Index(i + 1), Eigen::Index(k));
  };
  if (x < x_.front()) {
    std::vector<double> d(n, 0.0);
    w[0] = 1;
    slope(0, true, d);
    for (size_t k = 0; k < n; ++k) w[k] += (x - x_.front()) * d[k];
    return w;
  }
  if (x > x_.back()) {
    std::vector<double> d(n, 0.0);
    w[n - 1] = 1;
    slope(n - 2, false, d);
    for (size_t k = 0; k < n; ++k) w[k] += (x - x_.back()) * d[k];
    return w;
  }
  size_t i = size_t(std::upper_bound(x_.begin(), x_.end(), x) - x_.begin());
  i = std::min(std::max<size_t>(i, 1), n - 1) - 1;
  inside(i, x, w);
  return w;
}

double CubicSpline::value(const std::vector<double>& y, double x) const {
  std::vector<double> w = weights(x);
  double s = 0;
  for (size_t k = 0; k < w.size(); ++k) s += w[k] * y[k];
  return s;
}

bool CubicSpline::Ragged::weights(double xq, double tq, std::vector<double>& w, double tReach) const {
  const size_t nx = x.size();
  w.assign(nx * t.size(), 0.0);
  std::vector<double> tUsed;
  std::vector<std::vector<std::pair<size_t, double>>> perT;   // (i, weight) of each t used
  for (size_t j = 0; j < t.size(); ++j) {
    // The run of known x_i around xq (a gap splits the run: no spline across it).
    std::vector<size_t> run;
    for (size_t i = 0; i < nx; ++i) {
      if (available[j][i]) {
        run.push_back(i);
      } else if (!run.empty() && x[run.back()] >= xq) {
        break;
      } else {
        run.clear();
      }
    }
    if (run.empty() || xq < x[run.front()] - 1e-12 || xq > x[run.back()] + 1e-12) continue;
    std::vector<double> xs;
    for (size_t i : run) xs.push_back(x[i]);
    std::vector<double> wx = CubicSpline(xs).weights(xq);
    std::vector<std::pair<size_t, double>> row;
    for (size_t k = 0; k < run.size(); ++k) row.push_back({run[k], wx[k]});
    perT.push_back(row);
    tUsed.push_back(t[j]);
  }
  if (tUsed.empty()) return false;
  if (tq < tUsed.front() - tReach - 1e-12 || tq > tUsed.back() + tReach + 1e-12) return false;
  std::vector<double> wt = CubicSpline(tUsed).weights(tq);
  size_t used = 0;
  for (size_t j = 0; j < t.size() && used < tUsed.size(); ++j) {
    if (t[j] != tUsed[used]) continue;
    for (const auto& iw : perT[used]) w[j * nx + iw.first] += wt[used] * iw.second;
    ++used;
  }
  return true;
}

}  // namespace js
