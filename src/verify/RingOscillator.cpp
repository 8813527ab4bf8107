#include "verify/RingOscillator.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <climits>
#include <cstdio>
#include <set>
#include <sstream>

#include "cell/CellModel.h"
#include "cell/Netlist.h"
#include "liberty/LibertyLibrary.h"
#include "sim/WrdataReader.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "util/TemplateText.h"
#include "verify/StaDelay.h"
#include "verify/StaSession.h"

namespace js {

namespace {

constexpr int kMaxTries = 3;
constexpr int kMaxPasses = 12;
constexpr const char* kResultFile = "ring.txt";

std::string num(double v) { return formatDouble(v, 10); }

bool groundRole(PinRole r) { return r == PinRole::PrimaryGround || r == PinRole::PWell; }

void pvtOf(const Corner& c, double& vdd, double& temp) {
  if (c.vdds.size() != 1 || c.temps.size() != 1)
    throw FlowError(2062, c.sourcePath.empty() ? c.name : c.sourcePath,
                    "the ring runs at one vdd and one temperature");
  vdd = c.vdds[0];
  temp = c.temps[0];
}

double mean(const std::vector<double>& v) {
  double s = 0;
  for (double x : v) s += x;
  return v.empty() ? 0 : s / double(v.size());
}

}  // namespace

RingOscillator::RingOscillator(std::string netlist, std::string modelLib, std::string cacheDir,
                               std::string modelIdentity, int inverters)
    : netlist_(std::move(netlist)),
      modelLib_(std::move(modelLib)),
      cacheDir_(std::move(cacheDir)),
      modelIdentity_(std::move(modelIdentity)),
      inverters_(inverters) {
  if (inverters_ < 4 || inverters_ % 2)
    throw FlowError(2060, "ring", "the ring needs an even number of inverters, at least 4 (got " +
                                          std::to_string(inverters_) + ")");
}

std::vector<std::pair<double, int>> RingOscillator::crossings(const std::vector<double>& t,
                                                              const std::vector<double>& v, double level) {
  std::vector<std::pair<double, int>> out;
  for (size_t i = 1; i < t.size() && i < v.size(); ++i) {
    double a = v[i - 1] - level, b = v[i] - level;
    if ((a < 0 && b >= 0) || (a > 0 && b <= 0)) {
      if (a == b) continue;
      double tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a);
      out.push_back({tc, b > a ? +1 : -1});
    }
  }
  return out;
}

std::string RingOscillator::openVerilog(const std::string& top) const {
  std::ostringstream v;
  v << "module " << top << " (in, en, out);\n  input in;\n  input en;\n  output out;\n";
  for (int k = 0; k < inverters_; ++k) v << "  wire " << node(k) << ";\n";
  v << "  wire nload;\n";
  v << "  " << kNand << " u0 (.A(in), .B(en), .Y(" << node(0) << "));\n";
  for (int k = 1; k <= inverters_; ++k)
    v << "  " << kInverter << " u" << k << " (.A(" << node(k - 1) << "), .Y(" << (k == inverters_ ? "out" : node(k))
      << "));\n";
  v << "  // the NAND's loop pin again: the load the last inverter drives in the closed ring\n";
  v << "  " << kNand << " uload (.A(out), .B(en), .Y(nload));\nendmodule\n";
  return v.str();
}

RingSta RingOscillator::sta(const std::vector<std::string>& liberty, const std::string& workDir) const {
  RingSta r;
  std::string reads;
  // sta runs in workDir: absolute paths
  for (const auto& l : liberty) {
    char* real = ::realpath(l.c_str(), nullptr);
    if (!real) throw FlowError(2063, l, "cannot find Liberty file");
    reads += "read_liberty " + std::string(real) + "\n";
    std::free(real);
  }
  double slewRise = 0.05e-9, slewFall = 0.05e-9;
  std::vector<StaPath> paths;
  for (r.passes = 1; r.passes <= kMaxPasses; ++r.passes) {
    std::string out = StaSession::run("ring_loop.tcl",
                                      {{"READ_LIBERTY", chop(reads)}, {"VERILOG", "ring.v"}, {"TOP", "js_ring"},
                                       {"SLEW_RISE", num(slewRise * 1e9)}, {"SLEW_FALL", num(slewFall * 1e9)},
                                       {"INPUT", "in"}, {"OUTPUT", "out"}},
                                      {{"ring.v", openVerilog("js_ring")}}, workDir, "ring loop");
    paths = StaDelay::parsePaths(out);
    if (paths.size() != 2 || !paths[0].found || !paths[1].found)
      throw FlowError(2064, workDir + "/sta.log", "expected a rise and a fall loop path");
    // odd inversions: a rising input gives a falling output
    double nextRise = paths[1].outputSlew, nextFall = paths[0].outputSlew;
    bool same = std::fabs(nextRise - slewRise) < 1e-16 && std::fabs(nextFall - slewFall) < 1e-16;
    slewRise = nextRise;
    slewFall = nextFall;
    if (same) break;
  }
  if (r.passes > kMaxPasses) r.passes = kMaxPasses;
  r.slewRise = slewRise;
  r.slewFall = slewFall;
  r.loopRise = paths[0].arrival;
  r.loopFall = paths[1].arrival;
  int stages = inverters_ + 1;
  r.stageRise.assign(stages, 0);
  r.stageFall.assign(stages, 0);
  for (const StaPath& p : paths) {
    if (int(p.stages.size()) != stages)
      throw FlowError(2065, workDir + "/sta.log",
                      "loop path has " + std::to_string(p.stages.size()) + " stages, expected " + std::to_string(stages));
    double prev = 0;
    for (int k = 0; k < stages; ++k) {
      double d = p.stages[k].arrival - prev;
      prev = p.stages[k].arrival;
      (p.stages[k].rises ? r.stageRise : r.stageFall)[k] = d;
    }
  }
  r.stageDelay = 0.5 * (r.loopRise + r.loopFall) / double(stages);
  r.frequency = 1.0 / (2.0 * double(stages) * r.stageDelay);
  return r;
}

std::string RingOscillator::deck(const Corner& corner, double tstep, double tstop, double tEnable) const {
  double vdd, temp;
  pvtOf(corner, vdd, temp);
  Subckt nand = NetlistReader::readCell(netlist_, kNand);
  Subckt inv = NetlistReader::readCell(netlist_, kInverter);
  CellModel nandModel = makeCellModel(nand), invModel = makeCellModel(inv);
  std::string supplies;
  std::set<std::string> done;
  for (const CellModel* m : {&nandModel, &invModel})
    for (const auto& p : m->pins)
      if (p.isPg() && done.insert(p.name).second)
        supplies += "V_" + p.name + " " + p.name + " 0 " + num(groundRole(p.role) ? 0.0 : corner.supplyVoltage(p.name, vdd)) + "\n";
  auto instance = [&](const std::string& name, const Subckt& s, const CellModel& m,
                      const std::map<std::string, std::string>& nets) {
    std::string line = name;
    for (const auto& pin : s.pins) {
      const Pin* p = m.findPin(pin);
      if (p && p->isPg()) line += " " + pin;
      else if (nets.count(pin)) line += " " + nets.at(pin);
      else throw FlowError(2066, s.name, "pin " + pin + " is not on the ring");
    }
    return line + " " + s.name + "\n";
  };
  std::string instances = instance("X0", nand, nandModel, {{"A", node(inverters_)}, {"B", "en"}, {"Y", node(0)}});
  for (int k = 1; k <= inverters_; ++k)
    instances += instance("X" + std::to_string(k), inv, invModel, {{"A", node(k - 1)}, {"Y", node(k)}});
  std::string nodes = "time";   // the scale again, so the reader keeps it as a column
  for (int k = 0; k <= inverters_; ++k) nodes += " v(" + node(k) + ")";
  TemplateText t = TemplateText::load("ring.sp");
  return t.fill({{"STAGES", std::to_string(inverters_)},
                 {"INVERTER", kInverter},
                 {"NAND", kNand},
                 {"NETLIST", netlist_},
                 {"PROCESS", corner.process},
                 {"VDD", num(vdd)},
                 {"TEMP", num(temp)},
                 {"T_ENABLE", num(tEnable)},
                 {"T_ENABLE_END", num(tEnable + 20e-12)},
                 {"MODEL_LIB", modelLib_},
                 {"SUBCKTS", chop(nand.text + (nand.text.back() == '\n' ? "" : "\n") + inv.text)},
                 {"SUPPLIES", chop(supplies)},
                 {"INSTANCES", chop(instances)},
                 {"TSTEP", num(tstep)},
                 {"TSTOP", num(tstop)},
                 {"RESULT_FILE", kResultFile},
                 {"NODES", nodes}});
}

RingSpice RingOscillator::spice(const Corner& corner, double estimate) const {
  double vdd, temp;
  pvtOf(corner, vdd, temp);
  RingSpice r;
  RunCache cache(cacheDir_, modelIdentity_);
  int stages = inverters_ + 1;
  double tEnable = 0.1e-9;
  double periodGuess = 2.0 * stages * estimate;
  double tstep = estimate / kStepsPerStage;
  double tstop = tEnable + (kSkipPeriods + kCountPeriods + 3) * periodGuess * 1.5;
  std::string seen;
  for (int attempt = 1; attempt <= kMaxTries; ++attempt, tstop = tEnable + 4 * (tstop - tEnable)) {
    std::string text = deck(corner, tstep, tstop, tEnable);
    double seconds = 0;
    r.runDir = cache.runOrReuse(text, {kResultFile}, "ring " + corner.name, r.cacheHit, seconds);
    r.seconds += seconds;
    WrdataTable w = WrdataTable::read(r.runDir + "/" + kResultFile);
    const auto& t = w.column("time");
    std::vector<std::vector<std::pair<double, int>>> cross;
    for (int k = 0; k <= inverters_; ++k) {
      std::string col = "v(" + node(k) + ")";
      if (!w.has(col)) col = node(k);
      cross.push_back(crossings(t, w.column(col), 0.5 * vdd));
    }
    std::vector<double> rises;
    for (const auto& c : cross[0])
      if (c.second > 0 && c.first > tEnable) rises.push_back(c.first);
    if (int(rises.size()) < kSkipPeriods + kCountPeriods + 1) {
      seen = std::to_string(rises.size()) + " rising crossings of VDD/2 at n0 in " + num(tstop) + " s";
      continue;
    }
    double tFirst = rises[kSkipPeriods], tLast = rises[kSkipPeriods + kCountPeriods];
    r.periods = kCountPeriods;
    r.period = (tLast - tFirst) / kCountPeriods;
    r.frequency = 1.0 / r.period;
    r.stageDelay = r.period / (2.0 * stages);
    r.stageRise.assign(stages, 0);
    r.stageFall.assign(stages, 0);
    for (int k = 0; k < stages; ++k) {
      const auto& in = cross[k == 0 ? inverters_ : k - 1];
      std::vector<double> rise, fall;
      for (const auto& oc : cross[k]) {
        if (oc.first < tFirst || oc.first > tLast) continue;
        double cause = -1;
        for (const auto& ic : in)   // latest opposite input crossing before the output's
          if (ic.first < oc.first && ic.second == -oc.second) cause = ic.first;
        if (cause < 0) continue;
        (oc.second > 0 ? rise : fall).push_back(oc.first - cause);
      }
      r.stageRise[k] = mean(rise);
      r.stageFall[k] = mean(fall);
    }
    return r;
  }
  throw FlowError(2061, corner.name,
                  "the ring did not give " + std::to_string(kSkipPeriods + kCountPeriods + 1) +
                      " periods: " + seen + " (" + r.runDir + ")");
}

void RingOscillator::checkLiberty(const std::vector<std::string>& liberty, const std::string& where) {
  std::vector<LibertyLibrary> libs;
  std::string files;
  for (const auto& l : liberty) {
    libs.push_back(LibertyLibrary::read(l));
    files += (files.empty() ? "" : ", ") + l;
  }
  for (const std::string name : {kNand, kInverter}) {
    const LibCell* cell = nullptr;
    for (const auto& lib : libs)
      if (!cell) cell = lib.cell(name);
    if (!cell) throw FlowError(3620, where, "no " + name + " in its --lib files (" + files + ")");
    bool loopArc = false;
    for (const LibTiming* t : cell->delayArcs("Y"))
      loopArc = loopArc || (t->relatedPin == "A" && t->table("cell_rise") && t->table("cell_fall") &&
                            t->table("rise_transition") && t->table("fall_transition"));
    if (!loopArc)
      throw FlowError(3621, where,
                      name + " has no loop arc A -> Y with rise and fall delay and transition in " + files);
  }
}

std::vector<const LeftOutItem*> RingOscillator::leftOut(const LeftOutList& list, const Corner& corner) {
  std::vector<const LeftOutItem*> out;
  auto add = [&out](const LeftOutItem* item) {
    if (item && std::find(out.begin(), out.end(), item) == out.end()) out.push_back(item);
  };
  for (const char* cell : {kNand, kInverter}) {
    add(list.cell(corner, cell));
    add(list.arc(corner, cell, "A", "Y"));
  }
  return out;
}

RingResult RingOscillator::run(const Corner& corner, const std::vector<std::string>& liberty,
                               const std::string& workDir) const {
  RingResult out;
  out.corner = corner.name;
  pvtOf(corner, out.vdd, out.temp);
  out.inverters = inverters_;
  out.sta = sta(liberty, workDir);
  out.spice = spice(corner, out.sta.stageDelay);
  out.error = (out.sta.frequency - out.spice.frequency) / out.spice.frequency;
  return out;
}

std::string ringGateId(const std::string& cornerName) {
  std::string id = "ring-error-";
  for (char c : cornerName) {
    if (std::isalnum(static_cast<unsigned char>(c))) id += char(std::tolower(static_cast<unsigned char>(c)));
    else if (c == ' ' || c == '_' || c == '-') id += '-';
  }
  while (!id.empty() && id.back() == '-') id.pop_back();
  return id;
}

std::vector<std::string> ringMisses(const std::vector<RingRow>& rows) {
  std::vector<std::string> out;
  for (const auto& row : rows) {
    const RingResult& r = row.result;
    // only <= passes: an error that is not a number misses
    if (!row.ran() || std::fabs(r.error) <= RingOscillator::kBound) continue;
    char buf[64];
    std::snprintf(buf, sizeof buf, " %+.2f %%", r.error * 100);
    out.push_back(r.corner + buf);
  }
  return out;
}

std::string ringReport(const std::vector<RingRow>& rows, const std::vector<std::string>& notes,
                       const std::string& command) {
  std::ostringstream s;
  char buf[512];
  auto name = [](const RingResult& r) { return r.label.empty() ? r.corner : r.label; };
  s << "# Ring oscillator: transistor-level frequency against OpenSTA on our Liberty\n\n";
  s << "Regenerate: `make ring` (its last step: `" << command << "`)\n\n";
  if (!rows.empty()) {
    int n = rows.front().result.inverters;
    s << "Ring: " << n << " `lpflow_clkinvkapwr_2` closed through a `nand2_1` (loop on A, enable on B): N + 1 = "
      << n + 1 << " inverting stages.  Delay and power variations in 90nm CMOS, Eq. 6, gives f = 1/(2 N d) with N the stage count, here "
      << n + 1 << ".\n\n";
    s << "- **ngspice**: the whole ring at transistor level from the kit netlist (`decks/ring.sp`), no wire; "
      << "the period is the mean over " << RingOscillator::kCountPeriods << " periods at n0 after "
      << RingOscillator::kSkipPeriods << " start-up periods.  d_spice = period / (2 (N+1)).\n";
    s << "- **OpenSTA**: `tcl/ring_loop.tcl` on our Liberty, the ring opened at the NAND's loop pin with its load "
      << "kept; the loop input's transition is iterated until it equals the loop's own output transition.  "
      << "d = (loop rise + loop fall) / 2 / (N+1), f = 1/(2 (N+1) d).\n";
    s << "- **Gate**: |error| <= 10 % at every corner that ran, whatever its label; a corner where a ring cell or "
      << "loop arc is left out (reports/unmet.md, Left out) has no Liberty to time and is not run.\n\n";
  }
  s << "| corner | VDD (V) | T (C) | f ngspice (GHz) | f OpenSTA (GHz) | error | d ngspice (ps) | d OpenSTA (ps) | within 10 % |\n";
  s << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : rows) {
    const RingResult& r = row.result;
    if (!row.ran()) {
      const std::string& where = row.leftOut.front().where;   // the list's file, not the row's line (it moves)
      std::snprintf(buf, sizeof buf, "| %s | %.2f | %.0f | - | - | - | - | - | not run (left out, %s) |\n",
                    name(r).c_str(), r.vdd, r.temp, where.substr(0, where.rfind(':')).c_str());
      s << buf;
      continue;
    }
    std::snprintf(buf, sizeof buf, "| %s | %.2f | %.0f | %.4f | %.4f | %+.2f %% | %.2f | %.2f | %s |\n",
                  name(r).c_str(), r.vdd, r.temp, r.spice.frequency * 1e-9, r.sta.frequency * 1e-9, r.error * 100,
                  r.spice.stageDelay * 1e12, r.sta.stageDelay * 1e12,
                  std::fabs(r.error) <= RingOscillator::kBound ? "yes" : "**no**");
    s << buf;
  }
  // One gate per corner that ran; a corner that did not names its gate and what is left out.
  s << "\n";
  for (const auto& row : rows) {
    const RingResult& r = row.result;
    if (row.ran()) {
      s << ReportFigure{ringGateId(r.corner), 100 * std::fabs(r.error), "%", "<=", 100 * RingOscillator::kBound, true}
               .line();
      continue;
    }
    for (const auto& item : row.leftOut) s << ReportFigure::notCheckedLine(item.text(), ringGateId(r.corner));
  }
  s << "\n## Per-stage delays (ps): output rise / fall\n\n";
  for (const auto& row : rows) {
    if (!row.ran()) continue;
    const RingResult& r = row.result;
    s << "### " << name(r) << "\n\n| stage | cell | ngspice rise | OpenSTA rise | ngspice fall | OpenSTA fall |\n|---|---|---|---|---|---|\n";
    for (size_t k = 0; k < r.spice.stageRise.size(); ++k) {
      std::snprintf(buf, sizeof buf, "| %zu | %s | %.2f | %.2f | %.2f | %.2f |\n", k, k == 0 ? "nand2_1" : "lpflow_clkinvkapwr_2",
                    r.spice.stageRise[k] * 1e12, k < r.sta.stageRise.size() ? r.sta.stageRise[k] * 1e12 : 0.0,
                    r.spice.stageFall[k] * 1e12, k < r.sta.stageFall.size() ? r.sta.stageFall[k] * 1e12 : 0.0);
      s << buf;
    }
    std::snprintf(buf, sizeof buf,
                  "\nLoop input transition (self-consistent, %d OpenSTA passes): rise %.2f ps, fall %.2f ps; loop "
                  "delay rise-in %.2f ps, fall-in %.2f ps.\n\n",
                  r.sta.passes, r.sta.slewRise * 1e12, r.sta.slewFall * 1e12, r.sta.loopRise * 1e12,
                  r.sta.loopFall * 1e12);
    s << buf;
  }
  if (!notes.empty()) {
    s << "## Notes\n\n";
    for (const auto& n : notes) s << "- " << n << "\n";
  }
  return s.str();
}

}  // namespace js
