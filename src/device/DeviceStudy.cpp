#include "device/DeviceStudy.h"

#include <cmath>
#include <mutex>
#include <sstream>

#include "cell/CellName.h"
#include "util/ParallelJobs.h"
#include "sim/NgspiceRunner.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


// Runs f; a FlowError becomes a failure line and leaves the value empty.
template <typename F>
MaybeValue attempt(std::vector<std::string>& failures, const std::string& what, F f) {
  try {
    return f();
  } catch (const FlowError& e) {
    failures.push_back(what + ": " + e.line());
    return std::nullopt;
  }
}

bool near(double a, double b) { return std::fabs(a - b) < 1e-9; }

std::string cell(const MaybeValue& v) { return v ? formatDouble(*v, 8) : ""; }

std::string joinFailures(const std::vector<std::string>& f) {
  std::string out;
  for (const auto& s : f) out += (out.empty() ? "" : " | ") + s;
  // CSV cell: no commas or quotes inside
  for (char& c : out)
    if (c == ',' || c == '"') c = ';';
  return out;
}

}  // namespace

const std::vector<std::string>& DeviceStudy::labCells() { return labCellNames(); }

std::vector<double> DeviceStudy::defaultVdds() {
  std::vector<double> v = {0.1, 0.15};
  for (int k = 2; k <= 18; ++k) v.push_back(k / 10.0);
  return v;
}

PowerLawData DeviceStudy::powerLawData(const DeviceSize& size, const DeviceCurves& c,
                                       const DeviceGrid& grid, double vt) {
  const IvCurve& high = c.channel.at(grid.vdsIndex(kHighVds));
  PowerLawData d;
  d.width = size.w;
  for (size_t i = 0; i < high.vgs.size(); ++i)
    if (high.vgs[i] >= vt + kFitAboveVt - 1e-9) {
      d.vgs.push_back(high.vgs[i]);
      d.id.push_back(high.id[i]);
    }
  return d;
}

DeviceParameters DeviceStudy::extract(const DeviceSize& size, double temp, const DeviceCurves& c,
                                      const DeviceGrid& grid) {
  DeviceParameters p;
  p.size = size;
  p.temp = temp;
  auto& f = p.failures;
  const IvCurve& low = c.channel.at(0);
  const size_t hi = grid.vdsIndex(kHighVds);
  const IvCurve& high = c.channel.at(hi);
  p.sLin = attempt(f, "S low Vds", [&] { return DeviceExtractor::minimumSwing(low, kIdFloor).s; });
  p.sSat = attempt(f, "S high Vds", [&] { return DeviceExtractor::minimumSwing(high, kIdFloor).s; });
  p.eta = attempt(f, "eta", [&] { return DeviceExtractor::dibl(low, high, temp, kIdFloor); });
  p.vt = attempt(f, "V_T", [&] { return DeviceExtractor::thresholdElr(low); });
  if (high.id.front() > 0) p.ioff = high.id.front();
  else f.push_back("I_off: no positive channel current at Vgs=0");
  p.ioffDrain = c.drain.at(hi).id.front();
  if (p.vt) {
    p.io = attempt(f, "I_o", [&] { return DeviceExtractor::currentAt(high, *p.vt) / size.w; });
    try {
      PowerLawData d = powerLawData(size, c, grid, *p.vt);
      if (d.vgs.empty()) throw FlowError(1101, size.label(), "no points above V_T");
      AlphaPowerResult r = AlphaPowerFit::fit(d, *p.vt - 0.4, d.vgs.front() - 0.005);
      p.kappa = r.kappa;
      p.n = r.n;
      p.vtAp = r.vt;
      p.fitRms = r.rmsLog;
    } catch (const FlowError& e) {
      f.push_back("Eq. 8 fit: " + e.line());
    }
  }
  return p;
}

DeviceVddParameters DeviceStudy::extractAtVdd(const DeviceSize& size, double temp, double vdd,
                                              const DeviceCurves& c, const DeviceGrid& grid) {
  DeviceVddParameters p;
  p.size = size;
  p.temp = temp;
  p.vdd = vdd;
  auto& f = p.failures;
  const IvCurve& low = c.channel.at(0);
  const size_t k = grid.vdsIndex(vdd);
  const IvCurve& at = c.channel.at(k);
  p.s = attempt(f, "S", [&] { return DeviceExtractor::minimumSwing(at, kIdFloor).s; });
  if (k > 0) p.eta = attempt(f, "eta", [&] { return DeviceExtractor::dibl(low, at, temp, kIdFloor); });
  else f.push_back("eta: the low Vds is this Vds");
  if (at.id.front() > 0) p.ioff = at.id.front();
  else f.push_back("I_off: no positive channel current at Vgs=0");
  p.ioffDrain = c.drain.at(k).id.front();
  MaybeValue vt = attempt(f, "V_T", [&] { return DeviceExtractor::thresholdElr(low); });
  if (vt) p.io = attempt(f, "I_o", [&] { return DeviceExtractor::currentAt(at, *vt) / size.w; });
  return p;
}

DeviceStudyResult DeviceStudy::run(const FlowPaths& paths, const DeviceGrid& grid,
                                   const std::vector<double>& vdds, unsigned jobs) {
  DeviceStudyResult res;
  res.grid = grid;
  res.vdds = vdds;
  for (double v : vdds) grid.vdsIndex(v);   // every supply must be a swept drain bias
  // The cells use pfet_01v8_hvt for every PMOS; pfet_01v8 is swept at the same sizes beside it.
  res.sizes = DeviceSweep::sizesInCells(paths.netlist(), labCells(),
                                        {{"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}});
  std::vector<std::string> models;
  for (const auto& s : res.sizes) {
    bool seen = false;
    for (const auto& m : models) seen = seen || m == s.model;
    if (!seen) models.push_back(s.model);
  }
  NgspiceRunner::version();   // cached before the threads start
  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  res.curves.assign(res.sizes.size(), std::vector<DeviceCurves>(grid.temps.size()));
  std::mutex m;
  std::vector<std::function<void()>> work;
  for (const auto& model : models) {
    work.push_back([&, model] {
      std::vector<DeviceSize> mine;
      std::vector<size_t> index;
      for (size_t i = 0; i < res.sizes.size(); ++i)
        if (res.sizes[i].model == model) mine.push_back(res.sizes[i]), index.push_back(i);
      std::string deck = DeviceSweep::writeDeck(model, mine, grid, paths.modelLib());
      bool hit = false;
      double seconds = 0;
      std::string dir = cache.runOrReuse(deck, DeviceSweep::resultFiles(grid), model + " device sweep",
                                         hit, seconds);
      std::vector<std::vector<DeviceCurves>> byTemp;
      for (double t : grid.temps) {
        std::string file = dir + "/" + DeviceSweep::resultFile(t);
        byTemp.push_back(DeviceSweep::read(WrdataTable::read(file), mine, grid, file));
      }
      std::lock_guard<std::mutex> lock(m);
      for (size_t t = 0; t < grid.temps.size(); ++t)
        for (size_t k = 0; k < mine.size(); ++k) res.curves[index[k]][t] = std::move(byTemp[t][k]);
      ++res.decks;
      if (hit) ++res.cacheHits;
      res.ngspiceSeconds += seconds;
    });
  }
  runParallel(work, jobs);
  for (size_t i = 0; i < res.sizes.size(); ++i)
    for (size_t t = 0; t < grid.temps.size(); ++t) {
      res.parameters.push_back(extract(res.sizes[i], grid.temps[t], res.curves[i][t], grid));
      for (double v : vdds)
        res.vddParameters.push_back(extractAtVdd(res.sizes[i], grid.temps[t], v, res.curves[i][t], grid));
    }
  return res;
}

const DeviceParameters& DeviceStudyResult::find(const std::string& model, double w, double l,
                                                double temp) const {
  for (const auto& p : parameters)
    if (p.size.model == model && near(p.size.w, w) && near(p.size.l, l) && near(p.temp, temp)) return p;
  throw FlowError(1121, model, "no device parameters at this size and temperature");
}

const DeviceVddParameters& DeviceStudyResult::find(const std::string& model, double w, double l,
                                                   double temp, double vdd) const {
  for (const auto& p : vddParameters)
    if (p.size.model == model && near(p.size.w, w) && near(p.size.l, l) && near(p.temp, temp) &&
        near(p.vdd, vdd))
      return p;
  throw FlowError(1122, model, "no device parameters at this size, temperature and VDD");
}

const DeviceCurves& DeviceStudyResult::curvesOf(const std::string& model, double w, double l,
                                                double temp) const {
  for (size_t i = 0; i < sizes.size(); ++i)
    if (sizes[i].model == model && near(sizes[i].w, w) && near(sizes[i].l, l))
      for (size_t t = 0; t < grid.temps.size(); ++t)
        if (near(grid.temps[t], temp)) return curves[i][t];
  throw FlowError(1123, model, "no curves at this size and temperature");
}

std::string DeviceStudy::parametersCsv(const std::vector<DeviceParameters>& rows) {
  std::ostringstream o;
  o << "model,w_m,l_m,temp_c,s_lin_v_per_dec,s_sat_v_per_dec,eta,vt_v,ioff_a,ioff_drain_a,io_a_per_m,"
       "kappa_a_per_m_vn,n,vt_ap_v,fit_rms_ln,status,failures\n";
  for (const auto& r : rows)
    o << r.size.model << "," << formatDouble(r.size.w, 6) << "," << formatDouble(r.size.l, 6) << ","
      << formatDouble(r.temp, 6) << "," << cell(r.sLin) << "," << cell(r.sSat) << "," << cell(r.eta)
      << "," << cell(r.vt) << "," << cell(r.ioff) << "," << cell(r.ioffDrain) << "," << cell(r.io)
      << "," << cell(r.kappa) << "," << cell(r.n) << "," << cell(r.vtAp) << "," << cell(r.fitRms)
      << "," << (r.failures.empty() ? "ok" : "failed") << "," << joinFailures(r.failures) << "\n";
  return o.str();
}

std::string DeviceStudy::vddCsv(const std::vector<DeviceVddParameters>& rows) {
  std::ostringstream o;
  o << "model,w_m,l_m,temp_c,vdd_v,s_v_per_dec,eta,ioff_a,ioff_drain_a,io_a_per_m,status,failures\n";
  for (const auto& r : rows)
    o << r.size.model << "," << formatDouble(r.size.w, 6) << "," << formatDouble(r.size.l, 6) << ","
      << formatDouble(r.temp, 6) << "," << formatDouble(r.vdd, 6) << "," << cell(r.s) << ","
      << cell(r.eta) << "," << cell(r.ioff) << "," << cell(r.ioffDrain) << "," << cell(r.io) << ","
      << (r.failures.empty() ? "ok" : "failed") << "," << joinFailures(r.failures) << "\n";
  return o.str();
}

}  // namespace js
