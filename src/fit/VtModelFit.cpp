#include "fit/VtModelFit.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "cell/StagePath.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

bool same(double a, double b) { return std::fabs(a - b) < 1e-9; }
bool sameRel(double a, double b) { return std::fabs(a - b) <= 1e-3 * std::max(std::fabs(a), std::fabs(b)); }
bool isTiming(const std::string& t) {
  return t == "cell_rise" || t == "cell_fall" || t == "rise_transition" || t == "fall_transition";
}
bool risesIn(const std::string& t) { return t == "cell_rise" || t == "rise_transition"; }

// The input edge that moves an arc's output in `outputRises`.
bool inputRisesFor(const TimingArc& a, bool outputRises) {
  if (a.timingSense == "negative_unate") return !outputRises;
  if (a.timingSense == "positive_unate") return outputRises;
  return a.timingType != "falling_edge";   // an edge arc: its clock edge; else rising
}

std::string arcKey(const std::string& related, const std::string& pin, const std::string& when) {
  return related + "->" + pin + (when.empty() ? "" : " when " + when);
}

}  // namespace

std::vector<size_t> VtModelFit::sampledIndices(size_t n, size_t every) {
  std::vector<size_t> out;
  for (size_t i = 0; i < n; i += every) out.push_back(i);
  if (n && out.back() != n - 1) out.push_back(n - 1);
  return out;
}

std::vector<StageChain> VtModelFit::chainsOf(const CellModel& cell) {
  std::set<std::string> inputs(cell.inputs.begin(), cell.inputs.end());
  std::vector<StageChain> out;
  for (const auto& a : cell.arcs)
    for (bool rises : {true, false}) {
      StageChain c;
      c.label = arcKey(a.relatedPin, a.pin, a.when) + (rises ? " rise" : " fall");
      c.outputRises = rises;
      c.inputRises = inputRisesFor(a, rises);
      const bool inverting = c.inputRises != rises;
      StagePath path = findStagePath(cell, a.relatedPin, a.pin, inverting, StageChain::kMaxStages);
      c.stages = path.stages() > 0 ? int(path.stages()) : (inverting ? 1 : 2);
      const int last = c.stages - 1;
      // Starting widths from the netlist: per stage, the devices of its
      // channel-connected group that the stage before drives.  Without a
      // path: the output's devices gated by the related pin (one stage) or
      // by internal nodes (two), the first of two the related pin's.
      for (int k = 0; k <= last; ++k) {
        double wn = 0, wp = 0;
        if (path.stages() > 0) {
          for (const Transistor* t : stageDevices(cell, a.relatedPin, path, size_t(k))) (t->isPmos() ? wp : wn) += t->w;
        } else {
          for (const auto& t : cell.netlist.transistors) {
            bool onOutput = t.drain == a.pin || t.source == a.pin;
            bool byRelated = t.gate == a.relatedPin;
            bool mine = k == last ? onOutput && (c.stages == 1 ? byRelated : !inputs.count(t.gate))
                                  : byRelated && !onOutput;
            if (mine) (t.isPmos() ? wp : wn) += t.w;
          }
        }
        c.wn[k] = wn > 0 ? wn : (k == last ? 1e-6 : 0.42e-6);
        c.wp[k] = wp > 0 ? wp : 1e-6;
      }
      // An earlier stage's node: the next stage's gates (about 1.5 fF per um
      // of gate width), held, not fitted.
      for (int k = 0; k < last; ++k) c.cap[k] = 1.5e-15 * (c.wn[k + 1] + c.wp[k + 1]) / 1e-6;
      c.cap[last] = 1e-15 * std::max(1.0, (c.wn[last] + c.wp[last]) / 1e-6);
      c.miller = 0.2e-15 * std::max(1.0, (c.wn[last] + c.wp[last]) / 1e-6);
      out.push_back(c);
    }
  return out;
}

DeviceLaw VtModelFit::startLaw(bool pmos, const std::vector<DeviceSample>& sweep) {
  DeviceLaw d;
  d.vt0 = pmos ? 0.65 : 0.45;
  d.dvtdT = -1e-3;
  d.m = 0.8;
  d.alpha = 1.3;
  d.eta = 0.03;
  d.lambda = 0.05;
  d.mu = 1.5;
  d.theta = 0.3;
  d.lnBeta = 0;
  // beta from the strongest on-current at 25 C (or the nearest temperature).
  double best = 0;
  for (const auto& s : sweep)
    if (s.vgs >= 1.79 && s.vds >= 1.79 && std::fabs(s.temp - 25) < 1e-9) best = std::max(best, s.current);
  if (best > 0) d.lnBeta = std::log(best / d.current(1.8, 1.8, 25.0));
  return d;
}

VtCellModel VtModelFit::fit(const VtFitInput& in, unsigned jobs, const std::function<void(const std::string&)>& say) {
  VtCellModel m;
  m.cell = in.cell.name;
  m.plan = in.plan.sourcePath;
  m.kitCorner = in.plan.kitCorner;
  m.process = in.plan.process;
  m.fitVdds = in.plan.fitVdds;
  m.fitTemps = in.plan.fitTemps;
  m.selectVdds = in.plan.selectVdds;
  m.selectTemps = in.plan.selectTemps;
  m.heldOutVdds = in.plan.heldOutVdds;
  m.heldOutTemps = in.plan.heldOutTemps;
  m.kitSlews = in.kitSlews;
  m.kitLoads = in.kitLoads;
  m.th = in.th;
  m.slewRef = in.slewRef;
  m.cellModelText = in.cellModelText;

  // 1. The device laws from the sweeps.
  m.nmosSweep = startLaw(false, in.nmosSweep);
  m.pmosSweep = startLaw(true, in.pmosSweep);
  m.nmosSweepFit = DeviceLawFit::fit(m.nmosSweep, in.nmosSweep);
  m.pmosSweepFit = DeviceLawFit::fit(m.pmosSweep, in.pmosSweep);
  if (say)
    say(formatNumber("device laws from the sweeps: ln I rms %.3f (n), ", m.nmosSweepFit.rms) +
        formatNumber("%.3f (p)", m.pmosSweepFit.rms));

  // 2. The measured tables on the kit's index, per fit point.
  m.chains = chainsOf(in.cell);
  const size_t nPoints = m.fitVdds.size() * m.fitTemps.size(), nEntries = m.kitSlews.size() * m.kitLoads.size();
  std::map<std::string, size_t> tableIndex;
  for (const auto& a : in.cell.arcs)
    for (const char* t : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
      VtTable tb;
      tb.pin = a.pin;
      tb.relatedPin = a.relatedPin;
      tb.timingType = a.timingType;
      tb.timingSense = a.timingSense;
      tb.when = a.when;
      tb.table = t;
      tb.outputRises = risesIn(t);
      for (size_t c = 0; c < m.chains.size(); ++c)
        if (m.chains[c].label == arcKey(a.relatedPin, a.pin, a.when) + (tb.outputRises ? " rise" : " fall")) tb.chain = c;
      tb.measured.assign(nPoints, std::vector<double>(nEntries, std::nan("")));
      tableIndex[tb.key() + "\t" + tb.timingType] = m.tables.size();
      m.tables.push_back(tb);
    }
  for (size_t i = 0; i < m.tables.size(); ++i) {
    VtTable& t = m.tables[i];
    std::string other = t.isDelay() ? (t.outputRises ? "rise_transition" : "fall_transition")
                                     : (t.outputRises ? "cell_rise" : "cell_fall");
    for (size_t k = 0; k < m.tables.size(); ++k)
      if (m.tables[k].relatedPin == t.relatedPin && m.tables[k].pin == t.pin && m.tables[k].when == t.when &&
          m.tables[k].table == other)
        t.partner = k;
  }
  size_t placed = 0;
  for (const auto& r : in.rows) {
    if (!isTiming(r.table)) continue;
    VtTable probe;
    probe.pin = r.pin;
    probe.relatedPin = r.relatedPin;
    probe.when = r.when;
    probe.table = r.table;
    auto it = tableIndex.find(probe.key() + "\t" + r.timingType);
    if (it == tableIndex.end()) continue;
    VtTable& t = m.tables[it->second];
    size_t point = 0;
    if (!m.fitPointAt(r.vdd, r.temp, point)) continue;   // not a fit point: never fitted
    const SlewReferencePoint* ref = nullptr;
    for (const auto& p : m.slewRef.points())
      if (same(p.vdd, r.vdd) && same(p.temp, r.temp) && p.switches) ref = &p;
    if (!ref) continue;
    size_t p = 0, q = 0;
    while (p < m.kitSlews.size() && !sameRel(m.kitSlews[p] * ref->slewScale, r.inputNetTransition)) ++p;
    while (q < m.kitLoads.size() && !sameRel(m.kitLoads[q], r.totalOutputNetCapacitance)) ++q;
    if (p == m.kitSlews.size() || q == m.kitLoads.size())
      throw FlowError(3539, r.cell, "a fit row at " + VtPlan::tag(r.vdd, r.temp) + " (slew " + formatDouble(r.inputNetTransition) +
                                         ") is not on the plan's index: the CSV was measured with another plan");
    if (r.status != "ok") {
      t.excluded.push_back(formatNumber("%g V", r.vdd) + " " + formatNumber("%g C", r.temp) + " slew " +
                           formatNumber("%.4g", r.inputNetTransition) + " load " +
                           formatNumber("%.4g", r.totalOutputNetCapacitance) + ": " + r.status);
      continue;
    }
    t.measured[point][p * m.kitLoads.size() + q] = r.value;
    ++placed;
  }
  for (auto& t : m.tables)
    for (auto& v : t.measured)
      if (!std::all_of(v.begin(), v.end(), [](double x) { return std::isfinite(x); })) v.clear();
  if (say) say(std::to_string(placed) + " measured table entries placed");

  // 3. Stage samples: the sampled index entries of every complete edge, at
  // every other fit VDD (the residual spline takes every one).  Every third
  // index entry, not every second: a chain of three or four stages takes
  // several times the CPU of one, and the fit simulates each sample once per
  // fitted number and iteration.
  std::vector<StageSample> samples;
  auto si = sampledIndices(m.kitSlews.size(), 3), li = sampledIndices(m.kitLoads.size(), 3);
  auto vi = sampledIndices(m.fitVdds.size(), 2);
  for (const auto& t : m.tables) {
    if (!t.isDelay()) continue;
    const VtTable& tr = m.tables[t.partner];
    for (size_t k = 0; k < nPoints; ++k) {
      if (t.measured[k].empty() || tr.measured[k].empty()) continue;
      if (std::find(vi.begin(), vi.end(), k % m.fitVdds.size()) == vi.end()) continue;
      double vdd = m.fitVdds[k % m.fitVdds.size()], temp = m.fitTemps[k / m.fitVdds.size()];
      double scale = m.slewScaleAt(vdd, temp);
      for (size_t p : si)
        for (size_t q : li) {
          size_t e = p * m.kitLoads.size() + q;
          samples.push_back({t.chain, vdd, temp, m.kitSlews[p] * scale, m.kitLoads[q], t.measured[k][e], tr.measured[k][e]});
        }
    }
  }
  if (samples.empty()) throw FlowError(3566, m.cell, "no complete measured table at any fit point");

  // 4. The chains with the sweep's device laws, then everything together.
  m.nmos = m.nmosSweep;
  m.pmos = m.pmosSweep;
  FitSummary first = StageFit::fit(m.nmos, m.pmos, m.chains, samples, m.th, jobs, false);
  if (say) say(formatNumber("stage chains on the sweep's device laws: residual rms %.3f", first.rms) +
               formatNumber(", worst %.3f", first.worst) + " (" + std::to_string(samples.size()) + " samples)");
  m.stageFit = StageFit::fit(m.nmos, m.pmos, m.chains, samples, m.th, jobs, true);
  if (say) say(formatNumber("stage chains and device laws: residual rms %.3f", m.stageFit.rms) +
               formatNumber(", worst %.3f", m.stageFit.worst) + " after " + std::to_string(m.stageFit.iterations) + " iterations");

  // 5. Every complete fit entry through the stage, for the residual spline.
  m.simulateFitEntries(jobs);

  // 6. Side quantities: capacitance (mean over the slews) and leakage, per point.
  std::map<std::string, VtSideModel> side;
  std::map<std::string, std::vector<int>> counts;
  for (const auto& r : in.rows) {
    bool cap = r.table == "rise_capacitance" || r.table == "fall_capacitance";
    if ((!cap && r.table != "leakage_power") || r.status != "ok") continue;
    size_t point = 0;
    if (!m.fitPointAt(r.vdd, r.temp, point)) continue;
    std::string key = r.table + "\t" + (cap ? r.pin : "") + "\t" + r.when;
    VtSideModel& s = side[key];
    if (s.values.empty()) {
      s.kind = r.table;
      s.pin = cap ? r.pin : "";
      s.when = r.when;
      s.values.assign(nPoints, 0.0);
      counts[key].assign(nPoints, 0);
    }
    s.values[point] += r.value;
    counts[key][point] += 1;
  }
  for (auto& kv : side) {
    for (size_t k = 0; k < nPoints; ++k)
      kv.second.values[k] = counts[kv.first][k] ? kv.second.values[k] / counts[kv.first][k] : std::nan("");
    m.side.push_back(kv.second);
  }
  return m;
}

}  // namespace js
