// The requirements' bound on a value against its reference: "at most 5% or
// 2 ps, whichever is larger".  Below 40 ps the 2 ps governs, so a delay near
// zero or negative is judged too (a relative error means nothing there).
#pragma once
#include <algorithm>
#include <cmath>

namespace js {

struct ErrorBound {
  double relative = 0.05;
  double absolute = 2e-12;   // s

  // The allowed |value - reference| at this reference.
  double at(double reference) const { return std::max(relative * std::fabs(reference), absolute); }
  // True where the relative term is the larger one (ties: relative).
  bool relativeGoverns(double reference) const { return relative * std::fabs(reference) >= absolute; }
  bool within(double value, double reference) const { return std::fabs(value - reference) <= at(reference); }
  // The reference at which both terms are equal (40 ps for 5 % and 2 ps).
  double crossover() const { return absolute / relative; }
};

}  // namespace js
