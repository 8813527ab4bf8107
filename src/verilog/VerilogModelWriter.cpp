#include "verilog/VerilogModelWriter.h"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "liberty/LibertyFunction.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


}  // namespace

VerilogModelWriter::VerilogModelWriter(const LibertyLibrary& lib, VerilogModelOptions options)
    : lib_(lib), options_(options) {}

std::string VerilogModelWriter::ns(double seconds) {
  char buf[64];
  double v = seconds * 1e9;
  if (std::fabs(v) < 0.0005) v = 0;   // no "-0.000"
  std::snprintf(buf, sizeof buf, "%.3f", v);
  return buf;
}

const LibCell& VerilogModelWriter::cellOf(const std::string& cell) const {
  const LibCell* c = lib_.cell(cell);
  if (!c) throw FlowError(2020, lib_.path(), "no cell " + cell + " in the library");
  return *c;
}

std::vector<SpecifyPath> VerilogModelWriter::paths(const std::string& cellName) const {
  const LibCell& cell = cellOf(cellName);
  std::vector<SpecifyPath> out;
  const std::map<std::string, double> at = {{kInputNetTransition, options_.slew},
                                            {kTotalOutputNetCapacitance, options_.load}};
  for (const LibPin* o : cell.outputs())
    for (const LibTiming* t : cell.delayArcs(o->name)) {
      std::string where = cell.name + " " + t->relatedPin + "->" + t->pin + " " + t->timingType;
      const LibTable* r = t->table("cell_rise");
      const LibTable* f = t->table("cell_fall");
      if (!r || !f) throw FlowError(2022, lib_.path(), where + " lacks cell_rise or cell_fall");
      SpecifyPath p;
      p.relatedPin = t->relatedPin;
      p.pin = t->pin;
      p.when = t->when;
      p.rise = r->lookup(at);
      p.fall = f->lookup(at);
      if (t->timingType == "rising_edge") p.edge = "posedge";
      else if (t->timingType == "falling_edge") p.edge = "negedge";
      if (t->timingSense == "positive_unate") p.polarity = "+";
      else if (t->timingSense == "negative_unate") p.polarity = "-";
      out.push_back(p);
    }
  return out;
}

std::vector<TimingCheck> VerilogModelWriter::checks(const std::string& cellName) const {
  const LibCell& cell = cellOf(cellName);
  std::vector<TimingCheck> out;
  const std::map<std::string, double> at = {{kRelatedPinTransition, options_.slew},
                                            {kConstrainedPinTransition, options_.slew}};
  for (const LibTiming* t : cell.constraints()) {
    std::string type = t->timingType;
    if (type == "min_pulse_width") {
      for (const char* name : {"rise_constraint", "fall_constraint"})
        if (const LibTable* tab = t->table(name))
          out.push_back({"width", name[0] == 'r' ? "posedge" : "negedge", t->relatedPin, "", "", tab->lookup(at)});
      continue;
    }
    std::string kind = type.rfind("setup", 0) == 0 ? "setup" : type.rfind("hold", 0) == 0 ? "hold" : "";
    if (kind.empty()) continue;   // recovery/removal/skew: none written by our Liberty
    std::string ref = type.find("falling") != std::string::npos ? "negedge" : "posedge";
    for (const char* name : {"rise_constraint", "fall_constraint"})
      if (const LibTable* tab = t->table(name))
        out.push_back({kind, name[0] == 'r' ? "posedge" : "negedge", t->pin, ref, t->relatedPin, tab->lookup(at)});
  }
  return out;
}

std::string VerilogModelWriter::module(const std::string& cellName) const {
  const LibCell& cell = cellOf(cellName);
  std::ostringstream v;
  std::vector<std::string> signalPorts, pgPorts;
  for (const LibPin* o : cell.outputs()) signalPorts.push_back(o->name);
  for (const LibPin* i : cell.inputs()) signalPorts.push_back(i->name);
  for (const auto& pg : cell.pgPins) pgPorts.push_back(pg.name);

  v << "`celldefine\nmodule " << cell.name << " (\n";
  for (size_t k = 0; k < signalPorts.size(); ++k) v << "    " << signalPorts[k] << (k + 1 < signalPorts.size() ? ",\n" : "\n");
  if (!pgPorts.empty()) {
    v << "`ifdef USE_POWER_PINS\n";
    for (const auto& p : pgPorts) v << "    , " << p << "\n";
    v << "`endif\n";
  }
  v << ");\n";
  for (const LibPin* o : cell.outputs()) v << "    output " << o->name << ";\n";
  for (const LibPin* i : cell.inputs()) v << "    input  " << i->name << ";\n";
  if (!pgPorts.empty()) {
    v << "`ifdef USE_POWER_PINS\n";
    for (const auto& p : pgPorts) v << "    input  " << p << ";\n";
    v << "`endif\n";
  }

  std::vector<TimingCheck> checkList = checks(cellName);
  bool notifier = cell.hasLatch || !checkList.empty();
  if (notifier) v << "    reg notifier;\n";
  if (cell.hasLatch) {
    const LibLatch& l = cell.latch;
    std::string where = lib_.path() + " " + cell.name + " latch";
    if (l.iq.empty() || l.dataIn.empty() || l.enable.empty())
      throw FlowError(2021, where, "latch group needs IQ, data_in and enable");
    LibertyFunction d = LibertyFunction::parse(l.dataIn, where + " data_in");
    LibertyFunction en = LibertyFunction::parse(l.enable, where + " enable");
    std::string sens;
    for (const auto& s : d.variables()) sens += (sens.empty() ? "" : " or ") + s;
    for (const auto& s : en.variables())
      if (!d.variables().count(s)) sens += (sens.empty() ? "" : " or ") + s;
    v << "    // latch (" << l.iq << ", " << l.iqn << "): transparent while enable \"" << l.enable << "\" is 1\n";
    v << "    reg " << l.iq << ";\n";
    if (!l.iqn.empty()) v << "    wire " << l.iqn << " = ~" << l.iq << ";\n";
    v << "    always @(" << sens << ")\n      if (" << en.verilog() << ") " << l.iq << " = " << d.verilog() << ";\n";
    v << "    // a timing-check violation makes the stored value unknown\n";
    v << "    always @(notifier) " << l.iq << " = 1'bx;\n";
  }
  for (const LibPin* o : cell.outputs()) {
    std::string where = lib_.path() + " " + cell.name + " pin " + o->name;
    if (o->function.empty()) throw FlowError(2024, where, "output without a function");
    LibertyFunction f = LibertyFunction::parse(o->function, where);
    std::string expr = f.verilog();
    if (!pgPorts.empty()) {
      // power-good of the output's own supply (KAPWR for the always-on cells)
      std::string pwr = o->relatedPowerPin, gnd = o->relatedGroundPin;
      if (pwr.empty() || gnd.empty()) {
        for (const auto& pg : cell.pgPins) {
          if (pwr.empty() && pg.pgType == "primary_power") pwr = pg.name;
          if (gnd.empty() && pg.pgType == "primary_ground") gnd = pg.name;
        }
      }
      v << "`ifdef USE_POWER_PINS\n";
      v << "    assign " << o->name << " = (" << pwr << " === 1'b1 && " << gnd << " === 1'b0) ? " << expr
        << " : 1'bx;\n";
      v << "`else\n";
      v << "    assign " << o->name << " = " << expr << ";\n";
      v << "`endif\n";
    } else {
      v << "    assign " << o->name << " = " << expr << ";\n";
    }
  }

  std::vector<SpecifyPath> pathList = paths(cellName);
  v << "    specify\n";
  v << "      // path delays (rise, fall) in ns at input slew " << ns(options_.slew) << " ns and load "
    << formatDouble(options_.load * 1e12, 6) << " pF from " << lib_.name() << "; SDF overrides them\n";
  for (const auto& p : pathList) {
    std::string cond;
    if (!p.when.empty())
      cond = "if (" + LibertyFunction::parse(p.when, lib_.path() + " " + cell.name + " when").verilog() + ") ";
    v << "      " << cond;
    if (p.edge.empty())
      v << "(" << p.relatedPin << " " << p.polarity << "=> " << p.pin << ")";
    else {
      // the data the edge latches decides the output value
      std::string data = cell.hasLatch ? cell.latch.dataIn : "";
      v << "(" << p.edge << " " << p.relatedPin << " => (" << p.pin << " " << p.polarity << ": "
        << (data.empty() ? p.relatedPin : data) << "))";
    }
    v << " = (" << ns(p.rise) << ", " << ns(p.fall) << ");\n";
  }
  if (!checkList.empty()) {
    v << "      // timing checks in ns from the constraint tables at " << ns(options_.slew) << " ns on both pins.\n";
    v << "      // Icarus ignores timing checks (with a warning each), so it does not see them.\n";
    v << "`ifndef __ICARUS__\n";
  }
  for (const auto& c : checkList) {
    if (c.kind == "width") {
      v << "      $width(" << c.dataEdge << " " << c.dataPin << ", " << ns(c.limit) << ", 0, notifier);\n";
      continue;
    }
    // setup and hold of the same edges: two plain checks when both are
    // non-negative, else one $setuphold (the only form that allows a negative limit)
    const TimingCheck* hold = nullptr;
    if (c.kind == "setup")
      for (const auto& h : checkList)
        if (h.kind == "hold" && h.dataPin == c.dataPin && h.dataEdge == c.dataEdge && h.refPin == c.refPin &&
            h.refEdge == c.refEdge)
          hold = &h;
    bool paired = false;
    if (c.kind == "hold")
      for (const auto& s : checkList)
        if (s.kind == "setup" && s.dataPin == c.dataPin && s.dataEdge == c.dataEdge && s.refPin == c.refPin &&
            s.refEdge == c.refEdge)
          paired = paired || s.limit < 0 || c.limit < 0;
    if (paired) continue;   // written with its setup
    if (hold && (c.limit < 0 || hold->limit < 0)) {
      v << "      $setuphold(" << c.refEdge << " " << c.refPin << ", " << c.dataEdge << " " << c.dataPin << ", "
        << ns(c.limit) << ", " << ns(hold->limit) << ", notifier);\n";
    } else if (c.limit < 0) {
      throw FlowError(2023, lib_.path(), cell.name + " " + c.kind + " " + c.dataPin + " to " + c.refPin +
                                                  " is negative without its pair");
    } else if (c.kind == "setup") {
      v << "      $setup(" << c.dataEdge << " " << c.dataPin << ", " << c.refEdge << " " << c.refPin << ", "
        << ns(c.limit) << ", notifier);\n";
    } else {
      v << "      $hold(" << c.refEdge << " " << c.refPin << ", " << c.dataEdge << " " << c.dataPin << ", "
        << ns(c.limit) << ", notifier);\n";
    }
  }
  if (!checkList.empty()) v << "`endif\n";
  v << "    endspecify\nendmodule\n`endcelldefine\n";
  return v.str();
}

}  // namespace js
