// The one interpolator of the V/T model: an interpolating cubic spline on
// given knots, as weights on the knot values (the spline is linear in them,
// so one set of weights serves every table entry at a query point).
// Not-a-knot ends with four knots or more (exact for a cubic); three knots:
// the parabola through them; two: the line; one: the constant.  Outside the
// knots the end value and slope continue as a line, never a cubic.
#pragma once
#include <vector>

#include <Eigen/Dense>

namespace js {

class CubicSpline {
public:
  // Knots strictly ascending (a FlowError otherwise, or when empty).
  explicit CubicSpline(std::vector<double> knots);
  const std::vector<double>& knots() const { return x_; }
  // s(x) = sum_k w[k] y[k].
  std::vector<double> weights(double x) const;
  double value(const std::vector<double>& y, double x) const;

  // A ragged 2-D interpolation: values known at some (x_i, t_j) of two knot
  // lists (available[j][i] says which).  Per t_j the spline over the x_i known
  // at that t_j (when x lies within them), then the spline over those t_j.
  // False when fewer than one t_j holds x, or t lies outside the t_j used
  // by more than `tReach` (no extrapolation beyond that).
  struct Ragged {
    std::vector<double> x, t;
    std::vector<std::vector<bool>> available;   // [j][i]
    // Weights over (j, i) flattened as j * x.size() + i.
    bool weights(double xq, double tq, std::vector<double>& w, double tReach = 0) const;
  };

private:
  std::vector<double> x_;
  Eigen::MatrixXd curvature_;   // knot values -> second derivatives
};

}  // namespace js
