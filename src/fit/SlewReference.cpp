#include "fit/SlewReference.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>

#include "fit/CubicSpline.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

bool same(double a, double b) { return std::fabs(a - b) < 1e-9; }

bool isTransition(const std::string& table) { return table == "rise_transition" || table == "fall_transition"; }
bool isTiming(const std::string& table) { return table == "cell_rise" || table == "cell_fall" || isTransition(table); }

}  // namespace

SlewReference SlewReference::fromProbe(const VtPlan& plan, const std::vector<Measurement>& rows, const std::string& where) {
  SlewReference r;
  r.vdds_ = plan.fitVdds;
  r.temps_ = plan.fitTemps;
  for (double v : plan.fitVdds)
    for (double t : plan.fitTemps) {
      SlewReferencePoint p;
      p.vdd = v;
      p.temp = t;
      size_t seen = 0, edges = 0;
      double logSum = 0;
      for (const auto& m : rows) {
        if (!same(m.vdd, v) || !same(m.temp, t) || !isTiming(m.table)) continue;
        ++seen;
        if (m.status != "ok") {
          if (p.why.empty()) p.why = m.table + " " + m.relatedPin + "->" + m.pin + ": " + m.status;
          continue;
        }
        if (isTransition(m.table)) {
          logSum += std::log(m.value);
          ++edges;
        }
      }
      if (!seen)
        throw FlowError(3534, where, "the probe has no timing row at " + VtPlan::tag(v, t));
      p.switches = p.why.empty() && edges > 0;
      if (p.switches) p.edge = std::exp(logSum / double(edges));
      r.points_.push_back(p);
    }
  const SlewReferencePoint* ref = r.at(plan.referenceVdd, plan.referenceTemp);
  if (!ref || !ref->switches)
    throw FlowError(3563, where, "the reference point " + VtPlan::tag(plan.referenceVdd, plan.referenceTemp) +
                                     " did not switch in the probe");
  const double refEdge = ref->edge;
  for (auto& p : r.points_)
    if (p.switches) p.slewScale = std::stod(formatNumber("%.4g", p.edge / refEdge));
  return r;
}

std::string SlewReference::toCsv() const {
  std::string s = "vdd,temp,switches,edge,slew_scale,why\n";
  for (const auto& p : points_)
    s += formatDouble(p.vdd) + "," + formatDouble(p.temp) + "," + (p.switches ? "1" : "0") + "," +
         (p.switches ? formatNumber("%.6g", p.edge) : "") + "," + (p.switches ? formatDouble(p.slewScale) : "") + "," +
         p.why + "\n";
  return s;
}

SlewReference SlewReference::fromCsv(const std::string& text, const std::string& where) {
  SlewReference r;
  auto lines = split(text, '\n');
  if (lines.empty() || trim(lines[0]) != "vdd,temp,switches,edge,slew_scale,why")
    throw FlowError(3535, where, "not a slew-reference CSV (header vdd,temp,switches,edge,slew_scale,why)");
  for (size_t i = 1; i < lines.size(); ++i) {
    if (trim(lines[i]).empty()) continue;
    auto f = split(lines[i], ',');
    if (f.size() < 6) throw FlowError(3564, where + ":" + std::to_string(i + 1), "expected 6 fields");
    SlewReferencePoint p;
    p.vdd = std::strtod(f[0].c_str(), nullptr);
    p.temp = std::strtod(f[1].c_str(), nullptr);
    p.switches = f[2] == "1";
    if (p.switches) {
      p.edge = std::strtod(f[3].c_str(), nullptr);
      p.slewScale = std::strtod(f[4].c_str(), nullptr);
      if (!(p.edge > 0) || !(p.slewScale > 0))
        throw FlowError(3565, where + ":" + std::to_string(i + 1), "a switching point needs a positive edge and scale");
    }
    p.why = f[5];
    r.points_.push_back(p);
    if (std::none_of(r.vdds_.begin(), r.vdds_.end(), [&](double v) { return same(v, p.vdd); })) r.vdds_.push_back(p.vdd);
    if (std::none_of(r.temps_.begin(), r.temps_.end(), [&](double t) { return same(t, p.temp); })) r.temps_.push_back(p.temp);
  }
  std::sort(r.vdds_.begin(), r.vdds_.end());
  std::sort(r.temps_.begin(), r.temps_.end());
  return r;
}

const SlewReferencePoint* SlewReference::at(double vdd, double temp) const {
  for (const auto& p : points_)
    if (same(p.vdd, vdd) && same(p.temp, temp)) return &p;
  return nullptr;
}

bool SlewReference::covers(double vdd, double temp) const {
  CubicSpline::Ragged g;
  for (double v : vdds_) g.x.push_back(std::log(v));
  g.t = temps_;
  g.available.assign(temps_.size(), std::vector<bool>(vdds_.size(), false));
  for (size_t j = 0; j < temps_.size(); ++j)
    for (size_t i = 0; i < vdds_.size(); ++i) {
      const SlewReferencePoint* p = at(vdds_[i], temps_[j]);
      g.available[j][i] = p && p->switches;
    }
  std::vector<double> w;
  return g.weights(std::log(vdd), temp, w, kTemperatureReach);
}

double SlewReference::scaleAt(double vdd, double temp) const {
  CubicSpline::Ragged g;
  for (double v : vdds_) g.x.push_back(std::log(v));
  g.t = temps_;
  g.available.assign(temps_.size(), std::vector<bool>(vdds_.size(), false));
  std::vector<double> y(temps_.size() * vdds_.size(), 0.0);
  for (size_t j = 0; j < temps_.size(); ++j)
    for (size_t i = 0; i < vdds_.size(); ++i) {
      const SlewReferencePoint* p = at(vdds_[i], temps_[j]);
      g.available[j][i] = p && p->switches;
      if (g.available[j][i]) y[j * vdds_.size() + i] = std::log(p->slewScale);
    }
  std::vector<double> w;
  if (!g.weights(std::log(vdd), temp, w, kTemperatureReach))
    throw FlowError(3536, VtPlan::tag(vdd, temp), "outside the fit points where the cell switches");
  double s = 0;
  for (size_t k = 0; k < w.size(); ++k) s += w[k] * y[k];
  return std::exp(s);
}

double SlewReference::lowestSwitching(double temp) const {
  double lowest = 0;
  for (auto it = vdds_.rbegin(); it != vdds_.rend(); ++it) {
    const SlewReferencePoint* p = at(*it, temp);
    if (!p || !p->switches) break;
    lowest = *it;
  }
  return lowest;
}

}  // namespace js
