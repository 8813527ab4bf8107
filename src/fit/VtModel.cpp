#include "fit/VtModel.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <thread>

#include "fit/CubicSpline.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ParallelJobs.h"

namespace js {

namespace {

std::string num(double v) { return std::isnan(v) ? "nan" : formatNumber("%.9g", v); }

std::string nums(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + num(x);
  return s;
}

bool complete(const std::vector<double>& v) {
  return !v.empty() && std::all_of(v.begin(), v.end(), [](double x) { return std::isfinite(x); });
}

}  // namespace

const char* designName(VtDesign d) {
  switch (d) {
    case VtDesign::Stage: return "stage";
    case VtDesign::StageCorrected: return "stage+correction";
    case VtDesign::StageBlended: return "stage+correction+blend";
    case VtDesign::Interpolated: return "interpolation";
  }
  return "?";
}

const std::vector<VtDesign>& allDesigns() {
  static const std::vector<VtDesign> d = {VtDesign::Stage, VtDesign::StageCorrected, VtDesign::StageBlended,
                                          VtDesign::Interpolated};
  return d;
}

bool designNamed(const std::string& name, VtDesign& design) {
  for (VtDesign d : allDesigns())
    if (name == designName(d)) {
      design = d;
      return true;
    }
  return false;
}

double VtCellModel::inverseTemperature(double tempC) { return -1000.0 / (tempC + 273.15); }

std::string VtTable::key() const {
  std::string k = relatedPin + "->" + pin + " " + table;
  if (!when.empty()) k += " when " + when;
  return k;
}

const VtTable* VtCellModel::find(const std::string& relatedPin, const std::string& pin, const std::string& table) const {
  for (const auto& t : tables)
    if (t.relatedPin == relatedPin && t.pin == pin && t.table == table) return &t;
  return nullptr;
}

void VtCellModel::predictEdge(const VtTable& delay, double vdd, double temp, double slew, double load,
                              VtDesign design, VtPrediction& d, VtPrediction& tr) const {
  VtEdgeModel(*this, delay, vdd, temp).predict(slew, load, design, d, tr);
}

namespace {

std::vector<double> logs(const std::vector<double>& v) {
  std::vector<double> out;
  for (double x : v) out.push_back(std::log(x));
  return out;
}

}  // namespace

VtEdgeModel::VtEdgeModel(const VtCellModel& m, const VtTable& delay, double vdd, double temp)
    : m_(m), delay_(delay), trans_(m.tables.at(delay.partner)), vdd_(vdd), temp_(temp),
      slewSpline_(logs(m.kitSlews)), loadSpline_(logs(m.kitLoads)) {
  covered_ = m.slewRef.covers(vdd, temp);
  if (!covered_) return;
  scale_ = m.slewScaleAt(vdd, temp);
  for (int form = 0; form < 2; ++form) {
    CubicSpline::Ragged g;
    g.x = logs(m.fitVdds);
    // Temperature enters as -1/kT (ascending with T): the residual of a
    // near-threshold edge follows it more closely than T itself.
    for (double t : m.fitTemps) g.t.push_back(VtCellModel::inverseTemperature(t));
    g.available.assign(m.fitTemps.size(), std::vector<bool>(m.fitVdds.size(), false));
    for (size_t j = 0; j < m.fitTemps.size(); ++j)
      for (size_t i = 0; i < m.fitVdds.size(); ++i) {
        size_t k = m.pointIndex(i, j);
        bool ok = complete(delay_.measured[k]) && complete(trans_.measured[k]);
        if (form == 1) ok = ok && complete(delay_.stage[k]) && complete(trans_.stage[k]);
        g.available[j][i] = ok;
      }
    const double reach = VtCellModel::inverseTemperature(m.fitTemps.front() + VtCellModel::kTemperatureReach) -
                         VtCellModel::inverseTemperature(m.fitTemps.front());
    if (!g.weights(std::log(vdd), VtCellModel::inverseTemperature(temp), wPoint_[form], reach)) wPoint_[form].clear();
  }
  entry_.assign(m.kitSlews.size() * m.kitLoads.size(), StageResult{});
  simulated_.assign(entry_.size(), false);
}

const StageResult& VtEdgeModel::entryStage(size_t p, size_t q) const {
  size_t e = p * m_.kitLoads.size() + q;
  if (!simulated_[e]) {
    entry_[e] = StageSimulator(m_.nmos, m_.pmos, m_.th)
                    .run(m_.chains.at(delay_.chain), vdd_, temp_, m_.kitSlews[p] * scale_, m_.kitLoads[q]);
    simulated_[e] = true;
  }
  return entry_[e];
}

void VtEdgeModel::residual(size_t e, bool stageForm, double& rd, double& rt) const {
  const std::vector<double>& w = wPoint_[stageForm ? 1 : 0];
  rd = rt = 0;
  for (size_t k = 0; k < w.size(); ++k) {
    if (w[k] == 0) continue;
    const auto& md = delay_.measured[k];
    const auto& mt = trans_.measured[k];
    if (stageForm) {
      rd += w[k] * (md[e] - delay_.stage[k][e]) / mt[e];
      rt += w[k] * std::log(mt[e] / trans_.stage[k][e]);
    } else {
      rd += w[k] * md[e] / mt[e];
      rt += w[k] * std::log(mt[e]);
    }
  }
}

void VtEdgeModel::predict(double slew, double load, VtDesign design, VtPrediction& d, VtPrediction& tr) const {
  d = VtPrediction{};
  tr = VtPrediction{};
  StageSimulator sim(m_.nmos, m_.pmos, m_.th);
  StageResult atQuery;
  // Where the chain does not switch (near threshold, hot: leakage holds a
  // node short of its swing) the blended design gives the measured tables'
  // own interpolation, said so.
  auto fromTables = [&]() {
    predict(slew, load, VtDesign::Interpolated, d, tr);
    d.interpolated = tr.interpolated = d.ok;
  };
  if (design != VtDesign::Interpolated) {
    atQuery = sim.run(m_.chains.at(delay_.chain), vdd_, temp_, slew, load);
    if (!atQuery.ok) {
      if (design == VtDesign::StageBlended) fromTables();
      return;
    }
    d.ok = tr.ok = true;
    d.value = atQuery.delay;
    tr.value = atQuery.transition;
    if (design == VtDesign::Stage) return;
  }
  const bool stageForm = design != VtDesign::Interpolated;
  if (!covered_ || wPoint_[stageForm ? 1 : 0].empty()) {
    // Outside the fit points that reach this query: the stage alone (counted
    // by the caller).  The blended design takes the tables where they reach
    // and the chain's own fit values do not (a chain of three stages that
    // stops switching at some hot, low-VDD fit entries: alone it missed
    // inputiso1n_1 by +12 688 % at 0.375 V, 100 C).
    if (design == VtDesign::StageBlended && covered_ && !wPoint_[0].empty()) fromTables();
    if (design == VtDesign::Interpolated) d.ok = tr.ok = false;
    return;
  }
  // The query's place on the index (held at its ends: beyond them the stage carries the ramp).
  const std::vector<double>& ls = slewSpline_.knots();
  const std::vector<double>& ll = loadSpline_.knots();
  const double u = std::min(std::max(std::log(slew / scale_), ls.front()), ls.back());
  const double w = std::min(std::max(std::log(load), ll.front()), ll.back());
  const std::vector<double> wSlew = slewSpline_.weights(u), wLoad = loadSpline_.weights(w);
  const size_t ns = ls.size(), nl = ll.size();
  double rd = 0, rt = 0;
  for (size_t p = 0; p < ns; ++p)
    for (size_t q = 0; q < nl; ++q) {
      double wt = wSlew[p] * wLoad[q];
      if (wt == 0) continue;
      double ed, et;
      residual(p * nl + q, stageForm, ed, et);
      rd += wt * ed;
      rt += wt * et;
    }
  d.ok = tr.ok = d.corrected = tr.corrected = true;
  if (design == VtDesign::Interpolated) {
    tr.value = std::exp(rt);
    d.value = rd * tr.value;
    return;
  }
  if (design == VtDesign::StageCorrected) {
    tr.value = atQuery.transition * std::exp(rt);
    d.value = atQuery.delay + rd * tr.value;
    return;
  }
  // Blended: between two slew entries the residual form trusts the stage's
  // shape; where the residual itself moves across the interval as much as
  // the corrected value does, the stage's shape there is not the cell's, and
  // the corrected table's own smoothness is used instead.  Evaluated at the
  // held place, then moved to the query by the stage (M3b, docs/vt-model.md).
  StageResult atPlace = atQuery;
  if (std::fabs(u - std::log(slew / scale_)) > 1e-12 || std::fabs(w - std::log(load)) > 1e-12) {
    atPlace = sim.run(m_.chains.at(delay_.chain), vdd_, temp_, std::exp(u) * scale_, std::exp(w));
    if (!atPlace.ok) return fromTables();
  }
  double tableLn = 0;
  std::vector<double> lnCorrected(ns * nl, 0.0), rtEntry(ns * nl, 0.0);
  size_t lower = 0;
  while (lower + 2 < ns && u > ls[lower + 1]) ++lower;
  for (size_t p = 0; p < ns; ++p)
    for (size_t q = 0; q < nl; ++q) {
      double wt = wSlew[p] * wLoad[q];
      bool edge = (p == lower || p == lower + 1) && wLoad[q] != 0;
      if (wt == 0 && !edge) continue;
      const StageResult& s = entryStage(p, q);
      if (!s.ok) return fromTables();
      size_t e = p * nl + q;
      double ed, et;
      residual(e, true, ed, et);
      double te = s.transition * std::exp(et);
      lnCorrected[e] = std::log(te);
      rtEntry[e] = et;
      tableLn += wt * lnCorrected[e];
    }
  double dr = 0, dm = 0;
  for (size_t q = 0; q < nl; ++q) {
    if (wLoad[q] == 0) continue;
    size_t a = lower * nl + q, b = (lower + 1) * nl + q;
    dr += wLoad[q] * (rtEntry[b] - rtEntry[a]);
    dm += wLoad[q] * (lnCorrected[b] - lnCorrected[a]);
  }
  const double beta = std::fabs(dr) + std::fabs(dm) > 0 ? std::fabs(dr) / (std::fabs(dr) + std::fabs(dm)) : 0.0;
  // Both forms at the query: the residual form as M3 has it, the table moved by the chain.
  // A delay keeps M3's form: blended as a share of its transition it lost
  // (clkinvkapwr_2 at 0.5-1.0 V: 5.32 % against 1.12 %, docs/vt-model.md).
  const double lnRes = std::log(atQuery.transition) + rt;
  const double dRes = atQuery.delay + rd * std::exp(lnRes);
  const double lnTable = tableLn + std::log(atQuery.transition / atPlace.transition);
  tr.value = std::exp((1 - beta) * lnRes + beta * lnTable);
  d.value = dRes;
}

VtPrediction VtCellModel::predict(const VtTable& t, double vdd, double temp, double slew, double load,
                                  VtDesign design) const {
  const VtTable& delay = t.isDelay() ? t : tables.at(t.partner);
  VtPrediction d, tr;
  predictEdge(delay, vdd, temp, slew, load, design, d, tr);
  return t.isDelay() ? d : tr;
}

double VtCellModel::sideAt(const VtSideModel& s, double vdd, double temp) const {
  CubicSpline::Ragged g;
  for (double v : fitVdds) g.x.push_back(std::log(v));
  g.t = fitTemps;
  g.available.assign(fitTemps.size(), std::vector<bool>(fitVdds.size(), false));
  for (size_t j = 0; j < fitTemps.size(); ++j)
    for (size_t i = 0; i < fitVdds.size(); ++i) g.available[j][i] = std::isfinite(s.values[pointIndex(i, j)]);
  std::vector<double> w;
  if (!g.weights(std::log(vdd), temp, w, kTemperatureReach)) return std::nan("");
  bool logValue = s.kind == "leakage_power";
  double v = 0;
  for (size_t k = 0; k < w.size(); ++k)
    if (w[k] != 0) v += w[k] * (logValue ? std::log(s.values[k]) : s.values[k]);
  return logValue ? std::exp(v) : v;
}

bool VtCellModel::extrapolated(double vdd, double temp) const {
  return temp < -40.0 - 1e-9 || temp > 125.0 + 1e-9 || fitVdds.empty() || vdd < fitVdds.front() - 1e-9 ||
         vdd > fitVdds.back() + 1e-9;
}

std::string VtCellModel::rangeNote(double vdd, double temp) const {
  std::string why;
  if (temp < -40.0 - 1e-9 || temp > 125.0 + 1e-9) why = "temperature outside -40..125 C";
  if (!fitVdds.empty() && (vdd < fitVdds.front() - 1e-9 || vdd > fitVdds.back() + 1e-9))
    why += std::string(why.empty() ? "" : ", ") + "VDD outside the fitted " + num(fitVdds.front()) + ".." +
           num(fitVdds.back()) + " V";
  return why.empty() ? "" : ", EXTRAPOLATED (" + why + ")";
}

bool VtCellModel::fitPointAt(double vdd, double temp, size_t& point) const {
  auto at = [](const std::vector<double>& axis, double x) {
    size_t k = 0;
    while (k < axis.size() && std::fabs(axis[k] - x) >= 1e-6) ++k;
    return k;
  };
  size_t i = at(fitVdds, vdd), j = at(fitTemps, temp);
  if (i == fitVdds.size() || j == fitTemps.size()) return false;
  point = pointIndex(i, j);
  return true;
}

size_t VtCellModel::parameterCount() const {
  size_t n = 2 * (DeviceLaw::kParameters - 1);
  for (const auto& c : chains) n += size_t(c.parameterCount());
  return n;
}

void VtCellModel::simulateFitEntries(unsigned jobs) {
  struct Job {
    size_t delay, point;
  };
  std::vector<Job> work;
  for (size_t t = 0; t < tables.size(); ++t) {
    tables[t].stage.assign(tables[t].measured.size(), {});
    if (!tables[t].isDelay()) continue;
    for (size_t k = 0; k < tables[t].measured.size(); ++k)
      if (complete(tables[t].measured[k]) && complete(tables[tables[t].partner].measured[k])) work.push_back({t, k});
  }
  for (const auto& w : work) {
    size_t n = kitSlews.size() * kitLoads.size();
    tables[w.delay].stage[w.point].assign(n, std::nan(""));
    tables[tables[w.delay].partner].stage[w.point].assign(n, std::nan(""));
  }
  std::vector<std::function<void()>> jobsToRun;
  for (const Job& w : work)
    jobsToRun.push_back([this, w]() {
      StageSimulator sim(nmos, pmos, th);
      VtTable& d = tables[w.delay];
      VtTable& tr = tables[d.partner];
      double vdd = fitVdds[w.point % fitVdds.size()], temp = fitTemps[w.point / fitVdds.size()];
      double scale = slewScaleAt(vdd, temp);
      for (size_t p = 0; p < kitSlews.size(); ++p)
        for (size_t q = 0; q < kitLoads.size(); ++q) {
          StageResult r = sim.run(chains[d.chain], vdd, temp, kitSlews[p] * scale, kitLoads[q]);
          if (!r.ok) continue;
          d.stage[w.point][p * kitLoads.size() + q] = r.delay;
          tr.stage[w.point][p * kitLoads.size() + q] = r.transition;
        }
    });
  runParallel(jobsToRun, jobs);
}

// ---- the model file: tab-separated lines, one record each ----

std::string VtModelFile::toText(const VtCellModel& m) {
  std::ostringstream o;
  o << "# joulescale V/T model (docs/vt-model.md); written by joulescale vt-model\n";
  o << "cell\t" << m.cell << "\nplan\t" << m.plan << "\nkit_corner\t" << m.kitCorner << "\nprocess\t" << m.process << "\n";
  o << "fit_vdds\t" << nums(m.fitVdds) << "\nfit_temps\t" << nums(m.fitTemps) << "\n";
  o << "select_vdds\t" << nums(m.selectVdds) << "\nselect_temps\t" << nums(m.selectTemps) << "\n";
  o << "held_out_vdds\t" << nums(m.heldOutVdds) << "\nheld_out_temps\t" << nums(m.heldOutTemps) << "\n";
  if (m.design) o << "design\t" << designName(*m.design) << "\n";
  o << "kit_slews\t" << nums(m.kitSlews) << "\nkit_loads\t" << nums(m.kitLoads) << "\n";
  const Thresholds& t = m.th;
  o << "thresholds\t" << nums({t.inputRise, t.inputFall, t.outputRise, t.outputFall, t.slewLower, t.slewUpper, t.slewDerate}) << "\n";
  for (const auto& p : m.slewRef.points())
    o << "slew_reference\t" << num(p.vdd) << "\t" << num(p.temp) << "\t" << (p.switches ? 1 : 0) << "\t" << num(p.edge)
      << "\t" << num(p.slewScale) << "\t" << p.why << "\n";
  auto law = [&](const char* name, const DeviceLaw& d) { o << name << "\t" << nums(d.get()) << "\n"; };
  law("device_n", m.nmos);
  law("device_p", m.pmos);
  law("device_n_sweep", m.nmosSweep);
  law("device_p_sweep", m.pmosSweep);
  auto fit = [&](const char* name, const FitSummary& f) {
    o << name << "\t" << f.points << "\t" << f.iterations << "\t" << num(f.rms) << "\t" << num(f.worst) << "\n";
  };
  fit("fit_n_sweep", m.nmosSweepFit);
  fit("fit_p_sweep", m.pmosSweepFit);
  fit("fit_stage", m.stageFit);
  for (const auto& c : m.chains)
    o << "chain\t" << c.label << "\t" << (c.inputRises ? 1 : 0) << "\t" << (c.outputRises ? 1 : 0) << "\t" << c.stages
      << "\t" << nums(c.get()) << "\t" << nums(std::vector<double>(c.cap, c.cap + c.stages - 1)) << "\n";
  for (size_t i = 0; i < m.tables.size(); ++i) {
    const VtTable& tb = m.tables[i];
    o << "table\t" << tb.pin << "\t" << tb.relatedPin << "\t" << tb.timingType << "\t" << tb.timingSense << "\t"
      << tb.when << "\t" << tb.table << "\t" << (tb.outputRises ? 1 : 0) << "\t" << tb.chain << "\t" << tb.partner << "\n";
    for (size_t k = 0; k < tb.measured.size(); ++k)
      if (!tb.measured[k].empty()) o << "measured\t" << i << "\t" << k << "\t" << nums(tb.measured[k]) << "\n";
    for (const auto& e : tb.excluded) o << "excluded\t" << i << "\t" << e << "\n";
  }
  for (const auto& s : m.side)
    o << "side\t" << s.kind << "\t" << s.pin << "\t" << s.when << "\t" << nums(s.values) << "\n";
  o << "begin_cell_model\n" << m.cellModelText << (m.cellModelText.empty() || m.cellModelText.back() == '\n' ? "" : "\n")
    << "end_cell_model\n";
  return o.str();
}

VtCellModel VtModelFile::parse(const std::string& text, const std::string& where) {
  VtCellModel m;
  auto lines = split(text, '\n');
  std::vector<SlewReferencePoint> refPoints;
  auto numbers = [&](const std::string& s, const std::string& at) {
    std::vector<double> v;
    for (const auto& w : splitWhitespace(s)) {
      char* end = nullptr;
      double x = w == "nan" ? std::nan("") : std::strtod(w.c_str(), &end);
      if (w != "nan" && *end) throw FlowError(3540, at, "'" + w + "' is not a number");
      v.push_back(x);
    }
    return v;
  };
  std::string refCsv = "vdd,temp,switches,edge,slew_scale,why\n";
  for (size_t n = 0; n < lines.size(); ++n) {
    const std::string& line = lines[n];
    std::string at = where + ":" + std::to_string(n + 1);
    if (line.empty() || line[0] == '#') continue;
    if (line == "begin_cell_model") {
      for (++n; n < lines.size() && lines[n] != "end_cell_model"; ++n) m.cellModelText += lines[n] + "\n";
      if (n == lines.size()) throw FlowError(3567, at, "begin_cell_model without end_cell_model");
      continue;
    }
    auto f = split(line, '\t');
    const std::string& key = f[0];
    auto need = [&](size_t k) {
      if (f.size() < k) throw FlowError(3568, at, key + " needs " + std::to_string(k - 1) + " fields");
    };
    need(2);
    if (key == "cell") m.cell = f[1];
    else if (key == "plan") m.plan = f[1];
    else if (key == "kit_corner") m.kitCorner = f[1];
    else if (key == "process") m.process = f[1];
    else if (key == "fit_vdds") m.fitVdds = numbers(f[1], at);
    else if (key == "fit_temps") m.fitTemps = numbers(f[1], at);
    else if (key == "select_vdds") m.selectVdds = numbers(f[1], at);
    else if (key == "select_temps") m.selectTemps = numbers(f[1], at);
    else if (key == "design") {
      VtDesign d;
      if (!designNamed(f[1], d))
        throw FlowError(3584, at, "no design '" + f[1] + "' (stage, stage+correction, stage+correction+blend, interpolation)");
      m.design = d;
    } else if (key == "held_out_vdds") m.heldOutVdds = numbers(f[1], at);
    else if (key == "held_out_temps") m.heldOutTemps = numbers(f[1], at);
    else if (key == "kit_slews") m.kitSlews = numbers(f[1], at);
    else if (key == "kit_loads") m.kitLoads = numbers(f[1], at);
    else if (key == "thresholds") {
      auto v = numbers(f[1], at);
      if (v.size() != 7) throw FlowError(3569, at, "thresholds needs 7 numbers");
      m.th = Thresholds{v[0], v[1], v[2], v[3], v[4], v[5], v[6]};
    } else if (key == "slew_reference") {
      need(7);
      refCsv += f[1] + "," + f[2] + "," + f[3] + "," + (f[3] == "1" ? f[4] + "," + f[5] : std::string(",")) + "," + f[6] + "\n";
    } else if (key == "device_n" || key == "device_p" || key == "device_n_sweep" || key == "device_p_sweep") {
      auto v = numbers(f[1], at);
      if (v.size() != size_t(DeviceLaw::kParameters)) throw FlowError(3570, at, key + ": wrong parameter count");
      DeviceLaw d;
      d.set(v);
      (key == "device_n" ? m.nmos : key == "device_p" ? m.pmos : key == "device_n_sweep" ? m.nmosSweep : m.pmosSweep) = d;
    } else if (key == "fit_n_sweep" || key == "fit_p_sweep" || key == "fit_stage") {
      need(5);
      FitSummary s{size_t(std::atol(f[1].c_str())), size_t(std::atol(f[2].c_str())), std::strtod(f[3].c_str(), nullptr),
                   std::strtod(f[4].c_str(), nullptr)};
      (key == "fit_n_sweep" ? m.nmosSweepFit : key == "fit_p_sweep" ? m.pmosSweepFit : m.stageFit) = s;
    } else if (key == "chain") {
      need(6);
      StageChain c;
      c.label = f[1];
      c.inputRises = f[2] == "1";
      c.outputRises = f[3] == "1";
      c.stages = std::atoi(f[4].c_str());
      if (c.stages < 1 || c.stages > StageChain::kMaxStages)
        throw FlowError(3571, at, "a chain has 1 to " + std::to_string(StageChain::kMaxStages) + " stages");
      auto v = numbers(f[5], at);
      if (v.size() != size_t(c.parameterCount())) throw FlowError(3572, at, "chain: wrong parameter count");
      c.set(v);
      // The earlier stages' node capacitances, held in the fit.
      auto held = f.size() > 6 ? numbers(f[6], at) : std::vector<double>{};
      if (held.size() != size_t(c.stages - 1))
        throw FlowError(3573, at, "chain: one node capacitance per stage before the last");
      for (size_t k = 0; k < held.size(); ++k) {
        if (!(held[k] > 0)) throw FlowError(3581, at, "chain: a stage's node capacitance must be positive");
        c.cap[k] = held[k];
      }
      m.chains.push_back(c);
    } else if (key == "table") {
      need(10);
      VtTable t;
      t.pin = f[1];
      t.relatedPin = f[2];
      t.timingType = f[3];
      t.timingSense = f[4];
      t.when = f[5];
      t.table = f[6];
      t.outputRises = f[7] == "1";
      t.chain = size_t(std::atol(f[8].c_str()));
      t.partner = size_t(std::atol(f[9].c_str()));
      t.measured.assign(m.fitVdds.size() * m.fitTemps.size(), {});
      m.tables.push_back(t);
    } else if (key == "measured") {
      need(4);
      size_t i = size_t(std::atol(f[1].c_str())), k = size_t(std::atol(f[2].c_str()));
      if (i >= m.tables.size() || k >= m.tables[i].measured.size()) throw FlowError(3574, at, "measured: no such table or point");
      m.tables[i].measured[k] = numbers(f[3], at);
      if (m.tables[i].measured[k].size() != m.kitSlews.size() * m.kitLoads.size())
        throw FlowError(3575, at, "measured: wrong entry count");
    } else if (key == "excluded") {
      need(3);
      size_t i = size_t(std::atol(f[1].c_str()));
      if (i >= m.tables.size()) throw FlowError(3576, at, "excluded: no such table");
      m.tables[i].excluded.push_back(f[2]);
    } else if (key == "side") {
      need(5);
      VtSideModel s{f[1], f[2], f[3], numbers(f[4], at)};
      if (s.values.size() != m.fitVdds.size() * m.fitTemps.size()) throw FlowError(3577, at, "side: wrong value count");
      m.side.push_back(s);
    } else {
      throw FlowError(3578, at, "unknown record '" + key + "'");
    }
  }
  if (m.cell.empty() || m.fitVdds.empty() || m.fitTemps.empty() || m.kitSlews.empty() || m.chains.empty())
    throw FlowError(3579, where, "incomplete model file (cell, fit points, kit axes and chains are required)");
  for (const auto& t : m.tables)
    if (t.chain >= m.chains.size() || t.partner >= m.tables.size())
      throw FlowError(3580, where, "table " + t.key() + " names a chain or partner that is not there");
  m.slewRef = SlewReference::fromCsv(refCsv, where);
  return m;
}

VtCellModel VtModelFile::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3541, path, "cannot read the V/T model file");
  VtCellModel m = parse(text, path);
  m.simulateFitEntries(std::max(1u, std::thread::hardware_concurrency()));
  return m;
}

}  // namespace js
