#include "sdf/SdfWriter.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "liberty/LibertyFunction.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


std::string nsText(double s) { return formatDouble(s * 1e9, 6); }

// Input edges (true = rise) that move the output to `outRise` through an arc.
std::vector<bool> inputEdges(const LibTiming& t, bool outRise) {
  if (t.timingType == "rising_edge") return {true};
  if (t.timingType == "falling_edge") return {false};
  if (t.timingSense == "positive_unate") return {outRise};
  if (t.timingSense == "negative_unate") return {!outRise};
  return {true, false};
}

void merge(SdfValue& into, double v) {
  into.put(0, v);
  into.put(1, v);
}

}  // namespace

void SdfValue::put(int mm, double x) {
  if (!has[mm]) v[mm] = x;
  else v[mm] = mm == 0 ? std::min(v[mm], x) : std::max(v[mm], x);
  has[mm] = valid = true;
}

std::string SdfWriter::escape(const std::string& name) {
  std::string out;
  for (char c : name) {
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) out += '\\';
    out += c;
  }
  return out;
}

SdfWriter::SdfWriter(const LibertyLibrary& lib, const GateNetlist& netlist, SdfOptions options)
    : lib_(lib), netlist_(netlist), options_(options) {
  propagate();
}

double SdfWriter::slew(const std::string& net, bool rise, int minMax) const {
  const auto& m = rise ? slewRise_ : slewFall_;
  auto it = m.find(net);
  return it == m.end() || !it->second.valid ? 0.0 : it->second.v[minMax];
}

double SdfWriter::load(const std::string& net, bool rise) const {
  const auto& m = rise ? loadRise_ : loadFall_;
  auto it = m.find(net);
  return it == m.end() ? 0.0 : it->second;
}

double SdfWriter::written(double seconds) const {
  double scale = std::pow(10.0, options_.digits);
  return std::round(seconds * 1e9 * scale) / scale * 1e-9;
}

const SdfIoPath* SdfWriter::ioPath(const std::string& instance, const std::string& relatedPin,
                                   const std::string& pin) const {
  for (const auto& p : paths_)
    if (p.instance == instance && p.relatedPin == relatedPin && p.pin == pin) return &p;
  return nullptr;
}

void SdfWriter::propagate() {
  const auto& insts = netlist_.instances();
  std::vector<const LibCell*> cells;
  std::map<std::string, std::pair<size_t, std::string>> driver;   // net -> (instance, pin)
  std::set<std::string> outputPorts(netlist_.outputs().begin(), netlist_.outputs().end());
  for (const auto& net : netlist_.outputs()) {
    loadRise_[net] += options_.outputLoad;
    loadFall_[net] += options_.outputLoad;
  }
  for (size_t i = 0; i < insts.size(); ++i) {
    const GateInstance& g = insts[i];
    const LibCell* c = lib_.cell(g.cell);
    if (!c) throw FlowError(2040, netlist_.top() + "/" + g.name, "cell " + g.cell + " is not in " + lib_.path());
    cells.push_back(c);
    for (const auto& [pinName, net] : g.pins) {
      const LibPin* p = c->pin(pinName);
      if (!p) {
        bool pg = false;
        for (const auto& pgp : c->pgPins) pg = pg || pgp.name == pinName;
        if (pg) continue;
        throw FlowError(2042, netlist_.top() + "/" + g.name, g.cell + " has no pin " + pinName);
      }
      if (p->direction == "output") {
        if (driver.count(net) || std::count(netlist_.inputs().begin(), netlist_.inputs().end(), net))
          throw FlowError(2043, netlist_.top() + "/" + g.name, "net " + net + " has more than one driver");
        driver[net] = {i, pinName};
      } else {
        loadRise_[net] += p->riseCapacitance;
        loadFall_[net] += p->fallCapacitance;
      }
    }
  }
  for (const auto& net : netlist_.inputs()) {
    merge(slewRise_[net], options_.inputSlew);
    merge(slewFall_[net], options_.inputSlew);
  }
  auto known = [&](const std::string& net) {
    return GateNetlist::isConstant(net) || !driver.count(net) || slewRise_.count(net);
  };
  std::vector<bool> done(insts.size(), false);
  for (size_t left = insts.size(); left > 0;) {
    bool progress = false;
    for (size_t i = 0; i < insts.size(); ++i) {
      if (done[i]) continue;
      const GateInstance& g = insts[i];
      const LibCell& c = *cells[i];
      bool ready = true;
      for (const LibPin* in : c.inputs()) {
        std::string net = g.net(in->name);
        if (!net.empty() && !known(net)) ready = false;
      }
      if (!ready) continue;
      for (const LibPin* out : c.outputs()) {
        std::string onet = g.net(out->name);
        for (const LibTiming* t : c.delayArcs(out->name)) {
          std::string where = netlist_.top() + "/" + g.name + " " + t->relatedPin + "->" + t->pin;
          std::string inet = g.net(t->relatedPin);
          SdfIoPath path{g.name, g.cell, t->relatedPin, t->pin, "", t->when, {}, {}};
          if (t->timingType == "rising_edge") path.edge = "posedge";
          if (t->timingType == "falling_edge") path.edge = "negedge";
          if (inet.empty() || GateNetlist::isConstant(inet)) continue;   // no transition at a tied pin
          for (bool outRise : {true, false}) {
            const LibTable* delay = t->table(outRise ? "cell_rise" : "cell_fall");
            const LibTable* trans = t->table(outRise ? "rise_transition" : "fall_transition");
            if (!delay || !trans) throw FlowError(2044, where, "no cell/transition table for this edge");
            double cap = onet.empty() ? 0.0 : load(onet, outRise);
            for (bool inRise : inputEdges(*t, outRise))
              for (int mm = 0; mm < 2; ++mm) {
                double s = slew(inet, inRise, mm);
                std::map<std::string, double> at = {{kInputNetTransition, s}, {kTotalOutputNetCapacitance, cap}};
                bool offD = false, offT = false;
                double d = delay->lookup(at, &offD);
                double tr = trans->lookup(at, &offT);
                if ((offD || offT) && mm == 1)
                  extrapolations_.push_back(where + (outRise ? " output rise" : " output fall") + ": slew " +
                                            nsText(s) + " ns, load " + formatDouble(cap * 1e12, 6) +
                                            " pF off the table axes (linear extrapolation, as OpenSTA)");
                (outRise ? path.rise : path.fall).put(mm, d);
                if (!onet.empty()) (outRise ? slewRise_ : slewFall_)[onet].put(mm, tr);
              }
          }
          paths_.push_back(path);
        }
        // a driven net every arc of which comes from a tied pin keeps no slew: mark it known
        if (!onet.empty()) {
          slewRise_[onet];
          slewFall_[onet];
        }
      }
      done[i] = true;
      --left;
      progress = true;
    }
    if (!progress) {
      std::string names;
      for (size_t i = 0; i < insts.size(); ++i)
        if (!done[i]) names += (names.empty() ? "" : " ") + insts[i].name;
      throw FlowError(2041, netlist_.top(), "combinational loop (or an undriven cycle) through " + names);
    }
  }
  // Timing checks at the slews now known.
  for (size_t i = 0; i < insts.size(); ++i) {
    const GateInstance& g = insts[i];
    for (const LibTiming* t : cells[i]->constraints()) {
      const std::string& type = t->timingType;
      if (type == "min_pulse_width") {
        std::string net = g.net(t->relatedPin);
        if (net.empty() || GateNetlist::isConstant(net)) continue;
        for (bool rise : {true, false}) {
          const LibTable* tab = t->table(rise ? "rise_constraint" : "fall_constraint");
          if (!tab) continue;
          SdfTimingCheck c{g.name, "WIDTH", rise ? "posedge" : "negedge", t->relatedPin, "", "", {}};
          for (int mm = 0; mm < 2; ++mm) c.value.put(mm, tab->lookup({{kRelatedPinTransition, slew(net, rise, mm)}}));
          checks_.push_back(c);
        }
        continue;
      }
      std::string kind = type.rfind("setup", 0) == 0 ? "SETUP" : type.rfind("hold", 0) == 0 ? "HOLD" : "";
      if (kind.empty()) continue;
      bool refRise = type.find("rising") != std::string::npos;
      std::string dnet = g.net(t->pin), rnet = g.net(t->relatedPin);
      if (dnet.empty() || rnet.empty() || GateNetlist::isConstant(dnet) || GateNetlist::isConstant(rnet)) continue;
      for (bool rise : {true, false}) {
        const LibTable* tab = t->table(rise ? "rise_constraint" : "fall_constraint");
        if (!tab) continue;
        SdfTimingCheck c{g.name, kind, rise ? "posedge" : "negedge", t->pin, refRise ? "posedge" : "negedge", t->relatedPin, {}};
        for (int mm = 0; mm < 2; ++mm)
          c.value.put(mm, tab->lookup({{kRelatedPinTransition, slew(rnet, refRise, mm)},
                                      {kConstrainedPinTransition, slew(dnet, rise, mm)}}));
        checks_.push_back(c);
      }
    }
  }
}

std::string SdfWriter::triple(const SdfValue& v) const {
  char buf[96];
  std::snprintf(buf, sizeof buf, "(%.*f::%.*f)", options_.digits, written(v.v[0]) * 1e9, options_.digits,
                written(v.v[1]) * 1e9);
  return buf;
}

std::string SdfWriter::text() const {
  std::ostringstream s;
  s << "(DELAYFILE\n";
  s << "  (SDFVERSION \"3.0\")\n";
  s << "  (DESIGN \"" << netlist_.top() << "\")\n";
  s << "  (VENDOR \"joulescale-datasheets\")\n";
  s << "  (PROGRAM \"joulescale sdf\")\n";
  s << "  (VERSION \"" << lib_.name() << "\")\n";
  s << "  (DIVIDER /)\n";
  char vt[128];
  std::snprintf(vt, sizeof vt, "  (VOLTAGE %.3f::%.3f)\n  (TEMPERATURE %.3f::%.3f)\n", lib_.nomVoltage(),
                lib_.nomVoltage(), lib_.nomTemperature(), lib_.nomTemperature());
  s << vt;
  s << "  (TIMESCALE 1ns)\n";
  std::set<std::string> seen;
  for (const auto& g : netlist_.instances()) {
    std::vector<const SdfIoPath*> ps;
    std::vector<const SdfTimingCheck*> cs;
    for (const auto& p : paths_)
      if (p.instance == g.name && (p.rise.valid || p.fall.valid)) ps.push_back(&p);
    for (const auto& c : checks_)
      if (c.instance == g.name && options_.timingChecks) cs.push_back(&c);
    if (ps.empty() && cs.empty()) continue;
    s << "  (CELL\n    (CELLTYPE \"" << g.cell << "\")\n    (INSTANCE " << escape(g.name) << ")\n";
    if (!ps.empty()) {
      s << "    (DELAY\n      (ABSOLUTE\n";
      for (const SdfIoPath* p : ps) {
        std::string from = p->edge.empty() ? p->relatedPin : "(" + p->edge + " " + p->relatedPin + ")";
        std::string io = "(IOPATH " + from + " " + p->pin + " " + (p->rise.valid ? triple(p->rise) : "()") + " " +
                         (p->fall.valid ? triple(p->fall) : "()") + ")";
        if (!p->when.empty())
          io = "(COND " + LibertyFunction::parse(p->when, g.cell + " when").verilog() + " " + io + ")";
        s << "        " << io << "\n";
      }
      s << "      )\n    )\n";
    }
    if (!cs.empty()) {
      s << "    (TIMINGCHECK\n";
      for (const SdfTimingCheck* c : cs) {
        if (c->kind == "WIDTH")
          s << "      (WIDTH (" << c->dataEdge << " " << c->dataPin << ") " << triple(c->value) << ")\n";
        else
          s << "      (" << c->kind << " (" << c->dataEdge << " " << c->dataPin << ") (" << c->refEdge << " "
            << c->refPin << ") " << triple(c->value) << ")\n";
      }
      s << "    )\n";
    }
    s << "  )\n";
  }
  s << ")\n";
  return s.str();
}

}  // namespace js
