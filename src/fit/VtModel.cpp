#include "fit/VtModel.h"

#include <Eigen/Dense>
#include <cmath>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

constexpr double kFemto = 1e-15;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

}  // namespace

std::string VtArcModel::key() const {
  std::string k = relatedPin + "->" + pin + " " + table;
  if (!when.empty()) k += " when " + when;
  return k;
}

double VtSideModel::at(double vdd, double temp) const {
  double v = c[0] + c[1] * vdd + c[2] * vdd * vdd + c[3] * temp + c[4] * vdd * temp;
  return kind == "leakage_power" ? std::exp(v) : v;
}

const VtArcModel& VtCellModel::arc(const std::string& key) const {
  for (const auto& a : arcs)
    if (a.key() == key) return a;
  throw FlowError(3503, cell, "the V/T model has no arc '" + key + "'");
}

double VtCellModel::tripFraction(double vdd, double temp, double shift) const {
  double lo = 0, hi = vdd;
  for (int i = 0; i < 60; ++i) {
    double mid = 0.5 * (lo + hi);
    if (wn * nmos.current(mid, temp, shift) > wp * pmos.current(vdd - mid, temp, shift)) hi = mid;
    else lo = mid;
  }
  return 0.5 * (lo + hi) / vdd;
}

double VtCellModel::slewScaleAt(double vdd) const {
  if (slewScale.empty()) return 1.0;
  if (vdd <= slewScale.front().first) return slewScale.front().second;
  if (vdd >= slewScale.back().first) return slewScale.back().second;
  for (size_t i = 0; i + 1 < slewScale.size(); ++i) {
    const auto& a = slewScale[i];
    const auto& b = slewScale[i + 1];
    if (vdd >= a.first && vdd <= b.first) {
      double f = (vdd - a.first) / (b.first - a.first);
      return std::exp(std::log(a.second) + f * (std::log(b.second) - std::log(a.second)));
    }
  }
  return slewScale.back().second;
}

bool VtCellModel::extrapolated(double vdd, double temp) const {
  return temp < -40.0 - 1e-9 || temp > 125.0 + 1e-9 || vdd < vddMin - 1e-9 || vdd > vddMax + 1e-9;
}

std::string VtCellModel::rangeNote(double vdd, double temp) const {
  std::string why;
  if (temp < -40.0 - 1e-9 || temp > 125.0 + 1e-9) why = "temperature outside -40..125 C";
  if (vdd < vddMin - 1e-9 || vdd > vddMax + 1e-9)
    why += std::string(why.empty() ? "" : ", ") + "VDD outside the fitted " + num(vddMin) + ".." + num(vddMax) + " V";
  return why.empty() ? "" : ", EXTRAPOLATED (" + why + ")";
}

size_t VtCellModel::parameterCount() const {
  return 2 * OnCurrentModel::kFree + arcs.size() * VtArcModel::kParameters;
}

std::vector<double> VtModelFit::basis(const VtCellModel& m, const VtArcModel& a, double vdd, double temp,
                                      double slew, double load, double shift) {
  const OnCurrentModel& drv = a.outputRises ? m.pmos : m.nmos;
  const OnCurrentModel& oth = a.outputRises ? m.nmos : m.pmos;
  double wd = a.outputRises ? m.wp : m.wn, wo = a.outputRises ? m.wn : m.wp;
  double tauD = vdd / (wd * drv.current(vdd, temp, shift)) * kFemto;
  double tauO = vdd / (wo * oth.current(vdd, temp, shift)) * kFemto;
  double vm = m.tripFraction(vdd, temp, 0.0);
  double sigma = a.inputRises ? vm - 0.5 : 0.5 - vm;
  double c = load / kFemto;
  return {tauD,         tauD * c,        tauO,          slew, slew * sigma, std::sqrt(slew * tauD * (1.0 + c)),
          tauO * c,     tauD * c * vdd,  tauD * vdd,    slew * vdd};
}

namespace {

// Linear least squares of p on relative error at a fixed shift; returns the
// worst relative error and fills p, the errors.
double solveAt(const VtCellModel& m, const VtArcModel& a, const std::vector<VtSample>& s, double shift,
               std::vector<double>& p, std::vector<double>& err) {
  const Eigen::Index n = Eigen::Index(s.size()), k = VtArcModel::kBasis;
  Eigen::MatrixXd A(n, k), Aw(n, k);
  Eigen::VectorXd b(n);
  for (Eigen::Index i = 0; i < n; ++i) {
    const VtSample& q = s[size_t(i)];
    auto row = VtModelFit::basis(m, a, q.vdd, q.temp, q.slew, q.load, shift);
    double w = 1.0 / std::fabs(q.value);
    for (Eigen::Index j = 0; j < k; ++j) {
      A(i, j) = row[size_t(j)];
      Aw(i, j) = row[size_t(j)] * w;
    }
    b(i) = q.value > 0 ? 1.0 : -1.0;
  }
  // Columns scaled to unit norm: tau and slew differ by orders of magnitude.
  Eigen::VectorXd scale(k);
  for (Eigen::Index j = 0; j < k; ++j) {
    double nrm = Aw.col(j).norm();
    scale(j) = nrm > 0 ? 1.0 / nrm : 1.0;
    Aw.col(j) *= scale(j);
  }
  Eigen::VectorXd x = Aw.colPivHouseholderQr().solve(b);
  p.assign(size_t(k), 0.0);
  for (Eigen::Index j = 0; j < k; ++j) p[size_t(j)] = x(j) * scale(j);
  err.assign(size_t(n), 0.0);
  double worst = 0;
  for (Eigen::Index i = 0; i < n; ++i) {
    double y = 0;
    for (Eigen::Index j = 0; j < k; ++j) y += A(i, j) * p[size_t(j)];
    double e = (y - s[size_t(i)].value) / std::fabs(s[size_t(i)].value);
    err[size_t(i)] = e;
    worst = std::max(worst, std::fabs(e));
  }
  if (!std::isfinite(worst)) return HUGE_VAL;
  return worst;
}

double rms(const std::vector<double>& e) {
  double s = 0;
  for (double v : e) s += v * v;
  return e.empty() ? 0 : std::sqrt(s / double(e.size()));
}

}  // namespace

void VtModelFit::fitArc(const VtCellModel& m, VtArcModel& a, const std::vector<VtSample>& samples) {
  if (samples.size() < size_t(VtArcModel::kParameters) * 2)
    throw FlowError(3504, m.cell + " " + a.key(),
                    "only " + std::to_string(samples.size()) + " switching points to fit " +
                        std::to_string(VtArcModel::kParameters) + " parameters");
  // Objective: rms relative error (the worst follows it; rms is smooth in
  // the shift).  Scan, then golden section around the best step.
  std::vector<double> p, err;
  auto objective = [&](double shift) {
    double w = solveAt(m, a, samples, shift, p, err);
    return std::isfinite(w) ? rms(err) : HUGE_VAL;
  };
  const double step = 0.01;
  double best = 0, bestCost = HUGE_VAL;
  for (double sh = -kShiftRange; sh <= kShiftRange + 1e-12; sh += step) {
    double c = objective(sh);
    if (c < bestCost) {
      bestCost = c;
      best = sh;
    }
  }
  double lo = best - step, hi = best + step;
  const double g = 0.5 * (std::sqrt(5.0) - 1.0);
  double x1 = hi - g * (hi - lo), x2 = lo + g * (hi - lo);
  double f1 = objective(x1), f2 = objective(x2);
  for (int i = 0; i < 30; ++i) {
    if (f1 < f2) {
      hi = x2;
      x2 = x1;
      f2 = f1;
      x1 = hi - g * (hi - lo);
      f1 = objective(x1);
    } else {
      lo = x1;
      x1 = x2;
      f1 = f2;
      x2 = lo + g * (hi - lo);
      f2 = objective(x2);
    }
  }
  double shift = f1 < f2 ? x1 : x2;
  if (std::min(f1, f2) > bestCost) shift = best;
  a.shift = shift;
  a.worstError = solveAt(m, a, samples, shift, a.p, err);
  a.rmsError = rms(err);
  a.points = samples.size();
}

double VtCellModel::predict(const VtArcModel& a, double vdd, double temp, double slew, double load) const {
  auto row = VtModelFit::basis(*this, a, vdd, temp, slew, load, a.shift);
  double y = 0;
  for (size_t j = 0; j < row.size() && j < a.p.size(); ++j) y += row[j] * a.p[j];
  return y;
}

// ---- text file -------------------------------------------------------------

namespace {

const char* kDeviceKeys[] = {"vt0",      "dvtdT", "m",       "eta",      "vref",   "lnKappa", "kappaExp",
                             "n",        "lnTheta", "thetaExp", "rmsLog", "worstLog"};

std::vector<double*> deviceFields(OnCurrentModel& d) {
  return {&d.vt0, &d.dvtdT, &d.m, &d.eta, &d.vref, &d.lnKappa, &d.kappaExp, &d.n, &d.lnTheta, &d.thetaExp,
          &d.rmsLog, &d.worstLog};
}

std::string list(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + num(x);
  return s;
}

}  // namespace

std::string VtModelFile::toText(const VtCellModel& m) {
  std::ostringstream o;
  o << "# joulescale V/T model (issue 13; docs/vt-model.md gives the equations).  Written by\n"
       "# `joulescale vt-model`; units: V, degC, s, F, A/m.  One line per item, tab-separated.\n";
  o << "cell\t" << m.cell << "\n";
  o << "fit_grid\t" << m.fitGrid << "\n";
  o << "kit_corner\t" << m.kitCorner << "\n";
  o << "process\t" << m.process << "\n";
  o << "vdd_range\t" << num(m.vddMin) << "\t" << num(m.vddMax) << "\n";
  o << "fit_temps\t" << list(m.fitTemps) << "\n";
  o << "held_out_temps\t" << list(m.heldOutTemps) << "\n";
  o << "held_out_vdds\t" << list(m.heldOutVdds) << "\n";
  o << "widths\t" << num(m.wn) << "\t" << num(m.wp) << "\n";
  for (const auto* d : {&m.nmos, &m.pmos}) {
    OnCurrentModel c = *d;
    auto f = deviceFields(c);
    o << "device\t" << (d == &m.nmos ? "nmos" : "pmos") << "\t" << d->device;
    for (size_t i = 0; i < f.size(); ++i) o << "\t" << kDeviceKeys[i] << "=" << num(*f[i]);
    o << "\n";
  }
  for (const auto& s : m.slewScale) o << "slew_scale\t" << num(s.first) << "\t" << num(s.second) << "\n";
  for (const auto& a : m.arcs) {
    o << "arc\t" << a.relatedPin << "\t" << a.pin << "\t" << a.timingType << "\t" << a.timingSense << "\t"
      << (a.when.empty() ? "-" : a.when) << "\t" << a.table << "\t" << (a.inputRises ? "in_rise" : "in_fall")
      << "\tshift=" << num(a.shift) << "\tp=" << list(a.p) << "\tpoints=" << a.points
      << "\trms=" << num(a.rmsError) << "\tworst=" << num(a.worstError) << "\n";
    for (const auto& e : a.excluded) o << "excluded\t" << a.key() << "\t" << e << "\n";
  }
  for (const auto& s : m.side)
    o << "side\t" << s.kind << "\t" << (s.pin.empty() ? "-" : s.pin) << "\t" << (s.when.empty() ? "-" : s.when)
      << "\t" << list(s.c) << "\n";
  o << "begin_cell_model\n" << m.cellModelText;
  if (!m.cellModelText.empty() && m.cellModelText.back() != '\n') o << "\n";
  o << "end_cell_model\n";
  return o.str();
}

VtCellModel VtModelFile::parse(const std::string& text, const std::string& where) {
  VtCellModel m;
  std::istringstream in(text);
  std::string line;
  int lineNo = 0;
  bool inCell = false;
  auto nums = [&](const std::string& s, const std::string& at) {
    std::vector<double> v;
    for (const auto& w : splitWhitespace(s)) {
      char* end = nullptr;
      double x = std::strtod(w.c_str(), &end);
      if (*end) throw FlowError(3505, at, "'" + w + "' is not a number");
      v.push_back(x);
    }
    return v;
  };
  while (std::getline(in, line)) {
    ++lineNo;
    std::string at = where + ":" + std::to_string(lineNo);
    if (inCell) {
      if (line == "end_cell_model") inCell = false;
      else m.cellModelText += line + "\n";
      continue;
    }
    if (line.empty() || line[0] == '#') continue;
    if (line == "begin_cell_model") {
      inCell = true;
      continue;
    }
    std::vector<std::string> f = split(line, '\t');
    const std::string& k = f[0];
    auto need = [&](size_t n) {
      if (f.size() < n) throw FlowError(3506, at, "'" + k + "' needs " + std::to_string(n - 1) + " fields");
    };
    auto kv = [&](const std::string& field, const std::string& name) {
      if (field.rfind(name + "=", 0) != 0) throw FlowError(3507, at, "expected " + name + "=..., got '" + field + "'");
      return field.substr(name.size() + 1);
    };
    if (k == "cell") { need(2); m.cell = f[1]; }
    else if (k == "fit_grid") { need(2); m.fitGrid = f[1]; }
    else if (k == "kit_corner") { need(2); m.kitCorner = f[1]; }
    else if (k == "process") { need(2); m.process = f[1]; }
    else if (k == "vdd_range") { need(3); m.vddMin = nums(f[1], at)[0]; m.vddMax = nums(f[2], at)[0]; }
    else if (k == "fit_temps") { need(2); m.fitTemps = nums(f[1], at); }
    else if (k == "held_out_temps") { need(2); m.heldOutTemps = nums(f[1], at); }
    else if (k == "held_out_vdds") { need(2); m.heldOutVdds = nums(f[1], at); }
    else if (k == "widths") { need(3); m.wn = nums(f[1], at)[0]; m.wp = nums(f[2], at)[0]; }
    else if (k == "device") {
      need(3 + std::size(kDeviceKeys));
      OnCurrentModel& d = f[1] == "nmos" ? m.nmos : m.pmos;
      d.device = f[2];
      auto fields = deviceFields(d);
      for (size_t i = 0; i < fields.size(); ++i) *fields[i] = nums(kv(f[3 + i], kDeviceKeys[i]), at).at(0);
    } else if (k == "slew_scale") {
      need(3);
      m.slewScale.push_back({nums(f[1], at)[0], nums(f[2], at)[0]});
    } else if (k == "arc") {
      need(13);
      VtArcModel a;
      a.relatedPin = f[1];
      a.pin = f[2];
      a.timingType = f[3];
      a.timingSense = f[4];
      a.when = f[5] == "-" ? "" : f[5];
      a.table = f[6];
      a.outputRises = a.table == "cell_rise" || a.table == "rise_transition";
      a.inputRises = f[7] == "in_rise";
      a.shift = nums(kv(f[8], "shift"), at)[0];
      a.p = nums(kv(f[9], "p"), at);
      if (a.p.size() != size_t(VtArcModel::kBasis))
        throw FlowError(3508, at, "arc needs " + std::to_string(VtArcModel::kBasis) + " coefficients, has " +
                                      std::to_string(a.p.size()));
      a.points = size_t(nums(kv(f[10], "points"), at)[0]);
      a.rmsError = nums(kv(f[11], "rms"), at)[0];
      a.worstError = nums(kv(f[12], "worst"), at)[0];
      m.arcs.push_back(a);
    } else if (k == "excluded") {
      need(3);
      for (auto& a : m.arcs)
        if (a.key() == f[1]) a.excluded.push_back(f[2]);
    } else if (k == "side") {
      need(5);
      VtSideModel s;
      s.kind = f[1];
      s.pin = f[2] == "-" ? "" : f[2];
      s.when = f[3] == "-" ? "" : f[3];
      s.c = nums(f[4], at);
      if (s.c.size() != 5) throw FlowError(3511, at, "side model needs 5 coefficients");
      m.side.push_back(s);
    } else {
      throw FlowError(3510, at, "unknown line '" + k + "'");
    }
  }
  if (m.cell.empty() || m.arcs.empty() || m.wn <= 0 || m.wp <= 0)
    throw FlowError(3512, where, "not a V/T model file (no cell, widths or arcs)");
  return m;
}

VtCellModel VtModelFile::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3509, path, "cannot read V/T model file");
  return parse(text, path);
}

}  // namespace js
